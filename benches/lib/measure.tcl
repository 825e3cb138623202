# Waveform measurements

package require Tcl 8.6

namespace eval measure {}

# Test for a finite number
proc measure::finite {value} {
    if {![string is double -strict $value]} { return 0 }

    # NaN passes `string is double` but fails any arithmetic in Tcl
    if {[catch {expr {abs($value)}} magnitude]} { return 0 }
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

# Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into a dict of columns
proc measure::read_wrdata {path names tstop} {
    if {![file readable $path]} { error "no waveform file $path" }
    set f [open $path r]
    set text [read $f]
    close $f

    # ngspice ends every row with a newline, so a file without one was cut while written
    if {[string index $text end] ne "\n"} {
        error "waveform $path does not end with a newline: its last row was cut"
    }
    set lines [split [string range $text 0 end-1] \n]
    if {[llength $lines] < 3} { error "waveform $path is truncated: [llength $lines] lines" }

    # check the header
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $head 0] ne "time"} { error "waveform $path has no wr_vecnames header" }
    set columns [llength $head]
    foreach n $names {
        if {[lsearch -exact $head $n] < 0} { error "waveform $path has no vector $n (has: $head)" }
    }

    # read the rows
    set cols [dict create]
    foreach h $head { dict set cols $h {} }
    set previous -inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "waveform $path is truncated or malformed at line $row: [llength $values] of $columns columns"
        }
        foreach v $values {
            if {![finite $v]} { error "waveform $path has a value that is not a finite number at line $row: $v" }
        }
        set t [lindex $values 0]
        if {$t < $previous} { error "waveform $path: time goes back at line $row" }
        set previous $t
        foreach h $head v $values { dict lappend cols $h $v }
    }

    # check the last row against ngspice's own format
    # ngspice writes each value as `% .Ne` followed by a space. A cut that leaves a shorter valid number,
    # such as 4.2e-105 cut to 4.2e-10, is caught only by the missing space.
    foreach v $values {
        if {![regexp {^-?[0-9]\.[0-9]+e[-+][0-9]{2,3}$} $v]} {
            error "waveform $path: the last row, line $row, was cut: $v is not a whole number as ngspice writes it"
        }
    }
    if {[string index $line end] ne " "} {
        error "waveform $path: the last row, line $row, was cut: it lacks the space ngspice writes after each value"
    }

    # check the stop time
    set tend [lindex [dict get $cols time] end]
    if {$tend < $tstop * (1.0 - 1e-6)} {
        error "waveform $path is truncated: ends at $tend s, the run was to $tstop s"
    }
    return $cols
}

# Find the times at which v crosses level, as {time rise|fall} pairs in time order
# A crossing counts only once v has gone hyst past the level on the far side, so ripple on a slow edge
# gives one crossing, not three.
proc measure::crossings {t v level {hyst 0.0}} {
    set n [llength $t]
    if {$n != [llength $v] || $n < 2} { error "crossings: time and value lists differ or are too short" }
    set out {}

    # state 1 above level + hyst, 0 below level - hyst, -1 until first decided
    set state -1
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

# Interpolate the crossing at the last sample pair before i that straddles level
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

# Find the edges of a logic waveform at vdd/2, with 10% of vdd of hysteresis
proc measure::edges {t v vdd} {
    return [crossings $t $v [expr {$vdd / 2.0}] [expr {0.1 * $vdd}]]
}

# List the times of the edges in one direction
proc measure::times {edges dir} {
    check_edges $edges
    set out {}
    foreach e $edges {
        if {[lindex $e 1] eq $dir} { lappend out [lindex $e 0] }
    }
    return $out
}

# Check an edge list for finite times in order and alternating directions
proc measure::check_edges {edges} {
    set previous -inf
    foreach e $edges {
        lassign $e time direction
        if {$direction ni {rise fall}} { error "edge direction must be rise or fall, not $direction" }
        if {![finite $time]} { error "edge time is not a finite number: $time" }
        if {$time < $previous} { error "edges out of time order at $time s" }
        set previous $time
    }
    set previous ""
    foreach e $edges {
        lassign $e time direction
        if {$direction eq $previous} { error "two $direction edges in a row at $time s" }
        set previous $direction
    }
}

# Take the mean period from the rising edges, or from the last `last` periods only
proc measure::period {edges {last 0}} {
    set r [times $edges rise]
    if {[llength $r] < 2} { error "period: fewer than two rising edges" }
    if {$last > 0} {
        if {[llength $r] < $last + 1} { error "period: fewer than [expr {$last + 1}] rising edges" }
        set r [lrange $r end-$last end]
    }
    return [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
}

# Take the duty in percent of every whole cycle, rise to rise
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

# Find the narrowest whole pulse, high or low, in percent of the period per
proc measure::min_pulse_pct {edges per} {
    check_edges $edges
    if {![finite $per] || $per <= 0} { error "min_pulse_pct: period must be positive and finite, not $per" }
    if {[llength $edges] < 2} { error "min_pulse_pct: fewer than two edges" }
    set m inf
    for {set i 1} {$i < [llength $edges]} {incr i} {
        set w [expr {[lindex $edges $i 0] - [lindex $edges [expr {$i - 1}] 0]}]
        if {$w < $m} { set m $w }
    }
    return [expr {100.0 * $m / $per}]
}

# Take the phase error of each feedback edge against the nearest reference edge, in seconds
# The error is positive when FB lags REF. A feedback edge more than half a reference period from every
# reference edge has no partner and is refused.
proc measure::phase_errors {tref tfb} {
    if {[llength $tref] < 2} { error "phase_errors: fewer than two reference edges" }
    if {![llength $tfb]} { error "phase_errors: no feedback edges" }
    foreach list [list $tref $tfb] {
        set previous -inf
        foreach x $list {
            if {![finite $x]} { error "phase_errors: edge time is not a finite number: $x" }
            if {$x < $previous} { error "phase_errors: edge times out of order" }
            set previous $x
        }
    }

    # reference period from the reference edges
    set count [llength $tref]
    set period [expr {([lindex $tref end] - [lindex $tref 0]) / ($count - 1)}]
    if {$period <= 0} { error "phase_errors: the reference edges span no time" }

    # pair each feedback edge
    set out {}
    set j 0
    set edge 0
    foreach x $tfb {
        incr edge
        while {$j + 1 < $count && abs([lindex $tref [expr {$j + 1}]] - $x) <= abs([lindex $tref $j] - $x)} { incr j }
        set offset [expr {$x - [lindex $tref $j]}]
        if {abs($offset) > $period / 2.0} {
            error [format "phase_errors: feedback edge %d at %.6g s is %.4g s from the nearest reference edge, more than half the reference period of %.4g s" \
                $edge $x [expr {abs($offset)}] $period]
        }
        lappend out $offset
    }
    return $out
}

# Pick the largest (max) or smallest (min) of a set
proc measure::worst {values sense} {
    if {![llength $values]} { error "worst: empty set" }
    foreach x $values {
        if {![finite $x]} { error "worst: not a finite number: $x" }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "worst: sense must be max or min, not $sense" }
    }
}

# Pick the value of largest magnitude, keeping its sign
proc measure::worst_abs {values} {
    if {![llength $values]} { error "worst_abs: empty set" }
    foreach x $values {
        if {![finite $x]} { error "worst_abs: not a finite number: $x" }
    }
    set best [lindex $values 0]
    foreach x $values {
        if {abs($x) > abs($best)} { set best $x }
    }
    return $best
}

# Average a set
proc measure::mean {values} {
    if {![llength $values]} { error "mean: empty set" }
    foreach x $values {
        if {![finite $x]} { error "mean: not a finite number: $x" }
    }
    set average [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {![finite $average]} { error "mean: the sum overflows" }
    return $average
}

# Take the time-mean of a waveform over t0..t1, by trapezoids on the simulator's points
proc measure::time_mean {t v t0 t1} {
    if {!($t1 > $t0)} { error "time_mean: the window $t0 to $t1 is empty" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { error "time_mean: the window $t0 to $t1 lies outside the run" }
    set sum 0.0
    set previous_t ""
    foreach x $t y $v {
        if {![finite $x] || ![finite $y]} { error "time_mean: a sample is not a finite number: $x $y" }
        if {$previous_t ne ""} {
            if {$x < $previous_t} { error "time_mean: time goes back at $x s" }
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($x, $t1)}]
            if {$b > $a} {
                set slope [expr {$x > $previous_t ? ($y - $previous_v) / ($x - $previous_t) : 0.0}]
                set ya [expr {$previous_v + $slope * ($a - $previous_t)}]
                set yb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
        }
        set previous_t $x
        set previous_v $y
    }
    return [expr {$sum / ($t1 - $t0)}]
}
