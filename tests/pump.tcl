# Pump bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches pump.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# The tone of tests/cases/spur_tone.txt: 2 mV at 50 MHz and 0.5 mV at 100 MHz on 50 uV a period of drift
set pi 3.141592653589793
proc tone_value {t} {
    global pi
    return [expr {2e-3 * sin(2 * $pi * $t / 20e-9 + 0.3) + 0.5e-3 * sin(4 * $pi * $t / 20e-9)}]
}

# Peak-to-peak of that tone, from a fine grid
set high -inf
set low inf
for {set k 0} {$k < 20000} {incr k} {
    set v [tone_value [expr {$k * 1e-12}]]
    set high [expr {max($high, $v)}]
    set low [expr {min($low, $v)}]
}
set tone_pp [expr {$high - $low}]

puts "pump measurement tests: the tone on tests/cases/spur_tone.txt"

test ripple-known "the table's ripple gives its amplitudes, drift, mean and net charge" -body {
    set r [pump::ripple [file join $cases spur_tone.txt] 50e-9 1.8]
    lassign [dict get $r last amplitudes] a1 a2 a3
    list [near $a1 2e-3 2e-7] [near $a2 0.5e-3 2e-7] [expr {$a3 < 2e-7}] \
        [near [dict get $r period] 20e-9 1e-15] [near [dict get $r vint_drift] 50e-6 1e-9] \
        [near [dict get $r charge] 40e-18 1e-21] [near [dict get $r last pp] $tone_pp 2e-6] \
        [near [dict get $r vctrl_mean] [expr {1.0 + 50e-6 * 32.05e-9 / 20e-9}] 1e-7]
} -result {1 1 1 1 1 1 1 1}

test ripple-cycles "the two last cycles of a steady tone agree, and lie one drift apart" -body {
    set r [pump::ripple [file join $cases spur_tone.txt] 50e-9 1.8]
    list [near [lindex [dict get $r previous amplitudes] 0] [lindex [dict get $r last amplitudes] 0] 1e-7] \
        [near [expr {[dict get $r last mean] - [dict get $r previous mean]}] 50e-6 1e-8]
} -result {1 1}

test spur-known "2 mV at 50 MHz through 400 MHz/V is -41.94 dBc, for either sign of Kvco" -body {
    set r [pump::ripple [file join $cases spur_tone.txt] 50e-9 1.8]
    set a1 [lindex [dict get $r last amplitudes] 0]
    list [near [pump::spur_dbc -400e6 $a1 50e6] -41.938 0.005] [near [pump::spur_dbc 400e6 $a1 50e6] -41.938 0.005]
} -result {1 1}

test spur-harmonic "the second harmonic's sideband sits at its own rate: 0.5 mV at 100 MHz is -60.0 dBc" -body {
    format %.2f [pump::spur_dbc 400e6 0.5e-3 100e6]
} -result -60.00

test tone-drift "a pure drift gives no tone once its slope is taken off, and a sawtooth's worth when it is not" -body {
    set t {}
    set v {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend t [expr {$k * 0.1e-9}]
        lappend v [expr {1.0 + 1e-3 * $k / 200.0}]
    }
    set off [lindex [dict get [pump::tone $t $v 10e-9 20e-9 [expr {1e-3 / 20e-9}] 1] amplitudes] 0]
    set on [lindex [dict get [pump::tone $t $v 10e-9 20e-9 0.0 1] amplitudes] 0]
    list [expr {$off < 1e-12}] [near $on [expr {1e-3 / $pi}] 1e-8]
} -result {1 1}

test tone-window "a window past the end of the waveform is refused" -body {
    pump::tone {0 1e-9 2e-9} {0 1 0} 1e-9 2e-9 0.0 1
} -returnCodes error -match glob -result "*lies outside the waveform*"

test spur-flat "no ripple gives no spur figure" -body {
    pump::spur_dbc -400e6 0.0 50e6
} -returnCodes error -match glob -result "*no modulation*"

test spur-garbled-number "a Kvco that is not a number is refused" -body {
    pump::spur_dbc nan 2e-3 50e6
} -returnCodes error -match glob -result "*not a finite number*"

puts "pump measurement tests: missing, cut and garbled tables"

test ripple-missing "a missing table is refused" -body {
    pump::ripple [file join $cases spur_tone_missing.txt] 50e-9 1.8
} -returnCodes error -match glob -result "*no waveform file*"

test ripple-cut "a table cut in its last row is refused" -body {
    pump::ripple [file join $cases spur_tone_cut.txt] 50e-9 1.8
} -returnCodes error -match glob -result "*last row was cut*"

test ripple-garbled "a table with a garbled value is refused" -body {
    pump::ripple [file join $cases spur_tone_garbled.txt] 50e-9 1.8
} -returnCodes error -match glob -result "*not a finite number*"

test ripple-short "a table that ends before the run's stop time is refused" -body {
    pump::ripple [file join $cases spur_tone.txt] 60e-9 1.8
} -returnCodes error -match glob -result "*truncated*"

test ripple-edges "a table with too few reference edges for two cycles is refused" -body {
    pump::ripple [file join $cases spur_tone.txt] 50e-9 4.0
} -returnCodes error -match glob -result "*rising REF edges*"

puts "pump measurement tests: the ring's lock point and the trim's code"

test lock-point-known "a period linear in VCTRL gives the 1 GHz voltage and the slope of f there" -body {
    # 1 ns at 1.1 V, growing 0.5 ns a volt: Kvco = -0.5e-9 / (1e-9)^2 = -500 MHz/V
    set volts {1.075 1.1 1.125}
    set periods [lmap v $volts {expr {1e-9 + 0.5e-9 * ($v - 1.1)}}]
    set p [pump::lock_point $volts $periods]
    list [near [dict get $p volts] 1.1 1e-9] [near [dict get $p kvco] -500e6 1e3] [dict get $p inside]
} -result {1 1 1}

test lock-point-outside "1 GHz beyond the points is an estimate, flagged as outside" -body {
    set volts {1.0 1.025 1.05}
    set periods [lmap v $volts {expr {1e-9 + 0.5e-9 * ($v - 1.1)}}]
    set p [pump::lock_point $volts $periods]
    list [near [dict get $p volts] 1.1 1e-6] [dict get $p inside]
} -result {1 0}

test trim-known "counts of 281.37 and 244.76 give code 10" -body {
    # 1099.1 and 956.1 MHz with N = 20 over 256 reference cycles
    lassign [pump::trim_code 1099.1e6 956.1e6] code counts
    list $code [format %.2f [lindex $counts 0]] [format %.2f [lindex $counts 1]]
} -result {10 281.37 244.76}

test trim-reversed "a ring faster at VTB than at VTA gives no code" -body {
    pump::trim_code 956.1e6 1099.1e6
} -returnCodes error -match glob -result "*give no code*"

puts "pump measurement tests: the nets that the decks hold at the operating point"

set netlist [makeFile ".subckt pfd REF FB UP VDD VSS\n* QX in a comment\nXMN1 QU REF\n+ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n.subckt cp UP QD VDD VSS\n.ends\n" cell_nets.spice]

test cell-nets-known "a cell's nets come from its own lines, continuations included" -body {
    set nets [pump::cell_nets pfd $netlist]
    list [expr {"QU" in $nets}] [expr {"VSS" in $nets}] [expr {"QD" in $nets}] [expr {"QX" in $nets}]
} -result {1 1 0 0}

test cell-nets-missing "a cell that the netlist lacks is refused" -body {
    pump::cell_nets divc $netlist
} -returnCodes error -match glob -result "*cell divc is not in*"

removeFile cell_nets.spice

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    puts "pump tests: $failed of $total failed"
    exit 1
}
puts "pump tests: all $total passed"
