# outdrv bench

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

namespace eval od {
    variable step 20e-12          ;# 50 steps a cycle at 1 GHz
    variable ramp 1e-9            ;# supply ramp from 0 V that starts every run
    variable drive 2e3            ;# source resistance of OUT_EN and RSTB, a small logic gate's
    variable edge 100e-12         ;# OUT_EN and RSTB source edges
    variable band_start 5e-9      ;# band code applied once the ring runs in band 0
    variable tsearch 40e-9
    variable search_skip 10e-9    ;# ramp, band step and its settling, left out of a search run
    variable search_cycles 6      ;# fewest periods a search run must measure
    variable secant_max 3
    variable t_reset 100e-9       ;# RSTB held low from power-up, OUT_EN already high
    variable t_first 300e-9       ;# first hold at the 1 GHz point, from RSTB's release
    variable t_hold 250e-9        ;# each later hold (20 ns VCTRL ramp included)
    variable t_win 40e-9          ;# duty window at the end of a hold
    variable n_toggle 20          ;# OUT_EN events: 10 closings, 10 openings
    variable toggle_gap 12.05     ;# periods between events: 0.05 of a period further each time
    variable nbands 20            ;# BAND18..BAND0: bands 0 to 19
    variable duty_lo 45.0
    variable duty_hi 55.0
}

# Ramp a supply from 0 V
proc od::supply {name node} {
    variable ramp
    return "$name $node 0 PWL(0 0 $ramp [spice::vdd])\n"
}

# Drive a logic input through its source resistance
proc od::logic {name node points} {
    variable drive
    return "V$name ${node}_src 0 PWL([join $points])\nR$name ${node}_src $node $drive\n"
}

# List the PWL points of a toggled logic level. With `follow`, a high start rises with the supply ramp, so
# that no input sits above an unpowered cell's supply.
proc od::toggles {first times {follow 1}} {
    variable edge; variable ramp
    set vdd [spice::vdd]
    set level [expr {$first ? $vdd : 0}]
    set points [list 0 [expr {$follow ? 0 : $level}] $ramp $level]
    foreach t $times {
        lappend points $t $level
        set level [expr {$level > 0 ? 0 : $vdd}]
        lappend points [expr {$t + $edge}] $level
    }
    return $points
}

# Write the deck head: ring, outdrv and its load, each on its own supply so that the power of outdrv and of
# its load can be read apart. The band code is applied at band_start, once the ring runs in band 0, because
# from the supply ramp alone the slow bands took up to 29 ns (ss) to start, band 0 under 4 ns.
proc od::head {title vctrl_src enable reset band {outdrv_ramp 1}} {
    variable nbands; variable band_start; variable edge
    set vdd [spice::vdd]
    set d "* $title\n[spice::preamble]"
    append d ".include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d [supply VDDR vddr]
    if {$outdrv_ramp} {
        append d [supply VDDO vddo] [supply VDDL vddl]
    } else {
        append d "VDDO vddo 0 $vdd\nVDDL vddl 0 $vdd\n"
    }
    append d "$vctrl_src\n[logic EN out_en $enable][logic RS rstb $reset]"
    append d "VBON band_on 0 PWL(0 0 $band_start 0 [expr {$band_start + $edge}] 1)\n"
    set pins {}
    for {set k [expr {$nbands - 2}]} {$k >= 0} {incr k -1} {
        append d "VB$k band_level$k 0 [expr {$k < $band ? $vdd : 0}]\nBB$k band$k 0 V = v(band_on) * v(band_level$k)\n"
        lappend pins band$k
    }
    append d "XR vctrl [join $pins] cka ckb ckc vddr 0 ring\n"
    append d "XO cka ckb ckc out_en rstb clkout vddo 0 outdrv\n"
    append d "CW clkout 0 50f\n"
    foreach i {1 2 3 4} {
        append d "XL$i clkout 0 0 vddl vddl q$i sky130_fd_sc_hd__clkbuf_4\nCQ$i q$i 0 10f\n"
    }
    append d ".options method=trap\n"
    return $d
}

# Measure CKA's frequency (MHz) in a search run
proc od::freq_of {path} {
    variable tsearch; variable search_skip; variable search_cycles
    set c [measure::read_wrdata $path {v(cka)} $tsearch]
    set e [measure::edges [dict get $c time] [dict get $c v(cka)] [spice::vdd]]
    set rises [lmap t [measure::times $e rise] {expr {$t > $search_skip ? $t : [continue]}}]
    if {[llength $rises] < $search_cycles + 1} {
        error "[file tail $path]: [llength $rises] rising edges after the start, need [expr {$search_cycles + 1}]"
    }
    return [expr {1e-6 * ([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# Cut columns x, y to a time window
proc od::window {cols x y t0 t1} {
    set tt {}; set vv {}
    foreach a [dict get $cols $x] b [dict get $cols $y] {
        if {$a >= $t0 && $a <= $t1} { lappend tt $a; lappend vv $b }
    }
    if {[llength $tt] < 10} { error "window $t0..$t1 s holds [llength $tt] samples" }
    return [list $tt $vv]
}

# Run the ring at {band vctrl} points, one ngspice process
proc od::freqs {name points} {
    variable step; variable tsearch; variable nbands
    set vdd [spice::vdd]
    set on [toggles 1 {}]
    set deck [head "outdrv band search" "VCT vctrl 0 1.0" $on $on 0]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set files {}
    set i 0
    foreach p $points {
        lassign $p band vc
        append deck "alter vct dc=$vc\n"
        for {set k 0} {$k < $nbands - 1} {incr k} {
            append deck "alter vb$k dc=[expr {$k < $band ? $vdd : 0}]\n"
        }
        set fn [file join [spice::dir] ${name}_$i.dat]
        append deck "tran $step $tsearch\nwrdata $fn v(cka)\ndestroy all\n"
        lappend files $fn
        incr i
    }
    append deck "echo PEWBAND_DONE\n.endc\n.end\n"
    spice::run $name $deck
    return [lmap fn $files {freq_of $fn}]
}

# Average the 10-90 rise and fall times
proc od::edge_times {t v vdd} {
    set lo [measure::crossings $t $v [expr {0.1 * $vdd}] [expr {0.02 * $vdd}]]
    set hi [measure::crossings $t $v [expr {0.9 * $vdd}] [expr {0.02 * $vdd}]]
    set rl [measure::times $lo rise]; set rh [measure::times $hi rise]
    set fh [measure::times $hi fall]; set fl [measure::times $lo fall]
    set rise {}; set fall {}
    foreach a $rl {
        foreach b $rh { if {$b > $a} { if {$b - $a < 1e-9} { lappend rise [expr {$b - $a}] }; break } }
    }
    foreach a $fh {
        foreach b $fl { if {$b > $a} { if {$b - $a < 1e-9} { lappend fall [expr {$b - $a}] }; break } }
    }
    if {[llength $rise] < 10 || [llength $fall] < 10} {
        error "edge_times: [llength $rise] rises and [llength $fall] falls found"
    }
    return [list [measure::mean $rise] [measure::mean $fall]]
}

# Count CLKOUT's pulses above 20% of VDD, and its peak
proc od::pulses {cols t0 t1} {
    lassign [window $cols time v(clkout) $t0 $t1] t v
    set vdd [spice::vdd]
    set count [expr {[lindex $v 0] > 0.2 * $vdd}]
    foreach e [measure::crossings $t $v [expr {0.2 * $vdd}] [expr {0.02 * $vdd}]] {
        if {[lindex $e 1] eq "rise"} { incr count }
    }
    return [list $count [tcl::mathfunc::max {*}$v]]
}

# Time the start: from t0 to the rising edge after which every cycle's duty stays inside the limits.
# At least 50 cycles at the end must be inside, so that a start still in progress at t1 fails.
proc od::start_time {cols t0 t1} {
    variable duty_lo; variable duty_hi
    lassign [window $cols time v(clkout) $t0 $t1] t v
    set e [measure::edges $t $v [spice::vdd]]
    while {[llength $e] && [lindex $e 0 1] ne "rise"} { set e [lrange $e 1 end] }
    set first ""
    set inside 0
    for {set i 0} {$i + 2 < [llength $e]} {incr i 2} {
        set r0 [lindex $e $i 0]
        set duty [expr {100.0 * ([lindex $e $i+1 0] - $r0) / ([lindex $e $i+2 0] - $r0)}]
        if {$duty < $duty_lo || $duty > $duty_hi} {
            set first ""; set inside 0
        } else {
            if {$first eq ""} { set first $r0 }
            incr inside
        }
    }
    if {$inside < 50} { error "start_time: only $inside cycles inside $duty_lo..$duty_hi % at the end of the window" }
    return [expr {$first - $t0}]
}

# Average a supply's power (W)
proc od::power {cols src t0 t1} {
    lassign [window $cols time i($src) $t0 $t1] t i
    set q 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set q [expr {$q + 0.5 * ([lindex $i $k] + [lindex $i $k-1]) * ([lindex $t $k] - [lindex $t $k-1])}]
    }
    return [expr {-$q * [spice::vdd] / ([lindex $t end] - [lindex $t 0])}]
}

# Find the band nearest 1 GHz, then its VCTRL for 1 GHz
proc od::search {vl vh} {
    variable nbands; variable secant_max
    set pts {}
    for {set b 0} {$b < $nbands} {incr b} { lappend pts [list $b 1.0] }
    puts "search: $nbands band codes at VCTRL = 1.0 V"
    set fb [freqs search_bands $pts]
    set band 0; set best inf
    for {set b 0} {$b < $nbands} {incr b} {
        set e [expr {abs([lindex $fb $b] - 1000.0)}]
        if {$e < $best} { set best $e; set band $b }
    }
    puts "search: band $band runs at [format %.1f [lindex $fb $band]] MHz at VCTRL = 1.0 V"

    # refine by secant steps (Kvco is negative)
    lassign [freqs search_edges [list [list $band $vl] [list $band $vh]]] fl fh
    if {$fl < 1000.0} { return [list $band $vl $fl] }
    if {$fh > 1000.0} { return [list $band $vh $fh] }
    set x0 $vl; set f0 $fl; set x1 $vh; set f1 $fh
    set vc [expr {$x0 + (1000.0 - $f0) * ($x1 - $x0) / ($f1 - $f0)}]
    for {set i 0} {$i < $secant_max} {incr i} {
        set f [lindex [freqs search_vc_$i [list [list $band $vc]]] 0]
        puts "search: VCTRL [format %.4f $vc] V gives [format %.1f $f] MHz"
        if {abs($f - 1000.0) < 2.0} break
        if {$f > 1000.0} { set x0 $vc; set f0 $f } else { set x1 $vc; set f1 $f }
        set vc [expr {$x0 + (1000.0 - $f0) * ($x1 - $x0) / ($f1 - $f0)}]
    }
    return [list $band $vc $f]
}

# Check the clear from outdrv's operating point: RSTB low and OUT_EN high while the ring starts on its own
# supply ramp, then release, clear the running pin, close OUT_EN and release again.
proc od::reset_run {band vc} {
    variable step
    set t_release 100e-9
    set t_assert 150e-9
    set t_close 190e-9
    set t_again 200e-9
    set tstop 260e-9
    set deck [head "outdrv clear from the operating point" "VCT vctrl 0 $vc" \
        [toggles 1 [list $t_close] 0] [toggles 0 [list $t_release $t_assert $t_again] 0] $band 0]
    set fn [file join [spice::dir] reset.dat]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $tstop\nwrdata $fn v(clkout)\necho PEWBAND_DONE\n.endc\n.end\n"
    puts "reset run: from outdrv's operating point, 260 ns"
    spice::run reset $deck
    set c [measure::read_wrdata $fn {v(clkout)} $tstop]
    lassign [pulses $c 0 $t_release] n_op peak_op
    lassign [pulses $c $t_release $t_assert] n_run
    if {$n_run < 20} { error "reset run: the pin gave $n_run pulses between the first release and the assertion" }
    lassign [pulses $c [expr {$t_assert + 2e-9}] $t_again] n_set peak_set
    lassign [pulses $c $t_again $tstop] n_closed peak_closed
    puts "reset run: $n_op pulses (peak [format %.3f $peak_op] V) from the operating point,\
        $n_set ([format %.3f $peak_set] V) after clearing a running pin,\
        $n_closed ([format %.3f $peak_closed] V) after a release with OUT_EN low"
    return [list $n_op $n_set $n_closed]
}

proc od::main {} {
    variable step; variable t_reset; variable t_first; variable t_hold; variable t_win
    variable n_toggle; variable toggle_gap
    set vdd [spice::vdd]
    set vl [expr {0.45 * $vdd}]
    set vh [expr {0.75 * $vdd}]

    lassign [search $vl $vh] band vc fvc

    # run the supply ramp, reset, holds and toggles
    set per_guess [expr {1e-6 / $fvc}]
    set ta [expr {$t_reset + $t_first}]
    set tb [expr {$ta + $t_hold}]
    set tc [expr {$tb + $t_hold}]
    set td [expr {$tc + $t_hold}]
    set rmp 20e-9
    set vsrc "VCT vctrl 0 PWL(0 $vc $ta $vc [expr {$ta + $rmp}] $vl $tb $vl [expr {$tb + $rmp}] $vh\
        $tc $vh [expr {$tc + $rmp}] $vc)"
    set times {}
    for {set i 0} {$i < $n_toggle} {incr i} { lappend times [expr {$td + $i * $toggle_gap * $per_guess}] }
    set tstop [expr {$td + ($n_toggle + 1) * $toggle_gap * $per_guess}]
    set deck [head "outdrv duty, edges, power, gate and clear" $vsrc [toggles 1 $times] \
        [toggles 0 [list $t_reset]] $band]
    set fn [file join [spice::dir] main.dat]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $tstop\nwrdata $fn v(clkout) i(vddo) i(vddl)\necho PEWBAND_DONE\n.endc\n.end\n"
    puts "main run: band $band, VCTRL [format %.4f $vc] V, [format %.2f [expr {$tstop * 1e6}]] us"
    spice::run main $deck
    set c [measure::read_wrdata $fn {v(clkout) i(vddo) i(vddl)} $tstop]

    # check the pin through the ramp and reset
    lassign [pulses $c 0 $t_reset] n_ramp peak_ramp
    puts "main run: $n_ramp pulses (peak [format %.3f $peak_ramp] V) during the supply ramp and reset"
    set start [start_time $c $t_reset $ta]

    # measure duty, period and edges at each hold's end
    set drift {}
    foreach {tend tag} [list $ta 1g $tb vl $tc vh] {
        lassign [window $c time v(clkout) [expr {$tend - $t_win}] $tend] t v
        set e [measure::edges $t $v $vdd]
        dict set duty $tag [measure::mean [measure::duty $e]]
        if {$tag eq "1g"} {
            set per [measure::period $e]
            lassign [edge_times $t $v $vdd] rise fall
        }
        lassign [window $c time v(clkout) [expr {$tend - 2 * $t_win}] [expr {$tend - $t_win}]] t v
        set d0 [measure::mean [measure::duty [measure::edges $t $v $vdd]]]
        lappend drift [expr {abs([dict get $duty $tag] - $d0)}]
    }

    # measure power over whole periods
    set t0 [expr {$ta - $t_win}]
    set t1 [expr {$t0 + int($t_win / $per) * $per}]
    set p_cell [power $c vddo $t0 $t1]
    set p_load [power $c vddl $t0 $t1]

    # find the narrowest pulse while OUT_EN toggles
    lassign [window $c time v(clkout) [expr {$td - 5e-9}] $tstop] t v
    set mp [measure::min_pulse_pct [measure::edges $t $v $vdd] $per]

    lassign [reset_run $band $vc] n_op n_set n_closed

    set dl [list [dict get $duty 1g] [dict get $duty vl] [dict get $duty vh]]
    spice::figure duty_pct [dict get $duty 1g]
    spice::figure duty_min_pct [measure::worst $dl min]
    spice::figure duty_max_pct [measure::worst $dl max]
    spice::figure rise_ps [expr {$rise * 1e12}]
    spice::figure fall_ps [expr {$fall * 1e12}]
    spice::figure f_mhz [expr {1e-6 / $per}]
    spice::figure min_pulse_pct $mp
    spice::figure power_uw [expr {($p_cell + $p_load) * 1e6}]
    spice::figure power_cell_uw [expr {$p_cell * 1e6}]
    spice::figure duty_drift_pct [measure::worst $drift max]
    spice::figure start_ns [expr {$start * 1e9}]
    spice::figure pulses_in_reset [expr {$n_ramp + $n_op + $n_set}] %d
    spice::figure pulses_closed_release $n_closed %d
    spice::figure band $band %d
    spice::figure vctrl_v $vc
}

if {[catch {od::main} e]} { puts stderr $e; exit 1 }
