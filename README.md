# pewband

pewband is an integer-N clock multiplier on SKY130. From a 50 MHz reference it makes the 600 MHz to 1 GHz
sampling clock (N = 12 to 20, even) of a four-way time-interleaved SAR ADC, at 1.8 V +-5% over -40 to 125 C.
It is a charge-pump PLL whose oscillator is a banded three-stage CMOS ring (after Palermo and Pineda de Gyvez,
2000). An NMOS-resistor load tunes it finely, a thermometer bank of equal MIM units steps it coarsely, and two
window comparators on the filter's integrating node tell the control logic when to step the band. The logic
powers the loop up, searches the band, trims the pump to the measured ring gain, locks and watches the
reference. A continuous duty corrector and a resynchronised gate make the pin's clock, into four
sky130_fd_sc_hd__clkbuf_4 inputs.

```
        +-----+ UP,DN +----+ VCTRL +-----+ VCTRL +------+ CKA,CKB,CKC +--------+ CLKOUT
 REF -->| pfd |------>| cp |------>| lpf |------>| ring |------+----->| outdrv |-------> 4 x clkbuf_4 (ADC)
   +--->|     |       +----+       +-----+       +------+      |      +--------+
   |    +-----+          ^ IREF       | VINT        ^ BAND     |        ^ OUT_EN, OUT_RSTB
   |                     |            v             |          | CKA
   |                 +------+      +------+         |          |
   |                 | bias |----->| wcmp |--> CMP_HI, CMP_LO   |
   |                 +------+ VL VH+------+                     |
   |                  IREF, VL VM VH VTA VTB                   |
   | FB  +------+  CK2  +------+                                |
   +-----| divc |<------| div2 |<-------------------------------+
         +------+       +------+
 pewband_ctrl (rtl/, on REF and FB): reads FB, CMP_HI, CMP_LO and the registers; drives BAND[18:0],
 ICP[4:0], CP_EN, VFORCE, VSEL[1:0], NSEL[2:0], DIV_RSTB, PD, OUT_EN and OUT_RSTB.
```

The analog cells are xschem leaf cells in cells/ (each size with its reason beside the device), netlisted by
`make netlist` into build/. blocks/pll_core.spice wires the nine. The ring is drawn: layout/ring.tcl places
and wires it in Magic from the kit's device generators (`make layout`, into build/layout/), and every bench
simulates the netlist that signoff extracts from it, capacitance only. The drawn ring is 48.50 x 44.04 um
(2136 um2, ring.area_um2 of signoff/ring.toml), pictured in doc/plots/ring_layout.png. The control logic is synthesisable
SystemVerilog in rtl/, one module a file. The loop model is model/ring.va (the ring and dividers, compiled by
OpenVAF) with benches/lib/model.tcl, which writes the rest of the model from parameters that benches/lib/fit.tcl
measures on the cells at the bench's own corner. Benches are Tcl scripts in benches/ that write plain ngspice
decks (the logic's bench runs in Icarus). Block notes are in doc/blocks/, the logic's description in
doc/logic.md, the model's in doc/model.md, design failures in doc/failures.md and the review table in
doc/design_review.rst.

## Results

Each figure names its run: a bench of signoff/pewband.toml or signoff/ring.toml. Where the run column names
only the bench, it is the bench as `make test` ran it in the `.ci/run` of the CI section below (commit 59db6ad,
a fresh clone with an empty HOME); the others name their own run. "Extracted" marks a run on the drawn ring's
extracted netlist with the other cells' schematics, "schematic" a run on schematics alone, and "model" a
figure of the loop model, whose parameters the same bench has just measured on the cells. The block rows (cp,
pfd, lpf, wcmp, bias, outdrv) come from `make bench-NAME CORNER=c` on the first cut's ring, since no row reads
those benches. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, R and C high), ff (1.89 V, -40 C, R and C low),
and ss_cold (1.71 V, -40 C, R and C high). ss_cold is the newest corner of the locked limits, and every bench
runs there.
A row is the specification's (signoff/pewband.limits.toml, signoff/ring.limits.toml) or the project's
(signoff/pewband.toml). A row not met or not built stands on signoff/pending.

| figure | row and limit | tt | ss | ff | ss_cold | run |
|---|---|---|---|---|---|---|
| lowest frequency, last band at VH (MHz) | range_low <= 600 | 401.5 | 321.7 | 529.1 | 300.3 | ring; extracted |
| highest frequency, band 0 at VL (MHz) | range_high >= 1000 | 1589 | 1286 | 2029 | 1267 | ring; extracted |
| the ring alone, band 0 at VL (MHz) | ring_range_high >= 1000 (signoff/ring.toml) | 1591 | 1287 | 2031 | 1268 | ring top; extracted |
| least band overlap (%) | band_overlap >= 30 | 46.77 | 48.27 | 48.58 | 44.74 | ring; extracted |
| 1 GHz inside band 0, share of span (%; over 100: an inner band) | end_guard_high >= 30 | 156.9 | 94.13 | 216.9 | 84.43 | ring; extracted |
| 600 MHz inside the last band (%; over 100: an inner band) | end_guard_low >= 30 | 563.5 | 926.4 | 151.4 | 1170 | ring; extracted |
| least local Kvco across VL..VH over its band's peak (%) | kvco_window >= 50 | 68.55 | 72.97 | 70.51 | 62.76 | ring; extracted |
| Kvco at 1 GHz (MHz/V) | - | -379.9 | -511 | -270.5 | -510.9 | ring; extracted |
| supply pushing at 1 GHz, VDD +-20 mV (MHz/V) | - | 1524 | 1433 | 1508 | 1887 | ring; extracted |
| period within 10% of its change after a 10 mV VCTRL step at 1 GHz (ns) | - | 1.949 | 1.998 | 1.274 | 1.255 | ring; extracted |
| divider margin over the ring's fastest (highest passing point of a 487.5 MHz grid) | divider_margin >= 1.2 | 2.511 | 2.439 | 2.740 | 2.504 | dividers; extracted |
| FB's fastest period and shortest high time, band 0 at its fast rail, N = 12 (ns) | - | 7.009 / 3.529 | 8.801 / 4.433 | 5.435 / 2.736 | 9.037 / 4.570 | dividers; extracted |
| FB cycles of the wrong length, across NSEL changes, and pulses not three CK2 cycles | divider_ratio, divider_switch, divider_fb_high = 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | dividers; extracted |
| worst lock time from power-on release, every N and start band (us) | lock_time <= 40 | 31.87 | 34.35 | 33.93 | 39.75 | loop; model |
| least loop bandwidth after trim, every N and usable band (MHz) | bandwidth_low >= 1 | 1.876 | 2.331 | 1.472 | 1.606 | loop; model |
| greatest loop bandwidth after trim (MHz) | bandwidth_high <= 4 | 2.487 | 3.415 | 1.976 | 2.083 | loop; model |
| greatest peaking after trim (dB) | peaking <= 2 | 0.8386 | 0.8081 | 1.217 | 0.81 | loop; model |
| loop gain in search over 27.5 uA x 400 MHz/V / 20, worst N and band (review T3) | - | 1.272 | 1.877 | 0.9823 | 1.265 | loop; model |
| VINT's overshoot in search past the lock point (% of a span) | under the least band overlap | 0 | 0 | 12.51 | 3.53 | loop; model |
| residual phase error, last 1 us (ps) | loop_lock_tt, loop_lock <= 100 | 42.95 | 50.48 | 30.25 | 27.54 | loop_tr run A; extracted, ring and dividers fitted |
| frequency error of FB, last 1 us (ppm) | loop_frequency <= 100 | 4.653 | 2.756 | 0.01893 | 8.849 | loop_tr run A; extracted, ring and dividers fitted |
| model against run A on the step at the close, worst of peak and settling (%) | model_agreement <= 20 | 6.361 | 6.723 | 5.772 | 6.206 | loop_tr; model and run A |
| FB count errors in ten locked cycles | - | 0 | 0 | 0 | 0 | loop_tr run B; extracted, all nine |
| correction of the right sign in ten locked cycles (1: yes) | - | 1 | 1 | 1 | 1 | loop_tr run B; extracted, all nine |
| run B's preset less the ring fit's 1 GHz voltage (mV) | - | -2.867 | -7.642 | -0.3792 | -2.276 | loop_tr ring probe; extracted, in pll_core |
| narrowest pin pulse with OUT_EN open (% of 1 ns) | pulse_loop >= 40 | 49.3 | 48.93 | 49.38 | 40.03 | loop_tr run B; extracted, all nine |
| supply power locked at 1 GHz, driver and load included (mW) | power <= 20 (tt) | 3.318 | 2.797 | 4.067 | 2.542 | loop_tr run B; extracted, all nine |
| reference spur at 1 GHz, VCTRL's 50 MHz ripple in lock through the measured Kvco (dBc) | ref_spur <= -35 | -86.31 | -85.39 | -90.42 | -84.22 | pump; extracted ring, schematic pfd, cp, lpf, wcmp and bias |
| integrated jitter, 10 kHz to 25 MHz, estimate (ps) | jitter <= 10 (tt); jitter_stretch <= 8 | 2.646 | 3.22 | 2.33 | 3.01 | noise (tt); ss, ff and ss_cold from `signoff sim` of the bench at commit 26675d4; extracted ring, estimate |
| free-running ring L(1 MHz), estimate (dBc/Hz) | - | -101.5 | -100.1 | -102.1 | -102.0 | noise, the same runs; extracted ring, estimate |
| pin duty at 1 GHz, VL to VH in every band holding 1 GHz, farthest from 50% (%) | duty_corners 45 to 55 | 50.67 | 50.94 | 50.47 | 50.96 | clkout; extracted |
| the same at 1 GHz in each of 30 mismatch samples at tt, least and greatest (%) | duty 45 to 55 | 50.26 to 50.89 |  |  |  | clkout; extracted, mismatch |
| clkout points whose corrector had not settled | duty_settled_corners = 0; duty_settled = 0 (every sample) | 0 | 0 | 0 | 0 | clkout; extracted |
| narrowest pin pulse: OUT_EN at 20 phases, band step, ramps, reference loss (% of the period) | pulse_gate >= 40 | 49.11 | 48.84 | 49.32 | 48.9 | gate; extracted |
| failed checks of the logic bench; unknown outputs after reset | logic_bench = 0; logic_reset = 0 | 2; 0 | | | | logic (Icarus, no corner); the two misses stand on signoff/pending |
| loss flag after the last reference edge, worst case (reference periods) | ref_loss <= 4 | 3.417 | | | | logic (Icarus, no corner), FB high for six ring periods |
| routing and DRC violations after the stock OpenROAD flow | logic_routed = 0 | 0 | | |  | flow (no corner) |
| worst setup / hold slack at the slow corner, 5% derate (ns) | logic_setup_slow >= 0; logic_hold_slow >= 0 | 0.171 / 0.345 | | |  | flow |
| worst setup / hold slack at the fast corner, 5% derate (ns) | logic_setup_fast >= 0; logic_hold_fast >= 0 | 1.202 / 0.151 | | |  | flow |
| pin 10-90% edges, rise / fall (ps) | - | 68 / 63 | 84 / 82 | 56 / 52 |  | outdrv; schematic, first-cut ring and the first corrector |
| pump up / down at code 11 (uA); mismatch 0.45..1.35 V (%) | - | 27.3 / 27.1; 2.25 | 28.4 / 28.2; 3.53 | 28.3 / 27.9; 2.77 |  | cp; schematic |
| PFD minimum pulse (ps); dead zone (ps) | - | 212.5; 0 | 267.7; 0 | 169.9; 0 |  | pfd; schematic |
| filter R (kOhm), C1 (pF); force settling to 5% (ns) | - | 20.0, 50.1; 47.4 | 23.9, 56.2; 62.6 | 16.8, 44.3; 35.7 |  | lpf; schematic |
| comparator hysteresis HI / LO (mV); delay (ns) | - | 57.1 / 56.7; 28.1 | 71.6 / 70.2; 33.3 | 49.1 / 49.0; 23.1 |  | wcmp; schematic |
| IREF (uA); start after a 1 ns / 100 us ramp's end, PD's fall (us); start-up drive with the core off (uA) | - | 10.01; 0.071 / 0 / 0.057; 39.8 | 10.39; 0.061 / 0 / 0.065; 27.3 | 10.33; 0.100 / 0 / 0.047; 59.0 |  | bias; schematic, with the start-up of commit b3cccbe |

The loop bench's worst lock time names its N and start band: N = 20 from band 16 at tt, N = 20 from band 16 at ss, N = 12 from band 0 at ff, N = 20 from band 16 at ss_cold. Over its 85 cold starts a corner
(N = 12, 14, 16, 18 and 20 from each of the 17 start bands) every start locked. The worst lock at ss_cold,
39.75 us, is the row with the least margin: 15 search steps from band 16 at ss_cold's lower pump current (IREF
7.3 uA there, bench bias). Further figures, with their
runs, are in doc/blocks/ (ring, ring_layout, dividers, outdrv, clkout, gate, loop) and doc/model.md (the
fitted parameters at each corner). The lock transient at tt is doc/plots/loop_lock_tt.png, the ring's tuning
curves at tt doc/plots/ring_tuning_tt.png and the drawn ring doc/plots/ring_layout.png.

VINT's overshoot in search reads 0, 0, 12.51 and 3.53% at tt, ss, ff and ss_cold, under the least band overlap
(44.48 to 49.12%). The cause of the larger figure at ff, where the search gain is 0.98, has not been traced. Run B's
narrowest pin pulse at ss_cold, 40.03%, sits at the row's limit because run B opens OUT_EN 60 ns after
outdrv's clear, long before the sequencer would, and the corrector's first pulses there are 400 and 600 ps
(scratch reading of run B's pin at commit 6c176f8). signoff/pending holds every row not met,
the parts not built yet and the gate bench's 100 us ramp, each with its reason. The noise budget is doc/blocks/noise.md, with the phase
noise by source at tt in doc/plots/phase_noise_tt.png, and the pump bench is doc/blocks/pump.md.

## The transistor loop

The whole transistor loop, all nine cells with the logic acting, runs at about 1.3 CPU seconds a simulated
nanosecond, and power-on release to lock and a 1 us hold is 6.6 us, so a corner takes more than two hours on
one core. The specification's two runs therefore stand in for it in CI, in bench loop_tr. Run A, the settling run, has the ring and dividers of
model/ring.va fitted at the corner, with the pfd, cp, lpf, wcmp and bias cells as transistors and the rtl in
d_cosim. Run B has pll_core on the nine cells for ten reference cycles started in lock. The model runs on the
same start as run A and is compared with it (model_agreement). Run A is integrated by gear and holds LOCKED
for 200 reference cycles before it stops (doc/failures.md, Transistor loop). The whole transistor settling run
is `make loop-full CORNER=c`, outside CI. Its runs on the first cut's ring were stopped unfinished after 2.3
to 2.7 CPU hours at tt, and it has not been run on the drawn ring; doc/blocks/loop.md keeps what is known.

## CPU time

Each bench's CPU minutes a corner, one thread a run, from its own cpu_min figure in the `.ci/run` of commit
59db6ad, where signoff ran eight runs at a time on the machine's eight cores with nothing else running.

| bench | tt | ss | ff | ss_cold | rows |
|---|---|---|---|---|---|
| ring | 1.20 | 1.09 | 1.15 | 1.27 | range, overlap, end guards, Kvco window |
| dividers | 1.87 | 2.00 | 2.27 | 1.95 | divider_margin, divider_ratio, divider_switch, divider_fb_high |
| loop | 3.77 | 3.80 | 4.06 | 4.05 | lock_time, bandwidth_low, bandwidth_high, peaking |
| loop_tr | 6.23 | 5.55 | 6.85 | 6.14 | loop_lock, loop_frequency, model_agreement, pulse_loop, power |
| clkout | 1.41 | 1.76 | 1.32 | 1.25 | duty_corners, duty_settled_corners; duty and duty_settled take 30 more runs at tt |
| gate | 1.69 | 1.61 | 2.00 | 1.72 | pulse_gate |
| pump | 0.33 | 0.32 | 0.35 | 0.32 | ref_spur |
| noise | 1.37 | | | | jitter, jitter_stretch (tt only, as the rows) |
| logic | 0.55 | | | | logic_bench, logic_reset, ref_loss (no corner) |
| flow | 10.10 | | | | logic_routed, logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast (no corner) |

The faults rerun the loop bench at each corner with the pump fault, clkout at each corner with the outdrv fault
and the logic bench once, and signoff/ring.toml's layout fault reruns its LVS. Benches that no row reads (pfd,
cp, lpf, wcmp, bias, outdrv, model_fit) are not run by `signoff run`. The whole `.ci/run` took 28 min 22 s and 7,245 CPU
seconds (6,867 user and 378 system), about 121 core-minutes, against the 120 that a two-core machine allows. The idle run of
commit 26675d4, the same benches but for clkout's settling check, took 7,117 CPU seconds (119). Earlier
idle runs took 7,062 to 8,793 CPU seconds (118 to 147 core-minutes) with ss_cold's benches stopping early, and
the host's speed moved such figures by about a fifth, so ci_core_minutes stays on signoff/pending with the
attempts in doc/failures.md (CI time).

## CI

`.ci/run` from a fresh clone of commit 59db6ad, with an empty HOME, a lower-case path and nothing else running on
the machine, built every netlist, the model and the layout, passed the rtl lint and the measurement tests,
ended `signoff run signoff/ring.toml` with SIGNOFF PASS and `signoff run signoff/pewband.toml` with SIGNOFF
OPEN, and exited 0 after 28 min 22 s. 34 of 35 spec items passed at all four corners. The one that failed,
logic_bench (two drift cases of the logic bench), stands on signoff/pending. All three faults were caught (the
pump fault's bandwidth_low, the outdrv fault's duty_corners and the logic fault's ref_loss). The run before it,
of commit 26675d4, ended SIGNOFF FAIL on duty_settled (one clkout sample's stop unsettled at tt,
doc/failures.md, clkout), which the next commit mends.

`.ci/run` installs what it needs, builds every netlist and the model from source and calls `make test`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). The tests run
`signoff run signoff/ring.toml` (kind analog: DRC in Magic's full rules and the kit's KLayout deck, LVS
against cells/ring.sch, capacitance extraction, the ring's one row and the layout fault) and
`signoff run signoff/pewband.toml` (kind models), which simulates every bench at the four corners on the
extracted ring and the other cells' schematics, runs the planted faults and holds each figure to the locked
limits. Only a run whose last line is SIGNOFF PASS is signed off. The last verdict, on commit 59db6ad, was
SIGNOFF PASS for signoff/ring.toml and SIGNOFF OPEN for signoff/pewband.toml: everything that failed stands
on signoff/pending, with its reason.

## Budgets changed with data

The budgets of the architecture are targets. These moved with measurements, while the limits never move:
- outdrv power: about 0.8 mW budgeted, 0.97 mW measured at tt with its load (bench outdrv). The four clkbuf_4
  and the pin's 60 fF take about 0.46 mW of it. The budget is now 1.0 mW, far inside the 20 mW limit.
- Ring corner factors: the plan guessed 0.6 (ss) and 1.45 (ff) of tt, and the ring bench measures 0.80 and
  1.28 to 1.32 on the extracted ring. The range at tt is 0.41 to 1.63 GHz, and div2 needs 2.64 GHz at ff
  (1.2 times the ring's fastest, 2.20 GHz), not 3.3.
- Bands: 17, not up to 20 (BAND[18:16] connect to nothing).
- Window: VL 0.45 and VH 0.75 VDD, with VTA, VM and VTB at 0.50, 0.60 and 0.70 VDD, all 0.03 VDD above the
  first ladder. At ss, -40 C the tuning NMOS turns on near 0.65 V, and VL at 0.42 VDD left its Kvco at VL
  under half its peak (review U3). The pump's P side keeps 0.25 VDD at VH; its up/down mismatch at code 11
  reaches 3.1% at 1.45 V at ff (a scratch rerun of the cp bench's sweep up to 1.45 V).
- Trim constant K: 358, not 406. On the extracted ring the greatest bandwidth at ss reached 4.07 MHz with 406.
- Ring: inverters at L 0.2, not 0.3, because at 0.3 the next stage's gates set band 0's speed (review T1).
- Search code: round(275 / N), 1.25 times the nominal code, not twice it (review T3). At twice, the loop gain in
  search reached three times the nominal at ss. The loop bench measures at most 1.74 times.
- Search end: on frequency lock (two 64-cycle counts within 64 +- 1), not after 32 quiet cycles, since VINT
  takes up to 48 cycles to slew from VM to a threshold.
- Trim: when its two counts put the lock point beyond VTA or VTB by more than an eighth of the tap spacing,
  the trim steps the band once towards it, because the search's frequency lock can't tell a lock point just
  inside a threshold from one just outside.
- Reference watch: a 2-bit Gray count of REF sampled on both FB edges, in place of a toggle, which aliased with
  FB slower than REF / 1.5.
- FB: high for three CK2 cycles, not one, because ref_watch's late detector compares on FB's falling edge and
  needs about 2.2 ns at the logic's slow corner (bench flow); FB is 2.736 ns high at its fastest (bench
  dividers at ff).
- Band steps: one budget of 32 from PRESET, the trim's included, in place of 40 a search, because a gap in the
  band map cycled SEARCH, TRIM and RELOCK without end (logic bench, band_gap cases).
