# Dividers bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(SIGNOFF_VDD) 1.8
source [file join $root benches dividers.tcl]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# Stand in for a divider that passes up to `limit`, counting its runs
proc div::fake_ok {f k} {
    variable limit
    variable runs
    incr runs
    return [expr {$f <= $limit}]
}

# Search the grid as the bench did before, by bisection with both ends checked first
proc bisect {} {
    set lo $div::lo
    set hi $div::hi
    if {![div::fake_ok $lo lo]} { error "low end fails" }
    if {[div::fake_ok $hi hi]} { return $hi }
    set a $lo
    set b $hi
    for {set i 0} {$i < 4} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        if {[div::fake_ok $m $i]} { set a $m } else { set b $m }
    }
    return $a
}

proc search {limit guess} {
    set div::limit $limit
    set div::runs 0
    set f [div::fmax fake $guess]
    return [list $f $div::runs]
}

# toggle search
puts "dividers tests: toggle search"

test search-bisection "every limit and start give the bisection's grid point" -body {
    set df [expr {($div::hi - $div::lo) / $div::grid}]
    set wrong {}
    foreach limit {0.25e9 0.7e9 1.1e9 2.0e9 2.64e9 3.0e9 4.1e9 5.5e9 5.6e9 6.1e9 7.6e9} {
        set div::limit $limit
        set want [bisect]
        foreach guess {0.1e9 0.2e9 0.9e9 2.5e9 4.1e9 5.6e9 7.5e9 8e9 9e9} {
            lassign [search $limit $guess] got
            if {$got != $want} { lappend wrong "$limit from $guess: $got, not $want" }
        }
    }
    set wrong
} -result {}

test search-runs "a start on either side of the edge takes two points after the low end" -body {
    set df [expr {($div::hi - $div::lo) / $div::grid}]
    set edge [expr {$div::lo + 11 * $df}]
    list [search [expr {$edge + 1e6}] $edge] [search [expr {$edge + 1e6}] [expr {$edge + $df}]]
} -result {{5562500000.0 3} {5562500000.0 3}}

test search-far "a start four points below the edge takes six points after the low end" -body {
    set df [expr {($div::hi - $div::lo) / $div::grid}]
    lindex [search [expr {$div::lo + 11 * $df}] [expr {$div::lo + 7 * $df}]] 1
} -result 7

test search-top "a divider that passes everywhere returns the top with a note" -body {
    search 9e9 5e9
} -result {8e9 8} -output "*lower bound*" -match glob

test search-low "a divider that fails at the low end is refused" -body {
    search 0.1e9 5e9
} -returnCodes error -match glob -result "*does not divide right even at 0.2 GHz*"

# ring settling
puts "dividers tests: ring settling"

# Rising edges of a ring that starts after `t0`, with alternate periods p1 and p2 from its second cycle
proc ring_rises {t0 first p1 p2 cycles} {
    set t [expr {$t0 + $first}]
    set out [list $t0 $t]
    for {set i 0} {$i < $cycles} {incr i} {
        set t [expr {$t + ($i % 2 ? $p2 : $p1)}]
        lappend out $t
    }
    return $out
}

test settle-pairs "alternate periods of a settled ring give their mean" -body {
    set p [div::settled_period [ring_rises 2e-9 504e-12 582.8e-12 585.3e-12 30]]
    near $p 584.05e-12 1e-16
} -result 1

test settle-odd-start "the mean holds when the window starts on the other period" -body {
    set p [div::settled_period [ring_rises 2e-9 504e-12 582.8e-12 585.3e-12 31]]
    near $p 584.05e-12 1e-16
} -result 1

test settle-startup "a window that holds the start-up cycle is refused" -body {
    div::settled_period [ring_rises 2e-9 504e-12 582.8e-12 585.3e-12 19]
} -returnCodes error -match glob -result "*not settled*"

test settle-drift "a period still drifting by 2e-5 a cycle is refused" -body {
    set r {0.0}
    set p 584e-12
    for {set i 0} {$i < 30} {incr i} {
        set p [expr {$p * (1.0 - 2e-5)}]
        lappend r [expr {[lindex $r end] + $p}]
    }
    div::settled_period $r
} -returnCodes error -match glob -result "*not settled*"

test settle-short "fewer than 21 rising edges are refused" -body {
    div::settled_period [ring_rises 2e-9 584e-12 584e-12 584e-12 18]
} -returnCodes error -match glob -result "*fewer than 21*"

# FB pulses and cycles
puts "dividers tests: FB shape"

proc fb_edges {name} {
    return [dict get [div::edges [file join $::root tests cases $name] fb 40e-9] fb]
}

test fb-known "FB at R = 8 gives its shortest period and pulse, each pulse three CK2 cycles" -body {
    set e [fb_edges fb_r8.txt]
    set s [div::fb_shape $e 1e-9]
    list [near [dict get $s period_min] 7.96e-9 1e-14] [near [dict get $s high_min] 2.98e-9 1e-14] \
        [dict get $s periods] [dict get $s highs] [div::high_errors $e 1e-9 fb_r8]
} -result {1 1 {8 8 8 8} {3 3 3 3 3} 0}

test fb-fast "the same FB at R = 8 is refused as the ring's fastest point, which must divide by 6" -body {
    div::fb_fast [fb_edges fb_r8.txt] 1e-9
} -returnCodes error -match glob -result "*cycles of 8 8 8 8 CK2 periods*"

test fb-swapped "FB with its edges swapped reads its low time, five CK2 cycles, and fails the check" -body {
    set e [fb_edges fb_r8_inv.txt]
    set s [div::fb_shape $e 1e-9]
    list [lindex $e 0 1] [near [dict get $s period_min] 7.98e-9 1e-14] [near [dict get $s high_min] 4.98e-9 1e-14] \
        [dict get $s highs] [div::high_errors $e 1e-9 fb_r8_inv]
} -result {fall 1 1 {5 5 5 5} 4} -output "*FB high for 5 5 5 5 CK2 cycles (want 3)*" -match glob

test fb-cut "FB's table cut in its last row is refused" -body {
    fb_edges fb_r8_cut.txt
} -returnCodes error -match glob -result "*does not end with a newline*"

test fb-garbled "FB's table with a garbled value is refused" -body {
    fb_edges fb_r8_garbled.txt
} -returnCodes error -match glob -result "*not a finite number at line 107*"

test fb-one-pulse "one pulse and no second rise is no whole cycle" -body {
    div::fb_shape {{1e-9 fall} {2e-9 rise} {5e-9 fall}} 1e-9
} -returnCodes error -match glob -result "*no whole cycle*"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "dividers measurement tests: $failed of $total failed"
    exit 1
}
puts "dividers measurement tests: all $total passed"
