# Writes the waveform cases of tests/run.tcl into this folder (run: tclsh tests/cases/gen.tcl).
# The files it writes are generated; tests/cases/README.md lists them. Each is an ngspice wrdata table
# (wr_singlescale, wr_vecnames): a header of vector names, then time and values.

set here [file dirname [info script]]

# A trapezoid clock: period per, high share duty, edges of tr, from t0 to tstop, sampled every dt.
proc clock {t per duty tr vdd {t0 0.0} {inv 0}} {
    set ph [expr {fmod($t - $t0 + 10.0 * $per, $per)}]
    set th [expr {$duty * $per}]
    if {$ph < $tr} { set v [expr {$vdd * $ph / $tr}] } elseif {$ph < $th} { set v $vdd } \
    elseif {$ph < $th + $tr} { set v [expr {$vdd * (1.0 - ($ph - $th) / $tr)}] } else { set v 0.0 }
    if {$inv} { set v [expr {$vdd - $v}] }
    return $v
}

proc write_table {name cols rows} {
    set f [open [file join $::here $name] w]
    puts $f [join [concat time $cols] "  "]
    foreach r $rows { puts $f [join [lmap x $r {format %.8e $x}] "  "] }
    close $f
}

set vdd 1.8
set dt 10e-12
set n 1001   ;# 0 to 10 ns

# clock_40.txt: 1 GHz, 40% duty, rising first. clock_40_inv.txt: the same with its edges swapped
# (each rise a fall): its duty is 60%. clock_40_late.txt: the same 40% clock started high, so its
# first edge is a fall.
set a {}; set b {}; set c {}
for {set i 0} {$i < $n} {incr i} {
    set t [expr {$i * $dt}]
    lappend a [list $t [clock $t 1e-9 0.4 20e-12 $vdd 0.1e-9]]
    lappend b [list $t [clock $t 1e-9 0.4 20e-12 $vdd 0.1e-9 1]]
    lappend c [list $t [clock $t 1e-9 0.4 20e-12 $vdd -0.2e-9]]
}
write_table clock_40.txt {v(ck)} $a
write_table clock_40_inv.txt {v(ck)} $b
write_table clock_40_late.txt {v(ck)} $c

# runt.txt: a 50% 1 GHz clock with one runt: between 5.0 and 5.5 ns the output is held low but for a
# high pulse 0.15 ns wide at mid-swing, from 5.2 ns (a gate that closed
# mid-phase). Narrowest pulse: 15% of the period.
set r {}
for {set i 0} {$i < $n} {incr i} {
    set t [expr {$i * $dt}]
    set v [clock $t 1e-9 0.5 20e-12 $vdd 0.0]
    if {$t >= 5.0e-9 && $t < 6.0e-9} {
        set v 0.0
        if {$t >= 5.2e-9 && $t < 5.37e-9} {
            set v [expr {$t < 5.22e-9 ? $vdd * ($t - 5.2e-9) / 20e-12 : ($t >= 5.35e-9 ? $vdd * (5.37e-9 - $t) / 20e-12 : $vdd)}]
        }
    }
    lappend r [list $t $v]
}
write_table runt.txt {v(clkout)} $r

# ref_fb.txt: REF and FB, 50 MHz, FB 150 ps late on every edge, 0 to 100 ns.
set p {}
set dt2 50e-12
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * $dt2}]
    lappend p [list $t [clock $t 20e-9 0.5 50e-12 $vdd 1e-9] [clock $t 20e-9 0.5 50e-12 $vdd 1.15e-9]]
}
write_table ref_fb.txt {v(ref) v(fb)} $p

# ngspice_ok.log and ngspice_ok.txt: a real ngspice run of a small RC driven by a clock, to 3 ns, with
# the closing marker that every bench deck prints. The truncated cases are cut from them:
#   ngspice_cut.log    the log cut before the run finished (no closing marker)
#   ngspice_cut.txt    the table cut in the middle of a row
#   ngspice_short.txt  the table's rows after 1.5 ns dropped (a run stopped early)
set deck [file join $here ngspice_case.sp]
set f [open $deck w]
puts $f "rc case for the measurement tests
V1 a 0 PULSE(0 1.8 0.1n 20p 20p 0.48n 1n)
R1 a b 1k
C1 b 0 0.05p
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3n
wrdata [file join $here ngspice_ok.txt] v(a) v(b)
echo PEWBAND_DONE
.endc
.end"
close $f
exec ngspice -b $deck >& [file join $here ngspice_ok.log]
file delete $deck
# the log names the deck's scratch path; keep only what ngspice printed after reading it
set f [open [file join $here ngspice_ok.log]]; set log [read $f]; close $f
set lines [split [string trimright $log \n] \n]
set i [lsearch -regexp $lines {PEWBAND_DONE}]
set f [open [file join $here ngspice_cut.log] w]; puts $f [join [lrange $lines 0 [expr {$i - 3}]] \n]; close $f
set f [open [file join $here ngspice_ok.txt]]; set tab [read $f]; close $f
set rows [split [string trimright $tab \n] \n]
set k [expr {[llength $rows] * 2 / 3}]
set cut [lrange $rows 0 $k]
lset cut end [string range [lindex $cut end] 0 20]
set f [open [file join $here ngspice_cut.txt] w]; puts $f [join $cut \n]; close $f
set short [list [lindex $rows 0]]
foreach r [lrange $rows 1 end] { if {[lindex $r 0] <= 1.5e-9} { lappend short $r } }
set f [open [file join $here ngspice_short.txt] w]; puts $f [join $short \n]; close $f
