# Spur test tables

set here [file dirname [file normalize [info script]]]
set pi 3.141592653589793
set vdd 1.8
set period 20e-9
set edge 100e-12
set stop 50e-9

# REF: rising edges at 2 ns and every period after, 100 ps ramps, high for half a period
proc ref {t} {
    global vdd period edge
    if {$t < 2e-9} { return 0.0 }
    set x [expr {fmod($t - 2e-9, $period)}]
    set high [expr {$period / 2}]
    if {$x < $edge} { return [expr {$vdd * $x / $edge}] }
    if {$x < $high} { return $vdd }
    if {$x < $high + $edge} { return [expr {$vdd * (1.0 - ($x - $high) / $edge)}] }
    return 0.0
}

# VCTRL: 2 mV at the reference and 0.5 mV at twice it on a drift of 50 uV a period; VINT drifts alike
proc vctrl {t} {
    global pi period
    return [expr {1.0 + 50e-6 * $t / $period + 2e-3 * sin(2 * $pi * $t / $period + 0.3) + 0.5e-3 * sin(4 * $pi * $t / $period)}]
}
proc vint {t} {
    global period
    return [expr {1.0 + 50e-6 * $t / $period}]
}

# Sample every 100 ps, and every 10 ps within 0.5 ns of a rising REF edge, as a simulator crowds its steps
set times {}
set t 0.0
while {$t < $stop - 1e-15} {
    lappend times $t
    set x [expr {fmod($t + 0.5e-9 - 2e-9 + 10 * $period, $period)}]
    set t [expr {$t + ($x < 1e-9 ? 10e-12 : 100e-12)}]
}
lappend times $stop

# Write the table as ngspice's wrdata does, with wr_singlescale and wr_vecnames
set names {time v(ref) v(vctrl) v(vint) i(vsense)}
set header ""
foreach n $names { append header [format " %-15s" $n] }
set rows {}
foreach t $times {
    set row ""
    foreach v [list $t [ref $t] [vctrl $t] [vint $t] 2e-9] { append row [format "% .10e " $v] }
    lappend rows $row
}
set text "$header\n[join $rows \n]\n"
set f [open [file join $here spur_tone.txt] w]
puts -nonewline $f $text
close $f

# Cut the same table in its last row, with no final newline
set f [open [file join $here spur_tone_cut.txt] w]
puts -nonewline $f [string range $text 0 end-12]
close $f

# Garble one value in the middle of the table
set middle [expr {[llength $rows] / 2}]
set garbled [lreplace $rows $middle $middle [string map {e- E-x} [lindex $rows $middle]]]
set f [open [file join $here spur_tone_garbled.txt] w]
puts -nonewline $f "$header\n[join $garbled \n]\n"
close $f
puts "gen_spur: wrote spur_tone.txt, spur_tone_cut.txt and spur_tone_garbled.txt, [llength $rows] rows each"
