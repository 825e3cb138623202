# Gate bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches gate.tcl]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# Sample a clock of period 1 ns from 0.25 ns, high for the given share, with 50 ps edges, every 10 ps
# Each entry of extra is {time width level}: a trapezoid with 20 ps edges to that level, laid over the clock.
proc clock {share cycles {extra {}} {vdd 1.8}} {
    set t {}
    set v {}
    set stop [expr {0.25e-9 + $cycles * 1e-9}]
    for {set i 0} {$i * 10e-12 <= $stop + 0.5e-9} {incr i} {
        set x [expr {$i * 10e-12}]
        set phase [expr {$x - 0.25e-9}]
        set y 0.0
        if {$phase >= 0 && $phase < $cycles * 1e-9} {
            set p [expr {fmod($phase, 1e-9)}]
            set high [expr {$share * 1e-9}]
            if {$p < 50e-12} {
                set y [expr {$vdd * $p / 50e-12}]
            } elseif {$p < $high} {
                set y $vdd
            } elseif {$p < $high + 50e-12} {
                set y [expr {$vdd * (1.0 - ($p - $high) / 50e-12)}]
            }
        }
        foreach e $extra {
            lassign $e at width level
            if {$x >= $at && $x <= $at + $width} {
                set edge [expr {min(1.0, min($x - $at, $at + $width - $x) / 20e-12)}]
                set y [expr {$y + ($level - $y) * $edge}]
            }
        }
        lappend t $x
        lappend v $y
    }
    return [list $t $v]
}

proc inverted {wave} {
    lassign $wave t v
    return [list $t [lmap y $v {expr {1.8 - $y}}]]
}

# edges and runts at the pin
puts "gate tests: pin edges and runts"

test edges-known "a 40% clock gives a rise every 1 ns and a fall 0.4 ns after each" -body {
    lassign [clock 0.4 5] t v
    set pin [gate::pin_edges $t $v 1.8]
    set edges [dict get $pin edges]
    list [llength $edges] [lindex $edges 0 1] [near [lindex $edges 0 0] 0.275e-9 1e-13] \
        [near [lindex $edges 1 0] 0.675e-9 1e-13] [near [lindex $edges 2 0] 1.275e-9 1e-13] [llength [dict get $pin runts]]
} -result {10 rise 1 1 1 0}

test edges-swapped "the same clock inverted starts with a fall, 0.6 ns pulses between" -body {
    lassign [inverted [clock 0.4 5]] t v
    set edges [dict get [gate::pin_edges $t $v 1.8] edges]
    list [lindex $edges 0 1] [near [gate::narrowest [dict create edges $edges runts {}] 1e-9] 40.0 0.1] \
        [near [expr {([lindex $edges 2 0] - [lindex $edges 1 0]) * 1e9}] 0.6 1e-4]
} -result {fall 1 1}

test runt-high "a low gap with a pulse to 1.2 V is one high runt, not an edge" -body {
    lassign [clock 0.5 4 {{2.9e-9 0.2e-9 1.2}}] t v
    set pin [gate::pin_edges $t $v 1.8]
    list [llength [dict get $pin edges]] [llength [dict get $pin runts]] [lindex $pin 3 0 1] [gate::narrowest $pin 1e-9]
} -result {8 1 high 0.0}

test runt-low "a dip to 0.6 V inside a high phase is one low runt" -body {
    lassign [clock 0.5 4 {{1.45e-9 0.1e-9 0.6}}] t v
    set pin [gate::pin_edges $t $v 1.8]
    list [llength [dict get $pin edges]] [lmap r [dict get $pin runts] {lindex $r 1}]
} -result {8 low}

test runt-full "a dip that reaches 0.2 V is a full pulse, and the narrowest" -body {
    lassign [clock 0.5 4 {{1.45e-9 0.1e-9 0.0}}] t v
    set pin [gate::pin_edges $t $v 1.8]
    list [llength [dict get $pin edges]] [llength [dict get $pin runts]] [expr {[gate::narrowest $pin 1e-9] < 15.0}]
} -result {10 0 1}

test edges-garbled "a sample that is not a number is refused" -body {
    lassign [clock 0.5 2] t v
    gate::pin_edges $t [lreplace $v 20 20 nan] 1.8
} -returnCodes error -match glob -result "*not a finite number*"

test edges-missing "lists of unequal length are refused" -body {
    lassign [clock 0.5 2] t v
    gate::pin_edges $t [lrange $v 0 end-1] 1.8
} -returnCodes error -match glob -result "*differ*"

test edges-flat "a wave that never reaches a full level is refused" -body {
    gate::pin_edges {0 1e-9 2e-9} {0.9 0.9 0.9} 1.8
} -returnCodes error -match glob -result "*never reaches a full level*"

test edges-backwards "time going back is refused" -body {
    gate::pin_edges {0 2e-9 1e-9} {0 1.8 0} 1.8
} -returnCodes error -match glob -result "*time goes back*"

# narrowest pulse, and pulses before the gate opens
puts "gate tests: narrowest pulse and pulses before opening"

test narrowest-factor "a 20% clock reads 20%, half the 40% clock's figure" -body {
    lassign [clock 0.2 5] t v
    set a [gate::narrowest [gate::pin_edges $t $v 1.8] 1e-9]
    lassign [clock 0.4 5] t v
    set b [gate::narrowest [gate::pin_edges $t $v 1.8] 1e-9]
    list [near $a 20.0 0.1] [near $b 40.0 0.1]
} -result {1 1}

test before-count "three pulses start before 2.5 ns, and a high runt before 2.9 ns" -body {
    lassign [clock 0.5 4 {{2.85e-9 0.2e-9 1.2}}] t v
    set pin [gate::pin_edges $t $v 1.8]
    list [gate::pulses_before $pin 2.5e-9] [gate::pulses_before $pin 2.9e-9] [gate::pulses_before $pin 0.2e-9]
} -result {3 4 0}

test between-cut "a cut keeps the edges and runts from t0 up to t1" -body {
    lassign [clock 0.5 4 {{2.85e-9 0.2e-9 1.2}}] t v
    set part [gate::pin_between [gate::pin_edges $t $v 1.8] 1.0e-9 2.9e-9]
    list [llength [dict get $part edges]] [llength [dict get $part runts]]
} -result {4 1}

# phases of events and their spread
puts "gate tests: phases and their spread"

test phases-known "events a quarter and three quarters into the cycle" -body {
    set rises {0 1e-9 2e-9 3e-9}
    lmap p [gate::phases {0.25e-9 2.75e-9 3e-9} $rises 1e-9] {format %.3f $p}
} -result {0.250 0.750 0.000}

test phases-period "a period twice the true one halves every phase" -body {
    set rises {0 1e-9 2e-9}
    lmap p [gate::phases {0.5e-9 1.8e-9} $rises 2e-9] {format %.3f $p}
} -result {0.250 0.400}

test phases-order "rising edges out of order are refused" -body {
    gate::phases {1.5e-9} {0 2e-9 1e-9} 1e-9
} -returnCodes error -match glob -result "*out of time order*"

test phases-early "an event before every rising edge is refused" -body {
    gate::phases {0.5e-9} {1e-9 2e-9} 1e-9
} -returnCodes error -match glob -result "*no rising edge before*"

test phases-garbled "an event time that is not a number is refused" -body {
    gate::phases {inf} {0 1e-9} 1e-9
} -returnCodes error -match glob -result "*not a finite number*"

test gap-known "phases 0.1, 0.4 and 0.6 leave 0.5 untried across the cycle's end" -body {
    near [gate::widest_gap {0.1 0.4 0.6}] 0.5 1e-12
} -result 1

test gap-orders "the widest gap is the same in either order" -body {
    set phases {0.05 0.9 0.3 0.35 0.6}
    list [near [gate::widest_gap $phases] 0.3 1e-12] [near [gate::widest_gap [lreverse $phases]] 0.3 1e-12]
} -result {1 1}

test gap-even "twenty even phases leave a twentieth" -body {
    set phases {}
    for {set k 0} {$k < 20} {incr k} { lappend phases [expr {$k / 20.0}] }
    near [gate::widest_gap $phases] 0.05 1e-12
} -result 1

test gap-range "a phase outside 0 to 1 is refused" -body {
    gate::widest_gap {0.2 1.0}
} -returnCodes error -match glob -result "*must lie in 0 to 1*"

test gap-empty "no phases are refused" -body {
    gate::widest_gap {}
} -returnCodes error -match glob -result "*no phases*"

# ring period and the point's VCTRL
puts "gate tests: ring period and the 1 GHz point"

test period-even "alternate periods of 0.998 and 1.002 ns average to 1 ns over an even count" -body {
    set rises {}
    set x 0.0
    for {set k 0} {$k < 9} {incr k} { lappend rises $x; set x [expr {$x + ($k % 2 ? 1.002e-9 : 0.998e-9)}] }
    near [gate::period_between $rises 0 10e-9 test] 1e-9 1e-16
} -result 1

test period-few "two rising edges in the window are refused" -body {
    gate::period_between {0 1e-9 2e-9 3e-9} 1.5e-9 3.5e-9 test
} -returnCodes error -match glob -result "*the ring is not running*"

test crossing-known "a period of 0.8 + 0.5 (v - 0.5) ns reaches 1 ns at 0.9 V" -body {
    near [gate::crossing {0.55e-9 0.5e-9 0} 0.7 1.2 1e-9] 0.9 1e-9
} -result 1

test crossing-outside "a period that stays below 1 ns in the window has no crossing" -body {
    gate::crossing {0.55e-9 0.5e-9 0} 0.7 0.85 1e-9
} -result {}

# band step schedule
puts "gate tests: band step schedule"

# Give the rising edges of an ideal ring that runs per in band and step_per in any other band of a schedule
# The ring keeps its phase across each step and changes period at once.
proc ideal_rises {schedule band per step_per stop} {
    set t 0.0
    set phase 0.0
    set running $per
    set rises {}
    foreach entry [concat $schedule [list [list $stop $band]]] {
        lassign $entry until next
        for {set k [expr {int(floor($phase)) + 1}]} {$t + ($k - $phase) * $running <= $until} {incr k} {
            lappend rises [expr {$t + ($k - $phase) * $running}]
        }
        set phase [expr {$phase + ($until - $t) / $running}]
        set t $until
        set running [expr {$next == $band ? $per : $step_per}]
    }
    return $rises
}

# Give the widest untried phase of a schedule's steps after the held one, against an ideal ring
proc schedule_gap {band per step_per planned_step_per} {
    set schedule [gate::band_schedule 20e-9 $band $per $planned_step_per]
    set rises [ideal_rises $schedule $band $per $step_per [expr {[lindex $schedule end 0] + 5e-9}]]
    set steps [lmap entry [lrange $schedule 2 end] {lindex $entry 0}]
    return [gate::widest_gap [gate::phases $steps $rises $per]]
}

test schedule-bands "band 16 steps down to 15, the others up, and the steps alternate back to the point's band" -body {
    set schedule [gate::band_schedule 0 16 1e-9 0.93e-9]
    list [gate::step_band 3] [gate::step_band 16] [llength $schedule] [lsort -unique [lmap e $schedule {lindex $e 1}]] \
        [lindex $schedule end 1]
} -result {4 15 22 {15 16} 16}

test schedule-spread "steps planned on both periods leave a tenth untried with a step band 11.5% slower" -body {
    near [schedule_gap 1 1e-9 [expr {1e-9 / 0.885}] [expr {1e-9 / 0.885}]] 0.1 0.005
} -result 1

test schedule-clustered "the same steps planned on the point's period alone leave over a fifth untried" -body {
    expr {[schedule_gap 1 1e-9 [expr {1e-9 / 0.885}] 1e-9] > 0.2}
} -result 1

# quiet start and window cut in ngspice
puts "gate tests: quiet start and window cut (needs ngspice)"

# Run a pin run's control block on sources in a scratch folder, at VDD 1.8 V
proc quiet_run {name vectors body} {
    set folder [file tempfile placeholder]
    close $folder
    file delete $placeholder
    file mkdir $placeholder
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $placeholder SIGNOFF_VDD 1.8]
    set code [catch {
        lassign [gate::pin_control $name 30e-9 15e-9 12e-9 $vectors] control path names
        set log [spice::run $name "* gate test: $name\n$body$control"]
        list [spice::result $log pin_peak] [spice::result $log pin_excess] [measure::read_wrdata $path $names 30e-9]
    } result]
    foreach key {SIGNOFF_DIR SIGNOFF_VDD} { unset -nocomplain ::env($key) }
    array set ::env $saved
    file delete -force $placeholder
    if {$code} { error $result }
    return $result
}

# A 0.5 V bump at 2 ns, where the supply is 0.38 V, crosses 20% of VDD; a 0.8 V bump at 9 ns stays under
# half the 1.62 V supply; the pin rises for good at 20 ns, after the quiet end.
set ::quiet_sources {Vvdd vdd 0 PWL(0 0 10n 1.8)
Vpin clkout 0 PWL(0 0 2n 0 2.1n 0.5 2.3n 0.5 2.4n 0 9n 0 9.1n 0.8 9.3n 0.8 9.4n 0 20n 0 20.1n 1.8)
Vgate out_en 0 PWL(0 0 18n 0 18.1n 1.8)
}

test quiet-known "the bump at 2 ns passes the threshold by 0.14 V, and the peak is 0.8 V" -body {
    lassign [quiet_run quiet_known {v(clkout) v(out_en)} $::quiet_sources] peak excess wave
    list [near $peak 0.8 0.005] [near $excess 0.14 0.005]
} -result {1 1}

test quiet-window "the table starts at the window and keeps the pin's rise at 20 ns" -body {
    lassign [quiet_run quiet_window {v(clkout) v(out_en)} $::quiet_sources] peak excess wave
    set t [dict get $wave time]
    set pin [gate::pin_edges $t [dict get $wave v_clkout] 1.8]
    list [expr {[lindex $t 0] >= 12e-9 && [lindex $t 0] < 12.1e-9}] [llength [dict get $pin edges]] \
        [near [lindex $pin 1 0 0] 20.05e-9 1e-11]
} -result {1 1 1}

test quiet-missing "a vector the circuit lacks fails the run" -body {
    quiet_run quiet_missing {v(clkout) v(absent)} $::quiet_sources
} -returnCodes error -match glob -result "*ngspice*"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "gate measurement tests: $failed of $total failed"
    exit 1
}
puts "gate measurement tests: all $total passed"
