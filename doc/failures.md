# pewband design failures

Each failure met while building the first cut: what failed, its cause, the fix. The run that showed it is
named; "scratch" means a sizing deck outside the committed benches. Longer notes are in doc/blocks/NAME.md.

## Across blocks

| what failed | cause | fix |
|---|---|---|
| PMOS devices netlisted with drain and source swapped (bias, first netlist: `XMP1 VDD PG NG VDD`) | the team's schematic recipe gave the nfet_01v8 pin offsets for pfet_01v8 too; the kit's pfet symbol has S at the top | pfet labels placed by the kit symbol's own pins; every cell's netlist read device by device |
| cp's ICP 18% high (code 11 gave 32.2 uA, bench cp, tt) and wcmp's tail 15% low | the IREF diode was one nfet W 4 L 2 while consumers copy it with W 1 L 2 units: the narrow-width effect made a unit carry 2.11 uA, not 2.5 | bias's IREF diode is four W 1 L 2 units; cp's and wcmp's mirrors use the same unit (bench cp: 27.33 uA at code 11; bench bias: iref_ua 10.01) |
| loop_tr's narrowest pin pulse 21 to 35% at every corner (pulse_loop missed; bench loop_tr with OUT_EN high from time 0) | outdrv's duty corrector starts from its operating point and takes 0.3 to 0.6 us to settle; the bench opened the gate at power-up, which the sequencer never does (OUT_EN stays low from reset until lock, with a 2 us BIAS wait first) | loop_tr opens OUT_EN once at 0.8 us, standing in for the sequencer (the codes stay constant sources); doc/logic.md now states that OUT_EN may open no sooner than 1 us after PD falls |
| then still 28.6% at tt: one 286 ps pin pulse at 1.4 ns, with OUT_EN low (bench loop_tr, tt) | the operating point solved outdrv's two resynchroniser flip-flops "open", and the pin passed the ring's irregular first cycle after its start-up .ic | loop_tr starts the flip-flops closed (.ic), the state that OUT_EN low since reset leaves them in: 49.0/48.8/49.4% at tt/ss/ff. Open: the flip-flops have no reset, so during a supply ramp the pin may pass up to two pulses (doc/blocks/loop.md) |
| loop_tr at ss stopped at 0.991 us, timestep too small (2.5e-23 s), at a REF falling-edge corner, with PULSE and with PWL | a step out of a source breakpoint that ngspice can't take near 1 us | REF is a smooth tanh-of-sine square with 50 ps edges and no breakpoints |
| dividers bench: a pulse-source clock train and a tstop on the step grid stopped ngspice (timestep too small) | breakpoints within rounding of the step grid | sine clock sources squared by inverters; every run ends half a step after the last time it needs |

## bias
| what failed | cause | fix |
|---|---|---|
| no start from a 1 ns ramp: IREF 17 pA after 3 us (scratch, tt) | start-up device gated from VL turned itself off at NG ~ VL - Vt, where the core carries only nA | start-up gated from PG (high only while the core is off), drain on the switched ladder top: starts in 0.16 to 0.29 us (bench bias) |
| the start-up of the row above carried under 1 nA at ss and -40 C, and IREF reached 95% 9.1 us after the end of a 100 us ramp (bench bias at crossing ss_cold, review T4) | with the core off PG sits 0.85 V below VDD, since MP2 carries MN2's leakage, so the start-up device had 0.5 V of gate drive | the start-up replaced by a detector (MSU, MSX) and an injector (MSI) that pulls PG low while NG is low: 27 to 59 uA of drive with the core off, under 1.7 nA once it runs, every start within 0.7 us of a ramp's end or PD's fall at tt, ss, ff and the four crossings (bench bias; Crossing runs) |
| the detector's first pull-up, fed from VDD, drew 30 to 130 nA with the core running (scratch) | its gate overdrive from VDD | its source moved to the VH tap: under 1.7 nA at every corner and crossing |
| ngspice stopped with "Fatal: Pclm ... not positive" at ss on pfet W 0.42 L 20 and pfet_01v8_hvt W 0.42 L 8 (scratch) | the kit's model refuses those geometries at that corner | other sizes |
| trap runs of the 1 us and 10 us ramps ended 3 to 7% from the operating point (scratch) | a 5 to 20 ns step ceiling | the bench's ramps run with a 2 ns ceiling |

## cp
| what failed | cause | fix |
|---|---|---|
| dummy node at 1.77 V (scratch) | a gate net named GND, which ngspice takes for node 0 | nets GSNO, GSND, GSPO, GSPD; no net called GND |
| -0.44 fC a lock cycle, 100 mV dip at each UP edge (scratch, tt) | break before make: the dummy switch opened before the output switch closed | strong on-edge, weak off-edge drivers for each switch pair |
| 1.6 nA leakage into VCTRL with CP_EN low (bench cp, ss) | switches still followed UP and DN; 31 off units leaked at 125 C | CP_EN also steers both switches to the dummy: 0.014 nA |
| 10% mismatch at code 31, 1.35 V (scratch, ss) | P side out of headroom | P switch W 3, P units W 6, N units W 2 |

## lpf
| what failed | cause | fix |
|---|---|---|
| force error -31 to -146 mV at VTB, settling 108 ns (scratch, tt) | five-transistor OTA with a 1 mA tail: the ~1 V pfet threshold pushed the input pair into triode | symmetric OTA with a 0.22 mA tail and x5 output mirrors |
| 150 to 190 mV kick on the selected ladder tap at turn-on (bench lpf, tt) | the input pair's channel charge is drawn from the tap | 0.52 pF on the buffer's input: 36 mV, VSEL-step settling 44 ns |
| force settling 134.5 and 170.8 ns against 100 ns and force error 33.8 mV (bench lpf at ss_cold) | the tap gates, not the buffer. At ss and -40 C both halves of the VM gate are below threshold (0.2 MOhm) and the VTA gate is 39 kOhm, so VP took about 180 ns to recover from the turn-on kick and from a VSEL step | the gates' PMOS halves are pfet_01v8_lvt 1.5 / 0.35 (2 to 21 kOhm at every corner): 73.2 and 70.7 ns and 5.2 mV at ss_cold. tt, ss and ff are unchanged or better, apart from 0.07 ns more settle_ns at ss and 1.1 mV more tap kick at ff (bench lpf, commit 91ca823) |
| bench lpf stopped at ff once the ladder moved up: "case 5: VINT moved only 0.186 V" (commit 0f6238c) | the upper start, 1.5 V, lay only 0.19 V above VTB (1.32 V at ff), under the 0.2 V step that the 5% band's 10 mV floor needs | the upper start at 1.65 V, above VH at every corner: settle_ns 37.3 to 68.4 ns at the four corners (bench lpf, commit b09f290) |

## wcmp
| what failed | cause | fix |
|---|---|---|
| PMOS input pair for VL left 0.08 V for its tail at ff | the kit pfet's 0.9 to 1.0 V of Vsg | NMOS pairs for both thresholds, the VL tail from a wide diode |
| hysteresis 90 and 104 mV at tt | hysteresis current ratio 0.75 too large; slope factor higher at VL's low source voltage | ratios 0.55 (HI) and 0.50 (LO), centred from the ss and ff runs |
| +2 mV systematic offset | second stage switched ~60 mV off balance | second stage resized |
| hysteresis spread 3.0 mV sigma (scratch mismatch, 20 seeds) | the PMOS mirror 20/0.5 | 40/1: 1.7 mV |
| outputs undefined with the bias powered down (CMP_HI at 1, 28 uA) | no bias, no defined state | an IREF watch forces both outputs to 0 (0.9 nA) |
| bench read lo_offset +5.4 mV | VL sampled at the trip instant, while trap's ringing moved the tap | taps read 1 us before the edge |

## ring
| what failed | cause | fix |
|---|---|---|
| 5% tuning range in band 0 (scratch, tt) | the NMOS resistor's R x C_C (~0.2 ns) far longer than the edges | wide MR (36/0.3), L 0.3 inverters, C_C sized after |
| local Kvco 42% (ff, band 0) and 46% (ss, band 3) of its peak in the window (scratch) | a wide span with Kvco going as f^2; at ss the tuning onset lies inside the window | MR at L 0.3 (lower Vt), C_C 27 fF: >= 61.9% at every corner (bench ring) |
| band 0 7% slower with W 2.5 bank switches (scratch, tt) | off switches' junction capacitance on the node | switches W 1.5 |
| fmin 565 MHz at ff with 15 units: 600 MHz barely inside the range (scratch) | too few units | a 16th unit: fmin 541 MHz at ff (bench ring) |
| bench stopped with "truncated waveform" on the VCTRL = 0 run | a stop time overwritten by another run | its own variables |
| band 0 at VL only 1209 MHz at ss with the wire-load estimates (bench ring, first cut): an extracted ring at 0.8x of bare would miss 1 GHz (review T1) | inverters at L 0.3 were loaded mainly by the next stage's gates, so width bought no speed | inverters at L 0.2 and half the width (MP 11, MN 5.5), MR 30 um, C_C 3 x 3, units 3.5 x 3.5: 1446 MHz at ss with the same estimates, fmin 549 MHz at ff, overlap >= 48.9%, local Kvco >= 60.8% (bench ring, commit 0c55bbe; a scratch sweep of widths, L 0.15 to 0.3 and unit sizes chose it) |
| extraction moved the ring against the schematic with its wire-load estimates (bench ring, sizes of commit 0c55bbe, extracted at de4cd3f): band 0 at VL 1446 to 1362 MHz at ss (0.94x) and 2264 to 2160 MHz at ff (0.95x), but the last band at VH 548.5 to 562.3 MHz at ff (1.03x, faster), so fmin missed review R3's 560 MHz | the drawn nodes carry 25.5 to 28.9 fF against the 18 fF estimated, which slows band 0. Why the last band sped up was not traced: the drawn switches carry the schematic's junction areas, and a unit's node 2.8 to 3 fF against 1 fF estimated | inverters 5% narrower (MP 10.4, MN 5.2): fmin 534.2 MHz at ff, band 0 at VL 1316 MHz at ss (bench ring ff and ring.toml's bench at ss, commit c66ddbb, extracted) |
| the ring bench's settling allowance came out as 0 when the tuning curve held whole numbers (found by tests/ring.tcl) | Tcl's integer division | double() in the allowance |
| local Kvco at VL 35 to 39% of its band's peak in bands 0, 1 and 3 at ss_cold (ss, 1.71 V, -40 C), below kvco_window's 50% (the review's runs on the extracted ring) | the tuning NMOS reaches 0.1 uA/um at 0.652 V there, against 0.517 V at ss and 0.562 V at tt, so VL at 0.42 VDD (0.7175 V) left it 66 mV of overdrive. A scratch sweep of band 0 at ss_cold in 25 mV steps put the slope at 352 MHz/V at 0.71 V and 740 at 0.76 V against a peak of 812 | first, the bias ladder's VL moved alone to 0.45 VDD (RL1 20.25 k, RL2 0.9 k): kvco_window 64.6% at ss_cold and 70.6, 75.3 and 72.0% at tt, ss and ff (`signoff sim` of bench ring at commit 9371678), at a cost in overlap (39.6 to 41.8% against 45.9 to 47.6%) and in lock time (next row). Then the whole ladder 0.03 VDD higher (next row) |
| lock_time 41.11 us at tt (N = 12 from band 16) and 40.73 us at ff, against 40 (bench loop in the .ci/run of commit 255658e, stopped once this was seen) | with VL moved alone to 0.45 VDD, VTA (0.47 VDD) lay 0.02 VDD above it. The trim forces VINT to VTA before the relock, and the relock's first cycles dipped VINT by about 40 mV (0.845 to 0.807 V at tt), under CMP_LO's trip, so the loop stepped a band and trimmed again (10 us more) | the whole ladder 0.03 VDD higher (VTA 0.50, VM 0.60, VTB 0.70, VH 0.75 VDD), which restores 0.05 VDD between VL and VTA and between VTB and VH: least overlap 44.7 to 48.6% and kvco_window 62.8 to 73.0% (bench ring at commit bdc10fe) |
| bench ring stopped at ss_cold: band 14's point at VCTRL 0.974 V had not settled (the period moved -0.090% within the point, 0.074% allowed; `signoff sim` at commit 063cb51) | the allowance, 5% of the frequency step to the neighbouring point, falls under 0.08% in bands 12 to 16 there, where four periods at 52 steps a cycle carry about 2 ps of edge error: a rerun with leads four times longer read drifts of the other sign (-0.099 then +0.087% in band 12) | a band that has not settled is run again with leads 4 and then 16 times longer and twice the periods, the check unchanged: bands 12 and 14 settle at the first rerun (bench ring at ss_cold, commit 9371678) |

## dividers
| what failed | cause | fix |
|---|---|---|
| divc as a binary down-counter: 1.85 GHz, margin 1.45 (scratch ring) | a four-gate borrow path behind ~180 ps clock-to-Q, six-way fan-out | Johnson counter, one AOI22 a bit, thermometer load of NSEL: 3.06 GHz at tt |
| false count failures at low rates (bench dividers) | a time step longer than the gate delays; edges counted inside each output cycle | step min(T/50, 25 ps); each output cycle measured as its length in input periods |
| "device already exists" | two devices with one name | names unique, case-blind |
| divc's toggle search passed with its terminal flag failing (scratch probe at ss_cold, 2150 MHz: TB fell only to about 1.4 V in S9) | the search counted at NSEL code 4, whose load state S0 is also S9's own successor, so a lost load still gave ten cycles | the search counts at NSEL code 0, where the load is needed: divc_fmax falls by one grid point at tt, ss and ff (bench dividers, commit 5b9183b) |

## pfd
| what failed | cause | fix |
|---|---|---|
| minimum pulse 316 ps (bench pfd, tt) | an added delay line on top of a reset loop already over 200 ps | no delay line; the reset loop trimmed to 212 ps |
| fmax read as 344 MHz (bench pfd, tt) | the operating point leaves the reset loop half way, so the first edge only clears it | one wake-up edge before the counted cycles |
| UP/UPB crossings 18 ps apart (bench pfd, tt) | G's pull-down raced the pass gate | MN12 0.85, MP10 1.5: 3.6 ps |

## outdrv
| what failed | cause | fix |
|---|---|---|
| duty gain ~300 %/V, no toggling outside VC 0.8 to 1.0 V (scratch) | both starved devices near threshold at the ends | fixed parallel devices: ~30 %/V |
| pin at 54.8% with the loop settled (scratch) | a narrow mux before the averaging resistor rectified the wave | wider, balanced switches |
| +-3% duty swing at each gate opening (scratch) | the averaging resistor's pin end floated while gated and dumped charge | mux at the full-swing end |
| gated and enabled VC 80 to 230 mV apart (scratch) | K's mean and crossing duty differ under load | a light copy of K averaged while gated |
| the real ring's CKA duty 38 to 46%, outside the corrector's reach at 600 MHz (bench outdrv) | the stand-in phases were 46 to 54% | adjust stage re-centred: covers 36 to 52% |
| nf > 1 refused in a scratch deck | without ngbehavior=hsa the kit's bins reject nf > 1 | nf = 1 with mult in outdrv (signoff's runs set hsa, so the ring's nf > 1 is simulated there) |
| a duty step swung 21% past its final value, against 10% before, and settled only 1.75 times faster, with CI1 and CI2 at 12 x 12 and CS at 4 x 4 (scratch deck of outdrv with an ideal CKA, tt, 1 GHz) | about 30 fF on VS that does not shrink with CS (MI1's gate, RS's own capacitance) kept the sense pole only about twice the new unity gain | CS 2 x 2: 10.0% of swing and 65 ns of settling against 207 ns before (doc/blocks/outdrv.md) |

## clkout
| what failed | cause | fix |
|---|---|---|
| the outdrv fault was not caught in the .ci/run of commit 06dd71c: at ss bench clkout failed with "measure edge_a when(WHEN) : out of interval", so duty_corners had no value there and the fault's item did not go from pass to fail | with the corrector's feedback positive the pin stopped, the run's edge search failed and its error message failed the run; a stop that did not settle would have failed the bench as well | a stopped pin reads 0 or 100% over fixed windows, and the edge searches' own misses are dropped; a stop that does not settle is counted (rows duty_settled_corners and duty_settled) and ends the tour. The fault then read 100% at ss (doc/blocks/clkout.md) |
| duty_settled 1 at tt: sample 5's stop in band 3 ended with its duty moving 0.055 points between the last two windows, against 0.050 (bench clkout in the .ci/run of commit 26675d4) | the run ends a stop on the pin's mean voltage over whole cycles (0.04 points), which read the stop as settled while the final check on the duty from the edges did not | the in-run check at 0.03 points: every stop of the 30 samples settles at tt (`signoff sim` of bench clkout at tt, commit of this change) |

## loop (behavioural steps)
| what failed | cause | fix |
|---|---|---|
| stand-in ring's phase node at 1e11 V | the operating point solved the integrator's steady state | no integrating current at the operating point |
| ngspice refused the stand-in div2's dac_bridge | vector ports only | `[dq] [aq]` |
| ring sweep saw 10 edges in band 15 | a 40 ns run too short for ~330 MHz | 60 ns |

## Measurement library
| what failed | cause | fix |
|---|---|---|
| a phase error read as 19.8 ns on a clean lock (scratch table) | an FB edge was paired with a REF edge almost a period away, since the pairing took the nearest edge after | measure::phase_errors refuses a pairing more than half a reference period apart |
| a table cut in the middle of its last number was read as a shorter run (cases read-cut-exponent, read-cut-mantissa) | the reader took the cut number as a value | the last row must end in a newline, hold every column and parse whole |
| "inf" and "nan" passed into mean and period | Tcl's expr takes them as numbers | every reader refuses a non-finite value |
| a run that ngspice gave up on was judged on its partial table (cases log-message-*) | the log check knew five abort messages | spice::abort_messages holds 27 abort and interruption messages of ngspice, each with a test case |
| the log check never matched a line starting "Error" or "Fatal" | the pattern used \b, which is a backspace in Tcl's regexps | \y, the word boundary of Tcl, with a test on each message |

## Model fit
| what failed | cause | fix |
|---|---|---|
| band 16 took about 17 ns to start from the supply ramp at tt, and up to 29 ns at ss (fit::ring, bench ring) | a slow band starts slowly from a ramp | every run starts in band 0 and steps to its band once the ring runs, as the band search does |
| the ladder's operating point needed gmin stepping at ff, which spice::run refuses (fit::ladder) | the comparators' outputs have two solutions with VINT at VM | a node set guesses both comparators low |
| a RESULT line split in two by a note on stderr | ngspice writes both streams to one file | stderr kept in NAME.err and checked on its own |
| a hexadecimal value in a table read as a number | Tcl's `string is double` takes 0x1F | a table value must be a finite decimal number |
| the ring fit's quadratic left a 2.003% residual of the period at ss_cold against its 2.0% limit, so benches loop and loop_tr stopped (`signoff sim` at commit 063cb51) | the fit spans VL - 0.1 V to VH + 0.1 V, and at ss_cold its low end (0.618 V) lay below the tuning NMOS's onset, where the period stops changing | no change to the fit: with VL at 0.45 VDD its span starts at 0.669 V, and the worst residual is 0.996% (bench loop at ss_cold, commit 9371678) |
| the model's step at the loop's close 1.25 ns apart from the transistors' at ss (loop_tr, ss) | the model's VCTRL had C2 alone, without the ring's tuning gates (0.17 pF at tt) | fit::ring_gates measures the running ring's capacitance on VCTRL, which the model adds to C2 |
| the model's frequency step at the close about 7% too large (loop_tr, tt) | the lpf buffer leaves VINT 3.6 mV below VM at tt, while the model forced VINT to the tap | fit::filter measures the forced end against VTA, VM and VTB, and the model forces to tap plus offset |
| run A's error grew from 2.5 to 3.5 ns after the close, the model's did not (loop_tr, tt) | CP_EN low pulls every unit's gate to its rail, and when it rises the selected gates share charge with VBN and VBP: the pump delivers nothing for 40 to 55 ns at code 11 | fit::pump_delay measures the delay per code and side, and the model's pump waits for it after CP_EN rises; the cp cell keeps the delay (open in doc/blocks/cp.md) |
| the pump fault (tests/faults/cp_reference_mirror.patch) was not caught in the .ci/run of commit 12d1fac: at ff the loop bench stopped in the fit, "the last two cycles carry 6.423e-17 and 6.683e-17 C" | the lock charge had been cut to three cycles with a check that the last two agree within 1%, and with a quarter of the pump current they differed by 4% at VL, so the bench gave no value and bandwidth_low could not fail | the lock charge is taken over the last two of four cycles, as before the cut |
| the lock charge's window was refused by fit::integral with three cycles (scratch run at tt) | 2e-9 + 3 x 20e-9 rounds to 6.200000000000001e-8, past the table's last written time | the charge is integrated to the table's own last time |
| bench loop at tt stopped in the fit: "pump start, code 1 up: 4 and 2 cycles in the last two quarters of the run" (a first span of 280 ns, scratch) | a cycle at 210 ns lay exactly on the three-quarter bound, and rounding put it in the third quarter | pump-start spans are whole multiples of four reference periods (first span 320 ns), so no cycle lies on a quarter's bound; fit test span-quarters |
| tried and kept out: the ring sweep with two bands a run (9 runs, not 17) | the second band runs at the first band's finer step, which costs what its start saved (ring step 131.4 against 131.0 CPU s at tt), and odd bands' fits moved by up to 0.02% in T0 | one band a run |
| tried and kept out: the ring's gate capacitance at 28 ps steps in place of 20 | the capacitance moved from 0.147 to 0.160 pF (9%) for 11% less CPU (scratch) | 20 ps steps |

## Logic bench and rtl
| what failed | cause | fix |
|---|---|---|
| the search ended in band 8 for a 1 GHz target, with no trip (logic bench, cold_tt_n20_b8) | a fixed 32-cycle quiet time after the force, while VINT needs about 39 cycles at tt and 48 at ss to slew from VM to a threshold | the search ends on frequency lock, two 64-cycle counts within 64 +- 1 |
| REF_LOST with the reference running, in TRIM and in RELOCK's pull-in (cold_tt_n20_b8) | a toggle of REF sampled on FB can't tell two reference edges in an FB period from none, and with FB slower than REF/1.5 it never clears | a 2-bit Gray count of REF, sampled on both FB edges by two detectors |
| lock at 43.4 us, beyond 40 us (cold_tt_n12_b0), and a trip after LOCKED on the ss map (cold_ss_n14_b8) | the search's frequency lock can't tell a lock point just inside VL or VH from one just outside, and the relock's overshoot then trips | the trim's two counts show where the lock point lies, and the trim steps the band once towards it when it lies beyond VTA or VTB by more than an eighth of the tap spacing |
| the real-valued loop model ran slowly in Icarus | a function call in every 2 ns step, each costing about a microsecond in Icarus | the step is written out in line, with exact discrete steps of C2, R and C1 |
| trip_after_lock missed on the extracted ring's tables (bench logic, model tables from bench model_fit at commit c66ddbb): no band step after a 15% speed-up | the redesigned ring's bands span about 30% of their frequency, so 15% moved the lock point inside the window and no comparator tripped; the logic did what it should | the case's drift is 35% over 20 us, enough to leave the band from any lock point (bench logic: failures 0) |
| a band map with a gap beside the target made 238 to 259 band steps in 2 ms and raised no flag (bench logic, band_gap cases on the logic of commit f296cae) | band_search's limit of 40 steps restarted at every SEARCH, and the trim's step was not counted, so SEARCH, TRIM and RELOCK cycled without end | one budget of 32 band steps from PRESET, the trim's step included, renewed after 2^16 cycles of LOCKED: every gap case ends in SEARCH_FAIL at 32 steps, 162 to 286 us after the reset's release, with OUT_EN low throughout (bench logic at commit b683c33) |
| ref_slow_compare_n20 and ref_slow_compare_n18 missed with FB high for one CK2 cycle (the logic bench's image built at commit fd70241, `vvp -n build/logic.vvp +tables=tests/cases +case=loss +fb_high=2`): ref_lost rose with the reference present at 240.2 us at N = 20, and four times from 333.0 us at N = 18 | the cases model ref_watch's late compare at the flow's slow corner (2.2 ns), which outlasts FB's high time of one CK2 cycle, so every window reads as a gap | divc holds FB high for three CK2 cycles: both cases pass, holding lock for 1000 periods, with losses flagged in 3.14 and 3.15 periods (bench logic at commit b683c33) |
| trip_after_lock and band_budget_renewed missed, "no lock within 80 us", on the model tables regenerated for VL at 0.45 VDD (logic bench, commit 0477e03) and again for the window at 0.45 to 0.75 VDD (commit bdc10fe) | each case speeds the ring up by 35% over 20 us to trip CMP_HI after lock, and the drift still runs through the relock's trim: dcount 14 against 30 and 36 in the trims without it (15 against 29 on the later tables), so the code would pass 31 and the trim fails (CAL_FAIL). On the 0.42 VDD tables the same cases passed, but their relock's trim already read dcount 22 against 28 and set code 21, a loop gain of 1.60 (logic bench rerun on the tables of commit 32e2f36), so the drift had corrupted that trim too and only the code's range let it pass | open: the logic's refusal is kept, and both cases stay as listed misses (pending pewband:spec:logic_bench) |

## Loop model (ngspice with d_cosim)
| what failed | cause | fix |
|---|---|---|
| every cold start of bench loop ran without its logic in a .ci/run from a folder with capitals in its path ("Unable to open input file", the host's path in lower case) | ngspice lowers the case of the .model line, sim_args included | model::compile names the host by its path from ngspice's working folder (spice::host_path), which stays inside the project's lower-case folders and is refused if a capital is left; bench gate ran from /work/scratch/CosimCase/p at tt with its loss run in d_cosim and gave the CI's figures (min_pulse_pct 49.13) |
| the logic's outputs shifted by one bit in ngspice | d_cosim only warns when the deck lists a different count of nets than the host's vector, and maps from the MSB | model::check_cosim refuses the warning; out_rstb is the host's 29th bit |
| a 32-bit output port hung the run | the Icarus shim of d_cosim holds a port in one 32-bit word | the host keeps its output at 29 bits |
| a cold start's CPU time doubled when ngspice and the logic's thread ran on different cores | every d_cosim exchange switches between the two threads | ngspice runs under taskset on one core, where the switches cost half as much |
| the model's operating point was singular | VINT and VCTRL hang on capacitors and the pump alone | 1 TOhm from VINT to ground |
| a good run refused for a message at its own pause | ngspice prints "pause requested" and "simulation interrupted" at a met stop condition | model::strip_pause removes exactly those two lines, once, after the condition |

## Transistor loop (loop_tr)
| what failed | cause | fix |
|---|---|---|
| loop_tr passed its 60-minute time-out at every corner on another host, and .ci/run failed | the first cut simulated the whole transistor loop, about 1.3 CPU s a nanosecond for microseconds | the specification's two runs replace it: run A with the fitted ring and dividers, run B ten cycles on the nine cells; the whole run is `make loop-full` |
| the pin passed a 286 ps pulse with OUT_EN low (loop_tr, tt) | outdrv's resynchroniser flip-flops had no reset, and the operating point left them open | outdrv's RSTB clears both flip-flops and holds the duty corrector at mid-range; the logic drives it from its reset synchroniser (out_rstb); no .ic inside any cell |
| the step at the close under 100 ps at ss | VCTRL's climb towards VM in PRESET's open cycles cancelled the step by chance | REF moves earlier while the loop is still open, so the step at the close is at least 1 ns |
| model_agreement missed, first attempt: 32.9, 25.4 and 22.7% at tt, ss and ff (loop_tr) | the model's pump acted at once when CP_EN rose, its C2 left out the ring's tuning gates, and it forced VINT to the tap exactly | the fit measures the pump's delay per code, the gates on VCTRL and the forced ends, and the model carries each (see Model fit) |
| second attempt: 27.0% at tt (loop_tr, tt) | the model started with VINT and VCTRL at 0 V, the cells at 0.78 V where their leakage leaves them with the bias off; and the step at the close was 1.7 ns in the model against 2.6 ns in run A, because the ring's phase at the dividers' release follows a few millivolts of VCTRL over 2 us | the fit measures the rest level (record rest) and the model leaks to it; the model is rerun with its REF moved during the open cycles so that its step equals run A's |
| third attempt: 16.5, 21.2 and 10.0% at tt, ss and ff (loop_tr) | at ss REF's move left run A with a 1.0 ns step at the close, the bench's own floor, and its error then sits near 100 ps for a microsecond, where the settling time to 100 ps turns on a few picoseconds of the tail (run A 2.74 us, the model 3.32 us) | the move aims the model's step at 3.5 ns when it is under 3 ns, so that run A's step keeps a margin to the floor: ss then gives a 2.0 ns step and 11.7% (tt and ff, which need no move, are unchanged). With the band code driven through 1 kOhm in the fit, the final revision gives 19.2, 15.7 and 6.6% (loop_tr through .ci/run): the model still settles 7 to 19% slower than run A, with peaks within 2% |
| REF moved by 1.11 ns where 0.77 ns was asked, or not at all (model run, tt) | XSPICE d_osc takes its frequency control at its own edges, so a bump shorter than a half-period is seen whole or not at all | model::ref_rate spans exactly four half-periods, each changed by a quarter of the move, with the bump held from just before the first edge to just after the fifth |
| run B stopped at ff with "gmin stepping failed" (loop_tr in .ci/run) | dynamic gmin stepping failed on pll_core's operating point before true gmin stepping found it, and that message voids a run | run B takes its operating point by source stepping (gminsteps=0), which converges at every corner |
| on the extracted ring with K 358, run A's residual phase error 115 ps at tt and 298 ps at ss, model_agreement 22.3% at tt (loop_tr, commit c66ddbb) | three causes, found in order. The lower loop gain slowed the tail that the filter's zero leaves (time constant ~1 us), so 55 cycles of hold ended inside it. Run A then settled to a static offset of -82 ps at tt (run A rerun with 250 cycles of hold, scratch), although pfd and cp with REF and FB together need only ~35 ps to cancel their charge a cycle: trap at trtol 7 with 4 ns steps integrated that charge at twice its value (-2.0 against -1.0 fC at 1.09 V, scratch deck of pfd, cp, lpf and wcmp). The model had no such charge at all | run A holds LOCKED for 200 cycles before it stops; run A is integrated by gear (-34.5 ps at tt, scratch rerun, at about the CPU time of trap at trtol 3); the fit measures the charge a lock cycle (fit::lock_charge) and the model adds what its tables leave out |
| first diagnosis of that offset: the cp follower's error, scaled by four (40 uA tails) | the offset did not move (82.2 ps at tt, 118.8 ps at ss, loop_tr with trap at trtol 7), since it was numerical | the scaled follower is kept: the cp bench's lock-pulse charge falls by a fifth at 1.3 V (doc/blocks/cp.md) |
| fit::lock_charge's first version gave -2.6 fC a cycle at VM, tt, against -0.88 fC with 10 ps steps (loop_tr's fit, scratch reruns of its deck) | trap with 50 ps steps, the same numerical charge as run A's | gear with 10 ps steps at most, within 4% of trap with 10 ps steps |
| run B's correction_sign 0 at tt and ss on the extracted ring (loop_tr, tree of commit 280a79a), 1 at ff | run B starts at the ring fit's 1 GHz voltage, whose fit residual rose from 0.48% to 1 to 1.9% of the period with the new ring; FB drifted by 511 ps (tt) and 896 ps (ss) in ten cycles from a start 200 ps off, passing through zero, so VINT's net change had the other sign | run B is preset from the 1 GHz voltage that a probe of pll_core's own ring, div2, divc and outdrv measures in the same bench run (three VCTRL plateaus, a quadratic through their mean periods): the ring fit's voltage left the ring 0.30% (tt), 0.73% (ss) and 0.05% (ff) slow. correction_sign 1 at every corner, with the error moving from -282 to -338 ps towards -21 to -77 ps (loop_tr, `signoff sim` at each corner) |
| run A at ff stopped on "gmin stepping failed" (loop_tr with KLU, first ff run) | under KLU, Newton and dynamic gmin stepping failed on the operating point before true gmin stepping found it, and the message voids the run; the sparse solver had needed dynamic gmin stepping there too, and had left the pfd's flip-flops at a mid-rail point | gminsteps=0 in run A and the whole run, as in run B, so that source stepping takes over: the operating point agrees with the sparse solver's within 3 uV at tt and ss and leaves the pfd cleared at ff (scratch operating-point decks) |
| loop_tr at ss stopped before run A's settling run: "a REF step of 18827 ps is beyond the reference's +-10% over 4 half-periods" (.ci/run of commit 00d10d9) | the model's FB now first rises 6.5 ring cycles short of a period after the dividers' release, as divc's three-cycle FB does, so at ss the step at the close fell at -9.2 ns in the model and +9.7 ns in run A, on either side of the PFD's wrap at half a reference period | a model step beyond 6.5 ns moves REF while the loop is open to bring it to 6.5 ns (loop_tr::choose_step): run A's step -7.7 ns, phase error 64.1 ps, model_agreement 4.7% (loop_tr, `signoff sim` at ss) |
| loop_tr's ring probe in pll_core stopped at ss_cold: no whole period in its first window, 0 to 20 ns (bench loop_tr, commit 9bc7469) | the probe started from a DC supply, where the ring sits at its balanced operating point until numerical noise starts it: 22 ns at ss_cold, a few ns elsewhere | the probe's supply ramps over 1 ns, as in the ring bench |
| model_agreement 34.78% at ss_cold against 20% (bench loop_tr, commit 6c176f8) | run A settled to 100 ps 5.18 us after the close against the model's 3.38 us, because lpf's force left VINT 8 mV short of its forced value when the loop closed (0.946 against 0.954 V), while the model's force reaches it | first attempt was the ring's window (which let the bench run); second, lpf's tap gates with low-threshold PMOS halves (section lpf): VINT at the close now agrees within 0.4 mV |
| model_agreement 54.16% at ss_cold after that (bench loop_tr, commit 0477e03) | run A's phase error held at -113 to -116 ps from 3.4 to 4.6 us and then fell to -35 ps within 0.4 us, while the model's decays smoothly and crosses 100 ps at 3.45 us (2.22 against 1.02 us after the close). The plateau is numerical: reruns of run A's deck kept it at 4, 1 and 0.125 ns steps with trtol 7 (52.94% in the bench at 1 ns, commit 0d9bea8, since reverted), and lost it at trtol 1, 2 and 3, which agree within 15 ps through the tail (scratch reruns) | run A at trtol 3 (the transistor ring of run B keeps 7): 4.90% at ss_cold and 2.54, 5.84 and 6.92% at tt, ss and ff (`signoff sim` of bench loop_tr at commit 3fef225), run A 134 to 145 CPU s against about 105 |
| run B stopped at ss_cold with "source stepping failed" after the ladder moved to 0.45 to 0.75 VDD (`signoff sim` of bench loop_tr at commit bdc10fe), with the pfd already held cleared | source stepping failed on pll_core's operating point there after the first Newton attempt had failed, under KLU and under Sparse 1.3 alike with signoff's ngspice settings (ngbehavior hsa). A first scratch rerun without those settings had misled, converging by Newton alone | run B's source stepping starts at once (noopiter) and runs on Sparse 1.3: it converges at every corner (short reruns of run B's deck with signoff's settings); under KLU it still failed at ss_cold |

## pump (bench pump)
| what failed | cause | fix |
|---|---|---|
| with trap and 100 ps steps the held charge a cycle drifted from -0.36 to -0.63 fC and rang on the held node, against -0.97 fC with 10 ps steps throughout (scratch, tt) | the pfd's edges were not resolved | gear with trtol=1 and 100 ps steps: -0.99 fC, 1.8 CPU s a cycle against 9 |
| at ff the 50 MHz ripple changed by 374% between the last two cycles, so the settling check stopped the bench | the operating point left DN on, and the first cycle put 9 fC into the filter, which took longer than the run to recover | a node set of the pfd's outputs in their reset state, and operating points by source stepping (gminsteps=0), since the node set then brought a gmin-stepping failure at ff |
| the hold deck's operating point failed at ss_cold with "source stepping failed" (`signoff sim` at ss_cold, commit b37bc50). The transient op that ngspice tried next dropped the .ic and left VCTRL at 1.70 V with DN on | with REF and FB low each of the pfd's flip-flops keeps either state, so the point has three solutions. Newton did not converge from the node set, and source stepping starts every node from 0 V, where the node set counts for nothing, so it had to choose a state on the way up. The failure came and went with VCTRL's value and the corner (8 of 45 scratch operating points of the hold deck at tt, ss, ff, ss_cold, ss at 0 C and tt at 1.71 V and -40 C, with VL raised to about 0.45 of VDD in 15 of them) | an .ic holds QU and QD at 0 V through the operating point of both pump decks, which leaves one solution, and the bench stops if the pfd has no such nets. ss_cold then converges without stepping, -84.34 dBc in 0.42 CPU minutes, and none of 87 scratch operating points fails (bench pump at ss_cold, tt, ss and ff, commit 2b39a8a). tt and ss read as before. ff reads -90.27 against -85.75 dBc because the search's charge a cycle moved by 1%, which a trtol of 1.01 does as well (doc/blocks/pump.md) |

## noise (bench noise)
| what failed | cause | fix |
|---|---|---|
| "kick 35: 1 and 1 crossings" (first run at tt) | the double-charge kicks began 2.1 periods after the last single kick, so one window held a single crossing | they begin 111 periods after the first kick |
| ISF linearity read 42.6% and stopped the bench (second run at tt) | the kick runs' 5 ps step made the ring 0.15% faster than the probe's 1 GHz, so 36 kicks covered 1.17 cycles | a short free run at the kick step sets the period the kicks are planned on, and linearity is compared at the measured phase (1.4%) |
| the loop's .noise deck needed gmin stepping at ff, whose message voids a run | its held copies started from 0 V bias | a first operating point reads the bias nets, the noise deck holds them from the start, and operating points use source stepping |
| the pump's jitter read 1.39 ps at tt in a first budget | the pump's whole on-state noise was scaled by its on-share d (0.011), which overstates the slow noise of sources that run all the time by 1/d | slow noise passes as d squared and white noise as d, as for the ring: 0.70 ps |
| crossings paired by their index in a window were misaligned when one moved across the window's edge (test offset-sign) | index pairing | each crossing is paired with the nearest one of the same direction within a quarter of the spacing |
| the steady-current check of the ISF's mean was up to 44% off with 0.5 uA | a period change under 0.2 ps, lost in the time step's error | 10 uA each way agrees with the ISF within 2.4% at tt |

## gate (bench gate)
| what failed | cause | fix |
|---|---|---|
| case 2's band steps left 0.242 of the period untried against 0.2 (bench gate at ss_cold, commit 9bc7469) | the steps were planned (3 + 1/20) periods of band 1 apart while band 2 ran 11.5% slower, so each pair of steps moved the ring's phase by 0.75 of a period and the steps fell in four clusters. At tt, ss and ff the same plan had left 0.11 to 0.16 | each gap counted in periods of the band that runs during it, with the step band's period measured in the point run: 0.093 to 0.102 at tt, ss, ff and ss_cold (bench gate) |

## Logic flow (bench flow)
| what failed | cause | fix |
|---|---|---|
| logic_setup_slow missed by 1.29 ns at the slow corner (bench flow, first run), and by 1.267 ns on the final floorplan | ref_watch's late detector samples on FB's rising edge and compares on its falling edge, and divc held FB high for one CK2 cycle (0.9 ns at the ring's fastest, 2.0 ns in lock at 1 GHz); the path needs about 2.2 ns at ss_100C_1v60. A compare a whole FB period after the sample would let the flag come about four FB periods after the last edge, past the limit once DN slows FB | divc's FF loads nand(J3, J0B) through an inverter, the decode of S6 to S8, so FB is high for three CK2 cycles at every R (2.736 ns at the fastest FB, bench dividers at ff, commit 5b9183b), and the constraints declare that: logic_setup_slow 0.1705 ns (bench flow, `signoff sim` of commit 26e99d0) |
| signoff refused to run bench flow before build/model/ring.osdi existed | signoff loads the configuration's netlists and model before any bench | make flow depends on netlist, kit, model and layout |
| detailed routing took 27 of the flow's 37 CPU minutes | the global router put about half its wire on met1 over the cell pins, and cells abutted densely, so the detailed router started near 1750 violations and needed six passes of about 5 minutes, and pin access ran about 5 minutes twice | a roomier, padded floorplan (utilization 25, density 0.40, padding 2 and 1 sites) and met1's global capacity cut to 0.2: 648 violations at the first pass, 18.9 CPU minutes in all, every figure within 0.03 ns |
| the roomier floorplan alone broke the antenna rule on one net after routing, and the flow's repair routed again (4 CPU minutes more) | longer met1 runs | did not recur with met1's adjustment, which is not a guarantee |
| OpenROAD crashed in sta::CheckFanouts::check from the final report with SKIP_REPORT_METRICS=1 | the fanout check is set up only by the stage metrics report | the switch left unset (it saved about 25 s) |

## Crossing runs (make crossings)
| what failed | cause | fix |
|---|---|---|
| bench ring at ss_cold (ss, 1.71 V, -40 C) stopped at band 14: the point at VCTRL 0.974 V had not settled (period moved -0.090% against 0.074% allowed) | edge error against a small allowance, found once ss_cold became a corner (section ring) | ss_cold is a corner now, and the ring bench reruns a band that has not settled (section ring) |
| bench cp's up/down mismatch 6.45% at ff_hot and 9.96% at ss_rc_low, against the 5% budget | IREF goes as T/R and is about 1.45 times nominal there, so code 31 runs the P side out of headroom | open (pending crossing_cp_mismatch) |
| bench lpf at ss_cold: force settling 134.5 and 170.8 ns against 100 ns, force error 33.8 mV against 6 to 7 mV elsewhere | the tap gates were off at VM and slow at VTA (see lpf) | low-threshold PMOS in the tap gates: 73.2 and 70.7 ns and 5.2 mV (commit 91ca823) |

## CI time
| what failed | cause | fix |
|---|---|---|
| the sign-off run over 120 core-minutes: about 143 by single-bench figures before these changes | the dividers' bisection ran 10 steps up to 12 GHz, the ring bench restarted the ring for every VCTRL point, the fit timed the pump's start at five codes, and loop_tr ran run A twice up to the close | first attempt: 4 steps up to 8 GHz (dividers 10 to about 7 CPU minutes a corner); second: one run a band with VCTRL stepped (ring 5.9 to about 4); third: the pump's start at three codes and run A once (model_fit 4.8 to 4.2 at tt). Still about 124 core-minutes with few runs sharing the cores and 155 in .ci/run on eight cores (pending ci_core_minutes) |
| the sign-off run with the drawn ring at about 430 core-minutes by the benches' own CPU figures | bench clkout took 4.7 to 11 CPU minutes a run and ran 33 times with its 30 mismatch samples, because outdrv's corrector needed 170 to 550 ns of simulated time to settle at each stop; gate took 6 to 7.5 a corner, mostly the dividers through the reference-loss case; loop_tr grew to 14 to 17 with run A by gear and 200 cycles of hold | first attempt of this round, every bench at the same figures: clkout one stop at 1 GHz a mismatch sample, KLU, and outdrv's corrector made 3.2 times faster (0.6 to 0.95 CPU minutes a sample); the ring bench in one ngspice session, each band's run planned from the one before, four periods a point (7.8 to 8.8 down to 1.2 to 1.8); dividers' toggle limit walked from the ring's own figure (8.5 to 9.0 down to 4.1 to 4.5); gate with KLU and REF back 2 ns after CP_EN falls (down to 4.9 to 5.5); loop_tr with KLU (down to 10.8 to 12.6); the fit's force run and pump start shortened and KLU in its decks (loop 10.4 to 10.8 down to 7.1 to 7.7). The whole .ci/run of commit 12d1fac took 30 min 49 s and about 148 core-minutes on eight cores, with the pump fault's run at ff stopped early in its fit; that of commit 8d7ae60, with every fault run whole and the machine shared with one more loop bench for its first 15 minutes, took 50 min 16 s and about 190 core-minutes, still over 120 (pending ci_core_minutes). What remains sets a floor at the house's 50 steps a cycle: run B's 226 ns of the nine cells, run A's 39,000 time points, the loop bench's ring sweep of 17 bands and its 85 cold starts, twice with the pump fault |
| the sign-off run still about 190 core-minutes, with three benches to add (pump, noise, flow) | what remains is simulation at the house's floor: run A's 33,000 points and run B's 11,340 at the 20 ps floor, the loop bench's ring sweep bound by its maximum step and its 85 cold starts, whose time is simulation (about 30% thread switching between ngspice and Icarus, 0.05 s fixed cost a run), and clkout's main run, in which outdrv's corrector settles from its clear | third attempt, every figure the same where measured: clkout's mismatch sample searches only the codes up to the last that can reach 1 GHz (0.62 to 0.52 CPU minutes a sample back to back); the fit's pump-start spans in whole multiples of 80 ns from 320 ns; loop_tr fits the pump at the code every run forces (pump start 25 to 8 CPU s at tt). Tried and kept out: the ring sweep two bands a run (no saving), the ring gates at 28 ps (9% error), a shorter hold after LOCKED in run A (the phase error still falls: 25 to 37 ps at tt with 1 us less), outdrv's VS preset in a sample (the stop still first held at 145 ns), one clkbuf_4 with m=4 for four (ngspice's m on the kit's subcircuit drew 93 uA, not 150). The new benches add pump about 3, noise about 10 and flow 37 core-minutes (pending ci_core_minutes) |
| the .ci/run at 147 core-minutes against 120, measured from a fresh clone on eight idle cores (commit cf8e2ec: 35 min 37 s, 8,592 CPU seconds of user time and 201 of system time) | ss_cold became a fourth corner: the dividers, clkout and the outdrv fault run there whole, and the ring, loop, loop_tr, gate and pump up to where they stop; the pump fault still reruns the loop bench at every corner (18.3 CPU minutes) although signoff can't count its catch while bandwidth_low fails at ss_cold | none this round. A second idle .ci/run, of commit 85e39a4, took 7,062 CPU seconds (about 118 core-minutes), with the eight bench runs compared 14 to 28% faster, so the host's speed moves the figure by about a fifth; ci_core_minutes stays on pending with both figures |
| the .ci/run at 121 core-minutes against 120 with every bench whole at ss_cold (commit 59db6ad from a fresh clone on eight idle cores: 28 min 22 s, 6,867 CPU seconds of user time and 378 of system time) | the fourth corner's loop, loop_tr, gate and pump runs now finish, and run A costs about 35 s more a corner at trtol 3 | none this round: the ring bench's new pushing and step runs cost about 0.1 CPU minutes a corner, the gate bench takes about 1.7 a corner with its band-step plan; ci_core_minutes stays on pending |