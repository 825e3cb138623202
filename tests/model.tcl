# Loop model library tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib model.tcl]
source [file join $root benches lib fit.tcl]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol * abs($b)}] }

# A parameter dict whose answers are worked by hand below: one band with a period linear in VCTRL, two codes
set params [dict create vdd 1.8 ladder [dict create vl 0.75 vta 0.85 vm 1.0 vtb 1.2 vh 1.3] \
    comparator [dict create hi [dict create trip 1.3] lo [dict create trip 0.75]] \
    force [dict create tau 1.5e-8 offset_vta 0.0 offset_vm 0.0 offset_vtb 0.0] pump_vctrl {0.3 0.9 1.5} \
    pump [dict create 4 [dict create up {9e-6 1e-5 1e-5} dn {1.1e-5 1e-5 9e-6}] \
                      11 [dict create up {2.6e-5 2.75e-5 2.75e-5} dn {2.8e-5 2.75e-5 2.5e-5}]] \
    ring_fit [dict create 0 [dict create vmin 0.6 vmax 1.4 t0 1e-9 t1 4e-10 t2 0.0]]]

# eprint's table as ngspice writes it: a header, the nets, rows, then its messages
set events_text {
**** Results Data ****

Time or Step
d_a
d_b1
d_b0


0.0000000000e+00    0s    0s    Us
1.0000000000e-06    1s    0s    1s
2.0000000000e-06    0s    1s    0s
3.0000000000e-06    1s    1s    1s



**** Messages ****

}

# ---- linear loop ---------------------------------------------------------------------------------
test loop-plan "the plan's loop (27.5 uA, -400 MHz/V, N 20, 20 kOhm, 50 pF, 1.6 pF): 2.45 MHz and 0.68 dB" -body {
    lassign [model::closed_loop 27.5e-6 -400e6 20 20e3 50e-12 1.6e-12] bandwidth peaking
    list [near $bandwidth 2.45e6 0.02] [expr {abs($peaking - 0.68) < 0.05}]
} -result {1 1}

test loop-sign "Kvco's sign does not change the response" -body {
    expr {[model::closed_loop 27.5e-6 -400e6 20 20e3 50e-12 1.6e-12] eq [model::closed_loop 27.5e-6 400e6 20 20e3 50e-12 1.6e-12]}
} -result 1

test loop-double "twice the pump current widens the loop by 1.5 to 2.2 times" -body {
    set once [lindex [model::closed_loop 27.5e-6 -400e6 20 20e3 50e-12 1.6e-12] 0]
    set twice [lindex [model::closed_loop 55e-6 -400e6 20 20e3 50e-12 1.6e-12] 0]
    expr {$twice / $once > 1.5 && $twice / $once < 2.2}
} -result 1

test loop-n "twice N narrows the loop as half the pump current does" -body {
    expr {[model::closed_loop 27.5e-6 -400e6 40 20e3 50e-12 1.6e-12] eq [model::closed_loop 13.75e-6 -400e6 20 20e3 50e-12 1.6e-12]}
} -result 1

# ---- trim formula --------------------------------------------------------------------------------
test trim-known "counts 268 and 236 with K 406 give round(12.35) = 12, and 268 and 237 give 13" -body {
    list [model::trim_code 268 236 406] [model::trim_code 268 237 406]
} -result {12 13}

test trim-swapped "counts in the wrong order (a slope of the wrong sign) give no code" -body {
    model::trim_code 236 268 406
} -result {}

test trim-range "a code over 31 gives no code" -body {
    model::trim_code 260 259 406
} -result {}

test trim-codes "one count either way at each tap, for the linear band at N = 20" -body {
    # periods 0.94 ns at VTA and 1.08 ns at VTB: exact counts 272.34 and 237.04. The four pairs give 11.46,
    # 11.85, 11.19 and 11.55
    model::trim_codes $params 0 10 406
} -result {11 12}

test trim-codes-offset "the counts are taken where the force leaves VINT, the tap plus its offset" -body {
    # VTB forced 50 mV low: 1.06 ns, count 241.51, so the pairs give 13.15, 12.79, 13.61 and 13.25
    model::trim_codes [dict set params force offset_vtb -0.05] 0 10 406
} -result {13 14}

# ---- fitted ring and pump -----------------------------------------------------------------------
test ring-lock "the linear band runs at 1 GHz at VM and its Kvco there is -400 MHz/V" -body {
    list [near [model::lock_voltage $params 0 1e9] 1.0 1e-9] [near [model::kvco $params 0 1.0] -4e8 1e-9]
} -result {1 1}

test ring-outside "a frequency the band never reaches has no lock voltage" -body {
    model::lock_voltage $params 0 1e11
} -result {}

test pump-codes "code 7 lies 3/7 of the way from code 4 to code 11" -body {
    near [model::pump_current $params 7 0.9 up] [expr {1e-5 + 3.0 / 7 * 1.75e-5}] 1e-9
} -result 1

test pump-low "code 2 is half of code 4, the first measured code, scaled down to none at code 0" -body {
    near [model::pump_current $params 2 0.9 dn] 5e-6 1e-9
} -result 1

test pump-rails "UP fades to nothing at 0 V and DN at VDD" -body {
    list [model::pump_current $params 11 0.0 up] [model::pump_current $params 11 1.8 dn] \
        [near [model::pump_current $params 11 0.15 up] 1.3e-5 1e-9]
} -result {0.0 0.0 1}

test pump-missing "a pump table shorter than its VCTRL points is refused" -body {
    model::pump_current [dict set params pump 4 up {9e-6 1e-5}] 4 0.9 up
} -returnCodes error -match glob -result "*2 currents for 3 points*"

# ---- event tables --------------------------------------------------------------------------------
test events-read "eprint's table reads as each net's changes, an unknown state as -1, up to its messages" -body {
    set e [model::read_events [makeFile $events_text events.txt]]
    list [lmap c [dict get $e d_a] {lindex $c 1}] [lmap c [dict get $e d_b0] {lindex $c 1}] \
        [lmap c [dict get $e d_b1] {expr {[lindex $c 0] * 1e6}}]
} -result {{0 1 0 1} {-1 1 0 1} {0.0 2.0}}

test events-bus "a bus reads msb first, and its history gives entries and exits, -1 while unknown" -body {
    set e [model::read_events [makeFile $events_text events.txt]]
    set h [model::bus_history $e {d_b1 d_b0}]
    list [model::bus_at $e {d_b1 d_b0} 2.5e-6] [lmap c $h {lindex $c 1}] [expr {[model::entries $h 3] * 1e6}] \
        [expr {[model::exits $h 1] * 1e6}]
} -result {2 {-1 1 2 3} 3.0 2.0}

test events-unknown "a bus read while a net is unknown is refused" -body {
    model::bus_at [model::read_events [makeFile $events_text events.txt]] {d_b1 d_b0} 0.5e-6
} -returnCodes error -match glob -result "*d_b0 is unknown*"

test events-garbled "a row with a state missing is refused" -body {
    model::read_events [makeFile [string map {"2.0000000000e-06    0s    1s    0s" "2.0000000000e-06    0s    1s"} $events_text] events.txt]
} -returnCodes error -match glob -result "*malformed row*"

test events-headless "a table without its header is refused" -body {
    model::read_events [makeFile [string map {"Time or Step" ""} $events_text] events.txt]
} -returnCodes error -match glob -result "*no header*"

test events-missing "a missing table is refused" -body {
    model::read_events [file join [temporaryDirectory] no_such_events.txt]
} -returnCodes error -match glob -result "*no event table*"

# ---- overshoot and worst case ------------------------------------------------------------------
# VINT from 1.0 V towards 0.9 V, 20 mV past it at 2 us, back to 0.9 V by 4 us
set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
set falling {1.0 0.95 0.88 0.89 0.9 0.9}
set rising {0.8 0.85 0.92 0.91 0.9 0.9}

test overshoot-falling "20 mV past the target on the way down is 4% of a 0.5 V window" -body {
    near [model::overshoot $times $falling 0 5e-6 0.9 0.5] 4.0 1e-9
} -result 1

test overshoot-rising "the same on the way up" -body {
    near [model::overshoot $times $rising 0 5e-6 0.9 0.5] 4.0 1e-9
} -result 1

test overshoot-none "an approach that never passes the target gives 0" -body {
    model::overshoot $times {1.0 0.95 0.92 0.91 0.9 0.9} 0 5e-6 0.9 0.5
} -result 0.0

test overshoot-window "a window outside the waveform is refused" -body {
    model::overshoot $times $falling 0 6e-6 0.9 0.5
} -returnCodes error -match glob -result "*outside the waveform*"

test worst-orders "the worst case is found in either order" -body {
    set forward [dict create a {lock_us 30} b {lock_us 34} c {lock_us 31}]
    set backward [dict create c {lock_us 31} b {lock_us 34} a {lock_us 30}]
    list [model::worst_case $forward lock_us] [model::worst_case $backward lock_us]
} -result {{b 34} {b 34}}

test worst-garbled "a result that is not a number is refused" -body {
    model::worst_case [dict create a {lock_us 30} b {lock_us x}] lock_us
} -returnCodes error -match glob -result "*no number for lock_us*"

# ---- the ring's card and the bands of a run ------------------------------------------------------
# eprint's table of a run: the dividers released at 1 us, band 3 until 2 us, then band 5, and band 7 at 3 us
set band_events {
**** Results Data ****

Time or Step
d_div_rstb
d_band4
d_band3
d_band2
d_band1
d_band0


0.0000000000e+00    0s    0s    0s    1s    1s    1s
1.0000000000e-06    1s    0s    0s    0s    1s    1s
2.0000000000e-06    1s    0s    0s    1s    0s    1s
3.0000000000e-06    1s    0s    0s    1s    1s    1s



**** Messages ****

}

set subset $params
dict set subset ring_fit [dict create 3 [dict create vmin 0.6 vmax 1.4 t0 1e-9 t1 4e-10 t2 0.0] \
    5 [dict create vmin 0.6 vmax 1.4 t0 1.2e-9 t1 4e-10 t2 0.0]]

test card-subset "a card from bands 3 and 5 holds those two and leaves every other band to ring.va" -body {
    set card [model::ring_card $subset]
    list [regexp {t0_3=1e-9} $card] [regexp {t0_5=1.2e-9} $card] [regexp -all {t0_} $card] \
        [regexp {_(0|1|2|4|6|16)=} $card]
} -result {1 1 2 0}

test card-band "a ring_fit band outside 0 to 16 is refused" -body {
    set wide $params
    dict set wide ring_fit 17 [dict get $params ring_fit 0]
    model::ring_card $wide
} -returnCodes error -match glob -result "*band 17 is not 0 to 16*"

test bands-fitted "a run that stays in fitted bands while the dividers run passes" -body {
    set e [model::read_events [makeFile $band_events events.txt]]
    set wider $subset
    dict set wider ring_fit 7 [dict get $subset ring_fit 3]
    model::check_bands $wider $e 3.5e-6
} -result {}

test bands-unfitted "a run that reaches an unfitted band with the dividers running is refused" -body {
    model::check_bands $subset [model::read_events [makeFile $band_events events.txt]] 3.5e-6
} -returnCodes error -match glob -result "*reached band 7 at 3e-06 s*fitted: 3, 5*"

test bands-reset "an unfitted band while the dividers are held in reset, or after the stop, does not count" -body {
    set e [model::read_events [makeFile $band_events events.txt]]
    model::check_bands $subset $e 2.5e-6
} -result {}

test bands-no-net "events without the dividers' reset are refused" -body {
    set e [model::read_events [makeFile [string map {d_div_rstb d_other} $band_events] events.txt]]
    model::check_bands $subset $e 3.5e-6
} -returnCodes error -match glob -result "*no net d_div_rstb*"

# ---- the deck's own pause --------------------------------------------------------------------------
set paused_err "4 : condition met: stop  when v(done) > 0.9\ndoAnalyses: pause requested\n\nrun simulation interrupted\n"

test pause-own "the pause that the stop condition makes leaves nothing to refuse" -body {
    lassign [model::strip_pause case "RESULT stop_time 2e-05\nPEWBAND_DONE\n" $paused_err] log err
    list [catch {spice::check_messages $err err}] [catch {spice::check_log $log log}]
} -result {0 0}

test pause-stale "a stale message printed at the pause is still refused" -body {
    set err [string map {"pause requested" "Too many iterations without convergence"} $paused_err]
    lassign [model::strip_pause case "PEWBAND_DONE\n" $err] log err
    spice::check_messages $err err
} -returnCodes error -match glob -result "*Too many iterations*"

test pause-unmet "without the stop condition a pause is an abort" -body {
    set err [string map {"4 : condition met: stop  when v(done) > 0.9" ""} $paused_err]
    lassign [model::strip_pause case "PEWBAND_DONE\n" $err] log err
    spice::check_messages $err err
} -returnCodes error -match glob -result "*pause requested*"

test pause-once "a second interruption after the deck's own pause is refused" -body {
    lassign [model::strip_pause case "PEWBAND_DONE\n" "${paused_err}run simulation interrupted\n"] log err
    spice::check_messages $err err
} -returnCodes error -match glob -result "*interrupted*"

test cosim-mismatch "a d_cosim vector one net short is refused, though ngspice only warns" -body {
    model::check_cosim "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 28/29.\n" log
} -returnCodes error -match glob -result "*do not match the logic's ports*28/29*"

test cosim-match "a log without the warning passes" -body {
    model::check_cosim "RESULT trim_k 406\nPEWBAND_DONE\n" log
} -result {}

# ---- the deck ----------------------------------------------------------------------------------------
set ::env(SIGNOFF_DIR) [temporaryDirectory]
set table [fit::read_table [file join $root tests cases model_tt.txt]]
set case [dict create name deck ndiv 10 start_band 3]

test deck-outputs "the logic's 29 outputs reach d_cosim, out_rstb last, and the events hold the dividers' reset" -body {
    set d [model::deck $table host.vvp $case]
    regexp {Alogic \[[^]]*\] \[([^]]*)\]} $d -> outputs
    list [llength $outputs] [lindex $outputs end] [lrange $outputs 21 24] [regexp {eprint [^\n]*d_div_rstb} $d]
} -result {29 d_out_rstb {d_out_en d_search_fail d_cal_fail d_state3} 1}

test deck-force "the force pulls VINT to each tap plus the lpf's measured offset" -body {
    set p $table
    dict set p force offset_vm -0.0036
    set d [model::deck $p host.vvp $case]
    regexp {\(V\(vm\)\+-0.0036\*} $d
} -result 1

test deck-pump-delay "each side of the pump starts its measured delay at the code after CP_EN rises" -body {
    set p $table
    dict set p pump_delay [dict create 4 [dict create up 2e-8 dn 2.4e-8] 11 [dict create up 5.5e-8 dn 4.2e-8]]
    set d [model::deck $p host.vvp $case]
    list [regexp {Bup_live up_live 0 V = [^\n]*pwl\(V\(code\),0,0,4,20,11,55\)} $d] \
        [regexp {Bdn_live dn_live 0 V = [^\n]*pwl\(V\(code\),0,0,4,24,11,42\)} $d] \
        [regexp {Bup vctrl 0 I = V\(up\)\*V\(up_live\)} $d] [regexp {Bdn 0 vctrl I = V\(dn\)\*V\(dn_live\)} $d]
} -result {1 1 1 1}

test delay-points "the delay against the code starts at none for code 0, in ns" -body {
    set p $params
    dict set p pump_delay [dict create 11 [dict create up 5.5e-8 dn 4.2e-8] 4 [dict create up 2e-8 dn 2.4e-8]]
    list [model::delay_points $p up] [model::delay_points $p dn]
} -result {0,0,4,20,11,55 0,0,4,24,11,42}

test delay-missing "parameters without a pump delay are refused" -body {
    model::delay_points $params up
} -returnCodes error -match glob -result "*no pump_delay*"

test lock-points "the lock charge less the tables' overlap for the reset pulse, as a current at 50 MHz, flat beyond the ends" -body {
    set p [dict merge $params [dict create pfd [dict create reset 2e-10] \
        lock_charge [dict create code 11 volts {0.75 1.0 1.3} charge {4e-16 -2e-16 -1.2e-15}]]]
    model::lock_points $p
} -result {-1,1.5e-08,0.75,1.5e-08,1,-5.83333e-09,1.3,-4.33333e-08,3,-4.33333e-08}

test lock-points-missing "parameters without a lock charge are refused" -body {
    model::lock_points [dict merge $params [dict create pfd [dict create reset 2e-10]]]
} -returnCodes error -match glob -result "*no lock_charge*"

test deck-gates "the ring's measured tuning gates load VCTRL beside C2" -body {
    set p $table
    dict set p ring_gates 3.1e-13
    regexp {\nCgates vctrl 0 3.1e-13\n} [model::deck $p host.vvp $case]
} -result 1

test deck-stop "the waveform is written as simulated, to the stop, and the operating point has its guess" -body {
    set d [model::deck $table host.vvp $case]
    set rest [model::number $table rest]
    list [regexp {linearize} $d] [string match "*\n.nodeset v(vint)=$rest v(vctrl)=$rest *" $d]
} -result {0 1}

test deck-table "the table holds VINT and VCTRL, or VINT alone with vint_only, and saves what it writes" -body {
    set out {}
    foreach flag {0 1} {
        set d [model::deck $table host.vvp [dict merge $case [dict create vint_only $flag]]]
        regexp {\nsave ([^\n]*)\n} $d -> saved
        regexp {\nwrdata \S+ ([^\n]*)\n} $d -> written
        lappend out $saved $written
    }
    list {*}$out [model::table_vectors $case]
} -result {{v(vint) v(vctrl) v(done)} {v(vint) v(vctrl)} {v(vint) v(done)} v(vint) {v(vint) v(vctrl)}}

test deck-rest "VINT leaks to the measured rest level, not to ground" -body {
    set p $table
    dict set p rest 0.777
    set d [model::deck $p host.vvp $case]
    list [regexp {\nVrest rest 0 0.777\nRleak vint rest 1e12\n} $d] [regexp {\nRleak vint 0 } $d]
} -result {1 0}

test deck-subset "a deck from a subset of bands carries only those in the ring's card" -body {
    set fits [dict create]
    foreach band {2 3 4} { dict set fits $band [dict get $table ring_fit $band] }
    set p $table
    dict set p ring_fit $fits
    set d [model::deck $p host.vvp $case]
    list [regexp -all {t0_[0-9]+=} $d] [regexp {t0_3=} $d]
} -result {3 1}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "model tests: $failed of $total failed"
    exit 1
}
puts "model tests: all $total passed"
