# pewband review table

Each finding of the plan's design review (design-review, the table R1 to R10) and each case of the second
review of the plan, with the test or run that shows it and its status. "Shown" means the run named was made
and its figure is in the README's results table or the block's note; "planned" means the part that shows it
(the logic, the model, the noise budget, the drawn ring) is not built yet, and the item stands on
signoff/pending.

## First review: R1 to R10

| id | failing case, in short | fix in the plan | test or run | status |
|---|---|---|---|---|
| R1 | REF-clocked logic sampling FB, whose edges sit on REF's in lock, counts at random | fb_count clocked by FB, window through a two-flop synchroniser, Gray result | logic bench with fb = REF + 15 ps: locked rises; trim ends with ICP near nominal; the flow times the fb domain | planned (logic); pending `logic` |
| R2 | ref_watch fires during an ordinary search at N = 12, when FB runs at 4x REF | ref_watch armed from TRIM on | logic bench: N = 12, start band 0, fastest fit, REF present: no ref_lost; REF removed in SEARCH, TRIM, LOCKED: ref_loss_periods | planned (logic); pending `logic` |
| R3 | 1 GHz 5% inside the last band at ss, 600 MHz outside the range at ff | range at the thresholds <= 560 MHz and >= 1.07 GHz at every corner; dividers >= 1.2x the ring's fastest | ring bench at tt, ss, ff: fmin_mhz, fmax_mhz, guard_low_pct, guard_high_pct; dividers bench at every corner: margin_min | see the README's results table; loop bench at ss from the far start band: planned (model) |
| R4 | 20 pF gave 1.8 dB of peaking nominal, 2.6 dB at 0.55x gain | C1 = 50 pF, C2 = 1.6 pF, R = 20 kOhm; ICP preset from the measured Kvco | lpf bench: R, C1, C2 at each corner; loop_tr presets ICP from the corner's measured Kvco; loop bench peaking and bandwidth per N and band: planned (model) | filter built to the plan; peaking planned (model) |
| R5 | trim's count difference negative, K overflow, silent ICP wrap, secant against slope | dcount = count(VTA) - count(VTB), K 12 bits, fail never wrap | logic bench cases dcount = 0, 3, 6 and a flat ring | planned (logic); VTA and VTB exist in bias and are forced by lpf (bias and lpf benches) |
| R6 | NSEL written while locked keeps the old trim; NSEL crosses into the divider untimed | NSEL write closes OUT_EN and returns to PRESET; divc loads NSEL only at terminal count from a shadow register | dividers bench: every NSEL code divides right (ratio_errors); logic bench: N changed while locked, invalid NSEL | divc's terminal-count load built (dividers bench); the rest planned (logic) |
| R7 | a ring node's duty moves 4 to 7% across the window | outdrv builds the pin from rising edges only (or corrects duty) | outdrv bench: duty at VL and VH at tt; clkout bench over every corner and 30 samples: planned | outdrv built; clkout bench planned, pending `pewband:spec:duty`, `duty_corners` |
| R8 | lock time ~37.6 us, ~50 us with the fixes of R3 and R4 | doubled ICP in search, buffered 4-cycle force, trim release at the nearest tap | loop bench lock_us over every N and start band | planned (model); lpf bench gives the force's settling at each corner |
| R9 | a -92 dBc/Hz ring leaves 0.7 ps of margin to the stretch row | ring budget L(1 MHz) <= -94.5 dBc/Hz | noise bench jitter by source | planned (noise budget); pending `noise` |
| R10 | near VL the tuning NMOS barely conducts at ff: local Kvco a third of the secant | VL and VH from the measured curves, local Kvco >= 50% of its peak in the window | ring bench kvco_local_min_pct at tt, ss, ff | see the README's results table |

## Second review: cases found on the plan

Entered here where the case held for the plan; each rule is written into the logic's description
(docs/logic.md) and the case stands on signoff/pending until the logic bench shows it.

| case | what goes wrong, in short | run that shows it now | rule now in the plan | status |
|---|---|---|---|---|
| S1 | the 4-cycle force to VM ends before a comparator's release can pass its synchroniser, so one trip steps the band twice | wcmp bench (delay) and lpf bench (settling) at tt and ss: see below | hold the force and ignore trips until both synchronised outputs read low (>= 8 cycles, bounded); the model's comparators carry the measured delay | held for the plan; not built yet (logic); pending `case_s1_double_step` |
| S2 | the loss flag is timed from the first missing reference edge, which allows five periods from the last one | none yet (logic) | ref_lost within four periods of the last REF edge, with synchroniser delay and FB slowed by DN | held for the plan; not built yet (logic); pending `case_s2_ref_loss_timing` |
| S3 | a force-band write while locked switches the ring with the output open | ring bench: band 0's frequency at tt (below) | a force-band write closes OUT_EN, waits for the pin to stop, then returns to PRESET | held for the plan; not built yet (logic); pending `case_s3_force_band_write` |
