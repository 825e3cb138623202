# Bench pfd: the tri-state phase-frequency detector (cell pfd). Run by signoff: make bench-pfd [CORNER=ss|ff].
# REF and FB are 50 MHz squares (50 ps edges), FB shifted by dt; every output carries 10 fF, the estimate of
# the pump's steering-switch gates. Prints, as `name = number`:
#   min_pulse_ps      narrowest UP or DN pulse at dt = 0 (both pulse together in lock: no dead zone)
#   up_width_ps       UP width less DN width at dt = +1 ns (REF leads): should be ~1000
#   linearity_err_ps  worst |(UP - DN) - dt| over dt = -200, -50, -10, 0, 10, 50, 200 ps
#   dead_zone_ps      smallest |dt| from which every tested dt of that size or more shows its sign in UP - DN;
#                     0 when all do
#   out_delay_ps      REF to UP and FB to DN, rising at mid-swing, dt = 0, the worse of the two: the reset delay
#                     (min_pulse_ps) must exceed it, so both outputs reach full swing in lock
#   skew_ps           worst misalignment of the mid-swing crossings of UP/UPB and DN/DNB, every dt above
#   fmax_mhz          highest REF = FB frequency (dt = 0) at which UP and DN still pulse once a cycle and
#                     reset, by geometric bisection in a fixed count of steps between 100 MHz and 6.4 GHz
#   power_uw          the cell's mean supply power at 50 MHz, dt = 0, over one whole reference period
# Widths and crossings are taken at VDD/2 with measure::edges on the wrdata tables. A failed run, a missing
# vector, a pulse count other than expected, or a bisection bracket that does not hold is an error: the
# script then exits non-zero and prints no figure.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

# the phase offsets of the gain check, and the +1 ns case, in ps (FB later than REF by dt: REF leads for dt > 0)
set ::DTS {-200 -50 -10 0 10 50 200 1000}
set ::CLOAD 10f
set ::TEDGE 50p
set ::BISECT_STEPS 7

# the label of one phase offset inside the deck's net names
proc tag {dt} { return [string map {- m} $dt] }

# Deck 1: one instance per dt at 50 MHz, each with its own REF and FB; the dt = 0 instance has its own supply
# source, so its power is read alone. REF rises at 2 ns + k x 20 ns; the table keeps 18 to 46 ns, two whole
# reference cycles (edges near 22 and 42 ns) after two cycles that clear the power-up state.
proc run_gain {vdd} {
    set tstop 46e-9
    set wr [file join [spice::dir] pfd_gain.txt]
    set lines {}
    set vecs {}
    foreach dt $::DTS {
        set s [tag $dt]
        set sup [expr {$dt == 0 ? "vdd0" : "vdd"}]
        set tf [expr {2e-9 + $dt * 1e-12}]
        lappend lines "VR$s ref$s 0 PULSE(0 $vdd 2n $::TEDGE $::TEDGE 9.95n 20n)"
        lappend lines "VF$s fb$s 0 PULSE(0 $vdd $tf $::TEDGE $::TEDGE 9.95n 20n)"
        lappend lines "X$s ref$s fb$s up$s upb$s dn$s dnb$s $sup 0 pfd"
        foreach o {up upb dn dnb} {
            lappend lines "C$o$s $o$s 0 $::CLOAD"
            lappend vecs "$o$s"
        }
    }
    lappend vecs ref0 fb0
    set deck "* pfd: UP and DN against the phase offset at 50 MHz
[spice::preamble]
VDD vdd 0 $vdd
VDD0 vdd0 0 $vdd
[join $lines \n]
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $tstop 18n 2p
let idd0 = -i(vdd0)
wrdata $wr [join $vecs] idd0
echo PEWBAND_DONE
.endc
.end
"
    spice::run pfd_gain $deck
    return [measure::read_wrdata $wr [concat $vecs idd0] $tstop]
}

# Widths of the whole high pulses (a rise, then its fall) of one edge list.
proc widths {edges} {
    measure::check_edges $edges
    set out {}
    for {set i 0} {$i + 1 < [llength $edges]} {incr i} {
        if {[lindex $edges $i 1] eq "rise"} {
            lappend out [expr {[lindex $edges $i+1 0] - [lindex $edges $i 0]}]
        }
    }
    return $out
}

# Exactly `n` whole pulses in the window, or an error naming the output.
proc pulses {w name vdd n} {
    set e [measure::edges [dict get $w time] [dict get $w $name] $vdd]
    set p [widths $e]
    if {[llength $p] != $n} { error "$name: [llength $p] whole pulses in the window, expected $n" }
    return $p
}

# Worst distance between each edge of `a` and the nearest opposite edge of its complement `b`.
proc skew {w a b vdd} {
    set ea [measure::edges [dict get $w time] [dict get $w $a] $vdd]
    set eb [measure::edges [dict get $w time] [dict get $w $b] $vdd]
    measure::check_edges $ea
    measure::check_edges $eb
    if {[llength $ea] != [llength $eb] || ![llength $ea]} {
        error "$a has [llength $ea] edges and $b [llength $eb]: not complementary"
    }
    set worst {}
    foreach x $ea {
        lassign $x t d
        set want [expr {$d eq "rise" ? "fall" : "rise"}]
        set best inf
        foreach y $eb {
            if {[lindex $y 1] eq $want && abs([lindex $y 0] - $t) < abs($best)} { set best [expr {[lindex $y 0] - $t}] }
        }
        if {$best eq "inf"} { error "$b has no $want edge to pair with $a" }
        lappend worst [expr {abs($best)}]
    }
    return [measure::worst $worst max]
}

# Mean power of the dt = 0 instance over one whole reference period (20 to 40 ns), by the trapezoid rule.
proc power {w vdd} {
    set t [dict get $w time]
    set i [dict get $w idd0]
    set q 0.0
    set t0 20e-9
    set t1 40e-9
    for {set k 1} {$k < [llength $t]} {incr k} {
        set ta [lindex $t $k-1]
        set tb [lindex $t $k]
        if {$tb <= $t0 || $ta >= $t1} { continue }
        set q [expr {$q + 0.5 * ([lindex $i $k-1] + [lindex $i $k]) * ($tb - $ta)}]
    }
    return [expr {$vdd * $q / ($t1 - $t0)}]
}

# One frequency of the bisection: REF = FB at f, dt = 0. One wake-up edge at 1 ns brings the cell out of its
# power-up state (the operating point may leave the reset loop half way, UP and DN at mid-supply), then n = 12
# cycles of a PWL square from t0 = 4 ns, then 2 ns with no edge for the last pulse to end. Passes when UP and
# DN each give exactly n whole pulses after t0, end low (reset), and their mean widths agree within 25%.
proc passes_at {vdd f step} {
    set T [expr {1.0 / $f}]
    set n 12
    set t0 4e-9
    set tedge [expr {min(50e-12, $T / 10.0)}]
    set tstop [expr {$t0 + $n * $T + 2e-9}]
    set tmax [expr {min(5e-12, $T / 100.0)}]
    set pwl [list 0 0 1e-9 0 [expr {1e-9 + $tedge}] $vdd [expr {1e-9 + min($T / 2.0, 1e-9)}] $vdd \
        [expr {1e-9 + min($T / 2.0, 1e-9) + $tedge}] 0]
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $T}]
        lappend pwl $tk 0 [expr {$tk + $tedge}] $vdd [expr {$tk + $T / 2.0}] $vdd [expr {$tk + $T / 2.0 + $tedge}] 0
    }
    set wr [file join [spice::dir] pfd_f$step.txt]
    set deck "* pfd: REF = FB at [format %.4g [expr {$f / 1e6}]] MHz, dt = 0
[spice::preamble]
VDD vdd 0 $vdd
VR ref 0 PWL($pwl)
VF fb 0 PWL($pwl)
X1 ref fb up upb dn dnb vdd 0 pfd
Cup up 0 $::CLOAD
Cupb upb 0 $::CLOAD
Cdn dn 0 $::CLOAD
Cdnb dnb 0 $::CLOAD
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran [expr {$tmax / 2.0}] $tstop 0 $tmax
wrdata $wr up dn
echo PEWBAND_DONE
.endc
.end
"
    spice::run pfd_f$step $deck
    set w [measure::read_wrdata $wr {up dn} $tstop]
    set t [dict get $w time]
    set mean {}
    foreach o {up dn} {
        set e [measure::edges $t [dict get $w $o] $vdd]
        # the wake-up pulse and the power-up state are before t0: drop them
        set e [lmap x $e {expr {[lindex $x 0] > $t0 ? $x : [continue]}}]
        set p [widths $e]
        if {[llength $p] != $n || [lindex $e end 1] ne "fall"} { return 0 }
        lappend mean [measure::mean $p]
    }
    lassign $mean mu md
    return [expr {abs($mu - $md) <= 0.25 * max($mu, $md)}]
}

proc fmax {vdd} {
    set lo 100e6
    set hi 6.4e9
    if {![passes_at $vdd $lo lo]} { error "pfd does not pulse and reset at 100 MHz" }
    if {[passes_at $vdd $hi hi]} { error "pfd still works at 6.4 GHz: fmax above the bisection bracket" }
    for {set k 0} {$k < $::BISECT_STEPS} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[passes_at $vdd $mid $k]} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

proc main {} {
    set vdd [spice::vdd]
    set w [run_gain $vdd]

    set net [dict create]
    set sk {}
    foreach dt $::DTS {
        set s [tag $dt]
        set pu [pulses $w up$s $vdd 2]
        set pd [pulses $w dn$s $vdd 2]
        if {$dt == 0} {
            set wmin [measure::worst [concat $pu $pd] min]
            set dly {}
            foreach {i o} {ref up fb dn} {
                set ti [measure::times [measure::edges [dict get $w time] [dict get $w ${i}0] $vdd] rise]
                set to [measure::times [measure::edges [dict get $w time] [dict get $w ${o}0] $vdd] rise]
                if {[llength $ti] != [llength $to] || ![llength $ti]} { error "$i and $o: [llength $ti] and [llength $to] rises" }
                foreach a $ti b $to { lappend dly [expr {$b - $a}] }
            }
            set odly [measure::worst $dly max]
        }
        dict set net $dt [expr {([measure::mean $pu] - [measure::mean $pd]) * 1e12}]
        lappend sk [skew $w up$s upb$s $vdd] [skew $w dn$s dnb$s $vdd]
    }

    # gain: (UP - DN) against dt, dt = +1 ns kept out of the linearity set
    set err {}
    foreach dt [lrange $::DTS 0 end-1] { lappend err [expr {abs([dict get $net $dt] - $dt)}] }
    set dz 0
    set mags [lsort -integer -decreasing -unique [lmap dt $::DTS {expr {$dt == 0 || $dt == 1000 ? [continue] : abs($dt)}}]]
    foreach m $mags {
        set shows 1
        foreach dt [list $m -$m] {
            if {[dict get $net $dt] * $dt <= 0} { set shows 0 }
        }
        if {!$shows} {
            if {$m == [lindex $mags 0]} { error "UP - DN shows the sign of no tested dt (largest $m ps)" }
            break
        }
        set dz $m
    }
    # dz is now the smallest |dt| from which all larger ones show their sign; 0 when even the smallest shows
    if {$dz == [lindex $mags end]} { set dz 0 }

    set fm [fmax $vdd]

    spice::figure min_pulse_ps [expr {$wmin * 1e12}]
    spice::figure up_width_ps [dict get $net 1000]
    spice::figure linearity_err_ps [measure::worst $err max]
    spice::figure dead_zone_ps $dz
    spice::figure out_delay_ps [expr {$odly * 1e12}]
    spice::figure skew_ps [expr {[measure::worst $sk max] * 1e12}]
    spice::figure fmax_mhz [expr {$fm / 1e6}]
    spice::figure power_uw [expr {[power $w $vdd] * 1e6}]
}

if {[catch {main} e]} { puts stderr $e; exit 1 }
