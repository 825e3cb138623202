# Ring bench: tuning curves of the banded ring

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

namespace eval ring {
    variable codes 20              ;# BAND codes 0..19, BAND18..BAND0 thermometer
    variable points 7              ;# VCTRL points a band, VL to VH
    variable periods 4             ;# periods averaged at a point
    variable probe_periods 2       ;# periods averaged at the next code

    # A window opens after the first rise that follows a VCTRL step, which ends the one period the step
    # disturbs. A band step disturbs two.
    variable settle 1.1            ;# periods before a point's window after a VCTRL step
    variable code_settle 2         ;# the same after a step of one code
    variable start_settle 3        ;# the same after the band step from band 0
    variable spare 1.25            ;# periods a hold keeps beyond those it needs

    # A band whose points have not settled is run again with each point's lead this many times longer and twice
    # the periods. At ss, -40 C bands 12 to 16 read drifts of either sign near their allowance, which is under
    # 0.08% there, because 4 periods measured at 52 steps a cycle carry about 2 ps of edge error.
    variable settle_growth 4
    variable settle_tries 3

    # Runs are planned for 52 steps a cycle, so that a period predicted up to 4% long still gets the 50
    # that every measurement checks.
    variable steps 52
    variable min_steps 50
    variable drift_share 0.05      ;# of the frequency step to a neighbour
    variable same_band 1.005       ;# period ratio under which a code adds nothing

    # CKA carries div2's clock gates (~7 fF), outdrv's input (~10 fF) and 50 um of wire, CKB and CKC
    # outdrv's input and 30 um of wire
    variable loads {cka 25f ckb 15f ckc 15f}
    variable ramp 1e-9
    variable band_start 5e-9
    variable band_edge 50e-12
    variable vctrl_edge 20e-12
    variable drive 1e3
    variable start_step 12e-12
    variable start_hold 8e-9
    variable start_tries 3

    # Supply pushing and the period's settling after a VCTRL step, at the 1 GHz lock point
    variable push_step 0.02        ;# VDD above and below its value
    variable push_edge 1e-9
    variable push_periods 60       ;# periods a supply level is held
    variable vctrl_step 0.01
    variable step_lead 60          ;# periods before the VCTRL step
    variable step_periods 120      ;# periods after it
    variable step_tail 20          ;# last periods, taken as the settled period
    variable settled_share 0.1     ;# of the period's change, the band that counts as settled
    variable session ""
}

proc ring::progress {text} { puts "ring: $text"; flush stdout }

proc ring::n {x} { return [format %.7g $x] }

proc ring::wave_file {name} { return [file join [spice::dir] $name.txt] }

# ---- measurements ------------------------------------------------------------------------------------

# Measure the last n periods whose rises lie in t0..t1
# Returns a dict: period, first and last rise, and drift, the change of the mean period from the first half
# of those periods to the second over the period. A step of 0 skips the check of steps a cycle.
proc ring::window_period {rises t0 t1 n step} {
    variable min_steps
    set inside [lmap x $rises {expr {$x >= $t0 && $x <= $t1 ? $x : [continue]}}]
    if {[llength $inside] < $n + 1} {
        error [format "%d rising edges between %.3f and %.3f ns, need %d" [llength $inside] \
            [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] [expr {$n + 1}]]
    }
    set used [lrange $inside end-$n end]
    set period [expr {([lindex $used end] - [lindex $used 0]) / $n}]
    if {$step > 0 && $period / $step < $min_steps} {
        error [format "%.1f steps a cycle, fewer than %d" [expr {$period / $step}] $min_steps]
    }
    set half [expr {$n / 2}]
    set middle [lindex $used $half]
    set early [expr {($middle - [lindex $used 0]) / $half}]
    set late [expr {([lindex $used end] - $middle) / ($n - $half)}]
    return [dict create period $period first [lindex $used 0] last [lindex $used end] \
        drift [expr {($late - $early) / $period}]]
}

# Check that every point of a tuning curve has settled
# A point's drift may be at most drift_share of the smaller frequency step to its neighbours, which bounds
# what an unsettled point can do to a segment's slope. curve is a list of dicts (v f drift). Returns
# {reasons used}: why points have not settled, and the largest share of its allowance that a drift used.
proc ring::unsettled {curve} {
    variable drift_share
    set count [llength $curve]
    if {$count < 2} { error "unsettled: a curve needs two points" }
    set reasons {}
    set used 0.0
    for {set i 0} {$i < $count} {incr i} {
        set f [dict get [lindex $curve $i] f]
        set gaps {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count} { lappend gaps [expr {abs(double([dict get [lindex $curve $j] f]) - $f) / $f}] }
        }
        set allowed [expr {$drift_share * [tcl::mathfunc::min {*}$gaps]}]
        set drift [dict get [lindex $curve $i] drift]
        if {$allowed > 0} { set used [expr {max($used, abs($drift) / $allowed)}] }
        if {!(abs($drift) <= $allowed)} {
            lappend reasons [format "VCTRL %.4f V: the period moved %.4f%% within the point, at most %.4f%%" \
                [dict get [lindex $curve $i] v] [expr {100.0 * $drift}] [expr {100.0 * $allowed}]]
        }
    }
    return [list $reasons $used]
}

# Count the bands from the periods of codes 0, 1, ... at one VCTRL
# The first code within same_band of the code below ends the bands, and every code above it must add
# nothing either.
proc ring::band_count {periods} {
    variable same_band
    set count [llength $periods]
    set bands $count
    for {set c 1} {$c < $count} {incr c} {
        set ratio [expr {[lindex $periods $c] / [lindex $periods [expr {$c - 1}]]}]
        if {$ratio < $same_band} {
            if {$bands == $count} { set bands $c }
        } elseif {$bands < $count} {
            error "BAND code $c slows the ring again after code $bands added nothing: bank is not thermometer-ordered"
        }
    }
    return $bands
}

# Take the mean supply power between two times, trapezoidal, in mW
proc ring::power_of {w t0 t1 vdd} {
    set t [dict get $w time]
    set i [dict get $w i(vdd)]
    set q 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set ta [lindex $t [expr {$k - 1}]]
        set tb [lindex $t $k]
        if {$tb <= $t0 || $ta >= $t1} continue
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        set ia [lindex $i [expr {$k - 1}]]
        set ib [lindex $i $k]
        set q [expr {$q + 0.5 * ($ia + $ib) * ($b - $a)}]
    }
    return [expr {-1e3 * $vdd * $q / ($t1 - $t0)}]
}

# Take the segment slopes of a curve {{v f} ...}, MHz/V, at the segments' midpoints
proc ring::slopes {pts} {
    set out {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] va fa
        lassign [lindex $pts $i] vb fb
        lappend out [list [expr {0.5 * ($va + $vb)}] [expr {($fb - $fa) / ($vb - $va)}]]
    }
    return $out
}

# Interpolate the local Kvco at v between segment slopes, held flat beyond the end midpoints
proc ring::kvco_at {pts v} {
    set s [slopes $pts]
    if {$v <= [lindex $s 0 0]} { return [lindex $s 0 1] }
    if {$v >= [lindex $s end 0]} { return [lindex $s end 1] }
    for {set i 1} {$i < [llength $s]} {incr i} {
        lassign [lindex $s [expr {$i - 1}]] va ka
        lassign [lindex $s $i] vb kb
        if {$v <= $vb} { return [expr {$ka + ($kb - $ka) * ($v - $va) / ($vb - $va)}] }
    }
}

# Find the lock point of ftarget: {band v kvco} in the band whose crossing lies nearest VM
proc ring::lock_point {curves bands ftarget vm} {
    set best {}
    for {set b 0} {$b < $bands} {incr b} {
        set pts [dict get $curves $b]
        for {set i 1} {$i < [llength $pts]} {incr i} {
            lassign [lindex $pts [expr {$i - 1}]] va fa
            lassign [lindex $pts $i] vb fb
            if {($fa - $ftarget) * ($fb - $ftarget) <= 0 && $fa != $fb} {
                set v [expr {$va + ($ftarget - $fa) * ($vb - $va) / ($fb - $fa)}]
                if {![llength $best] || abs($v - $vm) < abs([lindex $best 1] - $vm)} {
                    set best [list $b $v [kvco_at $pts $v]]
                }
                break
            }
        }
    }
    if {![llength $best]} { error "no band holds [expr {round($ftarget)}] MHz between VL and VH" }
    return $best
}

# ---- planning ----------------------------------------------------------------------------------------

# Predict a band's periods from the band below and the new code's period at VH
# The step takes the band below scaled by the ratio at VH and the holds take it shifted by the difference.
# On the extracted ring the ratio predicts every point shorter and the shift longer than measured, which
# is the safe side for each; the run checks both anyway. Returns {step periods}.
proc ring::predict {below next_vh} {
    variable steps
    set below_vh [lindex $below end]
    set scaled [lmap t $below {expr {$t * $next_vh / $below_vh}}]
    set shifted [lmap t $below {expr {$t + $next_vh - $below_vh}}]
    return [list [expr {[tcl::mathfunc::min {*}$scaled] / $steps}] $shifted]
}

# Bound the next code's period at VH: this band's slowest period plus the band's span
# The bound holds wherever adjacent bands overlap.
proc ring::next_bound {periods} {
    return [expr {2 * [tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]}]
}

# Lay out a run: VCTRL holds each point, then the next code starts at the last one
# points is a list of {vctrl period} with the period predicted, and next_period is "" for no next code.
# Returns a dict: pwl, windows ({t0 t1} a point), stop, and next_at and next_window for a next code.
proc ring::holds {points next_period {growth 1} {periods ""}} {
    variable settle; variable code_settle; variable start_settle; variable probe_periods
    variable spare; variable band_start; variable vctrl_edge
    if {$periods eq ""} { set periods $ring::periods }
    set pwl {}
    set windows {}
    set from 0.0
    foreach p $points {
        lassign $p v period
        set lead [expr {[llength $pwl] ? $settle * $growth : $start_settle * $growth}]
        set begin [expr {[llength $pwl] ? $from : $band_start}]
        set end [expr {$begin + ($lead + $periods + $spare) * $period}]
        lappend pwl $from $v [expr {$end - $vctrl_edge}] $v
        lappend windows [list [expr {$begin + $lead * $period}] [expr {$end - $vctrl_edge}]]
        set from $end
    }
    set plan [dict create pwl $pwl windows $windows stop $from]
    if {$next_period ne ""} {
        set stop [expr {$from + ($code_settle + $probe_periods + $spare) * $next_period}]
        dict set plan next_at $from
        dict set plan next_window [list [expr {$from + $code_settle * $next_period}] $stop]
        dict set plan stop $stop
    }
    return $plan
}

# ---- decks and the session ---------------------------------------------------------------------------

# Write the supply, VCTRL, the band code's sources and the ring with its tap loads
# Every run starts with the supply ramping from 0 V in band 0, where the unequal tap loads start the ring
# within 4 ns at every corner, and applies its band code at band_start, because from the ramp alone
# band 16 took up to 29 ns (11 periods, ss) to start. Each BAND input comes through 1 kOhm, about a kit
# gate's output resistance.
proc ring::ring_lines {vdd} {
    variable ramp; variable loads; variable drive; variable codes
    set pins {}
    for {set k [expr {$codes - 2}]} {$k >= 0} {incr k -1} { lappend pins b$k }
    set s "VDD vdd 0 PWL(0 0 $ramp $vdd)\nVC vc 0 PWL(0 0 1 0)\n"
    for {set k 0} {$k <= $codes - 2} {incr k} { append s "VB$k bs$k 0 PWL(0 0 1 0)\nRB$k bs$k b$k $drive\n" }
    append s "XR vc [join $pins] cka ckb ckc vdd 0 ring\n"
    foreach {net c} $loads { append s "CL$net $net 0 $c\n" }
    append s ".options method=trap\n.save v(cka) i(vdd)\n"
    return $s
}

# Give the rise times of BAND0, BAND1, ... for code `code` at band_start and code `next` at next_at
# An input that stays low has "".
proc ring::starts {code {next ""} {next_at 0}} {
    variable codes; variable band_start
    set out {}
    for {set k 0} {$k <= $codes - 2} {incr k} {
        if {$k < $code} {
            lappend out $band_start
        } elseif {$next ne "" && $k < $next} {
            lappend out $next_at
        } else {
            lappend out ""
        }
    }
    return $out
}

# Write the commands of one run: band code, VCTRL, the transient and its table
proc ring::run_lines {name starts pwl step stop} {
    variable band_edge
    set vdd [spice::vdd]
    set s ""
    set k 0
    foreach t $starts {
        set p [expr {$t eq "" ? {0 0 1 0} : [list 0 0 [n $t] 0 [n [expr {$t + $band_edge}]] $vdd]}]
        append s "alter @vb$k\[pwl\] = \[ $p \]\n"
        incr k
    }
    append s "alter @vc\[pwl\] = \[ [join [lmap x $pwl {n $x}]] \]\n"
    append s "tran [n $step] [n $stop] 0 [n $step]\nwrdata [wave_file $name] v(cka) i(vdd)\ndestroy all\n"
    return $s
}

# Read a run's table and the rising edges of CKA
proc ring::read_run {name stop} {
    set w [measure::read_wrdata [wave_file $name] {v(cka) i(vdd)} [n $stop]]
    set edges [measure::edges [dict get $w time] [dict get $w v(cka)] [spice::vdd]]
    return [list [measure::times $edges rise] $w]
}

# Open one ngspice session on a deck without a .control block
# Parsing the kit's models takes about a second, so every run of the sweep goes to one session, each sent
# once the one before it has been measured. The session's output goes to NAME.log, its errors to NAME.err.
proc ring::open_session {name deck} {
    variable session
    set d [spice::dir]
    set sp [file join $d $name.sp]
    set f [open $sp w]
    puts $f $deck
    close $f
    set channel [open |[list ngspice -p $sp 2> [file join $d $name.err]] r+]
    fconfigure $channel -buffering line
    set session [dict create name $name channel $channel log [open [file join $d $name.log] w]]
    send "set num_threads=1\nset noaskquit\nset wr_singlescale\nset wr_vecnames"
}

# Send commands to the session and wait until they have run
# Every line printed on the way, and the error output so far, is checked for ngspice's abort and error
# messages. A failure ends the session.
proc ring::send {commands} {
    variable session
    set name [dict get $session name]
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $channel "$commands\necho PEWBAND_DONE"
    set lines {}
    while 1 {
        if {[gets $channel line] < 0} {
            close_session
            error "ngspice session $name ended before its commands had run ($name.log)"
        }
        puts $log $line
        if {[string trim $line] eq "PEWBAND_DONE"} break
        lappend lines $line
    }
    flush $log
    set f [open [file join [spice::dir] $name.err]]
    set err [read $f]
    close $f
    if {[catch {spice::check_messages [join $lines \n] $name.log} reason] ||
        [catch {spice::check_messages $err $name.err} reason]} {
        close_session
        error "ngspice failed in session $name: $reason"
    }
}

# End the session, checked unless it is being ended after an error
proc ring::close_session {{checked 0}} {
    variable session
    if {$session eq ""} return
    set name [dict get $session name]
    set channel [dict get $session channel]
    set log [dict get $session log]
    set session ""
    catch {puts $channel quit}
    catch {close $channel write}
    set rest ""
    catch {set rest [read $channel]}
    puts -nonewline $log $rest
    close $log
    set failed [catch {close $channel} message]
    if {!$checked} return
    if {$failed} { error "ngspice session $name ended with an error: $message" }
    set f [open [file join [spice::dir] $name.err]]
    set err [read $f]
    close $f
    if {[catch {spice::check_messages $rest $name.log} reason] ||
        [catch {spice::check_messages $err $name.err} reason]} {
        error "ngspice failed in session $name: $reason"
    }
}

# Run one transient in the session: the rising edges of CKA and the table
proc ring::transient {name starts pwl step stop} {
    send [run_lines $name $starts $pwl $step $stop]
    return [read_run $name $stop]
}

# Take the bias from build/ when the configuration lists the ring alone, as the drawn ring's own does
proc ring::bias_lines {} {
    set f [open [spice::need SIGNOFF_NETLIST]]
    set text [read $f]
    close $f
    if {[regexp -nocase -line {^\s*\.subckt\s+bias\s} $text]} { return "" }
    return ".include [spice::project_file build/bias.spice]\n"
}

# Read VL, VM and VH of the bias ladder, PD = 0
proc ring::bias_op {vdd} {
    set deck "* ring bench: the bias ladder's thresholds, PD = 0
[spice::preamble][bias_lines]
VDD vdd 0 $vdd
VPD pd 0 0
XB pd iref vl vm vh vta vtb vdd 0 bias
.control
set num_threads=1
op
echo \"RESULT vl \$&v(vl)\"
echo \"RESULT vm \$&v(vm)\"
echo \"RESULT vh \$&v(vh)\"
echo PEWBAND_DONE
.endc
.end
"
    set log [spice::run ring_bias $deck]
    return [dict create vl [spice::result $log vl] vm [spice::result $log vm] vh [spice::result $log vh]]
}

# ---- runs --------------------------------------------------------------------------------------------

# Estimate band 0's periods at 0 V and at VH, to plan band 0's run
# The estimate only sizes that run, which checks its own steps a cycle. Holds too short for a slow ring are
# doubled and the run repeated.
proc ring::start {vh} {
    variable start_step; variable start_hold; variable start_tries; variable probe_periods; variable band_start
    variable vctrl_edge
    set hold $start_hold
    for {set try 1} {$try <= $start_tries} {incr try} {
        set switch [expr {$band_start + $hold}]
        set stop [expr {$switch + $hold}]
        set pwl [list 0 0 [expr {$switch - $vctrl_edge}] 0 $switch $vh]
        lassign [transient start [starts 0] $pwl $start_step $stop] rises
        if {![catch {
            set rail [window_period $rises [expr {$switch - 0.6 * $hold}] $switch $probe_periods 0]
            set slow [window_period $rises [expr {$stop - 0.6 * $hold}] $stop $probe_periods 0]
        } message]} {
            return [list [dict get $rail period] [dict get $slow period]]
        }
        progress "start run with holds of [format %.0f [expr {$hold * 1e9}]] ns: $message"
        set hold [expr {2 * $hold}]
    }
    error "start run: band 0 not measurable after $start_tries tries: $message"
}

# Run one band through its points, and the next code at VH after them
# points is a list of {vctrl period} with the period predicted, and next_period the next code's predicted
# period or "". Returns {curve next}: the curve as dicts (v f drift power), next the next code's period or "".
proc ring::band_run {band points step next_period {growth 1}} {
    variable periods; variable probe_periods
    set vdd [spice::vdd]
    set count [expr {$growth > 1 ? 2 * $periods : $periods}]
    set plan [holds $points $next_period $growth $count]
    set name sweep_$band
    if {$next_period eq ""} {
        set inputs [starts $band]
    } else {
        set inputs [starts $band [expr {$band + 1}] [dict get $plan next_at]]
    }
    lassign [transient $name $inputs [dict get $plan pwl] $step [dict get $plan stop]] rises w
    set curve {}
    foreach p $points window [dict get $plan windows] {
        lassign $window t0 t1
        if {[catch {window_period $rises $t0 $t1 $count $step} m]} {
            error "$name, VCTRL [format %.4f [lindex $p 0]] V: $m"
        }
        lappend curve [dict create v [lindex $p 0] f [expr {1e-6 / [dict get $m period]}] drift [dict get $m drift] \
            power [power_of $w [dict get $m first] [dict get $m last] $vdd]]
    }
    if {$next_period eq ""} { return [list $curve ""] }
    lassign [dict get $plan next_window] t0 t1
    if {[catch {window_period $rises $t0 $t1 $probe_periods $step} m]} {
        error "$name, code [expr {$band + 1}] at VH: $m"
    }
    return [list $curve [dict get $m period]]
}

# Measure the supply pushing at one lock point: VDD held, raised and lowered by push_step
# Each level is held push_periods periods and must have settled by the sweep's rule, against the frequency
# step between the raised and lowered levels; otherwise the holds are made longer. Returns MHz/V.
proc ring::push {band v period} {
    variable push_step; variable push_edge; variable push_periods; variable start_settle; variable band_start
    variable periods; variable steps; variable drift_share; variable settle_growth; variable settle_tries; variable ramp
    set vdd [spice::vdd]
    set step [expr {$period / $steps}]
    set hold [expr {$push_periods * $period}]
    for {set try 1} {1} {incr try} {
        set ta [expr {$band_start + $start_settle * $period + $hold}]
        set tb [expr {$ta + $push_edge + $hold}]
        set tc [expr {$tb + $push_edge + $hold}]
        set up [expr {$vdd + $push_step}]
        set down [expr {$vdd - $push_step}]
        send "alter @vdd\[pwl\] = \[ 0 0 [n $ramp] [n $vdd] [n $ta] [n $vdd] [n [expr {$ta + $push_edge}]] [n $up]\
            [n $tb] [n $up] [n [expr {$tb + $push_edge}]] [n $down] [n $tc] [n $down] \]"
        lassign [transient push [starts $band] [list 0 $v 1 $v] $step $tc] rises
        set levels {}
        foreach t1 [list $ta $tb $tc] {
            set t0 [expr {$t1 - 0.5 * $hold}]
            if {[catch {window_period $rises $t0 $t1 [expr {2 * $periods}] $step} m]} { error "push run: $m" }
            lappend levels $m
        }
        set f [lmap m $levels {expr {1e-6 / [dict get $m period]}}]
        set allowed [expr {$drift_share * abs([lindex $f 1] - [lindex $f 2]) / [lindex $f 0]}]
        set worst [tcl::mathfunc::max {*}[lmap m $levels {expr {abs([dict get $m drift])}}]]
        if {$worst <= $allowed} break
        if {$try >= $settle_tries} {
            error [format "push run: the period moved %.4f%% within a level, at most %.4f%%" \
                [expr {100.0 * $worst}] [expr {100.0 * $allowed}]]
        }
        set hold [expr {$hold * $settle_growth}]
        progress [format "push run not settled (%.4f%% against %.4f%%): holds of %.0f periods" \
            [expr {100.0 * $worst}] [expr {100.0 * $allowed}] [expr {$hold / $period}]]
    }
    send "alter @vdd\[pwl\] = \[ 0 0 [n $ramp] [n $vdd] \]"
    progress [format "push run, band %d at VCTRL %.4f V: %.2f, %.2f and %.2f MHz at VDD %.3f, %.3f and %.3f V" \
        $band $v {*}$f $vdd $up $down]
    return [expr {([lindex $f 1] - [lindex $f 2]) / (2 * $push_step)}]
}

# Measure how long the period takes to settle after a VCTRL step of vctrl_step about a lock point
# The settled period is the mean of the last step_tail periods, whose own drift must be under settled_share
# of the change, or the run is made longer. The settling time runs from the step to the end of the last
# period outside settled_share of the change, and at least to the end of the first whole period after the step.
# Returns {ns change_pct}.
proc ring::step_settle {band v period} {
    variable vctrl_step; variable step_lead; variable step_periods; variable step_tail; variable settled_share
    variable start_settle; variable band_start; variable vctrl_edge; variable steps; variable settle_growth
    variable settle_tries
    set step [expr {$period / $steps}]
    set after $step_periods
    for {set try 1} {1} {incr try} {
        set ts [expr {$band_start + ($start_settle + $step_lead) * $period}]
        set stop [expr {$ts + $after * $period}]
        set v0 [expr {$v - 0.5 * $vctrl_step}]
        set v1 [expr {$v + 0.5 * $vctrl_step}]
        lassign [transient step [starts $band] [list 0 $v0 [expr {$ts - $vctrl_edge}] $v0 $ts $v1] $step $stop] rises
        set spans {}
        for {set k 1} {$k < [llength $rises]} {incr k} {
            lappend spans [list [lindex $rises [expr {$k - 1}]] [lindex $rises $k]]
        }
        set before [lmap x $spans {expr {[lindex $x 1] <= $ts ? [lindex $x 1] - [lindex $x 0] : [continue]}}]
        set later [lmap x $spans {expr {[lindex $x 0] >= $ts ? $x : [continue]}}]
        if {[llength $before] < $step_tail || [llength $later] < 2 * $step_tail} {
            error "step run: [llength $before] periods before the step and [llength $later] after it"
        }
        set p0 [measure::mean [lrange $before end-[expr {$step_tail - 1}] end]]
        set tail [lmap x [lrange $later end-[expr {$step_tail - 1}] end] {expr {[lindex $x 1] - [lindex $x 0]}}]
        set p1 [measure::mean $tail]
        set change [expr {$p1 - $p0}]
        set half [expr {$step_tail / 2}]
        set drift [expr {[measure::mean [lrange $tail $half end]] - [measure::mean [lrange $tail 0 [expr {$half - 1}]]]}]
        if {abs($drift) <= $settled_share * abs($change)} break
        if {$try >= $settle_tries} {
            error [format "step run: the last %d periods still moved %.3f ps against a change of %.3f ps" \
                $step_tail [expr {$drift * 1e12}] [expr {$change * 1e12}]]
        }
        set after [expr {$after * $settle_growth}]
        progress "step run not settled: $after periods after the step"
    }
    set end [lindex $later 0 1]
    foreach x $later {
        if {abs([lindex $x 1] - [lindex $x 0] - $p1) > $settled_share * abs($change)} { set end [lindex $x 1] }
    }
    progress [format "step run, band %d: VCTRL %.4f to %.4f V moves the period %.3f ps (%.3f%%), settled within %.0f%% after %.2f ns" \
        $band $v0 $v1 [expr {$change * 1e12}] [expr {100.0 * $change / $p0}] [expr {100.0 * $settled_share}] \
        [expr {($end - $ts) * 1e9}]]
    return [list [expr {($end - $ts) * 1e9}] [expr {100.0 * $change / $p0}]]
}

# Run the codes from `first` on at VH, each from the one below, and return their periods
# period bounds each code's period, and step is planned for the last band's period at VH.
proc ring::rest_run {first vh period step} {
    variable codes; variable code_settle; variable start_settle; variable probe_periods; variable spare
    variable band_start
    set hold [expr {($start_settle + $probe_periods + $spare) * $period}]
    set stop [expr {$band_start + ($codes - $first) * $hold}]
    set times {}
    for {set k 0} {$k <= $codes - 2} {incr k} {
        lappend times [expr {$band_start + max(0, $k - $first + 1) * $hold}]
    }
    lassign [transient rest $times [list 0 $vh 1 $vh] $step $stop] rises
    set out {}
    for {set code $first} {$code < $codes} {incr code} {
        set begin [expr {$band_start + ($code - $first) * $hold}]
        set lead [expr {$code == $first ? $start_settle : $code_settle}]
        if {[catch {window_period $rises [expr {$begin + $lead * $period}] [expr {$begin + $hold}] \
            $probe_periods $step} m]} { error "rest, code $code at VH: $m" }
        lappend out [dict get $m period]
    }
    return $out
}

# Run every band from VL to VH, band 0 from 0 V, and then the codes above the last band at VH
# Each run is planned from the one before it. Returns {curves bands}: curves a dict of band -> {{v f power} ...}
# and rail -> f at 0 V.
proc ring::sweep {levels vh} {
    variable codes; variable steps; variable same_band; variable settle_growth; variable settle_tries

    # estimate band 0
    lassign [start $vh] rail slow
    progress [format "start run: band 0 at 0 V %.1f ps, at VH %.1f ps" [expr {$rail * 1e12}] [expr {$slow * 1e12}]]
    set plan [concat [list [list 0.0 $rail]] [lmap v $levels {list $v $slow}]]
    set step [expr {$rail / $steps}]

    # run each band while the code above it adds a unit
    set curves [dict create]
    set vh_periods {}
    set band 0
    while 1 {
        set next [expr {$band + 1 < $codes ? [next_bound [lmap p $plan {lindex $p 1}]] : ""}]
        set growth 1
        for {set try 1} {1} {incr try} {
            lassign [band_run $band $plan $step $next $growth] curve measured
            if {$band == 0} {
                dict set curves rail [dict get [lindex $curve 0] f]
                set curve [lrange $curve 1 end]
            }
            lassign [unsettled $curve] reasons used
            if {![llength $reasons]} break
            if {$try >= $settle_tries} {
                error "band $band has not settled with leads $growth times the first: [join $reasons {; }]"
            }
            set growth [expr {$growth * $settle_growth}]
            progress "band $band has not settled ([join $reasons {; }]): run again with leads $growth times longer and twice the periods"
        }
        dict set curves $band [lmap p $curve {list [dict get $p v] [dict get $p f] [dict get $p power]}]
        set periods [lmap p $curve {expr {1e-6 / [dict get $p f]}}]
        lappend vh_periods [lindex $periods end]
        progress [format "band %d: %.1f to %.1f MHz, step %.2f ps, drift at most %.0f%% of its allowance" $band \
            [dict get [lindex $curve end] f] [dict get [lindex $curve 0] f] [expr {$step * 1e12}] [expr {100.0 * $used}]]
        if {$measured eq ""} break
        if {$measured / [lindex $periods end] < $same_band} {
            lappend vh_periods $measured
            break
        }
        incr band
        lassign [predict $periods $measured] step predicted
        set plan [lmap v $levels t $predicted {list $v $t}]
    }
    set bands [expr {$band + 1}]

    # run the codes above the last band
    if {[llength $vh_periods] < $codes} {
        set first [llength $vh_periods]
        progress "codes $first to [expr {$codes - 1}] at VH"
        set step [expr {[lindex $vh_periods end] / $steps}]
        lappend vh_periods {*}[rest_run $first $vh [next_bound $periods] $step]
    }
    if {[band_count $vh_periods] != $bands} {
        error "the periods at VH give [band_count $vh_periods] bands, but the runs ended after $bands"
    }
    return [list $curves $bands]
}

proc ring::main {} {
    variable points
    set vdd [spice::vdd]
    set th [bias_op $vdd]
    set vl [dict get $th vl]
    set vh [dict get $th vh]
    set vm [dict get $th vm]
    if {!($vl > 0 && $vh > $vl && $vh < $vdd)} { error "ladder thresholds out of order: VL $vl VH $vh" }
    set levels {}
    for {set i 0} {$i < $points} {incr i} { lappend levels [expr {$vl + $i * ($vh - $vl) / ($points - 1)}] }

    # sweep the bands in one session
    open_session ring_sweep "* ring bench: the ring for the sweep's runs\n[spice::preamble]\n[ring_lines $vdd]\n.end"
    if {[catch {sweep $levels $vh} result options]} {
        close_session
        return -options $options $result
    }
    close_session 1
    lassign $result curves bands

    # write the tuning curves for benches/ring_plot.tcl
    set f [open [file join [spice::dir] tuning.dat] w]
    puts $f "# ring bench, corner [spice::corner], vdd $vdd, vl $vl, vh $vh, netlist $::env(SIGNOFF_NETLIST)"
    puts $f "# band vctrl_v f_mhz power_mw"
    for {set b 0} {$b < $bands} {incr b} {
        foreach p [dict get $curves $b] { puts $f [format "%d %.4f %.3f %.4f" $b {*}$p] }
    }
    close $f

    # take band ends, overlap and local Kvco
    set overlap inf
    set kvco inf
    for {set b 0} {$b < $bands} {incr b} {
        set pts [dict get $curves $b]
        set fs [lmap p $pts {lindex $p 1}]
        dict set hi $b [tcl::mathfunc::max {*}$fs]
        dict set lo $b [tcl::mathfunc::min {*}$fs]
        set ks [lmap s [slopes $pts] {expr {abs([lindex $s 1])}}]
        set ratio [expr {100.0 * [measure::worst $ks min] / [measure::worst $ks max]}]
        if {$ratio < $kvco} { set kvco $ratio }
        if {$b > 0} {
            set a [expr {$b - 1}]
            set shared [expr {[dict get $hi $b] - [dict get $lo $a]}]
            set narrow [expr {min([dict get $hi $a] - [dict get $lo $a], [dict get $hi $b] - [dict get $lo $b])}]
            set share [expr {100.0 * $shared / $narrow}]
            if {$share < $overlap} { set overlap $share }
        }
    }
    set p0 [dict get $curves 0]
    set pl [dict get $curves [expr {$bands - 1}]]
    set f0vl [lindex $p0 0 1]
    set f0vh [lindex $p0 end 1]
    set flvl [lindex $pl 0 1]
    set flvh [lindex $pl end 1]

    # take the power at the point nearest 1 GHz
    set best inf
    for {set b 0} {$b < $bands} {incr b} {
        foreach p [dict get $curves $b] {
            if {abs([lindex $p 1] - 1000.0) < $best} { set best [expr {abs([lindex $p 1] - 1000.0)}]; set power [lindex $p 2] }
        }
    }

    spice::figure fmin_mhz $flvh
    spice::figure fmax_mhz $f0vl
    spice::figure overlap_min_pct $overlap
    spice::figure nbands $bands
    spice::figure guard_low_pct [expr {100.0 * (600.0 - $flvh) / ($flvl - $flvh)}]
    spice::figure guard_high_pct [expr {100.0 * ($f0vl - 1000.0) / ($f0vl - $f0vh)}]
    spice::figure kvco_local_min_pct $kvco
    spice::figure vl_v $vl
    spice::figure vh_v $vh
    spice::figure power_mw_1g $power
    spice::figure f_rail_mhz [dict get $curves rail]
    lassign [lock_point $curves $bands 1000.0 $vm] b1 v1 k1
    spice::figure kvco_1g_mhz_v $k1
    lassign [lock_point $curves $bands 600.0 $vm] b6 v6 k6
    spice::figure kvco_600_mhz_v $k6
    progress "lock points: 1 GHz in band $b1 at VCTRL [format %.3f $v1] V; 600 MHz in band $b6 at [format %.3f $v6] V"

    # supply pushing and VCTRL step at 1 GHz
    open_session ring_dynamics "* ring bench: the ring at its 1 GHz lock point\n[spice::preamble]\n[ring_lines $vdd]\n.end"
    if {[catch {
        set pushing [push $b1 $v1 1e-9]
        lassign [step_settle $b1 $v1 1e-9] settle_ns change_pct
    } message options]} {
        close_session
        return -options $options $message
    }
    close_session 1
    spice::figure push_mhz_v $pushing
    spice::figure vctrl_settle_ns $settle_ns
    spice::figure cpu_min [expr {[spice::cpu_seconds] / 60.0}]
}

# Run band 0 at VL only, the row of the drawn ring's own configuration
proc ring::top {} {
    variable band_start; variable min_steps
    set vdd [spice::vdd]
    set vl [dict get [bias_op $vdd] vl]
    set step 4e-12
    set stop [expr {$band_start + 33e-9}]
    set deck "* ring bench: band 0 at VL\n[spice::preamble]\n[ring_lines $vdd]\n.control\nset num_threads=1\n"
    append deck "set wr_singlescale\nset wr_vecnames\n[run_lines top [starts 0] [list 0 $vl 1 $vl] $step $stop]"
    append deck "echo PEWBAND_DONE\n.endc\n.end\n"
    spice::run ring_top $deck
    lassign [read_run top $stop] rises

    # take the last 10 periods, after at least 4 from the start
    if {[llength $rises] < 15} { error "top: [llength $rises] rising edges, need 15: band 0 not measurable" }
    set period [expr {([lindex $rises end] - [lindex $rises end-10]) / 10.0}]
    if {$period / $step < $min_steps} { error "top: [format %.1f [expr {$period / $step}]] steps a cycle, fewer than $min_steps" }
    spice::figure fmax_mhz [expr {1e-6 / $period}]
    spice::figure vl_v $vl
    spice::figure cpu_min [expr {[spice::cpu_seconds] / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {if {$argv eq "top"} ring::top else ring::main} message]} {
        puts stderr $message
        exit 1
    }
}
