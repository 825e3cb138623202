# Bench bias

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

# Internal devices, as the schematic names them
set ::ML {@m.xdut.xml.msky130_fd_pr__pfet_01v8[id]}
set ::MSU {@m.xdut.xmsu.msky130_fd_pr__pfet_01v8[id]}
set ::MSI {@m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]}

# Start-up budget: IREF within 5% this long after the ramp's end or PD's fall, and the least drive into the
# core while it is held off
set ::start_limit 2e-6
set ::drive_limit 1e-6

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
let ims = abs($::MSU) + abs($::MSI)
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

# The core held off (NG at VSS): the start-up's current into PG
proc run_drive {vdd} {
    set deck "* bias: start-up drive with the core held off
[spice::preamble]
VDD vdd 0 $vdd
VPD pd 0 0
[dut_lines]
VHOLD xdut.ng 0 0
.control
set num_threads=1
op
let idrive = abs($::MSI)
echo \"RESULT idrive \$&idrive\"
echo PEWBAND_DONE
.endc
.end
"
    return [spice::run bias_drive $deck]
}

# NG forced from VSS to 1.2 V: the cell's net current into NG, whose sign changes mark its operating points
proc run_sweep {vdd} {
    set wr [file join [spice::dir] bias_sweep.txt]
    set deck "* bias: NG forced, net current of the cell into NG
[spice::preamble]
VDD vdd 0 $vdd
VPD pd 0 0
[dut_lines]
VHOLD xdut.ng 0 0
.control
set num_threads=1
dc vhold 0 1.2 2m
let inet = -i(vhold)
wrdata $wr inet
echo PEWBAND_DONE
.endc
.end
"
    spice::run bias_sweep $deck
    return [read_sweep $wr]
}

# Read the sweep as lists of NG and net current
proc read_sweep {path} {
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set ng {}
    set inet {}
    foreach line $lines {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != 2 || ![spice::finite [lindex $v 0]] || ![spice::finite [lindex $v 1]]} {
            error "sweep table $path: unreadable line: $line"
        }
        lappend ng [lindex $v 0]
        lappend inet [lindex $v 1]
    }
    if {[llength $ng] != 601 || abs([lindex $ng end] - 1.2) > 1e-9} {
        error "sweep table $path: [llength $ng] points ending at [lindex $ng end] V, not 601 to 1.2 V"
    }
    return [list $ng $inet]
}

# Count the operating points as the sign changes of the net current
proc operating_points {sweep} {
    lassign $sweep ng inet
    set points {}
    for {set k 1} {$k < [llength $inet]} {incr k} {
        set a [lindex $inet [expr {$k - 1}]]
        set b [lindex $inet $k]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} { lappend points [lindex $ng $k] }
    }
    return $points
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

# Time from tend to IREF's last entry into the band of +-5% about its final value, or zero if IREF was
# already inside it at tend. The final value must agree with the operating point within 1% (else the run
# ended before settling, or the cell went elsewhere).
proc settle_time {w tend iop what} {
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
    return [expr {max(0.0, [lindex $cr end 0] - $tend)}]
}

proc progress {text} { puts "bias: $text"; flush stdout }

proc main {} {
    set vdd [spice::vdd]

    progress "operating point at [spice::corner], $vdd V"
    set log [run_op $vdd]
    foreach n {iref vl vta vm vtb vh ladder idd ims idd_pd} { set r($n) [spice::result $log $n] }
    if {!($r(iref) > 1e-6)} { error "IREF is $r(iref) A at the operating point: the reference is off" }

    progress "start-up drive with the core held off, and NG swept"
    set idrive [spice::result [run_drive $vdd] idrive]
    set points [operating_points [run_sweep $vdd]]

    # 1 ns and 100 us ramps from 0 V with PD low, then PD falling in 1 ns with VDD steady, each from t0
    # The step ceiling of the slow ramp is 2 ns: with 20 ns, trap settled 3% to 7% away from the operating
    # point after shorter ramps.
    set t0 10e-9
    progress "1 ns supply ramp"
    set tend [expr {$t0 + 1e-9}]
    set tfast [settle_time [run_tran bias_fast "0 0 $t0 0 $tend $vdd" "0 0 1 0" 4e-6 0.2e-9] $tend $r(iref) \
        "1 ns ramp"]
    progress "100 us supply ramp"
    set tend [expr {$t0 + 100e-6}]
    set tslow [settle_time [run_tran bias_slow "0 0 $t0 0 $tend $vdd" "0 0 1 0" 106e-6 2e-9] $tend $r(iref) \
        "100 us ramp"]
    progress "PD release"
    set tend [expr {$t0 + 1e-9}]
    set tpd [settle_time [run_tran bias_pd "0 $vdd 1 $vdd" "0 $vdd $t0 $vdd $tend 0" 4e-6 0.2e-9] $tend \
        $r(iref) "PD release"]

    spice::figure iref_ua [expr {$r(iref) * 1e6}]
    spice::figure vl_v $r(vl)
    spice::figure vta_v $r(vta)
    spice::figure vm_v $r(vm)
    spice::figure vtb_v $r(vtb)
    spice::figure vh_v $r(vh)
    spice::figure ladder_ua [expr {abs($r(ladder)) * 1e6}]
    spice::figure power_uw [expr {$vdd * $r(idd) * 1e6}]
    spice::figure startup_leak_na [expr {$r(ims) * 1e9}] %.3g
    spice::figure startup_drive_ua [expr {$idrive * 1e6}]
    spice::figure operating_points [llength $points] %d
    spice::figure startup_fast_us [expr {$tfast * 1e6}] %.3f
    spice::figure startup_slow_us [expr {$tslow * 1e6}] %.3f
    spice::figure startup_pd_us [expr {$tpd * 1e6}] %.3f
    spice::figure pd_na [expr {$r(idd_pd) * 1e9}]

    # judge the start-up after every figure is out
    set misses {}
    if {[llength $points] != 1} {
        lappend misses "[llength $points] operating points with NG forced (at [join $points {, }] V), not one"
    }
    if {!($idrive >= $::drive_limit)} { lappend misses "start-up drive $idrive A, under $::drive_limit A" }
    foreach {name value} [list "1 ns ramp" $tfast "100 us ramp" $tslow "PD release" $tpd] {
        if {!($value <= $::start_limit)} { lappend misses "$name: IREF settles $value s after the end, over $::start_limit s" }
    }
    if {[llength $misses]} { error "bias start-up misses its budget: [join $misses {; }]" }
}

if {[catch {main} e]} { puts stderr $e; exit 1 }
