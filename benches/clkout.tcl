# Bench clkout: pin duty near 1 GHz

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

namespace eval clkout {
    variable codes 20              ;# BAND18..BAND0, thermometer
    variable target 1000.0         ;# MHz
    variable guard 0.002           ;# search's widening of each band's range
    variable drive 1e3             ;# source resistance of the band code, VCTRL, OUT_EN and RSTB
    variable edge 100e-12          ;# band code and logic edges at the sources
    variable vctrl_edge 2e-9
    variable ramp 1e-9             ;# supply ramp from 0 V that starts every run
    variable release 2e-9          ;# RSTB rises once the supply is up
    variable band_start 5e-9       ;# band code applied once the ring runs in band 0
    variable search_settle 1e-9
    variable search_window 3e-9
    variable reach_margin 0.01     ;# a sample's search goes on to the next code while one period is this close
    variable main_loads {cka 15f ckb 5f ckc 5f}
    variable search_loads {cka 25f ckb 5f ckc 5f}
    variable window 20e-9          ;# two of them, of whole cycles, end every point
    variable min_hold 80e-9        ;# first settling check after a change
    variable check_step 10e-9
    variable max_hold 800e-9
    variable min_cycles 10
    variable drift_max 0.05        ;# duty, percentage points between the two windows
    variable sense_drift_max 0.4e-3 ;# VS, volts between the two windows
    # The same, judged inside the run on the pin's mean voltage. At 0.04 a stop of sample 5 at tt ended with
    # its duty still moving 0.055 points between the windows that the final check reads.
    variable run_drift_max 0.03
    variable run_sense_drift_max 0.3e-3
}

proc clkout::progress {text} { puts "clkout: $text"; flush stdout }

# Format a number for a deck
proc clkout::n {x} { return [format %.6g $x] }

# ---- measurements ------------------------------------------------------------------------------------

# Take a frequency (MHz) from rising edges in t0..t1, or an upper bound when fewer than two lie there
# A window of length W with fewer than two rising edges can't hold a period shorter than W / 2. Returns
# {exact f} or {below f}.
proc clkout::window_frequency {rises t0 t1} {
    if {![measure::finite $t0] || ![measure::finite $t1] || !($t1 > $t0)} {
        error "window_frequency: the window $t0 to $t1 is empty or not finite"
    }
    set previous -inf
    set inside {}
    foreach x $rises {
        if {![measure::finite $x]} { error "window_frequency: edge time is not a finite number: $x" }
        if {$x < $previous} { error "window_frequency: edges out of time order at $x s" }
        set previous $x
        if {$x >= $t0 && $x <= $t1} { lappend inside $x }
    }
    if {[llength $inside] < 2} { return [list below [expr {2e-6 / ($t1 - $t0)}]] }
    return [list exact [expr {1e-6 * ([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]]
}

# Pick the band codes whose range at VL..VH holds the target, each range widened by guard
# freqs is a dict code -> {vl {kind f} vh {kind f}}. A code that runs within 0.5% of the code below it at
# both ends adds no capacitor, and is left out.
proc clkout::holding_bands {freqs target guard} {
    set out {}
    set previous {}
    foreach code [lsort -integer [dict keys $freqs]] {
        lassign [dict get $freqs $code vl] kind_vl f_vl
        lassign [dict get $freqs $code vh] kind_vh f_vh
        foreach f [list $f_vl $f_vh] {
            if {![measure::finite $f] || $f <= 0} { error "holding_bands: code $code has frequency $f" }
        }
        if {$kind_vl ni {exact below} || $kind_vh ni {exact below}} {
            error "holding_bands: code $code has a frequency of kind $kind_vl, $kind_vh"
        }
        if {$kind_vl eq "exact" && $kind_vh eq "exact" && $f_vh > $f_vl} {
            error "holding_bands: code $code runs faster at VH ([format %.1f $f_vh] MHz) than at VL"
        }
        if {[llength $previous]} {
            lassign $previous p_vl p_vh
            if {abs($f_vl - $p_vl) < 0.005 * $p_vl && abs($f_vh - $p_vh) < 0.005 * $p_vh} continue
        }
        set previous [list $f_vl $f_vh]
        set reaches [expr {$kind_vl eq "exact" && $f_vl * (1.0 + $guard) >= $target}]
        if {$reaches && $f_vh * (1.0 - $guard) <= $target} { lappend out $code }
    }
    if {![llength $out]} { error "no band holds [format %.0f $target] MHz between VL and VH" }
    return $out
}

# Measure one point in two windows of whole cycles before t_now: from the first rising edge after
# t_now - 2 window to the first after t_now - window, and from there to the last rising edge. Returns a dict:
# duty (%, last window), drift (last minus the one before), sense_drift (VS's mean, last minus the one
# before, V), f_mhz and cycles (last window).
proc clkout::point {edges t vs t_now window min_cycles} {
    measure::check_edges $edges
    set rises [measure::times $edges rise]
    set bounds {}
    foreach from [list [expr {$t_now - 2 * $window}] [expr {$t_now - $window}]] {
        set k [lsearch -sorted -real -bisect $rises $from]
        if {$k < 0 || [lindex $rises $k] < $from} { incr k }
        if {$k >= [llength $rises]} { error [format "point: no rising edge after %.1f ns" [expr {$from * 1e9}]] }
        lappend bounds [lindex $rises $k]
    }
    set k [lsearch -sorted -real -bisect $rises $t_now]
    if {$k < 0} { error [format "point: no rising edge before %.1f ns" [expr {$t_now * 1e9}]] }
    lappend bounds [lindex $rises $k]
    set duties {}
    set senses {}
    foreach t0 [lrange $bounds 0 1] t1 [lrange $bounds 1 2] {
        set inside [lmap e $edges {expr {[lindex $e 0] >= $t0 && [lindex $e 0] <= $t1 ? $e : [continue]}}]
        set cycles [llength [measure::times $inside rise]]
        incr cycles -1
        if {$cycles < $min_cycles} {
            error [format "point: %d whole cycles from %.1f to %.1f ns, need %d" $cycles \
                [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] $min_cycles]
        }
        lappend duties [measure::mean [measure::duty $inside]]
        lappend senses [measure::time_mean $t $vs $t0 $t1]
    }
    return [dict create duty [lindex $duties 1] drift [expr {[lindex $duties 1] - [lindex $duties 0]}] \
        sense_drift [expr {[lindex $senses 1] - [lindex $senses 0]}] \
        f_mhz [expr {1e-6 * $cycles / ([lindex $bounds 2] - [lindex $bounds 1])}] cycles $cycles]
}

# Read a point at which the pin has stopped: no edge in the two windows before t_now
# A pin held below or above VDD/2 has a duty of 0 or 100%. Returns the same dict as point, with VS's drift
# between the two fixed windows, or an empty dict while the pin has edges there. A pin with no edge that still
# crosses VDD/2 swings too little to be read, and is refused.
proc clkout::stopped {edges t pin vs t_now window vdd} {
    measure::check_edges $edges
    set t0 [expr {$t_now - 2 * $window}]
    set t_mid [expr {$t_now - $window}]
    foreach e $edges {
        if {[lindex $e 0] >= $t0 && [lindex $e 0] <= $t_now} { return {} }
    }
    set inside {}
    foreach x $t y $pin {
        if {$x >= $t0 && $x <= $t_now} {
            if {![measure::finite $y]} { error "stopped: a pin sample is not a finite number: $y" }
            lappend inside $y
        }
    }
    if {![llength $inside]} { error [format "stopped: no sample from %.1f to %.1f ns" [expr {$t0 * 1e9}] [expr {$t_now * 1e9}]] }
    set low [tcl::mathfunc::min {*}$inside]
    set high [tcl::mathfunc::max {*}$inside]
    if {$high < $vdd / 2.0} {
        set duty 0.0
    } elseif {$low > $vdd / 2.0} {
        set duty 100.0
    } else {
        error [format "stopped: the pin has no edge from %.1f to %.1f ns but runs from %.3f to %.3f V" \
            [expr {$t0 * 1e9}] [expr {$t_now * 1e9}] $low $high]
    }
    return [dict create duty $duty drift 0.0 \
        sense_drift [expr {[measure::time_mean $t $vs $t_mid $t_now] - [measure::time_mean $t $vs $t0 $t_mid]}] \
        f_mhz 0.0 cycles 0 stopped 1]
}

# Tell whether a measured point has settled: an empty string, or the reason it has not
proc clkout::unsettled {measured drift_max sense_drift_max} {
    set reasons {}
    set drift [dict get $measured drift]
    if {![measure::finite $drift]} {
        lappend reasons "duty drift is not a finite number: $drift"
    } elseif {abs($drift) > $drift_max} {
        lappend reasons [format "duty moved %.3f %% between the last two windows (at most %.3f)" $drift $drift_max]
    }
    set drift [dict get $measured sense_drift]
    if {![measure::finite $drift]} {
        lappend reasons "VS drift is not a finite number: $drift"
    } elseif {abs($drift) > $sense_drift_max} {
        lappend reasons [format "VS moved %.2f mV between the last two windows (at most %.2f)" [expr {1e3 * $drift}] \
            [expr {1e3 * $sense_drift_max}]]
    }
    return [join $reasons {, }]
}

# Pick the duty farthest from 50%, keeping which side it lies on
proc clkout::farthest {duties} {
    if {![llength $duties]} { error "farthest: empty set" }
    foreach d $duties {
        if {![measure::finite $d]} { error "farthest: not a finite number: $d" }
    }
    return [expr {50.0 + [measure::worst_abs [lmap d $duties {expr {$d - 50.0}}]]}]
}

# ---- running -----------------------------------------------------------------------------------------

# Take the pauses out of ngspice's stderr: each met stop condition and the two lines it always brings
# Returns {count rest}. A condition not followed by exactly those lines is an error, so that nothing else
# can hide behind a pause. The first pause's doAnalyses line repeats the last error message of the run, which
# is the operating point's first failed attempt when gmin or source stepping then found the point (seen in
# mismatch samples at tt). That line is taken as the pause's own only after a note that the stepping completed.
# The main deck's three edge searches fail on a pin that has stopped, and start from values that fail its test,
# and a sample search's two fail on a code too slow for one period in its window, which then ends the climb,
# so their own message is dropped too.
proc clkout::pauses {text} {
    set lines [split $text \n]
    set kept {}
    set count 0
    set stepped 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^Error: measure\s+edge_[abc]\s+when\(WHEN\) : out of interval$} [string trim $line]]} continue
        if {![regexp {^\s*\d+\s*:\s*condition met: stop\s+when\s} $line]} {
            if {$count == 0 && [regexp {^Note: .*stepping completed} [string trim $line]]} { set stepped 1 }
            lappend kept $line
            continue
        }
        incr count
        set pause_line [expr {$count == 1 && $stepped ? {^doAnalyses: } : {^doAnalyses: pause requested$}}]
        foreach pattern [list $pause_line {^(tran )?simulation interrupted$}] {
            incr i
            while {$i < [llength $lines] && [string trim [lindex $lines $i]] eq ""} { incr i }
            if {$i >= [llength $lines] || ![regexp $pattern [string trim [lindex $lines $i]]]} {
                error "pause $count is followed by \"[string trim [lindex $lines $i]]\", not by the lines of a pause"
            }
        }
    }
    return [list $count [join $kept \n]]
}

# Run a deck that pauses itself to check settling, and check every line but the pauses' own
proc clkout::run_pausing {name deck} {
    set d [spice::dir]
    set sp [file join $d $name.sp]
    set lg [file join $d $name.log]
    set notes [file join $d $name.err]
    set f [open $sp w]; puts $f $deck; close $f
    set rc [catch {exec ngspice -b $sp > $lg 2> $notes} message]
    set f [open $lg r]; set log [read $f]; close $f
    set f [open $notes r]; set err [read $f]; close $f
    if {[catch {pauses $err} result]} { error "ngspice failed on $name.sp: $result ($notes)" }
    lassign $result count rest
    if {[catch {spice::check_messages $rest $notes} reason]} { error "ngspice failed on $name.sp: $reason" }
    if {[catch {spice::check_log $log $lg} reason]} { error "ngspice failed on $name.sp: $reason" }
    if {$rc} { error "ngspice failed on $name.sp: $message (log: $lg)" }
    set reported [spice::result $log pauses]
    if {$count != $reported} { error "$name: $count pauses in $notes, the deck counted $reported" }
    return $log
}

# ---- decks -------------------------------------------------------------------------------------------

# Drive a net through the source resistance from a PWL source
proc clkout::driven {name net points} {
    variable drive
    return "V$name ${net}_source 0 PWL([join $points])\nR$name ${net}_source $net $drive\n"
}

# Give the PWL points of a level that steps at given times {{t level} ...}, each step taking `rise`
# A level that starts high rises with the supply ramp.
proc clkout::steps {level0 changes rise} {
    variable ramp
    set points [list 0 0 $ramp $level0]
    set level $level0
    foreach change $changes {
        lassign $change t next
        if {$next == $level} continue
        lappend points [n $t] $level [n [expr {$t + $rise}]] $next
        set level $next
    }
    return $points
}

# Write the supply, the ring and its tap loads
proc clkout::ring_lines {loads} {
    variable codes; variable ramp
    set pins {}
    for {set k [expr {$codes - 2}]} {$k >= 0} {incr k -1} { lappend pins band$k }
    set s "VDD vdd 0 PWL(0 0 $ramp [spice::vdd])\nXR vctrl [join $pins] cka ckb ckc vdd 0 ring\n"
    foreach {net c} $loads { append s "C$net $net 0 $c\n" }
    return $s
}

# Read VL and VH from the bias ladder at this corner
proc clkout::thresholds {} {
    set deck "* clkout bench: the bias ladder's thresholds\n[spice::preamble]"
    append deck "VDD vdd 0 [spice::vdd]\nVPD pd 0 0\nXB pd iref vl vm vh vta vtb vdd 0 bias\n"
    append deck ".control\nset num_threads=1\nop\necho \"RESULT vl \$&v(vl)\"\necho \"RESULT vh \$&v(vh)\"\n"
    append deck "echo PEWBAND_DONE\n.endc\n.end\n"
    set log [spice::run clkout_bias $deck]
    set vl [spice::result $log vl]
    set vh [spice::result $log vh]
    if {!($vl > 0 && $vh > $vl && $vh < [spice::vdd])} { error "ladder thresholds out of order: VL $vl VH $vh" }
    return [list $vl $vh]
}

# Run the ring alone through every code at VL, then back through every code at VH
# Returns a dict code -> {vl {kind f} vh {kind f}}.
proc clkout::search {vl vh} {
    variable codes; variable band_start; variable search_settle; variable search_window; variable search_loads
    variable vctrl_edge; variable target; variable edge
    set vdd [spice::vdd]
    set dwell [expr {$search_settle + $search_window}]
    set schedule {}
    set windows {}
    set t $band_start
    for {set code 0} {$code < $codes} {incr code} {
        lappend schedule [list $t $code]
        lappend windows [list $code vl [expr {$t + $search_settle}] [expr {$t + $dwell}]]
        set t [expr {$t + $dwell}]
    }
    set vpoints [list 0 $vl [n $t] $vl [n [expr {$t + $vctrl_edge}]] $vh]
    set t [expr {$t + $vctrl_edge}]
    for {set code [expr {$codes - 1}]} {$code >= 0} {incr code -1} {
        lappend schedule [list $t $code]
        lappend windows [list $code vh [expr {$t + $search_settle}] [expr {$t + $dwell}]]
        set t [expr {$t + $dwell}]
    }
    set tstop $t

    set deck "* clkout bench: band search, the ring alone\n[spice::preamble]"
    append deck [ring_lines $search_loads] [driven CT vctrl $vpoints]
    for {set k [expr {$codes - 2}]} {$k >= 0} {incr k -1} {
        set changes [lmap entry $schedule {list [lindex $entry 0] [expr {$k < [lindex $entry 1] ? $vdd : 0}]}]
        append deck [driven B$k band$k [steps 0 $changes $edge]]
    }

    # take 50 steps a cycle at the target, where the choice is made
    set step [expr {1e-6 / $target / 50.0}]
    set fn [file join [spice::dir] search.dat]
    append deck ".options method=trap klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran [n $step] [n $tstop] 0 [n $step]\nwrdata $fn v(cka)\necho PEWBAND_DONE\n.endc\n.end\n"
    progress "search: $codes codes at VL [format %.4f $vl] V and at VH [format %.4f $vh] V, the ring alone, [format %.0f [expr {$tstop * 1e9}]] ns"
    spice::run clkout_search $deck
    set w [measure::read_wrdata $fn {v(cka)} $tstop]
    set rises [measure::times [measure::edges [dict get $w time] [dict get $w v(cka)] $vdd] rise]
    set freqs [dict create]
    foreach window $windows {
        lassign $window code end t0 t1
        dict set freqs $code $end [window_frequency $rises $t0 $t1]
    }
    return $freqs
}

# Search a mismatch sample's ring at VL from code 0 up until a code falls short, then back to code 0 at VH
# Each code adds a capacitor, so every code above one that falls short at VL falls short as well, and
# holding_bands picks from the codes measured what it would pick from all 20. The run decides from a single
# period with a margin of reach_margin, and the last code's own measurement is checked to fall short.
# Returns a dict code -> {vl {kind f} vh {kind f}}.
proc clkout::sample_search {vl vh} {
    variable codes; variable band_start; variable search_settle; variable search_window; variable search_loads
    variable vctrl_edge; variable target; variable edge; variable drive; variable guard; variable reach_margin
    set vdd [spice::vdd]
    set dwell [expr {$search_settle + $search_window}]
    set tstop [expr {$band_start + 2 * $codes * $dwell + $vctrl_edge + $dwell}]
    set step [expr {1e-6 / $target / 50.0}]
    set fn [file join [spice::dir] search.dat]

    set d "* clkout bench: band search of a mismatch sample, the ring alone\n[spice::preamble]"
    append d [ring_lines $search_loads]

    # band code and VCTRL, each from level a to level b from time t
    append d "Vcode_a code_a 0 0\nVcode_b code_b 0 0\nVcode_t code_t 0 [n $band_start]\n"
    append d "Bcode code 0 V = v(code_a) + (v(code_b) - v(code_a)) * min(max((time - v(code_t)) / [n $edge], 0), 1)\n"
    for {set k [expr {$codes - 2}]} {$k >= 0} {incr k -1} {
        append d "Bband$k band${k}_source 0 V = $vdd * min(max(v(code) - $k, 0), 1)\nRband$k band${k}_source band$k $drive\n"
    }
    append d "Vvctrl_a vctrl_a 0 $vl\nVvctrl_b vctrl_b 0 $vh\nVvctrl_t vctrl_t 0 [n $tstop]\n"
    append d "Bvctrl vctrl_source 0 V = v(vctrl_a) + (v(vctrl_b) - v(vctrl_a)) * min(max((time - v(vctrl_t)) / [n $vctrl_edge], 0), 1)\n"
    append d "Rvctrl vctrl_source vctrl $drive\n"
    append d ".options method=trap klu\n"

    # control: at the end of each window take the next code, or turn to VH
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(cka)\n"
    append d "let band_now = 0\nlet turn = 0\nlet pauses = 0\nlet w = [n $search_window]\nlet dwell = [n $dwell]\n"
    append d "let reach_hz = [n [expr {1e6 * $target / (1.0 + $guard + $reach_margin)}]]\n"
    append d "let t_start = [n $band_start]\necho \"RESULT window 0 0 \$&t_start\"\nlet t_next = t_start + dwell\n"
    append d "stop when time > \$&t_next\ntran [n $step] [n $tstop] 0 [n $step]\n"
    append d "while turn lt 2\n"
    append d "  let t_now = time\[length(time) - 1\]\n"
    append d "  if t_now gt [n [expr {$tstop * 0.999999}]]\n    echo \"RESULT ran_out\"\n    break\n  end\n"
    append d "  let pauses = pauses + 1\n"
    append d "  if turn lt 0.5\n"
    append d "    let t_a = t_now - w\n    let edge_a = -1\n    let edge_b = -2\n"
    append d "    meas tran edge_a when v(cka)=[n [expr {$vdd / 2.0}]] rise=1 td=\$&t_a\n"
    append d "    meas tran edge_b when v(cka)=[n [expr {$vdd / 2.0}]] rise=2 td=\$&t_a\n"
    append d "    let reaches = 0\n"
    append d "    if (edge_a gt 0) & (edge_b gt edge_a)\n      let reaches = (1 / (edge_b - edge_a)) ge reach_hz\n    end\n"
    append d "    if (reaches gt 0.5) & (band_now lt [expr {$codes - 1}])\n"
    append d "      alter vcode_a dc = \$&band_now\n      let band_now = band_now + 1\n      alter vcode_b dc = \$&band_now\n"
    append d "      alter vcode_t dc = \$&t_now\n      let t_start = t_now\n"
    append d "    else\n      alter vvctrl_t dc = \$&t_now\n      let t_start = t_now + [n $vctrl_edge]\n      let turn = 1\n    end\n"
    append d "  else\n"
    append d "    if band_now gt 0\n"
    append d "      alter vcode_a dc = \$&band_now\n      let band_now = band_now - 1\n      alter vcode_b dc = \$&band_now\n"
    append d "      alter vcode_t dc = \$&t_now\n      let t_start = t_now\n"
    append d "    else\n      let turn = 2\n    end\n"
    append d "  end\n"
    append d "  if turn lt 2\n    echo \"RESULT window \$&band_now \$&turn \$&t_start\"\n    let t_next = t_start + dwell\n"
    append d "    delete all\n    stop when time > \$&t_next\n    resume\n  end\nend\n"
    append d "echo \"RESULT pauses \$&pauses\"\nwrdata $fn v(cka)\necho PEWBAND_DONE\n.endc\n.end\n"

    set log [run_pausing clkout_search $d]
    if {[regexp -line {^RESULT ran_out} $log]} { error "the search reached its stop time before code 0 at VH" }
    set windows [search_windows $log $search_settle $dwell]
    set t_end [lindex $windows end end]
    progress "search: codes 0 to [expr {[llength $windows] / 2 - 1}] at VL [format %.4f $vl] V and back at VH\
        [format %.4f $vh] V, the ring alone, [format %.0f [expr {$t_end * 1e9}]] ns"
    set w [measure::read_wrdata $fn {v(cka)} $t_end]
    set rises [measure::times [measure::edges [dict get $w time] [dict get $w v(cka)] $vdd] rise]
    set freqs [dict create]
    foreach window $windows {
        lassign $window code end t0 t1
        dict set freqs $code $end [window_frequency $rises $t0 $t1]
    }
    search_reach $freqs $codes $target $guard
    return $freqs
}

# Read the sample search's windows from its log: {code end t0 t1} in run order
# The codes must run from 0 up at VL and back down to 0 at VH, each once at each end.
proc clkout::search_windows {log settle dwell} {
    set out {}
    set order {}
    set ends {}
    foreach {- code turn t_start} [regexp -all -line -inline {^RESULT window (\S+) (\S+) (\S+)\s*$} $log] {
        if {![measure::finite $t_start]} { error "search window of code $code starts at $t_start" }
        set code [expr {int($code)}]
        set end [expr {int($turn) ? "vh" : "vl"}]
        lappend out [list $code $end [expr {$t_start + $settle}] [expr {$t_start + $dwell}]]
        lappend order $code
        lappend ends $end
    }
    set count [expr {[llength $order] / 2}]
    set up {}
    for {set code 0} {$code < $count} {incr code} { lappend up $code }
    if {![llength $order] || $order ne [concat $up [lreverse $up]]
        || $ends ne [concat [lrepeat $count vl] [lrepeat $count vh]]} {
        error "the search's windows are out of order: [join [lmap c $order e $ends {list $c $e}] {, }]"
    }
    return $out
}

# Check that the sample search went far enough: its last code at VL falls short of the target
proc clkout::search_reach {freqs codes target guard} {
    set last [tcl::mathfunc::max {*}[dict keys $freqs]]
    if {$last >= $codes - 1} return
    lassign [dict get $freqs $last vl] kind f
    if {$kind eq "exact" && $f * (1.0 + $guard) >= $target} {
        error [format "the search stopped at code %d, which still reaches %.0f MHz at VL (%.1f MHz)" $last $target $f]
    }
}

# Lay out the tour: every band at VH, from the fastest, then every band at VL on the way back
# The VCTRL step from VH to VL moves CKA's duty two to three times as far as a band step, so the tour takes
# it once. Returns a list of {band end}.
proc clkout::tour {bands} {
    set out {}
    foreach band $bands { lappend out [list $band vh] }
    foreach band [lreverse $bands] { lappend out [list $band vl] }
    return $out
}

# Pick a mismatch sample's one stop: the band whose 1 GHz point lies nearest the middle of VL..VH
# VCTRL for the target is interpolated between the band's two ends. Returns {band volts}.
proc clkout::sample_stop {freqs bands vl vh target} {
    set best {}
    foreach band $bands {
        lassign [dict get $freqs $band vl] kind_vl f_vl
        lassign [dict get $freqs $band vh] kind_vh f_vh
        if {$kind_vl ne "exact" || $kind_vh ne "exact" || !($f_vl > $f_vh)} continue
        set share [expr {min(max(($f_vl - $target) / ($f_vl - $f_vh), 0.0), 1.0)}]
        set off [expr {abs($share - 0.5)}]
        if {![llength $best] || $off < [lindex $best 0]} {
            set best [list $off $band [expr {$vl + $share * ($vh - $vl)}]]
        }
    }
    if {![llength $best]} { error "sample_stop: no band holding [format %.0f $target] MHz has a measured range" }
    return [lrange $best 1 2]
}

# Write the main deck: the ring, outdrv and the pin's load, stepping through the tour
# The band code and VCTRL come from behavioural sources whose start level, end level and start time are
# DC sources, which the control block alters each time a point has settled. A point has settled when both
# the pin's mean and VS's mean hold still between two windows of whole cycles. The corrector's response
# rings, and at the turn of a swing the pin's duty stands still while VS, which lags it, still moves.
proc clkout::main_deck {stops level step fn} {
    variable main_loads; variable edge; variable vctrl_edge; variable release; variable band_start
    variable codes; variable drive; variable window; variable min_hold; variable check_step; variable max_hold
    variable run_drift_max; variable run_sense_drift_max
    set vdd [spice::vdd]
    lassign [lindex $stops 0] band0 end0
    set v0 [dict get $level $end0]

    set d "* clkout bench: the ring, outdrv and the pin's load at VL and VH of each band\n[spice::preamble]"
    append d ".include [spice::project_file build/kit/clkbuf_4.spice]\n"
    append d [ring_lines $main_loads]

    # band code and VCTRL, each from level a to level b from time t
    append d "Vcode_a code_a 0 0\nVcode_b code_b 0 $band0\nVcode_t code_t 0 [n $band_start]\n"
    append d "Bcode code 0 V = v(code_a) + (v(code_b) - v(code_a)) * min(max((time - v(code_t)) / [n $edge], 0), 1)\n"
    for {set k [expr {$codes - 2}]} {$k >= 0} {incr k -1} {
        append d "Bband$k band${k}_source 0 V = $vdd * min(max(v(code) - $k, 0), 1)\nRband$k band${k}_source band$k $drive\n"
    }
    append d "Vvctrl_a vctrl_a 0 $v0\nVvctrl_b vctrl_b 0 $v0\nVvctrl_t vctrl_t 0 0\n"
    append d "Bvctrl vctrl_source 0 V = v(vctrl_a) + (v(vctrl_b) - v(vctrl_a)) * min(max((time - v(vctrl_t)) / [n $vctrl_edge], 0), 1)\n"
    append d "Rvctrl vctrl_source vctrl $drive\n"

    # outdrv, enabled from the ramp, cleared until just after it
    append d [driven EN out_en [steps $vdd {} $edge]]
    append d [driven RS rstb [steps 0 [list [list $release $vdd]] $edge]]
    append d "XO cka ckb ckc out_en rstb clkout vdd 0 outdrv\nCW clkout 0 50f\n"
    foreach i {1 2 3 4} { append d "XL$i clkout 0 0 vdd vdd q$i sky130_fd_sc_hd__clkbuf_4\nCQ$i q$i 0 10f\n" }
    append d ".options method=trap klu\n"

    # control: check settling every check_step once min_hold has passed, then take the next stop
    set count [llength $stops]
    set tstop [expr {$band_start + $count * $max_hold}]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(clkout) v(xo.vs)\n"
    append d "compose codes values [join [lmap s $stops {lindex $s 0}]]\n"
    append d "compose levels values [join [lmap s $stops {dict get $level [lindex $s 1]}]]\n"
    append d "let count = $count\nlet stop_index = 0\nlet pauses = 0\nlet w = [n $window]\n"
    append d "let tol_pin = [n [expr {$run_drift_max * $vdd / 100.0}]]\nlet tol_vs = [n $run_sense_drift_max]\n"
    append d "let t_change = [n $band_start]\nlet t_check = t_change + [n $min_hold]\n"
    append d "stop when time > \$&t_check\ntran [n $step] [n $tstop] 0 [n $step]\n"
    append d "while stop_index lt count\n"
    append d "  let t_now = time\[length(time) - 1\]\n"
    append d "  if t_now gt [n [expr {$tstop * 0.999999}]]\n    echo \"RESULT ran_out \$&stop_index\"\n    break\n  end\n"
    append d "  let pauses = pauses + 1\n"

    # windows of whole cycles; a measure that fails leaves its old value, so each starts from one that fails the test
    append d "  let t_a = t_now - 2 * w\n  let t_b = t_now - w\n"
    append d "  let edge_a = -1\n  let edge_b = -2\n  let edge_c = -3\n"
    append d "  meas tran edge_a when v(clkout)=[n [expr {$vdd / 2.0}]] rise=1 td=\$&t_a\n"
    append d "  meas tran edge_b when v(clkout)=[n [expr {$vdd / 2.0}]] rise=1 td=\$&t_b\n"
    append d "  meas tran edge_c when v(clkout)=[n [expr {$vdd / 2.0}]] rise=LAST\n"
    append d "  let pin_a = 0\n  let pin_b = 1e9\n  let vs_a = 0\n  let vs_b = 1e9\n"
    append d "  if (edge_a gt 0) & (edge_b gt edge_a) & (edge_c gt edge_b)\n"
    append d "    meas tran pin_a avg v(clkout) from=\$&edge_a to=\$&edge_b\n"
    append d "    meas tran pin_b avg v(clkout) from=\$&edge_b to=\$&edge_c\n"
    append d "    meas tran vs_a avg v(xo.vs) from=\$&edge_a to=\$&edge_b\n"
    append d "    meas tran vs_b avg v(xo.vs) from=\$&edge_b to=\$&edge_c\n"
    append d "  end\n"

    # a pin that has stopped is averaged over the fixed windows
    append d "  if (edge_a le 0) & (edge_b le 0) & (edge_c lt t_a)\n"
    append d "    meas tran pin_a avg v(clkout) from=\$&t_a to=\$&t_b\n"
    append d "    meas tran pin_b avg v(clkout) from=\$&t_b to=\$&t_now\n"
    append d "    meas tran vs_a avg v(xo.vs) from=\$&t_a to=\$&t_b\n"
    append d "    meas tran vs_b avg v(xo.vs) from=\$&t_b to=\$&t_now\n"
    append d "  end\n"
    append d "  let still = (abs(pin_b - pin_a) le tol_pin) & (abs(vs_b - vs_a) le tol_vs)\n"
    append d "  let late = (t_now - t_change) gt [n $max_hold]\n"
    append d "  if still | late\n"
    append d "    echo \"RESULT stop \$&stop_index \$&t_now \$&still\"\n"
    append d "    let stop_index = stop_index + 1\n"

    # a stop held to the longest hold ends the tour, since the corrector's state no longer follows the tour
    append d "    if still lt 0.5\n      let stop_index = count\n    end\n"
    append d "    if stop_index lt count\n"
    append d "      let code_now = codes\[stop_index - 1\]\n      let code_next = codes\[stop_index\]\n"
    append d "      let level_now = levels\[stop_index - 1\]\n      let level_next = levels\[stop_index\]\n"
    append d "      alter vcode_a dc = \$&code_now\n      alter vcode_b dc = \$&code_next\n      alter vcode_t dc = \$&t_now\n"
    append d "      alter vvctrl_a dc = \$&level_now\n      alter vvctrl_b dc = \$&level_next\n      alter vvctrl_t dc = \$&t_now\n"
    append d "      let t_change = t_now\n"
    append d "    end\n"
    append d "    let t_check = t_now + [n $min_hold]\n"
    append d "  else\n    let t_check = t_now + [n $check_step]\n  end\n"
    append d "  if stop_index lt count\n    delete all\n    stop when time > \$&t_check\n    resume\n  end\n"
    append d "end\n"
    append d "echo \"RESULT pauses \$&pauses\"\nwrdata $fn v(clkout) v(xo.vs)\necho PEWBAND_DONE\n.endc\n.end\n"
    return $d
}

# Read the end time and settling flag of every stop from the main run's log
# The tour ends early only at a stop that did not settle, so that stop must be the last one reported.
proc clkout::stop_ends {log count} {
    if {[regexp -line {^RESULT ran_out (\S+)} $log -> index]} {
        error "the main run reached its stop time with stop [expr {int($index)}] of $count still open"
    }
    set ends {}
    foreach {- index t_end still} [regexp -all -line -inline {^RESULT stop (\S+) (\S+) (\S+)\s*$} $log] {
        if {![measure::finite $t_end]} { error "stop $index ends at $t_end" }
        lappend ends [list [expr {int($index)}] $t_end [expr {int($still)}]]
    }
    if {![llength $ends] || [llength $ends] > $count} { error "the main run reported [llength $ends] stops of $count" }
    foreach end [lrange $ends 0 end-1] {
        if {![lindex $end 2]} { error "stop [lindex $end 0] did not settle, and the tour went on after it" }
    }
    if {[llength $ends] < $count && [lindex $ends end 2]} {
        error "the main run reported [llength $ends] stops of $count, the last of them settled"
    }
    set k 0
    foreach end $ends {
        if {[lindex $end 0] != $k} { error "the main run reported stop [lindex $end 0] in place of stop $k" }
        incr k
    }
    return $ends
}

proc clkout::main {} {
    variable target; variable guard; variable window; variable min_cycles; variable drift_max
    variable sense_drift_max; variable band_start
    set started [spice::cpu_seconds]
    set vdd [spice::vdd]

    lassign [thresholds] vl vh
    progress "ladder: VL [format %.4f $vl] V, VH [format %.4f $vh] V"

    # find the bands that hold 1 GHz; a mismatch sample searches only up to the first code that falls short
    if {[spice::sample] ne ""} {
        set freqs [sample_search $vl $vh]
    } else {
        set freqs [search $vl $vh]
    }
    dict for {code f} $freqs {
        progress [format "search: code %2d, %s %.1f MHz at VL, %s %.1f MHz at VH" $code \
            {*}[dict get $f vl] {*}[dict get $f vh]]
    }
    set bands [holding_bands $freqs $target $guard]
    progress "bands holding [format %.0f $target] MHz: [join $bands {, }]"

    # tour the bands at a corner; a mismatch sample takes one stop at the target
    set level [dict create vl $vl vh $vh]
    if {[spice::sample] ne ""} {
        lassign [sample_stop $freqs $bands $vl $vh $target] band v_target
        dict set level target $v_target
        set stops [list [list $band target]]
        set bands [list $band]
        progress "mismatch sample [spice::sample]: band $band at VCTRL [format %.4f $v_target] V, near [format %.0f $target] MHz"
    } else {
        set stops [tour $bands]
    }

    # take 50 steps a cycle at the fastest stop; a sample's stop lies within a few percent of the target
    if {[dict exists $level target]} {
        set fastest [expr {1.05 * $target}]
    } else {
        set fastest [tcl::mathfunc::max {*}[lmap b $bands {lindex [dict get $freqs $b vl] 1}]]
    }
    set step [expr {min(20e-12, 1e-6 / $fastest / 50.0)}]

    # run the tour
    set fn [file join [spice::dir] main.dat]
    progress "main run: [llength $stops] stops, step [format %.1f [expr {$step * 1e12}]] ps, each held until it settles"
    set log [run_pausing clkout_main [main_deck $stops $level $step $fn]]
    set ends [stop_ends $log [llength $stops]]

    # ngspice echoes times to six digits, so the last stop may end a fraction of a picosecond past the table
    set w [measure::read_wrdata $fn {v(clkout) v(xo.vs)} [expr {[lindex $ends end 1] * (1.0 - 1e-5)}]]
    set t [dict get $w time]
    set ends [lmap end $ends {lreplace $end 1 1 [expr {min([lindex $end 1], [lindex $t end])}]}]
    set edges [measure::edges $t [dict get $w v(clkout)] $vdd]

    # measure every stop the tour reached; one that has not settled is counted, and its duty is taken as it stands
    set duties {}
    set fs {}
    set drifts {}
    set failures {}
    set t_change $band_start
    foreach stop [lrange $stops 0 [expr {[llength $ends] - 1}]] end $ends {
        lassign $stop band side
        lassign $end - t_end still
        set m [stopped $edges $t [dict get $w v(clkout)] [dict get $w v(xo.vs)] $t_end $window $vdd]
        if {[dict size $m]} {
            progress [format "stop: band %d at %s, the pin has stopped %s, duty %.0f %%, VS drift %+.2f mV, held %.0f ns" \
                $band [string toupper $side] [expr {[dict get $m duty] > 50 ? "high" : "low"}] [dict get $m duty] \
                [expr {1e3 * [dict get $m sense_drift]}] [expr {1e9 * ($t_end - $t_change)}]]
        } else {
            set m [point $edges $t [dict get $w v(xo.vs)] $t_end $window $min_cycles]
            progress [format "stop: band %d at %s, %.1f MHz, duty %.3f %%, drift %+.3f %%, VS drift %+.2f mV, held %.0f ns" \
                $band [string toupper $side] [dict get $m f_mhz] [dict get $m duty] [dict get $m drift] \
                [expr {1e3 * [dict get $m sense_drift]}] [expr {1e9 * ($t_end - $t_change)}]]
        }
        if {[dict exists $level target] && [dict get $m f_mhz] > $fastest} {
            error [format "the sample's stop ran at %.1f MHz, faster than its time step allows" [dict get $m f_mhz]]
        }
        set reason [unsettled $m $drift_max $sense_drift_max]
        if {!$still && $reason eq ""} { set reason "it did not settle within the longest hold" }
        if {$reason ne ""} {
            lappend failures "band $band at [string toupper $side]: $reason"
            progress "stop: band $band at [string toupper $side] has not settled: $reason"
        }
        lappend duties [dict get $m duty]
        lappend fs [dict get $m f_mhz]
        lappend drifts [expr {abs([dict get $m drift])}]
        set t_change $t_end
    }
    if {[llength $ends] < [llength $stops]} {
        progress "the tour ended after [llength $ends] of [llength $stops] stops, at a stop that did not settle"
    }

    spice::figure duty_pct [farthest $duties]
    spice::figure duty_min_pct [measure::worst $duties min]
    spice::figure duty_max_pct [measure::worst $duties max]
    spice::figure drift_max_pct [measure::worst $drifts max]
    spice::figure stops [llength $stops] %d
    spice::figure stops_measured [llength $ends] %d
    spice::figure unsettled_stops [llength $failures] %d
    spice::figure bands [llength $bands] %d
    spice::figure band_first [lindex $bands 0] %d
    spice::figure band_last [lindex $bands end] %d
    spice::figure f_min_mhz [measure::worst $fs min]
    spice::figure f_max_mhz [measure::worst $fs max]
    spice::figure sim_ns [expr {1e9 * [lindex $ends end 1]}]
    spice::figure cpu_min [expr {([spice::cpu_seconds] - $started) / 60.0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {clkout::main} message]} { puts stderr $message; exit 1 }
}
