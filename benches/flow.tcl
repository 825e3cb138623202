# Bench flow: the control logic through the stock OpenROAD flow
namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build flow]
    variable stage_dir sky130hd/pewband_ctrl/base

    # Figures that the flow's own report must carry, each exactly once
    variable report_names {
        setup_slack_slow hold_slack_slow setup_slack_fast hold_slack_fast
        max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations
        cell_count cell_area_um2 power_slow_mw power_fast_mw
    }
    variable counts {max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations cell_count}
}

proc flow::say {text} {
    puts $text
    flush stdout
}

proc flow::stop {text} {
    say "flow: $text"
    exit 1
}

proc flow::read_text {path} {
    if {![file readable $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the figures that flow/final.tcl wrote; every name once, every value a plain number, then the end line
proc flow::read_figures {path} {
    variable report_names
    variable counts
    set text [read_text $path]
    if {![string match "*\nend\n" "\n$text"]} { error "$path does not end with its end line" }
    set figures [dict create]
    foreach line [lrange [split [string trimright $text \n] \n] 0 end-1] {
        if {![regexp {^(\w+) (\S+)$} $line -> name value]} { error "$path: unparsed line '$line'" }
        if {$name ni $report_names} { error "$path: unknown figure $name" }
        if {[dict exists $figures $name]} { error "$path: $name given twice" }
        set pattern [expr {$name in $counts ? {^[0-9]+$} : {^-?[0-9]+(\.[0-9]+)?$}}]
        if {![regexp $pattern $value]} { error "$path: $name is not a number: $value" }
        dict set figures $name $value
    }
    foreach name $report_names {
        if {![dict exists $figures $name]} { error "$path: no $name" }
    }
    return $figures
}

# Take the detailed router's violation count from its log; the log must reach the router's end
proc flow::route_violations {path} {
    set text [read_text $path]
    set found [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?$} $text]
    if {![llength $found]} { error "$path: no violation count" }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} { error "$path: the router did not finish" }
    set value [string trimright [lindex $found end] .]
    if {![regexp {^[0-9]+$} $value]} { error "$path: violation count is not a number: $value" }
    return $value
}

# Count the markers of KLayout's DRC report
proc flow::drc_violations {path} {
    set text [read_text $path]
    if {![regexp {</report-database>\s*$} $text]} { error "$path is not a whole KLayout report" }
    return [regexp -all {<item>} $text]
}

# Sum every violation of the routed block
proc flow::violations {figures route drc} {
    set total [expr {$route + $drc}]
    foreach name {max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations} {
        incr total [dict get $figures $name]
    }
    return $total
}

# Run the flow from a clean folder, one thread, echoing each step
proc flow::run {} {
    variable root
    variable work
    global env
    if {![info exists env(FLOW_HOME)]} { stop "FLOW_HOME is not set" }
    file delete -force $work
    file mkdir $work
    set log [open [file join $work flow.log] w]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1]
    foreach target {finish drc} {
        say "flow: make $target"
        set channel [open |[concat $command [list $target] [list 2>@1]] r]
        while {[gets $channel line] >= 0} {
            puts $log $line
            if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} { say "  $stage" }
        }
        if {[catch {close $channel} message]} {
            close $log
            stop "make $target failed ($message); see [file join $work flow.log]"
        }
    }
    close $log
}

proc flow::main {} {
    variable work
    variable stage_dir
    source [file join [file dirname [info script]] lib spice.tcl]
    set started [clock milliseconds]
    run
    set reports [file join $work reports $stage_dir]
    set logs [file join $work logs $stage_dir]
    if {[catch {
        set figures [read_figures [file join $reports pewband_figures.rpt]]
        set route [route_violations [file join $logs 5_2_route.log]]
        set drc [drc_violations [file join $reports 6_drc.lyrdb]]
    } message]} {
        stop $message
    }
    say "flow: routing $route, KLayout DRC $drc, slew [dict get $figures max_slew_violations],\
        capacitance [dict get $figures max_capacitance_violations], fanout [dict get $figures max_fanout_violations],\
        antenna [dict get $figures antenna_violations]"
    say "flow: wall time [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min"
    say "violations = [violations $figures $route $drc]"
    foreach corner {slow fast} {
        say "setup_slack_${corner}_ns = [dict get $figures setup_slack_$corner]"
        say "hold_slack_${corner}_ns = [dict get $figures hold_slack_$corner]"
    }
    foreach name {cell_area_um2 cell_count power_slow_mw power_fast_mw} {
        say "$name = [dict get $figures $name]"
    }
    say "cpu_min = [format %.3g [expr {[spice::cpu_seconds] / 60.0}]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main
}
