# The closed loop: pll_core and the transistor loop bench

blocks/pll_core.spice wires the nine leaf cells by name and has no devices of its own. Every signal of the
control logic is a port, so a bench can drive it from the logic in d_cosim or hold it with a source. The
bench `loop_tr` checks the closed loop with the logic acting at each corner. It runs the specification's two
runs in place of one whole transistor settling run, runs the model on the same start, and compares the two.
The whole transistor settling run is a make target of its own, because it takes hours.

## pll_core

| port | from | meaning |
|---|---|---|
| REF | bench | 50 MHz reference, to the pfd |
| DIV_RSTB | logic | divider reset, low active |
| PD | logic | bias power-down |
| CP_EN | logic | pump enable |
| VFORCE, VSEL1, VSEL0 | logic | filter force and its tap |
| OUT_EN | logic | pin gate |
| OUT_RSTB | logic | outdrv's resynchroniser clear, low active (the logic's out_rstb) |
| NSEL2..NSEL0 | logic | divc ratio minus 6 |
| ICP4..ICP0 | logic | pump code |
| BAND18..BAND0 | logic | ring band, thermometer |
| FB | divc | divided clock, to the pfd and the logic |
| CMP_HI, CMP_LO | wcmp | window comparators on VINT, to the logic |
| CLKOUT | outdrv | the pin |
| VCTRL, VINT | lpf | the filter's two nodes, brought out for the benches |
| VDD, VSS | | supply |

The internal nets are UP, UPB, DN and DNB (pfd to cp), IREF (bias to cp and wcmp), VL, VM, VH, VTA and VTB
(the bias ladder), CKA, CKB and CKC (ring taps) and CK2 (div2 to divc). The comparators watch VINT, C1's node,
which is free of C2's ripple. The ring is tuned from VCTRL.

## Why two runs

A whole transistor loop runs at about 1.3 s of CPU per simulated ns on this machine, because the ring needs 50
time steps a cycle. From power-on release to lock and a 1 us hold the logic takes about 6.6 us, which comes to
about 2.5 hours a corner. The specification allows two runs in its place when one would take over 30 minutes,
and the design review (T5) asks the same of any loop bench over 15 minutes. loop_tr therefore makes these
runs at each corner:

| run | what is simulated | what it shows |
|---|---|---|
| model run | the whole behavioural model (benches/lib/model.tcl) with the real logic | the model's own step response |
| run A, the settling run | the fitted ring and dividers (model/ring.va) with the pfd, cp, lpf, wcmp and bias cells, and the real logic | settling, residual phase and frequency error, lock |
| run B | pll_core on the nine cells for ten reference cycles, started in lock | the divider's count, the sign of the correction, the pin, the power |

The whole transistor settling run (`make loop-full`) uses the same logic, registers and start as run A and
prints the same figures.

## Fit, band and code

The bench fits what it needs at its own corner with benches/lib/fit.tcl. A first ring fit of bands 0, 8 and 16
locates 1 GHz at VM by a quadratic in the band, since equal units give nearly equal steps in period. Then
`fit::measure` fits the three bands around it, and the pump at the code that the trim would give on the first
fit. From that fit the bench takes:
- the band that holds 1 GHz nearest VM inside the comparator window (a band at either end of the three fails
  the bench, because one beyond it might lie nearer);
- the code that the logic's trim formula gives from the fitted ring, with both counts taken at their exact
  values (the trim itself gives this code or one of its neighbours, as the window's phase falls).

Every run forces that code from before CP_EN first rises, so the model needs the pump at that code alone. When
the trim on the second fit gives another code, the bench measures the pump's table, start delay and lock charge
again at that code before any run. At tt, ss and ff both fits give the same code (11, 9 and 14).

The model's ring card holds the fitted bands only. Only the forced band runs, and every run checks from its
events that the band never leaves it after PRESET and that the dividers never ran in a band without a fit.

## The runs with the logic acting

The model run, run A and the whole transistor run all start from power-on release at 0.2 us with the same
register writes, played by model/host.sv as the ADC's integrator would:

| register | value |
|---|---|
| NDIV | 10 (N = 20) |
| START_BAND, FORCE_BAND | the band above |
| FORCE_ICP | the code above |
| CTRL | ENABLE, FORCE_BAND and FORCE_ICP set |

The logic waits 2 us in BIAS, forces VINT to VM in PRESET and releases the dividers there after four cycles.
With FORCE_ICP set, SEARCH closes the loop at once at the forced code and waits for frequency lock, then
RELOCK and LOCKED follow two good 64-cycle counts later. The run stops 200 cycles (4 us) after LOCKED,
because with the trim constant K = 358 the tail that the filter's zero leaves decays with about 1 us. The
step that the bench measures starts at the loop's close, the last rise of CP_EN before LOCKED. Its size is
what the dividers' release gives: FB runs open for four cycles while VCTRL still climbs towards VM, and its
first edge follows the ring's phase at the release, so it arrives up to a few nanoseconds away from REF.

The ring's phase at the release depends on a few millivolts of VCTRL over the microseconds before it, so the
step in run A lies within about a ring period of the model's, never exactly on it. When the model's step is
under 3 ns, REF is moved during the open cycles (its four half-periods from 60 ns before the close each
change by a quarter of the move) so that the model's step becomes 3.5 ns, and run A gets the same move. After run A the
model is run again with its REF moved so that its step equals run A's within 20 ps, and only then compared.
A move that would have to start before the dividers' release stops the bench, since the release follows REF.

The forced code stands in for the logic's own trim. The trim leaves FB running open for about 12 us, so the
step at RELOCK's close would land anywhere within a reference period and differ by nanoseconds between the
model and the cells (1 mV of force offset moves it by about 4 ns), and the comparison would be between two
different steps.

In run A and the whole run REF is the model's 50 MHz clock through a 50 ps bridge and a kit clkbuf_4. FB from
the fitted ring goes through a clkbuf_4 as well, so both pfd inputs have real edges. The logic's other outputs
reach the cells through 1 kOhm, about a kit gate's output resistance. Each comparator output carries 2.1 fF, a
kit flip-flop's input. In run A the ring's tuning gates are the capacitance that the fit measures on VCTRL
with the ring running (0.15 to 0.18 pF). No cell holds an initial condition: the run starts from its operating
point, with a `.nodeset` of the comparators low and the filter at VM that spares the operating point gmin
stepping at tt. With the bias powered down, the cells' leakage leaves VINT and VCTRL at about 0.78 V at tt
there, and the model starts from the same level, which the fit measures (record rest).

Run A is integrated by gear. With trap at trtol 7 (the setting that spares XSPICE's trtol 1, four times the
time points) and 4 ns steps between edges, the pump's charge a lock cycle came out at twice its value, and run
A settled to a static offset of -82 ps at tt where the cells need about -35 ps. Gear at the same settings
gives -34.5 ps. The model carries the same charge a lock cycle, measured by the fit (doc/model.md, lock
charge), so that both settle to the same offset. Run A now runs at trtol 3. At 7, its tail at ss_cold held the phase
error at -114 ps for about a microsecond and then dropped it, at 4 ns and at 0.125 ns steps alike, which put
model_agreement at 53%. At trtol 1, 2 and 3 the tail decays as the model's does, and the three agree within
15 ps. Run A then takes about 140 CPU seconds in place of 105. Run B's transistor ring keeps trtol 7.

Run A is solved by KLU, which takes the same time points as Sparse 1.3 for 23% less CPU (run A's deck at tt
under both solvers one after the other). Run B is solved by Sparse 1.3, although KLU saved 14% there, because
KLU's source stepping failed on run B's operating point at ss_cold with the ladder at 0.45 to 0.75 VDD. Run
B's source stepping starts at once, without a first Newton attempt (noopiter): after a failed first attempt it
failed at ss_cold under either solver, and started at once it converges at every corner under Sparse 1.3. The operating point is taken by source stepping wherever Newton alone
fails. Under KLU, gmin stepping failed on run A's operating point at ff, and Sparse 1.3 had needed gmin
stepping there too and had left the pfd's flip-flops at their metastable mid-rail point (UP and DN at 1.36 V).
Both runs now also hold the pfd's flip-flops cleared through the operating point (`.ic` on QU and QD), where
REF and FB low leave either state possible.

## Run B

Run B holds the codes at their LOCKED values with constant sources: the logic changes none of its outputs
while lock holds, so ten locked cycles need no logic. VCTRL and VINT are preset (`.ic` on pll_core's ports) to
the voltage at which the extracted ring runs at 1 GHz in pll_core, which the ring probe below measures in the
same bench run. From the operating point, DIV_RSTB rises at 1 ns, which starts the ring and the dividers. The
run pauses at FB's first rising edge and starts REF 200 ps after it, through a clkbuf_4, so FB leads by about
300 ps at the pfd. OUT_RSTB rises 0.3 ns after REF's second edge, as the logic's reset synchroniser releases
it, and OUT_EN opens 0.3 ns after REF's fifth edge, once outdrv's duty corrector has settled. The run stops one
nanosecond after REF's eleventh edge. The pin drives four clkbuf_4 inputs, each into 10 fF, and 50 fF of wire.

### The preset

The ring fit is a quadratic over the whole tuning range, and at the lock point it misses the extracted ring by
0.05 to 0.73% of the frequency. Started there, FB drifted by 0.5 to 0.9 ns over the ten cycles, which is more
than the correction, and the error passed through zero. The ring probe therefore measures the preset
directly. It simulates pll_core's own instances of ring, div2, divc and outdrv, taken from
blocks/pll_core.spice, with run B's codes, DIV_RSTB released at 1 ns and outdrv held cleared, so the ring sees
the loads it has in run B. VCTRL comes from a source in three plateaus: the ring fit's 1 GHz voltage and 25 mV
either side. On each plateau the bench takes CKA's mean period over at least eight whole periods, an even
count, because div2 loads alternate cycles unequally. The quadratic through the three points gives the
voltage for a 1 ns period. When 1 GHz lies outside the plateaus, the next probe is centred on the estimate
from the nearer two points, and the bench stops after three probes. The mean of two consecutive periods on a
plateau stays within 0.1 ps of the plateau's mean, so the preset leaves the ring within a few tens of ppm of
1 GHz, which is under 10 ps of drift over the ten cycles. The probe costs under a tenth of run B's CPU time,
because it carries about half of pll_core's transistors for a fifth of run B's length.

### The correction

The ring's start pulls VCTRL down by about 20 mV. It recovers through R with a time constant of about 35 ns
(R times C2 and the ring's gates), and draws 0.3 to 0.6 mV from C1 as it does. For the first two cycles after REF starts the ring therefore runs fast, and
FB's lead grows by 30 to 130 ps before the pump turns it. Both effects oppose the correction that a leading FB
asks for.

correction_sign is 1 when both of these hold:
- VINT moves the way the first error asks, so its mean over the last reference cycle less its value at FB's
  first edge, times the first error and Kvco, is positive (with FB leading and Kvco negative, VINT must rise);
- the phase error moves towards zero, so the last error less the first has the opposite sign to the first.

VINT is C1's voltage, which over these cycles only the pump's net charge can move in the correcting direction.
VCTRL is not used, because it carries the pump's pulses and the relaxation of the start's kick. With the
ring's own drift under 10 ps and the start's effects against it, a right sign on both is the pump's own.

## Figures

| figure | run | meaning | row and limit |
|---|---|---|---|
| phase_error_ps | A | worst \|FB - REF\| of the FB edges in the last 1 us, which lie inside LOCKED | loop_lock_tt, loop_lock <= 100 |
| freq_error_ppm | A | FB's mean period over the last 1 us against 20 ns | loop_frequency <= 100 |
| settle_us | A | from the loop's close to the last FB edge with \|FB - REF\| > 100 ps | - |
| init_error_ps | A | FB - REF of the first FB edge after the close (positive: FB lags) | - |
| lock_us_tr | A | power-on release to LOCKED | - |
| band, icp | all | the forced band and code | - |
| model_error_pct | model, A | the larger of the relative differences, model against run A, of the peak \|FB - REF\| after the close and of the settling time to 100 ps, with the model given run A's step at the close | model_agreement <= 20 |
| preset_shift_mv | probe | run B's preset less the ring fit's 1 GHz voltage | - |
| count_errors | B | FB periods in the ten cycles whose count of CKA periods is not 20 | - |
| correction_sign | B | 1 when VINT and the phase error both move the way the first error asks, else 0 | - |
| phase_change_ps, vint_change_mv, vctrl_change_mv | B | the last error less the first, and VINT's and VCTRL's mean over the last reference cycle less their value at FB's first edge | - |
| min_pulse_pct | B | narrowest pin pulse while OUT_EN is open, over 1 ns | pulse_loop >= 40 |
| closed_pin_edges | B | pin edges before OUT_EN opens | - |
| power_mw | B | VDD times the supply's mean current over the last five cycles, pin load included, REF's buffer excluded | power <= 20 (tt) |
| cpu_min | all | CPU minutes of the whole bench | - |

The step response is an overdamped recovery from a phase and a frequency step, with hardly any overshoot,
so the comparison takes its peak and its settling time. The measurement procedures (`step_response`,
`agreement`, `cycle_counts`, `time_mean`) have their tests in tests/loop_tr.tcl.

## Results

Each figure names its run. The runs are bench loop_tr in the `.ci/run` of commit 59db6ad, on the extracted
ring and the other cells' schematics. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, R and C high), ff (1.89 V,
-40 C, R and C low) and ss_cold (1.71 V, -40 C, R and C high).

| figure | tt | ss | ff | ss_cold | run |
|---|---|---|---|---|---|
| band | 3 | 1 | 6 | 1 | fit |
| pump code | 10 | 9 | 13 | 8 | fit |
| phase_error_ps | 42.95 | 50.48 | 30.25 | 27.54 | A |
| freq_error_ppm | 4.653 | 2.756 | 0.01893 | 8.849 | A |
| init_error_ps | -3569 | -7384 | -3628 | 3468 | A |
| settle_us | 3.536 | 4.336 | 2.636 | 4.096 | A |
| lock_us_tr | 5.27 | 5.268 | 5.271 | 5.267 | A |
| model_error_pct | 6.361 | 6.723 | 5.772 | 6.206 | model against A |
| preset_shift_mv | -2.867 | -7.642 | -0.3792 | -2.276 | probe |
| count_errors | 0 | 0 | 0 | 0 | B |
| correction_sign | 1 | 1 | 1 | 1 | B |
| phase_change_ps | 204.7 | 314.9 | 185.1 | 197 | B |
| vint_change_mv | 0.4148 | 0.3614 | 0.7231 | 0.1735 | B |
| vctrl_change_mv | 20.94 | 20.28 | 18.29 | 14.44 | B |
| min_pulse_pct | 49.3 | 48.93 | 49.38 | 40.03 | B |
| closed_pin_edges | 0 | 0 | 0 | 0 | B |
| power_mw | 3.318 | 2.797 | 4.067 | 2.542 | B |
| cpu_min | 6.227 | 5.549 | 6.854 | 6.136 | all |

On the tree of commit 3597b6d, the ring probe found the extracted ring at 997.0, 992.7 and 999.5 MHz at the
ring fit's 1 GHz voltage at tt, ss and ff. From the measured preset, FB's error moves from -282 to -338 ps at the first edge towards zero in
every corner, after the start's push of 30 to 130 ps, and ends between -21 and -77 ps.

The residual phase and frequency errors resolve to about 4 ps and 5 ppm, and the step at the close to about a
ring period. Run A's deck at tt gave 25.2 ps and 0.9 ppm under Sparse 1.3 and 28.7 ps and 4.8 ppm under KLU,
because the tail's last small step falls on the first edges of the held window. The step at the close moved by
50 to 75 ps between the two solvers at tt, since the ring's phase at the dividers' release follows VCTRL's
numerical history over two microseconds, and the model is matched to run A's own step in either case.

Run A settles to a static offset of about -25 ps at tt, the pump's charge a lock cycle at VCTRL 1.09 V, and
the model, which carries that charge, settles to the same. The plot doc/plots/loop_lock_tt.png shows both at
tt, drawn by benches/loop_plot.tcl from the bench's run at tt on the tree of commit 280a79a, and `make plots`
redraws it.

The first run on the extracted ring (commit c66ddbb, trap at trtol 7, 55 cycles of hold) gave 115 and 298 ps of
residual error at tt and ss and 22.3% of disagreement at tt; doc/failures.md (Transistor loop) has how each
cause was found.

## CPU time

The bench runs on one thread. Its CPU time falls into these parts, from two runs of bench loop_tr at tt on
the tree of commit 3f528aa on a shared machine, one with the pump fitted at three codes and one with this
revision's single code:

| part | CPU s at tt | what sets it |
|---|---|---|
| first ring fit, ladder and the logic's build | 37 to 51 | bands 0, 8 and 16, six points each |
| fit | 176 to 180 | the fit's own runs (benches/lib/fit.tcl), with 63 in the lock charge |
| model runs | 2 | the whole behavioural model, twice |
| run A | 238 to 302 | about 33,000 accepted time points over 9.5 us (over its first 3 us, 5.4 Newton iterations a point and 18% of the points rejected) |
| ring probe | 20 to 24 | 44 ns of half of pll_core at 19.4 ps |
| run B | 273 to 326 | 226 ns of pll_core at 20 ps |

The spread is the machine's load alone, because run A's deck and its time points were the same in both runs.
The fit measures the pump at the forced code only (see Fit, band and code), which took its pump start from
25.3 to 8.2 CPU s at tt and changed no figure.

The hold after LOCKED is half of run A, but the rows read its last microsecond and the tail still falls
there. Ending the hold 1 us earlier would give about 37 ps at tt and 93 ps at ss where the whole hold gives
25 and 64 (recomputed from run A's FB and REF edges), so the hold stays at 200 cycles. Run B takes 50 time
steps a ring cycle, the house's floor, and its first 24 ns are the ring's start and the dividers' first count,
which no preset can skip without an initial condition inside a cell. The ring probe's first plateau holds
just the eight periods that it needs after the ring's start.

## The whole transistor settling run

The whole run starts from power-on release with the same register writes as run A and no REF move, so its
step at the close is what the transistor ring's phase at the dividers' release gives. After it the model is
run again with its REF moved to the whole run's step, and compared as with run A.

On the first cut's ring the runs at tt, ss and ff were started from `make loop-full`, each on one core. The
ff run was stopped after about 55 CPU minutes and the ss run after about 95, to leave the cores to CI, and the
tt run stopped unfinished after about 2.7 CPU hours; none printed a figure. It has not been run on the drawn
ring. A corner costs more than 2.7 CPU hours on this machine.

## Running the bench

You run the bench at one corner through signoff, which also judges its rows:

    make loop                       # loop_tr at tt
    make bench-loop_tr CORNER=ss

The whole transistor settling run builds its own model header, netlist and start-up file in
build/loop_full/CORNER from the cells in build/, and prints the same figures as run A with the model's
agreement against it:

    make loop-full CORNER=tt

`make plots` remakes doc/plots/loop_lock_tt.png from the whole run at tt when build/loop_full/tt holds one,
else from run A of a fresh `make bench-loop_tr CORNER=tt`. The plot shows FB - REF of every FB edge from the
loop's close, and VCTRL averaged over each reference cycle, of the run and of the model.

## Open

- pll_core must have OUT_RSTB: without it run B and the whole run stop with a message and print no figure.
