# pewband datasheet

pewband multiplies a 50 MHz reference by N = 12 to 20 (even) to give the 600 MHz to 1 GHz sampling clock of a
four-way time-interleaved SAR ADC. It runs from one 1.8 V supply (+-5%) over -40 to 125 C on SKY130. The loop
is a charge-pump PLL with a banded three-stage ring: an NMOS-resistor load tunes each band finely, and a
thermometer bank of MIM units selects one of 17 bands. The control logic, clocked by the reference, starts the
loop, searches the band, trims the pump current to the measured ring gain, and opens the output only once the
loop is locked. The output drives four sky130_fd_sc_hd__clkbuf_4 inputs and 50 fF of wire.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the
extracted ring. "CI" means the sign-off run of `.ci/run` on a fresh clone of the commit named; corners are
tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low).

## Using the block

After the supply is up, hold rst_n low and release it. With the register defaults (CTRL.ENABLE set, NDIV 10,
START_BAND 8) the logic starts the loop by itself and sets LOCKED, and opens CLKOUT, once the loop has locked
in frequency, so you need no register access for 1 GHz. To run at another rate, write NDIV (N = 2 x NDIV) and
wait for LOCKED again. CLKOUT stays low until LOCKED, and is closed again before any band step, restart or
disable, so the ADC never sees a runt pulse. Asserting rst_n stops CLKOUT at once and can cut the pulse in
progress short. To stop the clock cleanly, clear CTRL.ENABLE and wait until STATE reads OFF before you assert
rst_n.

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V +-5% |
| REF | in | 50 MHz reference, also the logic's clock (clk_ref) |
| rst_n | in | asynchronous reset, low active |
| CLKOUT | out | 600 MHz to 1 GHz, into four clkbuf_4 inputs and 50 fF |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write port, sampled on REF |
| reg_rdata[7:0] | out | the register at reg_addr, one REF cycle later |
| locked, search_fail, cal_fail, ref_lost | out | status, also in STATUS |

The analog blocks and the logic's inner signals (BAND, ICP, CP_EN, VFORCE, VSEL, NSEL, DIV_RSTB, PD, OUT_EN,
OUT_RSTB, FB, CMP_HI, CMP_LO) are internal. The note Control logic (section Ports of pewband_ctrl) describes the logic's own ports.

## Band map

Each band's frequency at the comparator thresholds, VH (slow end) to VL (fast end), in MHz. The ring is the
extracted layout, loaded as in the loop (`signoff sim` of bench ring at commit bdc10fe, one corner a run). The
thresholds are VL 0.810, 0.770, 0.849 and 0.769 V and VH 1.349, 1.282, 1.417 and 1.282 V at tt, ss, ff and
ss_cold.

| band | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| 0 | 1214 to 1589 | 982 to 1286 | 1554 to 2029 | 951 to 1267 |
| 1 | 1094 to 1403 | 890 to 1152 | 1403 to 1791 | 848 to 1097 |
| 2 | 992 to 1246 | 809 to 1029 | 1275 to 1593 | 763 to 960 |
| 3 | 906 to 1114 | 739 to 923 | 1167 to 1428 | 692 to 851 |
| 4 | 831 to 1004 | 678 to 832 | 1074 to 1291 | 632 to 763 |
| 5 | 767 to 912 | 626 to 755 | 992 to 1175 | 581 to 689 |
| 6 | 711 to 834 | 579 to 689 | 922 to 1077 | 537 to 628 |
| 7 | 662 to 767 | 539 to 632 | 860 to 994 | 499 to 576 |
| 8 | 619 to 709 | 503 to 583 | 806 to 921 | 466 to 532 |
| 9 | 580 to 658 | 471 to 540 | 757 to 857 | 436 to 493 |
| 10 | 546 to 614 | 442 to 502 | 713 to 802 | 410 to 460 |
| 11 | 516 to 576 | 417 to 470 | 674 to 753 | 387 to 431 |
| 12 | 488 to 542 | 394 to 440 | 640 to 710 | 366 to 405 |
| 13 | 463 to 511 | 373 to 415 | 608 to 671 | 347 to 382 |
| 14 | 441 to 484 | 354 to 392 | 579 to 636 | 330 to 361 |
| 15 | 420 to 459 | 337 to 371 | 553 to 605 | 314 to 343 |
| 16 | 402 to 437 | 322 to 352 | 529 to 576 | 300 to 326 |

The target lies in these bands (bench ring, same runs):

| output | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| 1 GHz | band 3, VCTRL 1.084 V | band 1, 1.041 V | band 6, 1.126 V | band 1, 0.936 V |
| 600 MHz | band 9, 1.210 V | band 7, 0.937 V | band 14, 1.213 V | band 6, 0.914 V |
| Kvco at 1 GHz (MHz/V) | -380 | -511 | -271 | -511 |
| Kvco at 600 MHz (MHz/V) | -142 | -190 | -100 | -179 |
| supply pushing at 1 GHz, VDD +-20 mV (MHz/V) | 1524 | 1433 | 1508 | 1887 |
| period settled within 10% of its change after a 10 mV VCTRL step (ns) | 1.95 | 2.00 | 1.27 | 1.26 |

The period follows VCTRL within two ring periods, so the loop can take the ring as static. The ring runs from
VDD, and a supply step moves it three to four times as far as the same step on VCTRL.

## Start-up and lock

| step | duration |
|---|---|
| BIAS: bias start-up wait after PD falls | 100 REF cycles (2 us) |
| PRESET: start band, pump code from N, VINT forced to VM | 8 cycles |
| SEARCH: one band step each time a comparator trips, ended by frequency lock in the band (two 64-cycle FB counts within 64 +- 1) | about 3 us after each step, at most 32 band steps from PRESET with the trim's |
| TRIM: two FB counts of 256 REF cycles at VTA and VTB | 10.2 us |
| RELOCK and lock detection: two 64-cycle counts within +-1 | 2.6 us or more |

Lock time from the release of rst_n, on the loop model fitted at each corner (bench loop, `.ci/run` of commit
59db6ad):

| case | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| N = 20 from the default start band 8 (us) | 24.53 | 26.77 | 23.31 | 30.23 |
| N = 12 from band 8 (us) | 21.89 | 22.03 | 26.57 | 23.05 |
| worst of every N and every start band (us; limit 40) | 31.87 | 34.35 | 33.93 | 39.75 |

A target that no band holds, or one beside a band that cannot reach it, ends in FAIL with SEARCH_FAIL set and
CLKOUT low. Every band step from PRESET counts, the trim's included, so this happens within 32 steps (162 to
286 us after the reset's release in the logic bench's band_gap cases at commit b683c33). The count restarts at
PRESET and after 1.31 ms in LOCKED.

The bias cell starts by itself from any supply ramp and from PD's fall: its start-up drives 27 to 59 uA into
the core while the core is off and shuts off once the core runs. IREF reaches 95% within 0.1 us of a 1 ns or
100 us ramp's end or of PD's fall at tt, ss and ff, and within 0.7 us at the crossings of temperature, supply
and passives (bench bias, schematic, and the note Crossing runs), well inside the sequencer's 2 us wait in BIAS. CLKOUT
opens only in LOCKED, more than 2 us after PD falls, so the output driver's duty corrector has settled before
the first pulse.

## Loss of reference

If REF stops, ref_lost sets within four reference periods of the last REF edge and the pump is switched off at
once, so the ring holds its band and control voltage (HOLDOVER). CLKOUT keeps running at the held frequency.
When REF has been present for 8 FB periods, the logic relocks, or repeats the trim if the loss came during it.

| figure | value | run |
|---|---|---|
| last REF edge to ref_lost, worst case (periods; limit 4) | 3.36 (during trim, at VTB) | logic bench at commit b683c33, Icarus with the loop model, FB high for six ring periods |
| the same, locked at N = 20, tt (periods) | 3.15 | logic bench at commit b683c33 |
| REF stopped to CP_EN low, transistors (ns) | 52.3 (3 FB edges) | gate bench case 4 at tt, extracted |
| narrowest CLKOUT pulse around the loss, REF stopped to its return (% of 1 ns) | 49.13 | gate bench case 4 at tt, extracted |

## Register map

You reach the registers through the write port (reg_addr, reg_wdata, reg_we) and read them on reg_rdata one
REF cycle after reg_addr. All are 8 bits wide.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | [0] ENABLE, [1] FORCE_BAND, [2] FORCE_ICP | 0x01 | rw |
| 0x1 | NDIV | [3:0] divc ratio, 6 to 10 (N = 2 x NDIV) | 10 | rw |
| 0x2 | START_BAND | [4:0] band at PRESET, 0 to 16 (larger values read back as 16) | 8 | rw |
| 0x3 | FORCE_BAND | [4:0] band used while FORCE_BAND is set, 0 to 16 | 0 | rw |
| 0x4 | FORCE_ICP | [4:0] pump code used while FORCE_ICP is set | 11 | rw |
| 0x5 | K_LO | [7:0] trim constant K, low byte | 0x96 | rw |
| 0x6 | K_HI | [3:0] trim constant K, high bits | 0x1 | rw |
| 0x8 | STATUS | [0] LOCKED, [1] SEARCH_FAIL, [2] CAL_FAIL, [3] REF_LOST, [4] NDIV_REFUSED | 0 | ro |
| 0x9 | BAND | [4:0] present band | 8 | ro |
| 0xA | ICP | [4:0] present pump code | 0 | ro |
| 0xB | DCOUNT_LO | [7:0] last trim count difference, two's complement | 0 | ro |
| 0xC | DCOUNT_HI | [1:0] its high bits, sign extended to [7:2] | 0 | ro |
| 0xD | STATE | [3:0] sequencer state code | 0 | ro |

Other addresses read 0 and ignore writes. A write to NDIV whose byte lies outside 6 to 10 is refused: the
register keeps its value and NDIV_REFUSED sets, until the next accepted NDIV write. FORCE_BAND takes values
above 16 as 16, as START_BAND does. K resets to 358 (0x166), the value for the nominal loop gain (Control logic, section Trim).

A write that changes NDIV, CTRL.FORCE_BAND or CTRL.FORCE_ICP, or that changes FORCE_BAND while
CTRL.FORCE_BAND is set, restarts the loop once it has left BIAS. The logic closes OUT_EN, waits four clk_ref
cycles so that the pin has stopped (outdrv's resynchroniser takes two ring cycles), then returns to PRESET,
where the divider is held in reset while nsel takes its new value and the new band is applied. The band
therefore never changes while OUT_EN is high, and nsel changes only while div_rstb is low. Clearing
CTRL.ENABLE closes OUT_EN the same way and then goes to OFF. Writes in OFF and BIAS only set the registers,
which PRESET then reads.

The other writes act without a restart. START_BAND is read at the next PRESET and K at the next trim. While
CTRL.FORCE_ICP is set, a new FORCE_ICP reaches the pump at once, so you can step the loop gain of a running
loop.

## Output clock

| figure | tt | ss | ff | ss_cold | run |
|---|---|---|---|---|---|
| duty at 1 GHz, VL to VH in every band holding 1 GHz, farthest from 50% (%; limit 45 to 55) | 50.67 | 50.94 | 50.47 | 50.96 | clkout, `.ci/run` of commit 59db6ad; extracted |
| duty over 30 mismatch samples at tt (%) | 50.26 to 50.89 | | | | clkout, same run |
| narrowest pulse while OUT_EN opens, closes and the band steps (% of the period; limit 40) | 49.11 | 48.84 | 49.32 | 48.9 | gate, same run |
| residual phase error in lock (ps; limit 100) | 42.95 | 50.48 | 30.25 | 27.54 | loop_tr run A, same run; extracted ring and dividers fitted |

The residual phase error is read over the last 1 us of 200 reference cycles held in LOCKED. LOCKED marks
frequency lock, and the phase error is larger for some microseconds after it sets, while the filter settles.

## Phase noise and jitter

The jitter is an estimate. ngspice has no periodic noise analysis, so bench noise takes the ring's impulse
sensitivity function from charge kicks and weights the device noise from `.noise` at bias points through the
cycle, and a Python budget carries each source through the loop to the output (noise: the phase-noise budget, section Method). The
reference is taken as noiseless: its own phase noise reaches CLKOUT through N times the loop's low-pass, and
you must add it in the ADC's clock budget. The PFD, dividers, output driver and supply are not in the budget.

Phase noise at 1 GHz by source at tt, in dBc/Hz (bench noise, `.ci/run` of commit 59db6ad; extracted
ring, other cells as schematics; estimate):

| source | 100 kHz | 1 MHz | 10 MHz | jitter, 10 kHz to 25 MHz (ps rms) |
|---|---|---|---|---|
| ring | -109.9 | -104.5 | -120.8 | 2.28 |
| pump | -113.4 | -113.9 | -137.3 | 0.73 |
| loop filter | -114.9 | -109.8 | -133.5 | 1.12 |
| bias | -156.6 | -143 | -154.8 | 0.04 |
| total | -107.4 | -103 | -120.5 | 2.65 |

The ring sets the noise from about 50 kHz up and the pump's flicker below it. The plot phase_noise_tt.png
in doc/plots shows the spectra.

| figure (estimate) | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| integrated jitter, 10 kHz to 25 MHz (ps rms; limit 10 at tt) | 2.65 | 3.22 | 2.33 | 3.01 |
| free-running ring, L(1 MHz) (dBc/Hz) | -101.5 | -100.1 | -102.1 | -102.0 |
| loop bandwidth of the budget's loop (MHz) | 2.09 | 2.80 | 1.76 | 1.74 |

The tt column is bench noise as the `.ci/run` of commit 59db6ad ran it. The ss, ff and ss_cold columns come
from `signoff sim` of bench noise at commit 26675d4, one corner a run (ss 3.218 ps, ff 2.333 ps, ss_cold
3.010 ps).


## Reference spur

Bench pump holds the pfd, cp, lpf, wcmp and bias cells in lock at 1 GHz with the pump code that the trim
sets, and takes VCTRL's ripple at 50 MHz through the ring's Kvco measured in the same run
(pump: the reference spur at 1 GHz). The ring is represented on VCTRL by its measured load, so its own kicks and any supply
coupling are not in this figure. The figure is for the settled loop. Just after LOCKED sets, while the phase
error settles, the spur is higher.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| reference spur at 1 GHz (dBc; limit -35) | -86.31 | -85.39 | -90.42 | -84.22 |
| VCTRL ripple at 50 MHz (uV) | 12.7 | 10.5 | 11.2 | 12.1 |
| Kvco at 1 GHz (MHz/V) | -380.2 | -511.2 | -269 | -507.4 |

The figures come from bench pump in the `.ci/run` of commit 59db6ad, on the extracted ring and the
other cells' schematics.


## Power and area

Supply power locked at 1 GHz, with the output driver into its load (bench loop_tr run B, all nine cells with
the extracted ring, `.ci/run` of commit 59db6ad): 3.32 mW at tt, 2.80 mW at ss, 4.07 mW at ff and 2.54 mW at ss_cold,
against a limit of 20 mW.
The share of each block comes from its own bench at tt, each at its own operating point, so the parts add up
only roughly to the locked total:

| block | power at tt (uW) | run |
|---|---|---|
| ring, 1 GHz, with its tap loads | 1992 | bench ring, `.ci/run` of commit 59db6ad; extracted |
| outdrv with four clkbuf_4 and 60 fF | 974 | bench outdrv; schematic |
| div2 and divc, 1 GHz in | 156 | bench dividers, .ci/run of commit cf8e2ec; schematic |
| bias, with the ladder | 126 | bench bias; schematic |
| cp, lock pulses | 108 | bench cp; schematic |
| wcmp | 57 | bench wcmp; schematic |
| control logic, vectorless estimate at the slow and fast corners | 2220 to 3220 | bench flow, `signoff sim` of commit 26e99d0 |

The pfd and lpf were not measured alone. The lpf's force buffer is off in lock. The locked total of bench
loop_tr runs the logic in Icarus and so leaves its power out. The logic's figure is the flow's estimate at
default switching activity, which probably overstates it.

Only the ring is drawn so far: 48.50 x 44.04 um (2136 um2, signoff run of signoff/ring.toml). The loop
filter's MIM capacitors alone take about 25,800 um2 (C1 as 32 units of 27.8 x 27.8 um, C2 and the force
buffer's capacitor, from the lpf schematic), so the filter will set the macro's size. The control logic
takes 31,011 um2 of cells (3261 cells) on sky130_fd_sc_hd (the same run).

