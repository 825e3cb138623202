# Figures for the flow bench
proc figure {channel name value} {
    puts $channel "$name $value"
    puts "pewband: $name $value"
}

set channel [open $::env(REPORTS_DIR)/pewband_figures.rpt w]

# Take the worst slack at each corner
foreach corner $::env(CORNERS) {
    figure $channel setup_slack_$corner [format %.4f [sta::worst_slack -max -corner $corner]]
    figure $channel hold_slack_$corner [format %.4f [sta::worst_slack -min -corner $corner]]
}

# Count the electrical violations over both corners
figure $channel max_slew_violations [sta::max_slew_violation_count]
figure $channel max_capacitance_violations [sta::max_capacitance_violation_count]
figure $channel max_fanout_violations [sta::max_fanout_violation_count]
figure $channel antenna_violations [check_antennas]

# Sum the area of every cell but taps and fillers
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set count 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $units / $units}]
}
figure $channel cell_count $count
figure $channel cell_area_um2 [format %.1f $area]

# Estimate power with fb at the reference, as in lock, high for three CK2 cycles at 1 GHz
create_clock -name fb -period 20.0 -waveform {0 6.0} [get_ports fb]
set_propagated_clock [get_clocks fb]
foreach corner $::env(CORNERS) {
    sta::with_output_to_variable text [list report_power -corner $corner]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> watts]} {
        error "no total in report_power at $corner"
    }
    figure $channel power_${corner}_mw [format %.4f [expr {$watts * 1e3}]]
}
puts $channel end
close $channel
