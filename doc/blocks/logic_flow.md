# logic_flow: the control logic through the stock OpenROAD flow

The control logic (rtl/, top pewband_ctrl) is taken from SystemVerilog to a routed sky130hd block by the stock
OpenROAD flow under $FLOW_HOME. The project adds only a configuration, the constraints and two hooks in flow/,
and nothing that the flow writes is committed. You run it with

    make flow

which runs the command bench `flow` through signoff. The bench starts from an empty build/flow/, runs the
flow's `finish` and `drc` targets on one thread, reads the reports and prints the figures below.

## Files

| file | content |
|---|---|
| flow/config.mk | the design, the slow and fast corners, the floorplan, the hooks, one thread |
| flow/pewband_ctrl.sdc | clocks, derates, drive and load, port budgets and the clock crossings |
| flow/post_cts.tcl | after the clock tree: the constraints read again, timing repair and legalisation, and the global router's met1 capacity |
| flow/final.tcl | after extraction: slack at each corner, electrical and antenna violations, area and power, written to reports/.../pewband_figures.rpt |
| benches/flow.tcl | the command bench |
| tests/flow.tcl | tests of the report readers on the files in tests/cases |

Synthesis reads the sources through yosys' read_slang, in the order of rtl/files.f.

## Clocks

| clock | port | period | high time | reason |
|---|---|---|---|---|
| clk_ref | clk_ref | 20 ns | 10 ns | the 50 MHz reference |
| fb | fb | 5.435 ns | 2.736 ns | FB at its fastest, band 0 with VCTRL at its fast rail and N = 12 at ff, held high by divc for three CK2 cycles (bench dividers at ff, commit 5b9183b: fb_period_min_ns, fb_high_min_ns) |

The two clocks are asynchronous. The logic crosses between them only through its two-flop synchronisers and
the Gray-coded reference count that ref_watch samples on FB. Every path between the two clocks is held to
one fb period (5.435 ns) with the clock latencies left out, and has no hold check. The asynchronous inputs rst_n,
cmp_hi and cmp_lo enter through synchronisers and carry the same bound.

Both edges of fb are used. ref_watch's late detector samples the reference count on FB's rising edge and
compares it on the falling edge, so those paths have only the high time of fb.

## Ports

The register port (reg_addr, reg_wdata, reg_we, reg_rdata) and every output except cp_en and ref_lost are
budgeted against clk_ref with 4 ns outside the block (20% of the period) and 0 ns for hold. cp_en and ref_lost
carry the FB-domain loss flag and are budgeted against fb with 1 ns. The budgets count from the mean arrival
of the clock at the registers (`at_mean_arrival` of signoff's sdc.tcl), so the constraints are read again after
the clock tree is built, and timing is repaired only then (SKIP_CTS_REPAIR_TIMING with the post_cts.tcl hook).
Every input is driven by an inv_2 and every output carries 20 fF.

## Corners and derate

The flow times and repairs two corners in one session (CORNERS = slow fast), with a hold margin of 50 ps.

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

No Liberty of the kit reaches 125 C, and the slow corner's 1.60 V lies 0.11 V below the specification's lowest
supply. Cell and net delays are derated by 5%, late by 1.05 and early by 0.95, at both corners. Parasitics
come from the flow's own extraction of the routed block.

## Floorplan and routing

The floorplan is chosen for routing time, and changes no constraint. The core is sized for 25% utilization
and placed at a density of 0.40 (the placer raises it to the 0.44 that the padded cells need). Every cell
gets two sites of padding on each side in global placement and one in detailed placement, so neighbouring
cells rarely abut and the router's pin access has few groups of abutting cells to pattern together. After
the clock tree, the global router's met1 capacity is cut to 20% (a layer adjustment of 0.8, where the
platform gives 0.2 to every layer), so that the global routes run on met2 and met3 and met1 is left to the
pins. The adjustment is kept in the block and is used by the global routing step.

The flow still runs pin access twice, once in global routing and once in detailed routing, and together they
take about 6 of the bench's CPU minutes. The stock flow has no switch to share the first result with the
detailed router. Leave SKIP_REPORT_METRICS unset. With the stage metrics skipped, OpenSTA crashed in the
fanout count of final.tcl.

## Figures

| figure | meaning | row and limit |
|---|---|---|
| violations | detailed routing DRC, KLayout DRC of the final GDS, antenna, and max slew, capacitance and fanout at both corners | logic_routed, at most 0 |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack at the slow corner, recovery and removal included | logic_setup_slow, logic_hold_slow, at least 0 |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at the fast corner | logic_setup_fast, logic_hold_fast, at least 0 |
| cell_area_um2, cell_count | every cell but tap and filler cells | for the datasheet |
| power_slow_mw, power_fast_mw | the flow's power estimate with fb at 50 MHz and high for 6 ns, as in lock at N = 20 | for the datasheet |
| cpu_min | CPU minutes of the bench and the flow it ran | |

The bench stops with an error, and prints no figure, when the flow fails, or when a report is missing, cut
short or holds a line that is not a plain number under a known name.

## Results

Bench flow through `signoff sim` at commit 26e99d0, with fb declared at its fastest period and shortest high
time. The run took 14.5 CPU minutes on one thread and 14.3 minutes of wall time, beside four other runs on the
machine's eight cores.

| figure | value | row |
|---|---|---|
| violations | 0 (routing, KLayout DRC, antenna, slew, capacitance and fanout each 0) | logic_routed, met |
| setup_slack_slow_ns | 0.1705 | logic_setup_slow, met |
| hold_slack_slow_ns | 0.3449 | logic_hold_slow, met |
| setup_slack_fast_ns | 1.202 | logic_setup_fast, met |
| hold_slack_fast_ns | 0.1514 | logic_hold_fast, met |
| cell_area_um2 | 31011 | |
| cell_count | 3261 | |
| power_slow_mw, power_fast_mw | 2.22, 3.22 | |

The worst setup path at the slow corner runs from ref_watch's falling-edge lost_fall to the cp_en port, whose
1 ns budget counts from FB's next rise, so it has FB's low time of 2.70 ns. The late detector's own half
cycle, sample_rise to good_fall, arrives at 2.54 ns against 2.99 ns required, 0.45 ns of slack. Power is the flow's vectorless estimate at its default activity.

### The late detector's half cycle

ref_watch's late detector samples on FB's rise and compares on its fall, so its paths have FB's high time.
While divc held FB high for one CK2 cycle (0.9 ns at the fastest FB, 2.0 ns in lock at N = 20), every such path
missed at the slow corner. The worst, sample_rise to lost_fall, took 0.88 ns from clock to output in dfrtp_1
at ss_100C_1v60, 0.90 ns through XNOR2, NAND2, O22AI and AND2, and 0.36 ns of setup, about 2.2 ns in all, and
even the bare register path to last_rise missed by 0.64 ns. On the RTL of commit a9565e3 with the 0.9 ns
declaration the bench gave -1.267 ns (18.9 CPU minutes), and with fb at 50 MHz and high for 2.0 ns the same
block still missed by 0.19 ns. divc now holds FB high for three CK2 cycles, 2.736 ns at the fastest FB.

The floorplan was chosen on the RTL of commit a9565e3 by runs of the flow's own make. The first row is the
bench run of the first floorplan.

| floorplan | met1 adjustment | CPU min | wall min | routing passes | violations | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|---|---|---|---|---|
| utilization 40, density 0.60, no padding | 0.2 | 37.3 | 37.4 | 6, from 1750 | 0 | -1.289 | 0.247 | 0.224 | 0.101 |
| utilization 25, density 0.40, padding 2 and 1 | 0.2 | 27.4 | 27.3 | 9 from 1018, then an antenna diode and a second routing | 0 | -1.257 | 0.217 | 0.228 | 0.089 |
| utilization 25, density 0.40, padding 2 and 1 | 0.8 | 18.9 | 18.7 | 6, from 648 | 0 | -1.267 | 0.212 | 0.223 | 0.087 |

Slacks are in ns. Without the met1 adjustment, one net broke the antenna rule after detailed routing, and the
flow's antenna repair then ran pin access and detailed routing a second time.
