# Loop model

The behavioural loop runs in ngspice with a Verilog-A ring, XSPICE PFD and comparators, a fitted pump, the
measured filter and the control logic through d_cosim. Each of these takes its numbers from simulations of
the transistor cells at the corner that the model runs at. The library benches/lib/fit.tcl makes those
simulations. You call `fit::measure` inside any signoff command bench whose cells include ring, cp, lpf,
wcmp, pfd, bias, div2, divc and outdrv, and it returns the parameters as a Tcl dict. Benches share no results,
so the loop bench, the transistor loop bench and the table generator each call it in their own run folder.

Bench model_fit runs `fit::measure`, prints its main figures and writes the dict as a table (model.txt in its
run folder). `make model-tables` runs that bench at tt, ss and ff and copies each table to
tests/cases/model_CORNER.txt, for the benches that read a table instead of simulating the cells (the logic
bench). The three corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, R and C high) and ff (1.89 V, -40 C, R and C
low), so the tables reach both ends of the specification's temperature range.

```
source benches/lib/fit.tcl
set model [fit::measure]                          ;# in a command bench: 4 to 5 CPU minutes
set model [fit::read_table tests/cases/model_ss.txt]
fit::frequency $model 3 0.95                      ;# Hz
fit::kvco $model 3 0.95                           ;# Hz/V, negative
fit::pump_current $model 11 0.95 up               ;# A
```

## The model

The model is one ngspice deck a run, written by benches/lib/model.tcl from a parameter dict (from
`fit::measure` or `fit::read_table`). It keeps the loop's structure and puts each cell's measured behaviour
at the corner in place of its transistors. The control logic is the real rtl/, run by Icarus inside ngspice
through d_cosim.

| part | in the model | parameters |
|---|---|---|
| ring, div2 and divc | model/ring.va, one Verilog-A module (below) | ring_fit, ladder VM |
| reference | an XSPICE d_osc clock at 50 MHz, rising first at 5 ns | |
| PFD | two XSPICE d_dff with D = 1, clocked by REF and FB, reset together through an AND gate whose delay gives the measured shortest UP and DN pulse | pfd |
| pump | UP and DN, gated by CP_EN, through 50 ps bridges into two current sources on VCTRL: UP sinks and DN sources the measured current at the code and VCTRL, linear between measured points and between measured codes. Each side conducts only once CP_EN has been high for its measured delay at the code (below) | pump_vctrl, pump, pump_delay |
| lock charge | a current into VCTRL while both pump sides are live: the measured lock charge less what the tables already put in for the reset pulse ((I_dn - I_up) times its width), times fref, linear in VCTRL between VL, VM and VH and flat beyond. It gives the model the static phase offset of the pump's switch charge (about 35 ps at tt with VCTRL near 1.1 V) | lock_charge, pump, pfd |
| filter | R from VCTRL to VINT, C1 on VINT, C2 and the ring's tuning gates on VCTRL, a leak to the rest level | filter, ring_gates, rest |
| force buffer | a conductance C1 / TAU from VINT to the tap that VSEL picks plus the lpf's measured offset at that tap, while VFORCE is high | force, force_offset, ladder |
| ladder | sources at the measured taps, scaled by 1 - PD / VDD, with PD ramped over 200 ns (about the bias cell's start-up) | ladder |
| comparators | for each, two bridges on VINT at its trip and release levels and a latch between them, held low while PD is high, then the measured delay of each edge | comparator |
| logic | rtl/ inside model/host.sv, through d_cosim (Icarus) | |

Beyond the measured span of 0.3 to 1.5 V, the UP current is held at its last value towards VDD and falls
linearly to nothing at 0 V, and the DN current is held towards 0 V and falls to nothing at VDD. A 1 TOhm
resistor from VINT to the measured rest level gives the filter a DC path for the operating point. With the
bias powered down the cells' leakage leaves VINT and VCTRL there (0.78 V at tt, 0.30 V at ss, 0.94 V at ff),
and every run from power-on release starts from it, as the cells do.

The cp cell delivers nothing for tens of nanoseconds after CP_EN rises, longer at higher codes (code 11 at tt:
about 55 ns on the UP side). CP_EN low pulls every unit's gate to its off rail, and when it rises the selected
gates share their charge with VBN and VBP, which starves every unit until the mirrors have recharged them. The
model keeps a timer (node age, 1 V a nanosecond) that runs while CP_EN is high and clears within about a
nanosecond once it falls. Each side's current is switched on once the timer passes that side's delay at the
present code, linear between measured codes, from none at code 0 and flat beyond the last measured code.
A code that changes while CP_EN stays high takes the new code's delay, counted from CP_EN's rise.

### Ring and dividers

model/ring.va holds module pewband_ring. `make model` compiles it with OpenVAF into build/model/ring.osdi,
which signoff loads into every ngspice run (osdi in signoff/pewband.toml's [spice] table).

`model::ring_card` writes the fit of each band in the parameters' ring_fit, and of no other, so a deck can be
written from a `fit::measure -bands` subset. A band left out keeps ring.va's placeholder (a flat 1 ns period),
so `model::check_bands` refuses a run whose band, with the dividers running, is one the card does not hold.
`model::run_case` calls it on every run, and a bench that writes its own deck with the card must call it
on that run's events (d_div_rstb and d_band4 to d_band0).

| port | meaning |
|---|---|
| VCTRL | control voltage |
| BAND4..BAND0 | the count of units switched into the bank, in binary, 0 to 16 |
| NSEL2..NSEL0 | divc ratio minus 6 (N = 12 + 2 nsel) |
| DIV_RSTB | divider reset, low active |
| FB | the divided clock |
| CKA, CKB, CKC | the ring's taps with parameter taps = 1, else held at 0 |
| VDD, VSS | supply |

Band b runs at the period t0_b + t1_b (V - vm) + t2_b (V - vm)^2 on vmin_b..vmax_b, and on its tangent beyond.
The module integrates the divided phase, at f / N, not the ring's own, so a run needs time steps at the
reference rate. FB is a smooth pulse of that phase: it rises at each whole cycle, stays high for 6/N of a
period (three CK2 cycles, as divc's FB does) and its edges take tedge (50 ps, 10 to 90%). While DIV_RSTB is low,
FB stays low and the phase relaxes to its reset value, half a ring cycle past the end of a pulse, within treset
(0.2 ns). FB is therefore still low at release, and its first rising edge comes 6.5 ring cycles short of one
period later, close to divc's rise at CK2 edge R - 2. Nothing in the module is event-driven: OpenVAF compiles
cross, timer, transition, idtmod and absdelay, but wrongly. The phase is held as its distance from the
reference's own phase ramp, which keeps the node small in lock, where the simulator's relative tolerances
then hold it tightly.

The module lands a time point 0.5 ps (tland) after each rising edge of FB through `$bound_step`, so that the
bridge into the PFD sees the edge within 0.5 ps at any step size. ngspice rejects a step that ends with a bound
under 0.9 of that step, so the edge is approached in equal steps of at most hmax, which the deck sets to its
largest step. Falling edges are not landed and reach the logic up to one step late, which only ref_watch sees.
The taps come from a second phase, the ring's own, and are useful only in a run with steps at the ring's rate.

### The logic's host

model/host.sv holds module pewband_host, the rtl's top pewband_ctrl with what the ADC's integrator would do
around it. d_cosim sees one input and one output vector, most significant bit first:

| port | bits |
|---|---|
| in[4:0] | clk_ref, rst_n, fb, cmp_hi, cmp_lo |
| out[28:0] | units[4:0], icp[4:0], cp_en, vforce, vsel[1:0], nsel[2:0], div_rstb, pd, locked, done, out_en, search_fail, cal_fail, state[3:0], out_rstb |

After rst_n rises, the host writes NDIV and START_BAND, and FORCE_BAND, FORCE_ICP and CTRL when a case forces
them, in the first five cycles, while the sequencer still waits in BIAS. It then reads K back, prints it
(`RESULT trim_k`) and holds the register address at STATE. `units` is the count of band bits set: the bank's
units are equal, so the count alone sets the frequency. `done` rises once `locked` has held for a number of
cycles (+hold, 5 by default) or on SEARCH_FAIL or CAL_FAIL, and the deck stops there.

Note three limits of d_cosim with Icarus. The output is one word of 32 bits at most, because the shim keeps
each port in one 32-bit word and a wider port hangs ngspice. A deck that lists fewer or more nets than the
vector has bits only gets a warning, and the bits are then given out from the most significant one, so
out_rstb was added last and a deck written for the 28 bits before it still reads every other output
correctly. `model::check_cosim` refuses a log with that warning, and `model::run_case` applies it. d_cosim's output delay is the deck's largest
step (4 ns), so the logic's outputs follow their clock edge by 4 ns: with a shorter delay, an output that
falls inside a step makes d_cosim cut that step, and ngspice's retry from an earlier time then runs the logic
backwards ("time reversal" in the log).

### Running a case

`model::compile` compiles rtl/files.f with model/host.sv into the bench's folder. `model::run_case PARAMS VVP
CASE` writes the deck, runs it and measures it. CASE is a dict:

| key | meaning |
|---|---|
| name | file name of the run's deck, log and tables |
| ndiv | the NDIV register, N / 2 (6 to 10) |
| start_band | the START_BAND register |
| force_band, force_icp | optional: written with CTRL's FORCE_BAND and FORCE_ICP |
| tstop | optional: the longest run (80 us by default) |
| hold | optional: cycles of lock before done |
| run_on | optional, 1: run to tstop, not to done |
| ref_step | optional, {AT SHIFT}: the reference moves SHIFT seconds earlier (later if negative) over the four half-periods from its first edge at or after AT, each shortened (lengthened) by SHIFT / 4; d_osc takes its control at its edges, so the bump spans exactly those edges |
| clocks | optional, 1: return every rising edge of REF and FB (ref_rise, fb_rise) |
| vint_only | optional, 1: the run's table (NAME.txt) holds VINT alone, which run_case reads in three quarters of the time; by default it holds VINT and VCTRL |

The result holds locked, lock_us (from power-on release at 0.2 us to the last rise of `locked`, or to the end
of a run that did not lock), band and icp at the end, search_code (the code in the last SEARCH), trim_band and
trim_code (the band of the last trim and the code that RELOCK closes the loop with), trim_k, overshoot_pct (see
Loop bench) and cpu_s.

Each run is one ngspice process on one core (taskset, when the machine has it), because ngspice and Icarus's
thread take turns and the switches between them cost half as much on one core. The deck stops itself when
`done` rises, so ngspice prints a pause and an interruption. `model::strip_pause` removes exactly one of each,
and only after ngspice printed that its stop condition was met, before spice::check_log reads the log. Any
other message at the pause is still refused. One such message is the stale "Too many iterations without
convergence" of an operating point that needed gmin stepping, which ngspice prints again in place of "pause
requested". The deck therefore gives VINT, VCTRL and the pump's timer a `.nodeset` at 0 V, where the operating
point finds them with the pump, the force and the ladder off.

The waveform of VINT and VCTRL is written at the simulator's own time points and ends at the pause. A table
resampled to the `.tran` stop would run on in zeros from the pause. run_case takes the table's last time as
the stop, once it agrees with the stop time that the deck echoes (six digits), so a table that ends anywhere
else is refused.

### The linear loop

The bandwidth and peaking after trim come from the fitted linear loop, with C2's pole:

    G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco) / (N s)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    H(s) = G(s) / (1 + G(s))

Here C2 is the lpf's own C2 with the ring's tuning gates (ring_gates) added.

Kvco is the fitted band's local slope at the lock point (the VCTRL where it runs at N x 50 MHz) and Icp is the
mean of the fitted up and down currents at the code and that VCTRL. |H| is evaluated on 500 points a decade
from 1 kHz to 1 GHz. The peaking is the largest |H| in dB, and the bandwidth the last crossing of -3 dB,
refined by bisection.

The code after trim is the logic's formula (Control logic, Trim) on the FB counts that the fitted ring gives
over 256 reference cycles at VTA and VTB. A count is the whole part of its exact value or one more, as the
window's phase falls, so each band and N has up to four codes, and the loop is evaluated at each.

## Parameters

The table is plain text in SI units, one record a line. A `#` at the start of a word begins a comment.

| record | values | meaning |
|---|---|---|
| corner | name | the corner the cells were simulated at |
| vdd, temp | V, C | its supply and temperature |
| ladder | VL VTA VM VTB VH | the bias cell's taps |
| comparator hi | TRIP RELEASE DELAY_TRIP DELAY_RELEASE | CMP_HI rises when VINT > TRIP and falls when VINT < RELEASE |
| comparator lo | TRIP RELEASE DELAY_TRIP DELAY_RELEASE | CMP_LO rises when VINT < TRIP and falls when VINT > RELEASE |
| filter | R C1 C2 | the lpf cell's series R, integrating C1 and ripple C2 |
| ring_gates | C | the capacitance that the running ring puts on VCTRL |
| rest | V | VINT and VCTRL at the operating point with PD high, VFORCE and CP_EN low |
| force | TAU | time constant of VINT while VFORCE pulls it to a tap |
| force_offset | VTA VM VTB | where VINT ends when forced to each tap, less the tap (V) |
| pfd | RESET_PULSE | shortest UP and DN pulse with REF and FB together |
| pump_vctrl | V1 ... Vk | the pump's VCTRL points (0.3 to 1.5 V) |
| pump | CODE up I1 ... Ik dn I1 ... Ik | current magnitudes at each point, a row per measured code (1, 4, 11, 20, 31) |
| pump_delay | CODE UP DN | time from CP_EN's rise until each side delivers half its charge, at the lowest, middle and highest pump codes (1, 11 and 31) |
| lock_charge | CODE V1 Q1 V2 Q2 V3 Q3 | net charge a reference cycle that the pfd and pump put into VCTRL with REF and FB together, at VL, VM and VH, at the middle measured code |
| ring_vctrl | V1 ... Vm | the ring's VCTRL points, VL - 0.1 V to VH + 0.1 V |
| ring | BAND F1 ... Fm | CKA frequency at each point, a row per band (0 to 16) |
| ring_fit | BAND VMIN VMAX T0 T1 T2 | period T(V) = T0 + T1 (V - VM) + T2 (V - VM)^2 on VMIN..VMAX, its tangent beyond |

`fit::read_table` refuses a table with a missing, repeated or unknown record, a wrong count of values, a value
that is not a finite decimal number, a ring or ring_fit row missing between band 0 and the last band, a ladder
out of order, a comparator that releases on the wrong side of its trip, any current, capacitance or delay
that is not positive, a forced end more than 30 mV from its tap, and a pump_delay row missing for the lowest or highest pump
code, given for a code without a pump row, or outside 0 to 1 us. `fit::write_table` formats the dict and reads the text back before it writes, so it never
writes a table that the reader would refuse. A table therefore holds every band from 0 up, and a dict
measured with `-bands` that leaves out a lower band can be used in Tcl but not written. The dict from
`fit::measure` also holds fit_residual_pct, the worst residual of the ring fits, which the table carries as a
comment.

| procedure | returns |
|---|---|
| `fit::measure ?-bands LIST? ?-codes LIST?` | the whole dict at this corner, all bands and codes by default |
| `fit::ladder`, `fit::ring LADDER ?BANDS?`, `fit::ring_gates LADDER`, `fit::rest`, `fit::pump ?CODES?`, `fit::filter LADDER ?GATES?`, `fit::comparators LADDER`, `fit::pfd LADDER`, `fit::pump_delay LADDER RESET_PULSE ?CODES?`, `fit::lock_charge LADDER CODE` | one part of the dict each (the force run loads VCTRL with GATES, 0.3 pF unless given) |
| `fit::read_table PATH`, `fit::write_table MODEL PATH ?COMMENTS?` | the dict from a table, a table from the dict |
| `fit::frequency MODEL BAND V` | CKA frequency from the band's fit, in Hz |
| `fit::kvco MODEL BAND V` | local df/dV from the fit, in Hz/V (negative) |
| `fit::pump_current MODEL CODE V up\|dn` | pump current in A, linear between VCTRL points and between measured codes; outside both it is an error |

### Values at each corner

From `make model-tables` on the tree of commit bdc10fe (tests/cases/model_tt.txt to model_ss_cold.txt),
bench model_fit at each corner, cells as schematics (netlists built from cells/ by `make netlist`) and the
extracted ring.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| VL / VM / VH (V) | 0.809 / 1.079 / 1.349 | 0.770 / 1.026 / 1.282 | 0.849 / 1.133 / 1.417 | 0.769 / 1.025 / 1.282 |
| CMP_HI trip / release (V) | 1.3486 / 1.2918 | 1.2809 / 1.2099 | 1.4160 / 1.3669 | 1.2785 / 1.2281 |
| CMP_LO trip / release (V) | 0.8093 / 0.8650 | 0.7700 / 0.8391 | 0.8488 / 0.8969 | 0.7682 / 0.8156 |
| comparator delays, HI trip / release, LO trip / release (ns) | 19.5 / 12.2 / 25.4 / 26.5 | 22.3 / 16.5 / 28.0 / 31.7 | 16.4 / 8.8 / 21.9 / 21.7 | 24.3 / 12.0 / 32.5 / 29.0 |
| R (kOhm) / C1 (pF) / C2 (pF) | 20.00 / 50.08 / 1.603 | 23.88 / 56.21 / 1.799 | 16.76 / 44.27 / 1.417 | 21.89 / 56.21 / 1.799 |
| force time constant (ns) | 16.0 | 20.7 | 11.9 | 22.4 |
| PFD reset pulse (ps) | 212.9 | 267.0 | 170.5 | 281.7 |
| pump at code 11 and VM, up / dn (uA) | 27.38 / 27.01 | 28.38 / 28.14 | 28.46 / 27.85 | 19.38 / 19.30 |
| band 0 at VL / band 16 at VH (MHz) | 1585 / 401.6 | 1277 / 321.8 | 2030 / 529.4 | 1250 / 300.4 |
| Kvco of band 0 at VM (MHz/V) | -681 | -574 | -830 | -582 |
| ring's tuning gates on VCTRL (pF) | 0.164 | 0.145 | 0.155 | 0.170 |
| rest level of VINT with PD high (V) | 0.777 | 0.301 | 0.945 | 0.855 |
| forced end less the tap, VTA / VM / VTB (mV) | -1.54 / -4.51 / -7.92 | -1.43 / -4.49 / -7.94 | -1.79 / -4.77 / -8.28 | -0.56 / -3.18 / -6.48 |
| pump delay after CP_EN at code 11, up / dn (ns) | 49.2 / 46.8 | 24.3 / 65.6 | 48.2 / 46.0 | 74.6 / 70.1 |
| worst ring fit residual (% of the period) | 0.33 | 1.04 | 0.10 | 0.94 |

## How each parameter is measured

Every deck includes the corner's model sections and the cells from signoff, runs on one thread, solves with
KLU (the same waveforms as the default solver in 4 to 14% less CPU time) and ends with a marker that
spice::run checks. REF, FB and VFORCE come from a kit clkbuf_4 driven by a source with
100 ps edges, and each comparator output drives a clkbuf_4 input. Codes that stay constant during a
measurement (BAND, ICP, UP or DN held on) are sources. Any failed run, missing measure, value that is not a
finite number or check that fails raises an error, and nothing returns a default.

**Ladder.** An operating point of the bias cell with PD low, with its consumers on IREF and the taps (wcmp,
lpf and cp). IREF must sit at a diode's voltage (0.4 to 1.2 V) and the taps must rise from VL to VH below VDD.
The comparators' outputs get a `.nodeset` at 0 V, where VINT at VM leaves them, because without it the
operating point needs gmin stepping at ff, which spice::run refuses.

**Ring.** The ring cell drives div2 on CKA (RSTB high, its CK2 loaded with 7 fF for divc's input inverter) and
outdrv on CKA, CKB and CKC (OUT_EN low, the pin loaded with 58 fF for its wire and four clkbuf_4 inputs), as
pll_core wires them. No node inside a cell has an initial condition. The supply ramps from 0 V in 1 ns and
starts the ring in band 0, whose first rising edge on CKA comes within 3.1 ns at every corner. At 6 ns the
thermometer code steps to the band under test, because a slow band started from the ramp takes about 17 ns
(band 16 at tt). VCTRL then
steps through six points from VL - 0.1 V to VH + 0.1 V, with a plateau at each. The period is steady from the
first whole cycle after a step, so each plateau settles for one period and measures over about 3.2. div2 loads
CKA unequally on alternate cycles and consecutive periods differ by about 0.4%, so only an even count of
periods is averaged. The time step is fixed at 1/52.5 of the band's shortest period (at least 50 steps a cycle,
checked after the run).

A probe run first measures bands 0, 8 and 16 at both ends of the span, and every band's period estimates
come from it by Lagrange interpolation across bands. A straight line from band 0 to band 16 is not enough,
because the period grows faster than linearly with the band. With it, band 2 at ss ran at 49.7 steps a cycle.
All 17 bands run as separate transients in one deck.

Each band's period is fitted by least squares with a quadratic in V - VM. The run fails if a window holds
fewer than three rising edges (the ring did not oscillate), if the period does not grow with VCTRL, if the
fitted slope is not positive at both ends, or if any point lies more than 2% of its period from the fit. The
quadratic cannot follow the onset of the tuning, which lies between VL - 0.1 V and VL at ss (125 C). Below the
onset the period barely changes (35 ps between the first two points, against 70 ps a step above it), so the
worst residual at ss is 1.26%, at the second point. Against the measured points, the fit's slope is up to
1.65 times too steep between VL - 0.1 V and the second point (VL + 0.04 V) and 0.81 to 0.91 times the measured
slope over the next segment, up to VM - 0.07 V. At tt the fit's slope stays within 0.91 to 1.14 times the
measured one on every segment, and at ff within 0.92 to 1.06. A model that needs the local Kvco near VL at ss
can interpolate the ring rows, which hold the measured points.

**Pump.** The cp cell with the bias cell's IREF, CP_EN high and VCTRL held by a source, through which the
current is read. A `.dc` sweep of VCTRL from 0.3 V to 1.5 V in 0.2 V steps runs with UP held on (the pump
sinks) and with DN held on (it sources), at codes 1, 4, 11, 20 and 31. A current of the wrong sign at any
point fails the run. Every result is echoed after the last sweep, because ngspice's notes on stderr share
the log and split a line of results at ff.

**Filter.** R is the DC current with VCTRL and VINT held 0.2 V apart about VM. C2 and C1 are the imaginary
part of the admittance at 1 MHz of VCTRL with VINT held and of VINT with VCTRL held. They are the cell's own
capacitors and do not include the ring's tuning gates on VCTRL (about 0.3 pF). For the force, three copies of
the lpf on one bias cell have VSEL at 00, 01 and 10. In each, VINT and VCTRL start at 0.3 V (an initial
condition on the top-level nets), VFORCE rises at 20 ns, and VINT is pulled to VM, VTA or VTB through the
lpf's buffer. The comparators load VINT and a 0.3 pF capacitor stands for the ring's gates on VCTRL. TAU is
the time constant of an exponential fitted to ln(1 - x) over the part of the step to VM between 10 and 90%.
Each offset is the mean of VINT less the mean of its tap over the last 20 ns of the 250 ns run. The run takes
steps of up to 0.5 ns and is resampled every 0.1 ns before the fit. Against fixed 0.1 ns steps this moved TAU
by 0.1% (15.11 to 15.09 ns at tt) and the offsets by under 0.1 uV, in under half the CPU time. The run fails
unless every VINT starts within 20 mV of 0.3 V and ends within 30 mV of its tap.

**Ring gates.** The ring runs as in its sweep, in band 8, with VCTRL held by a source at VM and moved 20 mV
either way by a 50 MHz sine from 20 ns on. The capacitance is the current through the source correlated
with the sine's derivative over four whole periods from 30 ns, divided by the derivative's amplitude. The
ring's own edges, and the frequency that follows VCTRL, carry no net charge over a period. The ring must show
at least 20 rising edges in that window and the capacitance must be positive.

**Pump start.** For each pump code, two copies of the cp cell, each with its own bias cell and VCTRL held at
VM by a source, see CP_EN rise from a kit clkbuf_4 at 20 ns. From 10 ns after that, every 20 ns, both
switches get the pulses that the PFD gives for a phase error of 2 ns: one side the error with the reset
pulse, the other the reset pulse alone, with 50 ps edges. The first copy leads with UP and the second with
DN. Each cycle's net charge, integrated through the source from 1 ns before its pulses to 1 ns before the
next, is divided by the settled charge, the mean over the last quarter of the run. The delay is the time from
CP_EN's rise at which that fraction first reaches one half, interpolated between cycles from none at the rise.
The fraction can overshoot for a while before it settles (up to twice the settled charge at code 31, on the
side that recovers first), so no measure of the charge lost is taken. The lower codes run together over
400 ns. A code whose mean charge over the last quarter differs from that over the quarter before by more than
1%, or is not positive, is run again over twice the span, up to 3.2 us, and the fit fails after that. The
highest code runs alone after them, because code 31 never settled within 400 ns and its first run was thrown
away. Its first span is 400 ns doubled until it holds four times its delay drawn on a line through the two
codes below it (138 ns at tt, so 800 ns), which starts the two quarters that the check compares at twice the
delay.

**Comparators.** One wcmp instance watches a VINT that ramps at 10 mV/us from VH - 0.15 V to VH + 0.03 V and
back, a second one a VINT that ramps from VL + 0.15 V to VL - 0.03 V and back, both on one bias cell. TRIP
and RELEASE are VINT at the output's crossings of VDD/2. The ramp moves each level by its delay times
10 mV/us, under 0.4 mV. The delays come from a second run in which VINT steps in 1 ns from 20 mV past the
release to 20 mV past the trip and back, measured from the step's midpoint to the output at VDD/2. Each
output must show exactly one rise and one fall, each in its window, and the far comparator of each instance
must not move.

**PFD.** REF and FB come from two identical clkbuf_4 drivers, so their edges coincide, at 250 MHz. UP, UPB,
DN and DNB drive the cp cell at code 11 with VCTRL held at VM. The first edge only wakes the cell, because its
operating point may leave the reset loop half way. The next two edges must each give one whole UP and one
whole DN pulse, and RESET_PULSE is the shortest of the four widths at VDD/2.

**Lock charge.** The pfd and the cp at the middle measured code, fed from the bias cell, get REF and FB from
one source through two kit buffers, 50 MHz with 100 ps edges, so that they pulse together every cycle. VCTRL is
held by a source at VL, VM and VH in turn, and the charge into that source over the last two of four cycles,
halved, is the charge a cycle. The runs use gear with steps of 10 ps at most. Trap with 50 ps steps gave three times the charge, which is the numerical error that
also put a false offset into loop_tr's run A, and gear with 50 ps steps gave more than twice it at VL.

## Loop bench

Bench loop (benches/loop.tcl, `make bench-loop CORNER=c`) holds the model's rows: lock_time, bandwidth_low,
bandwidth_high and peaking. It measures the model's parameters from the nine cells at its own corner
(`fit::measure`), compiles the logic and runs 85 cold starts, one for every N (12 to 20) from every start
band (0 to 16). Each starts at power-on release with the register writes above and stops five cycles after
`locked` rises, on a failure, or at 80 us. It then evaluates the linear loop after trim at every N and usable
band, a band that holds N x 50 MHz inside its comparator window (CMP_LO's trip to CMP_HI's). It prints a
line for each cold start and for each N and band as it goes.

| figure | meaning |
|---|---|
| lock_us | the longest time from power-on release to lock over the 85 cold starts. A start that has not locked when its run ends prints its own lock_us line with the end time, which fails the row |
| lock_worst_n, lock_worst_band | N and start band of that start |
| unlocked_starts | starts that did not lock |
| bw_min_mhz, bw_max_mhz, peaking_db | least and greatest -3 dB bandwidth and greatest peaking of the linear loop, over every N and usable band at every code its trim can give, and over the band and code each cold start locked with |
| search_gain_max | the loop gain in search, Icp . \|Kvco\| / N at the search code and the lock point of every N and usable band, over the nominal 27.5 uA x 400 MHz/V / 20 (design review, T3: at most 2) |
| search_overshoot_pct | the largest excursion of VINT past the lock point of its band (the fitted VCTRL at N x 50 MHz), from the end of the last force to VM in search to the start of the trim, over the comparator window, in any cold start |
| overlap_min_pct | the least overlap of adjacent bands across the comparator window, from the fit, beside which the overshoot is read |
| trim_code_differences | cold starts whose trimmed code lies outside the codes that the logic's formula gives on the fitted ring, counted where the force leaves VINT (the tap plus its offset) |
| cpu_min | CPU minutes of the whole bench, the fit and every run included |

### Results

Each figure is from bench loop as `.ci/run` ran it from a fresh clone (signoff run, the nine cells as
schematics built from cells/ by `make netlist`), with the fit made in the same run.

| figure | row and limit | tt | ss | ff |
|---|---|---|---|---|
| lock_us, worst of 85 starts (N, start band) | lock_time <= 40 | 34.47 (20, 16) | 34.81 (20, 16) | 33.01 (12, 0) |
| bw_min_mhz | bandwidth_low >= 1 | 2.173 | 2.614 | 1.837 |
| bw_max_mhz | bandwidth_high <= 4 | 2.817 | 3.789 | 2.164 |
| peaking_db | peaking <= 2 | 0.761 | 1.035 | 1.047 |
| search_gain_max | at most 2 (design review, T3) | 1.135 | 1.744 | 0.881 |
| search_overshoot_pct | below overlap_min_pct | 0 | 0.24 | 0 |
| overlap_min_pct | | 48.24 | 48.15 | 50.99 |
| unlocked_starts, trim_code_differences | | 0, 0 | 0, 0 | 0, 0 |
| CPU minutes of the whole bench | | 8.7 | 8.1 | 9.4 |

The CPU time depends on the machine's load: these runs shared the machine's eight cores with the other
benches of the sign-off run.

Every cold start locked, and every trimmed code lies among those the formula gives on the fitted ring. At ff
and N = 12 the count difference between the taps is only 16, so one count either way moves the code
between 25 and 29 (1.83 to 2.13 MHz in band 14). The search can end in a band whose lock point lies near the
window's edge. The trim then steps the band and relocks with the code it trimmed (ss, N = 20 from band 16:
search in band 2, lock in band 1), which is why bw_min_mhz, bw_max_mhz and peaking_db include each start's
final band and code.

In search, VINT passed the lock point of its band by at most 0.24% of a span (ss), far inside the least
overlap of 48%. At the search gain the loop is overdamped, and VINT, the integrating node, approaches its
lock point with hardly any overshoot.

The planted fault in the pump (its reference mirror drawn as one unit where it needs four, a quarter of the
current at every code) takes bw_min_mhz to 0.54 to 0.65 MHz over the three corners (the fault run of
`.ci/run`), so bandwidth_low fails at every corner. In the first model's run of the fault (before the pump's
start, the forced ends, the gates and the rest level were fitted) lock_time failed too (54.89, 56.77 and
45.63 us) and at ff peaking (2.75 dB). With the loop less damped, VINT then overshot in search by up to 7.7%
of the window at ff, recomputed from that run's saved waveforms with the definition above.

As a check of the model against its own linear loop, a run of `model::run_case` at tt (N = 20, band 3 and
code 12 forced, the reference moved 1.5 ns earlier once locked) gave a phase error whose extreme was -164 ps
at 0.34 us after the step. The linear loop gives -133 ps at 0.36 us, and the two agree within 2 ps from
1.6 us on (about -32 ps there). The agreement with the transistors is row model_agreement, from bench loop_tr.

### CPU time

The fit takes about half of the bench's CPU time, the 85 cold starts the rest and the linear loop a few seconds.
`fit::measure` prints its CPU seconds by step when it ends, and each cold start prints its own. From
`signoff sim` of bench loop at each corner on a copy of the tree, on the extracted ring:

| step | tt | ss | ff |
|---|---|---|---|
| ring probe and sweep, 17 bands at 6 points (s) | 122.4 | 137.4 | 119.3 |
| lock charge (s) | 29.1 | 29.8 | 30.7 |
| pump start (s) | 20.2 | 22.5 | 25.4 |
| ring gates (s) | 15.1 | 21.9 | 19.5 |
| comparators (s) | 8.7 | 16.8 | 8.8 |
| filter, pfd, pump, ladder and rest (s) | 12.1 | 15.3 | 18.8 |
| the whole fit (min) | 3.5 | 4.1 | 3.7 |
| 85 cold starts (s) | 202 | 176 | 172 |
| cpu_min | 7.24 | 7.32 | 6.91 |

The same decks took 20 to 30% more or less CPU time in other runs, with the machine's other cores busy or
idle (the cold starts 150 to 218 s), so a figure here is good to about a quarter.

The ring's sweep is set by the rule of 50 steps a cycle, the two whole periods that each plateau must hold
and the 17 bands, and each step costs about four Newton iterations of some 180 transistors (ring, div2 and
outdrv). A cold start takes 1.8 to 2.6 s, and most of its time points come from the closed loop. Each edge of
the pump's 50 ps ramps is a breakpoint, after which ngspice restarts with a step of a few picoseconds and
doubles it back to 4 ns, so a closed-loop reference cycle takes about 20 points against 5 with the loop open.
d_cosim advances Icarus at every accepted point, and in a run profiled without taskset the switches to the
logic's thread took about 40% of the time.
