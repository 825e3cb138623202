# Pin duty bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches clkout.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# Read a case clock's edges and samples
proc clock_case {file} {
    set w [measure::read_wrdata [file join $::cases $file] {v(ck)} 10e-9]
    set t [dict get $w time]
    set v [dict get $w v(ck)]
    return [list [measure::edges $t $v 1.8] $t $v]
}

# Build the edges of a 1 ns clock whose high time is high_a for the first count_a cycles, then high_b
proc clock_edges {count_a high_a count_b high_b} {
    set out {}
    set t 0.0
    foreach {count high} [list $count_a $high_a $count_b $high_b] {
        for {set k 0} {$k < $count} {incr k} {
            lappend out [list $t rise] [list [expr {$t + $high}] fall]
            set t [expr {$t + 1e-9}]
        }
    }
    lappend out [list $t rise]
    return $out
}

# Sample a level that steps from a to b at tstep, every 0.1 ns up to tstop
proc stepped {a b tstep tstop} {
    set t {}; set v {}
    for {set k 0} {$k * 0.1e-9 <= $tstop * (1 + 1e-9)} {incr k} {
        lappend t [expr {$k * 0.1e-9}]
        lappend v [expr {$k * 0.1e-9 < $tstep ? $a : $b}]
    }
    return [list $t $v]
}

# one point's duty and drift
puts "clkout measurement tests: duty and settling of a point"

test point-known "a 40% clock measures 40% in both windows, 1 GHz, no drift" -body {
    lassign [clock_case clock_40.txt] edges t v
    set m [clkout::point $edges $t $v 10e-9 3e-9 2]
    list [near [dict get $m duty] 40.0 0.05] [near [dict get $m drift] 0.0 0.01] \
        [near [dict get $m f_mhz] 1000.0 0.5] [dict get $m cycles]
} -result {1 1 1 2}

test point-swapped "the same clock with its edges swapped measures 60%" -body {
    lassign [clock_case clock_40_inv.txt] edges t v
    near [dict get [clkout::point $edges $t $v 10e-9 3e-9 2] duty] 60.0 0.05
} -result 1

test point-drift "a duty that moves from 48% to 52% between the windows gives +4 points of drift" -body {
    lassign [stepped 0.9 0.9 0 70e-9] t v
    set m [clkout::point [clock_edges 45 0.48e-9 25 0.52e-9] $t $v 65e-9 20e-9 10]
    list [near [dict get $m duty] 52.0 1e-6] [near [dict get $m drift] 4.0 1e-6]
} -result {1 1}

test point-drift-reversed "the same move the other way gives -4 points" -body {
    lassign [stepped 0.9 0.9 0 70e-9] t v
    set m [clkout::point [clock_edges 45 0.52e-9 25 0.48e-9] $t $v 65e-9 20e-9 10]
    list [near [dict get $m duty] 48.0 1e-6] [near [dict get $m drift] -4.0 1e-6]
} -result {1 1}

test point-sense-drift "VS that steps by 2 mV between the windows gives +2 mV, and -2 mV the other way" -body {
    lassign [stepped 0.900 0.902 45e-9 70e-9] t v
    set up [clkout::point [clock_edges 35 0.5e-9 35 0.5e-9] $t $v 65e-9 20e-9 10]
    lassign [stepped 0.902 0.900 45e-9 70e-9] t v
    set down [clkout::point [clock_edges 35 0.5e-9 35 0.5e-9] $t $v 65e-9 20e-9 10]
    list [near [dict get $up sense_drift] 2e-3 2e-5] [near [dict get $down sense_drift] -2e-3 2e-5]
} -result {1 1}

test point-few-cycles "a window with fewer whole cycles than asked is refused" -body {
    lassign [clock_case clock_40.txt] edges t v
    clkout::point $edges $t $v 10e-9 3e-9 3
} -returnCodes error -result "point: 2 whole cycles from 7.1 to 9.1 ns, need 3"

test point-no-edge "a window with no rising edge after its start is refused" -body {
    lassign [clock_case clock_40.txt] edges t v
    clkout::point $edges $t $v 10e-9 0.5e-9 1
} -returnCodes error -result "point: no rising edge after 9.5 ns"

test point-garbled "an edge time that is not a number is refused" -body {
    lassign [clock_case clock_40.txt] edges t v
    clkout::point [lreplace $edges 12 12 {nan fall}] $t $v 10e-9 3e-9 2
} -returnCodes error -match glob -result "*not a finite number*"

test point-garbled-sense "a VS sample that is not a number is refused" -body {
    lassign [clock_case clock_40.txt] edges t v
    clkout::point $edges $t [lreplace $v 700 700 inf] 10e-9 3e-9 2
} -returnCodes error -match glob -result "*not a finite number*"

test time-mean-known "a level of 0.9 V for 30 ns and 1.8 V for 10 ns averages 1.125 V" -body {
    lassign [stepped 0.9 1.8 30e-9 40e-9] t v
    near [measure::time_mean $t $v 0 40e-9] 1.125 0.0025
} -result 1

test settled-still "a point whose duty and VS hold still has settled" -body {
    clkout::unsettled {duty 50.6 drift 0.01 sense_drift -0.2e-3} 0.05 0.4e-3
} -result {}

test settled-duty "a duty drift of 0.06 points, either sign, has not settled" -body {
    list [clkout::unsettled {duty 50.6 drift 0.06 sense_drift 0} 0.05 0.4e-3] \
        [clkout::unsettled {duty 50.6 drift -0.06 sense_drift 0} 0.05 0.4e-3]
} -result {{duty moved 0.060 % between the last two windows (at most 0.050)} {duty moved -0.060 % between the last two windows (at most 0.050)}}

test settled-turn "at the turn of a ringing response the duty stands still while VS moves: not settled" -body {
    list [clkout::unsettled {duty 50.6 drift 0.0 sense_drift -0.8e-3} 0.05 0.4e-3] \
        [clkout::unsettled {duty 50.6 drift 0.0 sense_drift 0.8e-3} 0.05 0.4e-3]
} -result {{VS moved -0.80 mV between the last two windows (at most 0.40)} {VS moved 0.80 mV between the last two windows (at most 0.40)}}

test settled-garbled "a drift that is not a number has not settled" -body {
    list [clkout::unsettled {duty 50.6 drift nan sense_drift 0} 0.05 0.4e-3] \
        [clkout::unsettled {duty 50.6 drift 0 sense_drift inf} 0.05 0.4e-3]
} -result {{duty drift is not a finite number: nan} {VS drift is not a finite number: inf}}

# a pin that has stopped
puts "clkout measurement tests: a pin that has stopped"

test stopped-low "a pin held low through both windows reads 0%, with VS's drift" -body {
    lassign [stepped 0.0 0.0 0 65e-9] t pin
    lassign [stepped 0.020 0.018 45e-9 65e-9] - vs
    set m [clkout::stopped [clock_edges 3 0.5e-9 0 0] $t $pin $vs 65e-9 20e-9 1.8]
    list [dict get $m duty] [dict get $m stopped] [near [dict get $m sense_drift] -0.002 1e-5]
} -result {0.0 1 1}

test stopped-high "a pin held high through both windows reads 100%" -body {
    lassign [stepped 1.8 1.8 0 65e-9] t pin
    dict get [clkout::stopped {{1e-9 rise}} $t $pin $pin 65e-9 20e-9 1.8] duty
} -result 100.0

test stopped-running "a pin with edges in the windows is left to the point's measurement" -body {
    lassign [stepped 0.0 0.0 0 65e-9] t pin
    dict size [clkout::stopped [clock_edges 65 0.5e-9 0 0] $t $pin $pin 65e-9 20e-9 1.8]
} -result 0

test stopped-small-swing "a pin with no edge that still crosses VDD/2 is refused" -body {
    lassign [stepped 0.85 0.95 50e-9 65e-9] t pin
    clkout::stopped {} $t $pin $pin 65e-9 20e-9 1.8
} -returnCodes error -match glob -result "stopped: the pin has no edge from 25.0 to 65.0 ns but runs from 0.850 to 0.950 V"

test stopped-garbled "a pin sample that is not a number is refused" -body {
    lassign [stepped 0.0 0.0 0 65e-9] t pin
    clkout::stopped {} $t [lreplace $pin 400 400 nan] $pin 65e-9 20e-9 1.8
} -returnCodes error -match glob -result "stopped: a pin sample is not a finite number*"

# worst of the points
puts "clkout measurement tests: worst of the points"

test farthest-orders "the duty farthest from 50% is picked, fed in both orders" -body {
    set d {50.6 46.2 52.9 49.1}
    list [clkout::farthest $d] [clkout::farthest [lreverse $d]]
} -result {46.2 46.2}

test farthest-high "a high duty farthest from 50% keeps its side, in both orders" -body {
    set d {50.6 48.2 53.9 49.1}
    list [clkout::farthest $d] [clkout::farthest [lreverse $d]]
} -result {53.9 53.9}

test farthest-empty "no points is an error, not 50%" -body {
    clkout::farthest {}
} -returnCodes error -match glob -result "*empty*"

test farthest-garbled "a duty that is not a number is refused" -body {
    clkout::farthest {50.5 nan 49.0}
} -returnCodes error -match glob -result "*not a finite number*"

# band search
puts "clkout measurement tests: band search"

test frequency-known "rises 1 ns apart read 1000 MHz, rises 0.5 ns apart 2000 MHz" -body {
    set one {}; set half {}
    for {set k 0} {$k < 8} {incr k} { lappend one [expr {$k * 1e-9}]; lappend half [expr {$k * 0.5e-9}] }
    lassign [clkout::window_frequency $one 0.5e-9 3.6e-9] kind_one f_one
    lassign [clkout::window_frequency $half 0.2e-9 3.3e-9] kind_half f_half
    list $kind_one [near $f_one 1000.0 1e-6] $kind_half [near $f_half 2000.0 1e-6]
} -result {exact 1 exact 1}

test frequency-bound "one rise in a 3 ns window bounds the frequency below 667 MHz" -body {
    lassign [clkout::window_frequency {0.5e-9 4.2e-9} 1e-9 4e-9] kind f
    list $kind [near $f 666.667 0.001]
} -result {below 1}

test frequency-garbled "a rise that is not a number is refused" -body {
    clkout::window_frequency {1e-9 nan 3e-9} 0 4e-9
} -returnCodes error -match glob -result "*not a finite number*"

test frequency-order "rises out of time order are refused" -body {
    clkout::window_frequency {1e-9 3e-9 2e-9} 0 4e-9
} -returnCodes error -match glob -result "*out of time order*"

test frequency-empty "an empty window is refused" -body {
    clkout::window_frequency {1e-9 2e-9} 3e-9 3e-9
} -returnCodes error -match glob -result "*empty*"

# A band table: code -> VL and VH frequencies, MHz, the codes above 4 adding nothing
proc bands_table {} {
    set table [dict create]
    foreach {code f_vl f_vh} {
        0 1480 1160  1 1330 1060  2 1200 973  3 1089 897  4 993 830  5 993.2 830.1  6 993.1 830.2
    } {
        dict set table $code vl [list exact $f_vl]
        dict set table $code vh [list exact $f_vh]
    }
    dict set table 7 vl {below 666.7}
    dict set table 7 vh {below 666.7}
    return $table
}

test bands-known "the codes whose VL..VH range holds 1 GHz are picked" -body {
    clkout::holding_bands [bands_table] 1000.0 0.0
} -result {2 3}

test bands-guard "a 1% guard takes in the code that reaches 993 MHz at VL" -body {
    clkout::holding_bands [bands_table] 1000.0 0.01
} -result {2 3 4}

test bands-order "the pick does not depend on the order of the table" -body {
    set table [bands_table]
    set reversed [dict create]
    foreach code [lreverse [dict keys $table]] { dict set reversed $code [dict get $table $code] }
    clkout::holding_bands $reversed 1000.0 0.01
} -result {2 3 4}

test sample-stop-middle "a sample stops in the band whose 1 GHz point is nearest mid-range, at the interpolated VCTRL" -body {
    set table [dict create 1 {vl {exact 1100} vh {exact 950}} 2 {vl {exact 1040} vh {exact 900}}]
    lassign [clkout::sample_stop $table {1 2} 0.8 1.4 1000.0] band v
    list $band [near $v [expr {0.8 + 0.6 * 100.0 / 150.0}] 1e-9]
} -result {1 1}

test sample-stop-unmeasured "a sample with no band of measured range is an error" -body {
    clkout::sample_stop [dict create 1 {vl {below 900} vh {exact 950}}] {1} 0.8 1.4 1000.0
} -returnCodes error -match glob -result "sample_stop: no band holding 1000 MHz*"

test bands-none "a target outside every band is an error" -body {
    clkout::holding_bands [bands_table] 2000.0 0.01
} -returnCodes error -match glob -result "no band holds 2000 MHz*"

test bands-garbled "a frequency that is not a number is refused" -body {
    set table [bands_table]
    dict set table 3 vh {exact nan}
    clkout::holding_bands $table 1000.0 0.01
} -returnCodes error -match glob -result "*code 3 has frequency nan*"

test bands-inverted "a code that runs faster at VH than at VL is refused" -body {
    set table [bands_table]
    dict set table 2 vh {exact 1300}
    clkout::holding_bands $table 1000.0 0.01
} -returnCodes error -match glob -result "*code 2 runs faster at VH*"

# a mismatch sample's search
puts "clkout measurement tests: a mismatch sample's search"

set window_lines "RESULT window 0 0 5e-09\nRESULT window 1 0 9.002e-09\nRESULT window 1 1 1.5004e-08\nRESULT window 0 1 1.9006e-08\n"

test search-windows-known "each window starts a settling time after its code and ends a dwell after it" -body {
    set windows [clkout::search_windows $window_lines 1e-9 4e-9]
    list [lmap w $windows {lrange $w 0 1}] [near [lindex $windows 2 2] 16.004e-9 1e-15] \
        [near [lindex $windows 2 3] 19.004e-9 1e-15]
} -result {{{0 vl} {1 vl} {1 vh} {0 vh}} 1 1}

test search-windows-order "codes that do not run up at VL and back down at VH are refused" -body {
    clkout::search_windows [string map {{window 0 1} {window 2 1}} $window_lines] 1e-9 4e-9
} -returnCodes error -match glob -result "the search's windows are out of order*"

test search-windows-end "a code read at the wrong end of VCTRL is refused" -body {
    clkout::search_windows [string map {{window 1 1} {window 1 0}} $window_lines] 1e-9 4e-9
} -returnCodes error -match glob -result "the search's windows are out of order*"

test search-windows-none "a log without windows is refused" -body {
    clkout::search_windows "RESULT pauses 4\n" 1e-9 4e-9
} -returnCodes error -match glob -result "the search's windows are out of order*"

test search-windows-garbled "a window start that is not a number is refused" -body {
    clkout::search_windows [string map {1.5004e-08 nan} $window_lines] 1e-9 4e-9
} -returnCodes error -result "search window of code 1 starts at nan"

# The band table cut after its first code that falls short at VL, as a sample's search leaves it
proc cut_table {last} {
    set table [bands_table]
    foreach code [dict keys $table] {
        if {$code > $last} { dict unset table $code }
    }
    return $table
}

test search-reach-short "a search that ends at a code falling short of 1 GHz at VL passes" -body {
    clkout::search_reach [cut_table 4] 20 1000.0 0.002
} -result {}

test search-reach-slow "a last code too slow to read at VL passes" -body {
    clkout::search_reach [cut_table 7] 20 1000.0 0.002
} -result {}

test search-reach-early "a search that ends at a code still reaching 1 GHz at VL is refused" -body {
    clkout::search_reach [cut_table 3] 20 1000.0 0.002
} -returnCodes error -result "the search stopped at code 3, which still reaches 1000 MHz at VL (1089.0 MHz)"

test search-reach-guard "a last code within the guard of 1 GHz is refused" -body {
    clkout::search_reach [cut_table 4] 20 1000.0 0.01
} -returnCodes error -match glob -result "the search stopped at code 4*"

test search-reach-all "a search that reached the last code passes whatever it measured there" -body {
    clkout::search_reach [cut_table 3] 4 1000.0 0.002
} -result {}

test search-cut-same-bands "the cut table gives the bands of the whole one" -body {
    list [expr {[clkout::holding_bands [cut_table 4] 1000.0 0.002] eq [clkout::holding_bands [bands_table] 1000.0 0.002]}] \
        [clkout::holding_bands [cut_table 4] 1000.0 0.002]
} -result {1 {2 3}}

# pauses and stops of the main run
puts "clkout measurement tests: pauses and stops of the main run"

set pause_lines "1 : condition met: stop  when time > 8.5e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n2 : condition met: stop  when time > 9.5e-08\ndoAnalyses: pause requested\n\nsimulation interrupted\n"

test pauses-clean "two pauses are counted and leave nothing behind" -body {
    lassign [clkout::pauses $pause_lines] count rest
    list $count [string trim $rest]
} -result {2 {}}

test pauses-other "a line beside the pauses stays, for the log check to refuse" -body {
    lassign [clkout::pauses "${pause_lines}Error: no such vector v(xo.vc)\n"] count rest
    list $count [catch {spice::check_messages $rest inline}]
} -result {2 1}

test pauses-edge-search "the edge searches' own misses on a stopped pin are dropped, and no other measure's" -body {
    set miss "\nError: measure  edge_b  when(WHEN) : out of interval\n"
    lassign [clkout::pauses "${pause_lines}${miss}"] count rest
    set other [clkout::pauses "${pause_lines}\nError: measure  pin_b  when(WHEN) : out of interval\n"]
    list $count [string trim $rest] [catch {spice::check_messages [lindex $other 1] inline}]
} -result {2 {} 1}

test pauses-foreign "a pause followed by another doAnalyses message is refused" -body {
    clkout::pauses "1 : condition met: stop  when time > 8.5e-08\ndoAnalyses: Timestep too small\n\nsimulation interrupted\n"
} -returnCodes error -match glob -result "pause 1 is followed by \"doAnalyses: Timestep too small\"*"

test pauses-cut "a pause cut before its interruption line is refused" -body {
    clkout::pauses "1 : condition met: stop  when time > 8.5e-08\ndoAnalyses: pause requested\n"
} -returnCodes error -match glob -result "pause 1 is followed by*"

set stepped_lines "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n3 : condition met: stop  when time > 8.5e-08\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n4 : condition met: stop  when time > 9.5e-08\ndoAnalyses: pause requested\n\nsimulation interrupted\n"

test pauses-stepped "after gmin stepping found the operating point, the first pause may repeat its failed attempt" -body {
    lassign [clkout::pauses $stepped_lines] count rest
    list $count [catch {spice::check_messages $rest inline}] [llength [split [string trim $rest] \n]]
} -result {2 0 2}

test pauses-stepped-later "a second pause that repeats an error message is refused" -body {
    clkout::pauses [string map {{doAnalyses: pause requested} {doAnalyses: Too many iterations without convergence}} $stepped_lines]
} -returnCodes error -match glob -result "pause 2 is followed by \"doAnalyses: Too many iterations*"

test pauses-not-stepped "without a completed stepping note, a first pause that repeats an error is refused" -body {
    clkout::pauses [string map {{Note: Dynamic gmin stepping completed} {Warning: Dynamic gmin stepping failed}} $stepped_lines]
} -returnCodes error -match glob -result "pause 1 is followed by \"doAnalyses: Too many iterations*"

test stops-known "the stops' end times and flags are read in order" -body {
    clkout::stop_ends "RESULT stop 0 3.1E-07 1\nRESULT stop 1 4.5E-07 0\nRESULT pauses 30\n" 2
} -result {{0 3.1E-07 1} {1 4.5E-07 0}}

test stops-missing "a stop the log lacks is an error" -body {
    clkout::stop_ends "RESULT stop 0 3.1E-07 1\n" 2
} -returnCodes error -result "the main run reported 1 stops of 2, the last of them settled"

test stops-cut "a tour that ends at a stop that did not settle reports the stops it reached" -body {
    clkout::stop_ends "RESULT stop 0 3.1E-07 1\nRESULT stop 1 1.1E-06 0\n" 3
} -result {{0 3.1E-07 1} {1 1.1E-06 0}}

test stops-went-on "a tour that went on after a stop that did not settle is refused" -body {
    clkout::stop_ends "RESULT stop 0 3.1E-07 0\nRESULT stop 1 4.5E-07 1\n" 2
} -returnCodes error -result "stop 0 did not settle, and the tour went on after it"

test stops-order "stops reported out of order are refused" -body {
    clkout::stop_ends "RESULT stop 1 3.1E-07 1\nRESULT stop 0 4.5E-07 1\n" 2
} -returnCodes error -result "the main run reported stop 1 in place of stop 0"

test stops-ran-out "a run that reached its stop time is an error, naming the open stop" -body {
    clkout::stop_ends "RESULT stop 0 3.1E-07 1\nRESULT ran_out 1\n" 2
} -returnCodes error -result "the main run reached its stop time with stop 1 of 2 still open"

test stops-garbled "an end time that is not a number is refused" -body {
    clkout::stop_ends "RESULT stop 0 nan 1\nRESULT stop 1 4.5E-07 1\n" 2
} -returnCodes error -result "stop 0 ends at nan"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "clkout measurement tests: $failed of $total failed"
    exit 1
}
puts "clkout measurement tests: all $total passed"
