# pewband ring layout

# Set the devices of cells/ring.sch (width is the total over the fingers)
set pull_up      {model pfet_01v8 width 10.4 length 0.2 fingers 2}
set pull_down    {model nfet_01v8 width 5.2 length 0.2  fingers 1}
set tuning       {model nfet_01v8 width 30  length 0.3  fingers 6}
set switch       {model nfet_01v8 width 1.5 length 0.15 fingers 1}
set tap_in_up    {model pfet_01v8 width 1   length 0.15 fingers 1}
set tap_in_down  {model nfet_01v8 width 0.5 length 0.15 fingers 1}
set tap_out_up   {model pfet_01v8 width 3   length 0.15 fingers 1}
set tap_out_down {model nfet_01v8 width 1.5 length 0.15 fingers 1}
set tuning_cap   {width 3 length 3}
set unit_cap     {width 3.5 length 3.5}
set units        16
set band_ports   19
set output       build/layout/ring.gds

# Stack the stages from the bottom bank up and name the driver of each
set stages {C B A}
array set driver {A C B A C B}

# Draw in um on the 5 nm grid
proc finger_width {settings} {
    return [expr {double([dict get $settings width]) / [dict get $settings fingers]}]
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc area {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc strip {x y0 y1} {
    area m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Join m1 to m2, with the wider enclosure of m1 along y and of m2 along x
proc via1 {x y} {
    area m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    area m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Join m2 to m3 and m3 to m4
proc via2 {x y} {
    area m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    area m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    area m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    area m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    area via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Bring a top plate down to m2 through an m3 island, via3 on its left half and via2 on its right
proc island {x y} {
    area m3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    via3 [expr {$x - 0.22}] $y
    via2 [expr {$x + 0.22}] $y
}

# Draw a tap row, with mcon along it or only at the given places
proc tap_row {kind x0 x1 y {places {}}} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    area $diffusion $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    area li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    area $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    if {$places eq {}} {
        area mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    }
    foreach x $places {
        area m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        area mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Label a port on metal
proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

# Measure layers inside a generated cell, in its own frame
proc extent {types {window {-100 -100 100 100}}} {
    lassign $window x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $types
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        error "no $types found in [cellname list self]"
    }
    return $found
}

# Run a kit generator. The generators read the box in internal units, so um are set only afterwards.
proc generate {device parameters} {
    units internal
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    units microns
    load $cell
    return $cell
}

# Generate a transistor and measure its contacts. Gate contacts go on top of n devices and below p devices
# unless gate says otherwise. Outer and inner set how much of the outer (0, 2, ...) and inner (1, 3, ...)
# contacts carry metal1, as the generator's viadrn and viasrc do.
proc transistor {settings {gate ""} {outer 100} {inner 100}} {
    dict with settings {}
    set kind [string index $model 0]
    if {$gate eq ""} {
        set gate [expr {$kind eq "n" ? "top" : "bottom"}]
    }
    set device sky130_fd_pr__$model
    set finger [expr {double($width) / $fingers}]
    set parameters [dict create w $finger l $length nf $fingers guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] viadrn $outer viasrc $inner]

    # Below L 0.26 the generator puts the gate contacts of neighbouring fingers on alternate sides, since
    # their poly pads would be too close. Draw such a device without gate contacts and join its fingers
    # with one poly bar, whose contacts sit where the generator puts a single finger's.
    set bar [expr {$fingers > 1 && $length < 0.26}]
    if {$bar} {
        set single [dict merge $parameters [dict create nf 1]]
        generate $device [sky130::${device}_check [dict merge [sky130::${device}_defaults] $single]]
        set edge [lindex [extent ${kind}diff] [expr {$gate eq "top" ? 3 : 1}]]
        lassign [extent pc] - pad_low - pad_high
        set pad_low [expr {$pad_low - $edge}]
        set pad_high [expr {$pad_high - $edge}]
        dict set parameters topc 0
        dict set parameters botc 0
        dict set parameters min_allc 0
    }
    set parameters [sky130::${device}_check [dict merge [sky130::${device}_defaults] $parameters]]
    set cell [generate $device $parameters]
    set diffusion [extent ${kind}diff]
    set contacts [extent ${kind}dc]
    set left [expr {[lindex $contacts 0] + 0.085}]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $fingers}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$left + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$left + ($i + 0.5) * $pitch}]
    }
    set shapes {}
    if {$bar} {
        set edge [lindex $diffusion [expr {$gate eq "top" ? 3 : 1}]]
        set low [expr {$edge + $pad_low}]
        set high [expr {$edge + $pad_high}]
        set x0 [expr {[lindex $gates 0] - $length / 2.0}]
        set x1 [expr {[lindex $gates end] + $length / 2.0}]
        lappend shapes [list poly $x0 [expr {$low - 0.08}] $x1 [expr {$high + 0.08}]]
        foreach x $gates {
            lappend shapes [list poly [expr {$x - $length / 2.0}] [expr {min($edge, $high)}] [expr {$x + $length / 2.0}] [expr {max($edge, $low)}]]
        }
        lappend shapes [list li $x0 $low $x1 $high]
        lappend shapes [list pc [expr {$x0 + 0.08}] $low [expr {$x1 - 0.08}] $high]
        lappend shapes [list m1 [expr {$x0 + 0.02}] [expr {$low - 0.03}] [expr {$x1 - 0.02}] [expr {$high + 0.03}]]
        lappend shapes [list mcon [expr {$x0 + 0.08}] $low [expr {$x1 - 0.08}] $high]
        set poly [list $x0 $low $x1 $high]
    } else {
        set poly [extent pc]
    }
    return [dict create cell $cell strips $strips gates $gates pitch $pitch shapes $shapes \
        bottom [lindex $diffusion 1] top [lindex $diffusion 3] \
        gate_low [expr {[lindex $poly 1] - 0.03}] gate_high [expr {[lindex $poly 3] + 0.03}] \
        half [expr {([lindex $diffusion 2] - [lindex $diffusion 0]) / 2.0}] \
        centre [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]]
}

# Cover a length of each contact with metal1, from its top (-) or bottom (+)
proc cover {anchor length settings} {
    set contact [expr {[finger_width $settings] - 0.12}]
    return $anchor[expr {min(100, int(ceil(100.0 * $length / $contact)))}]
}

# Generate a MIM capacitor and measure its capm, plate and bottom plate contact
proc capacitor {settings} {
    dict with settings {}
    set device sky130_fd_pr__cap_mim_m3_1
    set parameters [sky130::${device}_check [dict merge [sky130::${device}_defaults] [dict create w $width l $length]]]
    set cell [generate $device $parameters]
    lassign [extent mimcap] x0 y0 x1 y1
    lassign [extent {m3,mimcap}] outer_x0 outer_y0 outer_x1 outer_y1
    lassign [extent m4 [list $x1 $outer_y0 $outer_x1 $outer_y1]] strip_x0 strip_y0 strip_x1 strip_y1
    return [dict create cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1 outer_x0 $outer_x0 outer_x1 $outer_x1 \
        strip_x0 $strip_x0 strip_x1 $strip_x1 strip_y0 $strip_y0 strip_y1 $strip_y1]
}

# Place a transistor with its contact row centred on x and its diffusion starting at y_bottom, and return
# its strips and gates in the top cell's frame
proc place_mos {device x y_bottom} {
    set dx [expr {$x - [dict get $device centre]}]
    set dy [expr {$y_bottom - [dict get $device bottom]}]
    box values [grid $dx]um [grid $dy]um [grid $dx]um [grid $dy]um
    getcell [dict get $device cell] child 0 0
    foreach shape [dict get $device shapes] {
        lassign $shape layer x0 y0 x1 y1
        area $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
    set placed $device
    dict set placed strips [lmap value [dict get $device strips] {expr {$value + $dx}}]
    dict set placed gates [lmap value [dict get $device gates] {expr {$value + $dx}}]
    foreach key {bottom top gate_low gate_high} {
        dict set placed $key [expr {[dict get $device $key] + $dy}]
    }
    return $placed
}

# Place a capacitor turned so that its bottom plate contact faces away from the gap:
# an upper one has its capm's lower edge on edge, a lower one its upper edge.
proc place_cap {cap x edge row} {
    dict with cap {}
    set middle [expr {($y0 + $y1) / 2.0}]
    if {$row eq "upper"} {
        set origin_y [expr {$edge - $x0}]
        set origin_x [expr {$x + $middle}]
        set orientation 270
    } else {
        set origin_y [expr {$edge + $x0}]
        set origin_x [expr {$x - $middle}]
        set orientation 90
    }
    box values [grid $origin_x]um [grid $origin_y]um [grid $origin_x]um [grid $origin_y]um
    getcell $cell $orientation child 0 0
}

# Split the strips of a device into outer contacts (0, 2, ...) and inner ones (1, 3, ...)
proc outer {device} {
    set found {}
    foreach {even odd} [dict get $device strips] {lappend found $even}
    return $found
}

proc inner {device} {
    set found {}
    foreach {even odd} [dict get $device strips] {
        if {$odd ne ""} {lappend found $odd}
    }
    return $found
}

if {[catch {

drc off
crashbackups stop
snap internal

if {$units > $band_ports} {
    error "$units units need more than the $band_ports band ports"
}

# Generate the capacitors first, since the node bus height follows from the unit
puts "ring.tcl: generating devices"
set unit [capacitor $unit_cap]
set tuned [capacitor $tuning_cap]

# Plan a bank from its lower edge. The node bus runs just above the lower plates, the n devices end at
# one height above it and the p devices stand over them.
set vss_rail      {0.30 0.78}
set row           [expr {[dict get $unit outer_x1] - [dict get $unit x0]}]
set gap_low       $row
set node_y        [expr {$gap_low + 0.55}]
set switch_bottom [expr {$node_y - 0.25}]
set n_tallest     [tcl::mathfunc::max {*}[lmap settings [list $pull_down $tap_in_down $tap_out_down] {finger_width $settings}]]
set n_top         [expr {max(1.6 + [finger_width $tuning], [lindex $vss_rail 1] + 0.7 + $n_tallest, $node_y + 0.8)}]
set tuning_bottom [expr {$n_top - [finger_width $tuning]}]
set p_bottom      [expr {$n_top + 1.3}]
set p_top         [expr {$p_bottom + max([finger_width $pull_up], [finger_width $tap_in_up], [finger_width $tap_out_up])}]
set vdd_rail      [list [expr {$p_top + 0.4}] [expr {$p_top + 0.88}]]
set input_y       [expr {$p_bottom - 0.35}]
set join_y        [expr {$n_top + 0.53}]
set height        [expr {ceil(max([lindex $vdd_rail 1] + 0.62, 2 * $row + 3.18) * 100) / 100.0}]
set middle        [grid [expr {$height / 2.0}]]
set gap_high      [expr {$height - $row}]
set clock_y       [expr {$middle + 0.6}]

# Generate the transistors. The node bus crosses each switch near the foot of its drain and the stub
# leaves the source near its top, so those contacts carry metal1 only there. The tuning resistor has its
# gates below, and its node contacts carry metal1 only down to the node bus, away from the C_C strips.
set device(switch)       [transistor $switch top [cover + 0.4 $switch] [cover - 0.4 $switch]]
set device(tuning)       [transistor $tuning bottom [cover - 0.4 $tuning] [cover - [expr {$n_top - $node_y + 0.25}] $tuning]]
set device(pull_up)      [transistor $pull_up]
set device(pull_down)    [transistor $pull_down]
set device(tap_in_up)    [transistor $tap_in_up]
set device(tap_in_down)  [transistor $tap_in_down]
set device(tap_out_up)   [transistor $tap_out_up]
set device(tap_out_down) [transistor $tap_out_down]
load ring

# Plan the unit columns left and right of the core
set pitch        [expr {[dict get $unit y1] - [dict get $unit y0] + 0.84}]
set quarter      [expr {$pitch / 4.0}]
set columns      [expr {($units + 1) / 2}]
set left_columns [expr {($columns + 1) / 2}]
set column_x {}
for {set j 0} {$j < $left_columns} {incr j} {
    lappend column_x [expr {2.0 + $quarter + $j * $pitch}]
}
set core_left    [expr {[lindex $column_x end] + $quarter + 1.42}]
set lane(1)      [expr {$core_left + 0.5}]
set lane(2)      [expr {$core_left + 1.5}]
set lane(0)      [expr {$core_left + 2.5}]
set join_x       [expr {$core_left + 3.1}]
set tuning_span  [expr {[lindex [dict get $device(tuning) strips] end] - [lindex [dict get $device(tuning) strips] 0]}]
set tuning_x     [expr {$core_left + 3.6 + $tuning_span / 2.0}]
set inverter_x   [expr {$tuning_x + [dict get $device(tuning) half] + 0.45 + [dict get $device(pull_down) half]}]
set inverter_reach [expr {max([dict get $device(pull_up) half], [dict get $device(pull_down) half]) + 0.37}]
set gate_reach   [expr {[tcl::mathfunc::max {*}[concat [lmap x [dict get $device(pull_up) gates] {expr {abs($x - [dict get $device(pull_up) centre])}}] [lmap x [dict get $device(pull_down) gates] {expr {abs($x - [dict get $device(pull_down) centre])}}]]] + 0.915}]
set tap_half     [expr {max([dict get $device(tap_in_up) half], [dict get $device(tap_in_down) half])}]
set tap_in_x     [expr {$inverter_x + max($inverter_reach + $tap_half, $gate_reach)}]
set tap_out_x    [expr {$tap_in_x + 1.6}]
set core_right   [expr {$tap_out_x + 1.1}]
for {set j $left_columns} {$j < $columns} {incr j} {
    lappend column_x [expr {$core_right + 1.12 + $quarter + ($j - $left_columns) * $pitch}]
}
set width        [grid [expr {[lindex $column_x end] + 2 * $quarter + 0.3}]]
set total        [expr {[llength $stages] * $height}]

# Give each unit a switch under its island, the lower unit's left of the upper unit's
set slots {}
for {set u 0} {$u < $units} {incr u} {
    set x [lindex $column_x [expr {$u / 2}]]
    if {$u % 2 == 0} {
        lappend slots [list $u [expr {$x - $quarter}] lower $x]
    } else {
        lappend slots [list $u [expr {$x + $quarter}] upper $x]
    }
}

# Find the lower edge of each bank
set base {}
foreach stage $stages {
    dict set base $stage [expr {[lsearch $stages $stage] * $height}]
}

# Place the units and join their bottom plates
puts "ring.tcl: placing capacitors"
foreach stage $stages {
    set y0 [dict get $base $stage]
    foreach slot $slots {
        lassign $slot u xs row x
        if {$row eq "lower"} {
            place_cap $unit $x [expr {$y0 + $gap_low}] lower
        } else {
            place_cap $unit $x [expr {$y0 + $gap_high}] upper
        }
    }
    set margin [expr {[dict get $unit x0] - [dict get $unit outer_x0]}]
    area m3 0 $y0 $width [expr {$y0 + $gap_low + $margin}]
    area m3 0 [expr {$y0 + $gap_high - $margin}] $width [expr {$y0 + $height}]
}

# Join the bottom plate contacts of facing rows, which come within 40 nm of each other at a bank boundary
for {set b 0} {$b < [llength $stages] - 1} {incr b} {
    set y [expr {($b + 1) * $height}]
    set reach [expr {[dict get $unit outer_x1] - [dict get $unit strip_x0]}]
    set half [expr {([dict get $unit strip_y1] - [dict get $unit strip_y0]) / 2.0}]
    foreach x [lsort -unique [lmap slot $slots {lindex $slot 3}]] {
        area m4 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    }
}

# Draw one bank and its stage
proc bank {stage} {
    global base slots device unit tuned height middle gap_low gap_high node_y input_y join_y n_top p_bottom
    global vss_rail vdd_rail tuning_bottom lane join_x core_left core_right tuning_x inverter_x tap_in_x tap_out_x
    global clock_y width stages driver quarter switch_bottom
    set y0 [dict get $base $stage]
    set mid [expr {$y0 + $middle}]
    set node [expr {$y0 + $node_y}]

    # Place the switches and wire them to their units
    foreach slot $slots {
        lassign $slot u xs row x
        set placed [place_mos $device(switch) $xs [expr {$y0 + $switch_bottom}]]
        lassign [dict get $placed strips] drain source
        set source_y [expr {[dict get $placed top] - 0.25}]
        via1 $drain $node
        via1 $source $source_y
        island [expr {$source - 0.22}] $mid
        area m2 [expr {$source - 0.15}] $source_y [expr {$source + 0.15}] $mid
        set finger [expr {$source - 0.44}]
        if {$row eq "upper"} {
            area m4 [expr {$finger - 0.21}] [expr {$mid - 0.21}] [expr {$finger + 0.21}] [expr {$y0 + $gap_high + 0.5}]
        } else {
            area m4 [expr {$finger - 0.21}] [expr {$y0 + $gap_low - 0.5}] [expr {$finger + 0.21}] [expr {$mid + 0.21}]
        }
        set band [expr {$xs + 0.82}]
        area m1 [expr {$xs - 0.145}] [dict get $placed gate_low] [expr {$band + 0.1}] [dict get $placed gate_high]
    }

    # Tap the substrate beside the switches, tied to the plates between unit columns
    set tap_y [expr {$node - 0.8}]
    set boundaries {}
    foreach x [lsort -real -unique [lmap slot $slots {lindex $slot 3}]] {
        lappend boundaries [expr {$x - 2 * $quarter}] [expr {$x + 2 * $quarter}]
    }
    set lines {}
    foreach slot $slots {
        lassign $slot u xs
        lappend lines [expr {$xs + 0.82}] 0.1 [expr {$xs - 0.22}] 0.115
    }
    set ties {}
    foreach boundary [lsort -real -unique $boundaries] {
        set x [expr {$boundary + 0.15}]
        set clear 1
        foreach {line half} $lines {
            if {abs($x - $line) < $half + 0.13 + 0.14} {set clear 0}
        }
        if {$clear} {lappend ties $x}
    }
    set left_ties [lmap x $ties {expr {$x > 1.2 && $x < $core_left - 0.8 ? $x : [continue]}}]
    set right_ties [lmap x $ties {expr {$x > $core_right + 0.8 && $x < $width - 0.9 ? $x : [continue]}}]
    if {$left_ties eq {} || $right_ties eq {}} {
        error "no room for the substrate ties between the unit columns"
    }
    tap_row p 0.8 [expr {$core_left - 0.4}] $tap_y $left_ties
    tap_row p [expr {$core_right + 0.4}] [expr {$width - 0.5}] $tap_y $right_ties
    foreach x [concat $left_ties $right_ties] {
        via1 $x $tap_y
        via2 $x $tap_y
    }

    # Run the node bus across the switches, under the lanes on m1
    set first [expr {[lindex $slots 0 1] - 0.22}]
    set last [expr {[lindex $slots end 1] - 0.22}]
    area m2 $first [expr {$node - 0.15}] $core_left [expr {$node + 0.15}]
    via1 $core_left $node
    area m1 [expr {$core_left - 0.13}] [expr {$node - 0.16}] [expr {$join_x + 0.13}] [expr {$node + 0.16}]
    via1 $join_x $node
    area m2 $join_x [expr {$node - 0.15}] $last [expr {$node + 0.15}]
    box values [grid [expr {$join_x + 0.3}]]um [grid [expr {$node - 0.1}]]um [grid [expr {$join_x + 0.5}]]um [grid [expr {$node + 0.1}]]um
    label $stage c m2

    # Draw the supply rails and taps
    set vss_y [expr {$y0 + ([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    set vdd_y [expr {$y0 + ([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    area m1 [expr {$core_left - 0.3}] [expr {$y0 + [lindex $vss_rail 0]}] $core_right [expr {$y0 + [lindex $vss_rail 1]}]
    tap_row p [expr {$core_left + 3.2}] [expr {$core_right - 0.3}] $vss_y
    area m1 [expr {$core_left - 0.3}] [expr {$y0 + [lindex $vdd_rail 0]}] $core_right [expr {$y0 + [lindex $vdd_rail 1]}]
    area nwell [expr {$core_left + 3.0}] [expr {$y0 + $p_bottom - 0.5}] $core_right [expr {$y0 + [lindex $vdd_rail 1] + 0.3}]
    tap_row n [expr {$core_left + 3.2}] [expr {$core_right - 0.3}] $vdd_y
    via1 [expr {$core_left - 0.15}] $vdd_y
    area m2 0 [expr {$y0 + [lindex $vdd_rail 0]}] [expr {$core_left - 0.15}] [expr {$y0 + [lindex $vdd_rail 1]}]
    via1 [expr {$core_right - 0.15}] $vdd_y
    area m2 [expr {$core_right - 0.15}] [expr {$y0 + [lindex $vdd_rail 0]}] $width [expr {$y0 + [lindex $vdd_rail 1]}]
    foreach x [list $inverter_x $tap_in_x [expr {$tap_out_x + 0.5}]] {
        via1 $x $vss_y
        via2 $x $vss_y
    }

    # Place the tuning resistor, VCTRL below it and C_C above it
    set resistor [place_mos $device(tuning) $tuning_x [expr {$y0 + $tuning_bottom}]]
    set bar [expr {[dict get $resistor top] + 0.2}]
    foreach x [outer $resistor] {
        strip $x [expr {[dict get $resistor top] - 0.3}] [expr {$bar + 0.23}]
    }
    area m1 [expr {[lindex [outer $resistor] 0] - 0.115}] $bar [expr {[lindex [outer $resistor] end] + 0.115}] [expr {$bar + 0.23}]
    foreach x [inner $resistor] {
        via1 $x $node
    }
    set gate_low [dict get $resistor gate_low]
    set gate_high [dict get $resistor gate_high]
    area m1 [expr {$lane(0) - 0.13}] $gate_low [expr {[lindex [dict get $resistor gates] end] + 0.145}] $gate_high
    via1 $lane(0) [expr {($gate_low + $gate_high) / 2.0}]
    set riser [lindex [outer $resistor] end]
    via1 $riser [expr {$bar + 0.115}]
    area m2 [expr {$riser - 0.15}] [expr {$bar + 0.115}] [expr {$riser + 0.15}] $mid
    island [expr {$riser - 0.22}] $mid
    set finger [expr {$riser - 0.44}]
    area m4 [expr {$finger - 0.21}] [expr {$mid - 0.21}] [expr {$finger + 0.21}] [expr {$y0 + $gap_high + 0.5}]
    place_cap $tuned $finger [expr {$y0 + $gap_high}] upper

    # Place the stage inverter, its drains joined between strips
    set down [place_mos $device(pull_down) $inverter_x [expr {$y0 + $n_top - [finger_width $::pull_down]}]]
    set up [place_mos $device(pull_up) $inverter_x [expr {$y0 + $p_bottom}]]
    foreach x [outer $down] {
        strip $x [expr {$y0 + [lindex $vss_rail 1] - 0.05}] [dict get $down bottom]
    }
    foreach x [inner $down] {
        strip $x [expr {min($node - 0.16, [dict get $down bottom])}] [dict get $down top]
        via1 $x $node
    }
    foreach x [outer $up] {
        strip $x [dict get $up top] [expr {$y0 + [lindex $vdd_rail 0] + 0.05}]
    }
    set drain_y [expr {([dict get $up bottom] + [dict get $up top]) / 2.0}]
    foreach x [inner $up] {
        via1 $x $drain_y
    }
    set riser [expr {$inverter_x + [dict get $up pitch] / 2.0}]
    set drains [concat [inner $up] $riser]
    area m2 [expr {[tcl::mathfunc::min {*}$drains] - 0.16}] [expr {$drain_y - 0.13}] [expr {[tcl::mathfunc::max {*}$drains] + 0.16}] [expr {$drain_y + 0.13}]
    area m2 [expr {$riser - 0.15}] $node [expr {$riser + 0.15}] $drain_y
    set gates [concat [dict get $up gates] [dict get $down gates]]
    area m1 [expr {[tcl::mathfunc::min {*}$gates] - 0.145}] [dict get $down gate_low] [expr {[tcl::mathfunc::max {*}$gates] + 0.145}] [dict get $up gate_high]

    # Place the tap buffer and run its output to the right edge
    set tap_y [expr {$y0 + $n_top}]
    set in_down [place_mos $device(tap_in_down) $tap_in_x [expr {$tap_y - [finger_width $::tap_in_down]}]]
    set in_up [place_mos $device(tap_in_up) $tap_in_x [expr {$y0 + $p_bottom}]]
    set out_down [place_mos $device(tap_out_down) $tap_out_x [expr {$tap_y - [finger_width $::tap_out_down]}]]
    set out_up [place_mos $device(tap_out_up) $tap_out_x [expr {$y0 + $p_bottom}]]
    foreach placed [list $in_down $out_down] {
        strip [lindex [dict get $placed strips] 0] [expr {$y0 + [lindex $vss_rail 1] - 0.05}] [dict get $placed bottom]
    }
    foreach placed [list $in_up $out_up] {
        strip [lindex [dict get $placed strips] 0] [dict get $placed top] [expr {$y0 + [lindex $vdd_rail 0] + 0.05}]
    }
    foreach {lower upper x} [list $in_down $in_up $tap_in_x $out_down $out_up $tap_out_x] {
        set low [expr {max(([dict get $lower bottom] + [dict get $lower top]) / 2.0, $node + 0.45)}]
        set high [expr {([dict get $upper bottom] + [dict get $upper top]) / 2.0}]
        set output [lindex [dict get $lower strips] 1]
        via1 $output $low
        via1 [lindex [dict get $upper strips] 1] $high
        area m2 [expr {$output - 0.15}] $low [expr {$output + 0.15}] $high
        area m1 [expr {$x - 0.16}] [dict get $lower gate_low] [expr {$x + 0.16}] [dict get $upper gate_high]
        area m1 [expr {$x - 0.63}] [expr {$y0 + $join_y - 0.16}] $x [expr {$y0 + $join_y + 0.16}]
        via1 [expr {$x - 0.5}] [expr {$y0 + $join_y}]
    }
    area m2 [expr {$tap_in_x - 0.65}] $node [expr {$tap_in_x - 0.35}] [expr {$y0 + $join_y}]
    set tx [lindex [dict get $in_down strips] 1]
    area m2 $tx [expr {$y0 + $join_y - 0.13}] [expr {$tap_out_x - 0.5}] [expr {$y0 + $join_y + 0.13}]
    set clock [lindex [dict get $out_down strips] 1]
    area m2 [expr {$clock - 0.15}] [expr {$y0 + $clock_y - 0.14}] $width [expr {$y0 + $clock_y + 0.14}]
    pin CK$stage m2 [expr {$width - 0.3}] [expr {$y0 + $clock_y - 0.14}] $width [expr {$y0 + $clock_y + 0.14}]

    # Take the input from the driving stage's lane
    set from $driver($stage)
    set way [expr {[lsearch $stages $from] > [lsearch $stages $stage] ? 2 : 1}]
    set in_y [expr {$y0 + $input_y}]
    via1 $lane($way) $in_y
    area m1 [expr {$lane($way) - 0.13}] [expr {$in_y - 0.15}] [expr {[tcl::mathfunc::min {*}$gates] - 0.145}] [expr {$in_y + 0.15}]
    set to_y [expr {[dict get $base $from] + $node_y}]
    area m2 [expr {$lane($way) - 0.15}] [expr {min($in_y, $to_y)}] [expr {$lane($way) + 0.15}] [expr {max($in_y, $to_y)}]
}

foreach stage $stages {
    puts "ring.tcl: drawing bank $stage"
    bank $stage
}

# Put each node onto its lane
foreach stage $stages {
    foreach {to from} [array get driver] {
        if {$from eq $stage} {
            set way [expr {[lsearch $stages $from] > [lsearch $stages $to] ? 2 : 1}]
            via1 $lane($way) [expr {[dict get $base $stage] + $node_y}]
        }
    }
}

# Run the band lines and VCTRL up from the lower edge, and label the spare band ports
puts "ring.tcl: band lines, lanes and ports"
set top_gate [expr {[dict get $base [lindex $stages end]] + $switch_bottom + [dict get $device(switch) gate_high] - [dict get $device(switch) bottom]}]
foreach slot $slots {
    lassign $slot u xs
    set band [expr {$xs + 0.82}]
    area m1 [expr {$band - 0.1}] 0 [expr {$band + 0.1}] $top_gate
    pin BAND$u m1 [expr {$band - 0.1}] 0 [expr {$band + 0.1}] 0.2
}
set top_base [dict get $base [lindex $stages end]]
set control_top [expr {$top_base + ([dict get $device(tuning) gate_low] + [dict get $device(tuning) gate_high]) / 2.0 + $tuning_bottom - [dict get $device(tuning) bottom]}]
area m2 [expr {$lane(0) - 0.15}] 0 [expr {$lane(0) + 0.15}] $control_top
pin VCTRL m2 [expr {$lane(0) - 0.15}] 0 [expr {$lane(0) + 0.15}] 0.2
for {set k $units} {$k < $band_ports} {incr k} {
    set x [expr {$core_left + 3.2 + ($k - $units) * 0.6}]
    area m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    pin BAND$k m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.2
}

# Strap the supplies on the left edge
set first_vdd [expr {[lindex $vdd_rail 0]}]
set last_vdd [expr {$top_base + [lindex $vdd_rail 1]}]
area m2 0 $first_vdd 0.5 $last_vdd
area m3 0 0 0.5 $total
pin VDD m2 0 [expr {$last_vdd - 0.48}] 0.5 $last_vdd
pin VSS m3 0 0 0.5 0.5

puts "ring.tcl: cell ring is [format %.2f $width] um x [format %.2f $total] um"
file mkdir [file dirname $output]
gds write $output
puts "ring.tcl: wrote $output"

} problem]} {
    puts stderr "ring.tcl: $problem"
    exit 1
}
quit -noprompt
