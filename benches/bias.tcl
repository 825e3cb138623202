# Bench bias: the beta-multiplier reference, its start-up and power-down, and the threshold ladder (cell bias).
# Run by signoff: make bench-bias [CORNER=ss|ff]. Prints, as `name = number`:
#   iref_ua          current in the IREF diode, read through a copy of it (nfet_01v8 4 x 1/2, gate on IREF, drain
#                    held at V(IREF) by a VCVS through a 0 V source), so the copy sits at the diode's own bias
#   vl_v vta_v vm_v vtb_v vh_v   the ladder taps
#   ladder_ua        current in the ladder (its power-down switch ML)
#   power_uw         VDD times the supply current, PD = 0 (core, IREF branch and ladder)
#   startup_leak_na  current in the start-up device MS once running (the start-up must draw none)
#   startup_fast_ns  from the start of a 1 ns VDD ramp to IREF within 5% of its final value
#   startup_slow_us  the same for a 100 us VDD ramp
#   startup_pd_ns    from PD falling (VDD steady) to IREF within 5% of its final value
#   pd_na            supply current with PD = 1
# Any failed run, missing vector, or a cell that does not start, or settles away from its operating point, is an
# error and the script exits non-zero.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

# The copy of the IREF diode and the probes every deck shares. XDUT is the cell; VPD drives PD.
proc dut_lines {} {
    set fet "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0"
    return "XDUT pd iref vl vm vh vta vtb vdd 0 bias
* copy of the IREF diode: same device, gate on IREF, drain held at V(IREF): its current is the diode's
ECOPY cd 0 iref 0 1
VIREF cd cdm 0
XCOPY cdm iref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 $fet mult=4 m=4
"
}

# The internal devices read by the bench, as the schematic names them.
set ::ML {@m.xdut.xml.msky130_fd_pr__pfet_01v8[id]}
set ::MS {@m.xdut.xms.msky130_fd_pr__nfet_01v8[id]}

# Operating point with PD = 0 and with PD = 1.
proc run_op {vdd} {
    set deck "* bias: operating point, PD = 0 then PD = 1
[spice::preamble]
VDD vdd 0 $vdd
VPD pd 0 0
[dut_lines]
.control
set num_threads=1
op
let ild = $::ML
let ims = $::MS
let idd = -i(vdd)
echo \"RESULT iref \$&i(viref)\"
echo \"RESULT vl \$&v(vl)\"
echo \"RESULT vta \$&v(vta)\"
echo \"RESULT vm \$&v(vm)\"
echo \"RESULT vtb \$&v(vtb)\"
echo \"RESULT vh \$&v(vh)\"
echo \"RESULT ladder \$&ild\"
echo \"RESULT idd \$&idd\"
echo \"RESULT ims \$&ims\"
alter vpd dc = $vdd
op
let idd_pd = -i(vdd)
echo \"RESULT idd_pd \$&idd_pd\"
echo PEWBAND_DONE
.endc
.end
"
    return [spice::run bias_op $deck]
}

# A transient: VDD and PD as PWL sources; writes time and the IREF copy's current.
proc run_tran {name vdd_pwl pd_pwl tstop tmax} {
    set wr [file join [spice::dir] $name.txt]
    set deck "* bias: start-up transient $name
[spice::preamble]
VDD vdd 0 PWL($vdd_pwl)
VPD pd 0 PWL($pd_pwl)
[dut_lines]
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
let iref = i(viref)
wrdata $wr iref
echo PEWBAND_DONE
.endc
.end
"
    spice::run $name $deck
    return [measure::read_wrdata $wr {iref} $tstop]
}

# Time from t0 to IREF's last entry into the band of +-5% about its final value. The final value must agree
# with the operating point within 1% (else the run ended before settling, or the cell went elsewhere).
proc settle_time {w t0 iop what} {
    set t [dict get $w time]
    set i [dict get $w iref]
    set ifin [lindex $i end]
    if {!($ifin > 0.5 * $iop)} {
        error "$what: the cell did not start: IREF ends at $ifin A against $iop A at the operating point"
    }
    if {abs($ifin / $iop - 1.0) > 0.01} {
        error "$what: IREF ends at $ifin A, not within 1% of the operating point's $iop A"
    }
    set err {}
    foreach x $i { lappend err [expr {abs($x / $ifin - 1.0)}] }
    set cr [measure::crossings $t $err 0.05]
    if {![llength $cr] || [lindex $cr end 1] ne "fall"} {
        error "$what: IREF never settled into 5% of its final value"
    }
    return [expr {[lindex $cr end 0] - $t0}]
}

proc main {} {
    set vdd [spice::vdd]

    set log [run_op $vdd]
    foreach n {iref vl vta vm vtb vh ladder idd ims idd_pd} { set r($n) [spice::result $log $n] }
    if {!($r(iref) > 1e-6)} { error "IREF is $r(iref) A at the operating point: the reference is off" }

    # 1 ns and 100 us ramps from 0 V, PD held low; the ramp starts at t0 = 10 ns
    set t0 10e-9
    set wf [run_tran bias_fast "0 0 $t0 0 [expr {$t0 + 1e-9}] $vdd" "0 0 1 0" 3e-6 0.2e-9]
    set tfast [settle_time $wf $t0 $r(iref) "1 ns ramp"]
    set ws [run_tran bias_slow "0 0 $t0 0 [expr {$t0 + 100e-6}] $vdd" "0 0 1 0" 130e-6 20e-9]
    set tslow [settle_time $ws $t0 $r(iref) "100 us ramp"]
    # VDD steady, PD high then falling at t0 in 1 ns
    set wp [run_tran bias_pd "0 $vdd 1 $vdd" "0 $vdd $t0 $vdd [expr {$t0 + 1e-9}] 0" 3e-6 0.2e-9]
    set tpd [settle_time $wp $t0 $r(iref) "PD release"]

    spice::figure iref_ua [expr {$r(iref) * 1e6}]
    spice::figure vl_v $r(vl)
    spice::figure vta_v $r(vta)
    spice::figure vm_v $r(vm)
    spice::figure vtb_v $r(vtb)
    spice::figure vh_v $r(vh)
    spice::figure ladder_ua [expr {abs($r(ladder)) * 1e6}]
    spice::figure power_uw [expr {$vdd * $r(idd) * 1e6}]
    spice::figure startup_leak_na [expr {abs($r(ims)) * 1e9}] %.3g
    spice::figure startup_fast_ns [expr {$tfast * 1e9}]
    spice::figure startup_slow_us [expr {$tslow * 1e6}]
    spice::figure startup_pd_ns [expr {$tpd * 1e9}]
    spice::figure pd_na [expr {$r(idd_pd) * 1e9}]
}

if {[catch {main} e]} { puts stderr $e; exit 1 }
