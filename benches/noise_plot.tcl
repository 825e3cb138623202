# Phase noise plot

package require Tcl 8.6

proc main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh benches/noise_plot.tcl PHASE_NOISE.DAT OUT.PNG" }
    lassign $argv dat out
    puts "noise_plot: reading $dat"
    set f [open $dat r]
    set text [read $f]
    close $f
    if {[string index $text end] ne "\n"} { error "$dat does not end with a newline: its last row was cut" }
    set lines [split [string trimright $text \n] \n]
    if {![regexp {corner (\S+), band (\d+), VCTRL (\S+) V} [lindex $lines 0] -> corner band vctrl]} {
        error "$dat: no noise bench header"
    }

    # Check every row: the offset and six levels
    set rows 0
    foreach line [lrange $lines 1 end] {
        if {[string match #* $line]} { continue }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 7} { error "$dat: a row of [llength $values] values, not 7: $line" }
        foreach x $values {
            if {![string is double -strict $x] || [catch {expr {abs($x)}}]} { error "$dat: not a number in: $line" }
        }
        incr rows
    }
    if {$rows < 10} { error "$dat: $rows rows, too few to plot" }

    # Draw the sources and the total
    file mkdir [file dirname $out]
    set gp [file join [file dirname $dat] phase_noise.gp]
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,440 font 'Sans,9'
set output '$out'
set title 'noise bench, corner $corner, band $band at VCTRL $vctrl V: phase noise at 1 GHz by source (estimate)'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set logscale x
set format x '10^{%L}'
set grid
set key top right
set xrange \[1e4:2.5e7\]
plot '$dat' using 1:7 with lines dt 2 lw 1.2 lc rgb 'gray50' title 'ring, free running', \\
     '$dat' using 1:3 with lines lw 1.5 lc rgb 'red' title 'ring', \\
     '$dat' using 1:4 with lines lw 1.5 lc rgb 'blue' title 'pump', \\
     '$dat' using 1:5 with lines lw 1.5 lc rgb 'dark-green' title 'filter', \\
     '$dat' using 1:6 with lines lw 1.5 lc rgb 'orange' title 'bias', \\
     '$dat' using 1:2 with lines lw 2.5 lc rgb 'black' title 'total'"
    close $f
    exec gnuplot $gp
    if {![file exists $out] || [file size $out] == 0} { error "gnuplot wrote no image $out" }
    puts "noise_plot: wrote $out ([file size $out] bytes)"
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
