# Model fit library tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib fit.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol * abs($b)}] }

# A table whose answers are worked by hand below
set known {# known answers
corner tt
vdd 1.8
temp 27
ladder 0.75 0.85 1.0 1.2 1.3
comparator hi 1.3 1.24 2e-8 1.5e-8
comparator lo 0.75 0.81 2.5e-8 3e-8
filter 20000 5e-11 1.6e-12
ring_gates 3e-13
rest 0.78
force 1.5e-8
force_offset -0.002 -0.0036 -0.005
pfd 2.1e-10
pump_vctrl 0.3 0.9 1.5
pump 4 up 9e-6 1e-5 1e-5 dn 1.1e-5 1.05e-5 9e-6
pump 11 up 2.6e-5 2.75e-5 2.75e-5 dn 2.8e-5 2.7e-5 2.5e-5
pump_delay 4 2e-8 2.4e-8
pump_delay 11 5.5e-8 4.2e-8
lock_charge 11 0.75 4e-16 1.0 -2e-16 1.3 -1.2e-15
ring_vctrl 0.6 1.0 1.4
ring 0 1.5e9 1.25e9 1.1e9
ring 1 1.3e9 1.1e9 1e9
ring_fit 0 0.6 1.4 8e-10 3e-10 2.5e-11
ring_fit 1 0.6 1.4 9e-10 3.5e-10 1.5e-11
}
proc model {} { return [fit::parse_table $::known known] }

# Replace the one line that starts with a record (and its first word) in the known table
proc edited {start replacement} {
    set out {}
    set hits 0
    foreach line [split $::known \n] {
        if {[string match "$start*" $line]} {
            incr hits
            if {$replacement ne ""} { lappend out $replacement }
        } else {
            lappend out $line
        }
    }
    if {$hits != 1} { error "edited: $hits lines start with $start" }
    return [join $out \n]
}

puts "fit tests: the table reader"

test read-known "the known table reads with every record" -body {
    set m [model]
    list [dict get $m corner] [dict get $m ladder vm] [dict get $m comparator lo release] [dict get $m filter c2] \
        [dict get $m ring_gates] [dict get $m force tau] [dict get $m force offset_vm] [dict get $m pfd reset] \
        [dict get $m pump 11 dn] [dict get $m pump_delay 11 dn] [dict get $m ring 1] [dict get $m ring_fit 0 t2]
} -result {tt 1.0 0.81 1.6e-12 3e-13 1.5e-8 -0.0036 2.1e-10 {2.8e-5 2.7e-5 2.5e-5} 4.2e-8 {1.3e9 1.1e9 1e9} 2.5e-11}

test read-missing "a missing record is refused" -body {
    fit::parse_table [edited "filter " ""] missing
} -returnCodes error -match glob -result "*missing record filter*"

test read-missing-comparator "a missing comparator side is refused" -body {
    fit::parse_table [edited "comparator lo " ""] missing
} -returnCodes error -match glob -result "*missing record comparator lo*"

test read-missing-band "a band missing between others is refused" -body {
    set text [string map {"ring 1 " "ring 2 " "ring_fit 1 " "ring_fit 2 "} $::known]
    fit::parse_table $text missing
} -returnCodes error -match glob -result "*missing record ring 1*"

test read-cut "a table cut before its last line is refused" -body {
    fit::parse_table [edited "ring_fit 1 " ""] cut
} -returnCodes error -match glob -result "*bands of ring and ring_fit differ*"

test read-cut-number "a table cut in the middle of its last number is refused" -body {
    fit::parse_table [edited "ring_fit 1 " "ring_fit 1 0.6 1.4 9e-10 3.5e-10 1.5e-"] cut
} -returnCodes error -match glob -result "*1.5e- is not a finite number*"

test read-count "a record with a value too few is refused" -body {
    fit::parse_table [edited "ladder " "ladder 0.75 0.85 1.0 1.2"] count
} -returnCodes error -match glob -result "*4 values where 5 were expected*"

test read-count-ring "a ring row with a value too many is refused" -body {
    fit::parse_table [edited "ring 0 " "ring 0 1.5e9 1.25e9 1.1e9 1e9"] count
} -returnCodes error -match glob -result "*4 values where 3 were expected*"

test read-count-pump "a pump row with a current too few is refused" -body {
    fit::parse_table [edited "pump 11 " "pump 11 up 2.6e-5 2.75e-5 dn 2.8e-5 2.7e-5 2.5e-5"] count
} -returnCodes error -match glob -result "*pump 11 needs up and 3 currents*"

test read-garbled "a garbled number is refused" -body {
    fit::parse_table [edited "filter " "filter 20000 5e-1l 1.6e-12"] garbled
} -returnCodes error -match glob -result "*5e-1l is not a finite number*"

test read-nonfinite "every non-finite or non-decimal value is refused" -body {
    set out {}
    foreach x {nan -nan NaN inf -inf Inf Infinity 1e999 -1e999 1.#INF -1.#IND 0x10 1,5} {
        set code [catch {fit::parse_table [edited "force " "force $x"] nonfinite} message]
        lappend out [expr {$code == 1 && [string match "*is not a finite number*" $message]}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test read-twice "a record given twice is refused" -body {
    fit::parse_table "$::known\nforce 2e-8\n" twice
} -returnCodes error -match glob -result "*record force appears twice*"

test read-unknown "an unknown record is refused" -body {
    fit::parse_table "$::known\nloop 1\n" unknown
} -returnCodes error -match glob -result "*unknown record loop*"

test read-hysteresis "a comparator releasing on the wrong side of its trip is refused" -body {
    fit::parse_table [edited "comparator hi " "comparator hi 1.24 1.3 2e-8 1.5e-8"] swapped
} -returnCodes error -match glob -result "*comparator hi releases at 1.3 V*"

test read-ladder "a ladder out of order is refused" -body {
    fit::parse_table [edited "ladder " "ladder 0.85 0.75 1.0 1.2 1.3"] order
} -returnCodes error -match glob -result "*the ladder is not ascending*"

test read-sign "a negative pump current is refused" -body {
    fit::parse_table [edited "pump 4 " "pump 4 up 9e-6 -1e-5 1e-5 dn 1.1e-5 1.05e-5 9e-6"] sign
} -returnCodes error -match glob -result "*not positive: -1e-5*"

test read-gates "a table without the ring's gates is refused, and so is a capacitance that is not positive" -body {
    list [catch {fit::parse_table [edited "ring_gates " ""] old} a] [string match "*missing record ring_gates*" $a] \
        [catch {fit::parse_table [edited "ring_gates " "ring_gates 0"] zero} b] [string match "*not positive: 0*" $b]
} -result {1 1 1 1}

test read-rest "a table without the filter's rest level is refused, and so is a level outside the supply" -body {
    list [catch {fit::parse_table [edited "rest " ""] old} a] [string match "*missing record rest*" $a] \
        [catch {fit::parse_table [edited "rest " "rest 1.9"] high} b] [string match "*outside the supply*" $b]
} -result {1 1 1 1}

test read-offset-missing "a table without the forced ends, the old format, is refused" -body {
    fit::parse_table [edited "force_offset " ""] old
} -returnCodes error -match glob -result "*missing record force_offset*"

test read-lock-charge "the lock charge reads as its code, voltages and charges" -body {
    set m [model]
    list [dict get $m lock_charge code] [dict get $m lock_charge volts] [dict get $m lock_charge charge]
} -result {11 {0.75 1.0 1.3} {4e-16 -2e-16 -1.2e-15}}

test read-lock-charge-missing "a table without its lock charge is refused" -body {
    fit::parse_table [edited "lock_charge " ""] old
} -returnCodes error -match glob -result "*missing record lock_charge*"

test read-lock-charge-pairs "a lock charge with a voltage and no charge is refused" -body {
    fit::parse_table [edited "lock_charge " "lock_charge 11 0.75 4e-16 1.0 -2e-16 1.3"] pairs
} -returnCodes error -match glob -result "*voltage and charge pairs*"

test read-lock-charge-order "lock charge voltages out of order are refused" -body {
    fit::parse_table [edited "lock_charge " "lock_charge 11 1.0 4e-16 0.75 -2e-16 1.3 -1.2e-15"] order
} -returnCodes error -match glob -result "*lock_charge voltages is not ascending*"

test read-lock-charge-size "a lock charge of 1 pC a cycle, a factor of 1000 off, is refused" -body {
    fit::parse_table [edited "lock_charge " "lock_charge 11 0.75 4e-16 1.0 -2e-12 1.3 -1.2e-15"] size
} -returnCodes error -match glob -result "*beyond 100 fC*"

test read-offset-count "a force_offset record with a tap too few is refused" -body {
    fit::parse_table [edited "force_offset " "force_offset -0.002 -0.0036"] count
} -returnCodes error -match glob -result "*2 values where 3 were expected*"

test read-offset-range "a forced end 40 mV from its tap is refused" -body {
    fit::parse_table [edited "force_offset " "force_offset -0.002 0.04 -0.005"] offset
} -returnCodes error -match glob -result "*forced end 0.04 V from its tap lies beyond 0.03 V*"

test read-delay-missing "a pump code without its pump_delay row is refused" -body {
    fit::parse_table [edited "pump_delay 4 " ""] missing
} -returnCodes error -match glob -result "*missing record pump_delay 4*"

test read-delay-orphan "a pump_delay row for a code with no pump row is refused" -body {
    fit::parse_table "$::known\npump_delay 20 1e-7 6e-8\n" orphan
} -returnCodes error -match glob -result "*pump_delay 20 has no pump row*"

test read-delay-range "a negative pump delay is refused" -body {
    fit::parse_table [edited "pump_delay 11 " "pump_delay 11 -5.5e-8 4.2e-8"] negative
} -returnCodes error -match glob -result "*delay outside 0 to 1 us: -5.5e-8*"

test read-delay-count "a pump_delay row with one side only is refused" -body {
    fit::parse_table [edited "pump_delay 11 " "pump_delay 11 5.5e-8"] count
} -returnCodes error -match glob -result "*1 values where 2 were expected*"

test read-file "a missing table file is refused" -body {
    fit::read_table [file join $cases no_such_model.txt]
} -returnCodes error -match glob -result "*is not readable*"

test write-round-trip "the writer's text reads back to the same numbers" -body {
    set m [model]
    set again [fit::parse_table [fit::format_table $m {"round trip"}] again]
    list [expr {[fit::format_table $again] eq [fit::format_table $m]}] [dict get $again pump 4 up] \
        [near [dict get $again ring_fit 0 t1] 3e-10 1e-12]
} -result {1 {9e-06 1e-05 1e-05} 1}

test write-missing "the writer refuses a model without a record" -body {
    fit::format_table [dict remove [model] filter]
} -returnCodes error -match glob -result "*model has no filter*"

puts "fit tests: the model's queries"

test frequency-vm "band 0 at VM runs at 1 / T0" -body {
    near [fit::frequency [model] 0 1.0] 1.25e9 1e-12
} -result 1

test frequency-quadratic "band 0 at 1.2 V follows the quadratic: T = 0.861 ns" -body {
    near [fit::frequency [model] 0 1.2] [expr {1.0 / 8.61e-10}] 1e-12
} -result 1

test frequency-beyond "beyond VMAX the period follows the tangent at VMAX: T(1.6 V) = 0.988 ns" -body {
    near [fit::frequency [model] 0 1.6] [expr {1.0 / 9.88e-10}] 1e-12
} -result 1

test frequency-below "below VMIN the period follows the tangent at VMIN: T(0.4 V) = 0.628 ns" -body {
    near [fit::frequency [model] 0 0.4] [expr {1.0 / 6.28e-10}] 1e-12
} -result 1

test frequency-band "band 1 is its own fit, not band 0's: T(1.2 V) = 0.9706 ns" -body {
    near [fit::frequency [model] 1 1.2] [expr {1.0 / 9.706e-10}] 1e-12
} -result 1

test kvco-vm "Kvco at VM is -T1 / T0^2, negative" -body {
    near [fit::kvco [model] 0 1.0] -4.6875e8 1e-12
} -result 1

test kvco-local "Kvco at 0.8 V is the local slope: -0.29 ns/V over (0.741 ns)^2" -body {
    near [fit::kvco [model] 0 0.8] [expr {-2.9e-10 / (7.41e-10 * 7.41e-10)}] 1e-12
} -result 1

test kvco-beyond "beyond VMAX Kvco keeps the slope at VMAX over the longer period" -body {
    near [fit::kvco [model] 0 1.6] [expr {-3.2e-10 / (9.88e-10 * 9.88e-10)}] 1e-12
} -result 1

test frequency-no-band "a band the model lacks is an error" -body {
    fit::frequency [model] 2 1.0
} -returnCodes error -match glob -result "*band 2 is not in the model*"

test pump-up-dn "UP and DN are each their own table, interpolated in VCTRL" -body {
    list [near [fit::pump_current [model] 11 0.6 up] 2.675e-5 1e-12] [near [fit::pump_current [model] 11 0.6 dn] 2.75e-5 1e-12]
} -result {1 1}

test pump-code "a code between measured codes is interpolated in code: 6 lies 2/7 from 4 to 11" -body {
    near [fit::pump_current [model] 6 0.9 up] 1.5e-5 1e-12
} -result 1

test pump-outside "VCTRL outside the measured span, a code outside the measured codes and a bad direction fail" -body {
    set out {}
    foreach call {{11 1.6 up} {11 0.2 dn} {3 0.9 up} {12 0.9 up} {11 0.9 down} {11.5 0.9 up}} {
        lappend out [catch {fit::pump_current [model] {*}$call}]
    }
    set out
} -result {1 1 1 1 1 1}

puts "fit tests: the fits"

test quadratic-known "the quadratic fit recovers its coefficients, in both point orders" -body {
    set xs {-0.4 -0.25 -0.1 0.05 0.2 0.35}
    set ys [lmap x $xs {expr {7.7e-10 + 3.3e-10 * $x + 2.5e-11 * $x * $x}}]
    set out {}
    foreach order [list [list $xs $ys] [list [lreverse $xs] [lreverse $ys]]] {
        lassign [fit::quadratic {*}$order] c0 c1 c2
        lappend out [near $c0 7.7e-10 1e-9] [near $c1 3.3e-10 1e-9] [near $c2 2.5e-11 1e-6]
    }
    set out
} -result {1 1 1 1 1 1}

test quadratic-singular "two distinct points can't carry a quadratic" -body {
    fit::quadratic {0.1 0.1 0.2} {1 1 2}
} -returnCodes error -match glob -result "*singular*"

test exp-tau "an exponential approach of 15 ns reads 15 ns, rising and falling" -body {
    set out {}
    foreach {v0 vf} {0.3 1.0 1.5 1.0} {
        set t {}
        set v {}
        for {set i 0} {$i <= 1000} {incr i} {
            lappend t [expr {$i * 0.1e-9}]
            lappend v [expr {$vf - ($vf - $v0) * exp(-$i * 0.1e-9 / 15e-9)}]
        }
        lappend out [near [fit::exp_tau $t $v $v0 $vf] 15e-9 1e-6]
    }
    set out
} -result {1 1}

test half-time "half the settled value is reached between the samples that straddle it" -body {
    list [near [fit::half_time {{10e-9 -0.02} {30e-9 0.2} {50e-9 0.8} {70e-9 1.0}}] 40e-9 1e-9] \
        [near [fit::half_time {{10e-9 1.0} {30e-9 1.0}}] 5e-9 1e-9]
} -result {1 1}

test half-time-overshoot "an overshoot later on does not move the first crossing" -body {
    near [fit::half_time {{10e-9 0.0} {30e-9 0.75} {50e-9 2.0} {70e-9 1.0}}] 23.333333e-9 1e-6
} -result 1

test half-time-never "a start that never reaches half is refused" -body {
    fit::half_time {{10e-9 0.1} {30e-9 0.3}}
} -returnCodes error -match glob -result "*never reaches one half*"

test integral-ramp "a current ramping to 2 uA over 10 ns, integrated from 2 to 7 ns, gives 4.5 fC" -body {
    near [fit::integral {0 5e-9 10e-9} {0 1e-6 2e-6} 2e-9 7e-9] 4.5e-15 1e-9
} -result 1

test integral-outside "a window outside the waveform is refused" -body {
    fit::integral {0 5e-9 10e-9} {0 1e-6 2e-6} 2e-9 12e-9
} -returnCodes error -match glob -result "*outside the waveform*"

# Cycles every 20 ns from 10 ns, nothing for two cycles, then half, then whole
set starting [list {10e-9 0.0} {30e-9 0.0} {50e-9 5e-15} {70e-9 1e-14}]
for {set t 90e-9} {$t < 400e-9} {set t [expr {$t + 20e-9}]} { lappend starting [list $t 1e-14] }

test start-delay "a settled start gives the time of its half charge" -body {
    near [fit::pump_start_delay start $starting 400e-9] 50e-9 1e-9
} -result 1

test start-moving "a start whose last quarter still differs from the quarter before gives nothing" -body {
    set moving [lmap x $starting {list [lindex $x 0] [expr {[lindex $x 0] > 300e-9 ? 1.1e-14 : [lindex $x 1]}]}]
    fit::pump_start_delay start $moving 400e-9
} -result {}

test start-sign "a start that settles on the wrong side gives nothing" -body {
    fit::pump_start_delay start [lmap x $starting {list [lindex $x 0] [expr {-[lindex $x 1]}]}] 400e-9
} -result {}

test span-known "code 31 from 140 ns drawn through codes 1 and 11 starts over 560 ns" -body {
    near [fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 50e-9 dn 46e-9}} 31] 560e-9 1e-9
} -result 1

test span-longer-side "the longer side sets the span, whichever side it is" -body {
    list [near [fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 50e-9 dn 100e-9}} 31] 1.2e-6 1e-9] \
        [near [fit::span_for_delay {1 {up 6e-9 dn 5e-9} 11 {up 100e-9 dn 50e-9}} 31] 1.2e-6 1e-9]
} -result {1 1}

test span-highest "the line runs through the two highest codes: falling from code 4 to 11, it keeps the first span" -body {
    near [fit::span_for_delay {11 {up 50e-9 dn 46e-9} 1 {up 5e-9 dn 6e-9} 4 {up 500e-9 dn 500e-9}} 31] 320e-9 1e-9
} -result 1

test span-below "a code that does not lie above the others is refused" -body {
    fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 50e-9 dn 46e-9}} 11
} -returnCodes error -match glob -result "*does not lie above codes 1 and 11*"

test span-short "a short delay keeps the first span" -body {
    near [fit::span_for_delay {1 {up 1e-9 dn 1e-9} 11 {up 10e-9 dn 10e-9}} 15] 320e-9 1e-9
} -result 1

test span-whole-periods "the span is the least multiple of four reference periods that holds four delays" -body {
    list [near [fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 50e-9 dn 46e-9}} 21] 400e-9 1e-9] \
        [near [fit::span_for_delay {1 {up 0 dn 0} 11 {up 90e-9 dn 0}} 21] 720e-9 1e-9]
} -result {1 1}

test span-quarters "every span is a multiple of four reference periods, so that no cycle lies on a quarter's bound" -body {
    set out {}
    foreach high {12e-9 33e-9 50e-9 71e-9 99e-9 130e-9} {
        set span [fit::span_for_delay [list 1 {up 5e-9 dn 5e-9} 11 [list up $high dn $high]] 31]
        set units [expr {$span / 80e-9}]
        lappend out [expr {abs($units - round($units)) < 1e-9}]
    }
    set out
} -result {1 1 1 1 1 1}

test span-longest "a long delay stops at the longest span" -body {
    near [fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 500e-9 dn 460e-9}} 31] 3.2e-6 1e-9
} -result 1

test span-one-code "one code gives no line" -body {
    fit::span_for_delay {11 {up 50e-9 dn 46e-9}} 31
} -returnCodes error -match glob -result "*needs the delays of two codes*"

test span-garbled "a delay that is not a number is refused" -body {
    fit::span_for_delay {1 {up 5e-9 dn 6e-9} 11 {up 5O-9 dn 46e-9}} 31
} -returnCodes error -match glob -result "*is not a finite number: 5O-9*"

test exp-flat "a run that never moves has no time constant" -body {
    fit::exp_tau {0 1e-9 2e-9} {0.3 0.3 0.3} 0.3 0.3
} -returnCodes error -match glob -result "*no step*"

puts "fit tests: the committed tables"

test tables "each committed table reads, with its own corner and a ring slower at VH in the last band" -body {
    set out {}
    foreach corner {tt ss ff ss_cold} {
        set m [fit::read_table [file join $cases model_$corner.txt]]
        set ladder [dict get $m ladder]
        set last [lindex [lsort -integer [dict keys [dict get $m ring]]] end]
        lappend out [dict get $m corner] $last \
            [expr {[fit::frequency $m 0 [dict get $ladder vl]] > [fit::frequency $m $last [dict get $ladder vh]]}] \
            [expr {[fit::kvco $m 0 [dict get $ladder vm]] < 0}]
    }
    set out
} -result {tt 16 1 1 ss 16 1 1 ff 16 1 1 ss_cold 16 1 1}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "fit tests: $failed of $total failed"
    exit 1
}
puts "fit tests: all $total passed"
