# Transistor loop bench

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib model.tcl]

namespace eval loop_tr {
    variable fref 50e6
    variable ndiv 10
    variable target 1e9
    variable trim_k 358
    variable hold_cycles 200
    variable hold_window 1e-6
    variable settle_ps 100.0
    variable step_least 1e-9
    variable step_clear 3e-9
    variable step_target 3.5e-9
    variable step_far 6.5e-9
    variable run_stop 40e-6
    variable full_stop 12e-6
    variable clock_edge 50e-12
    variable drive_ohms 1000
    variable gate_load 2.1e-15
    variable run_b_offset 200e-12
    variable run_b_timing {release 1e-9 out_rstb 1 out_en 4}
    variable ring_cells {ring div2 divc outdrv}
    variable probe_step 25e-3
    variable probe_least 8
    variable probe_rounds 3
    variable steps_per_cycle 50
}

proc loop_tr::progress {text} {
    puts $text
    flush stdout
}

# ---- band and code -----------------------------------------------------------------------------------

# Give the band, as a real number, that runs at the target at VM
# Equal units give nearly equal steps in period, so the period is fitted as a quadratic in the band.
proc loop_tr::band_estimate {params bands} {
    variable target
    set vm [model::number $params ladder vm]
    set periods [lmap b $bands {model::period $params $b $vm}]
    lassign [fit::quadratic $bands $periods] c0 c1 c2
    set want [expr {1.0 / $target}]
    set low [lindex $bands 0]
    set high [lindex $bands end]
    if {$want < [lindex $periods 0] || $want > [lindex $periods end]} {
        error "the ring does not reach [expr {$target / 1e6}] MHz at VM between bands $low and $high:\
            [join [lmap b $bands p $periods {format {band %d %.0f MHz} $b [expr {1e-6 / $p}]}] {, }]"
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {$c0 + $c1 * $mid + $c2 * $mid * $mid < $want} { set low $mid } else { set high $mid }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Add a band between fitted ones, named between, its coefficients interpolated across the bands
proc loop_tr::interpolated_band {params bands band} {
    set entry [dict get $params ring_fit [lindex $bands 0]]
    foreach key {t0 t1 t2} {
        lassign [fit::quadratic $bands [lmap b $bands {dict get $params ring_fit $b $key}]] c0 c1 c2
        dict set entry $key [expr {$c0 + $c1 * $band + $c2 * $band * $band}]
    }
    dict set params ring_fit between $entry
    return $params
}

# Give the code that the trim computes from the fitted ring, with both counts taken at their exact values
proc loop_tr::trim_code {params band} {
    variable fref
    variable ndiv
    variable trim_k
    set window $model::window
    foreach tap {vta vtb} {
        set $tap [expr {$window * [model::frequency $params $band [model::number $params ladder $tap]] / (2 * $ndiv * $fref)}]
    }
    set dcount [expr {$vta - $vtb}]
    if {$dcount <= 0} { error "band $band: the fitted ring is not faster at VTA than at VTB" }
    set code [expr {round($trim_k * (0.5 * ($vta + $vtb) / $window) ** 2 / $dcount)}]
    if {$code < 1 || $code > 31} { error "band $band: the trim would give code $code, outside 1 to 31" }
    return $code
}

# Pick the fitted band that holds the target nearest VM inside the comparator window
proc loop_tr::pick_band {params} {
    variable target
    set vm [model::number $params ladder vm]
    set low [model::number $params comparator lo trip]
    set high [model::number $params comparator hi trip]
    set fitted [lsort -integer [dict keys [model::get $params ring_fit]]]
    set best ""
    foreach band $fitted {
        set v [model::lock_voltage $params $band $target]
        if {$v eq "" || $v <= $low || $v >= $high} { continue }
        if {$best eq "" || abs($v - $vm) < abs([lindex $best 1] - $vm)} { set best [list $band $v] }
    }
    if {$best eq ""} { error "no fitted band holds [expr {$target / 1e6}] MHz inside the comparator window" }

    # Refuse an end of the fitted bands, since a band beyond it may lie nearer VM
    set band [lindex $best 0]
    if {[llength $fitted] > 1 && $band in [list [lindex $fitted 0] [lindex $fitted end]] && $band ni {0 16}} {
        error "band $band, nearest VM, is an end of the fitted bands $fitted: the coarse estimate was off"
    }
    return $best
}

# Fit the model at this corner around the band and code that the runs need
proc loop_tr::fit_corner {} {
    set ladder [fit::ladder]
    set coarse {0 8 16}
    progress "coarse ring fit, bands [join $coarse {, }]"
    set params [dict merge [dict create ladder $ladder] [fit::ring $ladder $coarse]]
    set estimate [band_estimate $params $coarse]
    set centre [expr {round($estimate)}]
    set bands [lmap b [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {expr {$b < 0 || $b > 16 ? [continue] : $b}}]
    set guess [trim_code [interpolated_band $params $coarse $estimate] between]
    progress "1 GHz at VM near band [format %.2f $estimate]: fitting bands [join $bands {, }] and pump code $guess"
    return [fit::measure -bands $bands -codes [list $guess]]
}

# Measure the pump at the code the runs force, when the fit measured it at another
# Every run forces one code from before CP_EN rises, so the model needs the pump's table, start delay and lock
# charge at that code alone.
proc loop_tr::pump_at {params icp} {
    set measured [model::codes $params]
    if {$icp in $measured && [dict exists [model::get $params pump_delay] $icp]
        && [model::get $params lock_charge code] == $icp} {
        return $params
    }
    progress "the trim gives code $icp, where the fit measured the pump at [join $measured {, }]: fitting it at code $icp alone"
    set ladder [model::get $params ladder]
    set pump [fit::pump [list $icp]]
    set delay [fit::pump_delay $ladder [model::number $params pfd reset] [list $icp]]
    return [dict merge $params $pump $delay [fit::lock_charge $ladder $icp]]
}

# Fit, pick the band and code, and compile the logic
proc loop_tr::prepare {} {
    set params [fit_corner]
    lassign [pick_band $params] band vlock
    set icp [trim_code $params $band]
    set params [pump_at $params $icp]
    progress [format "band %d holds 1 GHz at VCTRL %.4f V (VM %.4f V), Kvco %.0f MHz/V; the trim gives code %d (%s with the count's phase)" \
        $band $vlock [model::number $params ladder vm] [expr {[model::kvco $params $band $vlock] / 1e6}] $icp \
        [join [model::trim_codes $params $band $loop_tr::ndiv $loop_tr::trim_k] {, }]]
    model::check_osdi
    return [dict create params $params band $band icp $icp vvp [model::compile]]
}

# The registers of every run: N = 20, the band and the code forced
proc loop_tr::case {band icp} {
    return [dict create ndiv $loop_tr::ndiv start_band $band force_band $band force_icp $icp band $band icp $icp \
        hold $loop_tr::hold_cycles tstop $loop_tr::run_stop]
}

# ---- decks ---------------------------------------------------------------------------------------

# The wiring of the nine cells
proc loop_tr::core_file {} { return [spice::project_file blocks/pll_core.spice] }

# Give the ports of a subcircuit in a netlist file
proc loop_tr::subckt_ports {path name} {
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)\$" $line -> rest]} {
            return [lmap p [regexp -all -inline {\S+} $rest] {expr {[string match *=* $p] ? [continue] : [string toupper $p]}}]
        }
    }
    error "no .subckt $name in $path"
}

# Give pll_core's ports, which must hold outdrv's clear
# Without it the pin's resynchroniser starts from whatever the operating point leaves in it.
proc loop_tr::core_ports {} {
    set ports [subckt_ports [core_file] pll_core]
    if {"OUT_RSTB" ni $ports} { error "pll_core has no port OUT_RSTB, so outdrv's resynchroniser can't be cleared" }
    return $ports
}

# Place pll_core, or another subcircuit with the ports given, with its ports joined by name
proc loop_tr::core_instance {nets {ports ""} {cell pll_core}} {
    if {$ports eq ""} { set ports [core_ports] }
    set line "xcore"
    foreach port $ports {
        if {![dict exists $nets $port]} { error "$cell has port $port, which the bench does not connect" }
        append line " [dict get $nets $port]"
    }
    return "$line $cell\n"
}

# Give pll_core's instances of the ring and of the cells on its taps as a subcircuit, pll_core_ring
# Its ports are the pll_core ports that those instances use, in pll_core's order. Returns the subcircuit's
# text and its ports.
proc loop_tr::ring_core {} {
    set f [open [core_file]]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set ports {}
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "pll_core"} {
            set inside 1
            set ports [lmap p [lrange $words 2 end] {string toupper $p}]
            continue
        }
        if {!$inside} { continue }
        if {$first eq ".ends"} { set inside 2; break }
        if {[string match x* $first] && [string tolower [lindex $words end]] in $loop_tr::ring_cells} {
            lappend kept $words
        }
    }
    if {$inside != 2} { error "no whole .subckt pll_core in [core_file]" }

    # Check each tap cell is placed once, and collect the nets they use
    set used {}
    foreach cell $loop_tr::ring_cells {
        set count [llength [lmap w $kept {expr {[string tolower [lindex $w end]] eq $cell ? 1 : [continue]}}]]
        if {$count != 1} { error "pll_core places $count instances of $cell, where the ring probe needs one" }
    }
    foreach w $kept {
        foreach net [lrange $w 1 end-1] { dict set used [string toupper $net] 1 }
    }
    set ports [lmap p $ports {expr {[dict exists $used $p] ? $p : [continue]}}]
    set d ".subckt pll_core_ring [join $ports]\n"
    foreach w $kept { append d "[join $w]\n" }
    return [list "$d.ends pll_core_ring\n" $ports]
}

# Load the pin as the ADC does: 4 x clkbuf_4, each output into 10 fF, and 50 fF of wire
proc loop_tr::pin_load {} {
    set d ""
    for {set i 0} {$i < 4} {incr i} { append d "Xload$i clkout 0 0 vdd vdd load$i sky130_fd_sc_hd__clkbuf_4\nCload$i load$i 0 10f\n" }
    return "${d}Cwire clkout 0 50f\n"
}

# Give the host's arguments: the register writes of a case
proc loop_tr::host_args {vvp case} {
    set args [list $vvp +ndiv=$loop_tr::ndiv +start_band=[dict get $case band] +force_band=[dict get $case band] \
        +force_icp=[dict get $case icp] +hold=[dict get $case hold]]
    return [join [lmap a $args {format {"%s"} $a}]]
}

# The loop with the logic acting, from power-on release
# With ring transistor it is pll_core on the nine cells. With ring behavioural it is the fitted ring and
# dividers (model/ring.va) with the pfd, cp, lpf, wcmp and bias cells. A case with until runs to that time and
# no further.
proc loop_tr::loop_deck {params vvp case ring} {
    variable fref
    variable clock_edge
    variable drive_ohms
    variable gate_load
    set vdd [spice::vdd]
    set half [expr {0.5 * $vdd}]
    set name [dict get $case name]
    set d "* loop_tr $name at [spice::corner]: N 20, band [dict get $case band], ICP [dict get $case icp], $ring ring\n"
    append d [spice::preamble]
    if {$ring eq "transistor"} { append d ".include [core_file]\n" }
    append d ".include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d "Vvdd vdd 0 $vdd\nVbench bench 0 $vdd\n"

    # Reference: the model's clock through a bridge and a kit buffer on the bench's supply
    append d "Vrate rate 0 [model::ref_rate $case]\nAref rate d_ref reference\n"
    append d ".model reference d_osc(cntl_array=\[0 1 2\] freq_array=\[[expr {0.9 * $fref}] $fref [expr {1.1 * $fref}]\]\n"
    append d "+ duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p)\n"
    append d "Aclock_ref \[d_ref\] \[ref_drive\] to_clock\n"
    append d ".model to_clock dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$clock_edge t_fall=$clock_edge)\n"
    append d "Xrefbuf ref_drive 0 0 bench bench ref sky130_fd_sc_hd__clkbuf_4\n"

    # Release and the logic's inputs
    append d "Vrst rst_n 0 PWL(0 0 $model::release 0 [expr {$model::release + 1e-9}] $vdd)\n"
    set fb [expr {$ring eq "transistor" ? "fb" : "fb_ring"}]
    append d "Ain \[rst_n $fb cmp_hi cmp_lo\] \[d_rst_n d_fb d_hi d_lo\] to_logic\n"
    append d ".model to_logic adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)\n"
    foreach n {cmp_hi cmp_lo} { append d "C${n}_load $n 0 $gate_load\n" }

    # Control logic in its host
    set outputs [concat [model::bits band 4] [model::bits icp 4] cp_en vforce vsel1 vsel0 [model::bits nsel 2] \
        div_rstb pd locked done out_en search_fail cal_fail [model::bits state 3] out_rstb]
    append d "Alogic \[d_ref d_rst_n d_fb d_hi d_lo\] \[[join [lmap n $outputs {string cat d_$n}]]\] logic\n"
    append d ".model logic d_cosim simulation=\"ivlng\" delay=$model::logic_delay\n"
    append d "+ sim_args=\[[host_args $vvp $case]\]\n"
    append d ".model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$model::logic_edge\n"
    append d "+ t_fall=$model::logic_edge)\n"
    append d "Adone \[d_done\] \[done\] to_analog\n"

    # Drive the cells' controls through a logic gate's output resistance
    set driven [concat [model::bits icp 4] cp_en vforce vsel1 vsel0 pd]
    if {$ring eq "transistor"} { lappend driven {*}[model::bits nsel 2] div_rstb out_en out_rstb }
    append d "Adrive \[[join [lmap n $driven {string cat d_$n}]]\] \[[join [lmap n $driven {string cat ${n}_logic}]]\] to_analog\n"
    foreach n $driven { append d "R${n}_drive ${n}_logic $n $drive_ohms\n" }

    if {$ring eq "transistor"} {
        # Decode the host's count of units into the thermometer code
        append d "Aband \[[join [lmap n [model::bits band 4] {string cat d_$n}]]\] \[[join [model::bits count 4]]\] to_analog\n"
        set sum [join [lmap k {4 3 2 1 0} {format "%d * V(count%d)" [expr {1 << $k}] $k}] " + "]
        append d "Bunits units 0 V = ($sum) / $vdd\n"
        for {set k 18} {$k >= 0} {incr k -1} {
            append d "Bband$k band${k}_logic 0 V = $half * (1 + tanh((V(units) - [expr {$k + 0.5}]) / 0.05))\n"
            append d "Rband${k}_drive band${k}_logic band$k $drive_ohms\n"
        }

        # pll_core and the pin's load
        set nets [dict create REF ref FB fb CMP_HI cmp_hi CMP_LO cmp_lo CLKOUT clkout VCTRL vctrl VINT vint VDD vdd VSS 0]
        foreach n $driven { dict set nets [string toupper $n] $n }
        for {set k 18} {$k >= 0} {incr k -1} { dict set nets BAND$k band$k }
        append d [core_instance $nets]
        append d [pin_load]
    } else {
        # Ring and dividers, with the ring's tuning gates on VCTRL as fitted
        set direct [concat [model::bits band 4] [model::bits nsel 2] div_rstb]
        append d "Aout \[[join [lmap n $direct {string cat d_$n}]]\] \[[join $direct]\] to_analog\n"
        append d "Nring vctrl [model::bits band 4] [model::bits nsel 2] div_rstb fb_ring cka ckb ckc vdd 0 ring_fit\n"
        append d [model::ring_card $params]
        append d "Cring vctrl 0 [model::number $params ring_gates]\n"
        append d "Aclock_fb \[d_fb\] \[fb_drive\] to_clock\n"
        append d "Xfbbuf fb_drive 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4\n"

        # Cells
        set nets [dict create VDD vdd VSS 0]
        append d [fit::instance XP pfd [dict merge $nets {REF ref FB fb UP up UPB upb DN dn DNB dnb}]]
        set cp [dict merge $nets {UP up UPB upb DN dn DNB dnb VCTRL vctrl CP_EN cp_en IREF iref}]
        foreach k {4 3 2 1 0} { dict set cp ICP$k icp$k }
        append d [fit::instance XC cp $cp]
        append d [fit::instance XL lpf [dict merge $nets {VCTRL vctrl VINT vint VM vm VTA vta VTB vtb VFORCE vforce
            VSEL1 vsel1 VSEL0 vsel0}]]
        append d [fit::instance XW wcmp [dict merge $nets {VINT vint VL vl VH vh CMP_HI cmp_hi CMP_LO cmp_lo IREF iref}]]
        append d [fit::instance XB bias [dict merge $nets {PD pd IREF iref VL vl VM vm VH vh VTA vta VTB vtb}]]

        # Hold the pfd's flip-flops cleared through the operating point, as in run B
        append d ".ic v(xp.qu)=0 v(xp.qd)=0\n"
    }

    # Guess the comparators low and the filter at VM, which spares the operating point gmin stepping at tt
    set vm [model::number $params ladder vm]
    append d ".nodeset v(cmp_hi)=0 v(cmp_lo)=0 v(vint)=$vm v(vctrl)=$vm\n"

    # Take 50 steps a cycle of a transistor ring, while the behavioural one lands its own points on FB's edges
    set step [expr {$ring eq "transistor" ? 20e-12 : $model::max_step}]
    set until [expr {[dict exists $case until] ? [dict get $case until] : ""}]
    append d ".tran $step [expr {$until eq "" ? [dict get $case tstop] : $until}] 0 $step\n"
    set vectors {v(ref) v(fb) v(vctrl) v(vint)}
    if {$ring eq "transistor"} { lappend vectors v(clkout) v(out_en) i(vvdd) }

    # Integrate the behavioural ring's runs by gear. With trap at trtol 7 the pump's charge a cycle came out at
    # twice its value (-2.0 against -1.0 fC at tt), a numerical static offset of ~45 ps in run A, and trtol 1,
    # XSPICE's own setting, costs four times the time points. A transistor ring keeps trap, which does not
    # damp its swing.
    if {$ring ne "transistor"} { append d ".options method=gear\n" }

    # Solve by KLU, and take the operating point by source stepping where Newton alone fails
    # Under KLU, dynamic gmin stepping failed on run A's operating point at ff before true gmin stepping found
    # it, and that message voids a run. Sparse 1.3 needed gmin stepping there too, and left the pfd's
    # flip-flops at their mid-rail metastable point.
    append d ".options klu gminsteps=0\n"

    # Set trtol to 7 for the transistor ring and 3 for the behavioural one. XSPICE lowers it to 1 for the whole
    # circuit, which costs four times the time points. At 7, run A at ss_cold held its phase error at -114 ps
    # for 1.2 us and then dropped it, at 4 ns and at 0.125 ns steps alike; at 1, 2 and 3 the tail decays
    # smoothly and the three agree within 15 ps, for about 2.5 times the CPU time of 7.
    append d ".control\nset xtrtol=[expr {$ring eq "transistor" ? 7 : 3}]\n"
    if {$until ne ""} {
        append d "save [join $vectors]\nrun\nset wr_singlescale\nset wr_vecnames\n"
        append d "wrdata [file join [spice::dir] $name.txt] [join $vectors]\necho PEWBAND_DONE\n.endc\n.end\n"
        return $d
    }
    set watched [concat locked done cp_en div_rstb out_en [model::bits state 3] [model::bits band 4] [model::bits icp 4]]
    append d "save [join $vectors] v(done)\nstop when v(done) > $half\nrun\n[model::report_lines $name $watched]"
    append d "set wr_singlescale\nset wr_vecnames\n"
    append d "wrdata [file join [spice::dir] $name.txt] [join $vectors]\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return $d
}

# Give REF as a smooth 50 MHz square that rises first at V(ref_at) and sets no breakpoints
proc loop_tr::ref_clock {vdd} {
    variable fref
    set quarter [expr {0.25 / $fref}]
    return "time < V(ref_at) - $quarter ? 0 : [expr {0.5 * $vdd}] * (1 + tanh(140 * sin(2 * pi * $fref * (time - V(ref_at)))))"
}

# Give a logic output that rises, with a 50 ps edge, cycles reference periods and delay after REF's first edge
proc loop_tr::after_ref {vdd cycles delay} {
    variable fref
    set at "V(ref_at) + [expr {$cycles / $fref + $delay}]"
    return "[expr {0.5 * $vdd}] * (1 + tanh((time - ($at)) / 25p))"
}

# Give the levels of the codes that the logic holds while locked, by pll_core port
proc loop_tr::held_codes {band icp} {
    variable ndiv
    set vdd [spice::vdd]
    set held [dict create PD 0 CP_EN $vdd VFORCE 0 VSEL1 0 VSEL0 0]
    foreach k {2 1 0} { dict set held NSEL$k [expr {(($ndiv - 6) >> $k) & 1 ? $vdd : 0}] }
    foreach k {4 3 2 1 0} { dict set held ICP$k [expr {($icp >> $k) & 1 ? $vdd : 0}] }
    for {set k 18} {$k >= 0} {incr k -1} { dict set held BAND$k [expr {$k < $band ? $vdd : 0}] }
    return $held
}

# Drive the held codes through the logic's output resistance, for the ports given
# Returns the lines and the nets by port.
proc loop_tr::held_lines {held ports} {
    variable drive_ohms
    set d ""
    set nets {}
    dict for {port value} $held {
        if {$port ni $ports} { continue }
        set net [string tolower $port]
        append d "V$net ${net}_level 0 $value\nR$net ${net}_level $net $drive_ohms\n"
        dict set nets $port $net
    }
    return [list $d $nets]
}

# Run B: pll_core on the nine cells, started in lock from its operating point
# The codes are held at their LOCKED values, which the logic leaves unchanged for as long as lock holds.
# DIV_RSTB's release starts the ring and the dividers. outdrv's clear and gate follow REF as the logic's do.
proc loop_tr::run_b_deck {band icp vlock timing} {
    variable drive_ohms
    set vdd [spice::vdd]
    set d "* loop_tr run B at [spice::corner]: pll_core on the nine cells, N 20, band $band, ICP $icp, started in lock\n"
    append d [spice::preamble]
    append d ".include [core_file]\n.include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d "Vvdd vdd 0 $vdd\nVbench bench 0 $vdd\n"

    # REF stays at 0 until the control block places its first edge after FB's
    append d "Vref_at ref_at 0 1\nBref ref_source 0 V = [ref_clock $vdd]\n"
    append d "Xrefbuf ref_source 0 0 bench bench ref sky130_fd_sc_hd__clkbuf_4\n"

    # Held codes
    lassign [held_lines [held_codes $band $icp] [core_ports]] lines nets
    append d $lines
    set nets [dict merge $nets {REF ref FB fb CMP_HI cmp_hi CMP_LO cmp_lo CLKOUT clkout VCTRL vctrl VINT vint VDD vdd VSS 0}]

    # Dividers' release, outdrv's clear and the gate
    set release [dict get $timing release]
    append d "Vdiv_rstb div_rstb_level 0 PWL(0 0 $release 0 [expr {$release + 50e-12}] $vdd)\n"
    append d "Bout_rstb out_rstb_level 0 V = [after_ref $vdd [dict get $timing out_rstb] 0.3e-9]\n"
    append d "Bout_en out_en_level 0 V = [after_ref $vdd [dict get $timing out_en] 0.3e-9]\n"
    foreach port {DIV_RSTB OUT_RSTB OUT_EN} {
        set net [string tolower $port]
        append d "R$net ${net}_level $net $drive_ohms\n"
        dict set nets $port $net
    }
    append d [core_instance $nets]
    append d [pin_load]
    append d ".ic v(vctrl)=$vlock v(vint)=$vlock\n"

    # Hold the pfd's flip-flops cleared through the operating point. With REF and FB low either state holds, and
    # source stepping, which ignores a node set, failed on that choice at ss_cold.
    append d ".ic v(xcore.xpfd.qu)=0 v(xcore.xpfd.qd)=0\n"

    # Guess the comparators low, and take the operating point by source stepping from the start
    # Gmin stepping failed on this circuit at ff before true gmin stepping found the point, and that
    # message voids a run. Source stepping raises every source together, as a power-up does. At ss_cold it
    # failed after the first Newton attempt had failed, and it converges at every corner when it starts at
    # once (noopiter).
    append d ".nodeset v(cmp_hi)=0 v(cmp_lo)=0\n.options gminsteps=0 noopiter\n"

    # Solve by Sparse 1.3, not KLU. Under KLU source stepping failed on this operating point at ss_cold even
    # with noopiter, for about a seventh less CPU.
    return $d
}

# Plan the ring probe: VCTRL in plateaus, the first one long enough for the ring's start
# Each later plateau settles for settle seconds after its step and then holds least + 2 ring periods. Returns
# the PWL list, each plateau's window and the stop time.
proc loop_tr::probe_schedule {volts {first 20e-9} {settle 1.5e-9}} {
    variable probe_least
    variable target
    set hold [expr {$settle + ($probe_least + 2) / ($target * 0.98)}]
    set pwl [list 0 [lindex $volts 0]]
    set windows [list [list 0 $first]]
    set t $first
    foreach v [lrange $volts 1 end] {
        lappend pwl $t [lindex $pwl end]
        set t [expr {$t + 0.2e-9}]
        lappend pwl $t $v
        lappend windows [list [expr {$t + $settle}] [expr {$t + $hold}]]
        set t [expr {$t + $hold}]
    }
    lappend pwl $t [lindex $volts end]

    # Keep 50 steps a cycle up to 3% above the target
    set step [format %.4g [expr {1.0 / ($target * 1.03 * $loop_tr::steps_per_cycle)}]]
    return [dict create pwl $pwl windows $windows stop $t step $step]
}

# The ring probe: the ring, div2, divc and outdrv as pll_core places them, VCTRL from a source
# The codes and DIV_RSTB's release are run B's. outdrv is held cleared, which keeps the pin low, so the pin's
# load does not reach the ring and is left out.
proc loop_tr::probe_deck {band icp schedule name} {
    variable drive_ohms
    set vdd [spice::vdd]
    lassign [ring_core] subckt ports
    set d "* loop_tr ring probe at [spice::corner]: ring, div2, divc and outdrv as in pll_core, band $band, VCTRL in plateaus\n"
    append d [spice::preamble] $subckt

    # Ramp the supply, because from a DC supply the ring sat at its balanced point for 22 ns at ss_cold
    append d "Vvdd vdd 0 PWL(0 0 1e-9 $vdd)\nVvctrl vctrl 0 PWL([join [dict get $schedule pwl]])\n"
    lassign [held_lines [dict merge [held_codes $band $icp] {OUT_EN 0 OUT_RSTB 0}] $ports] lines nets
    append d $lines
    append d "Vdiv_rstb div_rstb_level 0 PWL(0 0 1e-9 0 1.05e-9 $vdd)\nRdiv_rstb div_rstb_level div_rstb $drive_ohms\n"
    set nets [dict merge $nets {DIV_RSTB div_rstb VCTRL vctrl FB fb CLKOUT clkout VDD vdd VSS 0}]
    append d [core_instance $nets $ports pll_core_ring]
    set step [dict get $schedule step]
    append d ".options klu\n.tran $step [dict get $schedule stop] 0 $step\n.control\nsave v(xcore.cka)\nrun\n"
    append d "set wr_singlescale\nset wr_vecnames\nwrdata [file join [spice::dir] $name.txt] v(xcore.cka)\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return $d
}

# Pause at FB's first edge, start REF offset seconds after it, and stop after ten reference cycles
proc loop_tr::run_b_control {offset tstop name} {
    set half [expr {0.5 * [spice::vdd]}]
    set vectors {v(ref) v(fb) v(clkout) v(out_en) v(vctrl) v(vint) v(xcore.cka) i(vvdd)}
    set d ".tran 20p $tstop 0 20p\n.control\nsave [join $vectors]\n"
    append d "stop when v(fb) > $half\nrun\n"
    append d "let start = time\[length(time) - 1\] + $offset\nalter vref_at dc = \$&start\ndelete all\n"
    append d "let last = start + [expr {10.0 / $loop_tr::fref + 1e-9}]\nstop when time > \$&last\nresume\n"
    append d "let stop_time = time\[length(time) - 1\]\necho \"RESULT stop_time \$&stop_time\"\n"
    append d "set wr_singlescale\nset wr_vecnames\nwrdata [file join [spice::dir] $name.txt] [join $vectors]\n"
    append d "echo PEWBAND_DONE\n.endc\n.end\n"
    return [list $d $vectors]
}

# ---- running -------------------------------------------------------------------------------------

# Run a deck that pauses itself on its stop conditions, and check that each pause came from one of them
# After each met condition ngspice prints a doAnalyses line and an interruption. The doAnalyses line carries
# the run's last error message, which is the operating point's first failed attempt when gmin stepping
# found it (seen at ff), not "pause requested". The one line right after each met condition is removed
# whatever it says, and every other line is checked.
proc loop_tr::run_pausing {name deck pauses {pin 0}} {
    set sp [file join [spice::dir] $name.sp]
    set f [open $sp w]; puts $f $deck; close $f
    set log_path [file join [spice::dir] $name.log]
    set command [list ngspice -b $sp]

    # Keep ngspice and the logic's thread on one core, where they take turns cheaply
    if {$pin && [auto_execok taskset] ne ""} { set command [list taskset -c [model::current_core] {*}$command] }
    set started [spice::cpu_seconds]
    set rc [catch {exec {*}$command >& $log_path} message]
    set log [read [set f [open $log_path]]][close $f]
    if {$rc} { error "ngspice failed on $name.sp: $message (log: $log_path)" }

    # Drop each pause's own lines
    set lines [split $log \n]
    set kept {}
    set met 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        lappend kept $line
        if {![regexp {condition met: stop\s+when} $line]} { continue }
        incr met
        while {$i + 1 < [llength $lines] && [string trim [lindex $lines $i+1]] eq ""} { incr i }
        if {[regexp {^doAnalyses: } [lindex $lines $i+1]]} { incr i }
        while {$i + 1 < [llength $lines] && [string trim [lindex $lines $i+1]] eq ""} { incr i }
        if {[regexp {^(run )?simulation interrupted$} [string trim [lindex $lines $i+1]]]} { incr i }
    }
    if {$met != $pauses} { error "$name: $met pauses where the deck sets $pauses (log: $log_path)" }
    model::check_cosim $log $log_path
    spice::check_log [join $kept \n] $log_path
    return [dict create log [join $kept \n] cpu_s [expr {[spice::cpu_seconds] - $started}]]
}

# Run a deck that stops itself once the logic's done rises
proc loop_tr::run_stopping {name deck} {
    set result [run_pausing $name $deck 1 1]
    if {![regexp -line {condition met: stop\s+when v\(done\)} [dict get $result log]]} {
        error "$name: the run ended without the logic reporting lock for the hold"
    }
    return $result
}

# ---- measurements ------------------------------------------------------------------------------------

# Give CKA's mean period in each window, over an even count of whole periods
# div2 loads CKA unequally on alternate cycles, so consecutive periods differ by about 0.4% and only an even
# count is averaged. The first skip rising edges are the ring's start and are left out.
proc loop_tr::window_periods {rises windows least {skip 4}} {
    set previous -inf
    foreach x $rises {
        if {![measure::finite $x]} { error "window_periods: edge time is not a finite number: $x" }
        if {$x <= $previous} { error "window_periods: edge times out of order at $x s" }
        set previous $x
    }
    set rises [lrange $rises $skip end]
    set out {}
    foreach window $windows {
        lassign $window from to
        set r [lmap x $rises {expr {$x >= $from && $x <= $to ? $x : [continue]}}]
        set n [expr {[llength $r] - 1}]
        if {$n % 2} { incr n -1 }
        if {$n < $least} {
            error [format "window_periods: %d whole periods from %.2f to %.2f ns, fewer than %d" \
                [expr {max($n, 0)}] [expr {$from * 1e9}] [expr {$to * 1e9}] $least]
        }
        lappend out [expr {([lindex $r $n] - [lindex $r 0]) / $n}]
    }
    return $out
}

# Find the VCTRL at which the ring's period is 1/target, from periods measured at some voltages
# Inside the measured span the answer is the root of the quadratic through the points. Outside it, the line
# through the two nearest points gives an estimate to probe around next. Returns a dict: volts, and inside (1
# when the answer lies in the span).
proc loop_tr::lock_point {volts periods target} {
    if {[llength $volts] < 3 || [llength $volts] != [llength $periods]} {
        error "lock_point: [llength $volts] voltages and [llength $periods] periods, where three or more pairs are needed"
    }
    foreach x [concat $volts $periods [list $target]] {
        if {![measure::finite $x]} { error "lock_point: $x is not a finite number" }
    }
    if {!($target > 0)} { error "lock_point: the target is not a positive frequency: $target" }
    set pairs [lsort -real -index 0 [lmap v $volts p $periods {list $v $p}]]
    set volts [lmap p $pairs {lindex $p 0}]
    set periods [lmap p $pairs {lindex $p 1}]
    if {[llength [lsort -unique -real $volts]] != [llength $volts]} { error "lock_point: two points at one voltage" }

    # Require one sense of tuning across the span
    set sense 0
    foreach a [lrange $periods 0 end-1] b [lrange $periods 1 end] {
        set s [expr {$b > $a ? 1 : -1}]
        if {$b == $a || ($sense && $s != $sense)} { error "lock_point: the period is not monotonic in VCTRL: $periods" }
        set sense $s
    }

    # Extrapolate outside the span from its nearer end
    set want [expr {1.0 / $target}]
    set below [expr {($want - [lindex $periods 0]) * $sense < 0}]
    set above [expr {($want - [lindex $periods end]) * $sense > 0}]
    if {$below || $above} {
        set i [expr {$below ? 0 : [llength $volts] - 2}]
        lassign [lrange $volts $i $i+1] v0 v1
        lassign [lrange $periods $i $i+1] p0 p1
        return [dict create volts [expr {$v0 + ($want - $p0) * ($v1 - $v0) / ($p1 - $p0)}] inside 0]
    }

    # Bisect the quadratic inside the bracketing pair of points, in volts from the span's middle
    set centre [expr {0.5 * ([lindex $volts 0] + [lindex $volts end])}]
    lassign [fit::quadratic [lmap v $volts {expr {$v - $centre}}] $periods] c0 c1 c2
    for {set i 0} {$i < [llength $volts] - 1} {incr i} {
        if {([lindex $periods $i] - $want) * ([lindex $periods $i+1] - $want) <= 0} { break }
    }
    set low [expr {[lindex $volts $i] - $centre}]
    set high [expr {[lindex $volts $i+1] - $centre}]
    set f_low [expr {$c0 + $c1 * $low + $c2 * $low * $low - $want}]
    set f_high [expr {$c0 + $c1 * $high + $c2 * $high * $high - $want}]
    if {$f_low * $f_high > 0} {
        error [format "lock_point: the quadratic through the points misses the target between %.4f and %.4f V" \
            [expr {$low + $centre}] [expr {$high + $centre}]]
    }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($low + $high)}]
        set f_mid [expr {$c0 + $c1 * $mid + $c2 * $mid * $mid - $want}]
        if {$f_mid * $f_low > 0} { set low $mid; set f_low $f_mid } else { set high $mid }
    }
    return [dict create volts [expr {$centre + 0.5 * ($low + $high)}] inside 1]
}

# Take the step response from the loop's close: every FB edge from tclose to tend, paired with its REF edge
# Returns a dict: times and errors of those edges (error > 0: FB lags), init (the first edge's error), peak (the
# largest |error|), settle (from tclose to the last edge whose |error| exceeds limit, 0 if none does), worst (the
# largest |error| over the last window before tend) and final (the mean error there). Times in seconds.
proc loop_tr::step_response {tref tfb tclose tend window limit} {
    foreach x [list $tclose $tend $window $limit] {
        if {![measure::finite $x]} { error "step_response: $x is not a finite number" }
    }
    if {!($window > 0 && $limit > 0 && $tend - $window > $tclose)} {
        error "step_response: the window of $window s before $tend s must lie after the close at $tclose s"
    }
    set previous -inf
    foreach x $tfb {
        if {![measure::finite $x]} { error "step_response: FB edge time is not a finite number: $x" }
        if {$x < $previous} { error "step_response: FB edges out of time order at $x s" }
        set previous $x
    }
    set times [lmap x $tfb {expr {$x >= $tclose && $x <= $tend ? $x : [continue]}}]
    if {[llength $times] < 2} { error "step_response: [llength $times] FB edges between the close and the end" }
    set errors [measure::phase_errors $tref $times]

    # Held window and settling
    set held [lmap x $times e $errors {expr {$x >= $tend - $window ? $e : [continue]}}]
    if {[llength $held] < 2} { error "step_response: [llength $held] FB edges in the last $window s" }
    set settle 0.0
    foreach x $times e $errors {
        if {abs($e) > $limit} { set settle [expr {$x - $tclose}] }
    }
    return [dict create times $times errors $errors init [lindex $errors 0] \
        peak [measure::worst [lmap e $errors {expr {abs($e)}}] max] settle $settle \
        worst [measure::worst [lmap e $held {expr {abs($e)}}] max] final [measure::mean $held]]
}

# Give the worst relative difference, in percent, of the model's peak error and settling time against a run's
proc loop_tr::agreement {model run} {
    set out 0.0
    foreach key {peak settle} {
        foreach side [list $model $run] {
            if {![dict exists $side $key] || ![measure::finite [dict get $side $key]]} { error "agreement: no $key to compare" }
        }
        set reference [dict get $run $key]
        if {!($reference > 0)} { error "agreement: the run's $key is $reference, so no relative difference can be taken" }
        set out [expr {max($out, 100.0 * abs([dict get $model $key] - $reference) / $reference)}]
    }
    return $out
}

# Count the CKA periods in each FB period: one count for each pair of FB rising edges
proc loop_tr::cycle_counts {tfb tcka} {
    foreach list [list $tfb $tcka] {
        set previous -inf
        foreach x $list {
            if {![measure::finite $x]} { error "cycle_counts: edge time is not a finite number: $x" }
            if {$x <= $previous} { error "cycle_counts: edge times out of order at $x s" }
            set previous $x
        }
    }
    if {[llength $tfb] < 2} { error "cycle_counts: fewer than two FB edges" }
    set out {}
    foreach start [lrange $tfb 0 end-1] stop [lrange $tfb 1 end] {
        set n 0
        foreach x $tcka { if {$x >= $start && $x < $stop} { incr n } }
        lappend out $n
    }
    return $out
}

# Read a run's events: the dividers' release, the loop's close and the entry into LOCKED
# The band must stay the forced one from PRESET on, since every run is judged in that band.
proc loop_tr::timeline {path band stop} {
    set events [model::read_events $path]
    set states [model::bus_history $events [model::bits d_state 3]]
    set found [model::loop_close $events [file tail $path]]
    dict with found {}
    set preset [lindex [model::entries $states 2] 0]
    if {$preset eq ""} { error "[file tail $path]: the logic never reached PRESET" }
    set release ""
    foreach t [model::entries [dict get $events d_div_rstb] 1] { if {$t < $close} { set release $t } }
    if {$release eq ""} { error "[file tail $path]: DIV_RSTB never rose before the close" }
    foreach change [model::bus_history $events [model::bits d_band 4]] {
        lassign $change t value
        if {$t > $preset + 2.0 / $loop_tr::fref && $value != $band} {
            error "[file tail $path]: the band moved to $value at $t s, away from the forced band $band"
        }
    }
    if {[model::bus_at $events [model::bits d_band 4] $stop] != $band} { error "[file tail $path]: the run ended outside band $band" }
    return [dict create close $close locked $locked release $release]
}

# Measure a run's step from the loop's close, once the held window is known to lie inside LOCKED
proc loop_tr::measure_step {what tref tfb times stop} {
    variable hold_window
    variable settle_ps
    set start [expr {$stop - $hold_window}]
    if {$start < [dict get $times locked]} {
        error "$what: the last [expr {$hold_window * 1e6}] us start at $start s, before LOCKED at [dict get $times locked] s"
    }
    return [step_response $tref $tfb [dict get $times close] $stop $hold_window [expr {$settle_ps * 1e-12}]]
}

# Give FB's frequency error over the held window, in ppm
proc loop_tr::frequency_error {efb stop} {
    variable hold_window
    set window [lmap e $efb {expr {[lindex $e 0] >= $stop - $hold_window ? $e : [continue]}}]
    return [expr {abs(1.0 / ([measure::period $window] * $loop_tr::fref) - 1.0) * 1e6}]
}

# ---- runs ----------------------------------------------------------------------------------------

proc loop_tr::describe {what step times cpu} {
    progress [format "%s: step %.0f ps at the loop's close (%.3f us), peak %.0f ps, under %.0f ps %.3f us after the close,\
        LOCKED at %.2f us (%.1f CPU s)" $what [expr {[dict get $step init] * 1e12}] [expr {[dict get $times close] * 1e6}] \
        [expr {[dict get $step peak] * 1e12}] $loop_tr::settle_ps [expr {[dict get $step settle] * 1e6}] \
        [expr {[dict get $times locked] * 1e6}] $cpu]
}

# Run the whole model from power-on release to lock and the hold
proc loop_tr::model_run {params vvp case} {
    progress "model run: the whole behavioural model, band [dict get $case band], ICP [dict get $case icp]"
    set run [model::run_case $params $vvp [dict merge $case {name model_step clocks 1}]]
    if {![dict get $run locked]} { error "model run: not locked when the run ended at [dict get $run stop_us] us" }
    if {[dict get $run trim_k] != $loop_tr::trim_k} {
        error "model run: the logic's K is [dict get $run trim_k], not the $loop_tr::trim_k that the bench's code assumes"
    }
    set stop [expr {[dict get $run stop_us] * 1e-6}]
    set times [timeline [file join [spice::dir] model_step.events] [dict get $case band] $stop]
    set step [measure_step "model run" [dict get $run ref_rise] [dict get $run fb_rise] $times $stop]
    describe "model run" $step $times [dict get $run cpu_s]
    return [dict create step $step times $times]
}

# Give the REF step that moves FB - REF at the close by shift, while the loop is still open
# REF's four half-periods from 60 ns before the close change by the shift (model::ref_rate). The step must
# start after the dividers' release, because the release follows REF and would carry FB along.
proc loop_tr::ref_shift {close release shift} {
    set at [expr {$close - 60e-9}]
    if {$at < $release + 2e-9} {
        error [format "a REF shift of %.0f ps needs more open cycles than the %.0f ns from the dividers' release to the close" \
            [expr {$shift * 1e12}] [expr {($close - $release) * 1e9}]]
    }
    return [list $at $shift]
}

# Move REF while the loop is open when the model's step at the close is small or near half a period
# The step comes from the ring's phase at the dividers' release and from VCTRL's climb towards VM in the
# four open cycles, so it can fall near zero. Run A's own step lies within about a ring period of the model's,
# so a model step under step_clear moves REF to make it step_target. A step beyond step_far lies so near half
# a reference period that run A can fall on the other side of the PFD's wrap (at ss, -9.2 ns in the model
# against +9.7 ns in run A), so REF brings it back to step_far. Returns the case, with its ref_step if REF
# moves.
proc loop_tr::choose_step {case model} {
    variable step_clear
    variable step_target
    variable step_far
    set init [dict get $model step init]
    if {abs($init) >= $step_clear && abs($init) <= $step_far} { return $case }
    set goal [expr {abs($init) < $step_clear ? $step_target : $step_far}]
    set shift [expr {($init < 0 ? -$goal : $goal) - $init}]
    set ref_step [ref_shift [dict get $model times close] [dict get $model times release] $shift]
    progress [format "run A: the model's step of %.0f ps lies outside %.0f to %.0f ps, so REF moves %.0f ps from %.3f us" \
        [expr {$init * 1e12}] [expr {$step_clear * 1e12}] [expr {$step_far * 1e12}] [expr {$shift * 1e12}] \
        [expr {[lindex $ref_step 0] * 1e6}]]
    return [dict merge $case [list ref_step $ref_step]]
}

# Run the model again with run A's step at the close
# The ring's phase at the dividers' release sets the step to within a ring period, and a few millivolts of
# VCTRL over the microseconds before it decide that phase. The model's REF moves while its loop is open, so
# that both runs answer the same step.
proc loop_tr::match_step {params vvp case model target} {
    set times [dict get $model times]
    set init [dict get $model step init]
    if {abs($target - $init) < 1e-12} { return $model }

    # Correct the move by the secant of the last two runs, since the step does not follow REF's move one for one
    # (at ff a 3263 ps move gave 3562 ps more step)
    set moves [list 0.0]
    set steps [list $init]
    set shift [expr {$target - $init}]
    for {set round 1} {$round <= 4} {incr round} {
        set ref_step [ref_shift [dict get $times close] [dict get $times release] $shift]
        progress [format "model run: REF moves %.0f ps from %.3f us, for run A's step of %.0f ps" [expr {$shift * 1e12}] \
            [expr {[lindex $ref_step 0] * 1e6}] [expr {$target * 1e12}]]
        set model [model_run $params $vvp [dict merge $case [list ref_step $ref_step]]]
        set got [dict get $model step init]
        if {abs($got - $target) <= 20e-12} { return $model }
        lappend moves $shift
        lappend steps $got
        set slope [expr {([lindex $steps end] - [lindex $steps end-1]) / ([lindex $moves end] - [lindex $moves end-1])}]
        if {!($slope > 0.2 && $slope < 5.0)} {
            error [format "model run: the step at the close moved %.2f times REF's move" $slope]
        }
        set shift [expr {$shift + ($target - $got) / $slope}]
    }
    error [format "model run: the step at the close is %.0f ps, %.0f ps from run A's after four moves" \
        [expr {$got * 1e12}] [expr {($got - $target) * 1e12}]]
}

# Run loop_deck from power-on release to lock and the hold, and measure its step
proc loop_tr::logic_run {params vvp case ring name what {least ""}} {
    variable step_least
    if {$least eq ""} { set least $step_least }
    set vdd [spice::vdd]
    progress "$what: band [dict get $case band], ICP [dict get $case icp], the same start"
    set result [run_stopping $name [loop_deck $params $vvp [dict merge $case [list name $name]] $ring]]
    set stop [spice::result [dict get $result log] stop_time]
    set times [timeline [file join [spice::dir] $name.events] [dict get $case band] $stop]
    if {$ring ne "transistor"} { model::check_bands $params [model::read_events [file join [spice::dir] $name.events]] $stop }
    set vectors {v(ref) v(fb) v(vctrl) v(vint)}
    if {$ring eq "transistor"} { lappend vectors v(clkout) v(out_en) i(vvdd) }
    set wave [measure::read_wrdata [file join [spice::dir] $name.txt] $vectors $stop]
    set t [dict get $wave time]
    set tref [measure::times [measure::edges $t [dict get $wave v(ref)] $vdd] rise]
    set efb [measure::edges $t [dict get $wave v(fb)] $vdd]
    set step [measure_step $what $tref [measure::times $efb rise] $times $stop]
    if {abs([dict get $step init]) < $least} {
        error [format "%s: the step at the loop's close is %.0f ps, under %.0f ps" $what [expr {[dict get $step init] * 1e12}] \
            [expr {$least * 1e12}]]
    }
    describe $what $step $times [dict get $result cpu_s]
    return [dict create step $step times $times stop $stop fb $efb wave $wave]
}

# Measure the extracted ring's 1 GHz voltage as it sits in pll_core
# VCTRL steps through the ring fit's 1 GHz voltage and probe_step either side. When 1 GHz lies outside those
# points, the next probe centres on the estimate.
proc loop_tr::ring_probe {params band icp} {
    variable target
    variable probe_step
    variable probe_rounds
    variable probe_least
    variable steps_per_cycle
    set vdd [spice::vdd]
    set fitted [model::lock_voltage $params $band $target]
    set centre $fitted
    for {set round 1} {$round <= $probe_rounds} {incr round} {
        set volts [list $centre [expr {$centre - $probe_step}] [expr {$centre + $probe_step}]]
        set schedule [probe_schedule $volts]
        set name ring_probe_$round
        set started [spice::cpu_seconds]
        spice::run $name [probe_deck $band $icp $schedule $name]
        set wave [measure::read_wrdata [file join [spice::dir] $name.txt] {v(xcore.cka)} [dict get $schedule stop]]
        set rises [measure::times [measure::edges [dict get $wave time] [dict get $wave v(xcore.cka)] $vdd] rise]
        set periods [window_periods $rises [dict get $schedule windows] $probe_least]

        # Refuse fewer than 50 time steps a cycle
        foreach period $periods {
            if {$period / [dict get $schedule step] < $steps_per_cycle} {
                error [format "ring probe: %.1f time steps a cycle, fewer than %d" [expr {$period / [dict get $schedule step]}] $steps_per_cycle]
            }
        }

        # Stop inside the points, else centre the next probe on the estimate
        set found [lock_point $volts $periods $target]
        progress [format "ring probe %d: CKA at %s MHz for VCTRL %s V, so 1 GHz at %.4f V%s (%.1f CPU s)" $round \
            [join [lmap p $periods {format %.2f [expr {1e-6 / $p}]}] {, }] [join [lmap v $volts {format %.4f $v}] {, }] \
            [dict get $found volts] [expr {[dict get $found inside] ? "" : ", outside the points"}] \
            [expr {[spice::cpu_seconds] - $started}]]
        if {[dict get $found inside]} { return [dict create volts [dict get $found volts] fitted $fitted] }
        set centre [dict get $found volts]
    }
    error "ring probe: 1 GHz still outside the probed points after $probe_rounds probes"
}

# Run B and measure it: counts, the correction, the pin while OUT_EN is open, and the power
proc loop_tr::run_b {params band icp} {
    variable target
    variable ndiv
    variable run_b_offset
    variable run_b_timing
    set vdd [spice::vdd]
    set preset [ring_probe $params $band $icp]
    set vlock [dict get $preset volts]
    set kvco [model::kvco $params $band $vlock]
    progress [format "run B: pll_core on the nine cells, VCTRL and VINT preset to %.4f V (the ring fit's %.4f V), REF %.0f ps after FB's first edge" \
        $vlock [dict get $preset fitted] [expr {$run_b_offset * 1e12}]]
    lassign [run_b_control $run_b_offset 400e-9 run_b] control vectors
    set result [run_pausing run_b "[run_b_deck $band $icp $vlock $run_b_timing]$control" 2]
    set stop [spice::result [dict get $result log] stop_time]
    set wave [measure::read_wrdata [file join [spice::dir] run_b.txt] $vectors $stop]
    set t [dict get $wave time]
    foreach {name vector} {ref v(ref) fb v(fb) cka v(xcore.cka) pin v(clkout) gate v(out_en)} {
        set edges($name) [measure::edges $t [dict get $wave $vector] $vdd]
    }
    set tref [measure::times $edges(ref) rise]
    set tfb [measure::times $edges(fb) rise]
    if {[llength $tfb] < 11 || [llength $tref] < 11} {
        error "run B: [llength $tfb] FB and [llength $tref] REF edges, fewer than the 11 that ten cycles need"
    }
    set tfb [lrange $tfb 0 10]

    # Count CKA in each FB period
    set counts [cycle_counts $tfb [measure::times $edges(cka) rise]]
    set count_errors [llength [lmap n $counts {expr {$n == 2 * $ndiv ? [continue] : $n}}]]

    # Check the correction's sign on the phase error and on VINT
    # VINT holds VCTRL's mean. VCTRL itself carries the pump's pulses and its recovery from the ring's start,
    # which lifts it by 15 to 20 mV over these cycles whatever the pump does.
    set errors [measure::phase_errors $tref $tfb]
    set first [lindex $errors 0]
    set phase_change [expr {[lindex $errors end] - $first}]
    set cycle [list [lindex $tref 9] [lindex $tref 10]]
    foreach node {vint vctrl} {
        set start [fit::value_at $t [dict get $wave v($node)] [lindex $tfb 0]]
        set change($node) [expr {[measure::time_mean $t [dict get $wave v($node)] {*}$cycle] - $start}]
    }
    set sign [expr {$change(vint) * $first * $kvco > 0 && $phase_change * $first < 0 ? 1 : 0}]

    # Take the pin while OUT_EN is open, and the supply over the last five cycles
    set gate [measure::times $edges(gate) rise]
    if {[llength $gate] != 1 || [llength [measure::times $edges(gate) fall]]} { error "run B: OUT_EN did not open once: $edges(gate)" }
    set open [lindex $gate 0]
    set shut [lmap e $edges(pin) {expr {[lindex $e 0] < $open ? $e : [continue]}}]
    set pin [lmap e $edges(pin) {expr {[lindex $e 0] >= $open ? $e : [continue]}}]
    if {[llength $pin] < 4} { error "run B: [llength $pin] pin edges while OUT_EN is open" }
    set from [lindex $tref 5]
    if {$from < $open} { error "run B: OUT_EN opens at $open s, after the power window starts at $from s" }
    set power [expr {-[measure::time_mean $t [dict get $wave i(vvdd)] $from [lindex $tref 10]] * $vdd * 1e3}]
    if {!($power > 0)} { error "run B: the supply power is not positive: $power mW" }
    progress [format "run B: counts %s, phase error %.0f to %.0f ps, VINT %+.3f mV, VCTRL %+.2f mV, pin open from %.1f ns (%.1f CPU s)" \
        $counts [expr {$first * 1e12}] [expr {[lindex $errors end] * 1e12}] [expr {$change(vint) * 1e3}] \
        [expr {$change(vctrl) * 1e3}] [expr {$open * 1e9}] [dict get $result cpu_s]]
    return [dict create count_errors $count_errors sign $sign first $first phase_change $phase_change \
        preset_shift [expr {$vlock - [dict get $preset fitted]}] \
        vint_change $change(vint) vctrl_change $change(vctrl) min_pulse [measure::min_pulse_pct $pin [expr {1.0 / $target}]] \
        closed_edges [llength $shut] power $power]
}

# ---- the bench -------------------------------------------------------------------------------------

proc loop_tr::main {} {
    set started [spice::cpu_seconds]
    progress "loop_tr at corner [spice::corner]: fit, model run, run A, run B"
    set p [prepare]
    dict with p {}

    # Model and run A on the same start
    set case [case $band $icp]
    set model [model_run $params $vvp $case]
    set case [choose_step $case $model]
    set a [logic_run $params $vvp $case behavioural run_a \
        "run A (behavioural ring and dividers, transistor pfd, cp, lpf, wcmp and bias)"]
    set step [dict get $a step]
    set model [match_step $params $vvp [dict remove $case ref_step] $model [dict get $step init]]
    progress "run A: the settling run"
    spice::figure phase_error_ps [expr {[dict get $step worst] * 1e12}]
    spice::figure freq_error_ppm [frequency_error [dict get $a fb] [dict get $a stop]]
    spice::figure settle_us [expr {[dict get $step settle] * 1e6}]
    spice::figure init_error_ps [expr {[dict get $step init] * 1e12}]
    spice::figure lock_us_tr [expr {([dict get $a times locked] - $model::release) * 1e6}]
    spice::figure band $band %d
    spice::figure icp $icp %d
    progress "model run against run A: worst relative difference of the peak error and of the settling time to $loop_tr::settle_ps ps"
    spice::figure model_error_pct [agreement [dict get $model step] $step]

    # Run B
    set b [run_b $params $band $icp]
    progress "run B: ten reference cycles on the nine cells, started in lock"
    spice::figure preset_shift_mv [expr {[dict get $b preset_shift] * 1e3}]
    spice::figure count_errors [dict get $b count_errors] %d
    spice::figure correction_sign [dict get $b sign] %d
    spice::figure phase_change_ps [expr {[dict get $b phase_change] * 1e12}]
    spice::figure vint_change_mv [expr {[dict get $b vint_change] * 1e3}]
    spice::figure vctrl_change_mv [expr {[dict get $b vctrl_change] * 1e3}]
    spice::figure min_pulse_pct [dict get $b min_pulse]
    spice::figure closed_pin_edges [dict get $b closed_edges] %d
    spice::figure power_mw [dict get $b power]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

# ---- the whole transistor settling run (make loop-full) ----------------------------------------------

# Set up the whole run in build/loop_full on the nine cells, the ring extracted as signoff simulates it
proc loop_tr::full_setup {corner} {
    spice::standalone $corner [file join [spice::root] build loop_full $corner] \
        "The nine cells, the ring extracted, for the whole transistor loop" \
        [lmap cell {pfd cp lpf ring div2 divc wcmp bias outdrv} {
            expr {$cell eq "ring" ? "build/extracted/ring.spice" : "build/$cell.spice"}
        }] {build/model/ring.osdi}
}

proc loop_tr::full {} {
    set started [spice::cpu_seconds]
    progress "loop_tr, the whole transistor settling run at corner [spice::corner] in [spice::dir]"
    core_ports
    set p [prepare]
    dict with p {}
    set case [case $band $icp]
    set model [model_run $params $vvp $case]

    # Take any step: hours into the run, a small one is reported, not refused
    set run [logic_run $params $vvp [dict merge $case [list tstop $loop_tr::full_stop]] transistor run_full \
        "whole transistor run (pll_core on the nine cells)" 0.0]
    set step [dict get $run step]
    set stop [dict get $run stop]
    set wave [dict get $run wave]
    set t [dict get $wave time]
    set vdd [spice::vdd]

    # Take the pin while OUT_EN is open, and the supply over the held window
    set gate [measure::edges $t [dict get $wave v(out_en)] $vdd]
    if {[llength $gate] != 1 || [lindex $gate 0 1] ne "rise"} { error "whole run: OUT_EN did not open once: $gate" }
    set open [lindex $gate 0 0]
    set pin [measure::edges $t [dict get $wave v(clkout)] $vdd]
    set shut [lmap e $pin {expr {[lindex $e 0] < $open ? $e : [continue]}}]
    set pin [lmap e $pin {expr {[lindex $e 0] >= $open ? $e : [continue]}}]
    set power [expr {-[measure::time_mean $t [dict get $wave i(vvdd)] [expr {$stop - $loop_tr::hold_window}] $stop] * $vdd * 1e3}]

    # Print the figures
    progress "whole transistor run: the settling run"
    spice::figure phase_error_ps [expr {[dict get $step worst] * 1e12}]
    spice::figure freq_error_ppm [frequency_error [dict get $run fb] $stop]
    spice::figure settle_us [expr {[dict get $step settle] * 1e6}]
    spice::figure init_error_ps [expr {[dict get $step init] * 1e12}]
    spice::figure lock_us_tr [expr {([dict get $run times locked] - $model::release) * 1e6}]
    spice::figure band $band %d
    spice::figure icp $icp %d
    spice::figure min_pulse_pct [measure::min_pulse_pct $pin [expr {1.0 / $loop_tr::target}]]
    spice::figure closed_pin_edges [llength $shut] %d
    spice::figure power_mw $power

    # Give the model the whole run's step, then compare
    set model [match_step $params $vvp $case $model [dict get $step init]]
    progress "model run against the whole transistor run: worst relative difference of the peak error and of the settling time to $loop_tr::settle_ps ps"
    spice::figure model_error_pct [agreement [dict get $model step] $step]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {
        if {[lindex $::argv 0] eq "full"} {
            if {[llength $::argv] != 2} { error "usage: tclsh benches/loop_tr.tcl full CORNER" }
            loop_tr::full_setup [lindex $::argv 1]
            loop_tr::full
        } elseif {[llength $::argv]} {
            error "usage: tclsh benches/loop_tr.tcl \[full CORNER\]"
        } else {
            loop_tr::main
        }
    } message]
    if {$code} { puts stderr $message; exit 1 }
}
