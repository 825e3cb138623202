# Bench ring: the banded ring's tuning curves at the comparator thresholds (cells ring and bias).
# Run by signoff: make bench-ring [CORNER=ss|ff]. Three ngspice decks:
#   1. bias .op (PD = 0): VL, VM and VH of the ladder at this corner.
#   2. probe: every BAND code 0..19 at VCTRL = VH (each band's slow end), fixed 12 ps steps; gives each band's
#      slowest period, which sets the sweep's step and length, and the band count (a code whose unit adds
#      nothing runs within 0.5% of the code below it; codes above the last unit must all do so).
#   3. sweep: each band in one run, VCTRL stepping through 7 points from VL to VH, 14 slow periods each, and
#      band 0 at VCTRL = 0 V (the ring's fastest, for the dividers); step = the band's slowest period / 80
#      (>= 50 steps a cycle at its fast end is checked); frequency = the last 10 periods of each point.
# Tap loads (estimates, until div2 and outdrv are wired): CKA 25 fF = div2's CK gates (4 x 1/0.15, ~7 fF) +
# outdrv's input (~10 fF) + 50 um of wire (~8 fF); CKB, CKC 15 fF = outdrv's input + 30 um of wire.
# Prints, as `name = number`:
#   fmin_mhz fmax_mhz        last band at VH; band 0 at VL
#   overlap_min_pct          least overlap of adjacent bands (shared span over the narrower band's span)
#   nbands                   bands that differ (codes above them add nothing)
#   guard_low_pct            (600 - f_last(VH)) / (f_last(VL) - f_last(VH)) x 100
#   guard_high_pct           (f_0(VL) - 1000) / (f_0(VL) - f_0(VH)) x 100
#   kvco_local_min_pct       least, over bands, of min |local Kvco| over VL..VH / the band's peak |local Kvco|
#   kvco_1g_mhz_v kvco_600_mhz_v   local Kvco at the lock point, in the band that holds it nearest VM
#   vl_v vh_v                the ladder's thresholds at this corner
#   power_mw_1g              supply power (ring and taps) at the swept point nearest 1 GHz, over whole cycles
#   f_rail_mhz               band 0 at VCTRL = 0 V: the ring's fastest frequency
# Writes [spice::dir]/tuning.dat (band, vctrl, f_mhz) for benches/ring_plot.tcl.
# Any failed run, truncated waveform, band that can't be measured or target outside every band is an error.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set NCODES  20      ;# BAND codes 0..19 (BAND18..BAND0, thermometer)
set NPTS    7       ;# VCTRL points per band, VL to VH
set NPER    10      ;# periods averaged
set NSKIP   4       ;# start-up periods skipped
set LOADS   {cka 25f ckb 15f ckc 15f}
set RAMP    1e-9    ;# supply ramp at the start of every run
set TBAND   5e-9    ;# band code applied once the ring runs in band 0
set TSTART  8e-9    ;# added to every sweep run: the band step has settled by then
set PLATEAU 14      ;# slow periods a VCTRL point holds in the sweep
set SETTLE  2       ;# of them left out after each VCTRL step
set VSTEP   20e-12  ;# VCTRL's step between points

# The ring instance, its sources and loads; VC drives VCTRL, VB<k> sets the level of BAND<k>. Every run
# starts with the supply ramping from 0 V in band 0, where the unequal tap loads start the ring within 4 ns
# at every corner. The band code is applied at TBAND, because from the ramp alone band 16 took up to 29 ns
# (11 periods, ss) to start. Each BAND input comes through 1 kOhm, about a kit gate's output resistance.
proc ring_lines {vdd} {
    set bands {}
    for {set k 18} {$k >= 0} {incr k -1} { lappend bands b$k }
    set s "VDD vdd 0 PWL(0 0 $::RAMP $vdd)\nVC vc 0 PWL(0 0 1 0)\n"
    append s "VBON band_on 0 PWL(0 0 $::TBAND 0 [expr {$::TBAND + 50e-12}] 1)\n"
    for {set k 0} {$k <= 18} {incr k} {
        append s "VB$k bl$k 0 0\nBB$k bd$k 0 V = v(band_on) * v(bl$k)\nRB$k bd$k b$k 1k\n"
    }
    append s "XR vc $bands cka ckb ckc vdd 0 ring\n"
    foreach {n c} $::LOADS { append s "CL$n $n 0 $c\n" }
    append s ".options method=trap\n"
    return $s
}

# .control lines that set BAND code `code` (BAND[k] = 1 for k < code).
proc code_lines {code vdd} {
    set s ""
    for {set k 0} {$k <= 18} {incr k} { append s "alter vb$k dc=[expr {$k < $code ? $vdd : 0}]\n" }
    return $s
}

proc wave_file {name} { return [file join [spice::dir] $name.txt] }

# Period of CKA from a wrdata table: the last nper periods, after at least NSKIP start-up periods.
# With a step ts > 0, fewer than 50 steps a cycle is an error.
proc period_of {path tstop vdd nper {ts 0}} {
    set w [measure::read_wrdata $path {v(cka)} $tstop]
    set t [dict get $w time]
    set e [measure::edges $t [dict get $w v(cka)] $vdd]
    set rises [measure::times $e rise]
    if {[llength $rises] < $::NSKIP + $nper + 1} {
        error "[file tail $path]: [llength $rises] rising edges, need [expr {$::NSKIP + $nper + 1}]: band not measurable"
    }
    set per [measure::period $e $nper]
    if {$ts > 0 && $per / $ts < 50} {
        error "[file tail $path]: [format %.1f [expr {$per / $ts}]] steps a cycle, fewer than 50"
    }
    return [list $per $w [lindex $rises end-$nper] [lindex $rises end]]
}

# The drawn ring's own configuration lists the ring alone, so its runs take the bias from build/.
proc bias_lines {} {
    set f [open [spice::need SIGNOFF_NETLIST]]
    set text [read $f]
    close $f
    if {[regexp -nocase -line {^\s*\.subckt\s+bias\s} $text]} { return "" }
    return ".include [spice::project_file build/bias.spice]\n"
}

proc bias_op {vdd} {
    set deck "* ring bench: the bias ladder's thresholds, PD = 0
[spice::preamble][bias_lines]
VDD vdd 0 $vdd
VPD pd 0 0
XB pd iref vl vm vh vta vtb vdd 0 bias
.control
set num_threads=1
op
echo \"RESULT vl \$&v(vl)\"
echo \"RESULT vm \$&v(vm)\"
echo \"RESULT vh \$&v(vh)\"
echo PEWBAND_DONE
.endc
.end
"
    set log [spice::run ring_bias $deck]
    return [dict create vl [spice::result $log vl] vm [spice::result $log vm] vh [spice::result $log vh]]
}

# Probe: each code at VCTRL = VH, 12 ps steps for 60 ns (>= 8 periods down to 130 MHz), 4 periods measured.
# Returns the list of periods, code 0 first.
proc probe {vdd vh} {
    set tstop 60e-9
    set c "set num_threads=1\nset wr_singlescale\nset wr_vecnames\nalter @vc\[pwl\] = \[ 0 $vh 1 $vh \]\n"
    for {set code 0} {$code < $::NCODES} {incr code} {
        append c [code_lines $code $vdd]
        append c "tran 12p $tstop 0 12p\nwrdata [wave_file probe_$code] v(cka)\ndestroy all\n"
    }
    set deck "* ring bench: probe, every BAND code at VCTRL = VH
[spice::preamble]
[ring_lines $vdd]
.control
${c}echo PEWBAND_DONE
.endc
.end
"
    spice::run ring_probe $deck
    set pers {}
    for {set code 0} {$code < $::NCODES} {incr code} {
        lappend pers [lindex [period_of [wave_file probe_$code] $tstop $vdd 4] 0]
    }
    return $pers
}

# Sweep: bands 0..nb-1 at NPTS points VL..VH, then band 0 at VCTRL = 0. Returns dict band -> {v f pw} list,
# and "rail" -> f at 0 V.
proc sweep {vdd vl vh nb tslow} {
    set c "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set runs {}
    for {set b 0} {$b < $nb} {incr b} {

        # One run a band: VCTRL steps through the points, a plateau of PLATEAU slow periods each
        set slow [lindex $tslow $b]
        set ts [expr {$slow / 80.0}]
        set length [expr {$::PLATEAU * $slow}]
        set tstop [expr {$::TSTART + $::NPTS * $length}]
        set pwl {}
        set windows {}
        for {set i 0} {$i < $::NPTS} {incr i} {
            set v [expr {$vl + $i * ($vh - $vl) / ($::NPTS - 1)}]
            set from [expr {$::TSTART + $i * $length}]
            lappend pwl [expr {$i ? $from : 0}] $v [expr {$from + $length - $::VSTEP}] $v
            lappend windows [list $v [expr {$from + $::SETTLE * $slow}] [expr {$from + $length - $::VSTEP}]]
        }
        append c [code_lines $b $vdd]
        append c "alter @vc\[pwl\] = \[ $pwl \]\ntran $ts $tstop 0 $ts\nwrdata [wave_file sweep_$b] v(cka) i(vdd)\ndestroy all\n"
        lappend runs [list $b sweep_$b $ts $tstop $windows]
    }
    set rts [expr {[lindex $tslow 0] / 120.0}]
    set rstop [expr {16.0 * [lindex $tslow 0] + $::TSTART}]
    append c [code_lines 0 $vdd]
    append c "alter @vc\[pwl\] = \[ 0 0 $rstop 0 \]\ntran $rts $rstop 0 $rts\nwrdata [wave_file sweep_rail] v(cka) i(vdd)\ndestroy all\n"
    set deck "* ring bench: tuning curves, every band from VL to VH
[spice::preamble]
[ring_lines $vdd]
.control
${c}echo PEWBAND_DONE
.endc
.end
"
    spice::run ring_sweep $deck
    set out [dict create]
    foreach r $runs {
        lassign $r b name ts tstop windows
        set w [measure::read_wrdata [wave_file $name] {v(cka) i(vdd)} $tstop]
        set e [measure::edges [dict get $w time] [dict get $w v(cka)] $vdd]
        foreach window $windows {
            lassign $window v t0 t1
            lassign [plateau_period $name $e $t0 $t1 $::NPER $ts] per r0 r1
            dict lappend out $b [list $v [expr {1e-6 / $per}] [power_of $w $r0 $r1 $vdd]]
        }
    }
    lassign [period_of [wave_file sweep_rail] $rstop $vdd $::NPER $rts] per
    dict set out rail [expr {1e-6 / $per}]
    return $out
}

# Period of CKA over the last nper periods that lie within a plateau from t0 to t1, with the first and last
# rise used. Fewer than 50 steps a cycle is an error.
proc plateau_period {name edges t0 t1 nper ts} {
    set rises [lmap x [measure::times $edges rise] {expr {$x >= $t0 && $x <= $t1 ? $x : [continue]}}]
    if {[llength $rises] < $nper + 1} {
        error [format "%s: %d rising edges between %.2f and %.2f ns, need %d" $name [llength $rises] \
            [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] [expr {$nper + 1}]]
    }
    set rises [lrange $rises end-$nper end]
    set per [expr {([lindex $rises end] - [lindex $rises 0]) / $nper}]
    if {$per / $ts < 50} { error [format "%s: %.1f steps a cycle, fewer than 50" $name [expr {$per / $ts}]] }
    return [list $per [lindex $rises 0] [lindex $rises end]]
}

# Mean supply power between two times (whole cycles), trapezoidal, in mW.
proc power_of {w t0 t1 vdd} {
    set t [dict get $w time]
    set i [dict get $w i(vdd)]
    set q 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set ta [lindex $t [expr {$k - 1}]]
        set tb [lindex $t $k]
        if {$tb <= $t0 || $ta >= $t1} continue
        set a [expr {max($ta, $t0)}]
        set bb [expr {min($tb, $t1)}]
        set ia [lindex $i [expr {$k - 1}]]
        set ib [lindex $i $k]
        set q [expr {$q + 0.5 * ($ia + $ib) * ($bb - $a)}]
    }
    return [expr {-1e3 * $vdd * $q / ($t1 - $t0)}]
}

# Segment slopes of a band's curve, MHz/V, at the segments' midpoints: list of {vmid slope}.
proc slopes {pts} {
    set out {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] va fa
        lassign [lindex $pts $i] vb fb
        lappend out [list [expr {0.5 * ($va + $vb)}] [expr {($fb - $fa) / ($vb - $va)}]]
    }
    return $out
}

# Local Kvco at VCTRL v, interpolated between segment slopes (held flat beyond the end midpoints).
proc kvco_at {pts v} {
    set s [slopes $pts]
    if {$v <= [lindex $s 0 0]} { return [lindex $s 0 1] }
    if {$v >= [lindex $s end 0]} { return [lindex $s end 1] }
    for {set i 1} {$i < [llength $s]} {incr i} {
        lassign [lindex $s [expr {$i - 1}]] va ka
        lassign [lindex $s $i] vb kb
        if {$v <= $vb} { return [expr {$ka + ($kb - $ka) * ($v - $va) / ($vb - $va)}] }
    }
}

# The lock point of ftarget: in each band whose curve crosses it, VCTRL by interpolation; the band whose
# crossing lies nearest VM. Returns {band v kvco} or an error if no band holds the target.
proc lock_point {curves nb ftarget vm} {
    set best {}
    for {set b 0} {$b < $nb} {incr b} {
        set pts [dict get $curves $b]
        for {set i 1} {$i < [llength $pts]} {incr i} {
            lassign [lindex $pts [expr {$i - 1}]] va fa
            lassign [lindex $pts $i] vb fb
            if {($fa - $ftarget) * ($fb - $ftarget) <= 0 && $fa != $fb} {
                set v [expr {$va + ($ftarget - $fa) * ($vb - $va) / ($fb - $fa)}]
                if {![llength $best] || abs($v - $vm) < abs([lindex $best 1] - $vm)} {
                    set best [list $b $v [kvco_at $pts $v]]
                }
                break
            }
        }
    }
    if {![llength $best]} { error "no band holds [expr {round($ftarget)}] MHz between VL and VH" }
    return $best
}

proc main {} {
    set vdd [spice::vdd]
    set th [bias_op $vdd]
    set vl [dict get $th vl]
    set vh [dict get $th vh]
    set vm [dict get $th vm]
    if {!($vl > 0 && $vh > $vl && $vh < $vdd)} { error "ladder thresholds out of order: VL $vl VH $vh" }

    # Band count: the first code whose period equals the code below it (within 0.5%); every higher code too.
    set pers [probe $vdd $vh]
    set nb $::NCODES
    for {set c 1} {$c < $::NCODES} {incr c} {
        set r [expr {[lindex $pers $c] / [lindex $pers [expr {$c - 1}]]}]
        if {$r < 1.005} {
            if {$nb == $::NCODES} { set nb $c }
        } elseif {$nb < $::NCODES} {
            error "BAND code $c slows the ring again after code $nb added nothing: bank is not thermometer-ordered"
        } elseif {$r < 1.0} {
            error "BAND code $c runs faster than code [expr {$c - 1}]"
        }
    }

    set curves [sweep $vdd $vl $vh $nb [lrange $pers 0 [expr {$nb - 1}]]]

    # Tuning curves to tuning.dat.
    set f [open [file join [spice::dir] tuning.dat] w]
    puts $f "# ring bench, corner [spice::corner], vdd $vdd, vl $vl, vh $vh, netlist $::env(SIGNOFF_NETLIST)"
    puts $f "# band vctrl_v f_mhz power_mw"
    for {set b 0} {$b < $nb} {incr b} {
        foreach p [dict get $curves $b] { puts $f [format "%d %.4f %.3f %.4f" $b {*}$p] }
    }
    close $f

    # Band ends, overlap, local Kvco.
    set ovmin inf
    set kmin inf
    for {set b 0} {$b < $nb} {incr b} {
        set pts [dict get $curves $b]
        set fs [lmap p $pts {lindex $p 1}]
        dict set hi $b [tcl::mathfunc::max {*}$fs]
        dict set lo $b [tcl::mathfunc::min {*}$fs]
        set ks [lmap s [slopes $pts] {expr {abs([lindex $s 1])}}]
        set kr [expr {100.0 * [measure::worst $ks min] / [measure::worst $ks max]}]
        if {$kr < $kmin} { set kmin $kr }
        if {$b > 0} {
            set a [expr {$b - 1}]
            set shared [expr {[dict get $hi $b] - [dict get $lo $a]}]
            set narrow [expr {min([dict get $hi $a] - [dict get $lo $a], [dict get $hi $b] - [dict get $lo $b])}]
            set ov [expr {100.0 * $shared / $narrow}]
            if {$ov < $ovmin} { set ovmin $ov }
        }
    }
    set last [expr {$nb - 1}]
    set p0 [dict get $curves 0]
    set pl [dict get $curves $last]
    set f0vl [lindex $p0 0 1]
    set f0vh [lindex $p0 end 1]
    set flvl [lindex $pl 0 1]
    set flvh [lindex $pl end 1]

    # Power at the swept point nearest 1 GHz.
    set best inf
    dict for {b pts} $curves {
        if {$b eq "rail"} continue
        foreach p $pts {
            if {abs([lindex $p 1] - 1000.0) < $best} { set best [expr {abs([lindex $p 1] - 1000.0)}]; set pw [lindex $p 2] }
        }
    }

    spice::figure fmin_mhz $flvh
    spice::figure fmax_mhz $f0vl
    spice::figure overlap_min_pct $ovmin
    spice::figure nbands $nb
    spice::figure guard_low_pct [expr {100.0 * (600.0 - $flvh) / ($flvl - $flvh)}]
    spice::figure guard_high_pct [expr {100.0 * ($f0vl - 1000.0) / ($f0vl - $f0vh)}]
    spice::figure kvco_local_min_pct $kmin
    spice::figure vl_v $vl
    spice::figure vh_v $vh
    spice::figure power_mw_1g $pw
    spice::figure f_rail_mhz [dict get $curves rail]
    lassign [lock_point $curves $nb 1000.0 $vm] b1 v1 k1
    spice::figure kvco_1g_mhz_v $k1
    lassign [lock_point $curves $nb 600.0 $vm] b6 v6 k6
    spice::figure kvco_600_mhz_v $k6
    puts "lock points: 1 GHz in band $b1 at VCTRL [format %.3f $v1] V; 600 MHz in band $b6 at [format %.3f $v6] V"
    spice::figure cpu_min [expr {[spice::cpu_seconds] / 60.0}]
}

# Top speed only: band 0 at VL, the row of the drawn ring's own configuration.
proc top {} {
    set vdd [spice::vdd]
    set vl [dict get [bias_op $vdd] vl]
    set ts 4e-12
    set tstop [expr {$::TSTART + 30e-9}]
    set deck "* ring bench: band 0 at VL
[spice::preamble]
[ring_lines $vdd]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
[code_lines 0 $vdd]alter @vc\[pwl\] = \[ 0 $vl 1 $vl \]
tran $ts $tstop 0 $ts
wrdata [wave_file top] v(cka)
echo PEWBAND_DONE
.endc
.end
"
    spice::run ring_top $deck
    lassign [period_of [wave_file top] $tstop $vdd $::NPER $ts] per
    spice::figure fmax_mhz [expr {1e-6 / $per}]
    spice::figure vl_v $vl
    spice::figure cpu_min [expr {[spice::cpu_seconds] / 60.0}]
}

if {[catch {if {$argv eq "top"} top else main} e]} {
    puts stderr $e
    exit 1
}
