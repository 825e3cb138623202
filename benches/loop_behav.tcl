# loop_behav: the behavioural loop. The steps and figures of benches/loop_tr.tcl (ring sweep, ICP from the
# measured Kvco, pre-run, the loop at N = 20 from presets with a 1.5 ns reference step, held >= 1 us), run on
# the behavioural stand-ins of benches/behav/ in place of the cells: ideal PFD and pump, the plan's filter,
# a continuous phase-integrator ring (Kvco -400 MHz/V at 1 GHz, band 4 at VM), XSPICE dividers, ideal
# comparators, ideal ladder taps (the 10 uA IREF diode is the kit's nfet) and an ideal gated buffer for outdrv.
# On the stand-ins the sweep finds band 4 at VM and ICP code 11.
#
# The step that builds the run's netlist is the only difference from loop_tr: every cell is the stand-in,
# except those named on the command line, which are taken from their transistor netlists build/NAME.spice
# (the step used while the cells are being built, one at a time):
#   tclsh benches/loop_behav.tcl              all nine stand-ins
#   tclsh benches/loop_behav.tcl pfd cp       pfd and cp as transistors, the rest stand-ins
# It is not a signoff bench. With SIGNOFF_HEADER unset it runs at tt (1.8 V, 27 C) with the kit's tt model
# sections in a header of its own, in build/loop_behav/ (or $SIGNOFF_DIR); for ss or ff give SIGNOFF_HEADER,
# SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER of that corner. Needs build/kit/clkbuf_4.spice (make kit).

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc behav_header {path} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set c [file join $pdk sky130A libs.tech combined]
    set f [open $path w]
    puts $f "* tt, written by benches/loop_behav.tcl: the kit's typical model sections"
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        puts $f ".param $p"
    }
    foreach inc {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {
        set p [file join $c $inc]
        if {![file readable $p]} { error "kit model file missing: $p" }
        puts $f ".include $p"
    }
    puts $f ".temp 27\n.param vdd=1.8"
    close $f
}

# The run's netlist: each cell's stand-in, or its transistor netlist where named.
proc behav_netlist {path transistor} {
    global here root
    set cells {pfd cp lpf ring div2 divc wcmp bias outdrv}
    foreach c $transistor {
        if {$c ni $cells} { error "no cell $c (cells: $cells)" }
    }
    set out "* loop_behav: stand-ins from benches/behav/, transistor cells: [expr {[llength $transistor] ? $transistor : {none}}]\n"
    foreach c $cells {
        set p [expr {$c in $transistor ? [file join $root build $c.spice] : [file join $here behav $c.spice]}]
        if {![file readable $p]} { error "missing $p (make build/$c.spice)" }
        set f [open $p r]; set text [read $f]; close $f
        # a netlist's own .end would end the deck that includes it
        regsub -all -line {^\s*\.end\s*$} $text {} text
        append out $text\n
    }
    set f [open $path w]; puts $f $out; close $f
}

proc behav_main {} {
    global root here
    if {![info exists ::env(SIGNOFF_DIR)]} { set ::env(SIGNOFF_DIR) [file join $root build loop_behav] }
    file mkdir $::env(SIGNOFF_DIR)
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        set ::env(SIGNOFF_HEADER) [file join $::env(SIGNOFF_DIR) header.spice]
        behav_header $::env(SIGNOFF_HEADER)
        array set ::env {SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27}
    }
    foreach v {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($v)]} { error "$v is not set (it goes with SIGNOFF_HEADER)" }
    }
    # ngspice's settings as signoff gives them: one thread, the kit's models read in HSPICE mode
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set f [open [file join $::env(SIGNOFF_DIR) .spiceinit] w]
        puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $f
        set ::env(SPICE_USERINIT_DIR) $::env(SIGNOFF_DIR)
    }
    set ::env(SIGNOFF_NETLIST) [file join $::env(SIGNOFF_DIR) cells.spice]
    behav_netlist $::env(SIGNOFF_NETLIST) $::argv
    source [file join $here loop_tr.tcl]
    loop_tr::main
}

if {[catch {behav_main} e]} { puts stderr $e; exit 1 }
