# Flow bench report tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases]

proc case {name} { return [file join $::cases $name] }

# Figures that flow/final.tcl writes
puts "flow tests: figure report"

test figures-known "every figure of the known report is read as written" -body {
    set figures [flow::read_figures [case flow_figures.rpt]]
    list [dict size $figures] [dict get $figures setup_slack_slow] [dict get $figures hold_slack_fast] \
        [dict get $figures cell_count] [dict get $figures cell_area_um2] [dict get $figures power_fast_mw]
} -result {12 0.4125 -0.0312 1834 14210.7 0.5120}

test figures-missing "a missing report fails" -body {
    flow::read_figures [case flow_figures_absent.rpt]
} -returnCodes error -match glob -result "*flow_figures_absent.rpt is missing"

test figures-truncated "a report cut in its ninth line fails" -body {
    flow::read_figures [case flow_figures_truncated.rpt]
} -returnCodes error -match glob -result "*does not end with its end line"

test figures-garbled "a cut exponent fails, naming the figure" -body {
    flow::read_figures [case flow_figures_garbled.rpt]
} -returnCodes error -match glob -result "*setup_slack_fast is not a number: 2.05e"

test figures-repeated "a figure given twice fails" -body {
    flow::read_figures [case flow_figures_repeated.rpt]
} -returnCodes error -match glob -result "*cell_count given twice"

# Detailed router's log
puts "flow tests: router log"

test route-known "the last iteration's count is taken" -body {
    flow::route_violations [case flow_route.log]
} -result 3

test route-missing "a missing log fails" -body {
    flow::route_violations [case flow_route_absent.log]
} -returnCodes error -match glob -result "*flow_route_absent.log is missing"

test route-truncated "a log cut before the router's end fails" -body {
    flow::route_violations [case flow_route_truncated.log]
} -returnCodes error -match glob -result "*the router did not finish"

test route-garbled "a count that is not a number fails" -body {
    flow::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result "*violation count is not a number*"

# KLayout's DRC report
puts "flow tests: KLayout DRC report"

test drc-known "two markers are counted" -body {
    flow::drc_violations [case flow_drc.lyrdb]
} -result 2

test drc-clean "a report without markers counts none" -body {
    flow::drc_violations [case flow_drc_clean.lyrdb]
} -result 0

test drc-missing "a missing report fails" -body {
    flow::drc_violations [case flow_drc_absent.lyrdb]
} -returnCodes error -match glob -result "*flow_drc_absent.lyrdb is missing"

test drc-truncated "a report cut inside a marker fails" -body {
    flow::drc_violations [case flow_drc_truncated.lyrdb]
} -returnCodes error -match glob -result "*is not a whole KLayout report"

test drc-garbled "a report with no report database fails" -body {
    flow::drc_violations [case flow_drc_garbled.lyrdb]
} -returnCodes error -match glob -result "*is not a whole KLayout report"

# Sum of violations
puts "flow tests: sum"

test sum-known "router, DRC, electrical and antenna violations add up" -body {
    flow::violations [flow::read_figures [case flow_figures.rpt]] 3 2
} -result 8

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "flow report tests: $failed of $total failed"
    exit 1
}
puts "flow report tests: all $total passed"
