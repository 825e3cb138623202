# noise: the phase-noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter of pewband is
therefore an estimate, built from two kinds of simulation that ngspice can do. A transient with small charge
kicks gives the ring's impulse sensitivity function (ISF, after Hajimiri and Lee, "A General Theory of Phase
Noise in Electrical Oscillators"), and `.noise` at bias points taken from the running ring gives the noise
currents that the ISF weights. The pump, the filter and the bias cell are read by `.noise` at the lock point.
`benches/noise_budget.py` combines them through the loop's transfer functions into the phase noise by source
and the integrated jitter from 10 kHz to 25 MHz.
Every figure of this bench is an estimate, and none of them is a measured random jitter.

You run the bench with `make bench-noise [CORNER=ss|ff]`, and `make noise-plot` runs it at tt and draws
doc/plots/phase_noise_tt.png. Rows jitter (at most 10 ps) and jitter_stretch (at most 8 ps) read its
jitter_ps at tt. At ss and ff the bench runs the same way and prints its figures, which no row reads.

## Method

The bench measures the loop at its own corner with the shared procedures of benches/lib/fit.tcl: the ladder,
the filter's R, C1 and C2, the ring's gate capacitance on VCTRL (added to C2), the PFD's reset pulse and the
pump's currents. It takes the band that holds 1 GHz nearest VM as the gate bench does. A probe of that band
then runs VCTRL at VTA and VTB (with the force's offsets) and at the 1 GHz point and 25 mV either side. The
three points about 1 GHz give the lock voltage and the local Kvco, and the two taps give the counts from
which the trim's formula (K = 358) sets the pump code. Icp is the mean of the up and down currents at that
code and voltage.

The ISF comes from the extracted ring, loaded with the tap estimates of the ring bench (CKA 25 fF, CKB and
CKC 15 fF). Its inner nets are brought out as ports of a copy of the subcircuit, so that the kicks and the
held sources reach them. The kicks are 10 ps triangles of 2 fC, about 1% of a node's charge swing, put into
node A every 3 periods and 1/36 of a period, so that 36 kicks walk once round the cycle. Twelve more kicks
repeat four phases: on A at twice the charge, and on B and C. A run with the same sources set to zero gives
the same time steps, and each kick's phase shift is the change of the mean offset of node A's crossings
between the windows after and before it (from 1.5 periods after the kick). The time step is 1/200 of a
period, which moves the frequency by about 0.15% against the probe's, so a short free run at that step sets
the period on which the kicks are planned.

Two more free runs put a steady current of 10 uA into node A, one each way. The frequency change they give
must match the ISF's mean, which is the path that carries flicker noise into the phase. The bench fails when
the two differ by more than 25%. At 0.5 uA the period moved by under 0.2 ps, which the time step's error
swamped, so the check uses 10 uA.

The run without kicks also stores every net of the ring over two periods before the first kick. At 36 points
of one period every net is held by a source at its value there, and `.noise` reads the short-circuit noise
current into node A from 1 kHz to 10 GHz. The white level is read at 10 GHz. The noise at an offset f then
reaches the phase in two ways:
- its slow part through the ISF's mean, as the square of the cycle's mean of h·sqrt(S(f)),
- the white part folded from every harmonic, as the mean of h²·S_w less the square of the mean of h·sqrt(S_w),

where h is the phase shift per charge at that point of the cycle. Nodes B and C are taken to give node A's
noise moved by their lag, so the sum is three times node A's.

The pump is read with UP and DN both on, as in the reset pulse of every locked cycle, and with both off. Its
sources run all the time, so their slow noise reaches VCTRL as d² and their white noise as d, where d is the
reset pulse over the reference period. The filter's short-circuit noise current into VCTRL enters the loop
as the pump's does. A first run reads the bias cell's nets at the operating point, and a copy of the pump and
the filter whose bias nets are held there by sources gives the bias cell's share, as the difference of the
two. Every operating point of these runs is taken by source stepping, because gmin stepping failed at ff and
its message voids a run.

With G(s) = Icp |Kvco| Z(s) / (s N), N = 20 and Z the filter's impedance, the ring's phase noise is
high-passed by 1/(1 + G), and the pump, filter and bias currents reach the output through
(2π N / Icp) G / (1 + G). The jitter is sqrt(2 ∫ L(f) df) / (2π f0) from 10 kHz to 25 MHz.

## Assumptions

- The reference is taken as noiseless. Its noise lies outside the IP and reaches the output through N times
  the loop's low-pass, which the ADC's clock budget must add.
- The noise of the PFD, the dividers, outdrv and the supply is not in the budget.
- The noise of MR and of the bank's switches, which flows between a node and its capacitor, is weighted by
  the node's ISF, as if all of it reached the node. This overstates it.
- The bias points are quasi-static: every device's noise at a point is that of its operating point there.
- The pump's share d is the PFD's shortest pulse, with REF and FB together.

## Figures

From `signoff sim signoff/pewband.toml noise --corner tt`, on the extracted ring with the schematics of the
other cells, 3.3 CPU minutes. Band 3 holds 1 GHz at VCTRL 1.0832 V, where Kvco is -379.4 MHz/V and the trim
gives code 11 (Icp 27.2 uA). The loop's -3 dB bandwidth from these figures is 2.31 MHz. The plot
doc/plots/phase_noise_tt.png comes from `make noise-plot`, whose run gave the same figures.

| source | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | jitter (ps rms) |
|---|---|---|---|---|
| ring | -110.8 | -105.2 | -120.8 | 2.19 |
| pump | -114.2 | -114.4 | -137.0 | 0.70 |
| filter | -115.7 | -110.4 | -133.4 | 1.07 |
| bias | -157.4 | -143.6 | -154.9 | 0.04 |
| total | -108.3 | -103.7 | -120.4 | 2.54 |

The free-running ring gives -101.5 dBc/Hz at 1 MHz. Its ISF has Γ_rms 0.70 and Γ_dc 0.20, normalized to a
charge swing of 104.6 fF (node A's mean capacitance at 10 MHz across the cycle) times VDD. Twice the kick
charge moves the shift per charge by at most 1.4% of the ISF's peak, and the kicks on B and C match A's
ISF moved by their lag (0.665 and 0.333 of a period) within 1.3%.

| figure | what it checks | tt |
|---|---|---|
| isf_linearity_pct | kicks at twice the charge against A's ISF at the same phase (the bench fails above 10) | 1.42 |
| isf_symmetry_pct | kicks on B and C against A's ISF moved by their lag | 1.30 |
| isf_spread_pct | largest spread of the offsets inside a window, against the largest shift | 0.49 |
| isf_steady_pct | drift of a steady 10 uA into node A against the ISF's mean (the bench fails beyond 25) | 2.40 |

The ring dominates from about 50 kHz up, with the filter's resistor next to it near the loop's bandwidth.
Below 50 kHz the pump's flicker sets the floor.

## Other corners

No row reads these, since the specification states the jitter at tt. They come from the same bench at ss and
ff, on the same netlists.

| figure | tt | ss | ff |
|---|---|---|---|
| band, VCTRL at 1 GHz (V) | 3, 1.0832 | 1, 1.0390 | 6, 1.1241 |
| Kvco (MHz/V); pump code, Icp (uA) | -379.4; 11, 27.2 | -510.0; 8, 20.6 | -270.3; 14, 35.8 |
| loop bandwidth from the budget's loop (MHz) | 2.31 | 2.80 | 1.76 |
| Γ_rms, Γ_dc | 0.70, 0.20 | 0.89, 0.22 | 0.54, 0.17 |
| free-running ring, L(1 MHz) (dBc/Hz) | -101.5 | -100.1 | -102.1 |
| total L(100 kHz), L(1 MHz), L(10 MHz) (dBc/Hz) | -108.3, -103.7, -120.4 | -104.5, -102.2, -119.2 | -108.9, -103.7, -121.6 |
| jitter of ring, pump, filter, bias (ps) | 2.19, 0.70, 1.07, 0.04 | 2.49, 1.19, 1.65, 0.06 | 2.18, 0.43, 0.69, 0.02 |
| jitter_ps | 2.54 | 3.22 | 2.33 |
| isf_linearity_pct, isf_symmetry_pct, isf_spread_pct | 1.42, 1.30, 0.49 | 1.58, 1.11, 0.21 | 1.36, 2.69, 2.05 |
| isf_steady_pct | 2.40 | 1.31 | 1.88 |
| CPU minutes | 3.31 | 3.47 | 3.48 |
