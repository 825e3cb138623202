# lpf: the loop filter and its forcing buffer

Cell `cells/lpf.sch` (symbol `cells/lpf.sym`, netlist `build/lpf.spice`), bench `benches/lpf.tcl` (`make bench-lpf`).

Ports, in subcircuit order: `VCTRL VINT VM VTA VTB VFORCE VSEL1 VSEL0 VDD VSS`.

## Topology

- **Filter** (architecture.md, filter row; review R4). C2 = 1.6 pF runs from VCTRL to VSS. R = 20 kOhm (res_high_po) joins VCTRL to VINT. C1 = 50 pF runs from VINT to VSS. The pump drives VCTRL; the comparators and the forcing buffer see VINT.
- **Forcing buffer**. A symmetric (current-mirror) OTA in unity gain:
  - NMOS input pair M1 (gate on the selected tap, VP) and M2 (gate on VINT);
  - PMOS diode loads M3, M4, copied 5 times by M5 (sources into X) and M6;
  - M6 feeds the NMOS mirror M7/M8, which sinks from X.
  
  X reaches VINT through a transmission gate (MSN, MSP). The feedback is sensed at VINT, after the gate, so the gate's on-resistance lies inside the loop. The 52 pF load makes the only low-frequency pole: there is no compensation capacitor.
- **Tap select**. VSEL is decoded by static CMOS into three transmission gates that join VM (00), VTA (01) or VTB (10) to VP. Their PMOS halves are low-threshold devices (pfet_01v8_lvt). CVP (0.52 pF) holds VP. The taps drive only gates and CVP.
- **Enable**. EN = VFORCE and not (VSEL1 and VSEL0). When EN = 0:
  - the bias resistor's switch MPS opens;
  - NB, D7 and X are pulled to VSS, and D1, D2 to VDD, so every branch is off;
  - the output gate is open. X at VSS gives the gate's PMOS a negative Vgs whatever VINT is, and this sets the leakage.
  
  VSEL = 11 with VFORCE = 1 also leaves the buffer off.
- **Own bias**. Iref = (VDD - Vgs(MNB)) / RB, with RB = res_high_po 1 x 80 um (~26 kOhm) and MNB an NMOS diode. The tail MT is 6 units of MNB, about 0.22 mA at tt. Iref falls at ss (VDD -5%, R +19% at high sheet resistance and 125 C) and rises at ff (VDD +5%, R -16%). The forcing current follows it: i_force_ua is 1013 uA at ss_cold, 1079 uA at ss, 1327 uA at tt and 1654 uA at ff (-24%, -19% and +25%). Settling follows with it, and so does C1 (+12% at ss).

## Sizes and reasons

| device | size (W/L um, x m) | reason |
|---|---|---|
| R1 | res_high_po 1 / 60.41 | 20.0 kOhm at tt: 325 Ohm/sq over L + 0.25 um, plus the head; W = 1 um keeps the edge error small |
| C1 | cap_mim_m3_1 27.8 x 27.8, MF = 32 | 32 units of 1.5625 pF = 50.0 pF; 24,700 um2 drawn, a 4 x 8 array |
| C2 | cap_mim_m3_1 28.13 x 28.13 | 1.600 pF |
| M1, M2 | nfet 40 / 0.5 | moderate inversion at 0.11 mA: Vgs is 0.68 to 0.83 V (body effect included), which leaves the tail headroom at VTA (0.80 V at ss) |
| M3, M4 | pfet 40 / 0.35 | pfet_01v8 has \|Vt\| ~ 1 V at L >= 0.5. At L = 0.35, Vsg ~ 1.1 V holds M1 at Vds >= 0.24 V at VTB (1.27 V at ff) |
| M5, M6 | pfet 40 / 0.35 x 5 | B = 5: up to 1.1 mA into X, so 52 pF slews 0.9 V in ~43 ns |
| M7, M8 | nfet 10 / 0.5 x 5 | the sinking mirror, which sinks up to 1.1 mA |
| MT | nfet 10 / 0.5 x 6 | tail, 6 x Iref. At VTA its Vds falls to 0.12 V and it still gives 0.19 mA (0.22 mA at VM) |
| MNB | nfet 10 / 0.5 | reference diode; one unit of the tail |
| RB | res_high_po 1 / 80 | ~26 kOhm; sets Iref ~ 40 uA at tt |
| MPS | pfet 4 / 0.15 | bias switch, ~0.2 kOhm against RB |
| MSN, MSP | nfet 20 / 0.15, pfet 40 / 0.15 | output gate, ~0.14 kOhm: X is at most 0.15 V above VINT while sourcing 1.1 mA |
| MTxN, MTxP | nfet 1 / 0.15, pfet_01v8_lvt 1.5 / 0.35 | tap gates, 2 to 21 kOhm into VP at every corner. With a standard pfet 2 / 0.15 the gate at VM was 0.2 MOhm at ss_cold, where both halves are below threshold. The lvt PMOS is no wider because a faster gate draws more of the turn-on kick from the ladder |
| CVP | cap_mim_m3_1 16 x 16 | VP holds 0.52 pF, which takes M1's channel charge at turn-on. A larger CVP slows a VSEL step |
| M3O, M4O, M7O, MNBO, MXO | 0.84 / 0.15 p, 0.42 / 0.15 n | the off-state clamps |
| logic | n 0.42, p 0.84 (NOR p 1.68, NAND n 0.84); EN n 1 p 2, ENB n 2 p 4 | minimum size; the EN and ENB drivers drive the 20 and 40 um switch gates in < 0.2 ns |

About 26,000 um2 of MIM in all (C1, C2, CVP).

## Measured (bench lpf, netlist build/lpf.spice with build/bias.spice for the taps)

Every figure below comes from `signoff sim signoff/pewband.toml lpf --corner CORNER` at commit b09f290, one run a
corner, with the ladder at 0.45 to 0.75 VDD and the upper start at 1.65 V. On the first ladder (commit 91ca823)
the force at ss_cold settled in 73.2 and 70.7 ns with a 5.2 mV error.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| r_kohm | 20.00 | 23.88 | 16.76 | 21.89 |
| c1_pf | 50.08 | 56.21 | 44.27 | 56.21 |
| c2_pf | 1.603 | 1.799 | 1.417 | 1.799 |
| settle_ns (VFORCE rises; worst of VM, VTA, VTB from 0.3 V and 1.65 V) | 49.6 | 65.1 | 37.3 | 68.4 |
| settle_sel_ns (VSEL steps VTA to VTB and back while forcing) | 40.1 | 59.1 | 26.6 | 64.3 |
| force_err_mv | 7.9 | 7.9 | 8.3 | 6.4 |
| i_force_ua | 1332 | 1083 | 1661 | 1018 |
| leak_na (VFORCE = 0, VINT 0.5 and 1.3 V) | 0.0018 | 0.23 | 0.0010 | 0.00089 |
| i_off_na | 1.75 | 38.5 | 0.39 | 0.072 |
| tap_kick_mv | 36.4 | 30.3 | 44.6 | 28.0 |

The crossing cases were run the same way, on the first ladder, with `signoff sim benches/crossings.toml lpf --corner CORNER`. At ff_hot settle_ns is 37.8 and settle_sel_ns 34.1 (33.2 with the standard tap gates), and at ss_rc_low they are 40.6 and 39.8.

- **Settling**. It is the time from VFORCE's mid-swing until VINT stays within 5% of the step around its final value. The logic's 4-cycle force (80 ns) covers 73.2 ns at ss_cold, with 7 ns to spare, and 62.6 ns at ss, with 17 ns. Any comparator delay that must fit inside the force comes out of that margin. The worst case at ss_cold is the force to VTA from 0.3 V. There the tail's Vds falls to 0.06 V and MT gives only 0.13 mA (0.17 mA at VM), so the buffer slews more slowly. VINT crosses VL or VH much earlier than it settles. In the tt run's waveform (lpf_force.txt), VINT entered the VL..VH window between 14 and 35 ns after VFORCE.
- **Force error**. It is the systematic offset of the class-A mirrors, which have unequal Vds: -1 mV at VTA, -3.5 mV at VM and -7 mV at VTB. Across VTA to VTB it adds about 6 mV to the 0.36 V difference the trim divides by: 1.7%.
- **Tap kick**. The selected tap (the bias ladder's output) dips while the buffer turns on and slews. Without CVP it was 150 to 190 mV for a few ns, in a tt run of the same deck. The ladder carries this to VL and VH. By the ladder's ratios that is about 0.65 to 0.75 of the kick; this is an estimate, not a run.

## Failures met

1. **First buffer: a five-transistor OTA**, made of an NMOS pair, a PMOS mirror and a 1 mA tail, used as a follower. This was a prototype deck with ideal taps.
   - What failed: the force error at VTB was -31 mV (PMOS L = 0.5) and -146 mV (PMOS L = 1 with a larger tail). Settling to VTA from 0.3 V took 108 ns at tt and 101 ns at ss.
   - Cause: pfet_01v8 has \|Vt\| ~ 1 V at L >= 0.5. The PMOS diode at 0.5 mA therefore needs 1.2 to 1.5 V, which left M1's drain below its source plus Vdsat at a 1.2 V tap, so M1 went into triode. At VTA (0.80 V at ss) the 1 mA pair needs Vgs ~ 0.75 V, which left the tail under 0.1 V, so the tail current and the slew rate fell.
   - Fix: the symmetric OTA. Its tail is only 0.22 mA, so the pair needs less Vgs and the L = 0.35 diodes need less Vsg; the slew current comes from the B = 5 mirrors.
2. **Tap kick of 150 to 190 mV** at turn-on (bench lpf at tt, before CVP).
   - Cause: with VINT far below the tap, M1 takes the whole tail at once, and its channel charge is drawn from the ladder tap through the tap gate.
   - Fix: CVP = 0.52 pF on VP. The kick fell to 36 mV, at the cost of a slower VSEL step: 44 ns rather than ~25 ns at tt. A 0.98 pF CVP gave 22 mV and 71 ns.
3. **Slow and inaccurate force at ss_cold** (bench lpf at ss_cold, before commit 91ca823): settle_ns 134.5, settle_sel_ns 170.8 and force_err_mv 33.8.
   - Cause: the tap gates, not the buffer. At ss, 1.71 V and -40 C the standard NMOS half needs about 0.95 V of Vgs and the PMOS half about 1.1 V of Vsg, so at VM (0.97 V) both halves were off and the gate measured 0.2 MOhm. At VTA it was 39 kOhm. VP then drifted with M1's turn-on charge and recovered with a time constant of about 180 ns, and after a VSEL step to VTA it was still 17 mV off at 400 ns. An operating point there shows the buffer itself holding VINT within 5.2 mV of each tap.
   - Fix: the three PMOS halves became pfet_01v8_lvt 1.5 / 0.35. The gates now measure 2 to 21 kOhm at every corner. At tt, ss and ff the figures are the same or better, except a tap kick 1.1 mV larger at ff and a settle_ns 0.07 ns longer at ss, about one time step of the run.

## Notes on the bench

- It uses one bias cell for each case, on its own supply source, so the lpf's supply current is read alone.
- R comes from a DC run with VCTRL and VINT held 0.2 V apart.
- C1 and C2 come from the imaginary part of the admittance at 1 MHz, with the other node held.
- In a trap run the supply current rings for some ns after each switching event, with alternating sign and a few uA. Because of this, i_force_ua is taken as the mean of the last 20 ns of forcing, and i_off_na from an operating point. After VFORCE falls, the off current decays through tens of nA over about 100 ns before reaching the DC value.

## Open

- The tap kick (27 to 43 mV) disturbs the ladder's VL and VH when forcing starts. wcmp and the band-search logic should not read a comparator in the first ~10 ns of a force. A lower ladder impedance in bias would also cut the kick.
- The buffer is class A: 1.1 to 1.7 mA while VFORCE = 1, and none otherwise.
- Mismatch (offset of M1/M2 and of the mirrors) has not been run yet. There is no layout yet.
