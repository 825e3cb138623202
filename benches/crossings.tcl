# Crossing runs

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]

set config benches/crossings.toml
set cases {ff_hot ff_rc_high ss_rc_low}
set benches {bias wcmp ring dividers cp lpf pfd outdrv}

# Block budgets from the architecture's cell table, as {figure min max}; an empty bound is open
set budgets {
    bias {
        {ladder_ua {} 100} {startup_drive_ua 1 {}} {operating_points 1 1}
        {startup_fast_us {} 2} {startup_slow_us {} 2} {startup_pd_us {} 2}
    }
    wcmp {{hi_hyst_mv 40 80} {lo_hyst_mv 40 80} {delay_ns {} 50}}
    cp {{mismatch_pct {} 5} {leak_na {} 1}}
    lpf {{settle_ns {} 100} {settle_sel_ns {} 100}}
    pfd {{min_pulse_ps 150 300} {dead_zone_ps {} 0} {fmax_mhz 100 {}} {reset_margin_ps 0 {}}}
    outdrv {{duty_min_pct 47.5 {}} {duty_max_pct {} 52.5} {rise_ps {} 100} {fall_ps {} 100}}
}

# Figures the budgets need that no bench prints, as {name expression}
set derived {
    pfd {reset_margin_ps {$min_pulse_ps - $out_delay_ps}}
}

proc progress {text} { puts "crossings: $text"; flush stdout }

# Read the rows on one bench from a limits file, as {figure min max row}
proc rows_for {path bench} {
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    foreach block [lrange [regexp -all -inline -lineanchor {^\[\[spec\]\][^\[]*} $text] 0 end] {
        if {![regexp -line {^figure\s*=\s*"([^"]+)"} $block -> figure]} { error "$path: a row with no figure" }
        if {![string match "$bench.*" $figure]} { continue }

        # rows judged only at tt or over mismatch samples are not crossing rows
        if {[regexp -line {^(corners|samples)\s*=} $block]} { continue }
        regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
        set lo {}; set hi {}
        regexp -line {^min\s*=\s*(\S+)} $block -> lo
        regexp -line {^max\s*=\s*(\S+)} $block -> hi
        if {$lo eq "" && $hi eq ""} { error "$path: row $name has no bound" }
        lappend rows [list [string range $figure [string length $bench.] end] $lo $hi $name]
    }
    return $rows
}

# Run one bench at one case and return its figures as a dict, with the CPU minutes it took
proc run_case {bench case log} {
    set before [spice::cpu_seconds]
    set rc [catch {exec signoff sim $::config $bench --corner $case >& $log} msg]
    set minutes [expr {([spice::cpu_seconds] - $before) / 60.0}]
    set f [open $log r]
    set text [read $f]
    close $f
    if {$rc} { return [list error "signoff sim failed: [lindex [split [string trim $msg] \n] end] (log $log)" $minutes] }

    # the summary line is `BENCH CASE: name=value, ...`
    if {![regexp -line "^$bench $case: (.*)\$" $text -> list]} {
        return [list error "no figures in $log" $minutes]
    }
    set figures [dict create]
    foreach item [split $list ,] {
        if {![regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value] || ![spice::finite $value]} {
            return [list error "unreadable figure \"$item\" in $log" $minutes]
        }
        dict set figures $name $value
    }
    return [list ok $figures $minutes]
}

# Judge figures against {figure min max source} limits and return the misses
proc judge {figures limits} {
    set misses {}
    foreach limit $limits {
        lassign $limit name lo hi source
        if {![dict exists $figures $name]} {
            lappend misses "$name missing ($source)"
            continue
        }
        set v [dict get $figures $name]
        if {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)} {
            lappend misses "$name = $v outside \[$lo, $hi\] ($source)"
        }
    }
    return $misses
}

proc main {} {
    global cases benches budgets derived argv

    # a list of benches on the command line runs those alone
    if {[llength $argv]} {
        foreach name $argv {
            if {$name ni $benches} { error "no crossing bench $name (benches: $benches)" }
        }
        set benches $argv
    }
    file mkdir build/crossings
    set report [open build/crossings/results.txt w]
    set failed 0

    foreach bench $benches {
        # collect the limits of this bench
        set limits {}
        foreach path {signoff/pewband.limits.toml signoff/pewband.toml} {
            foreach row [rows_for $path $bench] { lappend limits [linsert [lrange $row 0 2] end "row [lindex $row 3]"] }
        }
        if {[dict exists $budgets $bench]} {
            foreach b [dict get $budgets $bench] { lappend limits [linsert $b end "budget"] }
        }

        foreach case $cases {
            progress "$bench at $case"
            lassign [run_case $bench $case build/crossings/${bench}_$case.log] state result minutes
            set cpu [format %.2f $minutes]
            if {$state ne "ok"} {
                set line "$bench $case FAILED ($cpu CPU min): $result"
                incr failed
            } else {
                # the pfd's reset delay must exceed its output delay
                if {[dict exists $derived $bench]} {
                    foreach {name expression} [dict get $derived $bench] {
                        if {![catch {dict with result {expr $expression}} value]} { dict set result $name $value }
                    }
                }
                set misses [judge $result $limits]
                set figures [join [lmap {k v} $result {string cat $k = $v}] ", "]
                if {[llength $misses]} {
                    set line "$bench $case MISS ($cpu CPU min): [join $misses {; }] | $figures"
                    incr failed
                } else {
                    set line "$bench $case PASS ($cpu CPU min): $figures"
                }
            }
            puts $line
            puts $report $line
            flush $report
        }
    }
    close $report
    progress "results in build/crossings/results.txt"
    if {$failed} { error "$failed crossing runs failed or missed a limit" }
}

if {[catch {main} e]} { puts stderr "crossings: $e"; exit 1 }
