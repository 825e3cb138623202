# Loop model parameters from the cells

package require Tcl 8.6

namespace eval fit {
    variable here [file dirname [file normalize [info script]]]
    variable bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    variable codes {1 4 11 20 31}
    variable ring_points 6
    variable ring_margin 0.1
    variable pump_vctrl {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    variable fit_limit_pct 2.0
    variable force_offset_limit 0.03
    variable pump_delay_period 20e-9
    variable pump_delay_error 2e-9
    variable pump_delay_lead 10e-9
    variable pump_delay_span 320e-9
    variable pump_delay_longest 3200e-9
    variable pump_delay_settled_pct 1.0
    variable pump_delay_headroom 4.0
    variable steps_per_cycle 50
    variable start 6e-9
    variable lock_cycles 4
    variable netlist_cache {}
}

if {[info commands ::spice::run] eq ""} { source [file join $fit::here spice.tcl] }
if {[info commands ::measure::edges] eq ""} { source [file join $fit::here measure.tcl] }

# ---- numbers and small fits ------------------------------------------------------------------------

# Accept a finite decimal number only
# Hexadecimal, NaN, infinity and overflow fail, so a garbled table value never reads as a number.
proc fit::finite {x} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return 0 }
    if {[catch {expr {abs(double($x))}} magnitude]} { return 0 }
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

proc fit::need_finite {what x} {
    if {![finite $x]} { error "$what is not a finite number: $x" }
    return $x
}

# Fit y = c0 + c1 x + c2 x^2 by least squares
proc fit::quadratic {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength [lsort -real -unique $xs]] < 3} {
        error "quadratic fit is singular: it needs equal lists and three distinct points"
    }

    # Sum the normal equations
    set s [lrepeat 5 0.0]
    set b [lrepeat 3 0.0]
    foreach x $xs y $ys {
        need_finite "fit point" $x
        need_finite "fit point" $y
        for {set k 0} {$k < 5} {incr k} { lset s $k [expr {[lindex $s $k] + $x ** $k}] }
        for {set k 0} {$k < 3} {incr k} { lset b $k [expr {[lindex $b $k] + $y * $x ** $k}] }
    }

    set a {}
    for {set r 0} {$r < 3} {incr r} {
        lappend a [list [lindex $s $r] [lindex $s [expr {$r + 1}]] [lindex $s [expr {$r + 2}]] [lindex $b $r]]
    }
    return [solve3 $a]
}

# Solve a 3 x 4 augmented matrix with partial pivoting
proc fit::solve3 {a} {
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} { set p $r }
        }
        if {abs([lindex $a $p $c]) < 1e-300} { error "quadratic fit is singular" }
        set row [lindex $a $p]
        lset a $p [lindex $a $c]
        lset a $c $row
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set m [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            for {set k $c} {$k < 4} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $m * [lindex $a $c $k]}]
            }
        }
    }
    return [lmap r {0 1 2} {expr {[lindex $a $r 3] / [lindex $a $r $r]}}]
}

# Fit the time constant of an approach from v0 to vf
# Only the samples between 10 and 90% of the step count, as ln(1 - x) against time.
proc fit::exp_tau {t v v0 vf} {
    if {abs($vf - $v0) < 1e-6} { error "exponential fit: no step ($v0 to $vf)" }
    set xs {}
    set ys {}
    foreach ti $t vi $v {
        set x [expr {($vi - $v0) / ($vf - $v0)}]
        if {$x >= 0.1 && $x <= 0.9} {
            lappend xs $ti
            lappend ys [expr {log(1.0 - $x)}]
        }
    }
    set n [llength $xs]
    if {$n < 10} { error "exponential fit: $n samples between 10 and 90% of the step" }

    # Take the slope of the line
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {!($slope < 0)} { error "exponential fit: the step does not approach its final value" }
    return [expr {-1.0 / $slope}]
}

# Interpolate ys over ascending xs, inside xs only
proc fit::interp {xs ys x} {
    set lo [lindex $xs 0]
    set hi [lindex $xs end]
    set tol [expr {1e-9 * ($hi - $lo)}]
    if {$x < $lo - $tol || $x > $hi + $tol} { error "$x lies outside the measured span $lo to $hi" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set xb [lindex $xs $i]
        if {$x <= $xb || $i == [llength $xs] - 1} {
            set xa [lindex $xs [expr {$i - 1}]]
            set ya [lindex $ys [expr {$i - 1}]]
            set yb [lindex $ys $i]
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
}

# ---- decks -----------------------------------------------------------------------------------------

proc fit::progress {text} {
    puts "fit: $text"
    flush stdout
}

# Read a cell's ports from the netlist
proc fit::ports {cell} {
    variable netlist_cache
    set path [spice::need SIGNOFF_NETLIST]
    if {![dict exists $netlist_cache $path]} {
        if {![file readable $path]} { error "netlist $path is not readable" }
        set f [open $path r]
        set text [read $f]
        close $f
        regsub -all {\n\+} $text { } text
        dict set netlist_cache $path $text
    }
    foreach line [split [dict get $netlist_cache $path] \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set out {}
            foreach p [regexp -all -inline {\S+} $rest] {
                if {![string match *=* $p]} { lappend out [string toupper $p] }
            }
            return $out
        }
    }
    error "cell $cell is not in $path"
}

# Write an instance with its ports joined by name
# A port that the bench leaves unnamed is an error, so a cell that gains a port stops the run instead of
# shifting its nets.
proc fit::instance {name cell nets} {
    set line $name
    foreach p [ports $cell] {
        if {![dict exists $nets $p]} { error "cell $cell has port $p, which instance $name does not connect" }
        append line " [dict get $nets $p]"
    }
    return "$line $cell\n"
}

# Open a deck with the corner's models, the cells and the kit's buffer
# KLU gives the same waveforms as the default solver (CKA's edges within 2e-18 s over a band-0 sweep, the lock
# charge to ten digits) in 4 to 14% less CPU time. No fit deck runs .noise, which KLU breaks.
proc fit::deck_head {title} {
    return "* model fit: $title\n[spice::preamble].include [spice::project_file build/kit/clkbuf_4.spice]\n.options klu\n"
}

proc fit::control {body} {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n${body}echo PEWBAND_DONE\n.endc\n.end\n"
}

proc fit::wave {name} { return [file join [spice::dir] $name.txt] }

# Place the bias cell, PD low
proc fit::bias_lines {} {
    return [instance XB bias {PD 0 IREF iref VL vl VM vm VH vh VTA vta VTB vtb VDD vdd VSS 0}]
}

# Load a logic output with a kit cell's input
proc fit::logic_load {name net} {
    return "X$name $net 0 0 vdd vdd ${name}_out sky130_fd_sc_hd__clkbuf_4\n"
}

# Drive a logic input from a kit cell
proc fit::logic_driver {name net source} {
    return "V$name ${name}_src 0 $source\nX$name ${name}_src 0 0 vdd vdd $net sky130_fd_sc_hd__clkbuf_4\n"
}

proc fit::check_iref {log} {
    set v [spice::result $log viref]
    if {$v < 0.4 || $v > 1.2} { error "IREF at $v V: the bias cell did not start" }
}

# ---- ladder ----------------------------------------------------------------------------------------

# Read the ladder taps at the operating point, with the bias cell's consumers in place
proc fit::ladder {} {
    set vdd [spice::vdd]
    progress "ladder, operating point with PD low"
    set deck [deck_head "bias ladder at the operating point"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]VINT vint 0 [expr {0.60 * $vdd}]\n"
    append deck [instance XW wcmp {VINT vint VL vl VH vh CMP_HI cmp_hi CMP_LO cmp_lo IREF iref VDD vdd VSS 0}]
    append deck [instance XL lpf {VCTRL vctrl VINT vint VM vm VTA vta VTB vtb VFORCE 0 VSEL1 0 VSEL0 0 VDD vdd VSS 0}]
    append deck [instance XC cp {UP 0 UPB vdd DN 0 DNB vdd VCTRL vctrl ICP4 0 ICP3 0 ICP2 0 ICP1 0 ICP0 0
        CP_EN 0 IREF iref VDD vdd VSS 0}]

    # Guess both comparators low, where VINT at VM leaves them. Without the guess the operating point needs
    # gmin stepping at ff, which spice::run refuses.
    append deck ".nodeset v(cmp_hi)=0 v(cmp_lo)=0\n"

    set body "op\nlet viref = v(iref)\necho \"RESULT viref \$&viref\"\n"
    foreach n {vl vta vm vtb vh} { append body "echo \"RESULT $n \$&v($n)\"\n" }
    set log [spice::run fit_ladder "$deck[control $body]"]
    check_iref $log

    # Check the taps' order
    set out [dict create]
    set prev 0.0
    foreach n {vl vta vm vtb vh} {
        set v [need_finite $n [spice::result $log $n]]
        if {$v <= $prev} { error "ladder out of order: $n at $v V after $prev V" }
        dict set out $n $v
        set prev $v
    }
    if {$prev >= $vdd} { error "ladder top VH at $prev V is not below VDD" }
    return $out
}

# ---- ring ------------------------------------------------------------------------------------------

# Place the ring with the stages that pll_core hangs on its taps
# The supply ramps from 0 V in 1 ns, which starts the ring with no initial condition inside a cell. The band
# code comes through 1 kOhm, about a kit gate's output resistance.
proc fit::ring_lines {vdd} {
    set nets [dict create VCTRL vctrl CKA cka CKB ckb CKC ckc VDD vdd VSS 0]
    set s "VDD vdd 0 PWL(0 0 1n $vdd)\nVC vctrl 0 PWL(0 0 1n 1.0)\n"
    for {set k 0} {$k <= 18} {incr k} {
        dict set nets BAND$k b$k
        append s "VB$k b${k}_logic 0 PWL(0 0 1n 0)\nRB$k b${k}_logic b$k 1k\n"
    }
    append s [instance XR ring $nets]
    append s [instance XD div2 {CK cka CK2 ck2 RSTB vdd VDD vdd VSS 0}]
    append s [instance XO outdrv {CKA cka CKB ckb CKC ckc OUT_EN 0 RSTB vdd CLKOUT clkout VDD vdd VSS 0}]

    # divc's CK2 input is one inverter (pfet 3/0.15, nfet 1.5/0.15): about 7 fF
    append s "CK2 ck2 0 7f\n"

    # The pin's 50 fF of wire and four clkbuf_4 inputs (2.1 fF each in the kit's liberty) are one capacitor.
    # OUT_EN is low, so the pin stays low, and four idle clkbuf_4 would double the run time.
    append s "CPIN clkout 0 58f\n.options method=trap\n"
    return $s
}

# Switch the thermometer code to a band after the start
# Every run starts in band 0 and steps to its band at the start time, as the band search does. From the
# supply ramp band 16 takes about 17 ns to start at tt, band 0 takes 3.4 ns.
proc fit::band_alters {band vdd} {
    variable start
    set s ""
    set t1 [expr {$start + 0.1e-9}]
    for {set k 0} {$k <= 18} {incr k} {
        append s "alter @vb$k\[pwl\] = \[ 0 0 $start 0 $t1 [expr {$k < $band ? $vdd : 0}] \]\n"
    }
    return $s
}

# Plan one band's run from period estimates
# VCTRL steps through the points after the start, a plateau each. The period is steady from the first whole
# cycle after a step, so a plateau settles for one period and then measures over 3.2, which holds at least
# three rising edges.
proc fit::ring_schedule {points periods} {
    variable start
    set step [expr {[tcl::mathfunc::min {*}$periods] / ($fit::steps_per_cycle * 1.05)}]
    set pwl [list 0 0 1e-9 [lindex $points 0]]
    set t [expr {$start + 0.1e-9 + 2.0 * [lindex $periods 0]}]
    set windows {}
    foreach v $points per $periods {
        if {[llength $windows]} {
            lappend pwl $t [lindex $pwl end]
            set t [expr {$t + 0.2e-9}]
            lappend pwl $t $v
        }
        set from [expr {$t + $per}]
        set t [expr {$from + 3.2 * $per}]
        lappend windows [list $from $t]
    }
    lappend pwl $t [lindex $points end]
    return [dict create pwl $pwl windows $windows step $step stop $t]
}

# Plan a probe of one band, a plateau at each end of the span
# Each plateau holds three cycles at any corner. Band 0 runs fastest and gets short plateaus and a fine step.
proc fit::probe_schedule {band vlo vhi} {
    if {$band == 0} {
        lassign {10.5e-9 15e-9 12e-12 7e-9 11.5e-9} split stop step from1 from2
    } else {
        lassign {20e-9 34e-9 30e-12 7.5e-9 21.5e-9} split stop step from1 from2
    }
    return [dict create pwl [list 0 0 1e-9 $vlo $split $vlo [expr {$split + 0.2e-9}] $vhi $stop $vhi] \
        windows [list [list $from1 $split] [list $from2 $stop]] step $step stop $stop]
}

# Run one deck with a transient for each planned band
proc fit::ring_runs {name title runs vdd} {
    set body "save v(cka)\n"
    dict for {band sched} $runs {
        set step [dict get $sched step]
        append body [band_alters $band $vdd]
        append body "alter @vc\[pwl\] = \[ [dict get $sched pwl] \]\n"
        append body "tran $step [dict get $sched stop] 0 $step\nwrdata [wave ${name}_$band] v(cka)\ndestroy all\n"
    }
    spice::run $name "[deck_head $title][ring_lines $vdd][control $body]"
}

# Measure CKA's period in each window of a run
# div2 loads CKA unequally on alternate cycles, so consecutive periods differ by about 0.4% and only an even
# count of periods is averaged. With least above 0, fewer time steps a cycle than that is an error.
proc fit::ring_periods {path sched vdd what {least 0}} {
    set w [measure::read_wrdata $path {v(cka)} [dict get $sched stop]]
    set rises [measure::times [measure::edges [dict get $w time] [dict get $w v(cka)] $vdd] rise]
    set out {}
    set i 0
    foreach window [dict get $sched windows] {
        lassign $window from to
        set r [lmap x $rises {expr {$x >= $from && $x <= $to ? $x : [continue]}}]
        if {[llength $r] < 3} {
            error "$what, point $i: [llength $r] rising edges of CKA in its window: the ring did not oscillate"
        }
        if {[llength $r] % 2 == 0} { set r [lrange $r 0 end-1] }
        set per [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
        set steps [expr {$per / [dict get $sched step]}]
        if {$least > 0 && $steps < $least} {
            error "$what, point $i: [format %.1f $steps] time steps a cycle, fewer than $least"
        }
        lappend out $per
        incr i
    }
    return $out
}

# Measure the tuning curves and fit each band's period
proc fit::ring {ladder {bands {}}} {
    variable ring_points
    variable ring_margin
    variable fit_limit_pct
    if {![llength $bands]} { set bands $fit::bands }
    set vdd [spice::vdd]
    set vm [dict get $ladder vm]
    set vlo [expr {[dict get $ladder vl] - $ring_margin}]
    set vhi [expr {[dict get $ladder vh] + $ring_margin}]
    set points {}
    for {set i 0} {$i < $ring_points} {incr i} { lappend points [expr {$vlo + $i * ($vhi - $vlo) / ($ring_points - 1)}] }

    # Probe the first, middle and last band at both ends
    set first [tcl::mathfunc::min {*}$bands]
    set last [tcl::mathfunc::max {*}$bands]
    set probed_bands [lsort -integer -unique [list $first [expr {($first + $last) / 2}] $last]]
    progress "ring probe, bands [join $probed_bands {, }] at [format %.3f $vlo] and [format %.3f $vhi] V"
    set probes [dict create]
    foreach b $probed_bands { dict set probes $b [probe_schedule $b $vlo $vhi] }
    ring_runs fit_ring_probe "ring probe" $probes $vdd
    set probed [dict create]
    dict for {b sched} $probes {
        dict set probed $b [ring_periods [wave fit_ring_probe_$b] $sched $vdd "probe of band $b"]
    }

    # Estimate every point's period
    # Linear in VCTRL between the probe's ends, and Lagrange through the probed bands, because the period
    # grows faster than linearly with the band: a straight line from band 0 to 16 left band 2 at ss with
    # 49.7 time steps a cycle.
    set runs [dict create]
    foreach b $bands {
        set estimates {}
        foreach v $points {
            set x [expr {($v - $vlo) / ($vhi - $vlo)}]
            set sum 0.0
            foreach pb $probed_bands {
                lassign [dict get $probed $pb] tlo thi
                set weight 1.0
                foreach other $probed_bands {
                    if {$other != $pb} { set weight [expr {$weight * double($b - $other) / ($pb - $other)}] }
                }
                set sum [expr {$sum + $weight * ($tlo + ($thi - $tlo) * $x)}]
            }
            lappend estimates $sum
        }
        dict set runs $b [ring_schedule $points $estimates]
    }

    # Sweep every band
    progress "ring sweep, bands [join $bands {, }], [llength $points] points from [format %.3f $vlo] to [format %.3f $vhi] V"
    ring_runs fit_ring "ring tuning curves" $runs $vdd

    # Fit each band and keep the worst residual
    set freq [dict create]
    set fits [dict create]
    set worst 0.0
    foreach b $bands {
        set periods [ring_periods [wave fit_ring_$b] [dict get $runs $b] $vdd "band $b" $fit::steps_per_cycle]
        for {set i 1} {$i < [llength $periods]} {incr i} {
            if {[lindex $periods $i] <= [lindex $periods [expr {$i - 1}]]} {
                error "band $b: the period does not grow with VCTRL between points [expr {$i - 1}] and $i"
            }
        }
        dict set freq $b [lmap p $periods {expr {1.0 / $p}}]
        lassign [quadratic [lmap v $points {expr {$v - $vm}}] $periods] t0 t1 t2
        foreach v $points p $periods {
            set x [expr {$v - $vm}]
            set r [expr {100.0 * abs($t0 + $t1 * $x + $t2 * $x * $x - $p) / $p}]
            if {$r > $worst} { set worst $r }
        }
        foreach v [list $vlo $vhi] {
            if {$t1 + 2.0 * $t2 * ($v - $vm) <= 0} { error "band $b: the fitted period falls with VCTRL at $v V" }
        }
        dict set fits $b [dict create vmin $vlo vmax $vhi t0 $t0 t1 $t1 t2 $t2]
    }
    progress "ring fit, worst residual [format %.3f $worst]% of the period"
    if {$worst > $fit_limit_pct} {
        error "ring fit: a residual of [format %.3f $worst]% of the period exceeds $fit_limit_pct%"
    }
    return [dict create ring_vctrl $points ring $freq ring_fit $fits fit_residual_pct $worst]
}

# Measure the capacitance that the running ring puts on VCTRL
# The ring runs in band 8, as pll_core loads it, with VCTRL moved 20 mV either way about VM at 50 MHz. The
# current through VCTRL's source, correlated with the sine's derivative over four whole periods, gives the
# capacitance; the ring's own edges and the frequency it follows carry no net charge over a period.
proc fit::ring_gates {ladder} {
    variable start
    set vdd [spice::vdd]
    set vm [dict get $ladder vm]
    set band 8
    set amplitude 0.02
    set frequency 50e6
    set from 30e-9
    set periods 4
    set tstop [expr {$from + $periods / $frequency}]
    set step 20e-12
    progress [format "ring gates, band %d with VCTRL %.0f mV about VM at %.0f MHz" $band [expr {$amplitude * 1e3}] \
        [expr {$frequency / 1e6}]]

    # VCTRL at VM from the start, the sine from 20 ns, 40 points a period
    set pwl [list 0 0 1e-9 $vm]
    set begin 20e-9
    set pi 3.141592653589793
    for {set k 0} {$begin + $k / (40.0 * $frequency) <= $tstop + 1e-12} {incr k} {
        set t [expr {$begin + $k / (40.0 * $frequency)}]
        lappend pwl $t [expr {$vm + $amplitude * sin(2 * $pi * $frequency * ($t - $begin))}]
    }
    set body "save v(cka) i(vc)\n[band_alters $band $vdd]alter @vc\[pwl\] = \[ $pwl \]\n"
    append body "tran $step $tstop 0 $step\nwrdata [wave fit_ring_gates] v(cka) i(vc)\n"
    spice::run fit_ring_gates "[deck_head "ring gates on VCTRL"][ring_lines $vdd][control $body]"

    # The ring must run, and the charge in phase with the sine's derivative gives C
    set w [measure::read_wrdata [wave fit_ring_gates] {v(cka) i(vc)} $tstop]
    set t [dict get $w time]
    set rises [measure::times [measure::edges $t [dict get $w v(cka)] $vdd] rise]
    if {[llength [lmap x $rises {expr {$x >= $from ? $x : [continue]}}]] < 20} {
        error "ring gates: the ring did not run in band $band"
    }
    set weight [lmap x $t {expr {cos(2 * $pi * $frequency * ($x - $begin))}}]
    set product [lmap i [dict get $w i(vc)] c $weight {expr {-$i * $c}}]
    set span [expr {$tstop - $from}]
    set gates [expr {2.0 * [integral $t $product $from $tstop] / $span / (2 * $pi * $frequency * $amplitude)}]
    need_finite "ring gates" $gates
    if {$gates <= 0} { error "ring gates: the capacitance on VCTRL is not positive: $gates F" }
    progress [format "ring gates, %.3f pF on VCTRL" [expr {$gates * 1e12}]]
    return [dict create ring_gates $gates]
}

# Read where VINT and VCTRL rest at the operating point with the bias powered down
# Every run from power-on release starts there: the force is off and the pump's outputs are open, so the
# leakage of lpf, cp and wcmp sets the level, far from 0 V.
proc fit::rest {} {
    set vdd [spice::vdd]
    progress "rest, VINT and VCTRL at the operating point with PD high"
    set deck [deck_head "filter at rest, bias powered down"]
    append deck "VDD vdd 0 $vdd\n"
    append deck [instance XB bias {PD vdd IREF iref VL vl VM vm VH vh VTA vta VTB vtb VDD vdd VSS 0}]
    set cp [dict create UP 0 UPB vdd DN 0 DNB vdd VCTRL vctrl CP_EN 0 IREF iref VDD vdd VSS 0]
    foreach k {4 3 2 1 0} { dict set cp ICP$k 0 }
    append deck [instance XC cp $cp]
    append deck [instance XL lpf {VCTRL vctrl VINT vint VM vm VTA vta VTB vtb VFORCE 0 VSEL1 0 VSEL0 0 VDD vdd VSS 0}]
    append deck [instance XW wcmp {VINT vint VL vl VH vh CMP_HI cmp_hi CMP_LO cmp_lo IREF iref VDD vdd VSS 0}]
    append deck [logic_load hi cmp_hi][logic_load lo cmp_lo]
    set body "op\nlet vint_rest = v(vint)\nlet vctrl_rest = v(vctrl)\n"
    append body "echo \"RESULT vint \$&vint_rest\"\necho \"RESULT vctrl \$&vctrl_rest\"\n"
    set log [spice::run fit_rest "$deck[control $body]"]
    set vint [spice::result $log vint]
    set vctrl [spice::result $log vctrl]
    foreach n {vint vctrl} { need_finite "rest $n" [set $n] }
    if {abs($vint - $vctrl) > 1e-3} { error "rest: VINT $vint V and VCTRL $vctrl V differ with no current in R" }
    if {$vint < 0 || $vint > $vdd} { error "rest: VINT at $vint V lies outside the supply" }
    progress [format "rest, VINT at %.4f V" $vint]
    return [dict create rest $vint]
}

# ---- pump ------------------------------------------------------------------------------------------

# Measure the pump's static currents at each code and VCTRL point
# UP held on sinks from VCTRL, DN held on sources into it. Both are read through the source that holds
# VCTRL and kept as magnitudes.
proc fit::pump {{codes {}}} {
    variable pump_vctrl
    if {![llength $codes]} { set codes $fit::codes }
    set vdd [spice::vdd]
    set lo [lindex $pump_vctrl 0]
    set hi [lindex $pump_vctrl end]
    set dv [expr {[lindex $pump_vctrl 1] - $lo}]
    set npts [llength $pump_vctrl]
    progress "pump, codes $codes, VCTRL $lo to $hi V"

    set deck [deck_head "pump currents"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]VC vctrl 0 $lo\n"
    append deck "VUP up 0 0\nVUPB upb 0 $vdd\nVDN dn 0 0\nVDNB dnb 0 $vdd\n"
    set nets [dict create UP up UPB upb DN dn DNB dnb VCTRL vctrl CP_EN vdd IREF iref VDD vdd VSS 0]
    for {set k 0} {$k < 5} {incr k} {
        dict set nets ICP$k i$k
        append deck "VI$k i$k 0 0\n"
    }
    append deck [instance XC cp $nets]

    # Sweep each code and direction
    # Every result is echoed after the last analysis. ngspice's notes on stderr share the log and can split
    # a line of stdout that is still in its buffer (seen at ff as "RESULT d", then the notes, then the rest).
    set body "op\nlet viref = v(iref)\n"
    set echoes "let value = op1.viref\necho \"RESULT viref \$&value\"\n"
    set sweep 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 31} { error "pump code $code is not 1 to 31" }
        for {set k 0} {$k < 5} {incr k} { append body "alter vi$k dc=[expr {(($code >> $k) & 1) ? $vdd : 0}]\n" }
        foreach {dir up dn sign} [list up $vdd 0 - dn 0 $vdd {}] {
            append body "alter vup dc=$up\nalter vupb dc=[expr {$vdd - $up}]\n"
            append body "alter vdn dc=$dn\nalter vdnb dc=[expr {$vdd - $dn}]\n"
            append body "dc vc $lo [expr {$hi + 0.01 * $dv}] $dv\nlet current = ${sign}i(vc)\nlet sweep = v(vctrl)\n"
            set plot dc[incr sweep]
            append echoes "let count = length($plot.current)\necho \"RESULT n_${dir}_$code \$&count\"\n"
            for {set i 0} {$i < $npts} {incr i} {
                append echoes "let value = $plot.current\[$i\]\necho \"RESULT ${dir}_${code}_$i \$&value\"\n"
                append echoes "let value = $plot.sweep\[$i\]\necho \"RESULT v_${dir}_${code}_$i \$&value\"\n"
            }
        }
    }
    set log [spice::run fit_pump "$deck[control $body$echoes]"]
    check_iref $log

    # Read the tables back, every point at its VCTRL and of the right sign
    set table [dict create]
    foreach code $codes {
        foreach dir {up dn} {
            if {[spice::result $log n_${dir}_$code] != $npts} {
                error "pump code $code $dir: the sweep has [spice::result $log n_${dir}_$code] points, not $npts"
            }
            set currents {}
            for {set i 0} {$i < $npts} {incr i} {
                set v [spice::result $log v_${dir}_${code}_$i]
                if {abs($v - [lindex $pump_vctrl $i]) > 1e-6} { error "pump sweep point $i is at $v V" }
                set current [need_finite "pump code $code $dir at $v V" [spice::result $log ${dir}_${code}_$i]]
                if {$current <= 0} {
                    error "pump code $code, $dir held on at VCTRL $v V: current $current A has the wrong sign"
                }
                lappend currents $current
            }
            dict set table $code $dir $currents
        }
    }
    return [dict create pump_vctrl $pump_vctrl pump $table]
}

# ---- pump start ------------------------------------------------------------------------------------

# Integrate a waveform over a window, by trapezoids on the simulator's points
proc fit::integral {t v from to} {
    if {$from < [lindex $t 0] || $to > [lindex $t end] || !($to > $from)} {
        error "integral: the window $from to $to s lies outside the waveform"
    }
    set sum 0.0
    set i [expr {max(0, [lsearch -bisect -real $t $from])}]
    while {$i + 1 < [llength $t] && [lindex $t $i] < $to} {
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        set a [expr {max($ta, $from)}]
        set b [expr {min($tb, $to)}]
        if {$b > $a && $tb > $ta} {
            set va [lindex $v $i]
            set slope [expr {([lindex $v [expr {$i + 1}]] - $va) / ($tb - $ta)}]
            set sum [expr {$sum + ($b - $a) * ($va + $slope * (0.5 * ($a + $b) - $ta))}]
        }
        incr i
    }
    return $sum
}

# Give the time at which a start-up first delivers half its settled value
# The samples are {time fraction} pairs in time order, the fraction 0 at time 0, and the crossing is
# interpolated between them.
proc fit::half_time {samples} {
    set previous {0.0 0.0}
    foreach sample $samples {
        lassign $previous ta fa
        lassign $sample tb fb
        if {!($tb > $ta)} { error "half time: sample times do not rise at $tb s" }
        if {$fb >= 0.5} { return [expr {$ta + ($tb - $ta) * (0.5 - $fa) / ($fb - $fa)}] }
        set previous $sample
    }
    error "half time: the fraction never reaches one half"
}

# Run the pump's start for some codes over a span after CP_EN rises
# Each code and side gets its own cp and bias cell with VCTRL held at VM, and the pulses that a PFD gives for a
# steady phase error arrive every reference period from 10 ns after CP_EN's rise on: the leading side for the
# error and the reset pulse, the other side for the reset pulse alone. Returns the net charge of each cycle as
# the leading side's magnitude, {time charge} from CP_EN's rise, for each code and side.
proc fit::pump_start_run {name vm reset codes span} {
    variable pump_delay_period
    variable pump_delay_error
    variable pump_delay_lead
    set vdd [spice::vdd]
    set enable 20e-9
    set tstop [expr {$enable + $span}]
    set period $pump_delay_period
    set first [expr {$enable + $pump_delay_lead}]

    # Pulse trains with 50 ps edges: the reset pulse, and the error with the reset pulse
    set deck [deck_head "pump start after CP_EN rises"]
    append deck "VDD vdd 0 $vdd\n"
    append deck [logic_driver enable cp_en "PWL(0 0 $enable 0 [expr {$enable + 0.1e-9}] $vdd)"]
    set edge 50e-12
    foreach {net width} [list short $reset long [expr {$reset + $pump_delay_error}]] {
        set high [expr {$width - $edge}]
        append deck "V$net $net 0 PULSE(0 $vdd $first $edge $edge $high $period)\n"
        append deck "V${net}b ${net}b 0 PULSE($vdd 0 $first $edge $edge $high $period)\n"
    }
    set vectors {}
    foreach code $codes {
        foreach {side up dn} {up long short dn short long} {
            set cell $side$code
            append deck [instance XB$cell bias [list PD 0 IREF iref$cell VL vl$cell VM vm$cell VH vh$cell \
                VTA vta$cell VTB vtb$cell VDD vdd VSS 0]]
            set nets [dict create UP $up UPB ${up}b DN $dn DNB ${dn}b VCTRL vctrl$cell CP_EN cp_en IREF iref$cell \
                VDD vdd VSS 0]
            foreach k {0 1 2 3 4} { dict set nets ICP$k [expr {(($code >> $k) & 1) ? "vdd" : 0}] }
            append deck [instance XC$cell cp $nets]
            append deck "VC$cell vctrl$cell 0 $vm\n"
            lappend vectors i(vc$cell)
        }
    }
    append deck ".options method=trap\n"
    set body "tran 20p $tstop 0 0.5n\nwrdata [wave $name] [join $vectors]\n"
    spice::run $name "$deck[control $body]"

    # Integrate each cycle from 1 ns before its pulses to 1 ns before the next (UP sinks, DN sources)
    set w [measure::read_wrdata [wave $name] $vectors $tstop]
    set t [dict get $w time]
    set out [dict create]
    foreach code $codes {
        foreach {side sign} {up -1.0 dn 1.0} {
            set current [dict get $w i(vc$side$code)]
            set samples {}
            for {set start $first} {$start + $period - 1e-9 <= $tstop} {set start [expr {$start + $period}]} {
                set stop [expr {$start + $period - 1e-9}]
                set charge [expr {$sign * [integral $t $current [expr {$start - 1e-9}] $stop]}]
                lappend samples [list [expr {$start - $enable}] $charge]
            }
            dict set out $code $side $samples
        }
    }
    return $out
}

# Give the delay of a pump start from its cycles' charges, or nothing while it still moves
# The charge has settled when its mean over the last quarter of the span is positive and within
# pump_delay_settled_pct of its mean over the quarter before.
proc fit::pump_start_delay {what samples span} {
    variable pump_delay_settled_pct
    set last {}
    set before {}
    foreach sample $samples {
        lassign $sample t q
        if {$t >= 0.75 * $span} { lappend last $q } elseif {$t >= 0.5 * $span} { lappend before $q }
    }
    if {[llength $last] < 3 || [llength $before] < 3} {
        error "$what: [llength $before] and [llength $last] cycles in the last two quarters of the run"
    }
    set settled [measure::mean $last]
    if {!($settled > 0) || abs([measure::mean $before] / $settled - 1.0) * 100.0 > $pump_delay_settled_pct} {
        return ""
    }
    return [half_time [lmap x $samples {list [lindex $x 0] [expr {[lindex $x 1] / $settled}]}]]
}

# Measure how long the pump takes to deliver its charge after CP_EN rises
# CP_EN low pulls the units' gates to their off rails. Once it rises, the selected gates share their charge
# with VBN and VBP, and every unit stays starved until the mirrors have recharged the bias lines, longer the
# more units the code selects. A cycle's net charge over the settled charge is the fraction delivered at its
# pulses, and the delay is the time at which that fraction first reaches one half. The fraction can overshoot
# for a while before it settles, so no measure of lost charge is taken. A code still recovering at the end of
# its run is run again over twice the span, up to pump_delay_longest.
# The highest code runs last and alone, over a span from the delays of the two codes below it (span_for_delay),
# because code 31 never settled within pump_delay_span and its first run was thrown away. Codes 1 and 11
# settle within the first span of 320 ns at every corner (the .ci/run of commit a9565e3, its waveforms
# integrated again over shorter spans).
proc fit::pump_delay {ladder reset {codes {}}} {
    variable pump_delay_span
    variable pump_delay_longest
    if {![llength $codes]} { set codes $fit::codes }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 31} { error "pump code $code is not 1 to 31" }
    }
    set codes [lsort -integer -unique $codes]
    set vm [dict get $ladder vm]
    set longest $pump_delay_longest
    set out [dict create]
    set count 0

    # Split off the highest code when two codes below it give its span
    set batches [list $codes]
    if {[llength $codes] >= 3} { set batches [list [lrange $codes 0 end-1] [lrange $codes end end]] }
    foreach batch $batches {
        set span $pump_delay_span
        if {[dict size $out] >= 2} { set span [span_for_delay $out [lindex $batch 0]] }
        set pending $batch
        while {[llength $pending]} {
            progress [format "pump start, codes %s, %.0f ns after CP_EN rises" [join $pending {, }] [expr {$span * 1e9}]]
            incr count
            set name [expr {$count == 1 ? "fit_pump_start" : "fit_pump_start_$count"}]
            set runs [pump_start_run $name $vm $reset $pending $span]
            set unsettled {}
            foreach code $pending {
                set delays [dict create]
                foreach side {up dn} {
                    set delay [pump_start_delay "pump start, code $code $side" [dict get $runs $code $side] $span]
                    if {$delay eq ""} { break }
                    dict set delays $side $delay
                }
                if {[dict size $delays] < 2} {
                    lappend unsettled $code
                    continue
                }
                dict set out $code $delays
                progress [format "pump start, code %d: UP after %.1f ns, DN after %.1f ns" $code \
                    [expr {[dict get $delays up] * 1e9}] [expr {[dict get $delays dn] * 1e9}]]
            }
            if {[llength $unsettled] && $span >= $longest * (1.0 - 1e-9)} {
                error [format "pump start: codes %s have not recovered within %.0f ns of CP_EN's rise" \
                    [join $unsettled {, }] [expr {$span * 1e9}]]
            }
            set pending $unsettled
            set span [expr {min(2.0 * $span, $longest)}]
        }
    }
    return [dict create pump_delay $out]
}

# Give a code's first span from the line through the delays of the two highest codes measured
# The span is the least multiple of four reference periods that holds pump_delay_headroom times the longer
# side's delay, so that the two quarters the settling check compares start at twice the delay. It is at least
# pump_delay_span and at most pump_delay_longest. At tt code 31 settles within 480 ns against 156 ns, and the
# line through codes 1 and 11 gives it 138 ns, so a span of 560 ns.
# A span of four periods' multiple keeps every cycle off the quarters' bounds. With 280 ns the cycle at 210 ns
# fell into the third or the last quarter by the rounding of its time, and the check found too few cycles.
proc fit::span_for_delay {delays code} {
    variable pump_delay_span
    variable pump_delay_longest
    variable pump_delay_headroom
    variable pump_delay_period
    set known [lsort -integer [dict keys $delays]]
    if {[llength $known] < 2} { error "pump start: a span for code $code needs the delays of two codes" }
    lassign [lrange $known end-1 end] low high
    if {$code <= $high} { error "pump start: code $code does not lie above codes $low and $high" }
    set reach 0.0
    foreach side {up dn} {
        set a [need_finite "pump delay" [dict get $delays $low $side]]
        set b [need_finite "pump delay" [dict get $delays $high $side]]
        set reach [expr {max($reach, $b + ($b - $a) * double($code - $high) / ($high - $low))}]
    }
    set unit [expr {4.0 * $pump_delay_period}]
    set span [expr {$unit * ceil($pump_delay_headroom * $reach / $unit - 1e-9)}]
    return [expr {min(max($span, $pump_delay_span), $pump_delay_longest)}]
}

# ---- filter ----------------------------------------------------------------------------------------

# Measure R, C1, C2 and the force's time constant
proc fit::filter {ladder {gates 0.3e-12}} {
    set vdd [spice::vdd]
    set vm [dict get $ladder vm]
    set f 1e6

    # Hold VCTRL and VINT 0.2 V apart for R, and drive each node in turn at 1 MHz for C2 and C1
    progress "filter, R and C1, C2 at 1 MHz"
    set deck [deck_head "filter R, C1, C2"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]"
    append deck "VC0 vctrl0 0 dc [expr {$vm + 0.1}] ac 1\nVI0 vint0 0 dc [expr {$vm - 0.1}]\n"
    append deck "VC1 vctrl1 0 dc $vm\nVI1 vint1 0 dc $vm ac 1\n"
    foreach k {0 1} {
        append deck [instance XL$k lpf [list VCTRL vctrl$k VINT vint$k VM vm VTA vta VTB vtb VFORCE 0 VSEL1 0 VSEL0 0 \
            VDD vdd VSS 0]]
    }
    set body "op\nlet viref = v(iref)\nlet current = -i(vc0)\nlet drop = v(vctrl0) - v(vint0)\n"
    append body "ac lin 1 $f $f\nlet y2 = imag(-i(vc0))\nlet y1 = imag(-i(vi1))\n"
    append body "echo \"RESULT y1 \$&y1\"\necho \"RESULT y2 \$&y2\"\n"
    foreach n {viref current drop} { append body "let value = op1.$n\necho \"RESULT $n \$&value\"\n" }
    set log [spice::run fit_filter "$deck[control $body]"]
    check_iref $log
    set pi 3.141592653589793
    set r [expr {[spice::result $log drop] / [spice::result $log current]}]
    set c1 [expr {[spice::result $log y1] / (2 * $pi * $f)}]
    set c2 [expr {[spice::result $log y2] / (2 * $pi * $f)}]
    foreach n {r c1 c2} {
        need_finite $n [set $n]
        if {[set $n] <= 0} { error "filter $n is not positive: [set $n]" }
    }

    # Pull VINT from 0.3 V to each tap
    # Three copies of the lpf and its loads, one for each VSEL code, on one bias cell. VFORCE comes from a kit
    # cell at 20 ns; the comparators load VINT and the ring's tuning gates (measured, or 0.3 pF) load VCTRL.
    progress "filter, VFORCE pulling VINT from 0.3 V to VM, VTA and VTB"
    set tstop 250e-9
    set taps {vm {0 0} vta {0 vdd} vtb {vdd 0}}
    set deck [deck_head "force from 0.3 V to each tap"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]"
    set nodeset {}
    set ic {}
    dict for {tap vsel} $taps {
        lassign $vsel vsel1 vsel0
        append deck [logic_driver force_$tap vforce_$tap "PWL(0 0 20n 0 20.1n $vdd)"]
        append deck [instance XL_$tap lpf [list VCTRL vctrl_$tap VINT vint_$tap VM vm VTA vta VTB vtb \
            VFORCE vforce_$tap VSEL1 $vsel1 VSEL0 $vsel0 VDD vdd VSS 0]]
        append deck [instance XW_$tap wcmp [list VINT vint_$tap VL vl VH vh CMP_HI hi_$tap CMP_LO lo_$tap IREF iref \
            VDD vdd VSS 0]]
        append deck [logic_load hi_$tap hi_$tap][logic_load lo_$tap lo_$tap]
        append deck "CRING_$tap vctrl_$tap 0 $gates\n"
        lappend nodeset "v(hi_$tap)=0" "v(lo_$tap)=$vdd"
        lappend ic "v(vint_$tap)=0.3" "v(vctrl_$tap)=0.3"
    }
    append deck ".nodeset [join $nodeset]\n.ic [join $ic]\n.options method=trap\n"
    set vectors {v(vint_vm) v(vint_vta) v(vint_vtb) v(vforce_vm) v(vm) v(vta) v(vtb)}

    # Resample every 0.1 ns, so that the fit of TAU sees even samples. Steps of up to 0.5 ns move TAU by 0.1%
    # and the ends by under 0.1 uV against fixed 0.1 ns steps, in under half the time.
    set body "tran 0.1n $tstop 0 0.5n\nlinearize [join $vectors]\nwrdata [wave fit_force] [join $vectors]\n"
    spice::run fit_force "$deck[control $body]"

    # Check each start and end, keep where VINT ends against its tap, then fit the step to VM
    set w [measure::read_wrdata [wave fit_force] $vectors $tstop]
    set t [dict get $w time]
    set e [measure::edges $t [dict get $w v(vforce_vm)] $vdd]
    if {[llength $e] != 1 || [lindex $e 0 1] ne "rise"} { error "VFORCE: one rising edge expected, got $e" }
    set after [lsearch -bisect -real $t [lindex $e 0 0]]
    set last [lsearch -bisect -real $t [expr {$tstop - 20e-9}]]
    set force [dict create]
    dict for {tap vsel} $taps {
        set v [dict get $w v(vint_$tap)]
        set v0 [lindex $v $after]
        if {abs($v0 - 0.3) > 0.02} {
            error "force to [string toupper $tap]: VINT is at $v0 V when VFORCE rises, not at 0.3 V"
        }
        set vf [measure::mean [lrange $v $last end]]
        set level [measure::mean [lrange [dict get $w v($tap)] $last end]]
        if {abs($vf - $level) > $fit::force_offset_limit} {
            error "force: VINT ends at $vf V, not at [string toupper $tap] ($level V)"
        }
        dict set force offset_$tap [expr {$vf - $level}]
        if {$tap eq "vm"} { dict set force tau [exp_tau [lrange $t $after end] [lrange $v $after end] $v0 $vf] }
    }
    progress [format "filter, VINT forced ends %+.2f, %+.2f and %+.2f mV from VTA, VM and VTB" \
        [expr {1e3 * [dict get $force offset_vta]}] [expr {1e3 * [dict get $force offset_vm]}] \
        [expr {1e3 * [dict get $force offset_vtb]}]]
    return [dict create filter [dict create r $r c1 $c1 c2 $c2] force $force]
}

# ---- comparators -----------------------------------------------------------------------------------

# Measure both comparators' levels and delays
# One wcmp instance watches a VINT about VH, the other a VINT about VL, on one bias cell.
proc fit::comparators {ladder} {
    set vdd [spice::vdd]
    set vl [dict get $ladder vl]
    set vh [dict get $ladder vh]

    # Ramp at 10 mV/us through each threshold and back
    progress "comparators, 10 mV/us ramps about VH and VL"
    set span 0.15
    set over 0.03
    set hold 1e-6
    set t1 $hold
    set t2 [expr {$t1 + ($span + $over) / 1e4}]
    set t3 [expr {$t2 + $hold}]
    set t4 [expr {$t3 + $t2 - $t1}]
    set tstop [expr {$t4 + $hold}]
    set pwl_hi {}
    set pwl_lo {}
    foreach name {pwl_hi pwl_lo} from [list [expr {$vh - $span}] [expr {$vl + $span}]] \
        to [list [expr {$vh + $over}] [expr {$vl - $over}]] {
        set $name [list 0 $from $t1 $from $t2 $to $t3 $to $t4 $from $tstop $from]
    }
    set w [comparator_run fit_cmp_ramp $pwl_hi $pwl_lo $tstop 10e-9]
    set t [dict get $w time]
    set hi_edges [edge_times $w $vdd hh_hi [list $t1 $t2] [list $t3 $t4] "CMP_HI on the ramp"]
    set lo_edges [edge_times $w $vdd ll_lo [list $t1 $t2] [list $t3 $t4] "CMP_LO on the ramp"]
    foreach n {hh_lo ll_hi} {
        if {[llength [measure::edges $t [dict get $w v($n)] $vdd]]} { error "comparator output $n moved on the far ramp" }
    }
    set hi_trip [value_at $t [dict get $w v(vint_hi)] [lindex $hi_edges 0]]
    set hi_release [value_at $t [dict get $w v(vint_hi)] [lindex $hi_edges 1]]
    set lo_trip [value_at $t [dict get $w v(vint_lo)] [lindex $lo_edges 0]]
    set lo_release [value_at $t [dict get $w v(vint_lo)] [lindex $lo_edges 1]]
    if {!($hi_release < $hi_trip)} { error "CMP_HI releases at $hi_release V, not below its trip at $hi_trip V" }
    if {!($lo_release > $lo_trip)} { error "CMP_LO releases at $lo_release V, not above its trip at $lo_trip V" }

    # Step in 1 ns from 20 mV past the release to 20 mV past the trip, and back
    progress "comparators, 20 mV overdrive steps"
    set od 0.02
    set ts1 0.3e-6
    set ts2 0.7e-6
    set tstop 1.1e-6
    set edge 1e-9
    foreach name {pwl_hi pwl_lo} from [list [expr {$hi_release - $od}] [expr {$lo_release + $od}]] \
        to [list [expr {$hi_trip + $od}] [expr {$lo_trip - $od}]] {
        set $name [list 0 $from $ts1 $from [expr {$ts1 + $edge}] $to $ts2 $to [expr {$ts2 + $edge}] $from $tstop $from]
    }
    set w [comparator_run fit_cmp_step $pwl_hi $pwl_lo $tstop 0.25e-9]
    set hi_steps [edge_times $w $vdd hh_hi [list $ts1 $ts2] [list $ts2 $tstop] "CMP_HI on the step"]
    set lo_steps [edge_times $w $vdd ll_lo [list $ts1 $ts2] [list $ts2 $tstop] "CMP_LO on the step"]

    # Time each edge from its step's midpoint
    set mid1 [expr {$ts1 + $edge / 2}]
    set mid2 [expr {$ts2 + $edge / 2}]
    set out [dict create]
    dict set out hi [dict create trip $hi_trip release $hi_release \
        delay_trip [expr {[lindex $hi_steps 0] - $mid1}] delay_release [expr {[lindex $hi_steps 1] - $mid2}]]
    dict set out lo [dict create trip $lo_trip release $lo_release \
        delay_trip [expr {[lindex $lo_steps 0] - $mid1}] delay_release [expr {[lindex $lo_steps 1] - $mid2}]]
    return [dict create comparator $out]
}

# Run both wcmp instances on their VINT waveforms
proc fit::comparator_run {name pwl_hi pwl_lo tstop step} {
    set vdd [spice::vdd]
    set deck [deck_head "comparators, $name"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]"
    append deck "VHI vint_hi 0 PWL([join $pwl_hi { }])\nVLO vint_lo 0 PWL([join $pwl_lo { }])\n"
    foreach {inst vint} {h vint_hi l vint_lo} {
        append deck [instance XW$inst wcmp [list VINT $vint VL vl VH vh CMP_HI $inst${inst}_hi CMP_LO $inst${inst}_lo \
            IREF iref VDD vdd VSS 0]]
        append deck [logic_load ${inst}hi $inst${inst}_hi][logic_load ${inst}lo $inst${inst}_lo]
        append deck ".nodeset v($inst${inst}_hi)=0 v($inst${inst}_lo)=0\n"
    }
    append deck ".options method=trap\n"
    set vectors {v(vint_hi) v(vint_lo) v(hh_hi) v(hh_lo) v(ll_hi) v(ll_lo)}
    set body "tran $step $tstop 0 $step\nwrdata [wave $name] [join $vectors { }]\n"
    spice::run $name "$deck[control $body]"
    return [measure::read_wrdata [wave $name] $vectors $tstop]
}

# Find an output's rise in the first window and its fall in the second, and no other edge
proc fit::edge_times {w vdd net first second what} {
    set e [measure::edges [dict get $w time] [dict get $w v($net)] $vdd]
    measure::check_edges $e
    if {[llength $e] != 2} { error "$what: [llength $e] edges where a rise and a fall were expected" }
    set out {}
    foreach edge $e dir {rise fall} window [list $first $second] {
        lassign $edge te de
        if {$de ne $dir || $te < [lindex $window 0] || $te > [lindex $window 1]} {
            error "$what: a $de edge at $te s where a $dir edge was expected within $window"
        }
        lappend out $te
    }
    return $out
}

# Interpolate a waveform at a time
proc fit::value_at {t v tx} {
    set i [lsearch -bisect -real $t $tx]
    if {$i < 0 || $i + 1 >= [llength $t]} { error "time $tx outside the waveform" }
    set ta [lindex $t $i]
    set tb [lindex $t [expr {$i + 1}]]
    set a [lindex $v $i]
    set b [lindex $v [expr {$i + 1}]]
    if {$tb == $ta} { return $b }
    return [expr {$a + ($b - $a) * ($tx - $ta) / ($tb - $ta)}]
}

# ---- pfd -------------------------------------------------------------------------------------------

# Measure the shortest UP and DN pulse with REF and FB together
# The first edge only wakes the cell: its operating point may leave the reset loop half way.
proc fit::pfd {ladder} {
    set vdd [spice::vdd]
    set vm [dict get $ladder vm]
    progress "pfd, REF and FB together"
    set period 4e-9
    set tstop 10e-9

    # Drive REF and FB from kit cells and load the outputs with the pump at code 11
    set source "PULSE(0 $vdd 1n 100p 100p [expr {$period / 2 - 100e-12}] $period)"
    set deck [deck_head "pfd reset pulse"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]VC vctrl 0 $vm\n"
    append deck [logic_driver ref ref $source][logic_driver fb fb $source]
    append deck [instance XP pfd {REF ref FB fb UP up UPB upb DN dn DNB dnb VDD vdd VSS 0}]
    set nets [dict create UP up UPB upb DN dn DNB dnb VCTRL vctrl CP_EN vdd IREF iref VDD vdd VSS 0]
    foreach k {0 1 2 3 4} { dict set nets ICP$k [expr {((11 >> $k) & 1) ? "vdd" : 0}] }
    append deck [instance XC cp $nets]
    append deck ".options method=trap\n"
    set body "tran 5p $tstop 0 5p\nwrdata [wave fit_pfd] v(up) v(dn) v(ref) v(fb)\n"
    spice::run fit_pfd "$deck[control $body]"

    # Take the two whole pulses of each output after the wake-up
    set w [measure::read_wrdata [wave fit_pfd] {v(up) v(dn) v(ref) v(fb)} $tstop]
    set t [dict get $w time]
    set widths {}
    foreach net {up dn} {
        set e [lmap x [measure::edges $t [dict get $w v($net)] $vdd] {expr {[lindex $x 0] > 4e-9 ? $x : [continue]}}]
        measure::check_edges $e
        if {[llength $e] != 4 || [lindex $e 0 1] ne "rise"} {
            error "pfd: [string toupper $net] has [llength $e] edges after the wake-up, not two whole pulses"
        }
        foreach {a b} $e { lappend widths [expr {[lindex $b 0] - [lindex $a 0]}] }
    }
    return [dict create pfd [dict create reset [measure::worst $widths min]]]
}

# ---- lock charge -----------------------------------------------------------------------------------

# Measure the net charge that the pfd and pump put into VCTRL each reference cycle with REF and FB together
# The model's pump, made of the DC tables and the reset pulse, shares none of the switches' charge or the
# follower's error, which set a static phase offset of up to ~100 ps at a high lock voltage. Each run holds
# VCTRL at a ladder tap, and the charge is taken over the last two of four cycles. The runs use gear with 10 ps
# steps at most: trap with 50 ps steps gave three times the charge (-2.6 against -0.88 fC at VM, tt), and gear
# with 50 ps steps more than twice it at VL.
proc fit::lock_charge {ladder code} {
    variable lock_cycles
    set vdd [spice::vdd]
    set period 20e-9
    set taps {vl vm vh}
    progress "lock charge, code $code, REF and FB together, VCTRL at VL, VM and VH"
    set source "PULSE(0 $vdd 2n 100p 100p [expr {$period / 2 - 100e-12}] $period)"
    set deck [deck_head "lock charge"]
    append deck "VDD vdd 0 $vdd\n[bias_lines]VC vctrl 0 [dict get $ladder vm]\n"
    append deck [logic_driver ref ref $source][logic_driver fb fb $source]
    append deck [instance XP pfd {REF ref FB fb UP up UPB upb DN dn DNB dnb VDD vdd VSS 0}]
    set nets [dict create UP up UPB upb DN dn DNB dnb VCTRL vctrl CP_EN vdd IREF iref VDD vdd VSS 0]
    foreach k {0 1 2 3 4} { dict set nets ICP$k [expr {(($code >> $k) & 1) ? "vdd" : 0}] }
    append deck [instance XC cp $nets]
    append deck ".options method=gear\n"
    set tstop [expr {2e-9 + $lock_cycles * $period}]
    set from [expr {$tstop - 2 * $period}]
    set body ""
    foreach tap $taps {
        append body "alter vc dc=[dict get $ladder $tap]\ntran 5p $tstop 0 10p\n"
        append body "wrdata [wave fit_lock_$tap] i(vc)\ndestroy all\n"
    }
    spice::run fit_lock "$deck[control $body]"

    set volts {}
    set charges {}
    foreach tap $taps {
        set w [measure::read_wrdata [wave fit_lock_$tap] {i(vc)} $tstop]
        set t [dict get $w time]
        lappend volts [dict get $ladder $tap]
        lappend charges [need_finite "lock charge at $tap" [expr {[integral $t [dict get $w i(vc)] $from [lindex $t end]] / 2.0}]]
    }
    return [dict create lock_charge [dict create code $code volts $volts charge $charges]]
}

# ---- all of it -------------------------------------------------------------------------------------

# Measure every parameter at this corner
proc fit::measure {args} {
    set bands $fit::bands
    set codes $fit::codes
    if {[llength $args] % 2} { error "fit::measure: an option has no value" }
    foreach {option value} $args {
        switch -- $option {
            -bands { set bands $value }
            -codes { set codes $value }
            default { error "fit::measure: unknown option $option (use -bands, -codes)" }
        }
    }
    if {![llength $bands]} { error "fit::measure: no band to measure" }
    foreach b $bands {
        if {![string is integer -strict $b] || $b < 0 || $b > 16} { error "band $b is not 0 to 16" }
    }

    set model [dict create corner [spice::corner] vdd [spice::vdd] temp [spice::temp]]
    set spent {}
    set ladder [timed spent ladder {ladder}]
    dict set model ladder $ladder
    set gates [timed spent "ring gates" {ring_gates $ladder}]
    set model [dict merge $model $gates [timed spent comparators {comparators $ladder}] \
        [timed spent filter {filter $ladder [dict get $gates ring_gates]}] [timed spent rest {rest}] \
        [timed spent pfd {pfd $ladder}] [timed spent pump {pump $codes}]]

    # Time the pump's start at the lowest, middle and highest measured codes, between which the delay is near
    # linear in the code (5.9, 55 and 168 ns at codes 1, 11 and 31 at tt, 109 ns at code 20)
    set measured [lsort -integer [dict keys [dict get $model pump]]]
    set middle [lindex $measured [expr {[llength $measured] / 2}]]
    set delay_codes [lsort -integer -unique [list [lindex $measured 0] $middle [lindex $measured end]]]
    set model [dict merge $model [timed spent "pump start" {pump_delay $ladder [dict get $model pfd reset] $delay_codes}] \
        [timed spent "lock charge" {lock_charge $ladder $middle}] \
        [timed spent ring {ring $ladder [lsort -integer -unique $bands]}]]
    progress "CPU seconds by step: [join $spent {, }]"
    return $model
}

# Run a step of the fit and add its CPU seconds, with its label, to a list in the caller
proc fit::timed {list label script} {
    upvar 1 $list spent
    set started [spice::cpu_seconds]
    set result [uplevel 1 $script]
    lappend spent [format "%s %.1f" $label [expr {[spice::cpu_seconds] - $started}]]
    return $result
}

# ---- the table -------------------------------------------------------------------------------------

proc fit::number {x} { return [format %.8g $x] }

proc fit::numbers {values} { return [join [lmap x $values {number $x}]] }

# Format a model as a table, comments first
# The text is parsed before it is returned, so a table that the reader would refuse is never written.
proc fit::format_table {model {comments {}}} {
    set keys {corner vdd temp ladder comparator filter ring_gates rest force pfd pump_vctrl pump pump_delay lock_charge ring_vctrl}
    foreach key [concat $keys ring ring_fit] {
        if {![dict exists $model $key]} { error "model has no $key" }
    }
    set lines [lmap c $comments {string cat "# " $c}]
    lappend lines "corner [dict get $model corner]" "vdd [number [dict get $model vdd]]" \
        "temp [number [dict get $model temp]]"
    set ladder [dict get $model ladder]
    lappend lines "ladder [numbers [lmap n {vl vta vm vtb vh} {dict get $ladder $n}]]"
    foreach side {hi lo} {
        set c [dict get $model comparator $side]
        lappend lines "comparator $side [numbers [lmap n {trip release delay_trip delay_release} {dict get $c $n}]]"
    }
    set f [dict get $model filter]
    set force [dict get $model force]
    lappend lines "filter [numbers [lmap n {r c1 c2} {dict get $f $n}]]" \
        "ring_gates [number [dict get $model ring_gates]]" \
        "rest [number [dict get $model rest]]" \
        "force [number [dict get $force tau]]" \
        "force_offset [numbers [lmap n {offset_vta offset_vm offset_vtb} {dict get $force $n}]]" \
        "pfd [number [dict get $model pfd reset]]"
    lappend lines "pump_vctrl [numbers [dict get $model pump_vctrl]]"
    foreach code [lsort -integer [dict keys [dict get $model pump]]] {
        set row [dict get $model pump $code]
        lappend lines "pump $code up [numbers [dict get $row up]] dn [numbers [dict get $row dn]]"
    }
    foreach code [lsort -integer [dict keys [dict get $model pump_delay]]] {
        lappend lines "pump_delay $code [numbers [lmap n {up dn} {dict get $model pump_delay $code $n}]]"
    }
    set lock [dict get $model lock_charge]
    lappend lines "lock_charge [dict get $lock code] [numbers [concat {*}[lmap v [dict get $lock volts] q [dict get $lock charge] {list $v $q}]]]"
    lappend lines "ring_vctrl [numbers [dict get $model ring_vctrl]]"
    foreach band [lsort -integer [dict keys [dict get $model ring]]] {
        lappend lines "ring $band [numbers [dict get $model ring $band]]"
    }
    foreach band [lsort -integer [dict keys [dict get $model ring_fit]]] {
        set r [dict get $model ring_fit $band]
        lappend lines "ring_fit $band [numbers [lmap n {vmin vmax t0 t1 t2} {dict get $r $n}]]"
    }
    set text "[join $lines \n]\n"
    parse_table $text "the table being written"
    return $text
}

proc fit::write_table {model path {comments {}}} {
    set text [format_table $model $comments]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc fit::read_table {path} {
    if {![file readable $path]} { error "model table $path is not readable" }
    set f [open $path r]
    set text [read $f]
    close $f
    return [parse_table $text $path]
}

# Check a record's count of finite values, exactly count or with least at least count
proc fit::values {where line tokens count {least 0}} {
    if {$least ? [llength $tokens] < $count : [llength $tokens] != $count} {
        error "$where, line $line: [llength $tokens] values where [expr {$least ? "at least " : ""}]$count were expected"
    }
    foreach x $tokens {
        if {![finite $x]} { error "$where, line $line: $x is not a finite number" }
    }
    return $tokens
}

proc fit::ascending {where what values} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} { error "$where: $what is not ascending" }
    }
}

proc fit::positive {where what values} {
    foreach x $values {
        if {$x <= 0} { error "$where: $what has a value that is not positive: $x" }
    }
}

proc fit::band_of {where line band rows record} {
    if {![string is integer -strict $band] || $band < 0 || $band > 16} {
        error "$where, line $line: $record band $band is not 0 to 16"
    }
    if {[dict exists $rows $band]} { error "$where, line $line: $record $band appears twice" }
    return $band
}

# Parse a table into a model
# A missing, repeated, unknown or malformed record is an error that names its line.
proc fit::parse_table {text where} {
    set single {corner vdd temp ladder filter ring_gates rest force force_offset pfd pump_vctrl lock_charge ring_vctrl}
    set seen [dict create]
    set comparators [dict create]
    set pump_rows {}
    set delay_rows {}
    set ring_rows {}
    set fit_rows {}

    # Sort the lines into records
    set n 0
    foreach raw [split $text \n] {
        incr n

        # A comment starts at a word, so a value such as 1.#INF stays whole and is refused
        set line [string trim [regsub {(^|\s)#.*$} $raw {}]]
        if {$line eq ""} continue
        set tokens [regexp -all -inline {\S+} $line]
        set record [lindex $tokens 0]
        set rest [lrange $tokens 1 end]
        if {$record in $single} {
            if {[dict exists $seen $record]} { error "$where, line $n: record $record appears twice" }
            dict set seen $record [list $n $rest]
            continue
        }
        switch -- $record {
            comparator {
                set side [lindex $rest 0]
                if {$side ni {hi lo}} { error "$where, line $n: comparator must be hi or lo, not $side" }
                if {[dict exists $comparators $side]} { error "$where, line $n: comparator $side appears twice" }
                dict set comparators $side [values $where $n [lrange $rest 1 end] 4]
            }
            pump { lappend pump_rows [list $n $rest] }
            pump_delay { lappend delay_rows [list $n $rest] }
            ring { lappend ring_rows [list $n $rest] }
            ring_fit { lappend fit_rows [list $n $rest] }
            default { error "$where, line $n: unknown record $record" }
        }
    }
    foreach record $single {
        if {![dict exists $seen $record]} { error "$where: missing record $record" }
    }
    foreach side {hi lo} {
        if {![dict exists $comparators $side]} { error "$where: missing record comparator $side" }
    }

    # Corner and scalars
    set model [dict create]
    lassign [dict get $seen corner] line rest
    if {[llength $rest] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $rest 0]]} {
        error "$where, line $line: corner must be one name, not '$rest'"
    }
    dict set model corner [lindex $rest 0]
    foreach record {vdd temp pfd ring_gates rest} {
        lassign [dict get $seen $record] line rest
        set value [lindex [values $where $line $rest 1] 0]
        switch -- $record {
            vdd { dict set model vdd $value }
            temp { dict set model temp $value }
            pfd { dict set model pfd [dict create reset $value] }
            ring_gates { dict set model ring_gates $value }
            rest { dict set model rest $value }
        }
    }
    if {[dict get $model rest] < 0 || [dict get $model rest] > [dict get $model vdd]} {
        error "$where, line [lindex [dict get $seen rest] 0]: rest [dict get $model rest] V lies outside the supply"
    }
    lassign [dict get $seen force] line rest
    set tau [lindex [values $where $line $rest 1] 0]
    lassign [dict get $seen force_offset] line rest
    lassign [values $where $line $rest 3] offset_vta offset_vm offset_vtb
    foreach offset [list $offset_vta $offset_vm $offset_vtb] {
        if {abs($offset) > $fit::force_offset_limit} {
            error "$where, line $line: a forced end $offset V from its tap lies beyond $fit::force_offset_limit V"
        }
    }
    dict set model force [dict create tau $tau offset_vta $offset_vta offset_vm $offset_vm offset_vtb $offset_vtb]
    positive $where "vdd, force, pfd and ring_gates" [list [dict get $model vdd] $tau [dict get $model pfd reset] \
        [dict get $model ring_gates]]

    # Ladder, comparators and filter
    lassign [dict get $seen ladder] line rest
    set ladder [values $where $line $rest 5]
    ascending $where "the ladder" [concat 0 $ladder [dict get $model vdd]]
    dict set model ladder [dict create vl [lindex $ladder 0] vta [lindex $ladder 1] vm [lindex $ladder 2] \
        vtb [lindex $ladder 3] vh [lindex $ladder 4]]
    foreach side {hi lo} {
        lassign [dict get $comparators $side] trip release delay_trip delay_release
        if {$side eq "hi" ? !($release < $trip) : !($release > $trip)} {
            error "$where: comparator $side releases at $release V, on the wrong side of its trip at $trip V"
        }
        positive $where "comparator $side delays" [list $delay_trip $delay_release]
        dict set model comparator $side [dict create trip $trip release $release \
            delay_trip $delay_trip delay_release $delay_release]
    }
    lassign [dict get $seen filter] line rest
    lassign [values $where $line $rest 3] r c1 c2
    positive $where "filter" [list $r $c1 $c2]
    dict set model filter [dict create r $r c1 $c1 c2 $c2]

    # Lock charge: the code, then VCTRL and the charge a cycle at three or more rising voltages
    lassign [dict get $seen lock_charge] line rest
    set code [lindex $rest 0]
    if {![string is integer -strict $code] || $code < 1 || $code > 31} {
        error "$where, line $line: lock_charge code $code is not 1 to 31"
    }
    set pairs [lrange $rest 1 end]
    if {[llength $pairs] < 6 || [llength $pairs] % 2} {
        error "$where, line $line: lock_charge takes a code and three or more voltage and charge pairs"
    }
    set pairs [values $where $line $pairs [llength $pairs]]
    set volts [lmap {v q} $pairs {set v}]
    ascending $where "lock_charge voltages" $volts
    foreach q [lmap {v q} $pairs {set q}] {
        if {abs($q) > 1e-13} { error "$where, line $line: a lock charge of $q C a cycle is beyond 100 fC" }
    }
    dict set model lock_charge [dict create code $code volts $volts charge [lmap {v q} $pairs {set q}]]

    # Pump rows, one per code, each as long as pump_vctrl
    lassign [dict get $seen pump_vctrl] line rest
    set pump_vctrl [values $where $line $rest 2 1]
    ascending $where "pump_vctrl" $pump_vctrl
    dict set model pump_vctrl $pump_vctrl
    set k [llength $pump_vctrl]
    if {![llength $pump_rows]} { error "$where: missing record pump" }
    set pump [dict create]
    foreach row $pump_rows {
        lassign $row line rest
        set code [lindex $rest 0]
        if {![string is integer -strict $code] || $code < 1 || $code > 31} {
            error "$where, line $line: pump code $code is not 1 to 31"
        }
        if {[dict exists $pump $code]} { error "$where, line $line: pump code $code appears twice" }
        if {[llength $rest] != 2 * $k + 3 || [lindex $rest 1] ne "up" || [lindex $rest [expr {$k + 2}]] ne "dn"} {
            error "$where, line $line: pump $code needs up and $k currents, then dn and $k currents"
        }
        set up [values $where $line [lrange $rest 2 [expr {$k + 1}]] $k]
        set dn [values $where $line [lrange $rest [expr {$k + 3}] end] $k]
        positive $where "pump $code" [concat $up $dn]
        dict set pump $code [dict create up $up dn $dn]
    }
    dict set model pump $pump

    # Pump delays, with rows at the lowest and highest pump codes at least
    set delays [dict create]
    foreach row $delay_rows {
        lassign $row line rest
        set code [lindex $rest 0]
        if {![dict exists $pump $code]} { error "$where, line $line: pump_delay $code has no pump row" }
        if {[dict exists $delays $code]} { error "$where, line $line: pump_delay $code appears twice" }
        lassign [values $where $line [lrange $rest 1 end] 2] up dn
        foreach delay [list $up $dn] {
            if {$delay < 0 || $delay > 1e-6} {
                error "$where, line $line: pump_delay $code has a delay outside 0 to 1 us: $delay"
            }
        }
        dict set delays $code [dict create up $up dn $dn]
    }
    set codes [lsort -integer [dict keys $pump]]
    foreach code [lsort -unique [list [lindex $codes 0] [lindex $codes end]]] {
        if {![dict exists $delays $code]} { error "$where: missing record pump_delay $code" }
    }
    dict set model pump_delay $delays

    # Ring rows and fits, for the same bands from 0 with none missing
    lassign [dict get $seen ring_vctrl] line rest
    set ring_vctrl [values $where $line $rest 3 1]
    ascending $where "ring_vctrl" $ring_vctrl
    dict set model ring_vctrl $ring_vctrl
    set m [llength $ring_vctrl]
    set ring [dict create]
    foreach row $ring_rows {
        lassign $row line rest
        set band [band_of $where $line [lindex $rest 0] $ring ring]
        set f [values $where $line [lrange $rest 1 end] $m]
        positive $where "ring $band" $f
        dict set ring $band $f
    }
    set fits [dict create]
    foreach row $fit_rows {
        lassign $row line rest
        set band [band_of $where $line [lindex $rest 0] $fits ring_fit]
        lassign [values $where $line [lrange $rest 1 end] 5] vmin vmax t0 t1 t2
        if {!($vmin < $vmax) || !($t0 > 0)} { error "$where, line $line: ring_fit $band needs VMIN < VMAX and T0 > 0" }
        dict set fits $band [dict create vmin $vmin vmax $vmax t0 $t0 t1 $t1 t2 $t2]
    }
    foreach {record rows} [list ring $ring ring_fit $fits] {
        set bands [lsort -integer [dict keys $rows]]
        if {![llength $bands]} { error "$where: missing record $record" }
        for {set b 0} {$b <= [lindex $bands end]} {incr b} {
            if {$b ni $bands} { error "$where: missing record $record $b" }
        }
    }
    if {[lsort -integer [dict keys $ring]] ne [lsort -integer [dict keys $fits]]} {
        error "$where: the bands of ring and ring_fit differ"
    }
    dict set model ring $ring
    dict set model ring_fit $fits
    return $model
}

# ---- the model's queries ---------------------------------------------------------------------------

# Give a band's period and dT/dV at a VCTRL
# The quadratic holds inside VMIN..VMAX and its tangent beyond.
proc fit::period {model band v} {
    if {![dict exists $model ring_fit $band]} { error "band $band is not in the model" }
    need_finite VCTRL $v
    set r [dict get $model ring_fit $band]
    set vm [dict get $model ladder vm]
    set at [expr {min(max($v, [dict get $r vmin]), [dict get $r vmax])}]
    set x [expr {$at - $vm}]
    set slope [expr {[dict get $r t1] + 2.0 * [dict get $r t2] * $x}]
    set t [expr {[dict get $r t0] + [dict get $r t1] * $x + [dict get $r t2] * $x * $x + $slope * ($v - $at)}]
    if {$t <= 0} { error "band $band at $v V: the fitted period is not positive" }
    return [list $t $slope]
}

# Give a band's frequency in Hz
proc fit::frequency {model band v} {
    return [expr {1.0 / [lindex [period $model $band $v] 0]}]
}

# Give the local df/dV in Hz/V, negative
proc fit::kvco {model band v} {
    lassign [period $model $band $v] t slope
    return [expr {-$slope / ($t * $t)}]
}

# Give the pump's current magnitude for up or dn
# It is linear in VCTRL between measured points and in code between measured codes, and refused outside both.
proc fit::pump_current {model code v dir} {
    if {$dir ni {up dn}} { error "pump direction must be up or dn, not $dir" }
    if {![string is integer -strict $code]} { error "pump code $code is not an integer" }
    need_finite VCTRL $v
    set codes [lsort -integer [dict keys [dict get $model pump]]]
    if {$code < [lindex $codes 0] || $code > [lindex $codes end]} {
        error "pump code $code lies outside the measured codes [lindex $codes 0] to [lindex $codes end]"
    }
    set vs [dict get $model pump_vctrl]
    if {$code in $codes} { return [interp $vs [dict get $model pump $code $dir] $v] }
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        if {$code > $a && $code < $b} {
            set ia [interp $vs [dict get $model pump $a $dir] $v]
            set ib [interp $vs [dict get $model pump $b $dir] $v]
            return [expr {$ia + ($ib - $ia) * double($code - $a) / ($b - $a)}]
        }
    }
}
