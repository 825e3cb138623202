# pewband_ctrl constraints
current_design pewband_ctrl

# Clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# fb at its fastest: band 0 with VCTRL at its fast rail and N = 12 at the fast corner, 5.435 ns with FB high
# for 2.736 ns (bench dividers at ff, commit 5b9183b: fb_period_min_ns, fb_high_min_ns). divc holds FB high
# for three CK2 cycles, and ref_watch's half-cycle paths get that high time.
set fb_period 5.435
set fb_high 2.736
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set inputs [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]

# Budget the ports against the clock tree
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival clk_ref]
set at_fb [at_mean_arrival fb]

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$at_ref -max 4.0 $register_inputs
set_input_delay {*}$at_ref -min 0.0 $register_inputs

# cp_en and ref_lost carry the FB-domain loss flag, so they are budgeted against fb.
set ref_outputs [get_ports {reg_rdata[*] band[*] icp[*] vforce vsel[*] nsel[*] div_rstb out_en out_rstb pd locked search_fail cal_fail}]
set fb_outputs [get_ports {cp_en ref_lost}]
set_output_delay {*}$at_ref -max 4.0 $ref_outputs
set_output_delay {*}$at_ref -min 0.0 $ref_outputs
set_output_delay {*}$at_fb -max 1.0 $fb_outputs
set_output_delay {*}$at_fb -min 0.0 $fb_outputs

# Asynchronous inputs enter through two-flop synchronisers, so they get one fb period and no hold check.
set async_inputs [get_ports {rst_n cmp_hi cmp_lo}]
set_input_delay {*}$at_ref 0.0 $async_inputs
set_max_delay $fb_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings between clk_ref and fb are synchronised or Gray coded, so they get one fb period and no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
