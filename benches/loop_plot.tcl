# Lock transient plot of the transistor loop bench

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

proc progress {text} {
    puts $text
    flush stdout
}

# Read a run's REF and FB rising edges and VCTRL, from its table or, for the model, its event tables
proc run_edges {dir name vdd} {
    set events [model::read_events [file join $dir $name.events]]
    set found [model::loop_close $events $name]
    dict with found {}

    # The table may run past the stop: the model's is resampled to the end of its .tran
    set log [read [set f [open [file join $dir $name.log]]]][close $f]
    set stop [spice::result $log stop_time]
    set table [file join $dir $name.txt]
    if {$name eq "model_step"} {
        set clocks [model::read_events [file join $dir $name.clocks]]
        set tref [model::entries [dict get $clocks d_ref] 1]
        set tfb [model::entries [dict get $clocks d_fb] 1]
        set wave [measure::read_wrdata $table {v(vctrl)} 0]
    } else {
        set wave [measure::read_wrdata $table {v(ref) v(fb) v(vctrl)} 0]
        set t [dict get $wave time]
        set tref [measure::times [measure::edges $t [dict get $wave v(ref)] $vdd] rise]
        set tfb [measure::times [measure::edges $t [dict get $wave v(fb)] $vdd] rise]
    }
    set tfb [lmap x $tfb {expr {$x >= $close && $x <= $stop ? $x : [continue]}}]
    set time {}
    set vctrl {}
    foreach x [dict get $wave time] v [dict get $wave v(vctrl)] {
        if {$x > $stop} { break }
        lappend time $x
        lappend vctrl $v
    }
    return [dict create close $close errors [measure::phase_errors $tref $tfb] tfb $tfb time $time vctrl $vctrl]
}

# Write the phase errors and VCTRL's mean over each reference cycle, times from the loop's close
proc write_series {run path_error path_vctrl} {
    set close [dict get $run close]
    set f [open $path_error w]
    foreach x [dict get $run tfb] e [dict get $run errors] { puts $f "[expr {($x - $close) * 1e6}] [expr {$e * 1e12}]" }
    close $f

    # Average VCTRL over each 20 ns, so that the pump's ripple neither shows nor aliases
    set f [open $path_vctrl w]
    set start $close
    set sum 0.0
    set previous_t ""
    foreach x [dict get $run time] v [dict get $run vctrl] {
        if {$x < $close} { set previous_t ""; continue }
        if {$previous_t ne ""} { set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($x - $previous_t)}] }
        set previous_t $x
        set previous_v $v
        if {$x >= $start + 20e-9} {
            puts $f "[expr {(0.5 * ($start + $x) - $close) * 1e6}] [expr {$sum / ($x - $start)}]"
            set start $x
            set sum 0.0
        }
    }
    close $f
}

proc main {argv} {
    if {[llength $argv] < 2} { error "usage: tclsh benches/loop_plot.tcl OUT.PNG RUNDIR ?RUNDIR ...?" }
    set out [lindex $argv 0]

    # Plot the first folder that holds a finished run: the whole transistor run's, else run A's
    set dir ""
    foreach candidate [lrange $argv 1 end] {
        foreach {name label} {run_full "whole transistor run" run_a "run A"} {
            if {[file readable [file join $candidate $name.events]]} { set dir $candidate; break }
        }
        if {$dir ne ""} { break }
    }
    if {$dir eq ""} { error "no finished run_full or run_a in [lrange $argv 1 end]" }
    if {![file readable [file join $dir header.spice]]} { error "$dir holds no header.spice: not a run folder" }
    set corner ""
    set vdd ""
    foreach line [split [read [set f [open [file join $dir header.spice]]]][close $f] \n] {
        regexp {^\* (\S+)$} $line -> corner
        regexp {^\.param vdd=(\S+)} $line -> vdd
    }
    if {$corner eq "" || $vdd eq ""} { error "no corner or vdd in [file join $dir header.spice]" }
    progress "loop plot: $name and the model run in $dir"
    set run [run_edges $dir $name $vdd]
    set model [run_edges $dir model_step $vdd]
    set work [file join $dir plot]
    file mkdir $work
    write_series $run [file join $work run_error.dat] [file join $work run_vctrl.dat]
    write_series $model [file join $work model_error.dat] [file join $work model_vctrl.dat]

    set gp [file join $work lock.gp]
    set f [open $gp w]
    puts $f "set terminal pngcairo size 720,480 font 'sans,9' noenhanced
set output '$out'
set multiplot layout 2,1 title 'loop_tr at $corner, extracted ring and schematics: $label and the model from the loop close'
set grid
set key top right
set ylabel 'FB - REF (ps)'
unset xlabel
plot '[file join $work run_error.dat]' with points pt 7 ps 0.4 title '$label', \\
     '[file join $work model_error.dat]' with lines lw 1.5 title 'model', \\
     100 dt 2 lc rgb 'red' title '+-100 ps', -100 dt 2 lc rgb 'red' notitle
set xlabel 'time from the loop close (us)'
set ylabel 'VCTRL, mean over 20 ns (V)'
plot '[file join $work run_vctrl.dat]' with lines lw 1.5 title '$label', \\
     '[file join $work model_vctrl.dat]' with lines lw 1.5 title 'model'
unset multiplot"
    close $f
    exec gnuplot $gp
    if {![file exists $out] || [file size $out] == 0} { error "gnuplot wrote no image $out" }
    progress "loop plot: $out"
}

if {[catch {main $argv} message]} { puts stderr $message; exit 1 }
