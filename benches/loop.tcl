# Loop bench on the model

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib model.tcl]

namespace eval loop {
    variable ndivs {6 7 8 9 10}
    variable bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
}

proc loop::progress {text} {
    puts $text
    flush stdout
}

proc loop::main {} {
    variable ndivs
    variable bands
    set started [spice::cpu_seconds]

    # Fit the model to the cells at this corner
    progress "fitting the model to the cells at corner [spice::corner]"
    set params [fit::measure]
    set fitted [spice::cpu_seconds]
    progress "fit done in [format %.1f [expr {($fitted - $started) / 60.0}]] CPU min"
    model::check_osdi
    set vvp [model::compile]

    # Start cold at every N from every band
    set starts {}
    foreach ndiv $ndivs {
        foreach band $bands {
            set case [dict create name start_n[expr {2 * $ndiv}]_b$band ndiv $ndiv start_band $band vint_only 1]
            set r [model::run_case $params $vvp $case]
            dict set starts [list $ndiv $band] $r
            if {[dict get $r locked]} {
                set what "locked at [format %.2f [dict get $r lock_us]] us in band [dict get $r band], code [dict get $r icp]"
            } else {
                set what "not locked by the end of the run at [format %.2f [dict get $r stop_us]] us"
            }
            progress "cold start N [expr {2 * $ndiv}] from band $band: $what ([format %.1f [dict get $r cpu_s]] s)"
        }
    }

    # Worst lock time; a start that never locked counts with the end of its run
    lassign [model::worst_case $starts lock_us] worst_key worst_lock
    set unlocked 0
    dict for {key r} $starts {
        lassign $key ndiv band
        if {![dict get $r locked]} {
            incr unlocked
            puts [format "lock_us = %.4g (N %d from band %d: not locked when the run ended)" \
                [dict get $r lock_us] [expr {2 * $ndiv}] $band]
        }
    }

    # The codes the logic's formula gives from the fitted ring, one count either way, against the code it chose
    set k [dict get [lindex [dict values $starts] 0] trim_k]
    set differ 0
    dict for {key r} $starts {
        lassign $key ndiv band
        if {[dict get $r trim_band] eq "" || [dict get $r trim_code] eq ""} { continue }
        set codes [model::trim_codes $params [dict get $r trim_band] $ndiv $k]
        if {[dict get $r trim_code] ni $codes} {
            incr differ
            progress "trim, N [expr {2 * $ndiv}] from band $band: the logic chose code [dict get $r trim_code] in band\
                [dict get $r trim_band], the formula on the fitted ring gives {$codes}"
        }
    }

    # Search code of each N, as the logic used it
    set search_codes {}
    foreach ndiv $ndivs {
        set codes [lsort -unique [lmap band $bands {dict get $starts [list $ndiv $band] search_code}]]
        set codes [lsearch -all -inline -not -exact $codes ""]
        if {[llength $codes] != 1} { error "N [expr {2 * $ndiv}]: the search used codes {$codes}, not one code" }
        dict set search_codes $ndiv [lindex $codes 0]
    }

    # Linear loop after trim at every N and usable band, and at each start's own final band and code
    progress "linear loop after trim, every N and usable band"
    set loops [model::linear_loop $params $ndivs $k $search_codes]
    if {![dict size $loops]} { error "no band holds any N x fref inside the comparator window" }
    set responses {}
    dict for {key l} $loops {
        lassign $key ndiv band
        foreach response [dict get $l responses] {
            lassign $response code bandwidth peaking
            lappend responses [list $bandwidth $peaking "N [expr {2 * $ndiv}] band $band code $code"]
        }
        set widths [lmap x [dict get $l responses] {expr {[lindex $x 1] / 1e6}}]
        set peaks [lmap x [dict get $l responses] {lindex $x 2}]
        progress [format "N %d band %d: lock at %.3f V, Kvco %.0f MHz/V; codes %s: %.2f to %.2f MHz, peaking %.2f to %.2f dB; search gain %.2f at code %d" \
            [expr {2 * $ndiv}] $band [dict get $l vlock] [expr {[dict get $l kvco] / 1e6}] [join [dict get $l codes] ,] \
            [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths] [tcl::mathfunc::min {*}$peaks] \
            [tcl::mathfunc::max {*}$peaks] [dict get $l search_gain] [dict get $l search_code]]
    }

    # Evaluate each final band and code once
    set evaluated [dict create]
    dict for {key r} $starts {
        lassign $key ndiv band
        if {![dict get $r locked]} { continue }
        set point [list $ndiv [dict get $r band] [dict get $r icp]]
        if {![dict exists $evaluated $point]} {
            dict set evaluated $point [model::loop_at $params {*}$point]
        }
        set l [dict get $evaluated $point]
        lappend responses [list [dict get $l bandwidth] [dict get $l peaking] \
            "N [expr {2 * $ndiv}] from band $band, locked in band [dict get $r band] at code [dict get $r icp]"]
    }
    set low [lindex [lsort -real -index 0 $responses] 0]
    set high [lindex [lsort -real -index 0 $responses] end]
    set peak [lindex [lsort -real -index 1 $responses] end]
    set gains [lmap l [dict values $loops] {dict get $l search_gain}]
    set overshoots [lmap r [dict values $starts] {expr {[dict get $r overshoot_pct] eq "" ? [continue] : [dict get $r overshoot_pct]}}]
    if {![llength $overshoots]} { error "no cold start gave a search transient to measure" }

    spice::figure lock_us $worst_lock
    spice::figure lock_worst_n [expr {2 * [lindex $worst_key 0]}] %d
    spice::figure lock_worst_band [lindex $worst_key 1] %d
    spice::figure unlocked_starts $unlocked %d
    spice::figure bw_min_mhz [expr {[lindex $low 0] / 1e6}]
    progress "least bandwidth: [lindex $low 2]"
    spice::figure bw_max_mhz [expr {[lindex $high 0] / 1e6}]
    progress "greatest bandwidth: [lindex $high 2]"
    spice::figure peaking_db [lindex $peak 1]
    progress "greatest peaking: [lindex $peak 2]"
    spice::figure search_gain_max [measure::worst $gains max]
    spice::figure search_overshoot_pct [measure::worst $overshoots max]
    spice::figure overlap_min_pct [model::overlap_min $params]
    spice::figure trim_code_differences $differ %d
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main} message]} { puts stderr $message; exit 1 }
}
