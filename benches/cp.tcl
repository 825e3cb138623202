# cp bench: the charge pump fed by the bias cell (IREF), at the corner signoff hands over.
#
# Run 1 (dc): ICP code 11, then 31. VCTRL is an ideal source swept 0.45 to 1.35 V in 50 mV steps, once with
# UP held on (the pump sinks from VCTRL) and once with DN held on (it sources). i_up_ua and i_dn_ua are the
# two currents at code 11 and VCTRL = 0.9 V; mismatch_pct is the worst |I_up - I_dn| / mean over the sweep
# and both codes; i_up_min_ua and i_up_max_ua span the code-11 sink current over the sweep.
#
# Run 2 (op): CP_EN low, code 31, VCTRL held at 0.45 V and at 1.35 V, with (UP, DN) at 00, 10, 01 and 11:
# leak_na is the largest |current| into the VCTRL source of the eight.
#
# Run 3 (tran): code 11, UP and DN pulses of 200 ps together every 20 ns (the PFD's reset pulse in lock),
# 50 ps ramps, UPB and DNB their complements, into the loop filter drawn with ideal elements: C2 = 1.6 pF
# on VCTRL, R = 20 kOhm to VINT, C1 = 50 pF, both at 0.9 V at the start. charge_err_fc is the net charge
# the pump puts into the filter over one reference cycle (the mean of the second and third cycles, which
# must agree), integrated by ngspice on its own time points. power_uw is the pump's supply (bias has its own
# source) over those two cycles, times VDD. sw_on_ps and sw_off_ps are the worst times, from an input edge
# at VDD/2 to the gates of the four steering switches reaching 10% or 90% of VDD (the output switch fully
# on and the dummy switch fully off, or the reverse), over both pulses' rising and falling edges.
#
# Prints only the figures.

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

# ICP[4:0] as five sources b4..b0 for a code.
proc code_sources {code} {
    set vdd [spice::vdd]
    set s ""
    for {set k 4} {$k >= 0} {incr k -1} {
        append s "VB$k b$k 0 [expr {(($code >> $k) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

# alter lines that set the five code sources to a code.
proc code_alters {code} {
    set vdd [spice::vdd]
    set s ""
    for {set k 4} {$k >= 0} {incr k -1} {
        append s "alter vb$k dc=[expr {(($code >> $k) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

# The bias cell (own supply, so that power_uw is the pump alone) and the pump, pins in the cell's order.
proc cells {} {
    set vdd [spice::vdd]
    return "VDDB vddb 0 $vdd
VDDP vdd 0 $vdd
VPD pd 0 0
XB pd iref vl vm vh vta vtb vddb 0 bias
X1 up upb dn dnb vctrl b4 b3 b2 b1 b0 en iref vdd 0 cp
"
}

# The bias must have started: IREF at a diode's gate voltage, not at a rail.
proc check_iref {log} {
    set v [spice::result $log viref]
    if {$v < 0.4 || $v > 1.2} { error "IREF at $v V: the bias cell did not start" }
}

proc run_dc {} {
    set vdd [spice::vdd]
    set deck "* cp bench, dc
[spice::preamble][cells][code_sources 11]VUP up 0 0
VUPB upb 0 $vdd
VDN dn 0 0
VDNB dnb 0 $vdd
VEN en 0 $vdd
VC vctrl 0 0.9
.control
set num_threads=1
op
let viref = v(iref)
echo \"RESULT viref \$&viref\"
"
    set n 0
    foreach code {11 31} {
        append deck [code_alters $code]
        append deck "alter vup dc=$vdd\nalter vupb dc=0\nalter vdn dc=0\nalter vdnb dc=$vdd\n"
        append deck "dc vc 0.45 1.35 0.05\nlet iup = -i(vc)\nlet sw = v(vctrl)\n"
        set pu [incr n]
        append deck "alter vup dc=0\nalter vupb dc=$vdd\nalter vdn dc=$vdd\nalter vdnb dc=0\n"
        append deck "dc vc 0.45 1.35 0.05\nlet idn = i(vc)\n"
        set pd [incr n]
        # both sweeps share their points; mismatch at each, worst over the sweep
        append deck "let mm = 200 * abs(dc$pu.iup - dc$pd.idn) / (dc$pu.iup + dc$pd.idn)
let mmax$code = vecmax(mm)
let umin$code = vecmin(dc$pu.iup)
let umax$code = vecmax(dc$pu.iup)
let dmin$code = vecmin(dc$pd.idn)
let u09_$code = dc$pu.iup\[9\]
let d09_$code = dc$pd.idn\[9\]
let v09_$code = dc$pu.sw\[9\]
let npts$code = length(mm)
echo \"RESULT mmax$code \$&mmax$code\"
echo \"RESULT umin$code \$&umin$code\"
echo \"RESULT umax$code \$&umax$code\"
echo \"RESULT dmin$code \$&dmin$code\"
echo \"RESULT u09_$code \$&u09_$code\"
echo \"RESULT d09_$code \$&d09_$code\"
echo \"RESULT v09_$code \$&v09_$code\"
echo \"RESULT npts$code \$&npts$code\"
"
    }
    append deck "echo PEWBAND_DONE\n.endc\n.end\n"
    set log [spice::run cp_dc $deck]
    check_iref $log
    set r [dict create]
    foreach code {11 31} {
        if {[spice::result $log npts$code] != 19} { error "dc sweep at code $code has not 19 points" }
        if {abs([spice::result $log v09_$code] - 0.9) > 1e-6} { error "dc sweep point 9 is not VCTRL = 0.9 V" }
        if {[spice::result $log umin$code] <= 0 || [spice::result $log dmin$code] <= 0} {
            error "code $code: a pump current is zero or of the wrong sign over the sweep"
        }
        foreach k {mmax umin umax u09_ d09_} { dict set r $k$code [spice::result $log $k$code] }
    }
    return $r
}

proc run_leak {} {
    set vdd [spice::vdd]
    set deck "* cp bench, CP_EN low
[spice::preamble][cells][code_sources 31]VUP up 0 0
VUPB upb 0 $vdd
VDN dn 0 0
VDNB dnb 0 $vdd
VEN en 0 0
VC vctrl 0 0.45
.control
set num_threads=1
op
let viref = v(iref)
echo \"RESULT viref \$&viref\"
"
    set names {}
    foreach vc {0.45 1.35} {
        foreach {up dn} {0 0 1 0 0 1 1 1} {
            set n leak[llength $names]
            lappend names $n
            set u [expr {$up ? $vdd : 0}]
            set ub [expr {$up ? 0 : $vdd}]
            set d [expr {$dn ? $vdd : 0}]
            set db [expr {$dn ? 0 : $vdd}]
            append deck "alter vc dc=$vc\nalter vup dc=$u\nalter vupb dc=$ub\nalter vdn dc=$d\nalter vdnb dc=$db\n"
            append deck "op\nlet $n = abs(i(vc))\necho \"RESULT $n \$&$n\"\n"
        }
    }
    append deck "echo PEWBAND_DONE\n.endc\n.end\n"
    set log [spice::run cp_leak $deck]
    check_iref $log
    set vals {}
    foreach n $names { lappend vals [spice::result $log $n] }
    return [measure::worst $vals max]
}

proc run_tran {} {
    set vdd [spice::vdd]
    set per 20e-9
    set t0 5e-9
    set tr 50e-12
    set pw 200e-12
    set tstop 65e-9
    set wave [file join [spice::dir] cp_tran.txt]
    file delete -force $wave
    set pulse "PULSE(0 $vdd $t0 $tr $tr $pw $per)"
    set pulseb "PULSE($vdd 0 $t0 $tr $tr $pw $per)"
    set deck "* cp bench, lock pulses into the loop filter
[spice::preamble][cells][code_sources 11]VUP up 0 $pulse
VUPB upb 0 $pulseb
VDN dn 0 $pulse
VDNB dnb 0 $pulseb
VEN en 0 $vdd
VS vctrl vf 0
C2 vf 0 1.6p
R1 vf vint 20k
C1 vint 0 50p
.ic v(vctrl)=0.9 v(vf)=0.9 v(vint)=0.9
.options method=trap
.control
set num_threads=1
tran 1p $tstop
meas tran qa integ i(vs) from=[expr {$t0 + $per - 2e-9}] to=[expr {$t0 + 2 * $per - 2e-9}]
meas tran qb integ i(vs) from=[expr {$t0 + 2 * $per - 2e-9}] to=[expr {$t0 + 3 * $per - 2e-9}]
meas tran ivdd avg i(vddp) from=[expr {$t0 + $per - 2e-9}] to=[expr {$t0 + 3 * $per - 2e-9}]
let viref = v(iref)\[0\]
echo \"RESULT viref \$&viref\"
echo \"RESULT qa \$&qa\"
echo \"RESULT qb \$&qb\"
echo \"RESULT ivdd \$&ivdd\"
set wr_singlescale
set wr_vecnames
wrdata $wave v(up) v(dn) v(x1.gsno) v(x1.gsnd) v(x1.gspo) v(x1.gspd)
echo PEWBAND_DONE
.endc
.end
"
    set log [spice::run cp_tran $deck]
    check_iref $log
    set qa [expr {[spice::result $log qa] * 1e15}]
    set qb [expr {[spice::result $log qb] * 1e15}]
    if {abs($qa - $qb) > 0.05 + 0.1 * max(abs($qa), abs($qb))} {
        error "charge per cycle not settled: $qa fC then $qb fC"
    }
    set q [expr {($qa + $qb) / 2.0}]
    set p [expr {-[spice::result $log ivdd] * $vdd * 1e6}]
    if {$p <= 0} { error "pump supply power is not positive: $p uW" }

    # switch gates against the input edges, from the third pulse on (cycles 2 and 3)
    set names {v(up) v(dn) v(x1.gsno) v(x1.gsnd) v(x1.gspo) v(x1.gspd)}
    set w [measure::read_wrdata $wave $names $tstop]
    set t [dict get $w time]
    set tfrom [expr {$t0 + $per - 2e-9}]
    set lo [expr {0.1 * $vdd}]
    set hi [expr {0.9 * $vdd}]
    # input edges at VDD/2
    set ein {}
    foreach n {v(up) v(dn)} {
        foreach e [measure::edges $t [dict get $w $n] $vdd] {
            if {[lindex $e 0] > $tfrom} { lappend ein [list $n {*}$e] }
        }
    }
    # for each gate: the input that moves it, and the level it must reach after that input's rise / fall
    # (on = output switch on, dummy switch off)
    set gates {
        v(x1.gsno) v(up) rise hi fall lo
        v(x1.gsnd) v(up) rise lo fall hi
        v(x1.gspo) v(dn) rise lo fall hi
        v(x1.gspd) v(dn) rise hi fall lo
    }
    set ton {}
    set toff {}
    foreach {g in d1 l1 d2 l2} $gates {
        set gv [dict get $w $g]
        foreach e $ein {
            lassign $e n te dir
            if {$n ne $in} continue
            set lev [expr {$dir eq $d1 ? [set $l1] : [set $l2]}]
            set want [expr {($lev == $hi) ? "rise" : "fall"}]
            set tg {}
            foreach c [measure::crossings $t $gv $lev 0.0] {
                lassign $c tc dc
                if {$dc eq $want && $tc > $te - 100e-12} { set tg $tc; break }
            }
            if {$tg eq "" || $tg - $te > 1e-9} { error "gate $g did not reach $lev V after the $dir of $in at $te s" }
            set dt [expr {($tg - $te) * 1e12}]
            if {$dir eq "rise"} { lappend ton $dt } else { lappend toff $dt }
        }
    }
    if {[llength $ton] != 8 || [llength $toff] != 8} {
        error "expected two rising and two falling edges for each of the four gates, got [llength $ton] and [llength $toff]"
    }
    return [list $q $p [measure::worst $ton max] [measure::worst $toff max]]
}

proc main {} {
    set dc [run_dc]
    set leak [run_leak]
    lassign [run_tran] q p ton toff
    spice::figure i_up_ua [expr {[dict get $dc u09_11] * 1e6}]
    spice::figure i_dn_ua [expr {[dict get $dc d09_11] * 1e6}]
    spice::figure mismatch_pct [measure::worst [list [dict get $dc mmax11] [dict get $dc mmax31]] max]
    spice::figure i_up_min_ua [expr {[dict get $dc umin11] * 1e6}]
    spice::figure i_up_max_ua [expr {[dict get $dc umax11] * 1e6}]
    spice::figure leak_na [expr {$leak * 1e9}]
    spice::figure charge_err_fc $q
    spice::figure power_uw $p
    spice::figure sw_on_ps $ton
    spice::figure sw_off_ps $toff
}

if {[catch {main} e]} { puts stderr $e; exit 1 }
