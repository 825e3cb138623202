# bias: beta-multiplier reference, start-up, power-down and the threshold ladder

Cell `cells/bias.sch` (symbol `cells/bias.sym`), netlisted by `make build/bias.spice` as
`.subckt bias PD IREF VL VM VH VTA VTB VDD VSS`. Bench `benches/bias.tcl`, run by `make bench-bias [CORNER=ss|ff]`.

## Topology

- **Core.** A beta multiplier (constant-gm reference) in its NMOS form: MN1 (one unit, nfet 8/1) is the diode on
  NG; MN2 (eight equal units) shares NG with R1 (res_high_po) in its source; the PMOS mirror MP1:MP2 = 1:1 closes the
  loop. With K = 8 the resistor takes dVgs = 85 mV at tt. At 10 uA, W/L = 8 puts MN1 and MN2 in moderate inversion,
  close to weak inversion. There I is about n.kT/q.ln(K)/R1: the mobility drops out, and the corners
  the project signs off pair hot with high R and cold with low R, so the two nearly cancel (see the table).
- **Output.** MP3, a third equal PMOS, copies the core current into MI, the team's IREF diode (nfet W 1 L 2, mult 4: the consumers' own
  unit, so that a W = 1 L = 2 copy carries 2.5 uA; a single 4/2 diode gave 2.11 uA a unit by the narrow-width effect,
  found by the wcmp bench at tt).
  MP3's Vsd (1.04 V) is close to MP1's (1.13 V), so the copy matches within 0.2%. Consumers load IREF
  only with gates.
- **Start-up.** A detector node SX drives the injector MSI, which pulls PG towards VSS. PG low turns on MP1 to
  MP3 at full strength, so MP1 drives tens of microamps into NG and the core is lifted well past its weak
  region. SX is pulled up by MSU, a PMOS from the VH tap with its gate on NG, and pulled down by MSX, an eighth
  of MN1 that also reads NG. While the core is off, NG is low, MSU lifts SX towards VH and MSX carries nothing.
  Once the core runs, MSX could sink an eighth of MN1's current, and MSU is off by 0.3 V or more (VH - NG is 0.53 to 0.73 V against
  the pfet's threshold of about 1 V), so SX sits within a few millivolts of VSS and MSI is off. MSU's source is
  on VH rather than VDD to gain that margin, because from VDD it carried 30 to 130 nA once the core ran. There
  is no latch, so SX reads the core's state at every moment and the core is restarted after a supply dip too.
  With PD = 1, VH is at VSS and MDX holds SX at VSS, so the start-up draws nothing.
- **Power-down.** An inverter makes PDB. With PD = 1, MD1 holds NG at VSS, MD3 holds PG at VDD (MP1 to MP3 off),
  MD2 pulls IREF to VSS, MDX holds SX at VSS and ML opens the ladder, whose taps fall to VSS through the
  resistors. PD = 0 releases all of these, and VH's return lifts SX, which starts the core through MSI.
- **Ladder.** res_high_po, W = 1.41, one resistor a segment, 45 kOhm in all (40 uA at 1.8 V), from LTOP to VSS:
  RL6 0.25 (VDD to VH), RL5 0.05, RL4 0.10, RL3 0.10, RL2 0.05 and RL1 0.45 (VL to VSS). At W = 1.41 the kit's model
  gives R = 278 + 230.7 L ohm, so a share s of VDD needs L = (s x 45k - 278)/230.7 um. RL6 also gives up the
  ~170 ohm of switch ML. To move VL, change RL1 and RL2 and keep their sum; to move VH, change RL6 and RL5.

## Sizes and reasons

| device | size | reason |
|---|---|---|
| MN1 | nfet W 8 L 1, x1 | core diode; moderate inversion near weak at 10 uA (Vgs 0.67 V at tt) |
| MN2 | nfet W 8 L 1, mult 8 | K = 8: 85 mV across R1, so 2 mV of Vt mismatch moves IREF about 2.5%; common centroid with MN1 |
| R1 | res_high_po 1.41 x 35.67 | 8.5 kOhm sets 10.0 uA at tt; IREF ~ 1/R1 |
| MP1 MP2 MP3 | pfet W 16 L 2 | 1:1:1; L = 2 for matching. Vsg is 1.2 V (kit pfet \|Vt\| ~ 1 V), so W = 16 leaves MN2 0.5 V of Vds at every corner |
| MI | nfet W 1 L 2, mult 4 | the IREF diode, four of the consumers' 2.5 uA unit (narrow-width effect cancels) |
| MSU | pfet W 1 L 1 | start-up pull-up from VH; under 1.7 nA once running at every corner and crossing case (14 nA at ff, 1.89 V, 125 C in a scratch run) |
| MSX | nfet W 1 L 1 | an eighth of MN1 on NG: it can sink about 1 uA once the core runs, far more than MSU gives, so SX stays low |
| MSI | nfet W 1 L 1 | the injector on PG: 27 to 59 uA with the core held off, under 10 pA once running |
| MDX | nfet W 1 L 0.5 | SX to VSS in PD |
| MIP, MIN | pfet 1/0.15, nfet 0.5/0.15 | PD inverter, no static current |
| MD1, MD2 | nfet 1/0.5 | NG and IREF to VSS in PD; L = 0.5 keeps their leakage small when off |
| MD3 | pfet 1/0.5 | PG to VDD in PD |
| ML | pfet 20/0.15 | ladder switch: 7 mV drop at 40 uA, taken out of RL6 |
| RL6..RL1 | res_high_po 1.41 x 46.87, 8.55, 18.30, 18.30, 8.55, 86.57 | the ratios 0.25, 0.05, 0.10, 0.10, 0.05, 0.45 of 45 kOhm. The ladder was 0.03 VDD lower until the ring's tuning onset at ss, -40 C needed more overdrive at VL (doc/blocks/ring.md) |

## Measured (bench bias, netlist build/bias.spice from cells/bias.sch, schematic)

You run the bench with `make bench-bias`, `make bench-bias CORNER=ss` (1.71 V, 125 C, res high) or
`make bench-bias CORNER=ff` (1.89 V, -40 C, res low). It prints these figures:

| figure | meaning |
|---|---|
| iref_ua | current in the IREF diode, read through a copy of it (nfet 4 x 1/2, gate on IREF, drain held at V(IREF)) |
| vl_v to vh_v | the ladder taps |
| ladder_ua | current in the ladder (its switch ML) |
| power_uw | VDD times the supply current with PD = 0 |
| startup_leak_na | current in MSU and MSI once the core runs |
| startup_drive_ua | MSI's current with NG held at VSS, the core held off |
| operating_points | sign changes of the cell's net current into NG while NG is forced from 0 to 1.2 V in 2 mV steps |
| startup_fast_us | from the end of a 1 ns VDD ramp (PD low) to IREF's last entry into 5% of its final value |
| startup_slow_us | the same for a 100 us ramp; 0 when IREF is already within 5% as the ramp ends |
| startup_pd_us | the same from PD's fall (1 ns, VDD steady) |
| pd_na | supply current with PD = 1 |

The bench prints every figure and then exits non-zero if the start-up misses its budget: a start later than
2 us, a drive under 1 uA, or other than one operating point. A run that does not end within 1% of the
operating point's IREF is an error as well.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| iref_ua | 10.01 | 10.39 | 10.33 | 7.323 |
| vl_v (share of VDD) | 0.8095 (0.4497) | 0.7701 (0.4504) | 0.849 (0.4492) | 0.7687 (0.4495) |
| vta_v | 0.8456 (0.4698) | 0.8039 (0.4701) | 0.8873 (0.4695) | 0.8031 (0.4696) |
| vm_v | 1.025 (0.5694) | 0.9746 (0.5699) | 1.076 (0.5693) | 0.974 (0.5696) |
| vtb_v | 1.205 (0.6694) | 1.145 (0.6696) | 1.265 (0.6693) | 1.145 (0.6696) |
| vh_v | 1.295 (0.7194) | 1.23 (0.7193) | 1.36 (0.7196) | 1.231 (0.7199) |
| ladder_ua | 40.04 | 31.8 | 50.29 | 34.64 |
| power_uw | 126.2 | 107.7 | 153.7 | 96.88 |
| startup_leak_na | 0.0132 | 0.855 | 0.000204 | 3.67e-07 |
| startup_drive_ua | 39.81 | 27.32 | 58.98 | 31.12 |
| operating_points | 1 | 1 | 1 | 1 |
| startup_fast_us | 0.071 | 0.061 | 0.1 | 0.687 |
| startup_slow_us | 0 | 0 | 0 | 0 |
| startup_pd_us | 0.057 | 0.067 | 0.047 | 0.081 |
| pd_na | 2.409 | 39.77 | 0.6078 | 0.02883 |

The figures come from `signoff sim` of bench bias at commit 6c176f8, before the taps and VH moved up with VL
(VL 0.45, VTA 0.47, VM 0.57, VTB 0.67 and VH 0.72 VDD then),
one corner a run. IREF moves by +3.8% at ss and +3.2% at ff from its tt value: the corners' temperature and resistor shifts
cancel as the core's near-weak-inversion law predicts. They do not cancel when temperature and resistor move
apart: at ss_cold (ss, -40 C, R high) IREF is 7.32 uA, and over the crossing cases it spans 7.3 to 14.6 uA
(see Crossing runs). The 1 ns ramp's start takes 0.69 us at ss_cold, inside the sequencer's 2 us wait. The power splits into 54 uW at tt for the core and the
IREF branch (3 x 10 uA, bias budget 100 uW) and 72 uW for the ladder (the ladder and wcmp share 400 uW).
In PD the leakage is mostly ML's (32 of 40 nA at ss, 125 C).

The start-up holds IREF within 5% of its final value by the end of a 100 us ramp at every corner, and the
slowest start, 0.69 us after a 1 ns ramp at ss and -40 C, lies well inside the sequencer's 2 us BIAS wait. The
operating point, the taps and the power are those of the former start-up to the last printed digit at tt, ss
and ff (IREF 10.029 uA at tt in a scratch operating point of both netlists).

Not measured by the bench: supply sensitivity of IREF, about 9.5%/V at tt (1.71 to 1.89 V: +-0.9%),
from a scratch DC sweep of the core. Mismatch is not simulated; the estimate is about 2.5% of IREF for 2 mV
between MN1 and MN2.

## Design failures met

1. **Start-up gated from the VL tap was too weak.** The first start-up device had its gate on VL (0.76 V), its
   drain on PG and its source on NG. After a 1 ns ramp, NG crept from 0.18 to 0.29 V in 3 us and IREF was still
   17 pA. Cause: the injector turns itself off once NG reaches VL - Vt (~0.2 V with body effect). At that point
   the core carries only nA, and nA charges its node capacitances too slowly for its positive feedback to
   take over within microseconds. Fix: gate MS from PG, which is high exactly while the core is off and below NG once it runs,
   and take its drain from the switched ladder top. The core now starts in 0.16 to 0.29 us, and MS carries under
   1e-13 A when the core runs.
2. **PMOS drain and source swapped by the pin offsets in the common brief.** The kit's pfet_01v8.sym has S at
   (x+20, y-30) and D at (x+20, y+30), the reverse of nfet_01v8.sym. Placing labels by the nfet offsets
   netlisted MP1 as `XMP1 VDD PG NG VDD`. Fix: place the pfet's S at the top. Check: read the .subckt lines.
3. **The start-up of failure 1 delivered nA at ss and -40 C.** At ss and -40 C on a 100 us ramp (crossing case
   ss_cold, bench bias), IREF reached 95% 9.1 us after the ramp's end, later than the sequencer's 2 us BIAS
   wait. MS carried under 1 nA throughout. Cause: with the core off, PG is not near VDD. MP2, a diode,
   carries MN2's leakage, so PG sat 0.85 V below VDD (0.86 V at 1.71 V) and MS's gate was only 0.5 V above NG.
   The core then had to regenerate from nA, which takes microseconds on its gate capacitance. Fix: the
   detector and injector above (MSU, MSX, MSI, MDX), which pull PG down with 27 to 59 uA while the core is off.
   The slowest start is now 0.69 us after a 1 ns ramp at ss_cold, and IREF is within 5% by the end of every
   100 us ramp.
4. **Start-up pull-up from VDD drew tens of nA.** A first detector pull-up from LTOP (scratch, pfet with its
   gate on NG) carried 30 to 60 nA once the core ran and 130 nA at ff, 1.89 V, 125 C, because VDD - NG
   (1.0 to 1.26 V) is above the pfet's threshold at hot and fast corners. Fix: MSU's source on VH, which
   leaves it 0.3 V or more below threshold: under 1.7 nA at every corner and crossing case.
