# Bench dividers

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

namespace eval div {
    variable vdd [spice::vdd]
    variable spc 50              ;# time steps per cycle of a deck's fastest clock
    variable hmax 50e-12         ;# longest step: 667 ps steps once skipped gate delays and miscounted
    variable lo 0.2e9            ;# search range in Hz, lo below the slowest band to catch a leaky dynamic node
    variable hi 8e9
    variable grid 16             ;# search points between lo and hi, 487.5 MHz apart
    variable start {div2 3.2 divc 1.6}  ;# first search point over the ring's fastest frequency
    variable ring_release 4e-9   ;# RSTB rises once the ring runs
    variable ring_stop 48e-9     ;# start-up, the release and four FB cycles at R = 6 down to about 1.25 GHz
    variable ring_cycles 20
    variable ring_settle 1e-4    ;# greatest relative difference of the two half-window periods
    variable tap {0.5 1.0 1.5 3.0}   ;# NMOS and PMOS widths of the ring's two tap inverters, um
    variable fb_high 3           ;# CK2 cycles of each FB pulse
}

proc div::progress {text} { puts "dividers: $text"; flush stdout }

# Place one kit transistor with the kit's junction areas
proc div::fet {name type d g s b w} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set a [format %.4g [expr {$w * 0.29}]]
    set p [format %.4g [expr {2 * ($w + 0.29)}]]
    return "X$name $d $g $s $b $model l=0.15 w=$w nf=1 ad=$a as=$a pd=$p ps=$p\n"
}

# Place an inverter on supply `sup`
proc div::inv {name in out wn wp {sup vdd}} {
    return "[fet ${name}n n $out $in 0 0 $wn][fet ${name}p p $out $in $sup $sup $wp]"
}

# Round a deck number to six digits
# Two source breakpoints that differ only by rounding stopped ngspice.
proc div::n {x} { return [format %.6g $x] }

# Drive `node` with a full-swing sine of period T
# A sine stands for a ring node and has no breakpoints. Long pulse trains stopped ngspice with "timestep too
# small" on a pulse corner.
proc div::clock {name node T} {
    variable vdd
    set a [n [expr {0.5 * $vdd}]]
    return "V$name $node 0 sin($a $a [n [expr {1.0 / $T}]] 0 0 -90)\n"
}

# Square the sine like the ring's tap buffer, on the drive supply
proc div::tap {in out} {
    variable tap
    lassign $tap n1 p1 n2 p2
    return "[inv T1 $in ${out}_t $n1 $p1 vdrv][inv T2 ${out}_t $out $n2 $p2 vdrv]"
}

# Release RSTB at trel through 1 kOhm
proc div::reset {trel tr sup} {
    return "Vrst rstb_logic 0 pwl(0 0 [n $trel] 0 [n [expr {$trel + $tr}]] $sup)\nRrst rstb_logic rstb 1k\n"
}

# Start a deck: models, cells, trap and the supply, ramped from 0 V when `ramp` is given
proc div::head {title {ramp 0}} {
    variable vdd
    set supply [expr {$ramp > 0 ? "PWL(0 0 [n $ramp] $vdd)" : $vdd}]
    return "* dividers bench: $title\n[spice::preamble].options method=trap\nVdd vdd 0 $supply\n"
}

# Pick the time step for a fastest clock of period T
proc div::step {T} {
    variable spc
    variable hmax
    return [n [expr {min($T / $spc, $hmax)}]]
}

# End a run half a step after the last time it needs
# A run whose end fell on a whole number of maximum steps stopped there with "timestep too small".
proc div::stop {t T} {
    return [n [expr {$t + 0.5 * [step $T]}]]
}

proc div::control {tstep tstop body} {
    return ".control\nset num_threads=1\ntran $tstep $tstop 0 $tstep\n$body\necho PEWBAND_DONE\n.endc\n.end\n"
}

proc div::wrdata {file vecs} {
    return "set wr_singlescale\nset wr_vecnames\nwrdata $file [join [lmap v $vecs {string cat v( $v )}]]\n"
}

# Read the full-swing edges of each named node
proc div::edges {file nodes tstop} {
    variable vdd
    set vecs [lmap n $nodes {string cat v( $n )}]
    set w [measure::read_wrdata $file $vecs $tstop]
    set t [dict get $w time]
    set out {}
    foreach n $nodes v $vecs {
        dict set out $n [measure::edges $t [dict get $w $v] $vdd]
    }
    return $out
}

# Read the rising edges of each named node
proc div::rises {file nodes tstop} {
    set out {}
    dict for {n e} [edges $file $nodes $tstop] { dict set out $n [measure::times $e rise] }
    return $out
}

# Count a time span in input periods T
# A span more than T/4 off a whole number counts as 0. Lengths are used rather than counts of input edges,
# because at low frequency an output edge can lag its input edge by less than one time step.
proc div::whole {span T} {
    set q [expr {$span / $T}]
    set k [expr {round($q)}]
    return [expr {abs($q - $k) <= 0.25 ? $k : 0}]
}

# Measure each output cycle after `tskip` in input periods T
proc div::cycles {out T tskip} {
    set r [lmap x $out {expr {$x >= $tskip ? $x : [continue]}}]
    set res {}
    for {set i 0} {$i + 1 < [llength $r]} {incr i} {
        lappend res [whole [expr {[lindex $r [expr {$i + 1}]] - [lindex $r $i]}] $T]
    }
    return $res
}

# Measure FB's pulses and whole cycles from its edges, in seconds and in CK2 periods T
# Every rise followed by a fall gives a high time, and every pair of rises with a fall between gives a period.
proc div::fb_shape {edges T} {
    measure::check_edges $edges
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} { set edges [lrange $edges 1 end] }
    set periods {}
    set highs {}
    for {set i 0} {$i + 1 < [llength $edges]} {incr i 2} {
        set rise [lindex $edges $i 0]
        lappend highs [expr {[lindex $edges [expr {$i + 1}] 0] - $rise}]
        if {$i + 2 < [llength $edges]} { lappend periods [expr {[lindex $edges [expr {$i + 2}] 0] - $rise}] }
    }
    if {![llength $periods]} { error "FB has no whole cycle: [llength $edges] edges from its first rise" }
    return [dict create period_min [measure::worst $periods min] high_min [measure::worst $highs min] \
        periods [lmap x $periods {whole $x $T}] highs [lmap x $highs {whole $x $T}]]
}

# Count FB pulses that are not fb_high CK2 periods T long
proc div::high_errors {edges T what} {
    variable fb_high
    set highs [dict get [fb_shape $edges $T] highs]
    set wrong [llength [lsearch -all -exact -not $highs $fb_high]]
    if {$wrong} { puts "note: $what: FB high for $highs CK2 cycles (want $fb_high)" }
    return $wrong
}

# Check that the input clock runs at period T
proc div::clock_ok {rises T} {
    if {[llength $rises] < 10} { return 0 }
    set p [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    return [expr {abs($p / $T - 1.0) < 0.01}]
}

# Take the mean period of the last ring_cycles cycles, which must have settled
# The two halves hold whole pairs of cycles, because div2's load makes alternate cycles differ by a few ps.
proc div::settled_period {rises} {
    variable ring_cycles
    variable ring_settle
    set half [expr {$ring_cycles / 2}]
    if {$ring_cycles % 4 != 0} { error "ring_cycles must be a multiple of 4, not $ring_cycles" }
    if {[llength $rises] < $ring_cycles + 1} {
        error "ring: [llength $rises] rising edges, fewer than [expr {$ring_cycles + 1}]"
    }
    set r [lrange $rises end-$ring_cycles end]
    set first [expr {([lindex $r $half] - [lindex $r 0]) / $half}]
    set second [expr {([lindex $r end] - [lindex $r $half]) / $half}]
    set drift [expr {abs($second / $first - 1.0)}]
    if {$drift > $ring_settle} {
        error "ring not settled: the halves of its last $ring_cycles cycles differ by [format %.2g $drift]"
    }
    return [expr {([lindex $r end] - [lindex $r 0]) / $ring_cycles}]
}

# ---- the ring's fastest frequency, band 0 with VCTRL at 0 V, and FB there at R = 6 ------------------

proc div::ring_fast {} {
    variable vdd
    variable ring_release
    variable ring_stop
    set bands [lrepeat 19 0]

    # start the ring by its supply ramp
    set d [head "ring, band 0, VCTRL = 0" 1e-9]
    append d "Vctrl vctrl 0 0\n"
    append d "Xring vctrl $bands cka ckb ckc vdd 0 ring\n"

    # divide CKA with NSEL code 0 from a reset released once the ring runs
    append d [reset $ring_release 0.1e-9 $vdd]
    append d "Xd2 cka ck2 rstb vdd 0 div2\n"
    append d "Xdc ck2 0 0 0 rstb fb vdd 0 divc\n"

    # load each tap with outdrv's estimated input and FB with the PFD's
    foreach n {cka ckb ckc} { append d [inv L$n $n ${n}_od 1.0 2.0] }
    append d [inv Lfb fb fb_od 0.42 0.84]

    # run with 50 steps a cycle up to 4 GHz
    set tstep [step 0.25e-9]
    set tstop [stop $ring_stop 0.25e-9]
    set f [file join [spice::dir] ring_fast.dat]
    append d [control $tstep $tstop [wrdata $f {cka fb}]]
    progress "ring, band 0, VCTRL at 0 V, NSEL code 0, [expr {$ring_stop * 1e9}] ns"
    spice::run ring_fast $d

    # measure the last cycles once settled
    set e [edges $f {cka fb} $tstop]
    set per [settled_period [measure::times [dict get $e cka] rise]]
    if {$per / $tstep < 40} {
        error "ring at [format %.0f [expr {1e-6 / $per}]] MHz: fewer than 40 steps a cycle"
    }
    return [dict create freq [expr {1.0 / $per}] fb [dict get $e fb]]
}

# Measure FB at the ring's fastest point, CK2 period T, which must divide by 6 for three whole cycles
proc div::fb_fast {edges T} {
    set shape [fb_shape $edges $T]
    set q [dict get $shape periods]
    if {[llength $q] < 3 || [lsort -unique $q] ne 6} {
        error "FB at the ring's fastest point: cycles of $q CK2 periods, not three or more of 6"
    }
    return $shape
}

# ---- div2 at CK frequency f: CK2 = CK/2 over 20 cycles ----------------------------------------------

proc div::div2_ok {f k} {
    variable vdd
    set T [expr {1.0 / $f}]
    set tr [expr {0.15 * $T}]
    set trel [expr {3.8 * $T}]
    set tstop [stop [expr {$trel + 50 * $T}] $T]

    # drive CK through the tap replica, with outdrv's estimated input on it
    set d [head "div2 at [format %.4g $f] Hz"]
    append d "Vdrv vdrv 0 $vdd\n"
    append d [clock in in $T] [reset $trel $tr $vdd]
    append d [tap in ck] [inv Lod ck ck_od 1.0 2.0 vdrv]
    append d "Xd2 ck ck2 rstb vdd 0 div2\n"
    append d "Xdc ck2 vdd 0 0 rstb fb vdd 0 divc\n"

    set name div2_$k
    set file [file join [spice::dir] $name.dat]
    append d [control [step $T] $tstop [wrdata $file {ck ck2}]]
    spice::run $name $d

    # check every CK2 cycle after the first six CK periods
    set r [rises $file {ck ck2} $tstop]
    set q [cycles [dict get $r ck2] $T [expr {$trel + 6 * $T}]]
    return [expr {[clock_ok [dict get $r ck] $T] && [llength $q] >= 20 && [lsort -unique $q] eq "2"}]
}

# ---- divc at CK2 frequency f, NSEL code 0: FB = CK2/6 over 4 cycles --------------------------------

proc div::divc_deck {title f trel tstop nsel file} {
    variable vdd
    set T [expr {1.0 / $f}]
    set tr [expr {0.15 * $T}]

    # drive CK2 through two inverters the size of div2's output inverter
    set d [head $title]
    append d "Vdrv vdrv 0 $vdd\n"
    append d [clock in in $T] [reset $trel $tr $vdd]
    append d [inv D1 in ckn 1.0 2.0 vdrv] [inv D2 ckn ck2 1.0 2.0 vdrv]

    # set each NSEL bit through 1 kOhm, from a level or from a list of {time code} steps
    foreach bit {2 1 0} {
        if {[llength $nsel] == 1} {
            append d "Vn$bit nsel${bit}_logic 0 [expr {(($nsel >> $bit) & 1) * $vdd}]\n"
        } else {
            set pts {}
            set prev {}
            foreach {t c} $nsel {
                set v [expr {(($c >> $bit) & 1) * $vdd}]
                if {$prev ne ""} { lappend pts [n [expr {$t - 20e-12}]] $prev }
                lappend pts [n $t] $v
                set prev $v
            }
            append d "Vn$bit nsel${bit}_logic 0 pwl([join $pts])\n"
        }
        append d "Rn$bit nsel${bit}_logic nsel$bit 1k\n"
    }

    # load FB with the PFD's estimated input
    append d "Xdc ck2 nsel2 nsel1 nsel0 rstb fb vdd 0 divc\n"
    append d [inv Lfb fb fb_od 0.42 0.84 vdrv]
    append d [control [step $T] $tstop [wrdata $file {ck2 fb}]]
    return $d
}

proc div::divc_ok {f k} {
    set T [expr {1.0 / $f}]
    set trel [expr {4.5 * $T}]
    set tstop [stop [expr {$trel + 64 * $T}] $T]
    set name divc_$k
    set file [file join [spice::dir] $name.dat]

    # count at NSEL code 0, which loads S4 where S9 would step on to S0
    # A terminal flag too slow to load then gives a cycle of 10. At code 4 the load is S0 itself, and the
    # count stays right without it.
    spice::run $name [divc_deck "divc at [format %.4g $f] Hz, NSEL = 0" $f $trel $tstop 0 $file]
    set r [rises $file {ck2 fb} $tstop]
    set fb [dict get $r fb]
    if {![llength $fb]} { return 0 }

    # skip the first FB cycle, whose start depends on the release
    set q [cycles $fb $T [expr {[lindex $fb 0] + 0.5 * $T}]]
    return [expr {[clock_ok [dict get $r ck2] $T] && [llength $q] >= 4 && [lsort -unique $q] eq "6"}]
}

# ---- toggle search ------------------------------------------------------------------------------------

# Find the highest grid point that passes, walking from the point nearest `guess`
# The walk stops at the first pass below a failing start or the first failure above a passing start. Unless
# pass and fail alternate along the grid, it returns what a bisection of the same grid returns, in two runs
# when the guess is good. lo must pass, and hi is run only when every point below it passes.
proc div::fmax {what guess} {
    variable lo
    variable hi
    variable grid
    set df [expr {($hi - $lo) / $grid}]

    # check the low end
    set pass [${what}_ok $lo lo]
    progress "$what at [format %.1f [expr {$lo / 1e6}]] MHz: [lindex {fails passes} $pass]"
    if {!$pass} { error "$what does not divide right even at [expr {$lo / 1e9}] GHz" }

    # walk the grid from the guess
    set k [expr {max(1, min($grid - 1, round(($guess - $lo) / $df)))}]
    set start $k
    set best 0
    while {$k > 0 && $k < $grid} {
        set f [expr {$lo + $k * $df}]
        set pass [${what}_ok $f $k]
        progress "$what at [format %.1f [expr {$f / 1e6}]] MHz: [lindex {fails passes} $pass]"
        if {$pass} {
            set best $k
            if {$k < $start} { break }
            incr k
        } else {
            if {$k > $start} { break }
            incr k -1
        }
    }

    # check the top end when every point below it passed
    if {$k == $grid} {
        if {[${what}_ok $hi hi]} {
            puts "note: $what still divides at the top of the search, [expr {$hi / 1e9}] GHz: its fmax is a lower bound"
            return $hi
        }
        progress "$what at [format %.1f [expr {$hi / 1e6}]] MHz: fails"
    }
    return [expr {$lo + $best * $df}]
}

# ---- every NSEL code from reset at a moderate rate ---------------------------------------------------

proc div::ratio_errors {f} {
    variable fb_high
    set T [expr {1.0 / $f}]
    set errors 0
    set highs 0
    foreach code {0 1 2 3 4} {
        set R [expr {6 + $code}]
        set trel [expr {2.5 * $T}]
        set tstop [stop [expr {$trel + (4 * $R + 2) * $T}] $T]
        set name ratio_$code
        set file [file join [spice::dir] $name.dat]
        progress "divc from reset, NSEL code $code"
        spice::run $name [divc_deck "divc ratio, NSEL = $code" $f $trel $tstop $code $file]
        set e [edges $file {ck2 fb} $tstop]
        set fb [measure::times [dict get $e fb] rise]
        set ck2 [measure::times [dict get $e ck2] rise]
        if {[llength $fb] < 4 || ![clock_ok $ck2 $T]} { incr errors; continue }
        incr highs [high_errors [dict get $e fb] $T "NSEL code $code"]

        # expect the first FB rise with CK2 rise R - 2 after the release, then three cycles of R
        set c1 [lindex [lmap x $ck2 {expr {$x > $trel ? $x : [continue]}}] 0]
        set first [expr {1 + [lindex [cycles [list $c1 [lindex $fb 0]] $T 0] 0]}]
        set q [cycles $fb $T 0]
        set want [expr {$R - $fb_high + 1}]
        if {$first != $want || [llength $q] < 3 || [lsort -unique $q] ne $R} {
            puts "note: NSEL code $code: FB first rose with CK2 rise $first (want $want), then $q CK2 cycles (want $R)"
            incr errors
        }
    }
    return [list $errors $highs]
}

# ---- NSEL stepped mid-count --------------------------------------------------------------------------

proc div::switch_errors {f} {
    variable fb_high
    set T [expr {1.0 / $f}]
    set trel [expr {2.5 * $T}]

    # step the code inside counts, at times in periods after the release
    set steps {0 4 23.3 0 41.6 3 58.2 1 77.9 4 99.4 2 118.7 0 131.1 4}
    set sched {}
    foreach {t c} $steps { lappend sched [expr {$t == 0 ? 0 : $trel + $t * $T}] $c }
    set tstop [stop [expr {$trel + 160 * $T}] $T]
    set file [file join [spice::dir] switch.dat]
    progress "divc with NSEL stepped mid-count"
    spice::run switch [divc_deck "divc, NSEL stepped mid-count" $f $trel $tstop $sched $file]
    set e [edges $file {ck2 fb} $tstop]
    set fb [measure::times [dict get $e fb] rise]
    set ck2 [measure::times [dict get $e ck2] rise]
    if {[llength $fb] < 10} { error "switch run: only [llength $fb] FB edges" }
    set errors 0
    if {![clock_ok $ck2 $T]} { error "switch run: CK2 does not run at [expr {1e-6 / $T}] MHz" }

    # check each FB cycle against the code at its loading edge, the last CK2 rise of its pulse
    # Either code is accepted when a step lies within half a cycle of that edge.
    set lens [cycles $fb $T 0]
    for {set i 0} {$i + 1 < [llength $fb]} {incr i} {
        set a [lindex $fb $i]
        set n [lindex $lens $i]
        set tl [lindex [lmap x $ck2 {expr {$x > $a ? $x : [continue]}}] [expr {$fb_high - 1}]]
        set ok {}
        foreach probe [list [expr {$tl - 0.5 * $T}] [expr {$tl + 0.5 * $T}]] {
            set c {}
            foreach {t cc} $sched { if {$t <= $probe} { set c $cc } }
            lappend ok [expr {6 + $c}]
        }
        if {$n ni $ok} {
            puts "note: FB cycle at [format %.2f [expr {$a * 1e9}]] ns is $n CK2 cycles, want [lsort -unique $ok]"
            incr errors
        }
    }
    return [list $errors [high_errors [dict get $e fb] $T "NSEL stepped"]]
}

# ---- power of both dividers at CK = 1 GHz, NSEL = 4 -----------------------------------------------

proc div::power {} {
    variable vdd
    set f 1e9
    set T [expr {1.0 / $f}]
    set tr [expr {0.15 * $T}]
    set trel [expr {3.8 * $T}]
    set t0 [expr {$trel + 20 * $T}]
    set t1 [expr {$t0 + 40 * $T}]

    # keep the drive and the FB load on their own supply
    set d [head "power of div2 + divc at CK = 1 GHz"]
    append d "Vdrv vdrv 0 $vdd\n"
    append d [clock in in $T] [reset $trel $tr $vdd]
    append d [tap in ck]
    append d "Xd2 ck ck2 rstb vdd 0 div2\n"
    append d "Xdc ck2 vdrv 0 0 rstb fb vdd 0 divc\n"
    append d [inv Lfb fb fb_od 0.42 0.84 vdrv]

    # average over two FB cycles after 20 ns
    set body "meas tran iavg avg i(Vdd) from=[n $t0] to=[n $t1]\nlet pmw = -iavg * $vdd * 1e3\necho \"RESULT power_mw \$&pmw\"\n"
    progress "power at CK = 1 GHz"
    set log [spice::run power $d[control [step $T] [stop $t1 $T] $body]]
    return [spice::result $log power_mw]
}

proc div::main {} {
    variable start
    set fast [ring_fast]
    set ring [dict get $fast freq]
    set fb [fb_fast [dict get $fast fb] [expr {2.0 / $ring}]]
    set he [high_errors [dict get $fast fb] [expr {2.0 / $ring}] "ring's fastest point"]
    set f2 [fmax div2 [expr {[dict get $start div2] * $ring}]]
    set fc [fmax divc [expr {[dict get $start divc] * $ring}]]
    set m2 [expr {$f2 / $ring}]
    set mc [expr {$fc / ($ring / 2.0)}]
    lassign [ratio_errors 500e6] re rh
    lassign [switch_errors 500e6] se sh
    set p [power]
    spice::figure ring_fast_mhz [expr {$ring / 1e6}] %.1f
    spice::figure div2_fmax_mhz [expr {$f2 / 1e6}] %.0f
    spice::figure divc_fmax_mhz [expr {$fc / 1e6}] %.0f
    spice::figure div2_margin $m2 %.3f
    spice::figure divc_margin $mc %.3f
    spice::figure margin_min [measure::worst [list $m2 $mc] min] %.3f
    spice::figure ratio_errors $re %d
    spice::figure switch_errors $se %d
    spice::figure fb_period_min_ns [expr {[dict get $fb period_min] * 1e9}] %.3f
    spice::figure fb_high_min_ns [expr {[dict get $fb high_min] * 1e9}] %.3f
    spice::figure fb_high_errors [expr {$he + $rh + $sh}] %d
    spice::figure power_mw_1g $p %.3f
    spice::figure cpu_min [expr {[spice::cpu_seconds] / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {div::main} message]} { puts stderr $message; exit 1 }
}
