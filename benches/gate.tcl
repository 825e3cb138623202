# Gate bench

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here loop_tr.tcl]

namespace eval gate {
    variable target 1e9
    variable step 20e-12            ;# 50 steps a cycle at 1 GHz
    variable drive_ohms 1000        ;# a logic gate's output resistance, as loop_tr drives the cells
    variable edge 100e-12
    variable ladder {vl 0.45 vm 0.60 vh 0.75}
    variable last_band 16
    variable probe_bands {0 8 16}
    variable low_share 0.2          ;# pin levels of a full edge, shares of VDD
    variable high_share 0.8
    variable frequency_tolerance 0.02

    # Pin run: supply ramp, clear, gate events and band steps
    variable main_ramp 100e-9
    variable release_after 10e-9    ;# RSTB's release after the ramp ends
    variable settle 150e-9          ;# outdrv's corrector settling from its clear before the first event
    variable events 40
    variable event_periods 3
    variable band_toggles 20
    variable band_periods 3
    variable phase_gap_limit 0.1
    variable band_gap_limit 0.2

    # Reference loss run
    variable reset_band 8           ;# START_BAND's reset value, which the logic drives until PRESET
    variable fast_ref 1e9
    variable bias_ref 50e9          ;# REF through BIAS's 100 cycles, which only wait for the bias cell
    variable slow_ref 50e6
    variable band_start 5e-9
    variable release_wait 5e-9
    variable open_wait 10e-9
    variable loss_periods 4
    variable return_wait 2e-9       ;# REF's absence after the flag, while the logic on REF stands still
    variable close_wait 8e-9
    variable loss_stop 600e-9
    variable loss_ndiv 10
    variable loss_icp 11

    # Long ramps of make gate-ramps, and the periods of pin after each ramp's opening
    variable long_ramps {1e-6 1e-5 1e-4}
    variable ramp_periods 20
}

proc gate::progress {text} {
    puts $text
    flush stdout
}

# ---- measurements ------------------------------------------------------------------------------------

# Find the pin's edges and runts
# An edge passes from below low_share of VDD to above high_share (or back) and is timed at VDD/2. An excursion
# that leaves one band and turns back before the other is a runt, listed with the time it left and its side.
proc gate::pin_edges {t v vdd} {
    variable low_share
    variable high_share
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "pin_edges: time and value lists differ or are too short" }
    foreach x $t y $v {
        if {![measure::finite $x] || ![measure::finite $y]} { error "pin_edges: a sample is not a finite number: $x $y" }
    }
    if {!([measure::finite $vdd] && $vdd > 0)} { error "pin_edges: VDD must be positive, not $vdd" }
    set low [expr {$low_share * $vdd}]
    set high [expr {$high_share * $vdd}]
    set mid [expr {0.5 * $vdd}]
    set state ""
    set left ""
    set edges {}
    set runts {}
    set previous -inf
    for {set i 0} {$i < [llength $t]} {incr i} {
        set time [lindex $t $i]
        set x [lindex $v $i]
        if {$time < $previous} { error "pin_edges: time goes back at $time s" }
        set previous $time

        # Take the first full level as the start
        if {$state eq ""} {
            if {$x <= $low} { set state low } elseif {$x >= $high} { set state high }
            continue
        }

        # Follow the wave out of its band and back
        if {$state eq "low"} {
            if {$x >= $high} {
                lappend edges [list [measure::_interp $t $v $i $mid] rise]
                set state high
                set left ""
            } elseif {$x > $low} {
                if {$left eq ""} { set left $time }
            } elseif {$left ne ""} {
                lappend runts [list $left high]
                set left ""
            }
        } else {
            if {$x <= $low} {
                lappend edges [list [measure::_interp $t $v $i $mid] fall]
                set state low
                set left ""
            } elseif {$x < $high} {
                if {$left eq ""} { set left $time }
            } elseif {$left ne ""} {
                lappend runts [list $left low]
                set left ""
            }
        }
    }
    if {$state eq ""} { error "pin_edges: the wave never reaches a full level" }
    return [dict create edges $edges runts $runts]
}

# Give the narrowest pulse of a stretch of pin, in percent of per
# A runt counts as a pulse of no width, since it can clock one load and not another.
proc gate::narrowest {pin per} {
    if {[llength [dict get $pin runts]]} { return 0.0 }
    return [measure::min_pulse_pct [dict get $pin edges] $per]
}

# Cut a pin's edges and runts to the times from t0 up to t1
proc gate::pin_between {pin t0 t1} {
    set out [dict create]
    foreach key {edges runts} {
        set kept {}
        foreach e [dict get $pin $key] { if {[lindex $e 0] >= $t0 && [lindex $e 0] < $t1} { lappend kept $e } }
        dict set out $key $kept
    }
    return $out
}

# Count the pulses that start before a time: rising edges and high runts
proc gate::pulses_before {pin t} {
    set count 0
    foreach e [dict get $pin edges] { if {[lindex $e 0] < $t && [lindex $e 1] eq "rise"} { incr count } }
    foreach r [dict get $pin runts] { if {[lindex $r 0] < $t && [lindex $r 1] eq "high"} { incr count } }
    return $count
}

# Give each event's phase in the ring's cycle: its time after the last rising edge before it, over per
proc gate::phases {times rises per} {
    if {!([measure::finite $per] && $per > 0)} { error "phases: the period must be positive, not $per" }
    set previous -inf
    foreach r $rises {
        if {![measure::finite $r]} { error "phases: edge time is not a finite number: $r" }
        if {$r <= $previous} { error "phases: rising edges out of time order at $r s" }
        set previous $r
    }
    set out {}
    foreach x $times {
        if {![measure::finite $x]} { error "phases: event time is not a finite number: $x" }
        set i [lsearch -sorted -real -bisect $rises $x]
        if {$i < 0} { error "phases: no rising edge before the event at $x s" }
        set phase [expr {([lindex $rises $i] == $x ? 0.0 : $x - [lindex $rises $i]) / $per}]
        lappend out [expr {$phase - floor($phase)}]
    }
    return $out
}

# Give the widest gap between phases around the cycle, as a share of it
proc gate::widest_gap {phases} {
    if {![llength $phases]} { error "widest_gap: no phases" }
    foreach p $phases {
        if {![measure::finite $p] || $p < 0 || $p >= 1} { error "widest_gap: a phase must lie in 0 to 1, not $p" }
    }
    set sorted [lsort -real $phases]
    set gap [expr {[lindex $sorted 0] + 1.0 - [lindex $sorted end]}]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] { set gap [expr {max($gap, $b - $a)}] }
    return $gap
}

# Give the mean of an even count of CKA periods between t0 and t1
# div2 loads CKA unequally on alternate cycles, so an odd count would lean to one of them.
proc gate::period_between {rises t0 t1 what} {
    set r [lmap x $rises {expr {$x >= $t0 && $x <= $t1 ? $x : [continue]}}]
    if {[llength $r] < 3} { error "$what: [llength $r] rising edges of CKA from $t0 to $t1 s: the ring is not running" }
    if {[llength $r] % 2 == 0} { set r [lrange $r 0 end-1] }
    return [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
}

# ---- deck parts --------------------------------------------------------------------------------------

proc gate::vdd {} { return [spice::vdd] }
proc gate::level {name} { return [expr {[dict get $gate::ladder $name] * [vdd]}] }

# Write a logic level behind a gate's output resistance
# The level follows the supply ramp, as a gate on that supply does, and then toggles at each time.
proc gate::logic {net ramp first times} {
    variable edge
    variable drive_ohms
    set vdd [vdd]
    set level [expr {$first ? $vdd : 0}]
    set points [list 0 0 $ramp $level]
    foreach t $times {
        if {$t <= $ramp} { error "a logic edge of $net at $t s lies inside the supply ramp" }
        lappend points $t $level
        set level [expr {$level > 0 ? 0 : $vdd}]
        lappend points [expr {$t + $edge}] $level
    }
    return "V$net ${net}_level 0 PWL([join $points])\nR$net ${net}_level $net $drive_ohms\n"
}

# Write the band code: a schedule of {time band}, the first at time 0
proc gate::band_code {ramp schedule} {
    variable edge
    variable drive_ohms
    set vdd [vdd]
    set out ""
    for {set k 18} {$k >= 0} {incr k -1} {
        set level [expr {$k < [lindex $schedule 0 1] ? $vdd : 0}]
        set points [list 0 0 $ramp $level]
        foreach entry [lrange $schedule 1 end] {
            lassign $entry t band
            set next [expr {$k < $band ? $vdd : 0}]
            if {$next != $level} {
                lappend points $t $level [expr {$t + $edge}] $next
                set level $next
            }
        }
        append out "Vband$k band${k}_level 0 PWL([join $points])\nRband$k band${k}_level band$k $drive_ohms\n"
    }
    return $out
}

# Place the ring with the stages that pll_core hangs on its taps, and outdrv
# With dividers the whole divider drives FB into a kit gate, as the logic's input; without, divc's input
# (one inverter, about 7 fF) loads CK2. The pin drives the four clkbuf_4 and 50 fF of wire, or with pin
# "light" (OUT_EN held low) their 58 fF alone.
proc gate::core {pin dividers} {
    set nets [dict create VCTRL vctrl CKA cka CKB ckb CKC ckc VDD vdd VSS 0]
    for {set k 0} {$k <= 18} {incr k} { dict set nets BAND$k band$k }
    set d [fit::instance XR ring $nets]
    append d [fit::instance XD2 div2 {CK cka CK2 ck2 RSTB div_rstb VDD vdd VSS 0}]
    if {$dividers} {
        append d [fit::instance XDC divc {CK2 ck2 NSEL2 nsel2 NSEL1 nsel1 NSEL0 nsel0 RSTB div_rstb FB fb VDD vdd VSS 0}]
        append d [fit::logic_load fb_load fb]
    } else {
        append d "Cck2 ck2 0 7f\n"
    }
    append d [fit::instance XO outdrv {CKA cka CKB ckb CKC ckc OUT_EN out_en RSTB rstb CLKOUT clkout VDD vdd VSS 0}]
    if {$pin eq "light"} {
        append d "Cpin clkout 0 58f\n"
    } else {
        append d [loop_tr::pin_load]
    }
    return $d
}

proc gate::head {title ramp} {
    set d "* gate bench: $title\n[spice::preamble].include [spice::project_file build/kit/clkbuf_4.spice]\n"

    # KLU gives the default solver's waveforms here in less time
    append d "Vvdd vdd 0 PWL(0 0 $ramp [vdd])\n.options method=trap klu\n"
    return $d
}

# ---- the 1 GHz point ---------------------------------------------------------------------------------

# Plan a run of plateaus {band vctrl length period}, each measured from 1.5 of its estimated periods on
# The ring starts in band 0, which starts within 4 ns of the ramp at every corner, and the first plateau
# begins at 5 ns.
proc gate::plateaus {plan} {
    set t 5e-9
    set schedule [list [list 0 0]]
    set vctrl [list 0 0 1e-9 [lindex $plan 0 1]]
    set windows {}
    foreach entry $plan {
        lassign $entry band volts length per
        lappend schedule [list $t $band]
        lappend vctrl $t [lindex $vctrl end] [expr {$t + 0.2e-9}] $volts
        lappend windows [list [expr {$t + 0.2e-9 + 1.5 * $per}] [expr {$t + $length}]]
        set t [expr {$t + $length}]
    }
    lappend vctrl $t [lindex $vctrl end]
    return [dict create schedule $schedule vctrl $vctrl windows $windows stop $t]
}

# Run plateaus in one transient and give each one's period
# With loads "taps" the ring drives the ring bench's tap estimates (CKA 25 fF, CKB and CKC 15 fF) in place of
# div2 and outdrv, which costs a third of the time and moves the period by a few parts in a thousand.
proc gate::plateau_run {name plan {loads cells}} {
    variable step
    set p [plateaus $plan]
    set d [head "ring periods" 1e-9]
    append d [band_code 1e-9 [dict get $p schedule]]
    append d "Vvctrl vctrl 0 PWL([join [dict get $p vctrl]])\n"
    if {$loads eq "taps"} {
        set nets [dict create VCTRL vctrl CKA cka CKB ckb CKC ckc VDD vdd VSS 0]
        for {set k 0} {$k <= 18} {incr k} { dict set nets BAND$k band$k }
        append d [fit::instance XR ring $nets] "Ccka cka 0 25f\nCckb ckb 0 15f\nCckc ckc 0 15f\n"
    } else {
        append d [logic out_en 1e-9 0 {}][logic rstb 1e-9 1 {}][logic div_rstb 1e-9 1 {}]
        append d [core light 0]
    }
    set path [file join [spice::dir] $name.txt]
    append d ".control\nsave v(cka)\ntran $step [dict get $p stop] 0 $step\nset wr_singlescale\nset wr_vecnames\n"
    append d "wrdata $path v(cka)\necho PEWBAND_DONE\n.endc\n.end\n"
    spice::run $name $d
    set w [measure::read_wrdata $path {v(cka)} [dict get $p stop]]
    set rises [measure::times [measure::edges [dict get $w time] [dict get $w v(cka)] [vdd]] rise]
    set out {}
    foreach window [dict get $p windows] entry $plan {
        lassign $window t0 t1
        lappend out [period_between $rises $t0 $t1 "$name, band [lindex $entry 0] at [format %.3f [lindex $entry 1]] V"]
    }
    return $out
}

# Find where a rising quadratic c0 + c1 x + c2 x^2 reaches per between lo and hi, or "" if it does not
proc gate::crossing {coefficients lo hi per} {
    lassign $coefficients c0 c1 c2
    set at_lo [expr {$c0 + $c1 * $lo + $c2 * $lo * $lo}]
    set at_hi [expr {$c0 + $c1 * $hi + $c2 * $hi * $hi}]
    if {$per < $at_lo || $per > $at_hi} { return "" }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {$c0 + $c1 * $mid + $c2 * $mid * $mid < $per} { set lo $mid } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Give the band that case 2 steps to from the point's band
proc gate::step_band {band} {
    variable last_band
    return [expr {$band < $last_band ? $band + 1 : $band - 1}]
}

# Find the band that holds 1 GHz nearest VM between VL and VH, its VCTRL there and the period it gives
# with div2 and outdrv on CKA, and the step band's period at that VCTRL. Returns a dict of band, vctrl,
# period and step_period.
proc gate::find_point {} {
    variable target
    variable probe_bands
    variable last_band
    set want [expr {1.0 / $target}]
    set vl [level vl]
    set vm [level vm]
    set vh [level vh]

    # Probe three bands at VM
    progress "point: bands [join $probe_bands {, }] at VM [format %.3f $vm] V"
    set plan [lmap b $probe_bands {list $b $vm [expr {6e-9 + 0.75e-9 * $b}] [expr {0.7e-9 + 0.1e-9 * $b}]}]
    set periods [plateau_run gate_probe $plan taps]
    progress "point: [join [lmap b $probe_bands p $periods {format {band %d %.1f MHz} $b [expr {1e-6 / $p}]}] {, }]"
    if {$want < [lindex $periods 0] || $want > [lindex $periods end]} {
        error "the ring does not reach [expr {$target / 1e6}] MHz at VM between bands [lindex $probe_bands 0]\
            and [lindex $probe_bands end]"
    }
    set fit [fit::quadratic $probe_bands $periods]
    set estimate [crossing $fit [lindex $probe_bands 0] [lindex $probe_bands end] $want]
    set low [expr {min($last_band - 1, int(floor($estimate)))}]
    set candidates [list $low [expr {$low + 1}]]

    # Measure both neighbours at VL, VM and VH
    lassign $fit c0 c1 c2
    set plan {}
    foreach b $candidates {
        set per [expr {$c0 + $c1 * $b + $c2 * $b * $b}]
        foreach v [list $vl $vm $vh] { lappend plan [list $b $v [expr {8.5 * $per}] [expr {0.8 * $per}]] }
    }
    progress "point: 1 GHz at VM near band [format %.2f $estimate]; bands [join $candidates { and }] at VL, VM and VH"
    set periods [plateau_run gate_bands $plan taps]

    # Keep the band whose 1 GHz point lies nearest VM
    set best ""
    foreach b $candidates {
        set three [lrange $periods 0 2]
        set periods [lrange $periods 3 end]
        progress [format "point: band %d runs %.1f, %.1f and %.1f MHz at VL, VM and VH" $b {*}[lmap p $three {expr {1e-6 / $p}}]]
        if {!([lindex $three 0] < [lindex $three 1] && [lindex $three 1] < [lindex $three 2])} {
            error "band $b: the period does not grow with VCTRL from VL to VH"
        }
        set v [crossing [fit::quadratic [list $vl $vm $vh] $three] $vl $vh $want]
        if {$v eq ""} { continue }
        if {$best eq "" || abs($v - $vm) < abs([lindex $best 1] - $vm)} { set best [list $b $v] }
    }
    if {$best eq ""} { error "neither band [join $candidates { nor }] holds [expr {$target / 1e6}] MHz between VL and VH" }

    # Measure the point and the step band with the real loads, since the gate events and band steps are
    # planned on their periods
    lassign $best band vctrl
    set step_band [step_band $band]
    set plan [list [list $band $vctrl 14e-9 $want] [list $step_band $vctrl 14e-9 [expr {1.1 * $want}]]]
    lassign [plateau_run gate_point $plan] per step_per
    progress [format "point: band %d holds 1 GHz at VCTRL %.4f V, where it runs %.2f MHz with div2 and outdrv,\
        and band %d %.2f MHz" $band $vctrl [expr {1e-6 / $per}] $step_band [expr {1e-6 / $step_per}]]
    return [dict create band $band vctrl $vctrl period $per step_period $step_per]
}

# ---- pin runs: gate events, band steps, supply ramps -------------------------------------------------

# Measure the pin before quiet_end in ngspice: its peak, and its worst excess over the larger of half the
# supply and low_share of VDD, so that a pulse is seen at any point of a ramp
proc gate::quiet_lines {quiet_end} {
    variable low_share
    set least [expr {$low_share * [vdd]}]
    set d "let quiet = time le $quiet_end\nlet half_supply = 0.5 * v(vdd)\n"
    append d "let threshold = $least + (half_supply - $least) * (half_supply gt $least)\n"
    append d "let pin_peak = vecmax(v(clkout) * quiet)\n"
    append d "let pin_excess = vecmax((v(clkout) - threshold) * quiet - 10 * (1 - quiet))\n"
    append d "echo \"RESULT pin_peak \$&pin_peak\"\necho \"RESULT pin_excess \$&pin_excess\"\n"
    return $d
}

# Write a pin run's control block: the quiet start, and a table of the window from window_start, cut out
# in ngspice so that a long ramp never writes its whole run
proc gate::pin_control {name stop quiet_end window_start vectors} {
    variable step
    set path [file join [spice::dir] $name.txt]
    set names [lmap v $vectors {string map {( _ ) {}} $v}]
    set d ".control\nsave [join $vectors] v(vdd)\ntran $step $stop 0 $step\n[quiet_lines $quiet_end]"
    append d "let inside = time ge $window_start\nlet count = length(time)\n"
    append d "let first = count - floor(mean(inside) * count + 0.5)\nset run_plot = \$curplot\nsetplot new\n"
    append d "let time = {\$run_plot}.time\[{\$run_plot}.first,{\$run_plot}.count - 1\]\n"
    foreach v $vectors n $names {
        append d "let $n = {\$run_plot}.$v\[{\$run_plot}.first,{\$run_plot}.count - 1\]\n"
    }
    append d "setscale time\nset wr_singlescale\nset wr_vecnames\nwrdata $path [join $names]\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return [list $d $path $names]
}

# Run the pin from a supply ramp: clear, OUT_EN at the given times, the band code's schedule after ramp
proc gate::pin_run {name title ramp band vctrl enable schedule stop {bit ""}} {
    variable release_after
    set release [expr {$ramp + $release_after}]
    set d [head $title $ramp]
    append d [band_code $ramp [concat [list [list 0 $band]] $schedule]]
    append d "Vvctrl vctrl 0 PWL(0 0 $ramp $vctrl)\n"
    append d [logic rstb $ramp 0 [list $release]][logic out_en $ramp 0 $enable][logic div_rstb $ramp 1 {}]
    append d [core load 0]
    set vectors [list v(clkout) v(out_en) v(cka)]
    if {$bit ne ""} { lappend vectors v(band$bit) }
    lassign [pin_control $name $stop [lindex $enable 0] [expr {$release - 5e-9}] $vectors] control path names
    progress [format "%s: %.3g us to %.3g us" $name [expr {$ramp * 1e6}] [expr {$stop * 1e6}]]
    set started [spice::cpu_seconds]
    set log [spice::run $name "$d$control"]
    set cpu [expr {[spice::cpu_seconds] - $started}]
    set wave [measure::read_wrdata $path $names $stop]
    return [dict create wave $wave peak [spice::result $log pin_peak] excess [spice::result $log pin_excess] \
        release $release cpu $cpu]
}

# Check the quiet start of a run and give its pin edges
# The pin must stay below half the supply, and below low_share of VDD, through the ramp, the clear and its
# release until OUT_EN opens. A crossing in ngspice's measure counts as one pulse more.
proc gate::quiet_start {what wave peak excess open} {
    set pin [pin_edges [dict get $wave time] [dict get $wave v_clkout] [vdd]]
    set stray [pulses_before $pin $open]
    if {$excess >= 0} { incr stray }
    progress [format "%s: pin peak %.3f V (%.3f V under the threshold) and %d pulses before OUT_EN opens" $what $peak \
        [expr {-$excess}] $stray]
    return [list $pin $stray]
}

# Plan case 2's band steps from hold: a held step to measure the step band, then steps that land
# 1/band_toggles of a period later in the ring's cycle each time
# Each gap is counted in periods of the band that runs during it, because the step band runs 7 to 12% off
# the point's period. Gaps counted on the point's period alone put the steps in four clusters at ss_cold.
proc gate::band_schedule {hold band per step_per} {
    variable band_toggles
    variable band_periods
    set step_band [step_band $band]
    set t [expr {$hold + 8 * $per}]
    set schedule [list [list $hold $step_band] [list $t $band]]
    for {set j 0} {$j < $band_toggles} {incr j} {
        set running [expr {$j % 2 ? $step_per : $per}]
        set t [expr {$t + ($band_periods + 1.0 / $band_toggles) * $running}]
        lappend schedule [list $t [expr {$j % 2 ? $band : $step_band}]]
    }
    return $schedule
}

# Cases 1 to 3 in one run: a 100 ns ramp, 20 openings and 20 closings, then band steps with the pin open
proc gate::main_run {band vctrl per step_per} {
    variable target
    variable main_ramp
    variable release_after
    variable settle
    variable events
    variable event_periods
    variable band_toggles
    variable frequency_tolerance
    variable phase_gap_limit
    variable band_gap_limit
    set vdd [vdd]
    set first [expr {$main_ramp + $release_after + $settle}]

    # Plan the gate events, 1/events of a period later in the cycle each time
    set enable {}
    for {set k 0} {$k < $events} {incr k} { lappend enable [expr {$first + $k * ($event_periods + 1.0 / $events) * $per}] }
    set reopen [expr {[lindex $enable end] + $event_periods * $per}]
    lappend enable $reopen

    # Plan the band steps
    set step_band [step_band $band]
    set bit [expr {min($band, $step_band)}]
    set hold [expr {$reopen + 4 * $per}]
    set schedule [band_schedule $hold $band $per $step_per]
    set stop [expr {[lindex $schedule end 0] + 5 * $per}]
    set run [pin_run gate_main "ramp, gate events and band steps" $main_ramp $band $vctrl $enable $schedule $stop $bit]
    set wave [dict get $run wave]
    set time [dict get $wave time]

    # Check the ring's frequency before the first opening
    set rises [measure::times [measure::edges $time [dict get $wave v_cka] $vdd] rise]
    set ring [period_between $rises [expr {[dict get $run release] + 10e-9}] $first "main run before the gate opens"]
    set far [period_between $rises [expr {$hold + 2 * $per}] [expr {$hold + 8 * $per}] "main run in band $step_band"]
    if {abs($ring * $target - 1.0) > $frequency_tolerance} {
        error [format "main run: the ring runs at %.1f MHz, not within %.0f%% of %.0f MHz" [expr {1e-6 / $ring}] \
            [expr {100 * $frequency_tolerance}] [expr {$target / 1e6}]]
    }

    # Case 3: nothing at the pin through the ramp and the clear
    set what [format "ramp %.3g ns" [expr {$main_ramp * 1e9}]]
    lassign [quiet_start $what $wave [dict get $run peak] [dict get $run excess] $first] pin stray

    # Case 1: the gate's phases and the pin while it opens and closes
    set gate [measure::edges $time [dict get $wave v_out_en] $vdd]
    set opens [measure::times $gate rise]
    set closes [measure::times $gate fall]
    if {[llength $opens] != $events / 2 + 1 || [llength $closes] != $events / 2} {
        error "main run: OUT_EN rose [llength $opens] and fell [llength $closes] times"
    }
    set open_gap [widest_gap [phases [lrange $opens 0 end-1] $rises $ring]]
    set close_gap [widest_gap [phases $closes $rises $ring]]
    if {$open_gap > $phase_gap_limit || $close_gap > $phase_gap_limit} {
        error [format "main run: the openings leave %.3f and the closings %.3f of the period untried" $open_gap $close_gap]
    }
    set events_pin [pin_between $pin 0 $hold]
    set gate_pct [narrowest $events_pin $ring]
    set ramp_pct [expr {$stray ? 0.0 : [narrowest [pin_between $pin 0 [lindex $enable 2]] $ring]}]
    progress [format "case 1, gate: %d openings and %d closings, widest untried phase %.3f and %.3f of %.1f ps;\
        narrowest pulse %.2f%%, %d runts" [expr {[llength $opens] - 1}] [llength $closes] $open_gap $close_gap \
        [expr {$ring * 1e12}] $gate_pct [llength [dict get $events_pin runts]]]

    # Case 2: the band code stepping with the pin open, against the faster band's period
    # Against it a pulse cut short by a step reads under 50%, and the slower band's whole pulses read over.
    set code [measure::edges $time [dict get $wave v_band$bit] $vdd]
    set steps [lrange [lmap e $code {lindex $e 0}] 2 end]
    if {[llength $steps] != $band_toggles} { error "main run: the band code stepped [llength $steps] times, not $band_toggles" }
    set step_gap [widest_gap [phases $steps $rises $ring]]
    if {$step_gap > $band_gap_limit} { error [format "main run: the band steps leave %.3f of the period untried" $step_gap] }
    set steps_pin [pin_between $pin [lindex [dict get $events_pin edges] end 0] $stop]
    set band_pct [narrowest $steps_pin [expr {min($ring, $far)}]]
    set slow_pct [narrowest $steps_pin [expr {max($ring, $far)}]]
    progress [format "case 2, band steps: band %d to %d and back %d times, widest untried phase %.3f;\
        band %d runs %.1f MHz; narrowest pulse %.2f%% of the faster band's period (%.2f%% of the slower's), %d runts" \
        $band $step_band [expr {$band_toggles / 2}] $step_gap $step_band [expr {1e-6 / $far}] $band_pct $slow_pct \
        [llength [dict get $steps_pin runts]]]
    progress [format "case 3, ramp %.0f ns: %d pulses before OUT_EN opens; %.2f%% (%.1f CPU s for cases 1 to 3)" \
        [expr {$main_ramp * 1e9}] $stray $ramp_pct [dict get $run cpu]]
    return [dict create f_mhz [expr {1e-6 / $ring}] gate $gate_pct band $band_pct ramp $ramp_pct stray $stray \
        cpu [dict get $run cpu]]
}

# Case 3 alone: a ramp of the given length, the clear, one opening and ramp_periods of pin
proc gate::ramp_run {band vctrl per ramp} {
    variable release_after
    variable settle
    variable ramp_periods
    set open [expr {$ramp + $release_after + $settle}]
    set stop [expr {$open + $ramp_periods * $per}]
    set name [format "gate_ramp_%.0fns" [expr {$ramp * 1e9}]]
    set run [pin_run $name "ramp of [format %.3g [expr {$ramp * 1e6}]] us" $ramp $band $vctrl [list $open] {} $stop]
    set wave [dict get $run wave]
    set rises [measure::times [measure::edges [dict get $wave time] [dict get $wave v_cka] [vdd]] rise]
    set ring [period_between $rises [expr {[dict get $run release] + 10e-9}] $open "$name before the gate opens"]
    lassign [quiet_start $name $wave [dict get $run peak] [dict get $run excess] $open] pin stray
    set after [pin_between $pin $open $stop]
    set count [llength [measure::times [dict get $after edges] rise]]
    if {$count < $ramp_periods / 2} { error "$name: the pin gave $count pulses after OUT_EN opened" }
    set pct [expr {$stray ? 0.0 : [narrowest $after $ring]}]
    progress [format "%s: %d pulses before OUT_EN opens, %d after; narrowest %.2f%% (%.1f CPU s)" $name $stray $count \
        $pct [dict get $run cpu]]
    return [dict create pct $pct stray $stray cpu [dict get $run cpu]]
}

# ---- reference loss with the logic acting ------------------------------------------------------------

# Write the loss run's deck: the ring, the dividers and outdrv with the logic driving them
# The logic counts cycles of REF, and its way to LOCKED (BIAS's 100 cycles, two 64-cycle counts in SEARCH
# and two in RELOCK) would take 8 us at 50 MHz. It takes them on a fast REF with FB as its inverse, since none
# of those waits reaches the pin: BIAS at bias_ref and the rest at fast_ref, which still leaves outdrv's
# corrector its settling time in the final band before the pin opens. While REF is stopped FB comes from divc,
# which has counted the ring since the logic released it at PRESET.
proc gate::loss_deck {vvp band vctrl} {
    variable band_start
    variable bias_ref
    variable fast_ref
    variable drive_ohms
    variable loss_ndiv
    variable loss_icp
    variable step
    set vdd [vdd]
    set half [expr {0.5 * $vdd}]
    set d [head "reference loss with the logic acting" 1e-9]
    append d "Vvctrl vctrl 0 PWL(0 0 1e-9 $vctrl)\n"

    # REF from one oscillator, gated, and its inverse as FB until FB is handed to divc
    append d "Vrate rate 0 0\nVref_run ref_run 0 0\nVfb_select fb_select 0 0\nVrst rst_n 0 0\n"
    append d ".model reference d_osc(cntl_array=\[0 1\] freq_array=\[$fast_ref $bias_ref\] duty_cycle=0.5\n"
    append d "+ init_phase=90 rise_delay=1p fall_delay=1p)\nAclock rate d_clock reference\n"
    append d "Ain \[ref_run fb_select rst_n fb\] \[d_ref_run d_fb_select d_rst_n d_fb_divided\] to_logic\n"
    append d ".model to_logic adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)\n"
    append d "Aref_gate \[d_clock d_ref_run\] d_ref both\nAfb_divided \[d_fb_divided d_fb_select\] d_fb_a both\n"
    append d "Aclock_invert d_clock d_clock_b invert\nAselect_invert d_fb_select d_copy_on invert\n"
    append d "Afb_copy \[d_clock_b d_copy_on\] d_fb_b both\nAfb_pick \[d_fb_a d_fb_b\] d_fb either\nAhi d_hi low\nAlo d_lo low\n"
    append d ".model both d_and(rise_delay=1p fall_delay=1p)\n.model either d_or(rise_delay=1p fall_delay=1p)\n"
    append d ".model invert d_inverter(rise_delay=1p fall_delay=1p)\n.model low d_pulldown(load=0)\n"

    # Control logic in its host, with the band, the code and N forced
    # d_cosim's output delay is the deck's largest step, so that no output falls inside a step (model notes).
    set outputs [concat [model::bits band 4] [model::bits icp 4] cp_en vforce vsel1 vsel0 [model::bits nsel 2] \
        div_rstb pd locked done out_en search_fail cal_fail [model::bits state 3] out_rstb]
    append d "Alogic \[d_ref d_rst_n d_fb d_hi d_lo\] \[[join [lmap n $outputs {string cat d_$n}]]\] logic\n"
    set args [list $vvp +ndiv=$loss_ndiv +start_band=$band +force_band=$band +force_icp=$loss_icp +hold=1000000]
    append d ".model logic d_cosim simulation=\"ivlng\" delay=$step\n"
    append d "+ sim_args=\[[join [lmap a $args {format {"%s"} $a}]]\]\n"
    append d ".model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$model::logic_edge\n"
    append d "+ t_fall=$model::logic_edge)\n"
    append d "Awatch \[d_locked d_state1 d_cp_en\] \[locked presetting pumping\] to_analog\n"

    # The logic's outputs to the cells through a gate's output resistance
    set driven [concat [model::bits nsel 2] div_rstb out_en]
    append d "Adrive \[[join [lmap n [concat $driven out_rstb] {string cat d_$n}]]\]"
    append d " \[[join [lmap n [concat $driven rstb] {string cat ${n}_logic}]]\] to_analog\n"
    foreach n [concat $driven rstb] { append d "R$n ${n}_logic $n $drive_ohms\n" }
    append d "Aband \[[join [lmap n [model::bits band 4] {string cat d_$n}]]\] \[[join [model::bits count 4]]\] to_analog\n"
    set sum [join [lmap k {4 3 2 1 0} {format "%d * V(count%d)" [expr {1 << $k}] $k}] " + "]
    append d "Bunits units 0 V = ($sum) / $vdd\n"

    # Let the band code through once the ring runs in band 0, as every bench starts the ring
    # From a 1 ns ramp the extracted ring at ss stays at its balance point in band 8, the logic's reset band.
    append d "Vband_on band_on 0 PWL(0 0 $band_start 0 [expr {$band_start + 0.1e-9}] 1)\n"
    for {set k 18} {$k >= 0} {incr k -1} {
        append d "Bband$k band${k}_logic 0 V = V(band_on) * $half * (1 + tanh((V(units) - [expr {$k + 0.5}]) / 0.05))\n"
        append d "Rband$k band${k}_logic band$k $drive_ohms\n"
    }
    append d [core load 1]
    return $d
}

# Release the logic's reset once CKA has risen twice, speed REF up for BIAS and slow it at PRESET, let the pin
# open in LOCKED, stop REF with FB handed to divc, bring REF back return_wait after the flag (or after
# loss_periods without one), and stop once the logic has closed the pin
# REF takes a new rate at its next edge, which stays within half a period of fast_ref. The transient ends at
# loss_stop, so that a pause that never comes costs minutes and fails on the count of pauses.
proc gate::loss_control {name} {
    variable loss_stop
    variable band_start
    variable release_wait
    variable open_wait
    variable loss_periods
    variable slow_ref
    variable return_wait
    variable close_wait
    variable step
    set vdd [vdd]
    set half [expr {0.5 * $vdd}]
    set vectors {v(clkout) v(out_en) v(cka) v(fb)}
    set watched [concat locked out_en cp_en [model::bits state 3] [model::bits band 4]]
    set d ".tran $step $loss_stop 0 $step\n.control\nset xtrtol=7\n"
    append d "save [join $vectors] v(vdd) v(locked) v(presetting) v(pumping)\n"
    append d "stop when v(cka) > $half\nrun\ndelete all\nstop when v(cka) < $half\nresume\ndelete all\n"
    append d "stop when v(cka) > $half\nresume\nlet running = time\[length(time) - 1\]\ndelete all\n"
    append d "let released = running + [expr {$band_start + $release_wait}]\nstop when time > \$&released\nresume\n"
    append d "alter vrst dc = $vdd\nalter vref_run dc = $vdd\nalter vrate dc = 1\ndelete all\n"
    append d "stop when v(presetting) > $half\nresume\nlet preset = time\[length(time) - 1\]\nalter vrate dc = 0\ndelete all\n"
    append d "stop when v(locked) > $half\nresume\nlet locked_at = time\[length(time) - 1\]\ndelete all\n"
    append d "let stopped = locked_at + $open_wait\nstop when time > \$&stopped\nresume\n"
    append d "alter vref_run dc = 0\nalter vfb_select dc = $vdd\ndelete all\n"
    append d "let give_up = stopped + [expr {$loss_periods / $slow_ref}]\n"
    append d "stop when v(pumping) < $half\nstop when time > \$&give_up\nresume\nlet flagged = time\[length(time) - 1\]\n"
    append d "delete all\nlet back = flagged + $return_wait\nstop when time > \$&back\nresume\n"
    append d "alter vfb_select dc = 0\nalter vref_run dc = $vdd\ndelete all\n"
    append d "stop when v(out_en) < $half\nresume\nlet closed = time\[length(time) - 1\]\ndelete all\n"
    append d "let finish = closed + $close_wait\nstop when time > \$&finish\nresume\n"
    foreach n {running released preset locked_at stopped flagged back closed finish} {
        append d "echo \"RESULT $n \$&$n\"\n"
    }
    append d "meas tran opened when v(out_en) = $half rise = 1\n[quiet_lines opened]"
    append d "eprint [join [lmap n $watched {string cat d_$n}]] > [file join [spice::dir] $name.events]\n"
    append d "set wr_singlescale\nset wr_vecnames\nwrdata [file join [spice::dir] $name.txt] [join $vectors]\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return [list $d $vectors]
}

# Case 4: the logic in LOCKED, REF stopped, the flag, HOLDOVER and the close
# The logic must open the pin at least settle after outdrv's clear is released, as the real sequence does
# after microseconds, since the duty corrector starts from its hold at the release.
proc gate::loss_run {band vctrl} {
    variable reset_band
    variable settle
    variable return_wait
    set vdd [vdd]
    set name gate_loss
    set vvp [model::compile]
    lassign [loss_control $name] control vectors
    progress [format "case 4: the logic from reset to LOCKED in band %d, then REF stopped until %.0f ns after the flag" \
        $band [expr {$return_wait * 1e9}]]
    set result [loop_tr::run_pausing $name "[loss_deck $vvp $band $vctrl]$control" 11 1]
    set log [dict get $result log]
    foreach n {running released preset locked_at stopped flagged back closed finish} { set at($n) [spice::result $log $n] }
    set wave [measure::read_wrdata [file join [spice::dir] $name.txt] $vectors [expr {$at(finish) * (1.0 - 1e-5)}]]
    set time [dict get $wave time]
    set events [model::read_events [file join [spice::dir] $name.events]]

    # Check what the logic did: the flag while REF was stopped, HOLDOVER with OUT_EN kept, then RELOCK, and the
    # band from reset until PRESET and the forced one after
    set flag {}
    foreach t [model::entries [dict get $events d_cp_en] 0] { if {$t > $at(stopped) && $t < $at(back)} { lappend flag $t } }
    if {![llength $flag]} { error "$name: CP_EN did not fall while REF was stopped, so the logic never flagged the loss" }
    set states [model::bus_history $events [model::bits d_state 3]]
    set holdover [lmap t [model::entries $states 8] {expr {$t > $at(back) ? $t : [continue]}}]
    set relock [lmap t [model::entries $states 5] {expr {$t > $at(back) ? $t : [continue]}}]
    if {![llength $holdover] || ![llength $relock]} {
        error "$name: the logic did not pass HOLDOVER and RELOCK after REF returned"
    }
    set shut [lmap t [model::entries [dict get $events d_out_en] 0] {expr {$t > $at(locked_at) ? $t : [continue]}}]
    if {![llength $shut] || [lindex $shut 0] < [lindex $holdover 0]} { error "$name: OUT_EN fell before HOLDOVER" }

    # The host's outputs read 0 until its first evaluation, one output delay after time 0. The band moves
    # from the reset band to the forced one once, at PRESET, which the host reports a cycle late.
    set bands {}
    foreach change [model::bus_history $events [model::bits d_band 4]] { if {[lindex $change 0] > 0} { lappend bands $change } }
    set values [lmap change $bands {lindex $change 1}]
    set want [expr {$band == $reset_band ? [list $band] : [list $reset_band $band]}]
    if {$values ne $want} { error "$name: the band went [join $values {, }], not [join $want { to }]" }
    if {[llength $bands] == 2 && ([lindex $bands 1 0] < $at(released) || [lindex $bands 1 0] > $at(preset))} {
        error "$name: the band changed at [lindex $bands 1 0] s, outside PRESET"
    }
    set fb [measure::times [measure::edges $time [dict get $wave v(fb)] $vdd] rise]
    set fb_edges [llength [lmap t $fb {expr {$t > $at(stopped) && $t <= [lindex $flag 0] ? $t : [continue]}}]]

    # Check the pin: quiet until the logic opens it, whole pulses through the loss, stopped after the close
    set opened [measure::times [measure::edges $time [dict get $wave v(out_en)] $vdd] rise]
    if {![llength $opened]} { error "$name: OUT_EN never rose at the pin" }
    set open [lindex $opened 0]
    set pin [pin_edges $time [dict get $wave v(clkout)] $vdd]
    set stray [pulses_before $pin $open]
    set excess [spice::result $log pin_excess]
    if {$excess >= 0} { incr stray }
    set rises [measure::times [measure::edges $time [dict get $wave v(cka)] $vdd] rise]
    set ring [period_between $rises [expr {$at(locked_at) - 20e-9}] $at(locked_at) "$name before LOCKED"]
    set after [pin_between $pin $open [lindex $time end]]
    set last [lindex [dict get $after edges] end]
    if {[lindex $last 1] ne "fall" || [lindex $last 0] < $at(closed)} { error "$name: the pin did not stop after OUT_EN fell" }
    if {$at(locked_at) - $at(released) < $settle} {
        error [format "%s: LOCKED came %.1f ns after the clear's release, under the corrector's %.0f ns" $name \
            [expr {($at(locked_at) - $at(released)) * 1e9}] [expr {$settle * 1e9}]]
    }
    set opening [narrowest [pin_between $pin $open $at(stopped)] $ring]
    set pct [expr {$stray ? 0.0 : [narrowest $after $ring]}]
    progress [format "case 4: ring running at %.1f ns, reset released at %.1f ns, PRESET at %.1f ns, LOCKED at %.1f ns" \
        [expr {$at(running) * 1e9}] [expr {$at(released) * 1e9}] [expr {$at(preset) * 1e9}] [expr {$at(locked_at) * 1e9}]]
    progress [format "case 4: REF stopped at %.1f ns, CP_EN low %.1f ns later (%d FB edges); HOLDOVER %.1f ns and RELOCK\
        %.1f ns after REF returned, OUT_EN low at the pin %.1f ns after" [expr {$at(stopped) * 1e9}] \
        [expr {([lindex $flag 0] - $at(stopped)) * 1e9}] $fb_edges [expr {([lindex $holdover 0] - $at(back)) * 1e9}] \
        [expr {([lindex $relock 0] - $at(back)) * 1e9}] [expr {($at(closed) - $at(back)) * 1e9}]]
    progress [format "case 4: pin peak %.3f V (%.3f V under the threshold) before OUT_EN opens" \
        [spice::result $log pin_peak] [expr {-$excess}]]
    progress [format "case 4: %d pulses before OUT_EN opens, %d runts; narrowest pulse %.2f%% of %.1f ps from the\
        opening to REF's stop, %.2f%% from the opening to the close (%.1f CPU s)" $stray [llength [dict get $after runts]] \
        $opening [expr {$ring * 1e12}] $pct [dict get $result cpu_s]]
    return [dict create pct $pct stray $stray cpu [dict get $result cpu_s]]
}

# ---- the bench ---------------------------------------------------------------------------------------

proc gate::main {} {
    set started [spice::cpu_seconds]
    progress "gate at corner [spice::corner]: the 1 GHz point, the pin run, the reference loss"
    set point [find_point]
    dict with point {}
    set point_cpu [expr {[spice::cpu_seconds] - $started}]
    set pins [main_run $band $vctrl $period $step_period]
    set loss [loss_run $band $vctrl]
    set worst [measure::worst [list [dict get $pins gate] [dict get $pins band] [dict get $pins ramp] [dict get $loss pct]] min]
    progress [format "CPU s: point %.1f, cases 1 to 3 %.1f, case 4 %.1f" $point_cpu [dict get $pins cpu] [dict get $loss cpu]]
    spice::figure min_pulse_pct $worst
    spice::figure gate_pulse_pct [dict get $pins gate]
    spice::figure band_step_pulse_pct [dict get $pins band]
    spice::figure ramp_pulse_pct [dict get $pins ramp]
    spice::figure ref_loss_pulse_pct [dict get $loss pct]
    spice::figure pulses_before_open [expr {[dict get $pins stray] + [dict get $loss stray]}] %d
    spice::figure f_mhz [dict get $pins f_mhz]
    spice::figure band $band %d
    spice::figure vctrl_v $vctrl
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

# ---- the long ramps (make gate-ramps) ----------------------------------------------------------------

# Set up the long ramps' runs in build/gate_ramps on the extracted ring, as signoff simulates it
proc gate::standalone_setup {corner} {
    spice::standalone $corner [file join [spice::root] build gate_ramps $corner] \
        "The bench's cells, the ring extracted, for the long ramps" \
        {build/extracted/ring.spice build/div2.spice build/divc.spice build/outdrv.spice}
}

proc gate::ramps {lengths} {
    set started [spice::cpu_seconds]
    set listed [join [lmap r $lengths {format "%.3g us" [expr {$r * 1e6}]}] {, }]
    progress "gate ramps at corner [spice::corner] in [spice::dir]: $listed"
    set point [find_point]
    dict with point {}
    set results {}
    foreach ramp $lengths { lappend results $ramp [ramp_run $band $vctrl $period $ramp] }
    progress "ramp (us) | pulses before OUT_EN opens | narrowest pulse after (%) | CPU min"
    foreach {ramp r} $results {
        progress [format "%.3g | %d | %.2f | %.1f" [expr {$ramp * 1e6}] [dict get $r stray] [dict get $r pct] \
            [expr {[dict get $r cpu] / 60.0}]]
    }
    spice::figure ramp_pulse_pct [measure::worst [lmap {ramp r} $results {dict get $r pct}] min]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {
        switch -- [lindex $::argv 0] {
            ramps {
                if {[llength $::argv] < 2} { error "usage: tclsh benches/gate.tcl ramps CORNER \[SECONDS ...\]" }
                gate::standalone_setup [lindex $::argv 1]
                set lengths [lrange $::argv 2 end]
                if {![llength $lengths]} { set lengths $gate::long_ramps }
                foreach r $lengths {
                    if {![measure::finite $r] || $r <= 0} { error "a ramp must be a positive time in seconds, not $r" }
                }
                gate::ramps $lengths
            }
            "" { gate::main }
            default { error "usage: tclsh benches/gate.tcl \[ramps CORNER \[SECONDS ...\]\]" }
        }
    } message]
    if {$code} { puts stderr $message; exit 1 }
}
