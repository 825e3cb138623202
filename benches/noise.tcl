# Noise bench

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here gate.tcl]

namespace eval noise {
    variable here [file dirname [file normalize [info script]]]
    variable target 1e9
    variable ndiv 20
    variable fref 50e6
    variable trim_k 358
    variable probe_step 25e-3
    variable probe_periods 9.0
    variable tap_loads {cka 25f ckb 15f ckc 15f}
    variable steps_per_cycle 200
    variable band_step 5e-9
    variable settle 24e-9
    variable phases 36
    variable kick_periods 3
    variable kick_charge 2e-15
    variable kick_width 10e-12
    variable extra_phases {4 13 22 31}
    variable extra_periods 4
    variable bias_points 36
    variable noise_sweep {dec 4 1e3 1e10}
    variable cap_frequency 1e7
    variable linearity_limit_pct 10.0
    variable steady_current 10e-6
    variable steady_limit_pct 25.0
}

proc noise::progress {text} {
    puts "noise: $text"
    flush stdout
}

# ---- the ring with its inner nets as ports -----------------------------------------------------------

# Read the ring's subcircuit from the bench's netlist, its continuation lines joined
proc noise::ring_text {} {
    set path [spice::need SIGNOFF_NETLIST]
    if {![file readable $path]} { error "netlist $path is not readable" }
    set f [open $path r]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ring"} {
                set inside 1
                lappend lines $words
            }
            continue
        }
        if {$first eq ".ends"} { return $lines }
        if {$first eq "" || [string index $first 0] eq "*"} { continue }
        lappend lines $words
    }
    error "no whole .subckt ring in $path"
}

# Give the ring as ring_open, with every inner net after its own ports
# Returns the subcircuit's text, its ports and its inner nets. Only capacitors, resistors and subcircuit
# instances are expected in the ring; any other element stops the bench, since its nets would be misread.
proc noise::open_ring {} {
    set lines [ring_text]
    set ports [lmap p [lrange [lindex $lines 0] 2 end] {expr {[string match *=* $p] ? [continue] : [string toupper $p]}}]
    set inner [dict create]
    set body ""
    foreach words [lrange $lines 1 end] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            c - r { set nets [lrange $words 1 2] }
            x {
                set nets {}
                foreach w [lrange $words 1 end] {
                    if {[string match *=* $w]} { break }
                    lappend nets $w
                }
                set nets [lrange $nets 0 end-1]
            }
            default { error "ring netlist: element [lindex $words 0] is not a capacitor, resistor or instance" }
        }
        foreach n $nets {
            set upper [string toupper $n]
            if {$upper ni $ports && $n ne "0"} { dict set inner [string tolower $n] 1 }
        }
        append body "[join $words]\n"
    }
    set inner [lsort [dict keys $inner]]
    foreach n {a b c} {
        if {$n ni $inner} { error "ring netlist: no inner net $n, where the ring's nodes are A, B and C" }
    }
    set text ".subckt ring_open [join $ports] [join $inner]\n$body.ends ring_open\n"
    return [list $text $ports $inner]
}

# Place ring_open with its ports and inner nets named by the dicts given
proc noise::ring_instance {ports inner nets} {
    set line "XR"
    foreach p $ports {
        if {![dict exists $nets $p]} { error "ring port $p is not connected" }
        append line " [dict get $nets $p]"
    }
    foreach n $inner { append line " n_$n" }
    return "$line ring_open\n"
}

# Give the nets of the ring's ports for a band, VCTRL and taps as named
proc noise::port_nets {} {
    set nets [dict create VCTRL vctrl CKA cka CKB ckb CKC ckc VDD vdd VSS 0]
    for {set k 0} {$k <= 18} {incr k} { dict set nets BAND$k band$k }
    return $nets
}

# ---- tables --------------------------------------------------------------------------------------

# Read an ngspice wrdata table of a scale and named vectors, checked as measure::read_wrdata checks a waveform
proc noise::read_columns {path scale names {rows 0}} {
    if {![file readable $path]} { error "no table $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string index $text end] ne "\n"} { error "table $path does not end with a newline: its last row was cut" }
    set lines [split [string range $text 0 end-1] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $head 0] ne $scale} { error "table $path does not begin with a $scale column" }
    foreach n $names {
        if {[lsearch -exact $head $n] < 0} { error "table $path has no vector $n (has: $head)" }
    }
    set cols [dict create]
    foreach h $head { dict set cols $h {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $head]} {
            error "table $path is truncated or malformed at line $row: [llength $values] of [llength $head] columns"
        }
        foreach v $values {
            if {![regexp {^-?[0-9]\.[0-9]+e[-+][0-9]{2,3}$} $v] || ![measure::finite $v]} {
                error "table $path has a value that is not a number as ngspice writes it at line $row: $v"
            }
        }
        foreach h $head v $values { dict lappend cols $h $v }
    }
    if {[string index [lindex $lines end] end] ne " "} { error "table $path: the last row was cut" }
    set count [expr {[llength $lines] - 1}]
    if {$count < 1 || ($rows && $count != $rows)} { error "table $path has $count rows, not $rows" }
    return $cols
}

# Count the points of an ngspice dec sweep
proc noise::sweep_points {sweep} {
    lassign $sweep kind per start stop
    if {$kind ne "dec"} { error "noise sweep must be dec, not $kind" }
    return [expr {int(floor($per * log10($stop / $start) + 1e-9)) + 1}]
}

# ---- the 1 GHz point, Kvco and the trim ----------------------------------------------------------

# Measure the band's periods at the trim's taps and about the 1 GHz point, with the taps' estimated loads
# Returns the lock voltage, Kvco there and the trim code.
proc noise::probe {band vctrl ladder force} {
    variable target
    variable probe_step
    variable probe_periods
    variable ndiv
    variable fref
    variable trim_k
    set per [expr {1.0 / $target}]
    set taps {}
    foreach tap {vta vtb} {
        lappend taps [expr {[dict get $ladder $tap] + [dict get $force offset_$tap]}]
    }
    set volts [list [expr {$vctrl - $probe_step}] $vctrl [expr {$vctrl + $probe_step}]]
    set plan [lmap v [concat $taps $volts] {list $band $v [expr {$probe_periods * $per * 1.3}] [expr {1.3 * $per}]}]
    progress [format "probe: band %d at VTA, VTB and %.4f V +- %.0f mV, with the taps' estimated loads" $band $vctrl \
        [expr {$probe_step * 1e3}]]
    set periods [gate::plateau_run noise_probe $plan taps]
    lassign $periods at_vta at_vtb

    # Lock point and local slope from the quadratic through the three points
    set around [lrange $periods 2 4]
    set found [loop_tr::lock_point $volts $around $target]
    if {![dict get $found inside]} {
        error [format "probe: 1 GHz lies outside %.4f to %.4f V" [lindex $volts 0] [lindex $volts end]]
    }
    set vlock [dict get $found volts]
    lassign [fit::quadratic [lmap v $volts {expr {$v - $vctrl}}] $around] c0 c1 c2
    set slope [expr {$c1 + 2.0 * $c2 * ($vlock - $vctrl)}]
    set kvco [expr {-$slope * $target * $target}]

    # Trim code from the exact counts at both taps
    set window $model::window
    set high [expr {$window / ($at_vta * $ndiv * $fref)}]
    set low [expr {$window / ($at_vtb * $ndiv * $fref)}]
    set code [model::trim_code $high $low $trim_k]
    if {$code eq ""} { error [format "probe: the trim gives no code from counts %.3f and %.3f" $high $low] }
    progress [format "probe: %s MHz, so 1 GHz at %.4f V, Kvco %.1f MHz/V; counts %.2f and %.2f give code %d" \
        [join [lmap p $periods {format %.2f [expr {1e-6 / $p}]}] {, }] $vlock [expr {$kvco / 1e6}] $high $low $code]
    return [dict create vlock $vlock kvco $kvco code $code]
}

# ---- charge kicks ----------------------------------------------------------------------------------

# Plan the kicks: node, charge, time and phase index of each, and the stop time
# The kicks on node A walk once round the cycle, one every kick_periods and 1/phases of a period. The extra
# kicks repeat four of those phases, on A at twice the charge and on B and C, every extra_periods.
proc noise::kick_plan {per} {
    variable settle
    variable phases
    variable kick_periods
    variable kick_charge
    variable extra_phases
    variable extra_periods
    set kicks {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend kicks [list a $kick_charge [expr {$settle + $k * ($kick_periods + 1.0 / $phases) * $per}] $k]
    }
    set start [expr {$settle + ($phases + 1) * $kick_periods * $per}]
    set n 0
    foreach {node scale} {a 2.0 b 1.0 c 1.0} {
        foreach k $extra_phases {
            lappend kicks [list $node [expr {$scale * $kick_charge}] \
                [expr {$start + ($n * $extra_periods + double($k) / $phases) * $per}] $k]
            incr n
        }
    }
    set stop [expr {$start + ($n * $extra_periods + 1) * $per}]
    return [dict create kicks $kicks stop $stop]
}

# Write the kick sources, as triangles of kick_width, scaled by on (0 for the run without kicks)
# Both runs carry the same time points, so that their breakpoints and time steps match until the first kick.
proc noise::kick_sources {kicks on} {
    variable kick_width
    set out ""
    foreach node {a b c} {
        set points {0 0}
        foreach kick $kicks {
            lassign $kick at charge t
            if {$at ne $node} { continue }
            set peak [expr {$on * 2.0 * $charge / $kick_width}]
            lappend points $t 0 [expr {$t + 0.5 * $kick_width}] $peak [expr {$t + $kick_width}] 0
        }
        append out "Ikick_$node 0 n_$node PWL([join $points])\n"
    }
    return $out
}

# The ring in its band at VCTRL, the taps' estimated loads, with or without the kicks, and a steady current
# into node A
proc noise::kick_deck {name band vlock plan on open {steady 0}} {
    variable band_step
    variable tap_loads
    variable steps_per_cycle
    variable target
    lassign $open subckt ports inner
    set vdd [spice::vdd]
    set step [format %.4g [expr {1.0 / ($target * $steps_per_cycle)}]]
    set d "* noise bench: charge kicks, band $band, VCTRL [format %.4f $vlock] V\n[spice::preamble]$subckt"
    append d "Vvdd vdd 0 PWL(0 0 1n $vdd)\nVvctrl vctrl 0 PWL(0 0 1n $vlock)\n"
    append d [gate::band_code 1e-9 [list {0 0} [list $band_step $band]]]
    append d [ring_instance $ports $inner [port_nets]]
    dict for {net c} $tap_loads { append d "C$net $net 0 $c\n" }
    append d [kick_sources [dict get $plan kicks] $on]
    if {$steady != 0} { append d "Isteady 0 n_a dc $steady\n" }
    append d ".options method=trap klu\n"

    # The run without kicks also writes every net over the two periods before the first kick
    set stop [dict get $plan stop]
    set path [file join [spice::dir] $name.txt]
    set d2 ".control\nsave v(n_a) v(n_b) v(n_c)"
    if {!$on} { foreach n [concat {cka ckb ckc} [lmap n $inner {string cat n_ $n}]] { append d2 " v($n)" } }
    append d2 "\ntran $step $stop 0 $step\nset wr_singlescale\nset wr_vecnames\n"
    append d2 "wrdata $path v(n_a) v(n_b) v(n_c)\n"
    if {!$on} {
        set first [lindex [dict get $plan kicks] 0 2]
        set per [expr {1.0 / $target}]
        set from [expr {$first - 2.3 * $per}]
        set to [expr {$first - 0.05 * $per}]
        set names [concat {cka ckb ckc} [lmap n $inner {string cat n_ $n}]]
        append d2 "let count = length(time)\nlet lo = floor(mean(time lt $from) * count + 0.5)\n"
        append d2 "let hi = count - 1 - floor(mean(time gt $to) * count + 0.5)\nset run_plot = \$curplot\nsetplot new\n"
        append d2 "let time = {\$run_plot}.time\[{\$run_plot}.lo,{\$run_plot}.hi\]\n"
        foreach n $names { append d2 "let b_$n = {\$run_plot}.v($n)\[{\$run_plot}.lo,{\$run_plot}.hi\]\n" }
        append d2 "setscale time\nwrdata [file join [spice::dir] ${name}_bias.txt] [join [lmap n $names {string cat b_ $n}]]\n"
    }
    append d2 "echo PEWBAND_DONE\n.endc\n.end\n"
    return "$d$d2"
}

# Give the mean offset of the kicked run's crossings of a node against the run without kicks in a window
# Each crossing of the run without kicks in the window is paired with the kicked run's nearest one, which must
# go the same way and lie within a quarter of the crossings' spacing. Returns the mean and the spread (last
# less first).
proc noise::offset {kicked quiet from to what} {
    set b [lmap e $quiet {expr {[lindex $e 0] >= $from && [lindex $e 0] <= $to ? $e : [continue]}}]
    if {[llength $b] < 2 || [llength $kicked] < 2} {
        error "$what: [llength $b] crossings in the window [format {%.4g to %.4g} $from $to] s, fewer than two"
    }
    set spacing [expr {([lindex $b end 0] - [lindex $b 0 0]) / ([llength $b] - 1)}]
    set times [lmap e $kicked {lindex $e 0}]
    set d {}
    foreach y $b {
        set i [expr {max(0, [lsearch -bisect -real $times [lindex $y 0]])}]
        if {$i + 1 < [llength $times] && abs([lindex $times $i+1] - [lindex $y 0]) < abs([lindex $times $i] - [lindex $y 0])} {
            incr i
        }
        set x [lindex $kicked $i]
        if {[lindex $x 1] ne [lindex $y 1]} { error "$what: the two runs cross in opposite directions in the window" }
        set shift [expr {[lindex $x 0] - [lindex $y 0]}]
        if {abs($shift) > 0.25 * $spacing} {
            error [format "%s: a crossing moved by %.4g s, over a quarter of the crossings' spacing" $what $shift]
        }
        lappend d $shift
    }
    return [list [measure::mean $d] [expr {[lindex $d end] - [lindex $d 0]}]]
}

# Run the ring without kicks for two periods past the settling time and give its period
# The kicks are planned on this period, because the time step of the kick runs moves the frequency by
# about 0.15% against the probe's, and over the 109 periods of the sweep that would leave a sixth of the cycle
# without a kick. With steady set, that current flows into node A all the time.
proc noise::free_period {name band vlock open {steady 0}} {
    variable settle
    variable target
    set per [expr {1.0 / $target}]
    set stop [expr {$settle + 2 * $per}]
    set plan [dict create kicks {} stop $stop]
    spice::run $name [kick_deck $name $band $vlock $plan 1 $open $steady]
    set w [measure::read_wrdata [file join [spice::dir] $name.txt] {v(n_a)} $stop]
    set vdd [spice::vdd]
    set rises [measure::times [measure::crossings [dict get $w time] [dict get $w v(n_a)] [expr {0.5 * $vdd}] [expr {0.1 * $vdd}]] rise]
    set rises [lmap x $rises {expr {$x > $settle - 10 * $per ? $x : [continue]}}]
    if {[llength $rises] < 8} { error "$name: [llength $rises] rising crossings of node A in its last 10 periods" }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    if {abs($period * $target - 1.0) > 0.01} {
        error [format "%s: the ring runs at %.2f MHz, more than 1%% from the probe's 1 GHz point" $name [expr {1e-6 / $period}]]
    }
    progress [format "%s: %.3f MHz at the kick runs' time step%s" $name [expr {1e-6 / $period}] \
        [expr {$steady != 0 ? [format ", %+.0f uA into node A" [expr {$steady * 1e6}]] : ""}]]
    return $period
}

# Give the phase's drift per charge from the frequency change of a steady current into node A, either way
# The ISF's mean must match it. 10 uA moves the period by about 1.8 ps at tt. At 0.5 uA the shift, under
# 0.2 ps, was lost in the time step's error, which differs between runs once the currents differ.
proc noise::steady_drift {band vlock open} {
    variable steady_current
    set up [free_period noise_steady_up $band $vlock $open $steady_current]
    set down [free_period noise_steady_down $band $vlock $open [expr {-$steady_current}]]
    return [expr {2.0 * acos(-1) * (1.0 / $up - 1.0 / $down) / (2.0 * $steady_current)}]
}

# Run both transients and give each kick's phase and phase shift per charge, and the bias points
proc noise::kicks {band vlock open} {
    set vdd [spice::vdd]
    set period [free_period noise_free $band $vlock $open]
    set plan [kick_plan $period]
    set stop [dict get $plan stop]
    progress [format "kicks: %d of %.1f fC on nodes A, B and C over %.1f ns, and the same run without them" \
        [llength [dict get $plan kicks]] [expr {$noise::kick_charge * 1e15}] [expr {$stop * 1e9}]]
    foreach {name on} {noise_quiet 0 noise_kicks 1} {
        set started [spice::cpu_seconds]
        spice::run $name [kick_deck $name $band $vlock $plan $on $open]
        progress [format "kicks: %s ran in %.1f CPU s" $name [expr {[spice::cpu_seconds] - $started}]]
        set w [measure::read_wrdata [file join [spice::dir] $name.txt] {v(n_a) v(n_b) v(n_c)} $stop]
        foreach n {a b c} {
            dict set edges $name $n [measure::crossings [dict get $w time] [dict get $w v(n_$n)] [expr {0.5 * $vdd}] [expr {0.1 * $vdd}]]
        }
    }
    set out [shifts [dict get $edges noise_kicks] [dict get $edges noise_quiet] $plan $period]
    dict set out bias [bias_points [file join [spice::dir] noise_quiet_bias.txt] $open $period]
    return $out
}

# Give each kick's phase and shift per charge from node A's crossings in both runs, and B's and C's lags
# edges are dicts of node -> crossings. The phase is the kick's centre after node A's last rising crossing.
proc noise::shifts {kicked quiet plan period} {
    variable kick_width
    set kicks [dict get $plan kicks]
    set stop [dict get $plan stop]
    set first [lindex $kicks 0 2]

    # Node lags from the run without kicks, before the first kick
    foreach n {a b c} {
        set rises($n) [lmap e [dict get $quiet $n] {expr {[lindex $e 1] eq "rise" && [lindex $e 0] < $first ? [lindex $e 0] : [continue]}}]
        if {[llength $rises($n)] < 2} { error "kicks: node [string toupper $n] has no rising crossing before the first kick" }
    }
    set lag [dict create a 0.0]
    foreach n {b c} {
        set x [expr {([lindex $rises($n) end] - [lindex $rises(a) end]) / $period}]
        dict set lag $n [expr {$x - floor($x)}]
    }

    # Each kick's shift: the offset after it less the offset before it
    set edges_a [dict get $kicked a]
    set quiet_a [dict get $quiet a]
    lassign [offset $edges_a $quiet_a [expr {$first - 1.45 * $period}] [expr {$first - 0.05 * $period}] \
        "before the first kick"] before spread
    if {$before != 0.0} {
        error [format "kicks: the two runs differ by %.3g s before the first kick, so their time steps differ" $before]
    }
    set out {}
    set spreads {}
    set sizes {}
    for {set i 0} {$i < [llength $kicks]} {incr i} {
        lassign [lindex $kicks $i] node charge t index
        set next [expr {$i + 1 < [llength $kicks] ? [lindex $kicks $i+1 2] : $stop}]
        lassign [offset $edges_a $quiet_a [expr {$t + $kick_width + 1.5 * $period}] [expr {$next - 0.05 * $period}] \
            "kick $i"] after spread
        set shift [expr {$after - $before}]
        set before $after
        lappend spreads [expr {abs($spread)}]
        lappend sizes [expr {abs($shift)}]

        set last ""
        foreach e $edges_a {
            if {[lindex $e 0] > $t} { break }
            if {[lindex $e 1] eq "rise"} { set last [lindex $e 0] }
        }
        if {$last eq "" || $t - $last > 1.2 * $period} { error "kick $i: no rising crossing of node A in the period before it" }
        set phase [expr {($t + 0.5 * $kick_width - $last) / $period}]
        set phase [expr {$phase - floor($phase)}]
        lappend out [list $node $charge $index $phase [expr {-2.0 * acos(-1) * $shift / $period / $charge}]]
    }

    # Settling: the spread of the offsets inside a window against the largest shift
    set spread [expr {[measure::worst $spreads max] / [measure::worst $sizes max]}]
    progress [format "kicks: period %.2f ps, B lags A by %.3f and C by %.3f of a period; worst spread in a window %.2f%% of the largest shift" \
        [expr {$period * 1e12}] [dict get $lag b] [dict get $lag c] [expr {100.0 * $spread}]]
    return [dict create kicks $out period $period lag $lag spread $spread]
}

# Take every net at the bias points, evenly through one period from a rising crossing of node A
proc noise::bias_points {path open period} {
    variable bias_points
    lassign $open subckt ports inner
    set names [concat {cka ckb ckc} [lmap n $inner {string cat n_ $n}]]
    set cols [read_columns $path time [lmap n $names {string cat b_ $n}]]
    set t [dict get $cols time]
    set vdd [spice::vdd]
    set rises [measure::times [measure::crossings $t [dict get $cols b_n_a] [expr {0.5 * $vdd}] [expr {0.1 * $vdd}]] rise]
    set start ""
    foreach r $rises {
        if {$r + $period <= [lindex $t end]} { set start $r; break }
    }
    if {$start eq ""} { error "bias points: no whole period of node A from a rising crossing in $path" }
    set out {}
    for {set j 0} {$j < $bias_points} {incr j} {
        set at [expr {$start + $j * $period / $bias_points}]
        set values [dict create]
        foreach n $names { dict set values $n [fit::value_at $t [dict get $cols b_$n] $at] }
        lappend out [list [expr {double($j) / $bias_points}] $values]
    }
    return $out
}

# ---- device noise ------------------------------------------------------------------------------------

# Run .noise of node A's short-circuit current at each bias point, every net held by a source
# Node A's source also gives its capacitance at cap_frequency. Returns per point {phase cap spectrum}. The
# noise decks keep ngspice's default solver, because KLU breaks .noise.
proc noise::ring_noise {band vlock open points} {
    variable noise_sweep
    variable cap_frequency
    lassign $open subckt ports inner
    set vdd [spice::vdd]
    progress "ring .noise: node A's current at [llength $points] bias points, every net held"
    set d "* noise bench: ring device noise at the cycle's bias points\n[spice::preamble]$subckt"
    append d "Vvdd vdd 0 $vdd\nVvctrl vctrl 0 $vlock\n"
    for {set k 0} {$k <= 18} {incr k} { append d "Vband$k band$k 0 [expr {$k < $band ? $vdd : 0}]\n" }
    set first [lindex $points 0 1]
    foreach n {cka ckb ckc} { append d "Vh_$n $n 0 dc [dict get $first $n]\n" }
    foreach n $inner {
        append d "Vh_$n n_$n 0 dc [dict get $first n_$n][expr {$n eq "a" ? " ac 1" : ""}]\n"
    }
    append d [ring_instance $ports $inner [port_nets]]
    append d "Hsense sense 0 Vh_a 1\n"
    set body ""
    set j 0
    foreach point $points {
        lassign $point phase values
        dict for {n v} $values {
            set source [expr {[string match n_* $n] ? "vh_[string range $n 2 end]" : "vh_$n"}]
            append body "alter $source dc = $v\n"
        }
        append body "ac lin 1 $cap_frequency $cap_frequency\nlet cap = -imag(i(vh_a)) / (2 * pi * $cap_frequency)\n"
        append body "echo \"RESULT cap_$j \$&cap\"\n"
        append body "noise v(sense) vh_a $noise_sweep\nsetplot noise1\n"
        append body "wrdata [file join [spice::dir] noise_ring_$j.txt] onoise_spectrum\ndestroy all\n"
        incr j
    }
    set log [spice::run noise_ring "$d.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n${body}echo PEWBAND_DONE\n.endc\n.end\n"]
    set out {}
    set count [sweep_points $noise_sweep]
    for {set j 0} {$j < [llength $points]} {incr j} {
        set cap [spice::result $log cap_$j]
        if {!($cap > 0)} { error "ring .noise: node A's capacitance at bias point $j is not positive: $cap F" }
        set cols [read_columns [file join [spice::dir] noise_ring_$j.txt] frequency onoise_spectrum $count]
        lappend out [list [lindex $points $j 0] $cap [dict get $cols frequency] [spectrum $cols "ring bias point $j"]]
    }
    return $out
}

# Square a density column into A^2/Hz, refusing a value that is not positive
# The kit's models can give a device negative thermal noise, which reads as a low or missing density.
proc noise::spectrum {cols what} {
    set out {}
    foreach v [dict get $cols onoise_spectrum] {
        if {!($v > 0)} { error "$what: a noise density that is not positive: $v" }
        lappend out [expr {$v * $v}]
    }
    return $out
}

# Place the bias cell, a pump and a filter with the comparators on VINT, VCTRL held by a sensed source
# With quiet set, the cell's bias nets are the q_ nets, held by sources, and the names end in _q.
proc noise::loop_cells {code vlock quiet} {
    set suffix [expr {$quiet ? "_q" : ""}]
    set prefix [expr {$quiet ? "q_" : ""}]
    set nets [dict create UP up UPB upb DN dn DNB dnb VCTRL vcp$suffix CP_EN vdd IREF ${prefix}iref VDD vdd VSS 0]
    foreach k {0 1 2 3 4} { dict set nets ICP$k [expr {(($code >> $k) & 1) ? "vdd" : 0}] }
    set d [fit::instance XC$suffix cp $nets]
    append d [fit::instance XL$suffix lpf [list VCTRL vlp$suffix VINT vint$suffix VM ${prefix}vm VTA ${prefix}vta \
        VTB ${prefix}vtb VFORCE 0 VSEL1 0 VSEL0 0 VDD vdd VSS 0]]
    append d [fit::instance XW$suffix wcmp [list VINT vint$suffix VL ${prefix}vl VH ${prefix}vh CMP_HI hi$suffix \
        CMP_LO lo$suffix IREF ${prefix}iref VDD vdd VSS 0]]
    append d [fit::logic_load hi$suffix hi$suffix][fit::logic_load lo$suffix lo$suffix]
    foreach n {cp lp} {
        append d "Vh_$n$suffix v$n$suffix 0 dc $vlock ac 1\nH$n$suffix s_$n$suffix 0 Vh_$n$suffix 1\n"
    }
    append d ".nodeset v(hi$suffix)=0 v(lo$suffix)=0\n"
    return $d
}

# Open a loop deck: the supply, the bias cell and the pump's inputs with UP and DN both on
# Each operating point is taken by source stepping. Gmin stepping failed at ff before true gmin stepping
# found the point, and that message voids a run.
proc noise::loop_head {title} {
    set vdd [spice::vdd]
    set d "* noise bench: $title\n[spice::preamble].include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d "VDD vdd 0 $vdd\n[fit::bias_lines]VUP up 0 $vdd\nVUPB upb 0 0\nVDN dn 0 $vdd\nVDNB dnb 0 0\n"
    append d ".options gminsteps=0\n"
    return $d
}

# Run .noise of the pump's and the filter's short-circuit current into VCTRL at the lock point
# A quiet copy of the pump and the filter has its bias nets held by sources at the bias cell's operating
# point, read by a first run, so the difference is the bias cell's share. The pump is read with UP and DN both
# on, as in the reset pulse of every locked cycle, and with both off.
proc noise::loop_noise {code vlock} {
    variable noise_sweep
    set vdd [spice::vdd]
    set bias {iref vl vm vh vta vtb}

    # Bias nets at the operating point
    progress [format "loop .noise: operating point of the bias cell with the pump at code %d, VCTRL %.4f V" $code $vlock]
    set body "op\n"
    foreach n $bias { append body "let value = v($n)\necho \"RESULT $n \$&value\"\n" }
    set log [spice::run noise_loop_op "[loop_head "bias nets at the lock point"][loop_cells $code $vlock 0].control\nset num_threads=1\n${body}echo PEWBAND_DONE\n.endc\n.end\n"]
    set held ""
    foreach n $bias { append held "Vq_$n q_$n 0 dc [spice::result $log $n]\n" }
    if {[spice::result $log iref] < 0.4 || [spice::result $log iref] > 1.2} { error "loop .noise: the bias cell did not start" }

    # Noise with UP and DN on, then off
    progress "loop .noise: pump on and off, filter, each on the bias cell and with its bias held"
    set runs {pump_on cp {} pump_on_quiet cp _q lpf lp {} lpf_quiet lp _q}
    set off {pump_off cp {} pump_off_quiet cp _q}
    set body ""
    foreach {name node suffix} $runs {
        append body "noise v(s_$node$suffix) vh_$node$suffix $noise_sweep\nsetplot noise1\n"
        append body "wrdata [file join [spice::dir] noise_$name.txt] onoise_spectrum\ndestroy all\n"
    }
    append body "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = 0\nalter vdnb dc = $vdd\n"
    foreach {name node suffix} $off {
        append body "noise v(s_$node$suffix) vh_$node$suffix $noise_sweep\nsetplot noise1\n"
        append body "wrdata [file join [spice::dir] noise_$name.txt] onoise_spectrum\ndestroy all\n"
    }
    set d "[loop_head "pump, filter and bias noise into VCTRL"]$held[loop_cells $code $vlock 0][loop_cells $code $vlock 1]"
    spice::run noise_loop "$d.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n${body}echo PEWBAND_DONE\n.endc\n.end\n"

    # Read the spectra
    set count [sweep_points $noise_sweep]
    set out [dict create]
    foreach {name node suffix} [concat $runs $off] {
        set cols [read_columns [file join [spice::dir] noise_$name.txt] frequency onoise_spectrum $count]
        dict set out $name [spectrum $cols "loop .noise, $name"]
        dict set out frequency [dict get $cols frequency]
    }
    return $out
}

# ---- the budget's tables ---------------------------------------------------------------------------

proc noise::numbers {values} { return [join [lmap x $values {format %.8g $x}]] }

# Write every table that the budget reads
proc noise::write_tables {path facts} {
    dict with facts {}
    set lines [list "# noise bench tables, corner [spice::corner], band $band, VCTRL [format %.4f $vlock] V" \
        "f0 [format %.8g $target]" "ndiv $ndiv" "icp [format %.8g $icp]" "kvco [format %.8g $kvco]" \
        "filter [numbers [list $r $c1 $c2]]" "share [format %.8g $share]" "nodes 3" "qmax [format %.8g $qmax]" \
        "frequency [numbers $frequency]"]
    foreach kick $isf { lappend lines "isf [numbers [lrange $kick 3 4]]" }
    foreach point $ring { lappend lines "ring [numbers [concat [lindex $point 0] [lindex $point 3]]]" }
    foreach name {pump_on pump_on_quiet pump_off pump_off_quiet lpf lpf_quiet} {
        lappend lines "$name [numbers [dict get $loop $name]]"
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Run the budget on the tables and pass its figures on
# Every line with " = " must be one finite figure, and jitter_ps must come exactly once.
proc noise::budget {tables plot} {
    variable here
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python [file join $here noise_budget.py] $tables --plot $plot 2>@1} out]} {
        error "noise budget failed: $out"
    }
    set jitter 0
    foreach line [split $out \n] {
        if {[string first " = " $line] >= 0} {
            if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![measure::finite $value]} {
                error "noise budget printed a figure that can't be read: $line"
            }
            if {$name eq "jitter_ps"} { incr jitter }
        }
        puts $line
    }
    if {$jitter != 1} { error "noise budget printed jitter_ps $jitter times, not once" }
    flush stdout
}

# ---- the bench -------------------------------------------------------------------------------------

proc noise::main {} {
    variable target
    variable ndiv
    variable fref
    variable linearity_limit_pct
    variable steady_limit_pct
    set started [spice::cpu_seconds]
    progress "corner [spice::corner]: ring ISF from charge kicks and .noise of ring, pump, filter and bias, into an estimate"

    # Loop parameters at this corner
    set ladder [fit::ladder]
    set filter [fit::filter $ladder]
    set gates [dict get [fit::ring_gates $ladder] ring_gates]
    set reset [dict get [fit::pfd $ladder] pfd reset]

    # Band, 1 GHz point, Kvco and code
    set point [gate::find_point]
    set band [dict get $point band]
    set probe [probe $band [dict get $point vctrl] $ladder [dict get $filter force]]
    dict with probe {}
    set pump [fit::pump [list $code]]
    set icp [expr {0.5 * ([fit::interp [dict get $pump pump_vctrl] [dict get $pump pump $code up] $vlock] + \
        [fit::interp [dict get $pump pump_vctrl] [dict get $pump pump $code dn] $vlock])}]

    # ISF and the bias points
    set open [open_ring]
    set kicks [kicks $band $vlock $open]
    set isf {}
    set checks {}
    foreach kick [dict get $kicks kicks] {
        lassign $kick node charge index phase h
        if {$node eq "a" && $charge == $noise::kick_charge} {
            lappend isf $kick
        } else {
            lappend checks $kick
        }
    }
    if {[llength $isf] != $noise::phases} { error "kicks: [llength $isf] single kicks on node A, not $noise::phases" }

    # Linearity from twice the charge, and B and C against A's ISF moved by their lag
    set peak [tcl::mathfunc::max {*}[lmap k $isf {expr {abs([lindex $k 4])}}]]
    set linearity 0.0
    set symmetry 0.0
    foreach kick $checks {
        lassign $kick node charge index phase h
        set ref [periodic_value $isf [expr {$phase - [dict get $kicks lag $node]}]]
        set miss [expr {100.0 * abs($h - $ref) / $peak}]
        if {$node eq "a"} { set linearity [expr {max($linearity, $miss)}] } else { set symmetry [expr {max($symmetry, $miss)}] }
    }
    progress [format "kicks: twice the charge moves the shift per charge by at most %.2f%%, B and C differ from A by at most %.2f%% of the ISF's peak" \
        $linearity $symmetry]
    if {$linearity > $linearity_limit_pct} {
        error [format "kicks: twice the charge changes the shift per charge by %.1f%%, so the kicks are not small" $linearity]
    }

    # ISF's mean against a steady current, which checks the path that carries flicker noise
    set drift [steady_drift $band $vlock $open]
    set mean [isf_mean $isf]
    set steady [expr {100.0 * ($drift / $mean - 1.0)}]
    progress [format "steady current: %.4g rad/C against the ISF's mean of %.4g rad/C" $drift $mean]
    if {abs($steady) > $steady_limit_pct} {
        error [format "steady current: the ISF's mean is %.1f%% off the drift of a steady current" $steady]
    }

    # Device noise
    set ring [ring_noise $band $vlock $open [dict get $kicks bias]]
    set loop [loop_noise $code $vlock]
    set qmax [expr {[measure::mean [lmap p $ring {lindex $p 1}]] * [spice::vdd]}]

    # Tables and budget
    set tables [file join [spice::dir] noise_tables.txt]
    dict with filter filter {}
    write_tables $tables [dict create band $band vlock $vlock target $target ndiv $ndiv icp $icp kvco $kvco \
        r $r c1 $c1 c2 [expr {$c2 + $gates}] share [expr {$reset * $fref}] qmax $qmax \
        frequency [lindex $ring 0 2] isf $isf ring $ring loop $loop]
    progress "budget: tables written to $tables"
    spice::figure band $band %d
    spice::figure vlock_v $vlock
    spice::figure kvco_mhz_v [expr {$kvco / 1e6}]
    spice::figure icp_code $code %d
    spice::figure icp_ua [expr {$icp * 1e6}]
    spice::figure isf_linearity_pct $linearity
    spice::figure isf_symmetry_pct $symmetry
    spice::figure isf_spread_pct [expr {100.0 * [dict get $kicks spread]}]
    spice::figure isf_steady_pct $steady
    spice::figure node_cap_ff [expr {$qmax / [spice::vdd] * 1e15}]
    budget $tables [file join [spice::dir] phase_noise.dat]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

# Average a kick list's ISF over the cycle, by trapezoids across its phases taken periodically
proc noise::isf_mean {kicks} {
    set pairs [lsort -real -index 0 [lmap k $kicks {list [lindex $k 3] [lindex $k 4]}]]
    lappend pairs [list [expr {[lindex $pairs 0 0] + 1.0}] [lindex $pairs 0 1]]
    set sum 0.0
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i-1] xa ya
        lassign [lindex $pairs $i] xb yb
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($xb - $xa)}]
    }
    return $sum
}

# Interpolate a kick list's ISF at a phase, periodically
proc noise::periodic_value {kicks phase} {
    set pairs [lsort -real -index 0 [lmap k $kicks {list [lindex $k 3] [lindex $k 4]}]]
    set phase [expr {$phase - floor($phase)}]
    set extended [concat [list [list [expr {[lindex $pairs end 0] - 1.0}] [lindex $pairs end 1]]] $pairs \
        [list [list [expr {[lindex $pairs 0 0] + 1.0}] [lindex $pairs 0 1]]]]
    for {set i 1} {$i < [llength $extended]} {incr i} {
        lassign [lindex $extended $i-1] xa ya
        lassign [lindex $extended $i] xb yb
        if {$xb <= $xa} { error "periodic_value: two kicks at the phase $xb" }
        if {$phase <= $xb} { return [expr {$ya + ($yb - $ya) * ($phase - $xa) / ($xb - $xa)}] }
    }
    error "periodic_value: phase $phase outside the kicks' cycle"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main} message]} { puts stderr $message; exit 1 }
}
