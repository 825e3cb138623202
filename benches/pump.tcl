# Pump bench: reference spur at 1 GHz

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib model.tcl]

namespace eval pump {
    variable fref 50e6
    variable target 1e9
    variable ndiv 10
    variable trim_k 358
    variable pick_bands {0 8}
    variable probe_step 25e-3
    variable probe_rounds 3
    variable settle 1.0e-9
    variable steps_per_cycle 50
    variable drive_ohms 1000
    variable clock_edge 100e-12
    variable search_delays {0 40e-12}
    variable search_cycles 3
    variable hold_cycles 8
    variable ref_steps 200
    variable settled_pct 2.0
    variable residual_ps 5.0
    variable harmonics 3
}

proc pump::progress {text} {
    puts "pump: $text"
    flush stdout
}

# ---- spur measurement -------------------------------------------------------------------------------

# Take the Fourier amplitudes of a waveform over one period from t0
# The waveform is linear between samples, so each segment is integrated exactly. A straight drift of slope
# volts a second about the window's middle is taken off first, so that a filter still charging does not read
# as ripple at the reference.
proc pump::tone {t v t0 period slope harmonics} {
    foreach x [list $t0 $period $slope] {
        if {![measure::finite $x]} { error "tone: $x is not a finite number" }
    }
    if {!($period > 0)} { error "tone: the period $period s is not positive" }
    if {![string is integer -strict $harmonics] || $harmonics < 1} { error "tone: harmonics must be 1 or more" }
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "tone: time and value lists differ or are too short" }
    set t1 [expr {$t0 + $period}]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "tone: the window $t0 to $t1 s lies outside the waveform ([lindex $t 0] to [lindex $t end] s)"
    }
    set middle [expr {$t0 + 0.5 * $period}]
    set pi 3.141592653589793

    # Check the samples
    set previous -inf
    foreach x $t y $v {
        if {![measure::finite $x] || ![measure::finite $y]} { error "tone: a sample is not a finite number: $x $y" }
        if {$x < $previous} { error "tone: time goes back at $x s" }
        set previous $x
    }

    # Clip them to the window, the ends interpolated, and take the drift off
    set xs [list $t0]
    set ys [list [sample_at $t $v $t0]]
    set first [expr {max(0, [lsearch -bisect -real $t $t0])}]
    set last [expr {min([llength $t] - 1, [lsearch -bisect -real $t $t1] + 1)}]
    for {set i $first} {$i <= $last} {incr i} {
        set x [lindex $t $i]
        if {$x > $t0 && $x < $t1} {
            lappend xs $x
            lappend ys [lindex $v $i]
        }
    }
    lappend xs $t1
    lappend ys [sample_at $t $v $t1]
    set ys [lmap x $xs y $ys {expr {$y - $slope * ($x - $middle)}}]

    # Mean, extremes and each harmonic's amplitude
    set mean [measure::time_mean $xs $ys $t0 $t1]
    set amplitudes {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set w [expr {2 * $pi * $k / $period}]
        set c 0.0
        set s 0.0
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            if {$xb <= $xa} { continue }
            set m [expr {($yb - $ya) / ($xb - $xa)}]
            set pa [expr {$w * ($xa - $t0)}]
            set pb [expr {$w * ($xb - $t0)}]
            set c [expr {$c + ($yb * sin($pb) - $ya * sin($pa)) / $w + $m * (cos($pb) - cos($pa)) / ($w * $w)}]
            set s [expr {$s - ($yb * cos($pb) - $ya * cos($pa)) / $w + $m * (sin($pb) - sin($pa)) / ($w * $w)}]
        }
        lappend amplitudes [expr {2.0 / $period * hypot($c, $s)}]
    }
    set high [tcl::mathfunc::max {*}$ys]
    set low [tcl::mathfunc::min {*}$ys]
    return [dict create mean $mean pp [expr {$high - $low}] amplitudes $amplitudes]
}

# Interpolate a waveform at a time inside it, either end included
proc pump::sample_at {t v tx} {
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} { error "time $tx s lies outside the waveform" }
    set i [lsearch -bisect -real $t $tx]
    if {$i < 0} { set i 0 }
    if {$i + 1 >= [llength $t]} { return [lindex $v end] }
    set ta [lindex $t $i]
    set tb [lindex $t [expr {$i + 1}]]
    if {$tb == $ta} { return [lindex $v [expr {$i + 1}]] }
    return [expr {[lindex $v $i] + ([lindex $v [expr {$i + 1}]] - [lindex $v $i]) * ($tx - $ta) / ($tb - $ta)}]
}

# Give the sideband of a tone of amplitude volts at rate hertz on the tuning input, in dBc
# A small sine on VCTRL frequency-modulates the ring by kvco times its amplitude, and each first sideband is
# J1(beta), about beta / 2, with beta that peak deviation over the modulating rate.
proc pump::spur_dbc {kvco amplitude rate} {
    foreach x [list $kvco $amplitude $rate] {
        if {![measure::finite $x]} { error "spur: $x is not a finite number" }
    }
    if {!($rate > 0)} { error "spur: the modulating rate $rate Hz is not positive" }
    if {!($amplitude > 0) || $kvco == 0} { error "spur: no modulation (amplitude $amplitude V, Kvco $kvco Hz/V)" }
    return [expr {20.0 * log10(abs($kvco) * $amplitude / (2.0 * $rate))}]
}

# Read a locked run's table and give the ripple of its last cycle, with the cycle before for the settling check
# The reference edges in the table mark the cycles, and VCTRL's drift is taken off by its mean over the two.
# The pump's net charge over the last cycle comes from the sense source in series with its output.
proc pump::ripple {path stop vdd} {
    variable harmonics
    set w [measure::read_wrdata $path {v(ref) v(vctrl) v(vint) i(vsense)} $stop]
    set t [dict get $w time]
    set rises [measure::times [measure::edges $t [dict get $w v(ref)] $vdd] rise]
    if {[llength $rises] < 3} { error "ripple: [llength $rises] rising REF edges in $path, where three are needed" }
    lassign [lrange $rises end-2 end] ta tb tc
    set period [expr {$tc - $tb}]
    if {abs(($tb - $ta) / $period - 1.0) > 1e-3} {
        error [format "ripple: the last two REF periods differ, %.4f and %.4f ns" [expr {($tb - $ta) * 1e9}] [expr {$period * 1e9}]]
    }
    set vctrl [dict get $w v(vctrl)]
    set before [measure::time_mean $t $vctrl $ta $tb]
    set after [measure::time_mean $t $vctrl $tb $tc]
    set slope [expr {($after - $before) / $period}]
    set previous [tone $t $vctrl $ta $period $slope $harmonics]
    set last [tone $t $vctrl $tb $period $slope $harmonics]
    set vint [dict get $w v(vint)]
    set drift [expr {[sample_at $t $vint $tc] - [sample_at $t $vint $tb]}]
    set charge [fit::integral $t [dict get $w i(vsense)] $tb $tc]
    return [dict create period $period last $last previous $previous vint_drift $drift vctrl_mean $after charge $charge]
}

# ---- ring --------------------------------------------------------------------------------------------

# Plan one band's run: VCTRL in plateaus, each measured over a count of periods from its estimate
# The band steps from 0 at fit::start, as in the fit's ring runs, and the first plateau waits two periods
# for the step. The time step keeps 50 a cycle up to 10% above the fastest estimate.
proc pump::plateaus {volts periods counts} {
    variable settle
    set t [expr {$fit::start + 0.1e-9 + 2.0 * [lindex $periods 0]}]
    set pwl [list 0 0 1e-9 [lindex $volts 0]]
    set windows {}
    foreach v $volts per $periods count $counts {
        if {[llength $windows]} {
            lappend pwl $t [lindex $pwl end]
            set t [expr {$t + 0.2e-9}]
            lappend pwl $t $v
        }
        set from [expr {$t + max($settle, $per)}]
        set t [expr {$from + ($count + 1.2) * $per}]
        lappend windows [list $from $t]
    }
    lappend pwl $t [lindex $volts end]
    set step [format %.4g [expr {0.95 * [tcl::mathfunc::min {*}$periods] / ($pump::steps_per_cycle * 1.05)}]]
    return [dict create pwl $pwl windows $windows step $step stop $t]
}

# Run the ring as the fit loads it, one transient for each planned band, CKA and VCTRL's current kept
proc pump::ring_run {name runs} {
    set vdd [spice::vdd]
    set body "save v(cka) i(vc)\n"
    dict for {band sched} $runs {
        set step [dict get $sched step]
        append body [fit::band_alters $band $vdd]
        append body "alter @vc\[pwl\] = \[ [dict get $sched pwl] \]\n"
        append body "tran $step [dict get $sched stop] 0 $step\nwrdata [fit::wave ${name}_$band] v(cka) i(vc)\ndestroy all\n"
    }
    set started [spice::cpu_seconds]
    spice::run $name "[fit::deck_head "pump bench, $name"][fit::ring_lines $vdd][fit::control $body]"
    return [expr {[spice::cpu_seconds] - $started}]
}

# Measure the period in each window of a band's run, an even count of whole periods
proc pump::periods {name band sched what} {
    set w [measure::read_wrdata [fit::wave ${name}_$band] {v(cka) i(vc)} [dict get $sched stop]]
    set rises [measure::times [measure::edges [dict get $w time] [dict get $w v(cka)] [spice::vdd]] rise]
    set out {}
    foreach window [dict get $sched windows] {
        lassign $window from to
        set r [lmap x $rises {expr {$x >= $from && $x <= $to ? $x : [continue]}}]
        set n [expr {[llength $r] - 1}]
        if {$n % 2} { incr n -1 }
        if {$n < 2} { error [format "%s: %d whole periods of CKA from %.2f to %.2f ns" $what [expr {max($n, 0)}] [expr {$from * 1e9}] [expr {$to * 1e9}]] }
        set per [expr {([lindex $r $n] - [lindex $r 0]) / $n}]
        if {$per / [dict get $sched step] < $pump::steps_per_cycle} {
            error [format "%s: %.1f time steps a cycle, fewer than %d" $what [expr {$per / [dict get $sched step]}] $pump::steps_per_cycle]
        }
        lappend out $per
    }
    return [dict create periods $out wave $w rises $rises]
}

# Pick the band that holds 1 GHz nearest VM, from its period at VM in two bands
# Equal units step the period nearly equally, so the band is interpolated from the two. Each band's plateau is
# planned from a span of periods wide enough for every corner: the step from the shortest, the window from the
# longest, which still holds two whole periods.
proc pump::pick_band {ladder} {
    variable pick_bands
    variable target
    set vm [dict get $ladder vm]
    set runs [dict create]
    foreach band $pick_bands {
        set shortest [expr {0.55e-9 + 0.0625e-9 * $band}]
        set longest [expr {0.95e-9 + 0.17e-9 * $band}]
        set from [expr {$fit::start + 0.1e-9 + 2.0 * $longest}]
        set to [expr {$from + 3.2 * $longest}]
        dict set runs $band [dict create pwl [list 0 0 1e-9 $vm] windows [list [list $from $to]] stop $to \
            step [format %.4g [expr {$shortest / ($pump::steps_per_cycle * 1.05)}]]]
    }
    set cpu [ring_run ring_pick $runs]
    set at {}
    foreach band $pick_bands {
        lappend at [lindex [dict get [periods ring_pick $band [dict get $runs $band] "band $band at VM"] periods] 0]
    }
    lassign $pick_bands b0 b1
    lassign $at p0 p1
    set step [expr {($p1 - $p0) / ($b1 - $b0)}]
    if {!($step > 0)} { error "band pick: the period at VM does not grow from band $b0 to $b1" }
    set estimate [expr {$b0 + (1.0 / $target - $p0) / $step}]
    set band [expr {max(0, min(16, round($estimate)))}]
    progress [format "band pick: CKA at %s MHz at VM in bands %s, so 1 GHz near band %.2f (%.1f CPU s)" \
        [join [lmap p $at {format %.1f [expr {1e-6 / $p}]}] {, }] [join $pick_bands {, }] $estimate $cpu]
    return [dict create band $band step $step cpu $cpu]
}

# Fit the period as a quadratic in VCTRL and give the voltage of the target and the slope of f there
proc pump::lock_point {volts periods} {
    variable target
    if {[llength $volts] < 3 || [llength $volts] != [llength $periods]} {
        error "lock point: [llength $volts] voltages and [llength $periods] periods, where three or more pairs are needed"
    }
    set centre [expr {[measure::mean $volts]}]
    lassign [fit::quadratic [lmap v $volts {expr {$v - $centre}}] $periods] c0 c1 c2
    set want [expr {1.0 / $target}]
    set low [expr {[tcl::mathfunc::min {*}$volts] - $centre}]
    set high [expr {[tcl::mathfunc::max {*}$volts] - $centre}]
    set inside 1
    set f_low [expr {$c0 + $c1 * $low + $c2 * $low * $low - $want}]
    set f_high [expr {$c0 + $c1 * $high + $c2 * $high * $high - $want}]
    if {$f_low * $f_high > 0} {
        set inside 0
        set x [expr {abs($f_low) < abs($f_high) ? $low : $high}]
        set slope [expr {$c1 + 2 * $c2 * $x}]
        if {$slope == 0} { error "lock point: the period is flat in VCTRL" }
        set x [expr {$x - ($c0 + $c1 * $x + $c2 * $x * $x - $want) / $slope}]
    } else {
        for {set k 0} {$k < 60} {incr k} {
            set mid [expr {0.5 * ($low + $high)}]
            set f_mid [expr {$c0 + $c1 * $mid + $c2 * $mid * $mid - $want}]
            if {$f_mid * $f_low > 0} { set low $mid; set f_low $f_mid } else { set high $mid }
        }
        set x [expr {0.5 * ($low + $high)}]
    }
    set period [expr {$c0 + $c1 * $x + $c2 * $x * $x}]
    set kvco [expr {-($c1 + 2 * $c2 * $x) / ($period * $period)}]
    return [dict create volts [expr {$centre + $x}] kvco $kvco inside $inside fit [list $centre $c0 $c1 $c2]]
}

# Give the frequency of the fitted period at a voltage
proc pump::frequency_at {point v} {
    lassign [dict get $point fit] centre c0 c1 c2
    set x [expr {$v - $centre}]
    return [expr {1.0 / ($c0 + $c1 * $x + $c2 * $x * $x)}]
}

# Take the capacitance that the running ring puts on VCTRL from the charge of one plateau step
# The charge runs from the last CKA rise before the step to a rise after the next window opens, so both ends
# sit at the same phase of a cycle and the ring's own kicks on VCTRL cancel.
proc pump::ring_load {probe sched from_index} {
    set w [dict get $probe wave]
    set t [dict get $w time]
    set rises [dict get $probe rises]
    set pwl [dict get $sched pwl]
    set windows [dict get $sched windows]
    set step_at [lindex $windows $from_index 1]
    set v0 [lindex $pwl [expr {2 * (2 * $from_index + 1) + 1}]]
    set v1 [lindex $pwl [expr {2 * (2 * $from_index + 3) + 1}]]
    if {!(abs($v1 - $v0) > 1e-3)} { error "ring load: the plateaus about the step at $step_at s differ by [expr {$v1 - $v0}] V" }
    set before [lindex [lmap x $rises {expr {$x <= $step_at ? $x : [continue]}}] end]
    set opens [lindex $windows [expr {$from_index + 1}] 0]
    set after [lindex [lmap x $rises {expr {$x >= $opens ? $x : [continue]}}] 0]
    if {$before eq "" || $after eq ""} { error "ring load: no CKA rise on one side of the step at $step_at s" }
    set charge [expr {-[fit::integral $t [dict get $w i(vc)] $before $after]}]
    set load [expr {$charge / ($v1 - $v0)}]
    if {![measure::finite $load] || !($load > 0)} { error "ring load: the capacitance on VCTRL is not positive: $load F" }
    return $load
}

# Probe the picked band: VTA and VTB for the trim's counts, then three points about the 1 GHz voltage
# A neighbour whose 1 GHz voltage, one band's period step away along the tuning line, lies nearer VM is taken
# instead, and its taps are run. The first round of points centres on the line through VTA and VTB, and a
# round whose points miss 1 GHz is run again about its estimate, as the loop bench's ring probe does.
proc pump::probe {ladder pick} {
    variable probe_step
    variable probe_rounds
    variable target
    set vta [dict get $ladder vta]
    set vtb [dict get $ladder vtb]
    set vm [dict get $ladder vm]
    set band [dict get $pick band]
    set tried {}
    set cpu 0.0
    while 1 {
        lappend tried $band
        set guess 1.0e-9
        set taps [plateaus [list $vta $vtb] [list [expr {0.85 * $guess}] [expr {1.15 * $guess}]] {4 4}]
        dict set taps step [format %.4g [expr {0.75 * $guess / ($pump::steps_per_cycle * 1.05)}]]
        set cpu [expr {$cpu + [ring_run ring_taps_$band [dict create $band $taps]]}]
        lassign [dict get [periods ring_taps_$band $band $taps "band $band at VTA and VTB"] periods] pa pb
        set fa [expr {1.0 / $pa}]
        set fb [expr {1.0 / $pb}]
        if {!($pb > $pa)} { error "probe: band $band is not slower at VTB than at VTA" }
        set centre [expr {$vta + ($vtb - $vta) * ($pa - 1.0 / $target) / ($pa - $pb)}]
        set shift [expr {[dict get $pick step] * ($vtb - $vta) / ($pb - $pa)}]
        progress [format "probe: band %d runs %.1f MHz at VTA (%.4f V) and %.1f MHz at VTB (%.4f V), 1 GHz near %.4f V, a band's step %.0f mV (%.1f CPU s)" \
            $band [expr {$fa * 1e-6}] $vta [expr {$fb * 1e-6}] $vtb $centre [expr {$shift * 1e3}] $cpu]
        set next ""
        foreach {neighbour v} [list [expr {$band + 1}] [expr {$centre - $shift}] [expr {$band - 1}] [expr {$centre + $shift}]] {
            if {$neighbour >= 0 && $neighbour <= 16 && abs($v - $vm) < abs($centre - $vm)} { set next $neighbour }
        }
        if {$next eq ""} { break }
        if {$next in $tried} { error "probe: bands $tried each find a neighbour nearer VM" }
        set band $next
    }
    if {!($fa > $target && $fb < $target)} {
        error [format "probe: band %d does not hold 1 GHz between VTA and VTB (%.1f and %.1f MHz)" $band [expr {$fa * 1e-6}] [expr {$fb * 1e-6}]]
    }
    for {set round 1} {$round <= $probe_rounds} {incr round} {
        set volts [list $centre [expr {$centre - $probe_step}] [expr {$centre + $probe_step}]]
        set estimates [lmap v $volts {expr {$pa + ($pb - $pa) * ($v - $vta) / ($vtb - $vta)}}]
        set sched [plateaus $volts $estimates {6 6 6}]
        set name ring_probe_$round
        set cpu [expr {$cpu + [ring_run $name [dict create $band $sched]]}]
        set probe [periods $name $band $sched "band $band, probe $round"]
        set point [lock_point $volts [dict get $probe periods]]
        progress [format "probe %d: CKA at %s MHz for VCTRL %s V, so 1 GHz at %.4f V%s" $round \
            [join [lmap p [dict get $probe periods] {format %.2f [expr {1e-6 / $p}]}] {, }] \
            [join [lmap v $volts {format %.4f $v}] {, }] [dict get $point volts] \
            [expr {[dict get $point inside] ? "" : ", outside the points"}]]
        if {[dict get $point inside]} {
            dict set point band $band
            dict set point taps [list $fa $fb]
            dict set point load [ring_load $probe $sched 1]
            dict set point cpu $cpu
            return $point
        }
        set centre [dict get $point volts]
    }
    error "probe: 1 GHz still outside the probed points after $probe_rounds rounds"
}

# Give the code that the trim computes from the counts at VTA and VTB, taken at their exact values
proc pump::trim_code {fa fb} {
    variable fref
    variable ndiv
    variable trim_k
    set counts [lmap f [list $fa $fb] {expr {$model::window * $f / (2 * $ndiv * $fref)}}]
    set code [model::trim_code {*}$counts $trim_k]
    if {$code eq ""} { error [format "trim: counts %.2f and %.2f give no code from 1 to 31" {*}$counts] }

    # List the codes that whole counts can give, one more or less as the window's phase falls
    set phased {}
    foreach high [list [expr {int(floor([lindex $counts 0]))}] [expr {int(floor([lindex $counts 0])) + 1}]] {
        foreach low [list [expr {int(floor([lindex $counts 1]))}] [expr {int(floor([lindex $counts 1])) + 1}]] {
            set c [model::trim_code $high $low $trim_k]
            if {$c ne ""} { lappend phased $c }
        }
    }
    return [list $code $counts [lsort -integer -unique $phased]]
}

# ---- pump --------------------------------------------------------------------------------------------

# Give the pump, filter, comparators and bias as pll_core wires them, with REF and FB from kit buffers
# The codes come through the logic's output resistance. VCTRL carries the ring's measured load, VINT the
# comparators, and their outputs a kit cell's input each.
proc pump::core_lines {icp load delay} {
    variable fref
    variable drive_ohms
    variable clock_edge
    set vdd [spice::vdd]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - $clock_edge}]
    set d "VDD vdd 0 $vdd\n[fit::bias_lines]"
    set held [dict create CP_EN $vdd VFORCE 0 VSEL1 0 VSEL0 0]
    foreach k {4 3 2 1 0} { dict set held ICP$k [expr {($icp >> $k) & 1 ? $vdd : 0}] }
    set nets [dict create]
    dict for {port value} $held {
        set net [string tolower $port]
        append d "V$net ${net}_level 0 $value\nR$net ${net}_level $net $drive_ohms\n"
        dict set nets $port $net
    }
    append d [fit::logic_driver ref ref "PULSE(0 $vdd 2n $clock_edge $clock_edge $high $period)"]
    append d [fit::logic_driver fb fb "PULSE(0 $vdd [expr {2e-9 + $delay}] $clock_edge $clock_edge $high $period)"]
    append d [fit::instance XP pfd {REF ref FB fb UP up UPB upb DN dn DNB dnb VDD vdd VSS 0}]
    set cp [dict create UP up UPB upb DN dn DNB dnb VCTRL vpump CP_EN [dict get $nets CP_EN] IREF iref VDD vdd VSS 0]
    foreach k {4 3 2 1 0} { dict set cp ICP$k [dict get $nets ICP$k] }
    append d [fit::instance XC cp $cp]
    append d [fit::instance XL lpf [list VCTRL vctrl VINT vint VM vm VTA vta VTB vtb VFORCE [dict get $nets VFORCE] \
        VSEL1 [dict get $nets VSEL1] VSEL0 [dict get $nets VSEL0] VDD vdd VSS 0]]
    append d [fit::instance XW wcmp {VINT vint VL vl VH vh CMP_HI cmp_hi CMP_LO cmp_lo IREF iref VDD vdd VSS 0}]
    append d [fit::logic_load hi cmp_hi][fit::logic_load lo cmp_lo]
    append d "VSENSE vpump vctrl 0\nCRING vctrl 0 $load\n"

    # Guess the pfd's outputs in their reset state and both comparators low. At ff the operating point left DN
    # on without the guess, and the first cycle put 9 fC into the filter, whose recovery outlasted the run.
    append d ".nodeset v(cmp_hi)=0 v(cmp_lo)=0 v(up)=0 v(upb)=$vdd v(dn)=0 v(dnb)=$vdd\n"

    # Hold the pfd's flip-flops cleared through the operating point. With REF and FB low each one keeps either
    # state, and source stepping starts from 0 V, where a node set counts for nothing, so at ss_cold it failed.
    set pfd_nets [cell_nets pfd [spice::need SIGNOFF_NETLIST]]
    foreach net {QU QD} {
        if {$net ni $pfd_nets} { error "pfd has no net $net, which the pump decks hold at the operating point" }
    }
    append d ".ic v(xp.qu)=0 v(xp.qd)=0\n"

    # Take the operating point by source stepping. Dynamic gmin stepping fails on this deck at ff before true
    # gmin stepping finds the point, and spice::run refuses a log with that warning.
    append d ".options gminsteps=0\n"

    # Integrate by gear with trtol=1, so that the steps shrink to the pfd's edges while the quiet part of a
    # cycle keeps 100 ps. At tt the held charge a cycle at 0 and 40 ps of FB delay came to -0.99 and -2.09 fC,
    # against -0.97 and -2.05 fC with 10 ps steps throughout. Trap with 100 ps steps gave -0.36 to -0.63 fC,
    # growing cycle by cycle, and gear at the default trtol -0.61 fC.
    append d ".options method=gear trtol=1\n"
    return $d
}

# List the nets inside a cell of a netlist
proc pump::cell_nets {cell path} {
    if {![file readable $path]} { error "netlist $path is not readable" }
    set f [open $path r]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            return [lsort -unique $nets]
        } elseif {$inside && [regexp {^\s*[A-Za-z]} $line]} {
            foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![string match *=* $token]} { lappend nets [string toupper $token] }
            }
        }
    }
    error "cell $cell is not in $path, or has no .ends"
}

# Write a deck's head: its title, the models, the kit's clkbuf_4 and the core lines
proc pump::core_deck {title icp load delay} {
    set d "* pump bench: $title\n[spice::preamble].include [spice::project_file build/kit/clkbuf_4.spice]\n.options klu\n"
    return "$d[core_lines $icp $load $delay]"
}

# Give the time step: 200 a reference period, finer where the pulses need it
proc pump::max_step {} { return [expr {1.0 / ($pump::fref * $pump::ref_steps)}] }

# Measure the net charge into VCTRL each cycle with VCTRL held at a voltage, for each FB delay
# One deck runs every delay in turn, the FB source altered between runs. The charge is the mean of two cycles
# after the first, which must agree, each cut half a period from the pulses.
proc pump::search_runs {icp load vlock delays} {
    variable fref
    variable search_cycles
    variable clock_edge
    set vdd [spice::vdd]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - $clock_edge}]
    set deck [core_deck "net charge a cycle with VCTRL held" $icp $load [lindex $delays 0]]
    append deck "VHOLD vctrl 0 $vlock\n"
    set tstop [expr {2e-9 + $search_cycles * $period}]
    set body ""
    set k 0
    foreach delay $delays {
        append body "alter @vfb\[pulse\] = \[ 0 $vdd [expr {2e-9 + $delay}] $clock_edge $clock_edge $high $period \]\n"
        append body "tran 5p $tstop 0 [max_step]\nwrdata [fit::wave pump_search_$k] i(vhold)\ndestroy all\n"
        incr k
    }
    set started [spice::cpu_seconds]
    spice::run pump_search "$deck[fit::control $body]"
    set charges {}
    set k 0
    foreach delay $delays {
        set w [measure::read_wrdata [fit::wave pump_search_$k] {i(vhold)} $tstop]
        set t [dict get $w time]
        set i [dict get $w i(vhold)]
        set end [lindex $t end]
        set qa [fit::integral $t $i [expr {$end - 2.5 * $period}] [expr {$end - 1.5 * $period}]]
        set qb [fit::integral $t $i [expr {$end - 1.5 * $period}] [expr {$end - 0.5 * $period}]]
        if {abs($qa - $qb) > 0.05e-15 + 0.05 * max(abs($qa), abs($qb))} {
            error [format "search: the charge a cycle at FB delay %.0f ps moves from %.3f to %.3f fC" \
                [expr {$delay * 1e12}] [expr {$qa * 1e15}] [expr {$qb * 1e15}]]
        }
        lappend charges [expr {0.5 * ($qa + $qb)}]
        incr k
    }
    return [dict create charges $charges cpu [expr {[spice::cpu_seconds] - $started}]]
}

# Find the FB delay at which the held VCTRL takes no net charge, by the line through two delays
# The slope is the charge that a second of FB delay adds, the pump's mean current, and must be negative: FB
# later gives UP longer, and UP sinks from VCTRL.
proc pump::search {icp load vlock} {
    variable search_delays
    set r [search_runs $icp $load $vlock $search_delays]
    lassign $search_delays d0 d1
    lassign [dict get $r charges] q0 q1
    set gain [expr {($q1 - $q0) / ($d1 - $d0)}]
    if {!($gain < 0)} { error [format "search: the charge a cycle does not fall with FB's delay (%.3f fC at %.0f ps, %.3f fC at %.0f ps)" \
        [expr {$q0 * 1e15}] [expr {$d0 * 1e12}] [expr {$q1 * 1e15}] [expr {$d1 * 1e12}]] }
    set delay [expr {$d0 - $q0 / $gain}]
    if {abs($delay) > 0.5e-9} { error [format "search: the static phase offset %.0f ps is out of reach of a lock" [expr {$delay * 1e12}]] }
    progress [format "search: %.3f fC a cycle at FB %+.0f ps, %.3f fC at %+.0f ps, so VCTRL holds still with FB %+.1f ps after REF (%.1f CPU s)" \
        [expr {$q0 * 1e15}] [expr {$d0 * 1e12}] [expr {$q1 * 1e15}] [expr {$d1 * 1e12}] [expr {$delay * 1e12}] [dict get $r cpu]]
    return [dict create delay $delay gain $gain cpu [dict get $r cpu]]
}

# Run the filter free from VCTRL and VINT at the lock voltage, FB at the delay found, for hold_cycles cycles
proc pump::hold_run {icp load vlock delay} {
    variable fref
    variable hold_cycles
    set period [expr {1.0 / $fref}]
    set deck [core_deck "held in lock at 1 GHz" $icp $load $delay]
    append deck ".ic v(vctrl)=$vlock v(vint)=$vlock\n"
    set tstop [expr {2.5e-9 + $hold_cycles * $period}]
    set body "tran 5p $tstop 0 [max_step]\nwrdata [fit::wave pump_hold] v(ref) v(vctrl) v(vint) i(vsense)\n"
    set started [spice::cpu_seconds]
    spice::run pump_hold "$deck[fit::control $body]"
    return [dict create stop $tstop cpu [expr {[spice::cpu_seconds] - $started}]]
}

# ---- the bench ---------------------------------------------------------------------------------------

proc pump::main {} {
    variable settled_pct
    variable residual_ps
    variable fref
    set started [spice::cpu_seconds]
    set vdd [spice::vdd]
    progress "corner [spice::corner]: the ring's band, gain and load at 1 GHz, then pfd, cp, lpf, wcmp and bias held in lock"
    set ladder [fit::ladder]

    # Measure the ring's band, trim counts, 1 GHz voltage, gain and load
    set pick [pick_band $ladder]
    set point [probe $ladder $pick]
    set band [dict get $point band]
    set vlock [dict get $point volts]
    set kvco [dict get $point kvco]
    set load [dict get $point load]
    lassign [trim_code {*}[dict get $point taps]] icp counts phased
    progress [format "ring: band %d holds 1 GHz at VCTRL %.4f V (VM %.4f V), Kvco %.1f MHz/V, %.3f pF on VCTRL; counts %.2f and %.2f give code %d (%s with the count's phase)" \
        $band $vlock [dict get $ladder vm] [expr {$kvco * 1e-6}] [expr {$load * 1e12}] {*}$counts $icp [join $phased {, }]]

    # Find the FB delay of lock, then run the filter free
    set found [search $icp $load $vlock]
    set delay [dict get $found delay]
    set hold [hold_run $icp $load $vlock $delay]
    set r [ripple [fit::wave pump_hold] [dict get $hold stop] $vdd]

    # Check the settling: the last two cycles' ripple at the reference, and the net charge left
    set a1 [lindex [dict get $r last amplitudes] 0]
    set a0 [lindex [dict get $r previous amplitudes] 0]
    set change [expr {100.0 * abs($a1 - $a0) / $a1}]
    set residual [expr {[dict get $r charge] / -[dict get $found gain]}]
    progress [format "settling: ripple at 50 MHz %.4f mV then %.4f mV over the last two cycles (%.2f%%, limit %.1f%%); the pump's net %.4f fC in the last cycle is %.2f ps of FB phase (limit %.1f ps); VINT moves %.2f uV (%.1f CPU s)" \
        [expr {$a0 * 1e3}] [expr {$a1 * 1e3}] $change $settled_pct [expr {[dict get $r charge] * 1e15}] [expr {$residual * 1e12}] \
        $residual_ps [expr {[dict get $r vint_drift] * 1e6}] [dict get $hold cpu]]
    if {$change > $settled_pct} { error [format "settling: the ripple at 50 MHz still moves by %.2f%% a cycle" $change] }
    if {abs($residual) * 1e12 > $residual_ps} { error [format "settling: the pump's net charge is %.2f ps of FB phase, the loop is not in lock" [expr {$residual * 1e12}]] }

    # Take the spur at the reference and its harmonics
    set amplitudes [dict get $r last amplitudes]
    set k 0
    set spurs [lmap a $amplitudes {spur_dbc $kvco $a [expr {[incr k] * $fref}]}]
    progress [format "spurs at 1, 2 and 3 x 50 MHz: %s dBc from %s mV" [join [lmap x $spurs {format %.1f $x}] {, }] \
        [join [lmap a $amplitudes {format %.4f [expr {$a * 1e3}]}] {, }]]
    spice::figure spur_dbc [lindex $spurs 0]
    spice::figure spur_2_dbc [lindex $spurs 1]
    spice::figure spur_3_dbc [lindex $spurs 2]
    spice::figure ripple_mv [expr {$a1 * 1e3}]
    spice::figure ripple_pp_mv [expr {[dict get $r last pp] * 1e3}]
    spice::figure kvco_mhz_per_v [expr {$kvco * 1e-6}]
    spice::figure vctrl_v [dict get $r vctrl_mean]
    spice::figure f_mhz [expr {[frequency_at $point [dict get $r vctrl_mean]] * 1e-6}]
    spice::figure band $band %d
    spice::figure icp $icp %d
    spice::figure fb_delay_ps [expr {$delay * 1e12}]
    spice::figure lock_residual_ps [expr {$residual * 1e12}]
    spice::figure settle_pct $change
    spice::figure ring_load_pf [expr {$load * 1e12}]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pump::main} message]} { puts stderr $message; exit 1 }
}
