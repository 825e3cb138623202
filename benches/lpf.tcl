# Bench lpf: the loop filter (R, C1, C2) and its forcing buffer (cells lpf and bias).
# Run by signoff: make bench-lpf [CORNER=ss|ff]. Prints, as `name = number`:
#   r_kohm        the series R at the corner: VCTRL and VINT held 0.2 V apart by sources, DC current
#   c1_pf         C1 as the cell shows it on VINT: imaginary part of VINT's admittance at 1 MHz, VCTRL held
#   c2_pf         C2 the same way on VCTRL, VINT held (each includes the resistor's share of parasitics)
#   settle_ns     worst of six: VFORCE rises with VSEL = 00, 01, 10 (VM, VTA, VTB) and VINT starting at
#                 0.3 V and at 1.65 V; time from VFORCE's mid-swing to VINT's last entry into +-5% of the step
#                 around its final value (mean of 380 to 400 ns), by measure::crossings on the wrdata
#   settle_sel_ns the same for VSEL stepping VTA to VTB and VTB to VTA while VFORCE = 1 (as in the trim),
#                 from the VSEL edge, the step taken from VINT at that edge
#   force_err_mv  worst |final VINT - selected tap| of all eight runs
#   i_force_ua    worst supply current of the cell while forcing (mean of the last 20 ns of each run)
#   leak_na       worst |current into VINT| with VFORCE = 0, VINT (and VCTRL) held at 0.5 V and at 1.3 V
#   i_off_na      worst supply current of the cell in those two cases
#   tap_kick_mv   worst excursion of the selected tap (the bias ladder's output) after VFORCE rises, in the
#                 six runs with VSEL held: the buffer's turn-on and slewing pull charge through M1's gate
# The taps come from the bias cell, one bias instance a case, on a supply source of its own, so that the
# lpf's own supply current is read alone. Any failed run, missing vector or unreadable waveform is an error
# and the script exits non-zero.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

# One case: a bias cell for the taps and the lpf, with their own supplies. Port order of lpf:
# VCTRL VINT VM VTA VTB VFORCE VSEL1 VSEL0 VDD VSS; of bias: PD IREF VL VM VH VTA VTB VDD VSS.
proc case_lines {k vdd vforce vsel1 vsel0} {
    return "VDDB$k vddb$k 0 $vdd
XB$k 0 iref$k vl$k vm$k vh$k vta$k vtb$k vddb$k 0 bias
VDDL$k vddl$k 0 $vdd
VS1$k vsel1_$k 0 $vsel1
VS0$k vsel0_$k 0 $vsel0
VF$k vforce$k 0 $vforce
XL$k vctrl$k vint$k vm$k vta$k vtb$k vforce$k vsel1_$k vsel0_$k vddl$k 0 lpf
"
}

# R, C1, C2, leakage and the off current: one operating point and one AC point, buffer off (VFORCE = 0).
proc run_dc {vdd} {
    set f 1e6
    set deck "* lpf: R, C1, C2 (AC at 1 MHz), leakage and off current
[spice::preamble]
* case 0: R and C2. VCTRL 1.0 V with the AC drive, VINT held at 0.8 V
[case_lines 0 $vdd 0 0 0]
VC0 vctrl0 0 dc 1.0 ac 1
VI0 vint0 0 dc 0.8
* case 1: C1. VINT 0.9 V with the AC drive, VCTRL held at 0.9 V
[case_lines 1 $vdd 0 0 0]
VC1 vctrl1 0 dc 0.9
VI1 vint1 0 dc 0.9 ac 1
* cases 2 and 3: leakage into VINT with VFORCE = 0, VINT and VCTRL held at 0.5 V and 1.3 V
[case_lines 2 $vdd 0 0 0]
VC2 vctrl2 0 dc 0.5
VI2 vint2 0 dc 0.5
[case_lines 3 $vdd 0 0 0]
VC3 vctrl3 0 dc 1.3
VI3 vint3 0 dc 1.3
.control
set num_threads=1
op
let ir = -i(vc0)
let vr = v(vctrl0) - v(vint0)
let leak2 = -i(vi2)
let leak3 = -i(vi3)
let ioff2 = -i(vddl2)
let ioff3 = -i(vddl3)
echo \"RESULT ir \$&ir\"
echo \"RESULT vr \$&vr\"
echo \"RESULT leak2 \$&leak2\"
echo \"RESULT leak3 \$&leak3\"
echo \"RESULT ioff2 \$&ioff2\"
echo \"RESULT ioff3 \$&ioff3\"
ac lin 1 $f $f
let y2 = imag(-i(vc0))
let y1 = imag(-i(vi1))
echo \"RESULT y2 \$&y2\"
echo \"RESULT y1 \$&y1\"
echo PEWBAND_DONE
.endc
.end
"
    set log [spice::run lpf_dc $deck]
    set pi 3.141592653589793
    set r {}
    dict set r r_ohm [expr {[spice::result $log vr] / [spice::result $log ir]}]
    dict set r c1 [expr {[spice::result $log y1] / (2 * $pi * $f)}]
    dict set r c2 [expr {[spice::result $log y2] / (2 * $pi * $f)}]
    dict set r leak [list [spice::result $log leak2] [spice::result $log leak3]]
    dict set r ioff [list [spice::result $log ioff2] [spice::result $log ioff3]]
    return $r
}

# The forcing runs, all in one transient. VFORCE rises at 20 ns in every case. Cases 0 to 5 hold VSEL and
# start VINT and VCTRL at 0.3 V or 1.65 V; cases 6 and 7 start at the first tap and step VSEL at 200 ns, as the
# trim does between VTA and VTB. Each case: VSEL1 and VSEL0 before and after 200 ns, the tap forced at the
# end, the start voltage.
set ::cases {
    {0 0 0 0 vm  0.3} {0 0 0 0 vm  1.65}
    {0 1 0 1 vta 0.3} {0 1 0 1 vta 1.65}
    {1 0 1 0 vtb 0.3} {1 0 1 0 vtb 1.65}
    {0 1 1 0 vtb 0.85} {1 0 0 1 vta 1.2}
}
# The upper start is 1.65 V, above VH (0.75 VDD) at every corner. From 1.5 V the step to VTB at ff was
# 0.19 V, under the 0.2 V that the 5% band needs.
set ::tsel 200e-9
set ::tstop 400e-9

# Settling of VINT after an event at te: the time from te to its last entry into +-5% of the step around its
# final value (the mean of the last 20 ns), the step taken from VINT at te. The run must end inside the band.
proc settle_time {t v te i0 what} {
    set vfin [measure::mean [lrange $v $i0 end]]
    set vstart [lindex $v [lsearch -bisect -real $t $te]]
    set tol [expr {0.05 * abs($vfin - $vstart)}]
    if {$tol < 0.01} { error "$what: VINT moved only [expr {abs($vfin - $vstart)}] V" }
    set last -1
    foreach lvl [list [expr {$vfin + $tol}] [expr {$vfin - $tol}]] {
        foreach x [measure::crossings $t $v $lvl 1e-4] {
            if {[lindex $x 0] > $last} { set last [lindex $x 0] }
        }
    }
    if {$last < $te} { error "$what: VINT never entered the 5% band after the event" }
    foreach x [lrange $v [lsearch -bisect -real $t [expr {$last + 1e-10}]] end] {
        if {abs($x - $vfin) > $tol} { error "$what: VINT leaves the 5% band after its last crossing" }
    }
    return [expr {$last - $te}]
}

proc run_force {vdd} {
    set lines ""
    set ics ""
    set lets ""
    set names {vforce0 vsel0_6}
    set k 0
    set ts [expr {$::tsel * 1e9}]
    foreach c $::cases {
        lassign $c a1 a0 b1 b0 tap v0
        set pf "PWL(0 0 20n 0 20.1n $vdd)"
        set p1 "PWL(0 [expr {$a1 * $vdd}] ${ts}n [expr {$a1 * $vdd}] [expr {$ts + 0.1}]n [expr {$b1 * $vdd}])"
        set p0 "PWL(0 [expr {$a0 * $vdd}] ${ts}n [expr {$a0 * $vdd}] [expr {$ts + 0.1}]n [expr {$b0 * $vdd}])"
        append lines [case_lines $k $vdd $pf $p1 $p0]
        append ics " v(vint$k)=$v0 v(vctrl$k)=$v0"
        append lets "let vint$k = v(vint$k)\nlet tap$k = v($tap$k)\nlet idd$k = -i(vddl$k)\n"
        lappend names vint$k tap$k idd$k
        incr k
    }
    set wr [file join [spice::dir] lpf_force.txt]
    set deck "* lpf: forcing VINT to VM, VTA, VTB from 0.3 V and 1.65 V; VSEL steps while forcing
[spice::preamble]
$lines
.ic$ics
.options method=trap
.tran 0.05n $::tstop
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vforce0 = v(vforce0)
let vsel0_6 = v(vsel0_6)
$lets
wrdata $wr [join $names { }]
echo PEWBAND_DONE
.endc
.end
"
    spice::run lpf_force $deck
    set w [measure::read_wrdata $wr $names $::tstop]
    set t [dict get $w time]

    set fe [measure::edges $t [dict get $w vforce0] $vdd]
    if {[llength $fe] != 1 || [lindex $fe 0 1] ne "rise"} { error "VFORCE: expected one rising edge, got $fe" }
    set tf [lindex $fe 0 0]
    set se [measure::edges $t [dict get $w vsel0_6] $vdd]
    if {[llength $se] != 1 || [lindex $se 0 1] ne "fall"} { error "VSEL0 of case 6: expected one falling edge, got $se" }
    set tv [lindex $se 0 0]

    set i0 [lsearch -bisect -real $t [expr {$::tstop - 20e-9}]]
    set itf [lsearch -bisect -real $t $tf]
    set settle {}
    set settle_sel {}
    set err {}
    set idd {}
    set kick {}
    for {set k 0} {$k < [llength $::cases]} {incr k} {
        set v [dict get $w vint$k]
        set tap [dict get $w tap$k]
        set vfin [measure::mean [lrange $v $i0 end]]
        set tfin [measure::mean [lrange $tap $i0 end]]
        lappend idd [measure::mean [lrange [dict get $w idd$k] $i0 end]]
        lappend err [expr {abs($vfin - $tfin)}]
        if {$k < 6} {
            lappend settle [settle_time $t $v $tf $i0 "case $k"]
            # the selected tap's excursion from its value before VFORCE rose
            set tap0 [lindex $tap 0]
            set dev {}
            foreach x [lrange $tap $itf end] { lappend dev [expr {abs($x - $tap0)}] }
            lappend kick [measure::worst $dev max]
        } else {
            lappend settle_sel [settle_time $t $v $tv $i0 "case $k"]
        }
    }
    return [dict create settle $settle settle_sel $settle_sel err $err idd $idd kick $kick]
}

proc main {} {
    set vdd [spice::vdd]
    set dc [run_dc $vdd]
    set fo [run_force $vdd]
    set absleak {}
    foreach x [dict get $dc leak] { lappend absleak [expr {abs($x)}] }
    spice::figure r_kohm [expr {[dict get $dc r_ohm] / 1e3}]
    spice::figure c1_pf [expr {[dict get $dc c1] * 1e12}]
    spice::figure c2_pf [expr {[dict get $dc c2] * 1e12}]
    spice::figure settle_ns [expr {[measure::worst [dict get $fo settle] max] * 1e9}]
    spice::figure settle_sel_ns [expr {[measure::worst [dict get $fo settle_sel] max] * 1e9}]
    spice::figure force_err_mv [expr {[measure::worst [dict get $fo err] max] * 1e3}]
    spice::figure i_force_ua [expr {[measure::worst [dict get $fo idd] max] * 1e6}]
    spice::figure leak_na [expr {[measure::worst $absleak max] * 1e9}]
    spice::figure i_off_na [expr {[measure::worst [dict get $dc ioff] max] * 1e9}]
    spice::figure tap_kick_mv [expr {[measure::worst [dict get $fo kick] max] * 1e3}]
}

if {[catch {main} e]} { puts stderr $e; exit 1 }
