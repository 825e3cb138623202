# outdrv

outdrv makes the pin's clock from the ring's tap CKA. A starved inverter, whose rise and fall strengths move
in opposite directions with a control voltage VC, sets the duty. Two restoring inverters make the internal
clock K, and a NAND of K with the resynchronised enable E2 drives the pin through three inverters. An
integrating OTA compares the RC average of the pin with VDD/2 and sets VC, so the pin holds 50% whatever the
ring's node duty, the tap buffer or the driver chain do (review R7). The pin drives four
sky130_fd_sc_hd__clkbuf_4 inputs and 50 fF of wire.

The schematic is cells/outdrv.sch with its symbol cells/outdrv.sym. You build the netlist with
`make build/outdrv.spice`. The cell has 87 devices: nfet_01v8 and pfet_01v8, four res_high_po and three
cap_mim_m3_1.

## Ports

| port | direction | function |
|---|---|---|
| CKA | in | ring tap A, the clock the pin is built from |
| CKB, CKC | in | ring taps B and C, unused and unloaded |
| OUT_EN | in | pin enable from the control logic, asynchronous to the ring |
| RSTB | in | clear, low active, from the control logic's out_rstb (low while the logic is in reset) |
| CLKOUT | out | the pin |
| VDD, VSS | supply | |

CKB and CKC stay in the port list, which is fixed for every cell, but nothing inside is connected to them.

## Duty corrector

CKA drives the starved inverter MA1 to MA6. Raising VC strengthens its pull-down and weakens its pull-up, so
the pin's high time shortens. The fixed devices MA5 and MA6 keep the stage toggling at any VC and set the
centre of its range. MB1 to MB4 restore the slow node N1 to full swing as K, and MK1 and MK2 give KB for the
flip-flops.

A mux (MSA, MSB) feeds the sense input from CLKOUT while E2 is high and from KS while the pin is gated. KS is
a light copy of K that drives nothing else. RS and CS average the sense input into VS, RR1 and RR2 set
VR = VDD/2, and a five-transistor OTA integrates VS - VR on CI1 and CI2 into VC. The loop stays closed on KS
while the pin is gated, so VC does not drift however long the gate stays closed, and the first pulse after
the gate opens already has the corrected duty. Both mux paths switch at the same phase, so the averaged wave
has no seam.

The loop is an integrator with one sense pole. The OTA's transconductance on CI1 + CI2 (0.6 pF) sets the unity
gain, and RS with the roughly 40 fF on VS puts the sense pole about four times higher at 1 GHz. Note that CS
is only a quarter of VS's capacitance, because MI1's gate and RS's own capacitance add about 30 fF, so the
sense pole follows those parasitics over the corners. The adjust stage's gain in duty per volt falls with the
frequency, so the loop is slower and better damped at 600 MHz than at 1 GHz.

VS carries 40 to 85 mV peak to peak of ripple at 1 GHz and about 105 mV at 600 MHz. The ripple is symmetric
about its mean, so it adds no offset of its own, and VC integrates it down to about 5 mV. The settled duty
fell by 0.03 to 0.06 points when the integrator and CS were reduced to their present sizes.

| scratch runs of outdrv alone, ideal CKA with 40 ps edges, CKA duty stepped down by 3 points | tt, 1 GHz | tt, 600 MHz | ss, 1 GHz | ff, 1 GHz |
|---|---|---|---|---|
| time to settle within 0.05 points of duty (ns) | 65 | 139 | 109 | 55 |
| swing past the final value, in % of the first excursion | 10.0 | 0.1 | 12.0 | 7.3 |
| VS ripple, peak to peak (mV) | 60 | 105 | 42 | 84 |
| settled duty (%) | 50.67 | 50.50 | 50.90 | 50.52 |

A corrector was chosen over an interpolator of the CKC and CKB rises. An interpolator's ramp must outlast
T/3 and end before the node falls (0.34 T to 0.52 T), and no single ramp fits the 1.67:1 range from 600 MHz to
1 GHz. The corrector also closes its loop around the gate and the driver, so only the sense path's own errors
remain.

## Output gate and clear

OUT_EN passes two static master-slave flip-flops, F1 and F2, clocked on K's falling edge. E2 changes about
0.1 ns after K falls, inside the low phase, so NAND(K, E2) only starts or stops whole pulses.

RSTB low clears both flip-flops asynchronously. In each master the forward inverter is a NAND with RSTB, which
holds MB high, and in each slave the keeper is a NAND with RSTB, which holds SF high. The slave node then
reads high in either phase of K (from MB through the slave pass gate while K is low, from SF through the
keeper gate while K is high), so E1 and E2 are low and the pin is low whether the clock runs, is stopped or
has not started. When RSTB rises with OUT_EN low, every node of the flip-flops already holds the value that
OUT_EN low gives, so the release needs no timing against the ring. No device was added on K or KB.

Note that RSTB cuts E2 at once. If RSTB falls while the pin runs, the pulse in progress can be cut short, so
the logic must close OUT_EN and wait for the pin to stop before any reset it makes on purpose.

While RSTB is low, MH2 also holds VC at VR and MH1 turns the OTA's tail off, so that the OTA does not pull VC
away from VR. The corrector therefore starts from mid-range after every reset, whatever the supply ramp or
the ring did before.

## Start-up

CI1 goes to VSS and CI2 to VDD, so VC follows VDD/2 on a supply ramp. From the operating point with the
supply already up, VC sits at the upper rail (1.80 V at tt), because the ring has not started and KS is
static. With the first, 0.9 pF integrator and without the hold, the pin then needed 0.26 to 0.51 us after the
gate opened before every cycle lay within 45 to 55%. With the hold, the first cycles after RSTB's release are
already within those limits at tt and ff, and at ss within 38 ns.

| start, 1 GHz point, scratch runs with CI of 0.9 pF | tt | ss | ff |
|---|---|---|---|
| VC at the operating point, no hold (V) | 1.80 | 1.71 | 1.89 |
| RSTB released after 100 ns, no hold (ns to 45..55%) | 402 | 515 | 262 |
| RSTB released after 100 ns, with the hold (ns to 45..55%) | 2.7 | 37.9 | 2.7 |
| settled VC (V) | 0.870 | 0.915 | 0.893 |

The sequencer opens OUT_EN at least 2 us after the logic leaves reset, so neither start limits the lock
sequence. The hold makes the pin's first pulses after a reset independent of how the cell got there.

## Sizes

| devices | W/L (um) | reason |
|---|---|---|
| MA1, MA4 (CKA switches) | 2/0.15, 1/0.15 | rail side of each stack, wide so that VC sets the current |
| MA2, MA3 (starved by VC) | 3/0.15, 1.5/0.15 | about 55 %/V of duty at 1 GHz, tt, over a span of about 300 ps (CKA duty 36 to 52%) |
| MA5 (fixed pull-up, gate VSS) | 1.2/0.5 | keeps N1 toggling, and its width centres VC on the ring's CKA duty |
| MA6 (fixed pull-down, gate VDD) | 0.42/0.5 | keeps N1 falling at VC = 0 |
| MB1, MB2 | 1/0.15, 0.5/0.15 | first restoring inverter, small to load N1 lightly |
| MB3, MB4 (K) | 2/0.15, 1/0.15 | K drives the NAND, the flip-flops' clock gates and KB (about 15 fF) |
| MB5 to MB8 (KS) | 0.84, 0.42, 2.6, 1 (L 0.15) | KS's P/N puts VC within 10 mV of the enabled point at tt, ss and ff |
| MK1, MK2 (KB) | 0.84/0.15, 0.42/0.15 | KB for the pass gates |
| flip-flops F1, F2 | 0.42/0.15, inverters' P 0.84 | minimum |
| MF1I1N, MF1R1N and MF2 the same (master NAND stack) | 0.84/0.15 each | two in series pull MB down as the single 0.42 device did |
| MF1R1P, MF1R2N, MF1R2P and MF2 the same | 0.42/0.15 | clear devices, minimum, since none fights another |
| MG1, MG2, MG3, MG4 (NAND) | 1.4/0.15, 1/0.15 | K on the output-side NMOS, P 1.4 matches G0's rise to the series fall |
| MD1, MD2 | 1.5/0.15, 0.75/0.15 | driver stage 1 |
| MD3, MD4 | 2.5/0.15, 1.25/0.15, two each | driver stage 2, rise and fall delays of the chain within 4 ps at tt |
| MD5, MD6 (pin) | 5.5/0.15, 2.2/0.15, four each | 10-90% edges of about 85 ps at ss into the load and its own drains |
| ME1, ME2 (E2B) | 0.84/0.15, 0.42/0.15 | for the mux |
| MSA1, MSA2, MSB1, MSB2 (mux) | 1.5/0.15, 4/0.15 | equal on-resistance (about 0.7 kOhm) passing 0 and VDD, because an unequal pair rectifies RS's current |
| RS | res_high_po 0.35/216 | about 200 kOhm, kept for the match of the gated and enabled points (see Design history) |
| CS | cap_mim_m3_1 2 x 2 | about 9 fF, about 40 fF on VS with MI1's gate and RS, an 8 ns average and a sense pole about 4x above the unity gain |
| RR1, RR2 | res_high_po 0.69/200 | about 95 kOhm each, wide for matching (1% mismatch moves the duty 0.25%) |
| RB, MBN, MT | 0.35/120, 2/2, 1/2 | 8 uA of bias, 3.7 uA of tail |
| MI1, MI2 (pair) | 4/1 | about 0.2% of duty per sigma of offset |
| ML1, ML2 (mirror) | 2/2 | gain about 150 |
| CI1 (to VSS), CI2 (to VDD) | cap_mim_m3_1 12 x 12 each | about 0.3 pF each, a third of the first integrator for a three times faster loop, and VC at VDD/2 on a ramp |
| MH1 (tail switch) | 1/0.15 | off while RSTB is low, a few mV at 3.7 uA otherwise |
| MH2 (VC hold) | 0.42/0.15 (P) | passes VR to VC while RSTB is low |

## Metastability

F1 samples OUT_EN on K's fall and F2 samples F1 one period later. On the flip-flop alone (a scratch deck with
ideal 40 ps clock edges, the data edge set to the balance point by bisection), clock-to-Q grows by tau for
every e-fold of smaller data offset, with tau = 30 ps at tt and 42 ps at ss before the clear was added.
At 1 GHz F1 has about 718 ps left at ss, about 17 tau, so an OUT_EN edge fails with a probability of about
7e-11 at ss. OUT_EN moves a few times per lock, so the mean time between failures is centuries.

## Testbench

You run the bench with `make bench-outdrv`, adding `CORNER=ss` (1.71 V, 125 C) or `CORNER=ff` (1.89 V, -40 C) for
the corners, so the two ends of the temperature range are both reached. It simulates the ring and outdrv
cells, each on its own supply, with four clkbuf_4 loads (each output on 10 fF, on a third supply) and 50 fF of
wire on CLKOUT. OUT_EN and RSTB are driven through 2 kOhm with 100 ps edges. No run sets an initial condition.
Every run starts with the supplies ramping from 0 V in 1 ns while the ring is in band 0, where it starts
within 4 ns at every corner. The band code is applied at 5 ns. VL and VH are taken as 0.42 and 0.72 VDD.

The bench first finds the band whose frequency at VCTRL = 1.0 V lies nearest 1 GHz, then the VCTRL for 1 GHz
in that band. The main run starts with RSTB low and OUT_EN high through the supply ramp, releases RSTB at
100 ns and then holds VCTRL at the 1 GHz point, at VL, at VH and at the 1 GHz point again. Each hold is long
enough for the corrector to settle. OUT_EN then toggles 20 times, 12.05 periods apart, so that it closes at
10 phases of the ring and opens at 10 others. A second run starts outdrv from its operating point with RSTB
low and OUT_EN high while the ring starts on its own supply ramp. It releases RSTB at 100 ns, clears the
running pin again at 150 ns, closes OUT_EN at 190 ns and releases RSTB with OUT_EN low at 200 ns.

| figure | meaning |
|---|---|
| duty_pct | pin duty at the 1 GHz point |
| duty_min_pct, duty_max_pct | worst duty over VL, the 1 GHz point and VH |
| duty_drift_pct | largest change of the duty between the last two 40 ns windows of a hold |
| rise_ps, fall_ps | 10-90% edges at CLKOUT |
| f_mhz | pin frequency at the 1 GHz point |
| min_pulse_pct | narrowest pulse while OUT_EN toggles, in % of the period |
| power_uw, power_cell_uw | outdrv and its load, and outdrv alone (which includes charging CLKOUT's 60 fF) |
| start_ns | from RSTB's release after the supply ramp until every cycle lies within 45 to 55% |
| pulses_in_reset | pin pulses above 20% of VDD while RSTB is low: through the supply ramp, from the operating point and after the running pin is cleared |
| pulses_closed_release | pin pulses after RSTB's release with OUT_EN low |
| band, vctrl_v | the band and VCTRL of the 1 GHz point |

## Results

Bench outdrv on the extracted ring and the schematic of outdrv, with no wire capacitance inside outdrv yet.

| figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl_v | 3, 1.085 | 1, 1.042 | 6, 1.121 |
| f_mhz | 999.3 | 999.5 | 999.9 |
| duty_pct | 50.54 | 50.75 | 50.34 |
| duty_min_pct to duty_max_pct | 50.49 to 50.59 | 50.69 to 50.86 | 50.34 to 50.40 |
| duty_drift_pct | 0.005 | 0.002 | 0.003 |
| rise_ps, fall_ps | 68.2, 63.5 | 84.0, 81.4 | 55.5, 52.1 |
| min_pulse_pct | 49.36 | 49.14 | 49.59 |
| power_uw, power_cell_uw | 974, 706 | 898, 654 | 1062, 768 |
| start_ns | 2.1 | 27.2 | 2.2 |
| pulses_in_reset, pulses_closed_release | 0, 0 | 0, 0 | 0, 0 |
| CPU minutes | 12.8 | 8.9 | 10.5 |

The bench is not part of `signoff run`, since no row reads it, and takes 9 to 13 CPU minutes a corner.

In the earlier runs on the ring's schematic, CKA's duty was 41 to 44% across the band. The pin stays within
0.1% of its 1 GHz value from VL to VH, and it sits 0.4 to 0.8% above 50% because of the mux's residual
rectification (about 0.35%), the OTA's systematic offset (about 3 mV, 0.2%) and the wave's overshoot (about 0.2%). Six
mismatch samples with the 0.9 pF integrator (scratch, tt, 1 GHz, ideal 42% phases, seeds 1 to 6) kept it within
50.5 to 50.9%, and with the present one bench clkout's samples 1 and 2 at tt gave 50.76 and 50.83%. Scratch
checks with the ring near 600 MHz (tt band 12, ss band 10, ff band 14, CKA 39 to 40%) gave 50.4 to 50.6%.

At tt the power splits into 41 uW in the adjust stage, 68 uW in the restore stage, K, KB and the flip-flops,
75 uW in KS, the mux, the sense path, the OTA and its bias, and 536 uW in the gate and driver, of which
charging CLKOUT's external 60 fF takes about 195 uW (scratch split of the supply, ideal 46% phases). The
clkbuf_4 supplies take 268 uW. The budget of 0.8 mW is exceeded by about 0.17 mW, because the load alone takes
about 0.46 mW and the pin stage is sized for 85 ps at ss. A smaller pin stage (20/7.2 um) saved 23 uW and gave
94 ps at ss, so the larger one was kept.

## Design history

- The first adjust stage had only starved devices. It swung the duty by about 300 %/V and stopped toggling
  outside VC 0.8 to 1.0 V. The fixed devices MA5 and MA6 brought the gain to about 30 %/V.
- A narrow sense mux in front of RS rectified the full-swing wave, and the pin settled at 54.8%. Moving the mux
  to the averaged end then gave a 3% duty step at every gate opening, because RS's pin end floated while gated.
  The mux is now at the full-swing end with equal-resistance switches, which leaves 0.35%.
- The gated and enabled operating points of VC were 80 to 230 mV apart, because the loaded K reads 1.4% lower
  in mean than in crossing duty. KS, a light copy of K, and RS of 200 kOhm brought them within 10 mV.
- With the real ring, CKA's duty is 38 to 46%, not the 46 to 54% of the first stand-in phases. MA5 went from 2.6
  to 1.2 um and MA2, MA3 from 2/1 to 3/1.5 um, so that CKA from 36 to 52% corrects at 600 MHz and 1 GHz.
- nf > 1 on the kit's fets hit a model bin that ngspice rejects without ngbehavior=hsa, so the wide devices use
  nf = 1 and mult.
- The integrator was first 0.9 pF a side with CS at 0.1 pF, and the corrector took 0.3 to 0.5 us to settle.
  Bench clkout spent nearly all its time waiting for it, and the ADC's integrator waited as long after every
  reset. CI1 and CI2 went to a third (12 x 12 um), which raises the unity gain three times, while RS stayed at
  200 kOhm for the match of the gated and enabled points. A third of CS (4 x 4 um) was not enough, because MI1's
  gate and RS add about 30 fF that did not shrink. The sense pole then sat only twice above the new unity gain,
  and a duty step's opposite swing grew from 10 to 21% of its first excursion. CS of 2 x 2 um brought the swing
  back to 10%. In the scratch step runs a duty step at 1 GHz now settles in 65, 109 and 55 ns at tt, ss and ff,
  against 207, 350 and 177 ns before, with the same swing past the final value (10, 12 and 8% before). Bench
  clkout at tt needs 475 ns of simulated time instead of 1165 ns. The
  bench outdrv holds went from 800 and 600 ns to 300 and 250 ns.
- The flip-flops first had no reset. From the operating point with OUT_EN low the pin passed pulses before the
  ring had clocked OUT_EN through (286 ps at tt in loop_tr, 360 ps at ss and 580 and 210 ps at ff), and loop_tr
  had to set their state by an initial condition. The clear on RSTB replaced that (see Output gate and clear).

## Open items

- Power is about 0.97 mW at tt with the load, against the budget of 0.8 mW.
- Asynchronous assertion of RSTB while the pin runs can cut the pulse in progress.
- MH2 is a single PMOS passing VR, about VDD/2, with little overdrive at ss. start_ns is 27 ns at ss against
  about 2 ns at tt, which may come from VC not being held at VR there; it was not probed. A transmission
  gate would hold VC at every corner.
- When RSTB rises, the OTA's tail turns on and kicks VS down by about 95 mV and VR by about 50 mV (scratch run,
  tt). With the smaller capacitance on VS the pin's duty then peaks at 53% at tt and 60% at ss within 30 ns
  of the release (ideal CKA), where the 0.9 pF integrator gave 59.5% at ss. Balancing the kick on VS and VR
  would shorten the start.
- The slow N1 edge adds jitter to the pin outside the loop, which is not yet measured.
- The 0.4 to 0.8% offset above 50% is systematic, and a trim of the VR divider could centre it.
- The cell has no wire capacitance yet.
