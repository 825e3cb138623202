# benches/outdrv.tcl: the output gate and driver, driven by the ring cell near 1 GHz (cells ring, outdrv).
# Load: 4 x sky130_fd_sc_hd__clkbuf_4 (each output on 10 fF) and 50 fF of wire on CLKOUT.
#
# 1. Band search, bounded: the ring at VCTRL = 1.0 V in each of its bands (one ngspice process, one short
#    run a band); the band whose frequency lies nearest 1 GHz is kept. Then VCTRL for 1 GHz in that band:
#    frequencies at VL and VH, a linear guess, and at most three secant steps inside VL..VH.
# 2. One run in that band: VCTRL at the 1 GHz point, then VL, then VH, then back to the 1 GHz point, each
#    held until the duty corrector has settled; then OUT_EN toggles 20 times, 12.05 periods apart, so that
#    it closes at 10 phases of the ring and opens at 10 others.
# VL = 0.42 VDD and VH = 0.72 VDD are the team's first ladder values (bias is not a cell of this bench).
# Prints: duty_pct (1 GHz point), duty_min_pct and duty_max_pct (over VL, the 1 GHz point and VH),
# rise_ps and fall_ps (10-90 at CLKOUT), f_mhz, min_pulse_pct (while OUT_EN toggles), power_uw (outdrv and
# its load at the 1 GHz point), power_cell_uw (outdrv's own supply), duty_drift_pct (largest change of the
# duty between the last two 40 ns windows of a hold: the settling left), band, vctrl_v.

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

namespace eval od {
    variable step 20e-12          ;# time step: 50 a cycle at 1 GHz
    variable tsearch 30e-9        ;# one band-search run: start-up, then >= 20 cycles
    variable search_skip 8e-9     ;# start-up left out of the search's period
    variable secant_max 3         ;# bound of the VCTRL refinement
    variable t_first 800e-9       ;# first settle at the 1 GHz point, from VC = VDD/2
    variable t_hold 600e-9        ;# settle after each VCTRL change (20 ns ramp included)
    variable t_win 40e-9          ;# measuring window at the end of each hold: ~40 cycles
    variable n_toggle 20          ;# OUT_EN events: 10 closings, 10 openings
    variable toggle_gap 12.05     ;# periods between events: 0.05 of a period further each time
    variable nbands 20            ;# BAND18..BAND0: bands 0 to 19
}

# The ring's nodes, traced from the netlist: from CKA back through the gate of the device that drives
# each net, until a net repeats; that net lies on the ring (the tap buffer leads into the ring's loop).
# A ring node gets the initial condition that starts the oscillation.
proc od::ring_node {} {
    set f [open [spice::need SIGNOFF_NETLIST] r]; set text [read $f]; close $f
    set text [string map [list "\n+" " "] $text]
    set in 0
    set drv [dict create]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[string tolower [lindex $w 1]] eq "ring"}]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || ![string match x* $k]} continue
        if {![regexp -nocase {sky130_fd_pr__[np]fet} $line]} continue
        lassign [lrange $w 1 4] d g s b
        set d [string tolower $d]; set g [string tolower $g]; set s [string tolower $s]
        # a transistor whose source is a rail drives its drain
        if {$s in {vdd vss}} { dict set drv $d $g }
    }
    set n cka
    set seen {}
    for {set i 0} {$i < 20} {incr i} {
        if {![dict exists $drv $n]} { error "ring_node: no driver found for net $n in subckt ring" }
        set n [dict get $drv $n]
        if {$n in $seen} { return $n }
        lappend seen $n
    }
    error "ring_node: no loop found from CKA within 20 stages"
}

# Deck head: models, cells, supplies, ring, outdrv and its load. Separate supplies: VDDR for the ring,
# VDDO for outdrv, VDDL for the four clkbuf_4, so that the power is outdrv's and its load's alone.
proc od::head {title vctrl_src outen_src band node} {
    variable nbands
    set vdd [spice::vdd]
    set d "* $title\n[spice::preamble]"
    append d ".include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d "VDDR vddr 0 $vdd\nVDDO vddo 0 $vdd\nVDDL vddl 0 $vdd\n"
    append d "$vctrl_src\n$outen_src\n"
    set pins {}
    for {set k [expr {$nbands - 2}]} {$k >= 0} {incr k -1} {
        append d "VB$k band$k 0 [expr {$k < $band ? $vdd : 0}]\n"
        lappend pins band$k
    }
    append d "XR vctrl [join $pins] cka ckb ckc vddr 0 ring\n"
    append d "XO cka ckb ckc out_en clkout vddo 0 outdrv\n"
    append d "CW clkout 0 50f\n"
    foreach i {1 2 3 4} {
        append d "XL$i clkout 0 0 vddl vddl q$i sky130_fd_sc_hd__clkbuf_4\nCQ$i q$i 0 10f\n"
    }
    # start: one ring node low, the corrector's integrator at mid-supply (as its split capacitor gives it)
    append d ".ic v(xr.$node)=0 v(xo.vc)=[expr {$vdd / 2.0}]\n"
    append d ".options method=trap\n"
    return $d
}

# Frequency in MHz of CKA from a search table, leaving out the start-up.
proc od::freq_of {path tstop} {
    variable search_skip
    set c [measure::read_wrdata $path {v(cka)} $tstop]
    lassign [window $c time v(cka) $search_skip $tstop] t v
    set e [measure::edges $t $v [spice::vdd]]
    return [expr {1e-6 / [measure::period $e]}]
}

# Columns x, y of a table between times t0 and t1.
proc od::window {cols x y t0 t1} {
    set tt {}; set vv {}
    foreach a [dict get $cols $x] b [dict get $cols $y] {
        if {$a >= $t0 && $a <= $t1} { lappend tt $a; lappend vv $b }
    }
    if {[llength $tt] < 10} { error "window $t0..$t1 s holds [llength $tt] samples" }
    return [list $tt $vv]
}

# Frequencies (MHz) at a list of {band vctrl} points: one ngspice process, one run each.
proc od::freqs {name points node} {
    variable step; variable tsearch; variable nbands
    set vdd [spice::vdd]
    set deck [head "outdrv band search" "VCT vctrl 0 1.0" "VEN out_en 0 $vdd" 0 $node]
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
    set out {}
    foreach fn $files { lappend out [freq_of $fn $tsearch] }
    return $out
}

# 10-90 rise and fall times (s) at CLKOUT in a window: means over the window's edges.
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

proc od::main {} {
    variable step; variable t_first; variable t_hold; variable t_win
    variable n_toggle; variable toggle_gap; variable nbands; variable secant_max
    set vdd [spice::vdd]
    set vl [expr {0.42 * $vdd}]
    set vh [expr {0.72 * $vdd}]
    set node [ring_node]

    # 1a. the band nearest 1 GHz at VCTRL = 1.0 V
    set pts {}
    for {set b 0} {$b < $nbands} {incr b} { lappend pts [list $b 1.0] }
    set fb [freqs search_bands $pts $node]
    set band 0; set best inf
    for {set b 0} {$b < $nbands} {incr b} {
        set e [expr {abs([lindex $fb $b] - 1000.0)}]
        if {$e < $best} { set best $e; set band $b }
    }
    # 1b. VCTRL for 1 GHz in that band (Kvco is negative: f falls from VL to VH)
    lassign [freqs search_edges [list [list $band $vl] [list $band $vh]] $node] fl fh
    if {$fl < 1000.0} {
        set vc $vl; set fvc $fl
    } elseif {$fh > 1000.0} {
        set vc $vh; set fvc $fh
    } else {
        set x0 $vl; set f0 $fl; set x1 $vh; set f1 $fh
        set vc [expr {$x0 + (1000.0 - $f0) * ($x1 - $x0) / ($f1 - $f0)}]
        for {set i 0} {$i < $secant_max} {incr i} {
            set f [lindex [freqs search_vc_$i [list [list $band $vc]] $node] 0]
            set fvc $f
            if {abs($f - 1000.0) < 2.0} break
            if {$f > 1000.0} { set x0 $vc; set f0 $f } else { set x1 $vc; set f1 $f }
            set vc [expr {$x0 + (1000.0 - $f0) * ($x1 - $x0) / ($f1 - $f0)}]
        }
    }

    # 2. the main run: VCTRL steps, then OUT_EN toggles at the 1 GHz point (period from the search)
    set per_guess [expr {1e-6 / $fvc}]
    set ta $t_first
    set tb [expr {$ta + $t_hold}]
    set tc [expr {$tb + $t_hold}]
    set td [expr {$tc + $t_hold}]
    set rmp 20e-9
    set vsrc "VCT vctrl 0 PWL(0 $vc $ta $vc [expr {$ta + $rmp}] $vl $tb $vl [expr {$tb + $rmp}] $vh\
        $tc $vh [expr {$tc + $rmp}] $vc)"
    set pwl [list 0 $vdd]
    set level $vdd
    for {set i 0} {$i < $n_toggle} {incr i} {
        set te [expr {$td + $i * $toggle_gap * $per_guess}]
        lappend pwl $te $level
        set level [expr {$level > 0 ? 0 : $vdd}]
        lappend pwl [expr {$te + 100e-12}] $level
    }
    set tstop [expr {$td + ($n_toggle + 1) * $toggle_gap * $per_guess}]
    set deck [head "outdrv duty, edges, power and gate" $vsrc "VEN out_en 0 PWL([join $pwl])" $band $node]
    set fn [file join [spice::dir] main.dat]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $tstop\nwrdata $fn v(clkout) i(vddo) i(vddl)\necho PEWBAND_DONE\n.endc\n.end\n"
    spice::run main $deck
    set c [measure::read_wrdata $fn {v(clkout) i(vddo) i(vddl)} $tstop]

    # duty, period and edges at the ends of the three holds
    # (the drift: the same duty one window earlier, to show that each hold has settled)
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
    # power at the 1 GHz point: whole periods of the window
    set t0 [expr {$ta - $t_win}]
    set ncyc [expr {int($t_win / $per)}]
    set t1 [expr {$t0 + $ncyc * $per}]
    foreach src {vddo vddl} {
        lassign [window $c time i($src) $t0 $t1] t i
        set q 0.0
        for {set k 1} {$k < [llength $t]} {incr k} {
            set q [expr {$q + 0.5 * ([lindex $i $k] + [lindex $i $k-1]) * ([lindex $t $k] - [lindex $t $k-1])}]
        }
        dict set pw $src [expr {-$q * $vdd / ([lindex $t end] - [lindex $t 0])}]
    }
    # narrowest pulse while OUT_EN toggles
    lassign [window $c time v(clkout) [expr {$td - 5e-9}] $tstop] t v
    set mp [measure::min_pulse_pct [measure::edges $t $v $vdd] $per]

    set dl [list [dict get $duty 1g] [dict get $duty vl] [dict get $duty vh]]
    spice::figure duty_pct [dict get $duty 1g]
    spice::figure duty_min_pct [measure::worst $dl min]
    spice::figure duty_max_pct [measure::worst $dl max]
    spice::figure rise_ps [expr {$rise * 1e12}]
    spice::figure fall_ps [expr {$fall * 1e12}]
    spice::figure f_mhz [expr {1e-6 / $per}]
    spice::figure min_pulse_pct $mp
    spice::figure power_uw [expr {([dict get $pw vddo] + [dict get $pw vddl]) * 1e6}]
    spice::figure power_cell_uw [expr {[dict get $pw vddo] * 1e6}]
    spice::figure duty_drift_pct [measure::worst $drift max]
    spice::figure band $band %d
    spice::figure vctrl_v $vc
}

if {[catch {od::main} e]} { puts stderr $e; exit 1 }
