# The ring's tuning curves from the ring bench's tuning.dat: frequency against VCTRL, one line a band, the
# thresholds VL and VH and the targets 600 MHz and 1 GHz marked. Needs gnuplot (pngcairo).
# Usage: tclsh benches/ring_plot.tcl TUNING.DAT [OUT.PNG]
#   TUNING.DAT  written by benches/ring.tcl into its run folder, e.g.
#               build/signoff/pewband.sim.ring/spec/ring/tt/tuning.dat after `make bench-ring`
#   OUT.PNG     default doc/plots/ring_tuning_CORNER.png, CORNER read from the file's header
# Fails on a missing or malformed file, or when gnuplot fails or writes no image.

package require Tcl 8.6

proc main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh benches/ring_plot.tcl TUNING.DAT \[OUT.PNG\]"
    }
    set dat [lindex $argv 0]
    set f [open $dat r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {![regexp {corner (\S+), vdd (\S+), vl (\S+), vh (\S+), netlist (\S+)} [lindex $lines 0] -> corner vdd vl vh net]} {
        error "$dat: no ring bench header"
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set out [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root doc plots ring_tuning_$corner.png]}]
    file mkdir [file dirname $out]

    # One gnuplot data block a band (two blank lines between bands).
    set bands {}
    foreach l [lrange $lines 1 end] {
        if {[string match #* $l] || [string trim $l] eq ""} continue
        set v [regexp -all -inline {\S+} $l]
        if {[llength $v] < 3} { error "$dat: malformed line: $l" }
        foreach x [lrange $v 0 2] { if {![string is double -strict $x]} { error "$dat: not a number in: $l" } }
        dict lappend bands [lindex $v 0] [list [lindex $v 1] [lindex $v 2]]
    }
    set nb [dict size $bands]
    if {$nb < 1} { error "$dat: no bands" }
    set tmp [file join [file dirname $dat] tuning_plot.dat]
    set f [open $tmp w]
    dict for {b pts} $bands {
        foreach p $pts { puts $f "[lindex $p 0] [lindex $p 1]" }
        puts $f "\n"
    }
    close $f

    set gp [file join [file dirname $dat] tuning_plot.gp]
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,440 font 'Sans,9'
set output '$out'
set title 'ring bench, corner $corner: f(VCTRL) of the $nb bands (band 0 on top), extracted layout'
set xlabel 'VCTRL (V)'
set ylabel 'f (MHz)'
set key off
set grid
set xrange \[[expr {$vl - 0.05}]:[expr {$vh + 0.05}]\]
set arrow 1 from $vl, graph 0 to $vl, graph 1 nohead dt 2 lc rgb 'black'
set arrow 2 from $vh, graph 0 to $vh, graph 1 nohead dt 2 lc rgb 'black'
set label 1 sprintf('VL %.3f V', $vl) at $vl, graph 0.96 left offset 0.5,0
set label 2 sprintf('VH %.3f V', $vh) at $vh, graph 0.96 right offset -0.5,0
set arrow 3 from graph 0, first 600 to graph 1, first 600 nohead dt 3 lc rgb 'red'
set arrow 4 from graph 0, first 1000 to graph 1, first 1000 nohead dt 3 lc rgb 'red'
plot for \[i=0:[expr {$nb - 1}]\] '$tmp' index i using 1:2 with linespoints pt 7 ps 0.4 lw 1.2"
    close $f
    exec gnuplot $gp
    if {![file exists $out] || [file size $out] == 0} { error "gnuplot wrote no image $out" }
    puts "wrote $out ([file size $out] bytes)"
}

if {[catch {main $argv} e]} {
    puts stderr $e
    exit 1
}
