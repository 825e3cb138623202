# Loop model: decks, runs and the linear loop

package require Tcl 8.6

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable fref 50e6
    variable window 256
    variable nominal_gain [expr {27.5e-6 * 400e6 / 20}]
    variable release 0.2e-6
    variable tstop 80e-6
    variable hold 5
    variable grid 4e-9
    variable max_step 4e-9
    variable pump_edge 50e-12
    variable logic_edge 100e-12
    variable logic_delay 4e-9
    variable bias_start 200e-9
}

if {[info commands ::spice::run] eq ""} { source [file join $model::here spice.tcl] }
if {[info commands ::measure::read_wrdata] eq ""} { source [file join $model::here measure.tcl] }

# ---- parameters ------------------------------------------------------------------------------------

proc model::get {params args} {
    if {![dict exists $params {*}$args]} { error "model parameters have no [join $args { }]" }
    set value [dict get $params {*}$args]
    return $value
}

proc model::number {params args} {
    set value [get $params {*}$args]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "model parameter [join $args { }] is not a number: $value"
    }
    return $value
}

# Period of a band at VCTRL, as the ring model computes it: the quadratic on vmin..vmax, its tangent beyond
proc model::period {params band volts} {
    set vm [number $params ladder vm]
    foreach key {vmin vmax t0 t1 t2} { set $key [number $params ring_fit $band $key] }
    set edge [expr {$volts < $vmin ? $vmin : ($volts > $vmax ? $vmax : $volts)}]
    set x [expr {$edge - $vm}]
    set value [expr {$t0 + $t1 * $x + $t2 * $x * $x + ($t1 + 2 * $t2 * $x) * ($volts - $edge)}]
    return [expr {max($value, 0.2e-9)}]
}

proc model::frequency {params band volts} {
    return [expr {1.0 / [period $params $band $volts]}]
}

# Local df/dV (negative: a higher VCTRL slows the ring)
proc model::kvco {params band volts} {
    set vm [number $params ladder vm]
    foreach key {vmin vmax t1 t2} { set $key [number $params ring_fit $band $key] }
    set edge [expr {$volts < $vmin ? $vmin : ($volts > $vmax ? $vmax : $volts)}]
    set slope [expr {$t1 + 2 * $t2 * ($edge - $vm)}]
    set t [period $params $band $volts]
    return [expr {-$slope / ($t * $t)}]
}

# VCTRL at which a band runs at a frequency, by bisection (the period rises with VCTRL)
proc model::lock_voltage {params band target} {
    set low -1.0
    set high [expr {[number $params vdd] + 1.0}]
    if {[frequency $params $band $low] < $target || [frequency $params $band $high] > $target} {
        return ""
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {[frequency $params $band $mid] > $target} { set low $mid } else { set high $mid }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The pump's tables with their ends: UP fades to nothing at 0 V, DN at VDD, each flat beyond
proc model::pump_points {params code direction} {
    set volts [get $params pump_vctrl]
    set amps [get $params pump $code $direction]
    if {[llength $volts] != [llength $amps] || [llength $volts] < 2} {
        error "pump table for code $code $direction has [llength $amps] currents for [llength $volts] points"
    }
    set vdd [number $params vdd]
    set points {}
    if {$direction eq "up"} {
        lappend points -1.0 0.0 0.0 0.0
        foreach v $volts i $amps { lappend points $v $i }
        lappend points [expr {$vdd + 1.0}] [lindex $amps end]
    } else {
        lappend points -1.0 [lindex $amps 0]
        foreach v $volts i $amps { lappend points $v $i }
        lappend points $vdd 0.0 [expr {$vdd + 1.0}] 0.0
    }
    return $points
}

proc model::codes {params} {
    set codes [lsort -integer [dict keys [get $params pump]]]
    if {[lindex $codes 0] < 1} { error "pump table has code [lindex $codes 0]" }
    return $codes
}

# Weight of a measured code in the interpolation over codes (code 0 carries no current)
proc model::code_weight {codes index code} {
    set here [lindex $codes $index]
    set below [expr {$index > 0 ? [lindex $codes $index-1] : 0}]
    set rise [expr {1.0 + double($code - $here) / ($here - $below)}]
    if {$index == [llength $codes] - 1} {
        return [expr {max(0.0, min(1.0, $rise))}]
    }
    set above [lindex $codes $index+1]
    set fall [expr {1.0 - double($code - $here) / ($above - $here)}]
    return [expr {max(0.0, min($rise, $fall))}]
}

proc model::interpolate {points x} {
    foreach {x0 y0} [lrange $points 0 1] break
    foreach {x1 y1} [lrange $points 2 end] {
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set x0 $x1; set y0 $y1
    }
    return $y0
}

# Pump current magnitude at a code and VCTRL, as the model's source gives it
proc model::pump_current {params code volts direction} {
    set codes [codes $params]
    set sum 0.0
    for {set i 0} {$i < [llength $codes]} {incr i} {
        set w [code_weight $codes $i $code]
        if {$w > 0} {
            set sum [expr {$sum + $w * [interpolate [pump_points $params [lindex $codes $i] $direction] $volts]}]
        }
    }
    return $sum
}

# ---- linear loop -----------------------------------------------------------------------------------

# Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of
#   G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco) / (N s)
#   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
# with H = G / (1 + G), on a grid of 500 points a decade from 1 kHz to 1 GHz, the crossing refined by bisection.
proc model::closed_loop {icp kvco ndiv r c1 c2} {
    set gain [expr {$icp * abs($kvco) / $ndiv}]
    set cs [expr {$c1 + $c2}]
    set tz [expr {$r * $c1}]
    set tp [expr {$r * $c1 * $c2 / $cs}]
    set magnitude {{w} {
        upvar gain gain cs cs tz tz tp tp
        # G(jw) = -gain (1 + j w tz) / (w^2 cs (1 + j w tp))
        set nr 1.0; set ni [expr {$w * $tz}]
        set dr 1.0; set di [expr {$w * $tp}]
        set k [expr {-$gain / ($w * $w * $cs)}]
        set den [expr {$dr * $dr + $di * $di}]
        set gr [expr {$k * ($nr * $dr + $ni * $di) / $den}]
        set gi [expr {$k * ($ni * $dr - $nr * $di) / $den}]
        set hr [expr {1.0 + $gr}]
        set hi $gi
        return [expr {sqrt(($gr * $gr + $gi * $gi) / ($hr * $hr + $hi * $hi))}]
    }}
    set peak 0.0
    set last ""
    set previous ""
    for {set i 0} {$i <= 3000} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 500.0)}]
        set h [apply $magnitude [expr {2 * acos(-1) * $f}]]
        set peak [expr {max($peak, $h)}]
        if {$previous ne "" && [lindex $previous 1] >= sqrt(0.5) && $h < sqrt(0.5)} {
            set last [list [lindex $previous 0] $f]
        }
        set previous [list $f $h]
    }
    if {$last eq ""} { error "closed loop: no -3 dB crossing between 1 kHz and 1 GHz" }
    lassign $last low high
    for {set i 0} {$i < 50} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[apply $magnitude [expr {2 * acos(-1) * $mid}]] >= sqrt(0.5)} { set low $mid } else { set high $mid }
    }
    return [list [expr {sqrt($low * $high)}] [expr {20 * log10($peak)}]]
}

# Codes the logic's formula can give for a band and N: each count is the whole part of its exact value or one
# more, as the window's phase falls
proc model::trim_codes {params band ndiv k} {
    variable window
    variable fref
    set codes {}
    # Count where the force leaves VINT, the tap plus the lpf's offset there
    foreach tap {vta vtb} {
        set v [expr {[number $params ladder $tap] + [number $params force offset_$tap]}]
        set exact [expr {$window * [frequency $params $band $v] / (2 * $ndiv * $fref)}]
        set $tap [list [expr {int(floor($exact))}] [expr {int(floor($exact)) + 1}]]
    }
    foreach high $vta {
        foreach low $vtb {
            set code [trim_code $high $low $k]
            if {$code ne ""} { lappend codes $code }
        }
    }
    return [lsort -integer -unique $codes]
}

# The logic's trim formula on the two counts: ICP = round(K (mean / 256)^2 / (high - low)), none when it fails
proc model::trim_code {high low k} {
    variable window
    set dcount [expr {$high - $low}]
    if {$dcount <= 0} { return "" }
    set mean [expr {0.5 * ($high + $low)}]
    set code [expr {int(floor($k * ($mean / $window) ** 2 / $dcount + 0.5))}]
    if {$code < 1 || $code > 31} { return "" }
    return $code
}

# Lock point, Kvco there, Icp (the mean of up and down) at a code, and the closed loop's response, for a
# band and N; empty when the band can't run at N x fref
proc model::loop_at {params ndiv band code} {
    variable fref
    set v [lock_voltage $params $band [expr {2 * $ndiv * $fref}]]
    if {$v eq ""} { error "band $band never runs at [expr {2 * $ndiv * $fref / 1e6}] MHz" }
    set kv [kvco $params $band $v]
    set icp [expr {0.5 * ([pump_current $params $code $v up] + [pump_current $params $code $v dn])}]
    lassign [closed_loop $icp $kv [expr {2 * $ndiv}] [number $params filter r] [number $params filter c1] \
        [expr {[number $params filter c2] + [number $params ring_gates]}]] bandwidth peaking
    return [dict create vlock $v kvco $kv icp $icp bandwidth $bandwidth peaking $peaking]
}

# Every N (given as N / 2) and usable band after trim: a dict of {ndiv band} -> lock voltage, Kvco, the
# codes the trim can give (one count more or less at either tap), the response at each as {code bandwidth
# peaking}, and the search gain over nominal at the search code of that N. A band is usable for N when it
# holds N x fref inside its comparator window (CMP_LO's trip to CMP_HI's).
proc model::linear_loop {params ndivs k search_codes} {
    variable fref
    variable nominal_gain
    set low [number $params comparator lo trip]
    set high [number $params comparator hi trip]
    set out [dict create]
    foreach ndiv $ndivs {
        foreach band [lsort -integer [dict keys [get $params ring_fit]]] {
            set v [lock_voltage $params $band [expr {2 * $ndiv * $fref}]]
            if {$v eq "" || $v <= $low || $v >= $high} { continue }
            set codes [trim_codes $params $band $ndiv $k]
            if {![llength $codes]} { error "N [expr {2 * $ndiv}], band $band: the trim formula gives no code from the fitted ring" }
            set responses {}
            foreach code $codes {
                set l [loop_at $params $ndiv $band $code]
                lappend responses [list $code [dict get $l bandwidth] [dict get $l peaking]]
            }
            set search [loop_at $params $ndiv $band [dict get $search_codes $ndiv]]
            dict set out [list $ndiv $band] [dict create vlock $v kvco [dict get $search kvco] codes $codes \
                responses $responses search_code [dict get $search_codes $ndiv] \
                search_gain [expr {[dict get $search icp] * abs([dict get $search kvco]) / (2 * $ndiv) / $nominal_gain}]]
        }
    }
    return $out
}

# Least overlap of adjacent bands across the comparator window, shared span over the narrower span (%)
proc model::overlap_min {params} {
    set low [number $params comparator lo trip]
    set high [number $params comparator hi trip]
    set bands [lsort -integer [dict keys [get $params ring_fit]]]
    set least ""
    foreach a [lrange $bands 0 end-1] b [lrange $bands 1 end] {
        set a_slow [frequency $params $a $high]; set a_fast [frequency $params $a $low]
        set b_slow [frequency $params $b $high]; set b_fast [frequency $params $b $low]
        set shared [expr {min($a_fast, $b_fast) - max($a_slow, $b_slow)}]
        set narrow [expr {min($a_fast - $a_slow, $b_fast - $b_slow)}]
        set pct [expr {100.0 * $shared / $narrow}]
        if {$least eq "" || $pct < $least} { set least $pct }
    }
    return $least
}

# ---- the model deck --------------------------------------------------------------------------------

# The control logic with its host, compiled for d_cosim into the bench's folder
proc model::compile {} {
    set root [spice::root]
    set list [file join $root rtl files.f]
    if {![file readable $list]} { error "missing rtl/files.f: the control logic is not there" }
    set sources [list [file join $root model host.sv]]
    foreach line [split [read [set f [open $list]]][close $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line] || [string match #* $line]} { continue }
        lappend sources [file join $root $line]
    }
    foreach path $sources {
        if {![file readable $path]} { error "missing logic source $path" }
    }
    set vvp [file join [spice::dir] host.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp -s pewband_host {*}$sources 2>@1} message]} {
        error "iverilog failed on the model's logic: $message"
    }
    return [spice::host_path $vvp]
}

# Give the reference's rate control for a case: 1, or a phase step {AT SHIFT} that moves REF by SHIFT
# seconds (positive: earlier) over the four half-periods from its first edge at or after AT
# d_osc takes the control at its edges, not between them, so the bump starts just before an edge and holds
# until just after the fourth edge from it, and the four half-periods change by exactly SHIFT.
proc model::ref_rate {case} {
    variable fref
    if {![dict exists $case ref_step]} { return 1 }
    lassign [dict get $case ref_step] at shift
    set count 4
    set half [expr {0.5 / $fref}]
    set stretched [expr {$half - double($shift) / $count}]
    set control [expr {1.0 + (0.5 / $stretched - $fref) / (0.1 * $fref)}]
    if {$control < 0.0 || $control > 2.0} {
        error [format "a REF step of %.0f ps is beyond the reference's +-10%% over %d half-periods" [expr {$shift * 1e12}] $count]
    }
    set edge [expr {0.25 / $fref + ceil(($at - 0.25 / $fref) / $half) * $half}]
    set from [expr {$edge - 1e-9}]
    set until [expr {$edge + $count * $stretched + 1e-9}]
    return "PWL(0 1 $from 1 [expr {$from + 1e-12}] $control $until $control [expr {$until + 1e-12}] 1)"
}

# The compiled ring, which signoff's start-up file loads (osdi in pewband.toml's [spice])
proc model::check_osdi {} {
    set path [file join [spice::root] build model ring.osdi]
    if {![file readable $path]} { error "missing $path (run make model)" }
}

# The fitted bands, each 0 to 16
proc model::fitted_bands {params} {
    set bands [dict keys [get $params ring_fit]]
    if {![llength $bands]} { error "model parameters have no ring_fit band" }
    foreach band $bands {
        if {![string is integer -strict $band] || $band < 0 || $band > 16} {
            error "ring_fit band $band is not 0 to 16"
        }
    }
    return [lsort -integer $bands]
}

# The ring's card with the fitted bands only
# A band left out keeps ring.va's placeholder fit, so model::check_bands must pass every run of the card.
proc model::ring_card {params} {
    variable fref
    variable max_step
    set card ".model ring_fit pewband_ring vm=[number $params ladder vm] fref=$fref hmax=$max_step"
    foreach band [fitted_bands $params] {
        set line "+"
        foreach key {t0 t1 t2 vmin vmax} {
            append line " ${key}_$band=[number $params ring_fit $band $key]"
        }
        append card "\n$line"
    }
    return "$card\n"
}

# Find the loop's close, the last rise of CP_EN before the last entry into LOCKED, in a run's events
proc model::loop_close {events where} {
    set states [bus_history $events [bits d_state 3]]
    set locked [lindex [entries $states 6] end]
    if {$locked eq ""} { error "$where: the logic never reached LOCKED" }
    set close ""
    foreach t [entries [dict get $events d_cp_en] 1] { if {$t < $locked} { set close $t } }
    if {$close eq ""} { error "$where: CP_EN never rose before LOCKED" }
    return [dict create close $close locked $locked]
}

# Refuse a run in which the dividers ran in a band the model has no fit for
# The events must hold d_div_rstb and d_band4..d_band0. While DIV_RSTB is low the ring's period does not
# reach FB, so only the bands seen with the dividers running (or their reset unknown) count.
proc model::check_bands {params events stop} {
    set fitted [fitted_bands $params]
    set nets [concat d_div_rstb [bits d_band 4]]
    foreach n $nets {
        if {![dict exists $events $n]} { error "the run's events have no net $n, so its bands can't be checked" }
    }
    set times {}
    foreach n $nets {
        foreach change [dict get $events $n] {
            if {[lindex $change 0] <= $stop} { lappend times [lindex $change 0] }
        }
    }
    foreach t [lsort -real -unique $times] {
        if {[value_at [dict get $events d_div_rstb] $t] == 0} { continue }
        set bits [lmap n [bits d_band 4] {value_at [dict get $events $n] $t}]
        if {-1 in $bits} { error "the band is unknown at $t s while the dividers run" }
        set band [bus_at $events [bits d_band 4] $t]
        if {$band ni $fitted} {
            error "the run reached band $band at [format %.4g $t] s with the dividers running, and the model has no fit for it\
                (fitted: [join $fitted {, }])"
        }
    }
}

# Pump current magnitude for every code 1 to 31 at once: a tree of tests on the code (net code) that picks
# one table, interpolated over the measured codes, so that a point evaluates one table only
proc model::pump_expression {params direction {low 1} {high 31}} {
    if {$low == $high} {
        set points {}
        foreach {v i} [pump_points $params [lindex [codes $params] 0] $direction] {
            lappend points $v [format %.6g [pump_current $params $low $v $direction]]
        }
        return "pwl(V(vctrl),[join $points ,])"
    }
    set middle [expr {($low + $high) / 2}]
    return "(V(code)<[expr {$middle + 0.5}] ? [pump_expression $params $direction $low $middle] :\n+ [pump_expression $params $direction [expr {$middle + 1}] $high])"
}

# The pump's delay after CP_EN rises against the code, in ns: none at code 0, linear between measured codes,
# flat beyond the last
# Give the lock charge beyond the tables as a current against VCTRL, in pwl pairs flat beyond the ends
# The tables already put (I_dn - I_up) for the reset pulse's width into every cycle, so that part is taken out.
proc model::lock_points {params} {
    variable fref
    set lock [get $params lock_charge]
    set code [dict get $lock code]
    set reset [number $params pfd reset]
    set points {}
    foreach v [dict get $lock volts] q [dict get $lock charge] {
        set overlap [expr {([pump_current $params $code $v dn] - [pump_current $params $code $v up]) * $reset}]
        lappend points [format %.6g $v] [format %.6g [expr {($q - $overlap) * $fref}]]
    }
    set first [lrange $points 0 1]
    set last [lrange $points end-1 end]
    return [join [concat [list -1 [lindex $first 1]] $points [list 3 [lindex $last 1]]] ,]
}

proc model::delay_points {params side} {
    set points {0 0}
    foreach code [lsort -integer [dict keys [get $params pump_delay]]] {
        set delay [number $params pump_delay $code $side]
        if {$delay < 0} { error "pump delay for code $code $side is negative: $delay" }
        lappend points $code [format %.6g [expr {$delay * 1e9}]]
    }
    if {[llength $points] < 4} { error "model parameters have no pump delay" }
    return [join $points ,]
}

proc model::bits {prefix high {low 0}} {
    set out {}
    for {set k $high} {$k >= $low} {incr k -1} { lappend out $prefix$k }
    return $out
}


# One run's deck. The case is a dict of name, ndiv (the NDIV register, N / 2), start_band and optionally
# force_band, force_icp, tstop, hold, run_on, ref_step, clocks and vint_only (Loop model, Running a case).
# Unless run_on is set, the run stops once lock has held for hold cycles, on a failure, or at tstop.
proc model::deck {params vvp case} {
    variable fref; variable release; variable tstop; variable hold; variable grid; variable max_step
    variable pump_edge; variable logic_edge; variable logic_delay; variable bias_start
    set vdd [number $params vdd]
    set half [expr {0.5 * $vdd}]
    set ndiv [dict get $case ndiv]
    set stop [expr {[dict exists $case tstop] ? [dict get $case tstop] : $tstop}]
    if {[dict exists $case hold]} { set hold [dict get $case hold] }
    set args [list $vvp +ndiv=$ndiv +start_band=[dict get $case start_band] +hold=$hold]
    foreach key {force_band force_icp} {
        if {[dict exists $case $key]} { lappend args +$key=[dict get $case $key] }
    }
    set d "* pewband loop model at [get $params corner]: N [expr {2 * $ndiv}], start band [dict get $case start_band]\n"
    append d "Vvdd vdd 0 $vdd\n"

    # Reference: a digital clock, rising at a quarter period and every period after
    append d "Vrate rate 0 [ref_rate $case]\nAref rate d_ref reference\n"
    append d ".model reference d_osc(cntl_array=\[0 1 2\] freq_array=\[[expr {0.9 * $fref}] $fref [expr {1.1 * $fref}]\]\n"
    append d "+ duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p)\n"

    # Power-on release, and the bridges into the logic
    append d "Vrst rst_n 0 PWL(0 0 $release 0 [expr {$release + 1e-9}] $vdd)\n"
    append d "Ain \[rst_n fb\] \[d_rst_n d_fb\] to_logic\n"
    append d ".model to_logic adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)\n"

    # Control logic. Its outputs reach the analog side through bridges; the status is read from the
    # digital nets themselves.
    set outputs [concat [bits band 4] [bits icp 4] cp_en vforce vsel1 vsel0 [bits nsel 2] div_rstb pd locked done \
        out_en search_fail cal_fail [bits state 3] out_rstb]
    append d "Alogic \[d_ref d_rst_n d_fb d_hi d_lo\] \[[join [lmap n $outputs {string cat d_$n}]]\] logic\n"
    append d ".model logic d_cosim simulation=\"ivlng\" delay=$logic_delay\n"
    append d "+ sim_args=\[[join [lmap a $args {format {"%s"} $a}]]\]\n"
    set analog [concat [bits band 4] [bits icp 4] vforce vsel1 vsel0 [bits nsel 2] div_rstb done]
    append d "Aout \[[join [lmap n $analog {string cat d_$n}]]\] \[[join $analog]\] to_analog\n"
    append d ".model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$logic_edge t_fall=$logic_edge)\n"
    append d "Apd \[d_pd\] \[pd\] to_bias\n"
    append d ".model to_bias dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$bias_start t_fall=$bias_start)\n"

    # Ring and dividers
    append d "Nring vctrl [bits band 4] [bits nsel 2] div_rstb fb cka ckb ckc vdd 0 ring_fit\n"
    append d [ring_card $params]

    # PFD: two flip-flops reset together through the measured reset pulse
    set and_delay [expr {max(1e-12, [number $params pfd reset] - 10e-12)}]
    append d "Aone d_one one\n.model one d_pullup(load=0)\nAzero d_zero zero\n.model zero d_pulldown(load=0)\n"
    append d "Aup d_one d_ref d_zero d_reset d_up d_upb flop\nAdn d_one d_fb d_zero d_reset d_dn d_dnb flop\n"
    append d ".model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)\n"
    append d "Areset \[d_up d_dn\] d_reset reset_gate\n"
    append d ".model reset_gate d_and(rise_delay=$and_delay fall_delay=10p)\n"

    # Pump: UP sinks from VCTRL, DN sources, nothing with CP_EN low. The switches are gated with CP_EN
    # before the bridge, so that an open loop sets no breakpoints.
    append d "Aupgate \[d_up d_cp_en\] d_up_on gate\nAdngate \[d_dn d_cp_en\] d_dn_on gate\n"
    append d ".model gate d_and(rise_delay=1p fall_delay=1p)\n"
    append d "Apump \[d_up_on d_dn_on\] \[up dn\] to_pump\n"
    append d ".model to_pump dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$pump_edge t_fall=$pump_edge)\n"
    set code {}
    foreach k {4 3 2 1 0} { lappend code "(V(icp$k)>$half?[expr {1 << $k}]:0)" }
    append d "Bcode code 0 V = [join $code +]\n"
    append d "Bup vctrl 0 I = V(up)*V(up_live)*(V(code)<0.5 ? 0 : [pump_expression $params up])\n"
    append d "Bdn 0 vctrl I = V(dn)*V(dn_live)*(V(code)<0.5 ? 0 : [pump_expression $params dn])\n"

    # Pump start: node age counts nanoseconds (1 V each) from CP_EN's rise and clears in about a nanosecond
    # after its fall. Each side conducts once age passes its measured delay at the code.
    append d "Aenable \[d_cp_en\] \[cp_en\] to_analog\n"
    append d "Cage age 0 1p\nBcount 0 age I = 1m*V(cp_en)/$vdd\nBclear age 0 I = 10m*(1-V(cp_en)/$vdd)*V(age)\n"
    foreach side {up dn} {
        set delay "pwl(V(code),[delay_points $params $side])"
        append d "B${side}_live ${side}_live 0 V = 0.5*(1+tanh((V(age)-$delay)/0.05))\n"
    }

    # Lock charge: what the pfd and pump put into VCTRL each cycle beyond the tables' overlap, as a current
    append d "Block 0 vctrl I = V(up_live)*V(dn_live)*V(cp_en)/$vdd*(V(code)<0.5 ? 0 : pwl(V(vctrl),[lock_points $params]))\n"

    # Filter and the ring's tuning gates
    # A 1 TOhm leak to the measured rest level gives VINT its DC path, so that the operating point starts the
    # filter where the cells' leakage leaves it with the bias powered down.
    append d "Rfilter vctrl vint [number $params filter r]\n"
    append d "C1 vint 0 [number $params filter c1]\nC2 vctrl 0 [number $params filter c2]\n"
    append d "Vrest rest 0 [number $params rest]\nRleak vint rest 1e12\n"
    append d "Cgates vctrl 0 [number $params ring_gates]\n"

    # Bias ladder, off while PD is high
    foreach tap {vl vta vm vtb vh} {
        append d "B$tap $tap 0 V = [number $params ladder $tap]*(1-V(pd)/$vdd)\n"
    }

    # Force buffer: VINT pulled with the measured time constant to where the lpf leaves it, near the selected tap
    set conductance [expr {[number $params filter c1] / [number $params force tau]}]
    foreach tap {vta vm vtb} {
        set end($tap) "(V($tap)+[number $params force offset_$tap]*(1-V(pd)/$vdd))"
    }
    append d "Btap tap 0 V = V(vsel1)>$half ? (V(vsel0)>$half ? V(vint) : $end(vtb))\n"
    append d "+ : (V(vsel0)>$half ? $end(vta) : $end(vm))\n"
    append d "Bforce vint 0 I = V(vforce)/$vdd*$conductance*(V(vint)-V(tap))\n"

    # Window comparators: a latch between the trip and release levels of VINT, held low while the bias is
    # off, then the measured delays of each edge
    append d "Apdin \[pd\] \[d_pd_now\] to_logic\nAbias d_pd_now d_bias_on invert\n"
    append d ".model invert d_inverter(rise_delay=1p fall_delay=1p)\n"
    foreach side {hi lo} {
        foreach level {trip release} {
            set v [number $params comparator $side $level]
            append d "A${side}_$level \[vint\] \[d_${side}_${level}_above\] ${side}_$level\n"
            append d ".model ${side}_$level adc_bridge(in_low=$v in_high=$v rise_delay=1p fall_delay=1p)\n"
        }
    }
    # CMP_HI sets above its trip and holds while above its release; CMP_LO the same below its levels
    append d "Ahi_hold \[d_hi_state d_hi_release_above\] d_hi_held gate\n"
    append d "Ahi_set \[d_hi_trip_above d_hi_held\] d_hi_state either\n"
    append d "Alo_trip_below d_lo_trip_above d_lo_trip_below invert\n"
    append d "Alo_release_below d_lo_release_above d_lo_release_below invert\n"
    append d "Alo_hold \[d_lo_state d_lo_release_below\] d_lo_held gate\n"
    append d "Alo_set \[d_lo_trip_below d_lo_held\] d_lo_state either\n"
    append d ".model either d_or(rise_delay=1p fall_delay=1p)\n"
    foreach side {hi lo} {
        append d "A${side}_on \[d_${side}_state d_bias_on\] d_${side}_now gate\n"
        append d "A${side}_delay d_${side}_now d_$side ${side}_delay\n"
        append d ".model ${side}_delay d_buffer(rise_delay=[number $params comparator $side delay_trip]\n"
        append d "+ fall_delay=[number $params comparator $side delay_release])\n"
    }

    # Start the filter where the operating point finds it: with the pump, the force and the ladder off, only
    # the leak holds VINT and VCTRL. The guess spares the operating point gmin stepping, whose stale message
    # ngspice would print again at the pause.
    append d ".nodeset v(vint)=[number $params rest] v(vctrl)=[number $params rest] v(age)=0\n"
    append d ".tran $grid $stop 0 $max_step\n"
    set name [dict get $case name]
    set watched [concat locked done out_en search_fail cal_fail cp_en vforce vsel1 vsel0 div_rstb [bits state 3] \
        [bits band 4] [bits icp 4]]
    set vectors [table_vectors $case]
    append d ".control\nsave [join $vectors] v(done)\n"
    if {![dict exists $case run_on] || ![dict get $case run_on]} { append d "stop when v(done) > $half\n" }
    append d "run\n[report_lines $name $watched]"
    if {[dict exists $case clocks] && [dict get $case clocks]} {
        append d "eprint d_ref d_fb > [file join [spice::dir] $name.clocks]\n"
    }
    append d "set wr_singlescale\nset wr_vecnames\n"
    append d "wrdata [file join [spice::dir] $name.txt] [join $vectors]\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return $d
}

# The vectors of a run's table: VINT and VCTRL, or VINT alone with vint_only set
# run_case reads VINT alone, and a table of one vector reads in three quarters of the time.
proc model::table_vectors {case} {
    if {[dict exists $case vint_only] && [dict get $case vint_only]} { return {v(vint)} }
    return {v(vint) v(vctrl)}
}

# Give the .control lines that echo where a run stopped and print its digital nets to NAME.events
proc model::report_lines {name watched} {
    set d "let stop_time = time\[length(time) - 1\]\necho \"RESULT stop_time \$&stop_time\"\nunlet stop_time\n"
    append d "eprint [join [lmap n $watched {string cat d_$n}]] > [file join [spice::dir] $name.events]\n"
    return $d
}

# ---- running a case --------------------------------------------------------------------------------

# The digital nets printed by eprint: a dict of net -> list of {time value}, value 0, 1 or -1 (unknown)
proc model::read_events {path} {
    if {![file readable $path]} { error "no event table $path" }
    set lines [split [read [set f [open $path]]][close $f] \n]
    set start [lsearch -exact $lines "Time or Step"]
    if {$start < 0} { error "event table $path has no header" }
    set names {}
    set i [expr {$start + 1}]
    while {$i < [llength $lines] && [string trim [lindex $lines $i]] ne ""} {
        lappend names [string trim [lindex $lines $i]]
        incr i
    }
    if {![llength $names]} { error "event table $path names no nets" }
    set out [dict create]
    foreach n $names { dict set out $n {} }
    set rows 0
    foreach line [lrange $lines $i end] {
        if {[string match {\*\*\*\**} $line]} { break }
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} { continue }
        if {[llength $tokens] != [llength $names] + 1 || ![string is double -strict [lindex $tokens 0]]} {
            error "event table $path has a malformed row: $line"
        }
        set t [lindex $tokens 0]
        foreach n $names token [lrange $tokens 1 end] {
            switch -- [string index $token 0] {
                0 { set v 0 }
                1 { set v 1 }
                default { set v -1 }
            }
            set history [dict get $out $n]
            if {![llength $history] || [lindex $history end 1] != $v} { dict lappend out $n [list $t $v] }
        }
        incr rows
    }
    if {!$rows} { error "event table $path has no rows" }
    return $out
}

# Value of a net's history at a time (the last change at or before it)
proc model::value_at {history t} {
    set v [lindex $history 0 1]
    foreach change $history {
        if {[lindex $change 0] > $t} { break }
        set v [lindex $change 1]
    }
    return $v
}

# A bus (msb first) read from its nets at a time
proc model::bus_at {events nets t} {
    set value 0
    foreach n $nets {
        set bit [value_at [dict get $events $n] $t]
        if {$bit < 0} { error "net $n is unknown at $t s" }
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# A bus (msb first) at every time one of its nets changes: a list of {time value}, one entry a change, the
# value -1 while a net is unknown
proc model::bus_history {events nets} {
    set times {}
    foreach n $nets { foreach change [dict get $events $n] { lappend times [lindex $change 0] } }
    set out {}
    foreach t [lsort -real -unique $times] {
        set bits [lmap n $nets {value_at [dict get $events $n] $t}]
        set v [expr {-1 in $bits ? -1 : [bus_at $events $nets $t]}]
        if {![llength $out] || [lindex $out end 1] != $v} { lappend out [list $t $v] }
    }
    return $out
}

# Times at which a bus takes a value, and times at which it leaves it
proc model::entries {history value} {
    return [lmap change $history {expr {[lindex $change 1] == $value ? [lindex $change 0] : [continue]}}]
}

proc model::exits {history value} {
    set out {}
    set previous ""
    foreach change $history {
        if {$previous == $value && [lindex $change 1] != $value} { lappend out [lindex $change 0] }
        set previous [lindex $change 1]
    }
    return $out
}

# Refuse a run whose d_cosim ports did not match the logic's vectors
# d_cosim only warns when a deck lists more or fewer nets than the host's vector has bits, and then maps the
# bits from the most significant one, so a deck one net short runs on with its last nets shifted or dropped.
proc model::check_cosim {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {mismatched XSPICE/co-simulator} $line]} {
            error "d_cosim's nets do not match the logic's ports: [string trim $line] ($where)"
        }
    }
}

# Remove the lines of the deck's own pause from a run's stdout and stderr
# The run pauses on purpose once the logic reports done, and ngspice then prints one doAnalyses line and one
# interruption. Only those two go, once each and only after the stop condition was met, so a stale message
# printed at the pause (an operating point's failed first attempt) is still refused.
proc model::strip_pause {name log err} {
    set met [regexp -all -line {condition met: stop\s+when v\(done\)} "$log\n$err"]
    if {$met > 1} { error "$name: the stop condition was met $met times in one run" }
    if {$met} {
        foreach line {{doAnalyses: pause requested} {run simulation interrupted}} {
            if {![regsub -line "^$line\\s*\$" $err {} err]} { regsub -line "^$line\\s*\$" $log {} log }
        }
    }
    return [list $log $err]
}

# Run one case and measure it. Returns a dict: locked (0/1), lock_us (from power-on release; the end of the
# run when not locked), stop_us, band and icp at the end, search_code, trim_band, trim_code, trim_k,
# overshoot_pct, cpu_s, and with clocks set the rising edges ref_rise and fb_rise.
proc model::run_case {params vvp case} {
    variable release
    set name [dict get $case name]
    set deck [deck $params $vvp $case]
    set sp [file join [spice::dir] $name.sp]
    set f [open $sp w]; puts $f $deck; close $f
    set started [spice::cpu_seconds]
    set command [list ngspice -b $sp]
    if {[auto_execok taskset] ne ""} {
        # One core for ngspice and the logic's thread: they take turns, and the switches between them cost
        # half as much on one core
        set command [list taskset -c [current_core] {*}$command]
    }
    set notes [file join [spice::dir] $name.err]

    # keep stderr apart, since a note written there can cut a RESULT line in two
    set rc [catch {exec {*}$command > [file join [spice::dir] $name.log] 2> $notes} message]
    set log [read [set f [open [file join [spice::dir] $name.log]]]][close $f]
    set err [read [set f [open $notes]]][close $f]
    if {$rc} { error "ngspice failed on $name.sp: $message" }

    lassign [strip_pause $name $log $err] log err
    check_cosim $log [file join [spice::dir] $name.log]
    check_cosim $err $notes
    spice::check_messages $err $notes
    spice::check_log $log [file join [spice::dir] $name.log]
    set cpu [expr {[spice::cpu_seconds] - $started}]
    set reported [spice::result $log stop_time]
    set trim_k [spice::result $log trim_k]

    # The table ends where the run stopped. ngspice echoes that time to six digits, so the table's own last
    # time is taken, once it agrees with the echo to that precision.
    set table [file join [spice::dir] $name.txt]
    set wave [measure::read_wrdata $table [table_vectors $case] [expr {$reported * (1.0 - 1e-5)}]]
    set stop [lindex [dict get $wave time] end]
    if {abs($stop - $reported) > 1e-5 * $reported} {
        error "$name.txt ends at $stop s, but the run stopped at $reported s"
    }
    set events [read_events [file join [spice::dir] $name.events]]
    check_bands $params $events $stop
    set final [value_at [dict get $events d_locked] $stop]
    set done [value_at [dict get $events d_done] $stop]
    set locked [expr {$final == 1 && $done == 1}]
    set lock [expr {$locked ? [lindex [entries [dict get $events d_locked] 1] end] : $stop}]
    set band [bus_at $events [bits d_band 4] $stop]
    set icp [bus_at $events [bits d_icp 4] $stop]

    # Search code: the pump code in the last SEARCH (state 3); trim code: the code once the last TRIM has
    # handed over to RELOCK (state 5)
    set states [bus_history $events [bits d_state 3]]
    set search [entries $states 3]
    set search_code [expr {[llength $search] ? [bus_at $events [bits d_icp 4] [expr {[lindex $search end] + 1e-9}]] : ""}]
    set relock [entries $states 5]
    set trim_code [expr {[llength $relock] ? [bus_at $events [bits d_icp 4] [expr {[lindex $relock end] + 25e-9}]] : ""}]

    # Overshoot in search: from the end of the last force to VM (vforce vsel = 100) before the last TRIM (state
    # 4) to that trim's start, VINT's excursion past the lock point of that band (the fitted ring's VCTRL at
    # N x fref), over the comparator window. The lock point is taken from the fit because the trim may still
    # step the band.
    variable fref
    set overshoot ""
    set forces [bus_history $events {d_vforce d_vsel1 d_vsel0}]
    set t2 [lindex [entries $states 4] end]
    set trim_band [expr {$t2 eq "" ? "" : [bus_at $events [bits d_band 4] $t2]}]
    set t1 ""
    foreach r [exits $forces 4] { if {$t2 ne "" && $r < $t2} { set t1 $r } }
    if {$t1 ne "" && $t2 ne ""} {
        set target [lock_voltage $params $trim_band [expr {2 * [dict get $case ndiv] * $fref}]]
    }
    if {$t1 ne "" && $t2 ne "" && $target ne ""} {
        set window [expr {[number $params comparator hi trip] - [number $params comparator lo trip]}]
        set overshoot [overshoot [dict get $wave time] [dict get $wave v(vint)] $t1 $t2 $target $window]
    }
    set result [dict create]
    if {[dict exists $case clocks] && [dict get $case clocks]} {
        set clocks [read_events [file join [spice::dir] $name.clocks]]
        dict set result ref_rise [entries [dict get $clocks d_ref] 1]
        dict set result fb_rise [entries [dict get $clocks d_fb] 1]
    }
    return [dict merge $result [dict create locked $locked lock_us [expr {($lock - $release) * 1e6}] stop_us [expr {$stop * 1e6}] \
        band $band icp $icp search_code $search_code trim_code $trim_code trim_band $trim_band trim_k $trim_k \
        overshoot_pct $overshoot cpu_s $cpu]]
}

# Largest excursion of a waveform past a target between t1 and t2, on the side away from its value at t1,
# in percent of a window; 0 when it never passes the target
proc model::overshoot {times values t1 t2 target window} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "overshoot: no waveform" }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end] || $t2 <= $t1} {
        error "overshoot: window $t1 to $t2 s lies outside the waveform"
    }
    if {$window <= 0} { error "overshoot: window $window V is not positive" }
    set sign [expr {$target >= [value_near $times $values $t1] ? 1.0 : -1.0}]
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $t1 && $t <= $t2} { set peak [expr {max($peak, $sign * ($v - $target))}] }
    }
    return [expr {100.0 * $peak / $window}]
}

# The entry of a dict of results whose value under a key is the largest: {key value}
proc model::worst_case {results field} {
    set worst ""
    dict for {key result} $results {
        set value [dict get $result $field]
        if {![string is double -strict $value]} { error "result $key has no number for $field: $value" }
        if {$worst eq "" || $value > [lindex $worst 1]} { set worst [list $key $value] }
    }
    if {$worst eq ""} { error "no results to pick the worst $field from" }
    return $worst
}

proc model::value_near {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} { set i 0 }
    return [lindex $values $i]
}

# The core this process runs on (Linux /proc)
proc model::current_core {} {
    set fields [regexp -all -inline {\S+} [lindex [split [read [set f [open /proc/self/stat]]][close $f] ")"] 1]]
    return [lindex $fields 36]
}
