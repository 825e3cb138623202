# Tests of pewband's measurement scripts (benches/lib/measure.tcl, benches/lib/spice.tcl) on the cases in
# tests/cases/ (see its README). Run: tclsh tests/run.tcl. Exits non-zero if any test fails.

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
set cases [file join $root tests cases]

proc case {name} { return [file join $::cases $name] }
proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }
proc clock_edges {file vec} {
    set w [measure::read_wrdata [case $file] [list $vec] 10e-9]
    return [measure::edges [dict get $w time] [dict get $w $vec] 1.8]
}
proc file_text {name} { set f [open [case $name]]; set s [read $f]; close $f; return $s }

# ---- edges, period, duty ----------------------------------------------------------------------------
test period-1 "a 1 GHz clock has a 1 ns period" -body {
    near [measure::period [clock_edges clock_40.txt v(ck)]] 1e-9 1e-13
} -result 1

test duty-1 "a 40% clock measures 40% on every whole cycle" -body {
    set d [measure::duty [clock_edges clock_40.txt v(ck)]]
    list [expr {[llength $d] >= 8}] [near [measure::worst $d min] 40.0 0.05] [near [measure::worst $d max] 40.0 0.05]
} -result {1 1 1}

test duty-swapped "the same clock with its edges swapped measures 60%" -body {
    set d [measure::duty [clock_edges clock_40_inv.txt v(ck)]]
    near [measure::mean $d] 60.0 0.05
} -result 1

test duty-late "a clock whose first edge is a fall still measures 40%" -body {
    set e [clock_edges clock_40_late.txt v(ck)]
    list [lindex $e 0 1] [near [measure::mean [measure::duty $e]] 40.0 0.05]
} -result {fall 1}

test edges-order "edges given out of time order are refused, not measured" -body {
    set e [clock_edges clock_40.txt v(ck)]
    set swapped [lreplace $e 2 3 [lindex $e 3] [lindex $e 2]]
    measure::duty $swapped
} -returnCodes error -match glob -result "*out of time order*"

test edges-double "two rises in a row are refused" -body {
    measure::duty {{1e-9 rise} {1.4e-9 fall} {2e-9 rise} {2.3e-9 rise} {2.4e-9 fall} {3e-9 rise}}
} -returnCodes error -match glob -result "*two rise edges in a row*"

test period-short "a period needs two rising edges" -body {
    measure::period {{1e-9 rise} {1.5e-9 fall}}
} -returnCodes error -match glob -result "*fewer than two*"

# ---- narrowest pulse --------------------------------------------------------------------------------
test pulse-runt "the runt at the gate is the narrowest pulse: 15% of the period" -body {
    set w [measure::read_wrdata [case runt.txt] {v(clkout)} 10e-9]
    set e [measure::edges [dict get $w time] [dict get $w v(clkout)] 1.8]
    near [measure::min_pulse_pct $e 1e-9] 15.0 0.5
} -result 1

test pulse-clean "a clean 40% clock's narrowest pulse is its high phase" -body {
    near [measure::min_pulse_pct [clock_edges clock_40.txt v(ck)] 1e-9] 40.0 0.1
} -result 1

# ---- phase error --------------------------------------------------------------------------------------
proc ref_fb {} {
    set w [measure::read_wrdata [case ref_fb.txt] {v(ref) v(fb)} 100e-9]
    set t [dict get $w time]
    set r [measure::times [measure::edges $t [dict get $w v(ref)] 1.8] rise]
    set f [measure::times [measure::edges $t [dict get $w v(fb)] 1.8] rise]
    return [list $r $f]
}

test phase-late "FB 150 ps late reads +150 ps on every edge" -body {
    lassign [ref_fb] r f
    set pe [measure::phase_errors $r $f]
    list [llength $pe] [near [measure::worst $pe min] 150e-12 1e-13] [near [measure::worst $pe max] 150e-12 1e-13]
} -result {5 1 1}

test phase-swapped "REF and FB swapped read -150 ps" -body {
    lassign [ref_fb] r f
    near [measure::worst_abs [measure::phase_errors $f $r]] -150e-12 1e-13
} -result 1

test phase-order "edge times out of order are refused" -body {
    measure::phase_errors {0 20e-9 40e-9} {20.1e-9 0.1e-9}
} -returnCodes error -match glob -result "*out of order*"

# ---- worst of a set -------------------------------------------------------------------------------------
test worst-orders "worst-of gives the same pick fed in both orders" -body {
    set v {3.2 -7.5 12.25 0.0 4.0}
    set rv [lreverse $v]
    list [measure::worst $v max] [measure::worst $rv max] [measure::worst $v min] [measure::worst $rv min] \
         [measure::worst_abs $v] [measure::worst_abs $rv]
} -result {12.25 12.25 -7.5 -7.5 12.25 12.25}

test worst-abs-sign "the largest magnitude keeps its sign, in both orders" -body {
    list [measure::worst_abs {10 -30 20}] [measure::worst_abs {20 -30 10}]
} -result {-30 -30}

test worst-empty "worst of nothing is an error, not a zero" -body {
    measure::worst {} max
} -returnCodes error -match glob -result "*empty*"

test worst-nan "a NaN in the set is an error" -body {
    measure::worst {1.0 nan 2.0} max
} -returnCodes error -match glob -result "*not a number*"

# ---- truncated ngspice output ---------------------------------------------------------------------------
test read-ok "a whole ngspice table reads to its stop time" -body {
    set w [measure::read_wrdata [case ngspice_ok.txt] {v(a) v(b)} 3e-9]
    near [lindex [dict get $w time] end] 3e-9 1e-15
} -result 1

test read-cut "a table cut mid-row fails" -body {
    measure::read_wrdata [case ngspice_cut.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*truncated or malformed*"

test read-short "a table that stops before the run's stop time fails" -body {
    measure::read_wrdata [case ngspice_short.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*truncated: ends at*"

test read-missing-vector "a vector the table lacks fails" -body {
    measure::read_wrdata [case ngspice_ok.txt] {v(a) v(c)} 3e-9
} -returnCodes error -match glob -result "*no vector v(c)*"

test read-missing-file "a missing table fails" -body {
    measure::read_wrdata [case no_such_table.txt] {v(a)} 3e-9
} -returnCodes error -match glob -result "*no waveform file*"

test log-ok "a whole ngspice log passes" -body {
    spice::check_log [file_text ngspice_ok.log] ngspice_ok.log
} -result {}

test log-cut "an ngspice log cut before its closing marker fails" -body {
    spice::check_log [file_text ngspice_cut.log] ngspice_cut.log
} -returnCodes error -match glob -result "*did not finish*"

test log-error "an error line in an otherwise whole log fails" -body {
    spice::check_log "Error: no such vector v(x)\nPEWBAND_DONE\n" inline
} -returnCodes error -match glob -result "*ngspice reported*"

test result-missing "a RESULT the deck never printed fails" -body {
    spice::result "RESULT fosc 1e9\nPEWBAND_DONE\n" period
} -returnCodes error -match glob -result "*found 0*"

test result-twice "a RESULT printed twice fails" -body {
    spice::result "RESULT fosc 1e9\nRESULT fosc 2e9\n" fosc
} -returnCodes error -match glob -result "*found 2*"

test figure-nan "a figure that is not a number is never printed" -body {
    spice::figure fmax_mhz nan
} -returnCodes error -match glob -result "*not a number*"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "measurement tests: $failed of $total failed"
    exit 1
}
puts "measurement tests: all $total passed"
