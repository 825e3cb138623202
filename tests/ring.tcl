# Ring bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ring.tcl]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# Give rise times from t0 with the periods listed, each used `count` times in turn
proc rises_from {t0 pattern} {
    set out [list $t0]
    set t $t0
    foreach {count period} $pattern {
        for {set k 0} {$k < $count} {incr k} {
            set t [expr {$t + $period}]
            lappend out $t
        }
    }
    return $out
}

# Give a curve of dicts from {v f drift} triples
proc curve {triples} {
    return [lmap p $triples {dict create v [lindex $p 0] f [lindex $p 1] drift [lindex $p 2]}]
}

# Run a body with SIGNOFF_DIR and SIGNOFF_VDD set to a scratch folder and 1.8 V
proc in_scratch {body} {
    set placeholder [file join [tcltest::temporaryDirectory] ring_session_[pid]]
    file delete -force $placeholder
    file mkdir $placeholder
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $placeholder
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {uplevel 1 $body} result]
    catch {ring::close_session}
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} { unset -nocomplain ::env($name) }
    array set ::env $saved
    file delete -force $placeholder
    return [list $code $result]
}

set rc_deck "* RC for the session tests
V1 a 0 PULSE(0 1.8 0.1n 20p 20p 0.48n 1n)
R1 a b 1k
C1 b 0 0.05p
.end"

# periods in a window
puts "ring bench tests: periods in a window"

test window-period "a steady 1 ns clock measures 1 ns with no drift" -body {
    set m [ring::window_period [rises_from 0 {20 1e-9}] 2.5e-9 15.5e-9 4 10e-12]
    list [near [dict get $m period] 1e-9 1e-18] [near [dict get $m drift] 0 1e-9] \
        [near [dict get $m first] 11e-9 1e-18] [near [dict get $m last] 15e-9 1e-18]
} -result {1 1 1 1}

test window-last "the last periods in the window are measured, not the first" -body {
    set m [ring::window_period [rises_from 0 {5 1.1e-9 10 1e-9}] 0 20e-9 4 10e-12]
    near [dict get $m period] 1e-9 1e-18
} -result 1

test window-drift "a period that grows by 1% between the halves drifts by 1%" -body {
    set m [ring::window_period [rises_from 0 {2 1e-9 2 1.01e-9}] 0 10e-9 4 10e-12]
    near [dict get $m drift] [expr {0.01e-9 / 1.005e-9}] 1e-9
} -result 1

test window-few "a window with too few rises is refused" -body {
    ring::window_period [rises_from 0 {20 1e-9}] 2.5e-9 5.9e-9 4 10e-12
} -returnCodes error -result "3 rising edges between 2.500 and 5.900 ns, need 5"

test window-steps "fewer than 50 steps a cycle is refused" -body {
    ring::window_period [rises_from 0 {20 1e-9}] 0 20e-9 4 21e-12
} -returnCodes error -result "47.6 steps a cycle, fewer than 50"

test window-estimate "a step of 0 measures without the check of steps a cycle" -body {
    near [dict get [ring::window_period [rises_from 0 {20 1e-9}] 0 20e-9 4 0] period] 1e-9 1e-18
} -result 1

# settling and the band count
puts "ring bench tests: settling and the band count"

test settled "drifts within 5% of the smaller step to a neighbour pass, and report their largest share" -body {
    lassign [ring::unsettled [curve {{0.8 1000 0.0004} {0.9 980 -0.0004} {1.0 970 0.0002}}]] reasons used
    list $reasons [near $used [expr {0.0004 / (0.05 * 10.0 / 980)}] 1e-9]
} -result {{} 1}

test unsettled "a drift beyond its allowance is reported with its point" -body {
    lindex [ring::unsettled [curve {{0.8 1000 0.0} {0.9 980 0.0006} {1.0 970 0.0}}]] 0
} -result {{VCTRL 0.9000 V: the period moved 0.0600% within the point, at most 0.0510%}}

test unsettled-flat "a flat step allows no drift" -body {
    lindex [ring::unsettled [curve {{0.8 1000 0.0} {0.9 1000 1e-7}}]] 0
} -result {{VCTRL 0.9000 V: the period moved 0.0000% within the point, at most 0.0000%}}

test band-count "codes that add nothing end the bands" -body {
    ring::band_count {1.0 1.1 1.2 1.2 1.2}
} -result 3

test band-count-all "a code that adds 0.5% is a band" -body {
    ring::band_count {1.0 1.1 1.1055}
} -result 3

test band-count-again "a code that slows the ring after one that added nothing is refused" -body {
    ring::band_count {1.0 1.1 1.1 1.2}
} -returnCodes error -match glob -result "BAND code 3 slows the ring again after code 2 added nothing*"

# planning
puts "ring bench tests: planning"

test predict "the step scales the band below, the holds shift it" -body {
    lassign [ring::predict {600e-12 700e-12 800e-12} 900e-12] step periods
    list [near $step [expr {600e-12 * 900 / 800 / 52.0}] 1e-22] \
        [lmap t $periods {expr {round($t * 1e12)}}]
} -result {1 {700 800 900}}

test next-bound "the next code is bounded by one span beyond the slowest point" -body {
    expr {round([ring::next_bound {600e-12 700e-12 800e-12}] * 1e12)}
} -result 1000

test holds "the first hold starts at the band step, each later one at the step before it" -body {
    set plan [ring::holds {{0.8 1e-9} {1.0 2e-9}} 3e-9]
    set times [concat [lmap {t v} [dict get $plan pwl] {set t}] {*}[dict get $plan windows] [dict get $plan next_at] \
        {*}[dict get $plan next_window] [dict get $plan stop]]
    list [lmap {t v} [dict get $plan pwl] {set v}] [lmap x $times {format %.3f [expr {$x * 1e9}]}]
} -result {{0.8 0.8 1.0 1.0} {0.000 13.230 13.250 25.930 8.000 13.230 15.450 25.930 25.950 31.950 41.700 41.700}}

test holds-last "a run without a next code stops at the end of its last hold" -body {
    set plan [ring::holds {{0.8 1e-9}} ""]
    list [format %.3f [expr {[dict get $plan stop] * 1e9}]] [dict exists $plan next_at]
} -result {13.250 0}

test starts "code 3 from the band step and code 4 from next_at" -body {
    set s [ring::starts 3 4 20e-9]
    list [llength $s] [lmap t [lrange $s 0 3] {format %.0f [expr {$t * 1e9}]}] [lsort -unique [lrange $s 4 end]]
} -result {19 {5 5 5 20} {{}}}

test run-lines "a run sets every BAND input, VCTRL, the transient and its table" -body {
    in_scratch {
        set text [ring::run_lines sweep_3 [ring::starts 1] {0 0.8 1e-9 0.8} 10e-12 2e-9]
        list [regexp -all {alter @vb\d+\[pwl\]} $text] [regexp -line {^alter @vb0\[pwl\] = \[ 0 0 5e-09 0 5\.05e-09 1\.8 \]$} $text] \
            [regexp -line {^alter @vb1\[pwl\] = \[ 0 0 1 0 \]$} $text] [regexp -line {^tran 1e-11 2e-09 0 1e-11$} $text] \
            [regexp -line {^wrdata \S+sweep_3\.txt v\(cka\) i\(vdd\)$} $text]
    }
} -result {0 {19 1 1 1 1}}

# power and Kvco
puts "ring bench tests: power and Kvco"

test power "a steady 1 mA from 1.8 V is 1.8 mW" -body {
    set w [dict create time {0 1e-9 2e-9 3e-9} i(vdd) {-1e-3 -1e-3 -1e-3 -1e-3}]
    near [ring::power_of $w 0.5e-9 2.5e-9 1.8] 1.8 1e-12
} -result 1

test kvco "local Kvco interpolates between segment slopes and holds at the ends" -body {
    set pts {{0.8 1000} {0.9 980} {1.0 970}}
    list [expr {round([ring::kvco_at $pts 0.85])}] [expr {round([ring::kvco_at $pts 0.9])}] \
        [expr {round([ring::kvco_at $pts 1.0])}]
} -result {-200 -150 -100}

test lock-point "the lock point is taken in the band whose crossing lies nearest VM" -body {
    set curves [dict create 0 {{0.8 1100} {1.0 1000} {1.2 900}} 1 {{0.8 1050} {1.0 950} {1.2 850}}]
    lassign [ring::lock_point $curves 2 1000.0 0.95] band v
    list $band [format %.2f $v]
} -result {1 0.90}

test lock-point-none "a target no band holds is refused" -body {
    ring::lock_point [dict create 0 {{0.8 1100} {1.2 900}}] 1 600.0 1.0
} -returnCodes error -result "no band holds 600 MHz between VL and VH"

# the ngspice session
puts "ring bench tests: the ngspice session (needs ngspice)"

test session "a session runs its commands in turn and ends cleanly" -body {
    in_scratch {
        ring::open_session session $::rc_deck
        ring::send "tran 5p 3n\nwrdata [ring::wave_file one] v(b)\ndestroy all"
        ring::send "alter r1 2k\ntran 5p 3n\nwrdata [ring::wave_file two] v(b)\ndestroy all"
        ring::close_session 1
        list [file exists [ring::wave_file one]] [file exists [ring::wave_file two]] $ring::session
    }
} -result {0 {1 1 {}}}

test session-error "an ngspice error in a session is refused and ends the session" -body {
    in_scratch {
        ring::open_session session $::rc_deck
        set code [catch {ring::send "tran 5p 3n\nwrdata [ring::wave_file bad] v(nonode)"} message]
        list $code [string match {ngspice failed in session session: *} $message] $ring::session
    }
} -result {0 {1 1 {}}}

test session-timestep "a run stopped on a time step too small is refused" -body {
    in_scratch {
        ring::open_session session "* no solution once B1 switches\nI1 0 x PULSE(0 20m 0.1n 10p 10p 10n 20n)\nR1 x 0 100\nB1 x 0 I = v(x) > 0.5 ? 40m : 0\n.end"
        set code [catch {ring::send "tran 5p 3n"} message]
        list $code [string match {ngspice failed in session session: ngspice reported "Timestep too small": *} $message]
    }
} -result {0 {1 1}}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "ring bench tests: $failed of $total failed"
    exit 1
}
puts "ring bench tests: all $total passed"
