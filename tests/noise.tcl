# Noise bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches noise.tcl]
set scratch [makeDirectory noise_tests]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

proc write {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# A noise table as ngspice writes it: values in exponent form, each followed by a space
proc table {rows} {
    set text " frequency       onoise_spectrum \n"
    foreach {f v} $rows { append text [format " %.8e  %.8e \n" $f $v] }
    return $text
}

# Crossings of a clock of period 1 ns, the ones from at on moved by shift
proc clock_edges {count at shift} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        foreach {offset direction} {0.0 rise 0.5e-9 fall} {
            set t [expr {$i * 1e-9 + $offset}]
            if {$t >= $at} { set t [expr {$t + $shift}] }
            lappend out [list $t $direction]
        }
    }
    return $out
}

# tables
puts "noise tests: ngspice noise tables"

test table-whole "a whole table reads back" -body {
    set cols [noise::read_columns [write whole.txt [table {1e3 2e-12 1e4 1e-12}]] frequency onoise_spectrum 2]
    list [dict get $cols frequency] [noise::spectrum $cols whole]
} -result {{1.00000000e+03 1.00000000e+04} {4e-24 1e-24}}

test table-cut "a table cut in its last row is refused" -body {
    set text [table {1e3 2e-12 1e4 1e-12}]
    noise::read_columns [write cut.txt [string range $text 0 end-6]] frequency onoise_spectrum 2
} -returnCodes error -match glob -result "*cut*"

test table-short "a table with fewer rows than the sweep is refused" -body {
    noise::read_columns [write short.txt [table {1e3 2e-12}]] frequency onoise_spectrum 2
} -returnCodes error -match glob -result "*1 rows, not 2*"

test table-garbled "a value that is not a number is refused" -body {
    set text [string map {2.00000000e-12 2.0000000Oe-12} [table {1e3 2e-12 1e4 1e-12}]]
    noise::read_columns [write garbled.txt $text] frequency onoise_spectrum 2
} -returnCodes error -match glob -result "*not a number*"

test table-nan "a NaN density is refused" -body {
    set text [string map {2.00000000e-12 nan} [table {1e3 2e-12 1e4 1e-12}]]
    noise::read_columns [write nan.txt $text] frequency onoise_spectrum 2
} -returnCodes error -match glob -result "*not a number*"

test table-missing "a missing table is refused" -body {
    noise::read_columns [file join $scratch absent.txt] frequency onoise_spectrum 2
} -returnCodes error -match glob -result "no table*"

test table-negative "a negative density, as the kit's 5 V switch can give, is refused" -body {
    noise::spectrum [dict create onoise_spectrum {1e-12 -1e-12}] switch
} -returnCodes error -match glob -result "*not positive*"

test sweep-count "dec 4 from 1 kHz to 10 GHz holds 29 points" -body {
    noise::sweep_points {dec 4 1e3 1e10}
} -result 29

# kick offsets
puts "noise tests: kick offsets and the ISF"

test offset-known "crossings 2 ps late give an offset of 2 ps" -body {
    lassign [noise::offset [clock_edges 10 3e-9 2e-12] [clock_edges 10 3e-9 0.0] 4e-9 7e-9 known] mean spread
    list [near $mean 2e-12 1e-18] [near $spread 0.0 1e-18]
} -result {1 1}

test offset-sign "early crossings give a negative offset" -body {
    lassign [noise::offset [clock_edges 10 3e-9 -1e-12] [clock_edges 10 3e-9 0.0] 4e-9 7e-9 early] mean spread
    near $mean -1e-12 1e-18
} -result 1

test offset-swapped "crossings in opposite directions are refused" -body {
    set swapped [lmap e [clock_edges 10 0 0.0] {list [lindex $e 0] [expr {[lindex $e 1] eq "rise" ? "fall" : "rise"}]}]
    noise::offset $swapped [clock_edges 10 0 0.0] 4e-9 7e-9 swapped
} -returnCodes error -match glob -result "*opposite directions*"

test offset-far "a crossing moved by more than a quarter of the spacing is refused" -body {
    noise::offset [clock_edges 10 0 0.2e-9] [clock_edges 10 0 0.0] 4.2e-9 7.2e-9 far
} -returnCodes error -match glob -result "*over a quarter*"

test offset-edge "a crossing on the window's edge is paired with its own" -body {
    lassign [noise::offset [clock_edges 10 0 -1e-12] [clock_edges 10 0 0.0] 4e-9 7e-9 edge] mean spread
    near $mean -1e-12 1e-18
} -result 1

test offset-empty "a window with one crossing is refused" -body {
    noise::offset [clock_edges 10 0 0.0] [clock_edges 10 0 0.0] 4.1e-9 4.6e-9 empty
} -returnCodes error -match glob -result "*fewer than two*"

test periodic-wrap "the ISF is interpolated across the cycle's end" -body {
    set kicks {{a 1 0 0.1 1.0} {a 1 1 0.5 3.0} {a 1 2 0.9 2.0}}
    list [noise::periodic_value $kicks 0.3] [noise::periodic_value $kicks 0.0] [noise::periodic_value $kicks 1.3]
} -result {2.0 1.5 2.0}

test isf-mean "the mean of 2 + 4 sin(2 pi x) over twenty phases is 2, in any order" -body {
    set kicks {}
    for {set k 19} {$k >= 0} {incr k -1} {
        lappend kicks [list a 1 $k [expr {$k / 20.0}] [expr {2.0 + 4.0 * sin(2 * acos(-1) * $k / 20.0)}]]
    }
    near [noise::isf_mean $kicks] 2.0 1e-12
} -result 1

test isf-mean-uneven "unevenly spaced phases are weighted by their spacing" -body {
    noise::isf_mean {{a 1 0 0.0 0.0} {a 1 1 0.25 1.0} {a 1 2 0.5 0.0}}
} -result 0.25

test periodic-twice "two kicks at one phase are refused" -body {
    noise::periodic_value {{a 1 0 0.1 1.0} {a 1 1 0.1 3.0} {a 1 2 0.9 2.0}} 0.3
} -returnCodes error -match glob -result "*two kicks*"

# the budget run from the bench
puts "noise tests: the budget as the bench runs it"

test budget-case "the budget runs on the test tables and prints jitter_ps once" -body {
    noise::budget [file join $root tests cases noise_tables.txt] [file join $scratch pn.dat]
    file exists [file join $scratch pn.dat]
} -result 1 -match glob -output "*jitter_ps = *"

test budget-garbled "a garbled table stops the bench" -body {
    set f [open [file join $root tests cases noise_tables.txt]]
    set text [string map {"icp 2.75e-5" "icp 2.75e-5.1"} [read $f]]
    close $f
    noise::budget [write garbled_tables.txt $text] [file join $scratch pn2.dat]
} -returnCodes error -match glob -result "noise budget failed*not a finite number*"

test budget-missing "missing tables stop the bench" -body {
    noise::budget [file join $scratch absent_tables.txt] [file join $scratch pn3.dat]
} -returnCodes error -match glob -result "noise budget failed*can't read*"

# the ring opened
puts "noise tests: the ring's inner nets as ports"

test open-ring "inner nets become ports after the ring's own" -body {
    set ::env(SIGNOFF_NETLIST) [write ring.spice "* ring\n.subckt ring VCTRL CKA VDD VSS\nX0 a c VDD VDD sky130_fd_pr__pfet_01v8 w=1\n+ l=0.2\nX1 cka a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0 b cca 1f\nX2 c b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"]
    lassign [noise::open_ring] text ports inner
    list $ports $inner [lindex [split $text \n] 0]
} -result {{VCTRL CKA VDD VSS} {a b c cca} {.subckt ring_open VCTRL CKA VDD VSS a b c cca}}

test open-ring-element "an element the bench can't read stops it" -body {
    set ::env(SIGNOFF_NETLIST) [write ring_l.spice "* ring\n.subckt ring VCTRL VDD VSS\nL1 a b 1n\nX0 c b VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends\n"]
    noise::open_ring
} -returnCodes error -match glob -result "*not a capacitor, resistor or instance*"

test open-ring-missing "a netlist without the ring is refused" -body {
    set ::env(SIGNOFF_NETLIST) [write empty.spice "* nothing\n"]
    noise::open_ring
} -returnCodes error -match glob -result "no whole .subckt ring*"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "noise measurement tests: $failed of $total failed"
    exit 1
}
puts "noise measurement tests: all $total passed"
