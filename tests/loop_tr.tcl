# Transistor loop bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches loop_tr.tcl]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# Build REF every 20 ns, and FB with a known error at each edge
proc reference {count} {
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out [expr {100e-9 + $k * 20e-9}] }
    return $out
}
proc feedback {tref errors} { return [lmap r [lrange $tref 0 [expr {[llength $errors] - 1}]] e $errors {expr {$r + $e}}] }

# A step that decays by 0.8 a cycle from +2 ns onto an offset of -20 ps
set tref [reference 120]
set errors {}
for {set k 0} {$k < 110} {incr k} { lappend errors [expr {2e-9 * 0.8 ** $k - 20e-12}] }
set tfb [feedback $tref $errors]
set tclose 95e-9
set tend [lindex $tfb end]

puts "loop_tr measurement tests: step response"

test step-known "the decaying step gives its first error, peak, settling edge and held values" -body {
    set s [loop_tr::step_response $tref $tfb $tclose $tend 1e-6 100e-12]

    # |error| > 100 ps up to k = 12: 2 ns x 0.8^12 is 137 ps, less 20 ps of offset 117 ps; k = 13 gives 90 ps
    list [near [dict get $s init] 1.98e-9 1e-15] [near [dict get $s peak] 1.98e-9 1e-15] \
        [near [dict get $s settle] [expr {[lindex $tfb 12] - $tclose}] 1e-15] \
        [near [dict get $s final] -20e-12 1e-14] [near [dict get $s worst] 20e-12 1e-14]
} -result {1 1 1 1 1}

test step-swapped "REF and FB swapped give the step with its sign turned" -body {
    set s [loop_tr::step_response $tfb [lrange $tref 0 109] $tclose $tend 1e-6 100e-12]
    list [near [dict get $s init] -1.98e-9 1e-15] [near [dict get $s final] 20e-12 1e-14]
} -result {1 1}

test step-late-close "a close after the first edge leaves that edge out" -body {
    set s [loop_tr::step_response $tref $tfb [expr {[lindex $tfb 0] + 1e-9}] $tend 1e-6 100e-12]
    near [dict get $s init] [lindex $errors 1] 1e-15
} -result 1

test step-garbled "a feedback edge that is not a number is refused" -body {
    loop_tr::step_response $tref [lreplace $tfb 5 5 nan] $tclose $tend 1e-6 100e-12
} -returnCodes error -match glob -result "*not a finite number*"

test step-window "a held window longer than the run after the close is refused" -body {
    loop_tr::step_response $tref $tfb $tclose $tend 5e-6 100e-12
} -returnCodes error -match glob -result "*must lie after the close*"

test step-order "feedback edges out of time order are refused" -body {
    loop_tr::step_response $tref [lreplace $tfb 5 6 [lindex $tfb 6] [lindex $tfb 5]] $tclose $tend 1e-6 100e-12
} -returnCodes error -match glob -result "*out of time order*"

test step-empty "a close after every feedback edge is refused" -body {
    loop_tr::step_response $tref $tfb [expr {$tend - 1e-12}] [expr {$tend + 2e-6}] 1e-6 100e-12
} -returnCodes error -match glob -result "*FB edges between the close and the end*"

puts "loop_tr measurement tests: model agreement"

test agreement-known "a peak 10% high and a settling time 30% long give 30%" -body {
    near [loop_tr::agreement {peak 1.1e-9 settle 1.3e-6} {peak 1e-9 settle 1e-6}] 30.0 1e-9
} -result 1

test agreement-order "the worst difference wins whichever feature it is in" -body {
    list [near [loop_tr::agreement {peak 1.3e-9 settle 1.1e-6} {peak 1e-9 settle 1e-6}] 30.0 1e-9] \
        [near [loop_tr::agreement {peak 0.7e-9 settle 0.9e-6} {peak 1e-9 settle 1e-6}] 30.0 1e-9]
} -result {1 1}

test agreement-sides "model and run are not interchangeable: the run is the reference" -body {
    near [loop_tr::agreement {peak 1e-9 settle 1e-6} {peak 2e-9 settle 1e-6}] 50.0 1e-9
} -result 1

test agreement-zero "a run that never left 100 ps has no settling time to compare with" -body {
    loop_tr::agreement {peak 1e-9 settle 1e-6} {peak 1e-9 settle 0.0}
} -returnCodes error -match glob -result "*no relative difference*"

test agreement-garbled "a missing or garbled feature is refused" -body {
    list [catch {loop_tr::agreement {peak 1e-9} {peak 1e-9 settle 1e-6}}] \
        [catch {loop_tr::agreement {peak 1e-9 settle inf} {peak 1e-9 settle 1e-6}}]
} -result {1 1}

puts "loop_tr measurement tests: cycle counts"

# CKA every 1 ns, FB every 20 ns, 300 ps after a CKA edge
set tcka {}
for {set k 0} {$k < 260} {incr k} { lappend tcka [expr {10e-9 + $k * 1e-9}] }
set tdiv {}
for {set k 0} {$k < 12} {incr k} { lappend tdiv [expr {10.3e-9 + $k * 20e-9}] }

test counts-known "a divide-by-20 gives 20 in every FB period" -body {
    set c [loop_tr::cycle_counts $tdiv $tcka]
    list [llength $c] [lsort -unique $c]
} -result {11 20}

test counts-missing "a CKA edge missing in the fourth period gives 19 there" -body {
    set cut [lsearch -exact -real $tcka [expr {10e-9 + 70 * 1e-9}]]
    loop_tr::cycle_counts $tdiv [lreplace $tcka $cut $cut]
} -result {20 20 20 19 20 20 20 20 20 20 20}

test counts-swapped "edges out of order are refused" -body {
    loop_tr::cycle_counts [lreplace $tdiv 2 3 [lindex $tdiv 3] [lindex $tdiv 2]] $tcka
} -returnCodes error -match glob -result "*out of order*"

test counts-garbled "a CKA edge that is not a number is refused" -body {
    loop_tr::cycle_counts $tdiv [lreplace $tcka 7 7 1.#INF]
} -returnCodes error -match glob -result "*not a finite number*"

puts "loop_tr measurement tests: ring probe circuit"

test ring-core "the probe keeps pll_core's ring, div2, divc and outdrv and only the ports they use" -body {
    lassign [loop_tr::ring_core] text ports
    set cells [lsort [lmap line [split $text \n] {expr {[string match x* $line] ? [lindex $line end] : [continue]}}]]
    list $cells [expr {"VCTRL" in $ports && "DIV_RSTB" in $ports && "FB" in $ports}] \
        [expr {"REF" in $ports || "VINT" in $ports || "CP_EN" in $ports}]
} -result {{div2 divc outdrv ring} 1 0}

puts "loop_tr measurement tests: ring probe periods"

# CKA alternating 0.996 and 1.004 ns from 6 ns, as div2's unequal load leaves it
set rises {}
set t 6e-9
for {set k 0} {$k < 40} {incr k} { lappend rises $t; set t [expr {$t + ($k % 2 ? 1.004e-9 : 0.996e-9)}] }

test window-even "an even count of alternating periods gives their mean exactly" -body {
    set p [loop_tr::window_periods $rises {{0 20e-9} {20.5e-9 33e-9}} 8]
    list [near [lindex $p 0] 1e-9 1e-18] [near [lindex $p 1] 1e-9 1e-18]
} -result {1 1}

test window-skip "the ring's first four edges are left out of the first window" -body {
    set start [lreplace $rises 1 3 6.2e-9 6.5e-9 6.9e-9]
    near [lindex [loop_tr::window_periods $start {{0 20e-9}} 8] 0] 1e-9 1e-18
} -result 1

test window-odd "an odd count of periods drops its last one" -body {
    set slow [lmap x $rises {expr {$x < 16.5e-9 ? $x : $x + 1e-9}}]
    near [lindex [loop_tr::window_periods $slow {{9e-9 18e-9}} 2] 0] 1e-9 1e-18
} -result 1

test window-few "a window with fewer whole periods than asked is refused" -body {
    loop_tr::window_periods $rises {{0 20e-9} {30e-9 34e-9}} 8
} -returnCodes error -match glob -result "*fewer than 8*"

test window-garbled "an edge that is not a number is refused" -body {
    loop_tr::window_periods [lreplace $rises 9 9 nan] {{0 20e-9}} 8
} -returnCodes error -match glob -result "*not a finite number*"

test window-order "edges out of order are refused" -body {
    loop_tr::window_periods [lreplace $rises 9 10 [lindex $rises 10] [lindex $rises 9]] {{0 20e-9}} 8
} -returnCodes error -match glob -result "*out of order*"

puts "loop_tr measurement tests: ring probe lock point"

# A ring slowing with VCTRL: T = 1 ns + 0.37 ns/V (v - 1.08 V) + 0.1 ns/V^2 (v - 1.08 V)^2
proc ring_period {v} { return [expr {1e-9 + 0.37e-9 * ($v - 1.08) + 0.1e-9 * ($v - 1.08) ** 2}] }
set volts {1.055 1.08 1.105}

test lock-known "periods from a known quadratic give its 1 GHz voltage" -body {
    set found [loop_tr::lock_point $volts [lmap v $volts {ring_period $v}] 1e9]
    list [near [dict get $found volts] 1.08 1e-9] [dict get $found inside]
} -result {1 1}

test lock-between "a target between the points gives the quadratic's root" -body {
    # 1 / 1.005 ns lies at 1.0934645 V on the quadratic, and at 1.0934228 V on the line from 1.08 to 1.105 V
    set found [loop_tr::lock_point $volts [lmap v $volts {ring_period $v}] [expr {1.0 / 1.005e-9}]]
    near [dict get $found volts] 1.0934645 1e-7
} -result 1

test lock-order "the points in any order give the same voltage" -body {
    set forward [dict get [loop_tr::lock_point $volts [lmap v $volts {ring_period $v}] 1.002e9] volts]
    set shuffled {1.105 1.055 1.08}
    set backward [dict get [loop_tr::lock_point $shuffled [lmap v $shuffled {ring_period $v}] 1.002e9] volts]
    near $forward $backward 1e-12
} -result 1

test lock-sense "a ring that speeds up with VCTRL gives its root as well" -body {
    set found [loop_tr::lock_point $volts [lmap v $volts {ring_period [expr {2.16 - $v}]}] 1e9]
    near [dict get $found volts] 1.08 1e-9
} -result 1

test lock-outside "a target beyond the points gives the line through the nearer two, marked outside" -body {
    # 1.055 V gives 0.9908125 ns and 1.08 V gives 1 ns, so 0.98 ns lies 29.4 mV below 1.055 V on their line
    set found [loop_tr::lock_point $volts [lmap v $volts {ring_period $v}] [expr {1.0 / 0.98e-9}]]
    list [dict get $found inside] [near [dict get $found volts] [expr {1.055 - 0.0108125 * 0.025 / 0.0091875}] 1e-9]
} -result {0 1}

test lock-double "a target twice the ring's frequency is outside the points, not a root" -body {
    dict get [loop_tr::lock_point $volts [lmap v $volts {ring_period $v}] 2e9] inside
} -result 0

test lock-nonmonotonic "a period that falls and rises again is refused" -body {
    loop_tr::lock_point $volts {1.0e-9 0.99e-9 1.01e-9} 1e9
} -returnCodes error -match glob -result "*not monotonic*"

test lock-garbled "a period that is not a number, or two points, are refused" -body {
    list [catch {loop_tr::lock_point $volts {1e-9 inf 1.01e-9} 1e9}] [catch {loop_tr::lock_point {1.0 1.1} {1e-9 1.1e-9} 1e9}]
} -result {1 1}

puts "loop_tr measurement tests: the pump at the forced code"

# A fitted model with the pump at code 11, and the fit's pump steps replaced by ones that log their codes
set fitted [dict create ladder {vl 0.7 vm 1.0 vh 1.3} pfd {reset 3e-10} pump_vctrl {0.3 1.5} \
    pump {11 {up {1e-5 1e-5} dn {1e-5 1e-5}}} pump_delay {11 {up 4.9e-8 dn 4.7e-8}} \
    lock_charge {code 11 volts {0.7 1.0 1.3} charge {-1e-15 -1e-15 -1e-15}}]
rename fit::pump fit::pump_measured
rename fit::pump_delay fit::pump_delay_measured
rename fit::lock_charge fit::lock_charge_measured
proc fit::pump {codes} {
    lappend ::pump_calls [list pump $codes]
    return [dict create pump_vctrl {0.3 1.5} pump [dict create [lindex $codes 0] {up {2e-5 2e-5} dn {2e-5 2e-5}}]]
}
proc fit::pump_delay {ladder reset codes} {
    lappend ::pump_calls [list delay $reset $codes]
    return [dict create pump_delay [dict create [lindex $codes 0] {up 5e-8 dn 5e-8}]]
}
proc fit::lock_charge {ladder code} {
    lappend ::pump_calls [list lock $code]
    return [dict create lock_charge [dict create code $code volts {0.7 1.0 1.3} charge {-2e-15 -2e-15 -2e-15}]]
}

test pump-fitted "the fitted code is kept and nothing is measured again" -body {
    set ::pump_calls {}
    list [expr {[loop_tr::pump_at $fitted 11] eq $fitted}] [llength $::pump_calls]
} -result {1 0}

test pump-other "another code is measured alone, and its table, delay and lock charge replace the fitted ones" -body {
    set ::pump_calls {}
    set params [loop_tr::pump_at $fitted 12]
    list $::pump_calls [model::codes $params] [dict keys [dict get $params pump_delay]] \
        [dict get $params lock_charge code] [dict get $params ladder vm]
} -result {{{pump 12} {delay 3e-10 12} {lock 12}} 12 12 12 1.0}

test pump-charge "a lock charge taken at another code is measured again with the rest" -body {
    set ::pump_calls {}
    set other $fitted
    dict set other lock_charge code 15
    set params [loop_tr::pump_at $other 11]
    list [llength $::pump_calls] [dict get $params lock_charge code]
} -result {3 11}

rename fit::pump {}
rename fit::pump_delay {}
rename fit::lock_charge {}
rename fit::pump_measured fit::pump
rename fit::pump_delay_measured fit::pump_delay
rename fit::lock_charge_measured fit::lock_charge

cleanupTests
