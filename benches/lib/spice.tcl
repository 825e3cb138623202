# What every pewband bench shares: the corner that signoff hands over, writing and running one ngspice
# deck, and reading the values a deck prints. A bench is run by signoff (`make bench-NAME`), which sets
# SIGNOFF_HEADER (the corner's model sections), SIGNOFF_NETLIST (the cells), SIGNOFF_DIR and the corner.
# Anything that can't run raises an error; a bench lets it end the script with a non-zero exit.

package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runs 0
}

# The value of a signoff variable, or an error naming it.
proc spice::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run the bench through signoff (make bench-NAME)"
    }
    return $::env($name)
}

proc spice::root {} { variable root; return $root }
proc spice::dir {} { return [need SIGNOFF_DIR] }
proc spice::vdd {} { return [need SIGNOFF_VDD] }
proc spice::temp {} { return [need SIGNOFF_TEMP] }
proc spice::corner {} { return [need SIGNOFF_CORNER] }

# The lines every deck starts with: the corner's models and the cells of this bench, from signoff.
proc spice::preamble {} {
    return ".include [need SIGNOFF_HEADER]\n.include [need SIGNOFF_NETLIST]\n"
}

# Path of a project file, for .include lines (blocks/pll_core.spice, build/kit/clkbuf_4.spice).
proc spice::project_file {rel} {
    set p [file join [root] $rel]
    if {![file readable $p]} { error "missing file $rel (run make netlist kit)" }
    return $p
}

# Write a deck to SIGNOFF_DIR/NAME.sp, run ngspice in batch on one thread, return the log's text.
# Fails on a non-zero exit, on an error line, or when the deck's closing marker never printed:
# every deck ends its .control block with `echo PEWBAND_DONE`, so a run cut short can't pass.
proc spice::run {name deck} {
    variable runs
    set d [dir]
    set sp [file join $d $name.sp]
    set lg [file join $d $name.log]
    set f [open $sp w]; puts $f $deck; close $f
    incr runs
    set rc [catch {exec ngspice -b $sp >& $lg} msg]
    set f [open $lg r]; set log [read $f]; close $f
    if {$rc} {
        error "ngspice failed on $name.sp: $msg (log: $lg)"
    }
    check_log $log $lg
    return $log
}

# The error lines ngspice prints without failing its exit code.
proc spice::check_log {log where} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|could not find a valid modelname|no such vector} $line]} {
            error "ngspice reported: [string trim $line] ($where)"
        }
    }
    if {![regexp -line {^PEWBAND_DONE\s*$} $log]} {
        error "ngspice run did not finish: no PEWBAND_DONE marker ($where)"
    }
}

# A number printed by the deck as `echo "RESULT name $&vec"`. Exactly one such line must exist.
proc spice::result {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^RESULT\\s+[string map {. \\.} $name]\\s+(\\S+)\\s*\$" $line -> v]} {
            lappend found $v
        }
    }
    if {[llength $found] != 1} {
        error "expected one RESULT line for $name, found [llength $found]"
    }
    set v [lindex $found 0]
    if {![string is double -strict $v]} { error "RESULT $name is not a number: $v" }
    return $v
}

# Print a figure for signoff: the only lines of a bench with " = " in them.
proc spice::figure {name value {fmt %.4g}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = $fmt" $name $value]
}
