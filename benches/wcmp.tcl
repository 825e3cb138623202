# wcmp bench: the window comparators fed by the bias cell (IREF and the ladder taps VL, VH).
#
# Run 1 (triangle): VINT held at VM, then a 10 mV/us ramp to VH + 0.15 V, down to VL - 0.15 V and back to VM,
# with holds at the three levels. Trip and release points are VINT at the output edges (measure::crossings of
# CMP_HI and CMP_LO at VDD/2); offsets are trip - VH and trip - VL, the taps read 1 us before the edge. The
# ramp adds about (delay on a ramp) x 10 mV/us, under 1 mV, to every point in its own direction; steps of
# 5 ns at most keep the points to ~0.05 mV.
# power_uw: the wcmp supply alone (bias has its own source), the largest mean over the three holds
# (both outputs 0, CMP_HI = 1, CMP_LO = 1).
#
# Run 2 (steps): VINT steps in 1 ns between the two points of each comparator with 20 mV of overdrive past
# each: release - 20 mV -> trip + 20 mV -> release - 20 mV for CMP_HI, then release + 20 mV -> trip - 20 mV
# -> release + 20 mV for CMP_LO. delay_ns is the worst of the four output edges, from the step's midpoint
# to the output at VDD/2. kick_fc is the largest charge through the ideal source holding VINT, from the
# step's end to 0.8 us later: what the comparator's own switching pushes into the filter node. The charge
# is summed by the trapezoid rule on the simulator's own time points, the rule trap integrates with, so
# trap's point-to-point ringing in that current after a fast output edge cancels out of the sum.
#
# Run 3 (op, bias powered down, PD = 1, IREF at VSS): pd_na, the wcmp supply current, and pd_cmp_v, the
# higher of the two outputs (both must sit at VSS with no inverter mid-rail).
#
# Each output drives 10 fF (a logic input and its wire, an estimate). Prints only the figures.

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

# The cells and the supplies shared by both runs; VINT comes from the source line `vin`.
proc circuit {vin {pd 0}} {
    set vdd [spice::vdd]
    return "[spice::preamble]
.options method=trap
VDDB vddb 0 $vdd
VDDW vddw 0 $vdd
VPD pd 0 $pd
XB pd iref vl vm vh vta vtb vddb 0 bias
XW vint vl vh cmp_hi cmp_lo iref vddw 0 wcmp
CHI cmp_hi 0 10f
CLO cmp_lo 0 10f
$vin
.nodeset v(cmp_hi)=0 v(cmp_lo)=0
"
}

# A PWL source from a list of {time value} pairs.
proc pwl {name pts} {
    set s "$name vint 0 PWL("
    foreach p $pts { append s " [format %.6g [lindex $p 0]] [format %.6g [lindex $p 1]]" }
    return "$s )"
}

# Value of list v at time tx, by linear interpolation on t.
proc at {t v tx} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb >= $tx} {
            set ta [lindex $t [expr {$i - 1}]]
            set a [lindex $v [expr {$i - 1}]]
            set b [lindex $v $i]
            if {$tb == $ta} { return $b }
            return [expr {$a + ($b - $a) * ($tx - $ta) / ($tb - $ta)}]
        }
    }
    error "time $tx outside the waveform"
}

# Mean of v over [t0, t1], trapezoids on the samples inside.
proc mean_over {t v t0 t1} {
    set q [integral $t $v $t0 $t1]
    return [expr {$q / ($t1 - $t0)}]
}

proc integral {t v t0 t1} {
    set q 0.0
    set n [llength $t]
    set tp $t0
    set vp [at $t $v $t0]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $t0} continue
        if {$ti >= $t1} break
        set vi [lindex $v $i]
        set q [expr {$q + 0.5 * ($vp + $vi) * ($ti - $tp)}]
        set tp $ti
        set vp $vi
    }
    set v1 [at $t $v $t1]
    return [expr {$q + 0.5 * ($vp + $v1) * ($t1 - $tp)}]
}

# The edges of one output, which must be exactly the directions expected, each inside its window.
proc expect_edges {name t v vdd dirs windows} {
    set e [measure::edges $t $v $vdd]
    measure::check_edges $e
    if {[llength $e] != [llength $dirs]} {
        error "$name: [llength $e] edges where [llength $dirs] were expected ($e)"
    }
    set out {}
    foreach edge $e d $dirs w $windows {
        lassign $edge te de
        if {$de ne $d || $te < [lindex $w 0] || $te > [lindex $w 1]} {
            error "$name: edge $de at $te s, expected $d within $w"
        }
        lappend out $te
    }
    return $out
}

proc main {} {
    set vdd [spice::vdd]
    set dir [spice::dir]
    set vl0 [expr {0.45 * $vdd}]
    set vm0 [expr {0.60 * $vdd}]
    set vh0 [expr {0.75 * $vdd}]

    # ---- run 1: triangle ----
    set rate 1e4 ;# V/s, 10 mV/us
    set top [expr {$vh0 + 0.15}]
    set bot [expr {$vl0 - 0.15}]
    set t1 4e-6
    set t2 [expr {$t1 + ($top - $vm0) / $rate}]
    set t3 [expr {$t2 + 4e-6}]
    set t4 [expr {$t3 + ($top - $bot) / $rate}]
    set t5 [expr {$t4 + 4e-6}]
    set t6 [expr {$t5 + ($vm0 - $bot) / $rate}]
    set tstop [expr {$t6 + 1e-6}]
    set src [pwl VIN [list [list 0 $vm0] [list $t1 $vm0] [list $t2 $top] [list $t3 $top] \
        [list $t4 $bot] [list $t5 $bot] [list $t6 $vm0] [list $tstop $vm0]]]
    set wr [file join $dir wcmp_tri.dat]
    set deck "* wcmp triangle on VINT
[circuit $src]
.tran 5n $tstop 0 5n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $wr vint vl vh cmp_hi cmp_lo i(vddw)
echo PEWBAND_DONE
.endc
.end
"
    spice::run wcmp_tri $deck
    set w [measure::read_wrdata $wr {vint vl vh cmp_hi cmp_lo i(vddw)} $tstop]
    set t [dict get $w time]
    set vint [dict get $w vint]
    lassign [expect_edges CMP_HI $t [dict get $w cmp_hi] $vdd {rise fall} [list [list $t1 $t2] [list $t3 $t4]]] thr thf
    lassign [expect_edges CMP_LO $t [dict get $w cmp_lo] $vdd {rise fall} [list [list $t3 $t4] [list $t5 $t6]]] tlr tlf
    set hi_trip [at $t $vint $thr]
    set hi_rel [at $t $vint $thf]
    set lo_trip [at $t $vint $tlr]
    set lo_rel [at $t $vint $tlf]
    # VH and VL read 1 us before the edge: the trip's own step rings on the ladder taps for some samples
    # (trap's point-to-point ringing on a node with a picosecond time constant), never before it
    set hi_off [expr {1e3 * ($hi_trip - [at $t [dict get $w vh] [expr {$thr - 1e-6}]])}]
    set lo_off [expr {1e3 * ($lo_trip - [at $t [dict get $w vl] [expr {$tlr - 1e-6}]])}]
    set idd [dict get $w i(vddw)]
    set p {}
    foreach win [list [list [expr {$t1 - 2e-6}] $t1] [list [expr {$t3 - 2e-6}] $t3] [list [expr {$t5 - 2e-6}] $t5]] {
        lappend p [expr {-1e6 * $vdd * [mean_over $t $idd {*}$win]}]
    }
    set power [measure::worst $p max]

    # ---- run 2: 20 mV overdrive steps ----
    set od 0.02
    set tr 1e-9
    set hold 1e-6
    set hlo [expr {$hi_rel - $od}]
    set hhi [expr {$hi_trip + $od}]
    set llo [expr {$lo_trip - $od}]
    set lhi [expr {$lo_rel + $od}]
    set pts [list [list 0 $hlo]]
    set steps {}
    set tt $hold
    foreach {from to} [list $hlo $hhi $hhi $hlo] {
        lappend pts [list $tt $from] [list [expr {$tt + $tr}] $to]
        lappend steps $tt
        set tt [expr {$tt + $hold}]
    }
    # move to the CMP_LO levels in 1 us, then hold
    lappend pts [list $tt $hlo] [list [expr {$tt + 1e-6}] $lhi]
    set tt [expr {$tt + 1e-6 + $hold}]
    foreach {from to} [list $lhi $llo $llo $lhi] {
        lappend pts [list $tt $from] [list [expr {$tt + $tr}] $to]
        lappend steps $tt
        set tt [expr {$tt + $hold}]
    }
    set tstop $tt
    lappend pts [list $tstop $lhi]
    set wr [file join $dir wcmp_step.dat]
    set deck "* wcmp 20 mV overdrive steps on VINT
[circuit [pwl VIN $pts]]
.tran 0.1n $tstop 0 0.2n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $wr vint cmp_hi cmp_lo i(vin)
echo PEWBAND_DONE
.endc
.end
"
    spice::run wcmp_step $deck
    set w [measure::read_wrdata $wr {vint cmp_hi cmp_lo i(vin)} $tstop]
    set t [dict get $w time]
    lassign $steps s1 s2 s3 s4
    set eh [expect_edges CMP_HI $t [dict get $w cmp_hi] $vdd {rise fall} \
        [list [list $s1 [expr {$s1 + $hold}]] [list $s2 [expr {$s2 + $hold}]]]]
    set el [expect_edges CMP_LO $t [dict get $w cmp_lo] $vdd {rise fall} \
        [list [list $s3 [expr {$s3 + $hold}]] [list $s4 [expr {$s4 + $hold}]]]]
    set delays {}
    foreach s $steps te [concat $eh $el] {
        lappend delays [expr {1e9 * ($te - ($s + $tr / 2.0))}]
    }
    set kicks {}
    set iin [dict get $w i(vin)]
    foreach s $steps {
        lappend kicks [expr {1e15 * [integral $t $iin [expr {$s + $tr}] [expr {$s + $tr + 0.8e-6}]]}]
    }

    # ---- run 3: bias powered down ----
    set deck "* wcmp with the bias powered down
[circuit "VIN vint 0 [expr {0.60 * $vdd}]" $vdd]
.control
set num_threads=1
op
echo \"RESULT idd $&i(vddw)\"
echo \"RESULT vhi $&v(cmp_hi)\"
echo \"RESULT vlo $&v(cmp_lo)\"
echo PEWBAND_DONE
.endc
.end
"
    set log [spice::run wcmp_pd $deck]
    set pd_na [expr {-1e9 * [spice::result $log idd]}]
    set pd_cmp [measure::worst [list [spice::result $log vhi] [spice::result $log vlo]] max]

    spice::figure hi_trip_v $hi_trip
    spice::figure hi_release_v $hi_rel
    spice::figure hi_hyst_mv [expr {1e3 * ($hi_trip - $hi_rel)}]
    spice::figure hi_offset_mv $hi_off
    spice::figure lo_trip_v $lo_trip
    spice::figure lo_release_v $lo_rel
    spice::figure lo_hyst_mv [expr {1e3 * ($lo_rel - $lo_trip)}]
    spice::figure lo_offset_mv $lo_off
    foreach n {delay_hi_rise_ns delay_hi_fall_ns delay_lo_rise_ns delay_lo_fall_ns} d $delays {
        spice::figure $n $d
    }
    spice::figure delay_ns [measure::worst $delays max]
    spice::figure kick_fc [measure::worst_abs $kicks]
    spice::figure power_uw $power
    spice::figure pd_na $pd_na
    spice::figure pd_cmp_v $pd_cmp
}

if {[catch {main} e]} {
    puts stderr $e
    exit 1
}
