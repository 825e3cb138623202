Design review
=============

The plan was reviewed before any circuit existed (findings R1 to R10), read again against the requirements
(cases S1 to S3), and the first transistor cut was reviewed once it locked at every corner (findings T1 to
T8). Each finding is listed below with its failing case, its severity, the fix, the test or run that covers
it and its status. Severity is high where the case stops the loop from locking or breaks a limit, medium
where it costs margin or lock time, and low where it concerns the files rather than the circuit.

Status words: *shown* means the named run was made and its figure is in the README's results table or in
the named note; *open* means the part that shows it is not built yet, and the item stands on
signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - tt, N = 20, locked: REF-clocked logic sampling FB, whose edges sit on REF's, counts at random, so
       lock is never declared and the trim's counts alias
     - high
     - fb_count is the only counter of FB, clocked by FB, its window opened and closed through a two-flop
       synchroniser and its count returned in Gray code with a window tag
     - logic bench, cases with FB = REF +- 15 ps in lock (locked rises) and the cold starts (trim ends
       with a gain ratio of 0.92 to 1.21)
     - shown
   * - R2
     - tt, N = 12, start band 0: FB at about 117 MHz fires a three-edge loss detector during an ordinary
       search, and the search never ends
     - high
     - ref_watch armed from TRIM on, and built on a 2-bit Gray count of reference edges sampled on both FB
       edges, which reads right for FB between a third and twice the reference
     - logic bench: cold start at N = 12 from band 0 on the fastest corner's table (no ref_lost), and
       reference loss in SEARCH, TRIM and LOCKED (ref_loss_periods)
     - shown with FB high for six ring periods (divc's three CK2 cycles) in the logic bench's loop model:
       ref_loss_periods 3.363 (bench logic at commit b683c33), and the slow corner's compare in cases
       ref_slow_compare_n20 and ref_slow_compare_n18 (finding U1)
   * - R3
     - ss, N = 20: 1 GHz sat 5% inside the last band; ff: 600 MHz above the range
     - high
     - range at the thresholds at most 560 MHz and at least 1.07 GHz at every corner, end-band guards,
       dividers at 1.2 times the ring's fastest
     - ring bench (rows range_low, range_high, end_guard_low, end_guard_high); dividers bench (row
       divider_margin); loop bench at ss from the far start band (row lock_time)
     - shown on the extracted ring: 324.7 to 533.9 MHz at the slow end and 1314 to 2089 MHz at the fast end
       over the corners, end guards at least 102%, divider margin at least 2.74, lock at ss within 34.5 us
       (.ci/run of 5c698bb)
   * - R4
     - ff: 20 pF gave 1.8 dB of peaking nominal and 2.6 dB at 0.55 times the gain
     - medium
     - C1 = 50 pF, C2 = 1.6 pF, R = 20 kOhm; the pump code from N before search
     - loop bench: peaking_db, bw_min_mhz and bw_max_mhz over every N and usable band, after trim
     - shown: peaking at most 1.05 dB (ff), bandwidth 1.84 to 3.79 MHz over the corners (model)
   * - R5
     - the trim's count difference negative with Kvco < 0, K overflowing 8 bits, a silent wrap of the
       pump code, the secant taken for the slope
     - high
     - dcount = count(VTA) - count(VTB), K of 12 bits, the code corrected by (cmean / M) squared, failure
       and never a wrap
     - logic bench: dcount 0, 3, 6 and 10, a flat ring and an inverted slope end in CAL_FAIL; the loop
       bench compares the trimmed codes with the fitted loop
     - shown
   * - R6
     - N written while locked keeps the old trim; NSEL crosses into the divider untimed
     - medium
     - an NDIV write closes OUT_EN and returns to PRESET; nsel changes only while div_rstb is low; codes
       outside 6 to 10 refused
     - dividers bench (ratio_errors, switch_errors); logic bench: N changed while locked, invalid NDIV
     - shown
   * - R7
     - a ring node's duty moves by 4 to 7% across the window, before the driver
     - high
     - outdrv's continuous duty corrector holds the pin's duty
     - outdrv bench at tt, ss and ff; clkout bench on the extracted ring, VL to VH in every band that holds
       1 GHz at every corner (row duty_corners), and at 1 GHz in 30 mismatch samples (row duty); every point
       held until the corrector has settled (rows duty_settled_corners and duty_settled)
     - shown
   * - R8
     - lock time about 37.6 us, and about 50 us after the fixes of R3 and R4
     - medium
     - search at a pump code from N, one band step a trip with a bounded force, trim release at the tap
       nearest lock, the trim's band step
     - loop bench: lock_us over every N and start band at every corner, the worst named
     - shown: at most 34.8 us (ss, N = 20 from band 16), every start locked (model)
   * - R9
     - a ring at -92 dBc/Hz at 1 MHz leaves 0.7 ps of margin to the stretch row
     - medium
     - ring budget of -94.5 dBc/Hz at 1 MHz, L = 0.3 um in the ring
     - noise bench, jitter by source
     - shown (estimate): the free-running ring at -101.5 dBc/Hz at 1 MHz and 2.54 ps from 10 kHz to 25 MHz
       at tt, 3.22 ps at ss and 2.33 ps at ff (bench noise of commit e4ab6fc, `signoff sim` at each corner;
       doc/blocks/noise.md)
   * - R10
     - ff, -40 C: near VL the tuning NMOS has little overdrive, so the local slope is a third of the secant
     - medium
     - VL and VH from the measured curves, the local Kvco at least 50% of its peak in the window
     - ring bench, kvco_local_min_pct (row kvco_window)
     - shown on the schematic

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - a 4-cycle force to VM ends before a comparator's release passes its synchroniser (delay 28 ns at
       tt, 33 ns at ss), so one trip steps the band twice
     - high
     - the force holds until both synchronised outputs read low on two cycles running and at least 8
       cycles have passed, 16 at most; the model's comparators carry the measured delays
     - logic bench, case with the slowest measured release and beyond (one step a trip); loop bench
       lock_us with the measured delays
     - shown
   * - S2
     - the loss flag timed from the first missing edge allows five periods from the last one, and DN
       slows FB by up to 20%
     - high
     - the flag within three FB periods of the last reference edge at any phase
     - logic bench, ref_loss_periods from the last edge with FB from its loop model
     - shown
   * - S3
     - a force-band write while locked at 600 MHz switches the ring to band 0 with the pin open: 23% pulses
     - high
     - a force-band write closes OUT_EN, waits four cycles, then returns to PRESET
     - logic bench, force-band write while locked (band never changes while OUT_EN is high)
     - shown

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - T1
     - the wire-load estimates cost only 0.88 of bare speed; after an ordinary extraction band 0 at VL at
       ss falls to 0.96 to 1.09 GHz, so range_high and the end guard fail
     - high
     - inverters at L 0.2 and half width, a lighter tuning NMOS and C_C and smaller units, then the ring
       drawn (layout/ring.tcl), its inverters narrowed by 5% after extraction, and the trim constant K set
       from the extracted ring's gain
     - ring bench: band 0 at VL at ss 1446 MHz with the first cut's estimates (commit 0c55bbe); on the
       extracted ring 1315 MHz at ss and fmin 534 MHz at ff (commit c66ddbb); ring_range_high in
       signoff/ring.toml
     - shown
   * - T2
     - outdrv's resynchroniser had no reset, and loop_tr forced its state with .ic; from the operating point
       the pin passed 360 ps at ss and 580 ps at ff
     - high
     - RSTB, an asynchronous clear of the resynchroniser, driven by the logic's reset; no .ic inside a cell
       in any bench
     - outdrv bench (pulses_in_reset 0 at tt, ss and ff); loop_tr run B from its operating point with the
       logic's out_rstb (closed_pin_edges 0 at every corner); gate bench with 1 ns and 100 ns supply ramps
       through RSTB (row pulse_gate), and `make gate-ramps` for 1 us and 10 us (doc/blocks/gate.md); no bench
       sets an .ic inside a cell
     - shown; the 100 us ramp open (pending): runs at tt, ss and ff stopped unfinished after 3.7 CPU hours each
   * - T3
     - a search code of twice round(220 / N) gave three times the nominal loop gain at ss, 41 degrees and
       3.1 dB
     - high
     - search at round(275 / N), 1.25 times the nominal code
     - loop bench: search_gain_max and the overshoot in search against the band overlap, every corner
     - shown: search gain at most 1.74 times the nominal (ss), overshoot at most 0.24% of a span against 48%
       of overlap
   * - T4
     - bias at ss, -40 C, 100 us ramp: the start-up carries nA and IREF settles 9 us after the ramp; no
       bench ran the crossings
     - high
     - a start-up that drives microamps while the core is off; the crossing runs as a make target
     - bench bias (startup_fast_us, startup_slow_us, startup_pd_us, startup_drive_ua, operating_points);
       make crossings
     - shown for the bias: 27 to 59 uA of drive with the core off, every start within 0.7 us of a 1 ns or
       100 us ramp or of PD's fall at tt, ss, ff and the four crossings, and hysteresis 48 to 73 mV at the
       crossings (Crossing runs); open: the ring, cp and lpf misses at the crossings (pending)
   * - T5
     - loop_tr took 24 to 28 minutes a corner on one host and passed its 60-minute limit on another
     - high
     - the specification's two runs in CI (settling run with the fitted oscillator and dividers, ten
       reference cycles on transistors alone); the whole transistor settling run as a make target
     - CPU minutes of each bench in the README; loop_tr 6.7 to 8.9 CPU minutes a corner in the .ci/run of
       cf8e2ec on an idle machine, with a 60-minute time-out; the whole transistor run is `make loop-full`,
       on the extracted ring
     - shown for loop_tr; open: the whole .ci/run at about 147 core-minutes against 120 (pending
       ci_core_minutes)
   * - T6
     - the measurement library took non-finite values, a last row cut mid-number, logs with ngspice's
       interruption messages, and a phase error paired with a reference edge any distance away
     - medium
     - each refused, with a test for each
     - tests/run.tcl (105 tests); each refusal of the library's first 98 tests was removed in a scratch
       copy of the library, and its tests then failed; the time mean's seven tests were not tried that way
     - shown
   * - T7
     - the review table was docs/review.md, where the specification names doc/design_review.rst
     - low
     - doc/ is the documents' folder and this table is doc/design_review.rst
     - this file
     - shown
   * - T8
     - files opened with summaries of steps and ports, schematic notes defended routine sizes, documents
       never addressed the reader, names were abbreviated, long runs were silent
     - low
     - the specification's Style paragraph applied to every file a change touches
     - reading
     - applied to the files changed since

Review of the signed-off loop
-----------------------------

Held once the loop was signed off at tt, ss and ff with the drawn ring, by a clean-clone CI run, a reading of
every cell, the logic, the benches and the noise budget, logic bench cases of its own, and short runs of the
extracted ring and one device at the crossings. ss_cold (ss, 1.71 V, -40 C, R and C high) became a fourth
corner of both locked limits with U3.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - U1
     - slow logic, N = 18 to 20, in TRIM at VTA and in lock: ref_watch's late detector compares on FB's fall,
       and divc held FB high for one CK2 cycle (0.9 ns at the ring's fastest, 1.7 to 2.0 ns here), while the
       compare and gap logic need about 2.2 ns at the flow's slow corner, so every window read as a gap and
       the loop stayed in HOLDOVER with the pump off (logic_setup_slow -1.267 ns)
     - high
     - divc holds FB high for three CK2 cycles (FF loads nand(J3, J0B) through an inverter, the decode of S6
       to S8); the flow declares fb at its fastest period and shortest high time from the dividers bench at
       ff (5.435 and 2.736 ns); the logic bench's loop model holds FB high for six ring periods
     - bench flow (row logic_setup_slow: 0.1705 ns, `signoff sim` of commit 26e99d0); bench dividers (fb_period_min_ns,
       fb_high_min_ns, row divider_fb_high); logic bench cases ref_slow_compare_n20 and ref_slow_compare_n18,
       which model the 2.2 ns compare: both pass at commit b683c33 and both miss with FB high for one CK2
       cycle (doc/failures.md, Logic bench and rtl); ref_loss_periods 3.363 with the divider's real FB
     - shown
   * - U2
     - a band map with a gap beside the target: SEARCH, TRIM and RELOCK cycled through 245 to 253 band steps
       in 2 ms with no flag, because the 40-step limit restarted at every SEARCH and TRIM's step was not
       counted
     - high
     - one budget of 32 band steps from PRESET, SEARCH's and TRIM's counted, ending in SEARCH_FAIL with
       OUT_EN low; renewed at PRESET and after 2^16 reference cycles of LOCKED (doc/logic.md, Budget of band
       steps)
     - logic bench cases band_gap_n20_b0_up, band_gap_n20_b1_down, band_gap_n14_b8_up, band_gap_n14_b9_down,
       band_gap_n12_b15_up and band_gap_n12_b16_down (SEARCH_FAIL at 32 steps, 162 to 286 us, OUT_EN never
       high) and band_budget_renewed, at commit b683c33; on the logic of commit f296cae the same gaps made 238
       to 259 steps in 2 ms
     - shown
   * - U3
     - ss at -40 C: the tuning NMOS had about 66 mV of overdrive at VL, the local Kvco at VL fell to 35 to 39%
       of its band's peak, and the ring, loop, loop_tr, gate and pump benches stopped there
     - high
     - ss_cold is a fourth corner of both locked limits. The bias ladder moved up by 0.03 VDD (VL 0.45, VTA
       0.50, VM 0.60, VTB 0.70, VH 0.75 VDD), so the tuning NMOS has about 120 mV of overdrive at VL there and
       the relock from VTA keeps 0.05 VDD above CMP_LO's trip. The ring bench reruns a band
       that has not settled with longer leads and more periods, the gate bench plans its band steps on both
       bands' periods, the pump and loop_tr decks hold the pfd cleared at the operating point, loop_tr's
       ring probe ramps its supply, lpf's tap gates take low-threshold PMOS halves, and run A is integrated
       at trtol 3 (doc/failures.md)
     - every row at ss_cold in signoff run. `signoff sim` of bench ring at commit bdc10fe: kvco_window
       62.8, 68.6, 73.0 and 70.5% and least overlap 44.7, 46.8, 48.3 and 48.6% at ss_cold, tt, ss and ff;
       bench loop at the same commit: worst lock 39.75 us at ss_cold (N = 20 from band 16), 31.9 to 34.4 us
       elsewhere. The whole signoff run is in the README's CI section
     - shown
   * - U4
     - model_agreement compares the model with run A, whose ring and dividers are the fitted module, so it
       says nothing of the ring's tuning dynamics or of divc's real FB in a settling loop; the model's ring
       runs on its tangent beyond the fitted span
     - medium
     - a transistor step run of all nine cells from run B's state, compared with the model; the model's ring
       fitted to the rails or a run refused when it leaves the span
     - make loop-step at every corner, with recorded results
     - open (pending loop_step_run)
   * - U5
     - the pending row ci_core_minutes (219) was measured on a machine shared with three long runs
     - medium
     - the CPU time of .ci/run measured on an idle machine
     - README, CPU time: the .ci/run of commit cf8e2ec from a fresh clone on eight idle cores took 35 min 37 s
       and 8,793 CPU seconds (147 core-minutes), with ss_cold as a fourth corner; that of commit 85e39a4,
       on the same idle machine, 30 min 8 s and 7,062 CPU seconds (118), the eight bench runs compared 14 to 28% faster
     - shown; the idle run of commit 59db6ad, with every bench whole at ss_cold, took 28 min 22 s and 7,245 CPU
       seconds (121 core-minutes), so ci_core_minutes stays on pending
   * - U6
     - the spur and jitter rows count VCTRL alone, while the ring runs from the shared 1.8 V, whose pushing is
       2.5 to 3.8 times its Kvco
     - medium
     - the ring's supply pushing measured per corner, and the datasheet giving the supply ripple and noise
       that the spur and jitter rows allow
     - ring bench figure push_mhz_v (1525, 1433, 1508 and 1887 MHz/V at tt, ss, ff and ss_cold, `signoff sim`
       of bench ring at commit 9371678); the datasheet's allowance not yet written
     - open (pending supply_allowance)
   * - U7
     - stale figures: the README's block rows from the first cut's ring, the pin edges from the first duty
       corrector, the ss and ff jitter from an older commit; the pump bench resolves a 10 uV tone at default
       tolerances
     - low
     - rerun on the present tree, and one pump run at tighter tolerances recorded
     - README and block notes naming the runs
     - open (pending fresh_figures)
   * - U8
     - the datasheet promised no short pulse under rst_n, and read settled-loop figures as holding from LOCKED
     - low
     - rst_n's cut and the filter's settling after LOCKED stated where read
     - datasheet: Using the block, Output clock, Reference spur
     - applied
