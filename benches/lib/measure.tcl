# pewband's waveform measurements: read an ngspice wrdata table, find edges, and take period, duty,
# the narrowest pulse, phase error and the worst of a set. Every procedure raises an error rather than
# return a figure from input it can't trust: a truncated table, edges out of time order, too few edges.
# Tests: tests/run.tcl, on the waveforms in tests/cases/.

package require Tcl 8.6

namespace eval measure {}

# Read a table written by ngspice's `wrdata` with wr_singlescale and wr_vecnames: a header line of vector
# names, then rows of numbers, time first. Returns a dict of name -> list, with "time" among the names.
# The table must hold every name asked for, equal columns on every row, rising time, and reach tstop:
# a run cut short, or a file cut off while written, is an error, never a shorter measurement.
proc measure::read_wrdata {path names tstop} {
    if {![file readable $path]} { error "no waveform file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} { error "waveform $path is truncated: [llength $lines] lines" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $head 0] ne "time"} { error "waveform $path has no wr_vecnames header" }
    set ncol [llength $head]
    foreach n $names {
        if {[lsearch -exact $head $n] < 0} { error "waveform $path has no vector $n (has: $head)" }
    }
    set cols [dict create]
    foreach h $head { dict set cols $h {} }
    set tprev -inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != $ncol} {
            error "waveform $path is truncated or malformed at line $row: [llength $vals] of $ncol columns"
        }
        foreach v $vals {
            if {![string is double -strict $v]} { error "waveform $path has a non-number at line $row: $v" }
        }
        set t [lindex $vals 0]
        if {$t < $tprev} { error "waveform $path: time goes back at line $row" }
        set tprev $t
        foreach h $head v $vals { dict lappend cols $h $v }
    }
    set tend [lindex [dict get $cols time] end]
    if {$tend < $tstop * (1.0 - 1e-6)} {
        error "waveform $path is truncated: ends at $tend s, the run was to $tstop s"
    }
    return $cols
}

# Times at which v crosses `level`, by linear interpolation, in `dir` rise, fall or both.
# A crossing counts only once v has gone at least `hyst` past the level on the far side, so ripple on a
# slow edge gives one crossing, not three. Returns a time-ordered list of {time dir} pairs.
proc measure::crossings {t v level {hyst 0.0}} {
    set n [llength $t]
    if {$n != [llength $v] || $n < 2} { error "crossings: time and value lists differ or are too short" }
    set out {}
    # state: 1 above level+hyst, 0 below level-hyst, unset until first decided
    set state -1
    set lastcross_i -1
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $v $i]
        if {$state == -1} {
            if {$x >= $level + $hyst} { set state 1 } elseif {$x <= $level - $hyst} { set state 0 }
            continue
        }
        if {$state == 0 && $x >= $level + $hyst} {
            lappend out [list [_interp $t $v $i $level] rise]
            set state 1
        } elseif {$state == 1 && $x <= $level - $hyst} {
            lappend out [list [_interp $t $v $i $level] fall]
            set state 0
        }
    }
    return $out
}

# Walk back from sample i to the last pair of samples that straddles level, and interpolate there.
proc measure::_interp {t v i level} {
    for {set j $i} {$j > 0} {incr j -1} {
        set a [lindex $v [expr {$j - 1}]]
        set b [lindex $v $j]
        if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
            set ta [lindex $t [expr {$j - 1}]]
            set tb [lindex $t $j]
            return [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    return [lindex $t $i]
}

# The edges of a logic waveform between 0 and vdd: crossings of vdd/2 with 10% of vdd of hysteresis.
proc measure::edges {t v vdd} {
    return [crossings $t $v [expr {$vdd / 2.0}] [expr {0.1 * $vdd}]]
}

# The times of edges of one direction, from an edge list; the list must be in time order and alternate.
proc measure::times {edges dir} {
    check_edges $edges
    set out {}
    foreach e $edges {
        if {[lindex $e 1] eq $dir} { lappend out [lindex $e 0] }
    }
    return $out
}

# An edge list is usable only in time order and alternating rise and fall: a table assembled wrongly,
# or edges swapped in order, must fail rather than give a negative or doubled pulse.
proc measure::check_edges {edges} {
    set tprev -inf
    foreach e $edges {
        lassign $e tt d
        if {$d ni {rise fall}} { error "edge direction must be rise or fall, not $d" }
        if {![string is double -strict $tt]} { error "edge time is not a number: $tt" }
        if {$tt < $tprev} { error "edges out of time order at $tt s" }
        set tprev $tt
    }
    set dprev ""
    foreach e $edges {
        lassign $e tt d
        if {$d eq $dprev} { error "two $d edges in a row at $tt s" }
        set dprev $d
    }
}

# Mean period from the rising edges (at least two). With `last` > 0, only the last `last` periods.
proc measure::period {edges {last 0}} {
    set r [times $edges rise]
    if {[llength $r] < 2} { error "period: fewer than two rising edges" }
    if {$last > 0} {
        if {[llength $r] < $last + 1} { error "period: fewer than [expr {$last + 1}] rising edges" }
        set r [lrange $r end-$last end]
    }
    return [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
}

# Duty of every whole cycle, rise to rise, in percent: the high time over that cycle's period.
# Needs at least one whole cycle; edges before the first rise are ignored.
proc measure::duty {edges} {
    check_edges $edges
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} { set edges [lrange $edges 1 end] }
    set out {}
    for {set i 0} {$i + 2 < [llength $edges]} {incr i 2} {
        set r0 [lindex $edges $i 0]
        set f  [lindex $edges [expr {$i + 1}] 0]
        set r1 [lindex $edges [expr {$i + 2}] 0]
        lappend out [expr {100.0 * ($f - $r0) / ($r1 - $r0)}]
    }
    if {![llength $out]} { error "duty: no whole cycle" }
    return $out
}

# The narrowest high or low pulse between two edges, in percent of the period `per`.
# Pulses cut by the window's start or end are not whole and are left out.
proc measure::min_pulse_pct {edges per} {
    check_edges $edges
    if {$per <= 0} { error "min_pulse_pct: period must be positive" }
    if {[llength $edges] < 2} { error "min_pulse_pct: fewer than two edges" }
    set m inf
    for {set i 1} {$i < [llength $edges]} {incr i} {
        set w [expr {[lindex $edges $i 0] - [lindex $edges [expr {$i - 1}] 0]}]
        if {$w < $m} { set m $w }
    }
    return [expr {100.0 * $m / $per}]
}

# Phase error of each feedback edge against the nearest reference edge, in seconds: positive when the
# feedback edge comes late (FB lags REF). Both lists are rising-edge times in order.
proc measure::phase_errors {tref tfb} {
    if {![llength $tref] || ![llength $tfb]} { error "phase_errors: no edges" }
    foreach lst [list $tref $tfb] {
        set p -inf
        foreach x $lst {
            if {$x < $p} { error "phase_errors: edge times out of order" }
            set p $x
        }
    }
    set out {}
    set j 0
    set nr [llength $tref]
    foreach x $tfb {
        while {$j + 1 < $nr && abs([lindex $tref [expr {$j + 1}]] - $x) <= abs([lindex $tref $j] - $x)} { incr j }
        lappend out [expr {$x - [lindex $tref $j]}]
    }
    return $out
}

# The worst of a set of figures: the largest for `max`, the smallest for `min`, in any order of input.
proc measure::worst {values sense} {
    if {![llength $values]} { error "worst: empty set" }
    foreach x $values {
        if {![string is double -strict $x] || $x ne $x} { error "worst: not a number: $x" }
        if {[string match -nocase *nan* $x]} { error "worst: not a number: $x" }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "worst: sense must be max or min, not $sense" }
    }
}

# Largest magnitude of a set, keeping its sign (the worst phase error of a run).
proc measure::worst_abs {values} {
    if {![llength $values]} { error "worst_abs: empty set" }
    set best [lindex $values 0]
    foreach x $values {
        if {![string is double -strict $x] || [string match -nocase *nan* $x]} { error "worst_abs: not a number: $x" }
        if {abs($x) > abs($best)} { set best $x }
    }
    return $best
}

proc measure::mean {values} {
    if {![llength $values]} { error "mean: empty set" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
