# cp: the current-steering charge pump

Cell `cells/cp.sch` (symbol `cells/cp.sym`), netlisted by `make build/cp.spice` as
`.subckt cp UP UPB DN DNB VCTRL ICP4 ICP3 ICP2 ICP1 ICP0 CP_EN IREF VDD VSS`.
Bench `benches/cp.tcl` (cells cp and bias), run by `make bench-cp [CORNER=ss|ff]`.

## Topology

- **Polarity.** UP (with UPB) sinks ICP from VCTRL, DN (with DNB) sources ICP into VCTRL: Kvco is negative.
- **Steering.** The N sources (drains on NC) and the P sources (drains on PC) stay on. MSNO joins NC to VCTRL
  while UP is high, its twin MSND joins NC to DUM otherwise; MSPO and MSPD do the same for PC with DN. DUM is
  held at VCTRL by a follower, so NC and PC sit at the same voltage in both positions and a closing switch
  shares no charge with VCTRL. When UP and DN pulse together (lock), nothing reaches DUM.
- **Drivers.** One static gate a switch, so every path from UP, UPB, DN or DNB to a switch is one stage.
  The sizes make each pair make before it breaks. On the N side the edge that turns a switch on is strong and
  the edge that turns its twin off is weak, so for a moment both conduct and NC never floats. The P side
  is the mirror image.
- **CP_EN.** The drivers are NOR/NAND gates with CP_EN (ENB for the NORs). CP_EN low steers both sides to DUM,
  and the bit selects pull every unit's gate to its off rail. VCTRL then sees only two off switches, with a
  few mV across them.
- **ICP[4:0].** Binary-weighted units: bit k is 2^k equal units of 2.5 uA on each side. A bit is switched
  at the gates, not in series with the drain. Its gate line GNk (GPk) is joined to the bias VBN (VBP) by an
  NMOS pass device, or pulled to VSS (VDD) when ICPk and CP_EN are not both high. No current flows in these
  switches, so they cost no headroom and add no error. An NMOS passes VBP (~0.63 V) with gate drive to spare.
- **Bias.** IREF drives only the gates of MR: four team units (nfet W 1 L 2), 10 uA, which is the bias
  cell's own diode unit. MR feeds the P diode (4 P units). Four more P units feed the N diode (4 N units).
  Every output current is therefore a count of equal units on its own side.
- **Follower.** Two five-transistor OTAs in unity gain, outputs tied on DUM. The N pair works for VCTRL above
  ~0.6 V and the P pair (body on its own source) below ~0.8 V, so between them they cover 0.45 to 1.35 V at
  every corner. Each tail is 16 units (40 uA). A 1.6 pF MIM on DUM is the dominant pole. Steps of 30 mV
  settle without overshoot at tt, ss and ff (scratch deck).

## Sizes and reasons

| device | size (W/L um, x mult) | reason |
|---|---|---|
| MR | nfet 1/2 x 4 | team mirror of IREF, W 1 L 2 per 2.5 uA: 10 uA, the bias diode's own unit |
| MPD, MPC | pfet 6/2 x 4 each | P diode and the copy into the N diode. W 6 keeps \|Vdsat\| ~0.15 V for VCTRL 1.35 V at ss (1.71 V) |
| MND | nfet 2/2 x 4 | N diode. W 2 leaves room for the switch drop at VCTRL 0.45 V, ss, code 31 |
| MN0..MN4 | nfet 2/2 x 1, 2, 4, 8, 16 | sinks, units of MND. L 2 for output resistance |
| MP0..MP4 | pfet 6/2 x 1, 2, 4, 8, 16 | sources, units of MPD |
| MSNO, MSND | nfet 1/0.15 | 77.5 uA within the 0.45 V at ss (mismatch -2.7% there). Small, for little Cgd kick; W 1.5 gave more net charge |
| MSPO, MSPD | pfet 3/0.15 | W 2 gave 10% mismatch at ss, code 31, VCTRL 1.35 V (headroom) |
| GSNO = NOR(UPB, ENB) | pfet 4/0.15 x2 in series; nfet 0.6 (UPB), 0.42 (ENB) | strong rise, weak fall |
| GSND = NAND(UP, CP_EN) | pfet 2 (UP), 0.42 (CP_EN); nfet 0.6/0.15 x2 in series | strong rise, weak fall |
| GSPO = NAND(DN, CP_EN) | pfet 1.2 (DN), 0.42 (CP_EN); nfet 2/0.15 x2 in series | strong fall, weak rise |
| GSPD = NOR(DNB, ENB) | pfet 2.4/0.15 x2 in series; nfet 1 (DNB), 0.42 (ENB) | strong fall, weak rise |
| MEP, MEN | pfet, nfet 0.42/0.15 | ENB, static |
| bit select k | NAND2 + inverter, 0.42/0.15; pass nfet 0.42/0.15 (x2); pull nfet/pfet 0.42/0.15 | static; no current in any of them |
| MBT1 / MBT2 | nfet 2/2 x 16 / pfet 6/2 x 16 | follower tails, 40 uA each. Four times the first cut's, with every follower device four times as wide, so that its output resistance, through which the sources' idle Ip - In sets DUM's error, is a quarter |
| MBN1, MBN2 | nfet 32/1, nf 4 | N pair in weak inversion, gm ~0.6 mS |
| MBL1, MBL2 | pfet 128/0.5, nf 8 | N pair's mirror, Vsg ~0.9 V: XA high enough that MBN1 stays saturated to VCTRL ~1.4 V |
| MBP1, MBP2 | pfet 64/0.5, nf 4, body on TP | P pair: the kit pfet's Vsg is ~0.7 to 1.0 V at 1 uA a unit width, so it needs its own well to reach VCTRL 0.8 V |
| MBM1, MBM2 | nfet 16/1, nf 2 | P pair's mirror |
| CD | cap_mim_m3_1 28 x 28 | ~1.6 pF: dominant pole of the follower, scaled with its currents so that its bandwidth stays. Holds DUM while one side is steered out |

97 devices. Area is set by the sources (31 x 12 um2 P, 31 x 4 um2 N), CD (196 um2) and the follower.

## Measured (bench cp, netlist build/cp.spice from cells/cp.sch with build/bias.spice, schematic)

`make bench-cp` (tt, 1.8 V, 27 C), `make bench-cp CORNER=ss` (1.71 V, 125 C, res/cap high) and `CORNER=ff`
(1.89 V, -40 C, low). Run 1: DC sweeps of VCTRL, 0.45 to 1.35 V in 50 mV steps, with UP held and then DN
held, at codes 11 and 31. Run 2: op points with CP_EN low. Run 3: a transient at code 11. UP and DN are
200 ps pulses together every 20 ns with 50 ps ramps, into C2 1.6 pF, R 20 kOhm and C1 50 pF (ideal
elements), from 0.9 V.

| figure | tt | ss | ff |
|---|---|---|---|
| i_up_ua / i_dn_ua (code 11, 0.9 V) | 27.33 / 27.06 | 28.36 / 28.20 | 28.33 / 27.90 |
| mismatch_pct (worst, 0.45..1.35 V, codes 11 and 31) | 2.25 | 3.53 | 2.77 |
| i_up_min_ua / i_up_max_ua (code 11) | 26.61 / 27.42 | 27.75 / 28.42 | 27.36 / 28.51 |
| leak_na (CP_EN low, 0.45 and 1.35 V, UP/DN 00 10 01 11) | 0.0009 | 0.014 | 0.001 |
| charge_err_fc (net charge a cycle, lock pulses) | -0.239 | -0.351 | -0.177 |
| power_uw (pump supply alone, lock pulses) | 107.8 | 110.8 | 115.0 |
| sw_on_ps / sw_off_ps (input at VDD/2 to switch gates at 10/90%) | 80 / 73 | 95 / 86 | 68 / 65 |

The table is from the first cut's follower. With the follower scaled by four, bench cp at tt gives
charge_err_fc -0.186 fC and power_uw 167.5, with the currents and mismatch unchanged. It was not rerun at ss
and ff; the loop benches run the scaled follower at every corner.

- ICP follows the bias cell's IREF: 10.0 uA at tt, 10.4 uA at ss and 10.3 uA at ff (scratch op of build/bias.spice), hence 28.4 uA at code 11 there.
- The switch gates reach their final level within 100 ps of an input edge at every corner. For the output
  current itself there is a scratch deck at tt and ss: a lone 1 ns UP pulse, then a lone DN pulse, with VCTRL
  held at 0.9 V by an ideal source. DN is within 10% of its held value 57 ps (tt) and 75 ps (ss) after the edge,
  and back within 10% of zero 71 and 74 ps after it falls. UP reaches 90% at ~125 ps. It then overshoots by
  ~13% for ~200 ps (tt), because NC recharges through MSNO's ~5 kOhm after a 15 mV dip at the change-over.
  It falls back to within 10% of zero 56 ps (tt) and 73 ps (ss) after UP falls.
  In lock both sides switch together, and charge_err_fc is the figure that counts.
- Net charge against VCTRL, from the bench's own transient deck (tt) started at other voltages: +0.65 fC at
  0.5 V, -0.24 fC at 0.9 V, -1.40 fC at 1.3 V. The same deck with DUM driven by an ideal copy of VCTRL gives
  +0.32, -0.15 and -0.67 fC. About half of the charge is therefore the follower's error on NC's and PC's
  capacitance (~70 and ~150 fF, estimates). The rest is the up/down slope over VCTRL and the switches' charge.
- Follower error DUM - VCTRL (scratch DC sweep, tt), code 0 / code 11: +2.6 / +6.7 mV at 0.5 V,
  -1.2 / -3.7 mV at 0.9 V, -5.8 / -11.5 mV at 1.3 V. The part that grows with the code is the idle Ip - In
  that the follower has to absorb.

## Design failures met

1. **A net named GND.** In the first scratch netlist the dummy switch's gate net was called GND, and ngspice
   took it for node 0. DUM went to 1.77 V and NC to 0 V. Fix: gate nets GSNO, GSND, GSPO, GSPD. No net may be
   called GND.
2. **Break before make on the N side.** Gating the switches with CP_EN through NAND/NOR, with equal sizes,
   made GSND (NAND, falling) faster than GSNO (NOR with series PMOS, rising). NC dropped ~100 mV at each UP
   edge, and a lock cycle put -0.44 fC into VCTRL (scratch deck, tt). Fix: sizes that make before they break (strong on-edge, weak
   off-edge for the twin). After the CP_EN fix below, GSND's series NMOS went down to 0.6 um: -0.47 to -0.26 fC at tt.
3. **ICP 18% high with the bias cell.** MR first copied the architecture's diode, nfet W 4 L 2 x 1. The bias
   cell's IREF diode is four W 1 L 2 units, so the copy carried 11.7 uA and code 11 gave 32.2 uA (bench cp, tt).
   Fix: MR follows the consumer rule, W 1 L 2 per 2.5 uA, x 4. Code 11 then gives 27.33 uA.
4. **Leakage at ss, 1.6 nA.** With CP_EN low the units' gates went to their off rails, but the switches still
   followed UP and DN. At 125 C the 31 off units leaked 1.2 nA (N) and 1.6 nA (P) into VCTRL through the
   output switch whenever UP or DN was held (bench cp, ss). DN stays held when REF is lost, because FB keeps setting it.
   Fix: CP_EN also gates the drivers, so both sides go to DUM. The worst case is now 0.014 nA at ss. The added
   series devices slowed the gates by ~20 ps.
5. **P side out of headroom at ss.** With MSPO 2/0.15 and P units 4/2, code 31 at VCTRL 1.35 V gave 10%
   mismatch (scratch DC, ss). Fix: switch W 3, units W 6 (2.3%). At 0.45 V the N side came to -4.5% with N
   units 1/2. Fix: N units 2/2 (-2.7%).

## Open

- **Follower accuracy.** With the first cut's follower the net charge a cycle rose to -1.4 fC at VCTRL 1.3 V (tt). The follower scaled by four gives -0.19, -0.76 and -1.12 fC at 0.9, 1.1 and 1.3 V (tt, the bench's lock-pulse deck run at each voltage), so most of what remains is the switches' charge and the up/down slope. That would put a static
  phase offset of ~50 ps into loop_tr at a high lock voltage. About half of it comes from the follower's error:
  single stage, ~45 dB, and the idle Ip - In it has to absorb. The next step is a follower with ~2 mV of error
  over 0.45 to 1.35 V: a folded-cascode complementary stage, or more gain in the N half, which carries the top
  of the range.
- **Lone pulses move DUM.** The follower sinks or sources at most ~20 uA (its tails), against up to 77.5 uA of
  pump current. During acquisition a long pulse on one side only lets DUM run off: +50 mV after 1 ns of UP
  alone at code 11. That part of a pulse is then shared through NC or PC, and DUM's return kicks VCTRL through
  the pairs' gate capacitance (~1 uA while DUM ramps). This does not happen in lock, where both sides pulse
  together.
- **Mismatch.** No Monte Carlo run was made. The unit sizes (N 4 um2, P 12 um2 a unit) were chosen for
  headroom, not for matching.
