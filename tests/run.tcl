# Measurement library tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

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

# Collect 1 for each value a command refuses with the expected message
proc refusals {command values pattern} {
    set out {}
    foreach x $values {
        set code [catch {uplevel #0 [string map [list @ [list $x]] $command]} message]
        lappend out [expr {$code == 1 && [string match $pattern $message]}]
    }
    return $out
}

set nonfinite {nan -nan NaN +nan NaN(1) inf -inf Inf INF Infinity -Infinity 1e999 -1e999 1.#INF -1.#IND 1.#QNAN}

# edges, period and duty
puts "measurement tests: edges, period and duty"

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

test edges-nonfinite "an edge time that is not finite is refused in every spelling" -body {
    refusals {measure::duty [list {1e-9 rise} [list @ fall] {3e-9 rise}]} $::nonfinite "*edge time is not a finite number*"
} -result [lrepeat 16 1]

test period-short "a period needs two rising edges" -body {
    measure::period {{1e-9 rise} {1.5e-9 fall}}
} -returnCodes error -match glob -result "*fewer than two*"

# narrowest pulse
puts "measurement tests: narrowest pulse"

test pulse-runt "the runt at the gate is the narrowest pulse: 15% of the period" -body {
    set w [measure::read_wrdata [case runt.txt] {v(clkout)} 10e-9]
    set e [measure::edges [dict get $w time] [dict get $w v(clkout)] 1.8]
    near [measure::min_pulse_pct $e 1e-9] 15.0 0.5
} -result 1

test pulse-clean "a clean 40% clock's narrowest pulse is its high phase" -body {
    near [measure::min_pulse_pct [clock_edges clock_40.txt v(ck)] 1e-9] 40.0 0.1
} -result 1

test pulse-period-infinite "an infinite period is refused, not read as a zero pulse" -body {
    measure::min_pulse_pct [clock_edges clock_40.txt v(ck)] inf
} -returnCodes error -match glob -result "*positive and finite*"

# phase error
puts "measurement tests: phase error"

proc ref_fb {file} {
    set w [measure::read_wrdata [case $file] {v(ref) v(fb)} 100e-9]
    set t [dict get $w time]
    set r [measure::times [measure::edges $t [dict get $w v(ref)] 1.8] rise]
    set f [measure::times [measure::edges $t [dict get $w v(fb)] 1.8] rise]
    return [list $r $f]
}

test phase-late "FB 150 ps late reads +150 ps on every edge" -body {
    lassign [ref_fb ref_fb.txt] r f
    set pe [measure::phase_errors $r $f]
    list [llength $pe] [near [measure::worst $pe min] 150e-12 1e-13] [near [measure::worst $pe max] 150e-12 1e-13]
} -result {5 1 1}

test phase-swapped "REF and FB swapped read -150 ps" -body {
    lassign [ref_fb ref_fb.txt] r f
    near [measure::worst_abs [measure::phase_errors $f $r]] -150e-12 1e-13
} -result 1

test phase-order "edge times out of order are refused" -body {
    measure::phase_errors {0 20e-9 40e-9} {20.1e-9 0.1e-9}
} -returnCodes error -match glob -result "*out of order*"

test phase-gap "an FB edge after REF has stopped is refused, naming the edge" -body {
    lassign [ref_fb ref_fb_gap.txt] r f
    list [llength $r] [llength $f] [catch {measure::phase_errors $r $f} message] $message
} -match glob -result {3 5 1 {phase_errors: feedback edge 4 at 6.11*e-08 s is 2.01*e-08 s from the nearest reference edge, more than half the reference period of 2e-08 s}}

test phase-gap-paired "the FB edges that have a REF edge beside them still read +150 ps" -body {
    lassign [ref_fb ref_fb_gap.txt] r f
    set pe [measure::phase_errors $r [lrange $f 0 2]]
    list [llength $pe] [near [measure::worst $pe min] 150e-12 1e-13] [near [measure::worst $pe max] 150e-12 1e-13]
} -result {3 1 1}

test phase-early "an FB edge more than half a period before the first REF edge is refused" -body {
    measure::phase_errors {20e-9 40e-9 60e-9} {5e-9 20.1e-9}
} -returnCodes error -match glob -result "phase_errors: feedback edge 1 at 5e-09 s*"

test phase-half "an FB edge half a period from REF is paired, one just past it is refused" -body {
    list [measure::phase_errors {0 0.25 0.5} {0.625}] [catch {measure::phase_errors {0 0.25 0.5} {0.6251}}]
} -result {0.125 1}

test phase-one-ref "one REF edge gives no period, so no pairing" -body {
    measure::phase_errors {1e-9} {1.1e-9}
} -returnCodes error -match glob -result "*fewer than two reference edges*"

test phase-nonfinite "an edge time that is not finite is refused in every spelling" -body {
    refusals {measure::phase_errors [list 0 @ 40e-9] {20.1e-9}} $::nonfinite "*not a finite number*"
} -result [lrepeat 16 1]

# worst, mean and figures of a set
puts "measurement tests: worst of a set"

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
} -returnCodes error -match glob -result "*not a finite number*"

test worst-nonfinite "worst refuses a value that is not finite, in every spelling and sense" -body {
    concat [refusals {measure::worst [list 1.0 @ 2.0] max} $::nonfinite "worst: not a finite number:*"] \
           [refusals {measure::worst [list 1.0 @ 2.0] min} $::nonfinite "worst: not a finite number:*"]
} -result [lrepeat 32 1]

test worst-abs-nonfinite "worst_abs refuses a value that is not finite, in every spelling" -body {
    refusals {measure::worst_abs [list 1.0 @ 2.0]} $::nonfinite "worst_abs: not a finite number:*"
} -result [lrepeat 16 1]

test mean-nonfinite "mean refuses a value that is not finite, in every spelling" -body {
    refusals {measure::mean [list 1.0 @ 2.0]} $::nonfinite "mean: not a finite number:*"
} -result [lrepeat 16 1]

test mean-overflow "a mean whose sum overflows is refused" -body {
    measure::mean {1e308 1e308}
} -returnCodes error -match glob -result "*overflows*"

test finite-spellings "only finite numbers count as finite" -body {
    list [lmap x $::nonfinite {measure::finite $x}] [lmap x {0 1.5 -2e-12 1e308 0x10} {measure::finite $x}] \
         [lmap x {{} abc 1.2.3} {measure::finite $x}]
} -result [list [lrepeat 16 0] {1 1 1 1 1} {0 0 0}]

# truncated and non-finite ngspice tables
puts "measurement tests: time mean"

test time-mean-ramp "a ramp v = t averages to the window's midpoint" -body {
    near [measure::time_mean {0 1} {0 1} 0.2 0.6] 0.4 1e-12
} -result 1

test time-mean-square "a 25% square wave of 2 V averages to 0.5 V over whole periods" -body {
    set t {}; set v {}
    for {set k 0} {$k < 4} {incr k} {
        lappend t [expr {$k}] [expr {$k + 0.25}] [expr {$k + 0.25 + 1e-9}] [expr {$k + 1 - 1e-9}]
        lappend v 2.0 2.0 0.0 0.0
    }
    near [measure::time_mean $t $v 0 3] 0.5 1e-6
} -result 1

test time-mean-repeated "a repeated time point adds nothing" -body {
    near [measure::time_mean {0 0.5 0.5 1} {1 1 3 3} 0 1] 2.0 1e-12
} -result 1

test time-mean-outside "a window outside the samples is refused" -body {
    measure::time_mean {0 1} {0 1} 0.5 1.5
} -returnCodes error -match glob -result "*outside the run*"

test time-mean-empty "an empty window is refused" -body {
    measure::time_mean {0 1} {0 1} 0.5 0.5
} -returnCodes error -match glob -result "*is empty*"

test time-mean-garbled "a sample that is not a number is refused" -body {
    measure::time_mean {0 0.5 1} {0 nan 1} 0 1
} -returnCodes error -match glob -result "*not a finite number*"

test time-mean-backwards "time going back is refused" -body {
    measure::time_mean {0 0.6 0.5 1} {0 1 1 0} 0 1
} -returnCodes error -match glob -result "*time goes back*"

puts "measurement tests: ngspice tables"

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

test read-no-newline "a table whose last row is whole but has lost its newline fails" -body {
    measure::read_wrdata [case ngspice_no_newline.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*does not end with a newline*"

test read-cut-mantissa "a last row cut mid-number, then closed with a newline, fails" -body {
    measure::read_wrdata [case ngspice_cut_mantissa.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*was cut: 7.381 is not a whole number as ngspice writes it"

test read-cut-mantissa-no-newline "a last row cut mid-number fails" -body {
    measure::read_wrdata [case ngspice_cut_mantissa_no_newline.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*does not end with a newline*"

test read-cut-exponent "a last row cut in an exponent fails" -body {
    measure::read_wrdata [case ngspice_cut_exponent.txt] {v(a) v(b)} 3e-9
} -returnCodes error -match glob -result "*was cut: 7.38102805e-0 is not a whole number as ngspice writes it"

test read-cut-exponent-digit "a last value cut from e-105 to e-10, a valid shorter number, fails" -body {
    measure::read_wrdata [case cut_exponent_digit.txt] {v(a) v(b)} 1e-9
} -returnCodes error -match glob -result "*line 12, was cut: it lacks the space ngspice writes after each value"

foreach {slug spelling} {
    nan nan  nan_negative -nan  nan_mixed NaN  nan_payload NaN(1)  nan_time nan
    inf inf  inf_negative -inf  inf_mixed Inf  inf_upper INF  infinity Infinity  infinity_negative -Infinity
    inf_msvc 1.#INF  ind_msvc -1.#IND  qnan_msvc 1.#QNAN  overflow 1e999
} {
    test read-nonfinite-$slug "a table holding $spelling fails, naming the line" -body {
        measure::read_wrdata [case nonfinite_$slug.txt] {v(a) v(b)} 1e-9
    } -returnCodes error -result "waveform [case nonfinite_$slug.txt] has a value that is not a finite number at line 5: $spelling"
}

# ngspice logs
puts "measurement tests: ngspice logs"

test log-ok "a whole ngspice log passes" -body {
    spice::check_log [file_text ngspice_ok.log] ngspice_ok.log
} -result {}

test log-cut "an ngspice log cut before its closing marker fails" -body {
    spice::check_log [file_text ngspice_cut.log] ngspice_cut.log
} -returnCodes error -match glob -result "*did not finish*"

test log-error "an error line in an otherwise whole log fails" -body {
    spice::check_log "Error: no such vector v(x)\nPEWBAND_DONE\n" inline
} -returnCodes error -match glob -result "*ngspice reported*"

test log-error-line "an error line that names no listed message fails" -body {
    spice::check_log "Error: unknown subckt: x9\nPEWBAND_DONE\n" inline
} -returnCodes error -result "ngspice printed an error: Error: unknown subckt: x9 (inline)"

test log-case-blind "messages are matched in any case" -body {
    spice::check_log "TRAN:  TIMESTEP TOO SMALL; time = 3e-09\nPEWBAND_DONE\n" inline
} -returnCodes error -match glob -result "ngspice reported \"Timestep too small\": *"

foreach {slug message} {
    timestep "Timestep too small"  op_failed "Transient op failed"  gmin "gmin stepping failed"
    source_stepping "source stepping failed"  solution_failed "solution failed"
    op_point_failed "operating point failed"  singular "singular"
    iterations "Too many iterations without convergence"  iteration_limit "iteration limit reached"
    nonconvergence "non-convergence"  trouble "trouble with"  pause "pause requested"
    not_started "simulation not started"  no_simulations "no simulations run"  interrupted "interrupted"
    killing "Killing, since"  aborted "aborted"  doanalyses "doAnalyses"  internal_error "internal error"
    fatal_error "fatal error"  fpe "floating point exception"  memory "out of memory"
    segfault "Segmentation fault"  signal "received signal"  core_dumped "core dumped"
    no_vector "no such vector"  modelname "could not find a valid modelname"
} {
    test log-message-$slug "a whole log with \"$message\" in it fails, naming the message" -body {
        spice::check_log [file_text log_$slug.log] log_$slug.log
    } -returnCodes error -match glob -result "ngspice reported \"$message\": * (log_$slug.log)"
}

foreach {slug message} {
    pause "pause requested"  timestep "Timestep too small"  op "gmin stepping failed"  singular "singular"
} {
    test log-run-$slug "the log of deck_$slug.sp, marker and all, fails on \"$message\"" -body {
        set log [file_text log_run_$slug.log]
        list [regexp -line {^PEWBAND_DONE\s*$} $log] [catch {spice::check_log $log log_run_$slug.log} reason] \
            [string match "ngspice reported \"$message\": *" $reason]
    } -result {1 1 1}
}

# spice::run on ngspice itself
puts "measurement tests: spice::run (needs ngspice)"

proc run_in_scratch {name deck} {
    set scratch [file tempfile placeholder]
    close $scratch
    file delete $placeholder
    file mkdir $placeholder
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $placeholder
    set code [catch {spice::run $name $deck} result]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $placeholder
    return [list $code $result]
}

test run-ok "spice::run returns the log of a whole run" -body {
    lassign [run_in_scratch run_ok [file_text deck_ok.sp]] code log
    list $code [regexp -line {^PEWBAND_DONE\s*$} $log]
} -result {0 1}

test run-pause "spice::run refuses a run that a stop command paused, exit code 0 and marker notwithstanding" -body {
    lassign [run_in_scratch run_pause [file_text deck_pause.sp]] code message
    list $code $message
} -match glob -result {1 {ngspice failed on run_pause.sp: ngspice reported "pause requested": doAnalyses: pause requested (*run_pause.err)}}

# results and figures
puts "measurement tests: results and figures"

test result-missing "a RESULT the deck never printed fails" -body {
    spice::result "RESULT fosc 1e9\nPEWBAND_DONE\n" period
} -returnCodes error -match glob -result "*found 0*"

test result-twice "a RESULT printed twice fails" -body {
    spice::result "RESULT fosc 1e9\nRESULT fosc 2e9\n" fosc
} -returnCodes error -match glob -result "*found 2*"

test result-nonfinite "a RESULT that is not finite fails in every spelling" -body {
    refusals {spice::result "RESULT fosc @\n" fosc} $::nonfinite "RESULT fosc is not a finite number*"
} -result [lrepeat 16 1]

test host-path-below "a file below the working folder is named from it" -body {
    spice::host_path /work/p/build/signoff/pewband/spec/loop/tt/host.vvp /work/p
} -result build/signoff/pewband/spec/loop/tt/host.vvp

test host-path-beside "a file beside the working folder is named through its parent" -body {
    spice::host_path /work/run/host.vvp /work/p
} -result ../run/host.vvp

test host-path-capitals-above "capitals above the working folder do not reach the path" -body {
    spice::host_path /work/Team/p/build/host.vvp /work/Team/p
} -result build/host.vvp

test host-path-capitals "a path that keeps a capital is refused, since ngspice would lower it" -body {
    list [catch {spice::host_path /work/p/Build/host.vvp /work/p} message] [string match "*holds capitals*" $message]
} -result {1 1}

test host-path-itself "the working folder itself is no file" -body {
    catch {spice::host_path /work/p /work/p}
} -result 1

test figure-nan "a figure that is not a number is never printed" -body {
    spice::figure fmax_mhz nan
} -returnCodes error -match glob -result "*not a finite number*"

test figure-nonfinite "a figure that is not finite is never printed, in every spelling" -body {
    refusals {spice::figure fmax_mhz @} $::nonfinite "figure fmax_mhz is not a finite number*"
} -result [lrepeat 16 1] -output ""

test figure-ok "a finite figure prints as name = value" -body {
    spice::figure fmax_mhz 1234.25
} -output "fmax_mhz = 1234\n"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "measurement tests: $failed of $total failed"
    exit 1
}
puts "measurement tests: all $total passed"
