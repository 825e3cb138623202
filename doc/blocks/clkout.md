# clkout: the pin's duty near 1 GHz

The clkout bench holds the pin to the specification's rows duty (30 mismatch samples at tt) and duty_corners
(tt, ss and ff). It runs the ring and outdrv as transistors, with the pin loaded by four
sky130_fd_sc_hd__clkbuf_4 inputs and 50 fF of wire. At each corner it measures the pin's duty with VCTRL at VL
and at VH in every band that holds 1 GHz between them. A mismatch sample takes one point, at 1 GHz in the band
whose 1 GHz point lies nearest the middle of VL to VH. The corrector in outdrv must have settled at each point
before the point is measured. The bench prints the duty farthest from 50% as duty_pct, and the count of points
that did not settle as unsettled_stops, which the project's rows duty_settled_corners and duty_settled hold at
zero. The ring is the extracted netlist
of build/layout/ring.gds, and outdrv and bias are their schematics.

You run it at one corner with

    make bench-clkout CORNER=ss

and the mismatch samples at tt, two or more, with

    signoff sim signoff/pewband.toml clkout --corner tt --samples 30 -j 1

where -j sets how many runs share the machine's cores.

## How the bench runs

Every run takes three ngspice runs in $SIGNOFF_DIR.

1. An operating point of the bias cell gives VL and VH at the corner.
2. The ring alone, with 25 fF on CKA in place of outdrv and div2, steps through all 20 band codes at VL,
   4 ns a code, then through all of them again at VH. The frequency of CKA is taken over the last 3 ns of
   each code. A code is swept when 1 GHz lies between its frequencies at VH and at VL, each widened by 0.2%.
   The main run found the ring 0.03 to 0.10% faster than the search at every corner and in two mismatch
   samples, so the widening only takes in a band that nearly holds 1 GHz. A code that runs within 0.5% of
   the code below it adds no unit and is left out. A window with fewer than two rising edges bounds the
   frequency below 667 MHz.

   A mismatch sample's search stops early. It steps up from code 0 at VL, pausing at the end of each
   window, and takes the next code while one period of CKA, raised by the widening and a further 1%, still
   reaches 1 GHz. It then ramps VCTRL to VH and steps back down to code 0. Every code adds a unit, so a code
   that falls short at VL leaves every higher code short, and the bands picked are those a full search
   would pick. The bench stops if the last code's own measurement at VL still reaches 1 GHz. At tt the
   search takes codes 0 to 5 in 55 ns of simulated time, where the full search takes 167 ns.
3. The main run takes the swept bands on one tour, every band at VH from the fastest and then every band at
   VL on the way back. The step from VH to VL moves the pin's duty by about three points before the corrector
   responds, and a band step by one or two, so the tour takes the large step once. A mismatch sample's run
   has a single stop, with VCTRL interpolated between the band's frequencies at VL and VH to give 1 GHz; the
   bench refuses the run if the stop runs faster than its time step allows.

The corners measure the whole tour because the duty moves with the band and VCTRL by 0.1 to 0.4 points
there, while mismatch moves every point of a sample together. The samples take one point each to keep the
sign-off run within its CPU budget.

The main run starts from a 1 ns supply ramp in band 0, and the first band is applied at 5 ns. RSTB is low until
2 ns and OUT_EN rises with the supply. The band code, VCTRL, OUT_EN and RSTB each come through 1 kOhm, the band
code with 100 ps edges and VCTRL with 2 ns ramps. CKA carries 15 fF for div2's clock input and its wire, and
CKB and CKC 5 fF of wire each. The time step is a fiftieth of the fastest stop's period, at most 20 ps. No run
sets an initial condition.

## Settling

The corrector settles slowly and its response rings. From 80 ns after each change of band or VCTRL, the main
run pauses every 10 ns and takes two windows of whole cycles, each about 20 ns long, ending at the pin's last
rising edge. A stop ends when the pin's mean voltage moves by at most 0.04% of VDD between the two windows and
VS, the corrector's averaged sense node, by at most 0.3 mV. The bench then measures the duty of every whole
cycle in the same windows from the written waveform.

| check of a stop | limit |
|---|---|
| change of the mean duty between its two windows | 0.05 percentage points |
| change of VS's mean between its two windows | 0.4 mV |
| time from the change to the end of the stop | 800 ns |

A stop that misses any of these is counted in unsettled_stops, and its duty is taken as it stands. A stop that
reaches the longest hold ends the tour, since the corrector's state no longer follows the tour, and the bench
prints how many stops it measured. A failed run, a measure that can't be read or a run that reaches its stop
time fails the bench.

A pin with no edge in either window has stopped. Its duty is 0% below VDD/2 and 100% above, and its two windows
are of fixed length. A pin with no edge that still crosses VDD/2 swings too little to be read, and fails the
bench. The run's three edge searches fail on a stopped pin and start from values that fail the settling test,
so their own error messages are dropped, and every other message is checked. A sample search's two edge
searches fail in the same way on a code too slow for a period in its window, which ends the climb at VL. VS is watched as well as the pin because at the turn of a ringing swing the pin's
duty stands still for a moment while VS, which lags it by the sense filter, is still moving.

## Figures

| figure | meaning |
|---|---|
| duty_pct | the stop's duty farthest from 50%, the figure of both rows |
| unsettled_stops | stops that had not settled, the figure of rows duty_settled_corners and duty_settled |
| stops, stops_measured | the stops of the tour, and how many of them the run reached |
| duty_min_pct, duty_max_pct | the lowest and highest duty over the stops |
| drift_max_pct | the largest change of the duty between a stop's two windows |
| bands, band_first, band_last | how many bands were swept, and the first and last code |
| f_min_mhz, f_max_mhz | the pin's frequency at the slowest and fastest stop |
| sim_ns | the main run's simulated time |
| cpu_min | CPU minutes of the whole bench, its ngspice runs included |

The log gives the search's frequency of every code and, for every stop, the band, whether VCTRL is at VL or
VH, the frequency, the duty, both drifts and how long the stop was held.

## Results

Bench clkout through `signoff sim` with `--samples 0`, on the extracted ring (its layout and schematic
unchanged since commit c66ddbb), outdrv's schematic with the faster corrector (commit 3597b6d) and bias's
schematic. The tt run and the first three mismatch samples ran together (`--samples 3 -j 2`), ss and ff beside
each other.

| corner | bands | stops | pin frequency (MHz) | duty over the stops (%) | duty_pct | simulated (ns) | CPU min |
|---|---|---|---|---|---|---|---|
| tt | 3, 4 | 4 | 842.6 to 1133 | 50.47 to 50.58 | 50.58 | 475 | 1.62 |
| ss | 0, 1, 2 | 6 | 824.2 to 1309 | 50.64 to 50.98 | 50.98 | 885 | 3.85 |
| ff | 6, 7 | 4 | 869.2 to 1093 | 50.35 to 50.46 | 50.46 | 365 | 1.60 |

Every stop settled (unsettled_stops 0), most of them within 80 to 180 ns. At ss band 0 runs 1001 MHz at VH, so
it holds 1 GHz only within the search's widening, and the bench sweeps it as well. The duty is highest at VL
at every corner, and the whole spread over VL to VH and the bands is 0.1 to 0.35 points.

| mismatch sample at tt | band | pin frequency (MHz) | duty (%) | simulated (ns) | CPU min |
|---|---|---|---|---|---|
| 1 | 3 | 996.0 | 50.76 | 165 | 0.65 |
| 2 | 3 | 996.3 | 50.82 | 145 | 0.56 |
| 3 | 3 | 996.4 | 50.74 | 155 | 0.63 |

These samples ran with the shortened search (`--samples 3 -j 1`, beside other work on the machine). With
the full search the same samples gave 50.76, 50.83 and 50.73% after the same holds, and the tt run gave the
figures above to the last digit.

The other 27 samples are run by `signoff run` only, and the README names that run's figures. With the slower
corrector and the whole tour in each sample (CI run of commit a9854de, stopped before its verdict), the 30
samples gave duty_pct from 50.32% (sample 27) to 51.02% (sample 19) at 4.7 to 9.1 CPU minutes a sample.

The corrector's response at each change was read from the main run's waveform in windows of 10 ns, with the
slower corrector of commit c66ddbb. From the supply ramp, with OUT_EN open from the start, the pin's duty swung
to 55.5% at tt and 65.6% at ss before it settled. A band step moved it by 0.9 to 1.8 points and the step from VH
to VL by 2.6 (tt) to 3.7 (ss) points, and each response overshot by up to 0.8 points on the way back.

## Planted fault

The planted fault wires outdrv's input pair the wrong way round, with VR on MI1 and VS on MI2, which a slip in
the schematic's labels can do. The corrector's feedback then turns positive. On a copy of the project with
the patch applied and outdrv netlisted again, the bench at tt settled at 23.1 to 33.7% over its four stops,
so duty_corners fails, while an unpatched copy of the same tree gave 50.60%. At ss (the same kind of copy with
the faster corrector, `signoff sim ... clkout --corner ss --samples 0`, 3.1 CPU minutes) the pin stopped high
at five of the six stops and ran at 85.3% at the sixth, so the bench printed 100%.

## CPU time

The bench takes 1.6 to 3.9 CPU minutes at a corner and 0.5 to 0.65 a mismatch sample, at 0.2 to 0.3 CPU
seconds a simulated nanosecond with KLU and steps of 15 to 20 ps. The ladder and the full search add about
0.2 CPU minutes to a corner's run. Run one after the other on the same machine, sample 2 took 0.62 CPU
minutes with the full search and 0.52 with the shortened one, whose run lasted 4 s in place of 10 s. The
main run takes the rest, 27 s, because its one stop is held 140 to 160 ns while the corrector settles from
its clear. A sign-off run holds 30 samples at tt and one run at each corner, about 23 core-minutes on a
quiet machine, and the planted fault reruns duty_corners at three corners (3.1 CPU minutes at ss, where the
pin stops). Before outdrv's corrector was made 3.2 times faster, a stop needed 170 to 550 ns of simulated
time to settle, and a sample with the whole tour took 4.7 to 9.1 CPU minutes.

Pulling VS to VR until the band is applied does not shorten a sample's stop. In a scratch run of sample 2
at tt the stop still settled after 145 ns, because VC must still move from VR, where the clear leaves it,
to its settled value 55 mV lower, and it overshoots on the way.

## Failures met

Each failure below was met while the bench was built. The runs are bench clkout through `signoff sim` at the
corner named. The first two rows come from runs on the resized ring's schematic, the others from runs on the
drawn ring.

| what failed | cause | fix |
|---|---|---|
| with fixed holds of 360, 200 and 140 ns, no point had settled: VS still moved 0.7 to 2.1 mV between the last two 20 ns windows (tt) | the corrector's response rings for 200 to 400 ns after each change, and from the supply ramp the pin swung to 55.9% at tt and 66.5% at ss before settling | every stop is held until it has settled, judged inside the run at ngspice's own pauses |
| a VCTRL step for every band (band A from VH to VL, band B back): each step pulled the pin to 47.0% and took over 200 ns to settle (tt) | CKA's duty moves far more between VL and VH than between neighbouring bands | one tour, every band at VH and then every band at VL, with a single VCTRL step |
| in the first paused run every stop ended at its first check, and a file named 8e-07 appeared in the project root (tt) | in ngspice's control language `>` redirects output, so `let late = t_now - t_change > 8e-07` wrote to a file and left `late` true | the relational operators gt, le and lt |
| the last stop's window lay outside the written table (tt) | ngspice echoes the pause time to six digits, which can fall a fraction of a picosecond after the last row | each end time is clamped to the table |
| with VC held over three 20 ns windows as the test, band 1 at VL ended at the turn of a swing, VC moving -0.41 and then +0.49 mV, while the duty still moved 0.083 points, and the bench failed (ss) | at the turn of a ringing swing VC stands still. A scan of the tt run's waveform found that a 0.75 mV limit in place of 0.5 would have ended two stops at a turn, 0.17 and 0.24 points away from where the 0.5 mV limit ended them | the pin's mean and VS's mean, over windows of whole cycles |
| in samples 9, 10 and 29 at tt (the CI run above) the bench failed: its first pause was followed by "doAnalyses: Too many iterations without convergence" | the operating point of those samples needed gmin stepping, and at the first pause ngspice's doAnalyses line repeats the run's last error message, the operating point's first failed attempt | the first pause's doAnalyses line is taken as the pause's own only after a note that the stepping completed; the tests hold both cases |
| the planted fault was not caught in the .ci/run of commit 06dd71c: at ss the bench failed with "measure edge_a when(WHEN) : out of interval", so duty_corners had no value there | with the corrector's feedback positive the pin stopped, the run's edge search failed, and its error message failed the run; a stop that did not settle would then have failed the bench as well | a stopped pin reads 0 or 100% over fixed windows and the edge searches' own misses are dropped; a stop that does not settle is counted (rows duty_settled_corners, duty_settled) and ends the tour |
| a widening of 1%, then 0.5%, of the search's ranges took in band 2 at tt (1006 MHz at VH) and band 5 at ff (1004 MHz at VH), a third of the run each | the widening was far larger than the search's error, 0.03 to 0.10% against the main run | 0.2% |

## Open items

- From power-up with OUT_EN open, the pin's duty stays above 60% at ss for about 100 ns, so its low pulses are
  narrower than 40% of a period. In the lock sequence OUT_EN stays low for at least 1 us after the bias
  powers up, longer than the 0.55 us the corrector took to settle here at ss, and the pin is gated meanwhile.
- The duty sits 0.2 to 1.0 points above 50% at every corner and in every sample, as outdrv's own bench found
  at the corners.
