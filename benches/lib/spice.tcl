# ngspice runs for the benches

package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runs 0

    # Messages of a run that aborted, was interrupted or crashed, matched case-blind in any line
    variable abort_messages {
        "Timestep too small"
        "Transient op failed"
        "gmin stepping failed"
        "source stepping failed"
        "solution failed"
        "operating point failed"
        "singular"
        "Too many iterations without convergence"
        "iteration limit reached"
        "non-convergence"
        "trouble with"
        "pause requested"
        "simulation not started"
        "no simulations run"
        "interrupted"
        "Killing, since"
        "aborted"
        "internal error"
        "fatal error"
        "floating point exception"
        "out of memory"
        "Segmentation fault"
        "received signal"
        "core dumped"
        "doAnalyses"
        "no such vector"
        "could not find a valid modelname"
    }
}

# The specification's corners, as signoff writes their model sections, for runs outside signoff
namespace eval spice {
    variable corners {
        tt {process tt vdd 1.8 temp 27 rescap typical params nom}
        ss {process ss vdd 1.71 temp 125 rescap high params high}
        ff {process ff vdd 1.89 temp -40 rescap low params low}
        ss_cold {process ss vdd 1.71 temp -40 rescap high params high}
    }
}

# Read a signoff variable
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

# Name a file by its path from ngspice's working folder, for an argument that ngspice reads as a string
# ngspice lowers the case of a model's string parameters, such as d_cosim's sim_args, so an absolute path
# through a folder with capitals names a file that is not there. The path from the working folder stays
# inside the project, whose own folders are lower case, and any capital left in it is refused.
proc spice::host_path {path {from ""}} {
    if {$from eq ""} { set from [pwd] }
    set target [file split [file normalize $path]]
    set base [file split [file normalize $from]]
    set common 0
    while {$common < [llength $base] && $common < [llength $target] &&
           [lindex $base $common] eq [lindex $target $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $base] - $common}] ..]
    lappend parts {*}[lrange $target $common end]
    if {![llength $parts]} { error "host path $path names the working folder itself" }
    set relative [file join {*}$parts]
    if {$relative ne [string tolower $relative]} {
        error "host path $relative holds capitals, which ngspice lowers in a model's strings: run from a folder above it with a lower-case path"
    }
    return $relative
}

# Name the mismatch sample of this run, or nothing for the corner's nominal run
proc spice::sample {} {
    need SIGNOFF_CORNER
    if {![info exists ::env(SIGNOFF_SEED)]} { return "" }
    set seed [string trim $::env(SIGNOFF_SEED)]
    if {$seed ne "" && ![string is integer -strict $seed]} { error "SIGNOFF_SEED is not a whole number: $seed" }
    return $seed
}

# Include the corner's models and the bench's cells
proc spice::preamble {} {
    return ".include [need SIGNOFF_HEADER]\n.include [need SIGNOFF_NETLIST]\n"
}

# Find a project file for an .include line
proc spice::project_file {rel} {
    set p [file join [root] $rel]
    if {![file readable $p]} { error "missing file $rel (run make netlist kit)" }
    return $p
}

# Run a deck in SIGNOFF_DIR and return its log
# Every deck ends its .control block with `echo PEWBAND_DONE`, which check_log requires.
proc spice::run {name deck} {
    variable runs
    set d [dir]
    set sp [file join $d $name.sp]
    set lg [file join $d $name.log]
    set f [open $sp w]; puts $f $deck; close $f
    incr runs
    set notes [file join $d $name.err]

    # keep stderr apart, since a note written there can cut a RESULT line in two
    set rc [catch {exec ngspice -b $sp > $lg 2> $notes} msg]
    set f [open $lg r]; set log [read $f]; close $f
    set f [open $notes r]; set err [read $f]; close $f

    # name the log's reason first, then the exit code
    if {[catch {check_messages $err $notes} reason]} { error "ngspice failed on $name.sp: $reason" }
    if {[catch {check_log $log $lg} reason]} { error "ngspice failed on $name.sp: $reason" }
    if {$rc} { error "ngspice failed on $name.sp: $msg (log: $lg)" }
    return $log
}

# Refuse a log with an abort or error message, or without the closing marker
# ngspice can print Timestep too small at tstop in a run whose table is whole. It is refused all the
# same, and the deck must avoid it.
proc spice::check_log {log where} {
    check_messages $log $where
    if {![regexp -line {^PEWBAND_DONE\s*$} $log]} {
        error "ngspice run did not finish: no PEWBAND_DONE marker ($where)"
    }
}

# Refuse any abort, interruption or error line
proc spice::check_messages {text where} {
    variable abort_messages
    foreach line [split $text \n] {
        set lower [string tolower $line]
        foreach message $abort_messages {
            if {[string first [string tolower $message] $lower] >= 0} {
                error "ngspice reported \"$message\": [string trim $line] ($where)"
            }
        }
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "ngspice printed an error: [string trim $line] ($where)"
        }
    }
}

# Test for a finite number
proc spice::finite {value} {
    if {![string is double -strict $value]} { return 0 }

    # NaN passes `string is double` but fails any arithmetic in Tcl
    if {[catch {expr {abs($value)}} magnitude]} { return 0 }
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

# Read the one number the deck printed as `echo "RESULT name $&vec"`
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
    if {![finite $v]} { error "RESULT $name is not a finite number: $v" }
    return $v
}

# Count CPU seconds of this process and of the runs it waited for
# utime, stime, cutime and cstime follow the state field, which follows the command's ")".
proc spice::cpu_seconds {} {
    variable clock_ticks
    if {![info exists clock_ticks]} { set clock_ticks [exec getconf CLK_TCK] }
    set f [open /proc/self/stat r]
    set stat [read $f]
    close $f
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ) $stat] + 2}] end]]
    set sum 0
    foreach k {11 12 13 14} { incr sum [lindex $fields $k] }
    return [expr {double($sum) / $clock_ticks}]
}

# Print a figure for signoff, the only kind of bench line with " = " in it
proc spice::figure {name value {fmt %.4g}} {
    if {![finite $value]} { error "figure $name is not a finite number: $value" }
    puts [format "%s = $fmt" $name $value]
}

# Set up a run outside signoff (make loop-full, make gate-ramps) as signoff does for a bench
# Writes the corner's model header, the listed netlists (paths in the project, each without its closing .end)
# and ngspice's start-up file into dir, and points the bench's variables at them. The drawn ring's netlist is
# build/extracted/ring.spice, which `signoff extract` writes.
proc spice::standalone {corner dir title paths {osdi {}}} {
    variable corners
    if {![dict exists $corners $corner]} { error "no corner $corner (corners: [dict keys $corners])" }
    dict with corners $corner {}
    file mkdir $dir

    # model sections
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk sky130A libs.tech combined]
    set header "* $corner\n"
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        append header ".param $p\n"
    }
    foreach include [list continuous/parameters_fet_$process.spice continuous/parameters_res_$params.spice \
        continuous/parameters_cap_$params.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        set path [file join $kit $include]
        if {![file readable $path]} { error "kit model file missing: $path" }
        append header ".include $path\n"
    }
    append header ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    set f [open [file join $dir header.spice] w]; puts -nonewline $f $header; close $f

    # cells
    set cells "* $title\n"
    foreach path $paths {
        set text [read [set f [open [project_file $path]]]][close $f]
        regsub -all -line {^\s*\.end\s*$} $text {} text
        append cells "$text\n"
    }
    set f [open [file join $dir cells.spice] w]; puts -nonewline $f $cells; close $f

    # start-up file and variables
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    foreach library $osdi { puts $f "osdi '[project_file $library]'" }
    close $f
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice] SPICE_USERINIT_DIR $dir SIGNOFF_CORNER $corner \
        SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp]
}
