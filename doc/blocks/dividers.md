# dividers: div2 (TSPC divide-by-2) and divc (divide by 6 + NSEL)

Cells `cells/div2.sch` and `cells/divc.sch` (symbols `.sym`), netlisted by `make build/div2.spice` and
`make build/divc.spice` as `.subckt div2 CK CK2 RSTB VDD VSS` and
`.subckt divc CK2 NSEL2 NSEL1 NSEL0 RSTB FB VDD VSS`. Bench `benches/dividers.tcl`, run by
`make bench-dividers [CORNER=ss|ff|ss_cold]`. div2 has 13 devices, divc 214; all nfet_01v8 / pfet_01v8 at L = 0.15.
There is no lvt device, no passive device and no kit standard cell.

## div2: topology

- **A TSPC flip-flop (Yuan-Svensson) with its stage-3 output Q fed back as its D.** Stage 1 is a p-latch: while CK
  is low, X = not Q. Stage 2 is a precharged n-stage: Y = 1 while CK is low, and Y = not X while CK is high.
  Stage 3 gives Q = not Y while CK is high and holds Q while CK is low. So Q toggles on each rising CK, and
  CK2 = not Q comes out through one inverter.
- **The three dynamic nodes are each refreshed every cycle.** The bench checks the cell down to 200 MHz, below
  the ring's slowest band. A scratch run of the bench's div2 point at 30 MHz also passed, at ss (125 C, the
  leakiest corner) with 25 ps steps.
- **Reset is asynchronous.** While RSTB is low, MP11 holds Q high and MN10 opens stage 3's pull-down, so
  CK2 = 0 statically, whether CK runs or not. After RSTB rises, the first rising CK makes CK2 rise. CK2 stays
  low until div2 has left reset, so divc, which shares RSTB, always sees its release before its first CK2 edge.
  Release has no recovery race.
- The load on CK is 4 um of gate (MP2, MP4, MN6, MN8), about 4.3 fF at tt, measured as the charge of one rising
  edge (scratch deck, div2 with divc on CK2).

| device | W | reason |
|---|---|---|
| MP1, MP2 (stage 1 pull-up, Q and CK) | 1 | the series pair raises X within half a CK period; 1 um keeps the loads on Q and CK small |
| MN3 (stage 1 pull-down, Q) | 0.5 | weak on purpose: when Q rises in the high phase, it must not pull X down before Y has fallen |
| MP4 (stage 2 precharge, CK) | 1 | precharges Y within the low half period |
| MN5, MN6 (stage 2 evaluate, X and CK) | 1 | discharge Y, and with it MP7's gate, early in the high phase |
| MP7 (stage 3 pull-up, Y) | 1.5 | raises Q (stage-1 gates and the output inverter, ~5 fF) within the high phase |
| MN8 (stage 3, CK) | 1 | clocked device next to Q: MN9 holds B3 low while Y is high, so Q sees no charge sharing |
| MN9 (stage 3, Y) | 1.5 | the middle of a three-high stack; wider than MN8 to keep Q's fall fast |
| MN10 (reset foot, RSTB) | 2 | opens the pull-down while RSTB is low; the widest of the stack, at the rail |
| MP11 (reset pull-up, RSTB) | 0.42 | holds Q high in reset; at minimum width it loads Q least |
| MN13 / MP12 (output inverter) | 1 / 2 | drive divc's clock input (its 1.5/3 inverter) and the wire, with edges of ~10 ps |

## divc: topology

- **Counter.** It is a synchronous 5-bit Johnson counter J4..J0: shift left, with J0 taking not J4. Its states
  are S0 = 00000, S1 = 00001, ..., S5 = 11111, ..., S9 = 10000. A terminal flag T (flop FT stores TB = not T)
  is 1 in S9.
- **Loading.** The rising CK2 after S9 loads S(4 - NSEL), which is the thermometer code with J3..J0 = 1 on the
  4 - NSEL lowest bits. R = 6 + NSEL states then follow before S9 comes again. NSEL is read only at that edge,
  so a change of NSEL mid-count never makes a short or wrong cycle. The static decode is L0 = NSEL <= 3,
  L1 <= 2, L2 <= 1, L3 = (NSEL = 0), L4 = 0. Codes 5..7 load S0, so they give R = 10.
- **One gate a bit.** Each next-state bit is one AOI22 from flop outputs: Dk = not(T.Xk + TB.Yk). The flops
  store J0B, J1, J2B, J3 and J4B in turn, so no inverter sits in the shift path, and the Johnson inversion falls
  into D0's AOI. D4 = nand(TB, J3), because L4 = 0. The load select T comes straight from a flop through one
  inverter.
- **Terminal decode.** T is the registered decode of S8 (J3 = 1 and J2 = 0), DTB = nand(J3, J2B), which
  flop FT loads.
- **FB.** FB is flop FF, which loads the decode of S6, S7 and S8 (J3 = 1 and J0 = 0): DFBB = nand(J3, J0B)
  and DFB = not DFBB. FB is then high in S7, S8 and S9, three CK2 cycles at every R (half the period at R = 6
  and 30% at R = 10), and its rising edge comes one clock-to-Q after a rising CK2, a fixed delay. The control
  logic samples a count on FB's rising edge and compares it on the falling edge, which takes about 2.2 ns at
  the logic's slow corner, so FB's former pulse of one CK2 cycle (0.9 ns at the ring's fastest) was too short.
  J3 and not J0 is the only two-input decode of exactly S6 to S8 among the ten states, and the flops store
  both bits in that polarity, so a NAND and an inverter serve. FF has its own gate, so T's decode is as it
  was. FF feeds nothing back into the counter.
- **Reset is asynchronous.** RSTB low forces every flop's Q to 0: T = 1, FB = 0 and J4..J0 = 10101, which is
  outside S6 to S8. The first rising CK2 after release loads NSEL, and rising CK2 number R - 2
  raises FB (checked by ratio_errors).
- **No lock-up.** A logic model of the counter was run from all 128 states of the seven flops (a scratch
  Python model, not kept). From each of them, S8 came within 10 edges, the counter reloaded, and the period was R
  by 25 edges at most.
- **Flip-flop (each of the seven).** It is a static master-slave with transmission gates. The master
  (TG1 open while CK2 is low) drives MB = nand(M, RSTB), with a clocked-inverter keeper while CK2 is high. The
  slave (TG2 open while CK2 is high) drives S, and Q = not S, with a clocked nand(Q, RSTB) keeper while CK2 is
  low. No node is dynamic. The clock buffer makes CN = not CK2 (MNCK1/MPCK1) and CP from CN (MNCK2/MPCK2).
  The flops rely on sharp CK2 edges, which come from div2's output inverter: the skew between CN and CP opens
  both latches briefly, and the shift path is a single AOI.
- Device names: MN/MP + flop (FJ0..FJ4, FT, FF) + position; G0..G4 are the next-state gates, GT and GF the
  decodes of T and FB, L1, L2, L3, IL3, N10 and NB2 the NSEL decode, IT the T inverter and IF the DFB inverter.

| devices | W (NMOS / PMOS) | reason |
|---|---|---|
| MNCK1 / MPCK1 (CK2 to CN) | 1.5 / 3 | the only load on CK2 in divc (4.5 um); drives CN (7 flops, 15 um, and the CP inverter, 6 um), FO ~4.6 |
| MNCK2 / MPCK2 (CN to CP) | 2 / 4 | drives CP (15 um); its delay is the CP/CN skew, so it is kept short |
| flop TG1 (master gate) | 0.42 / 0.42 | drives node M only: minimum |
| flop NAND (M, RSTB to MB) | 0.84 / 0.84 | two-high NMOS stack with the reset device |
| flop master keeper | 0.42 / 0.42 | clocked, so it never fights TG1: minimum |
| flop TG2 (slave gate) | 0.84 / 0.84 | writes S and the gate of the Q inverter quickly |
| flop Q inverter | 1 / 2 (FT: 2 / 4, FF: 1.5 / 3) | FJ: one AOI and a keeper. FT: T's inverter, four AOIs and G4 (~18 um). FF: the FB wire and the PFD input |
| flop slave keeper (clocked nand) | 0.42 / 0.42 | clocked, so it never fights TG2; reset sets S = 1 |
| MNIT / MPIT (TB to T) | 2 / 4 | drives the T inputs of four AOIs (~10 um) within ~40 ps |
| AOI22 G0..G3 | 0.84 / 1.68 | two-high stacks both ways: twice the unit pair |
| NAND G4, GT, GF | 0.84 / 0.84 | two-high NMOS stack. GF is sized as GT, so FB's decode settles as early as T's |
| IF (DFBB to DFB) | 0.42 / 0.84 | minimum pair: it drives FF's master gate only |
| NSEL decode (NB2, N10, L1, L2, L3, IL3) | 0.42 to 0.84 | static inputs, off every timing path: minimum |

## Bench dividers

Every deck starts with [spice::preamble] (the corner's models and the cells ring, div2, divc from signoff) and uses
trap, with a step of at most min(T/50, 50 ps) for the fastest clock period T. Edges are measure::edges at VDD/2 on wrdata tables.
1. **ring_fast_mhz.** The ring cell in band 0 (all BAND = 0) with VCTRL = 0 V, its fast rail, starts from
   its supply rising from 0 V in 1 ns, with no initial condition inside the cell. CKA drives div2 with divc
   behind it at NSEL code 0 (R = 6), and RSTB rises through 1 kOhm at 4 ns, once the ring runs. Each tap carries
   an inverter of 1/2 um (outdrv's input, estimated), and FB one of 0.42/0.84 um (the PFD's input, estimated).
   The run is 48 ns at 5 ps a step, and the figure is the mean period of the last 20 cycles. The bench fails
   unless the mean periods of the two halves of those cycles agree within 1e-4, which shows that the start-up
   has passed. Each half holds whole pairs of cycles, because the div2 load makes alternate cycles differ by
   about 2.5 ps.
2. **fb_period_min_ns, fb_high_min_ns.** FB from the same run, at the ring's fastest point. Every rise followed
   by a fall gives a high time, and every two rises with a fall between give a period. The bench fails unless
   three or more whole cycles are each 6 CK2 periods long (CK2 = ring_fast / 2). The figures are the shortest
   period and the shortest high time, from which the logic's flow declares its fb clock.
3. **div2_fmax_mhz.** A full-swing sine stands for the ring node: near-sinusoidal at the ring's top rate, and
   slow-edged in its slow bands. It goes through two inverters sized like the ring's tap buffer (0.5/1, then
   1.5/3 um), with the outdrv estimate on CK. div2 drives divc. RSTB rises in CK's low
   phase. A point passes when CK runs at its period, and 20 or more CK2 cycles after the first six are each
   2 CK periods long (within T/4). The search points lie on a grid from 0.2 to 8 GHz, 487.5 MHz apart, one deck
   a point. The 0.2 GHz point must pass, or the bench fails. The search starts at the grid point nearest
   3.2 times ring_fast and walks up while points pass, or down while they fail. It returns the highest passing
   point below the first failure, which is the point that a bisection of the same grid finds when pass and
   fail do not alternate. The 8 GHz point is run only when every point below it passes.
4. **divc_fmax_mhz.** The same, with CK2 driven through two inverters of 1/2 um (div2's output inverter) and
   NSEL code 0, and a search that starts at 1.6 times ring_fast. A point passes when 4 FB cycles after the first
   are each 6 CK2 periods long. Code 0 is used because it loads S4, whereas S9 would step on to S0, so a lost
   load shows as a cycle of 10. At code 4 the load is S0 itself, and the count stays right without it.
   margin_min is measure::worst of div2_fmax / ring_fast and divc_fmax / (ring_fast / 2).
5. **ratio_errors.** CK2 runs at 500 MHz (the 1 GHz output). For each NSEL 0..4 from reset, the first FB rise
   must come with CK2 rise R - 2 after the release, and the next three cycles must each be R long.
6. **switch_errors.** CK2 runs at 500 MHz, and NSEL steps through 4, 0, 3, 1, 4, 2, 0, 4 at fixed times
   mid-count. Each FB cycle must be 6 + the code present at its loading edge, which is the third CK2 rise after
   FB rises. Either code is accepted when a step lies within half a cycle of that edge.
7. **fb_high_errors.** The count of FB pulses, in the ring run and in the runs of ratio_errors and
   switch_errors, whose high time is not three CK2 periods (within T/4).
8. **power_mw_1g.** CK = 1 GHz, NSEL = 4. The average supply power of div2 and divc over 40 ns (two FB
   cycles), after 20 ns of settling. The drive inverters and the FB load sit on their own supply.

The step cap of 50 ps is reached only by the 0.2 GHz points, at 100 steps a cycle. Against the former cap of
25 ps, it moved no pass or fail, and it moved CK2 and FB edges by at most 17.5 ps, where a cycle may be 1.25 ns
off (scratch runs of both 0.2 GHz points at tt, ss and ff). At 500 MHz the step is T/50 (40 ps), which moved
FB edges by at most 9 ps against 25 ps steps at tt and ss and left both error counts at 0.

## Measured

Runs: `signoff sim signoff/pewband.toml dividers --corner C` at commit 5b9183b, for C = tt, ss (1.71 V, 125 C),
ff (1.89 V, -40 C) and ss_cold (ss, 1.71 V, -40 C, R and C high). Netlists: the ring extracted from its layout
(signoff's netlist of build/layout/ring.gds), and div2 and divc from their schematics, with no wire load on
the dividers. The fmax figures are the last passing point of the search grid, so each lies within 487.5 MHz
below the true one. CPU minutes are the bench's own cpu_min figure.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| ring_fast_mhz (band 0, VCTRL = 0) | 1712.2 | 1363.5 | 2207.8 | 1327.9 |
| div2_fmax_mhz | 5562 | 5075 | 6050 | 3612 |
| divc_fmax_mhz (NSEL code 0) | 2150 | 1662 | 3125 | 1662 |
| div2_margin | 3.249 | 3.722 | 2.740 | 2.721 |
| divc_margin | 2.511 | 2.439 | 2.831 | 2.504 |
| margin_min (row divider_margin, >= 1.2) | 2.511 | 2.439 | 2.740 | 2.504 |
| ratio_errors | 0 | 0 | 0 | 0 |
| switch_errors | 0 | 0 | 0 | 0 |
| fb_period_min_ns (R = 6 at ring_fast) | 7.009 | 8.801 | 5.435 | 9.037 |
| fb_high_min_ns (R = 6 at ring_fast) | 3.529 | 4.433 | 2.736 | 4.570 |
| fb_high_errors | 0 | 0 | 0 | 0 |
| power_mw_1g (budget ~1.0) | 0.156 | 0.144 | 0.168 | 0.134 |
| CPU minutes | 2.31 | 2.49 | 2.77 | 2.21 |

Every FB pulse at the ring's fastest point is 18 to 52 ps longer than three CK2 cycles, because FB falls
later after its CK2 edge than it rises. At the fast corner, where the flow's fb clock is declared, FB runs
at 184 MHz with 2.736 ns high.

The same bench one commit earlier (588feb0), which searched divc at NSEL code 4, gave a divc_fmax of 2638,
2150, 3612 and 1662 MHz at tt, ss, ff and ss_cold, with the same ring, div2, FB and power figures. Code 4 hides a lost load.
In a scratch probe of the code-4 point at 2150 MHz at ss_cold, TB fell only to about 1.4 V in S9, with divc
from before this change and with the present one, while the count of 10 stayed right for the earlier divc.
Points 25 to 50 MHz apart at ss_cold (scratch runs of single search points) gave these limits:

| divc | NSEL code 0, last pass / first fail (MHz) | NSEL code 4, last pass / first fail (MHz) |
|---|---|---|
| FB from S8, one CK2 cycle high (commit 063cb51) | 1750 / 1800 | 2150 / 2200 |
| FB from S6 to S8, three CK2 cycles high (commit 3c98d72) | 1750 / 1800 | 2125 / 2140 |

The limit at code 0 is the same for both, so the FB decode costs divc no margin where the load is needed. At
code 4 the present divc loses 1 to 3%, and J3 and J0B now each drive 1.68 um more gate. In its failing run at
2150 MHz, J3 missed one rise from S3, and the counter divided by 11.

div2_fmax is set by the drive of the tap-buffer replica, not by div2. At 6.3 GHz at ff (scratch probe of the
bench's point), the node between the replica's inverters swings only 0 to 1.32 V and CK falls only to 0.45 V.
Stage 2 then cannot precharge, and div2 divides by 4. A scratch run of the same search, with the drive inverters at 2/4 and 4/8 um,
gave 7080 MHz at tt and 8359 MHz at ff.

## Design failures met

1. **divc as a binary down-counter was too slow.** The first divc was a 4-bit binary down-counter, loaded with
   8 + NSEL and counting down to 3, with a registered terminal flag. In the dividers bench with a scratch
   stand-in ring (2.54 GHz at tt), its fmax was 1.85 GHz at tt, a divc_margin of 1.45. Cause: the borrow path of
   bit 2 ran NOR2, inverter, XNOR-AOI22 and mux-AOI22 behind a clock-to-Q of ~180 ps. Each counter output also
   fanned out to six gates. At 2.2 GHz, D2 was still falling at the next edge (probe of C, D and CK2 sampled
   before each edge). A larger clock buffer (CN 1.5/3, CP 2/4) gained only 2%. Fix: a Johnson counter, with one
   AOI22 a bit, flops of alternate polarity, and a load code that is a thermometer of NSEL. fmax rose to
   3.06 GHz at tt, with the same stand-in ring.
2. **A pulse train stopped ngspice.** The NSEL-switching run (160 CK2 cycles, pulse source) stopped with
   "timestep too small" at 307 ns, on a corner of the pulse (153 periods in). Moving the pulse's delay moved the
   stop to the next corner; gear integration ran through. Cause: a breakpoint of the pulse source fell within
   rounding of the step grid. Fix: the clock source is a sine, which has no breakpoints, squared by the drive
   inverters. Every number written into a deck is rounded to 6 digits.
3. **A run ending on the step grid stopped ngspice.** divc decks stopped with "timestep too small" exactly at
   tstop when tstop was a whole number of maximum steps (1.096e-8 s at 3.2 ps). tstop = 1.1e-8 s, tstop + 0.1 ps,
   or a maximum step of 3.19 ps all ran. Fix: every run ends half a step after the last time it needs.
4. **Counting input edges inside each output cycle gave false failures.** At 100 MHz a step was 200 ps, longer
   than div2's CK-to-CK2 delay, so a CK2 edge and its CK edge fell at the same interpolated time. The count of
   CK edges in each CK2 cycle then came out wrong although the waveforms divided right. Fix: each output cycle
   is measured as its length in input periods, rounded, and must lie within T/4 of a whole number.
5. **Long time steps at a low rate gave a wrong count.** At 30 MHz, with 50 steps a cycle (667 ps), divc gave one
   FB cycle of 9 at ss and at ff. The state went from 11111 to 10110, and the probe showed that the edges were
   resolved by one or two points. With 10 ps steps, the same deck (ss) counted 10 every cycle. Cause: the integrator
   stepped over gate delays; the circuit was not at fault. Fix: the time step is min(T/50, 25 ps). With it, both
   dividers pass at 200 MHz (the low end of the search) at ss and ff, and divc passes at 50 MHz.
6. **Device names collided.** ngspice stopped on "device already exists". nor2 Z2's PMOS "B" (MPZ2B) and the
   inverter of net Z2B had the same name. Fix: the gates were renamed NZ and IZ. Every instance name in
   divc.sch is unique, case-blind; this was checked when the schematic was written.
7. **FB's pulse of one CK2 cycle was too short for the control logic.** FB was high only in S9, 0.9 ns at the
   ring's fastest and 1.7 to 2.0 ns at N = 18 to 20 in lock. The logic samples a reference count on FB's rising
   edge and compares it on the falling edge, a path of about 2.2 ns at its slow corner, so every window read as
   a gap and the loop stayed in holdover (design review, section Review of the signed-off loop, finding U1).
   Fix: FF loads the decode of S6 to S8, nand(J3, J0B) through an inverter, so FB is high for three CK2 cycles
   at every R. At the fast corner's ring_fast that is 2.736 ns (bench dividers, ff, commit 5b9183b).
8. **The toggle search at NSEL 4 could not see a lost load.** At NSEL 4 divc loads S0, which is also S9's own
   successor, so the count of 10 stayed right with the terminal flag failing: TB fell only to about 1.4 V at
   2150 MHz at ss_cold (scratch probe). At NSEL code 0 the same divc fails from 1800 MHz. Fix: the search
   counts at NSEL code 0, whose load S4 differs from S0, which lowered divc_fmax by one grid point at tt, ss and
   ff (bench dividers, commits 588feb0 and 5b9183b).
