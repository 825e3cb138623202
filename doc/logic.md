# Control logic

The control logic sequences the loop from power-up to lock, runs the band search, trims the charge pump and
watches the reference. It is synthesisable SystemVerilog in rtl/, one module a file, clocked by the 50 MHz
reference (clk_ref) except for two small parts that run on the divided clock (fb). After reset the logic starts
the loop by itself with the register defaults (N = 20, start band 8). You change N, the start band or the
forced codes through the register port.

## Modules

| module | clock | job |
|---|---|---|
| pewband_ctrl | clk_ref, fb | top: the modules below, the reset synchroniser, the output registers |
| sequencer | clk_ref | state machine from OFF to LOCKED, FAIL and HOLDOVER; drives PD, DIV_RSTB, CP_EN, VFORCE, VSEL, OUT_EN |
| band_search | clk_ref | band steps on comparator trips, the force after each step, the end of search and its failure |
| fb_count | fb, clk_ref | the only counter of FB: window opened and closed from clk_ref, count returned in Gray code |
| trim | clk_ref | two-point count at VTA and VTB, the pump code, the tap nearest lock, a last band step |
| lock_detect | clk_ref | lock, loss of lock and the end of search from 64-cycle FB counts and comparator trips |
| ref_watch | fb, clk_ref | loss of reference, counted on FB; holdover and its release |
| regs | clk_ref | the 16 registers, NDIV checking, writes that restart the loop |
| sync2 | any | two-flop synchroniser |

## Ports of pewband_ctrl

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference, also the PFD's REF |
| rst_n | in | 1 | asynchronous reset, low active (power-on reset) |
| fb | in | 1 | divided ring clock from divc |
| cmp_hi, cmp_lo | in | 1 | window comparators: VINT above VH (ring too fast), VINT below VL (ring too slow); asynchronous |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register write port, sampled on clk_ref |
| reg_rdata | out | 8 | register read data: the register at reg_addr, one clk_ref cycle later |
| band | out | 19 | ring band, thermometer: band[k] = 1 for k < b, b = 0..16; band[18:16] stay 0 |
| icp | out | 5 | pump code, 2.5 uA a step |
| cp_en | out | 1 | pump enable; low opens the loop |
| vforce | out | 1 | filter force: VINT pulled to the tap that vsel picks |
| vsel | out | 2 | 00 VM, 01 VTA, 10 VTB |
| nsel | out | 3 | divc ratio minus 6 (N = 2 x (6 + nsel)); changes only while div_rstb is low |
| div_rstb | out | 1 | divider reset, low active |
| out_en | out | 1 | pin gate enable (resynchronised inside outdrv) |
| out_rstb | out | 1 | outdrv's resynchroniser clear, low from rst_n until the second clk_ref edge after its release |
| pd | out | 1 | bias power-down, high in OFF |
| locked, search_fail, cal_fail, ref_lost | out | 1 | status, also in STATUS |

Every output except cp_en and ref_lost comes straight from a flip-flop, so that no output is unknown after reset
and none glitches into the analog blocks. The outputs are registered on clk_ref one cycle after the state that
sets them, so their order is the order of the states. reg_rdata is registered too, because reg_addr may be
unknown while the logic is in reset. cp_en is the sequencer's enable AND NOT the FB-domain loss flag, so that a
lost reference opens the loop without waiting for a clk_ref edge. ref_lost is that flag, the OR of two flip-flops
clocked on opposite FB edges (see Loss of reference). The two never change at the same instant, so neither gate
can glitch.

rst_n is asserted asynchronously and released through a two-flop synchroniser in each clock domain. The FB
domain is also held in reset while div_rstb is low, so that a stopped FB keeps no count or loss flag from
before the dividers were reset.

## Registers

The register map, with each register's reset value and access, is in the pewband datasheet, section Register
map.

## Sequence

| state | code | what happens | next |
|---|---|---|---|
| OFF | 0 | pd high, dividers in reset, pump off, pin closed | BIAS when ENABLE is set |
| BIAS | 1 | pd low; wait 100 cycles (2 us) for the bias to start | PRESET |
| PRESET | 2 | band from START_BAND (or FORCE_BAND), pump code from N, VINT forced to VM, nsel loaded; dividers released after 4 cycles | SEARCH after 8 cycles |
| SEARCH | 3 | loop closed at the search pump code; band_search steps the band | TRIM at the end of search (RELOCK with FORCE_ICP); FAIL |
| TRIM | 4 | loop open, VINT forced to VTA then VTB, FB counted at each | RELOCK; FAIL |
| RELOCK | 5 | VINT held at the tap nearest lock (VM after a band step) for 8 cycles, then the loop closed at the trimmed code | LOCKED on lock; SEARCH on a comparator trip |
| LOCKED | 6 | pin open | RELOCK on loss of lock; SEARCH on a comparator trip |
| FAIL | 7 | pin closed, pump off, SEARCH_FAIL or CAL_FAIL set | OFF when ENABLE is cleared; DRAIN on a restarting write |
| HOLDOVER | 8 | reference lost: pump off, band and code frozen, pin left as it was | RELOCK (TRIM if lost during TRIM) when the reference is good again |
| DRAIN | 9 | pin closed and pump off for four cycles, after a write or a comparator trip | PRESET, OFF or SEARCH |

The pump is off whenever VINT is forced (PRESET, the hold after a band step, TRIM and the first 8 cycles of
RELOCK), so that it cannot charge C2 against the force buffer. PRESET clears SEARCH_FAIL and CAL_FAIL and renews the budget of band steps. OUT_EN
opens only in LOCKED, more than 2 us after pd falls, so outdrv's duty corrector has settled before the first
pulse.

With FORCE_ICP set the trim is skipped and the pump runs at FORCE_ICP from SEARCH on. With FORCE_BAND set,
SEARCH keeps the forced band, ignores comparator trips and only waits for the loop to lock in that band. A
forced band that cannot hold the target therefore ends in FAIL with SEARCH_FAIL, and the trim never runs with
FB far from the reference.

A comparator trip in RELOCK or LOCKED first closes OUT_EN and goes to DRAIN. After the four cycles the band
steps in the first cycle of SEARCH, VINT is forced to VM and the pump code returns to the search code, so the
new band gets its own trim before the pin opens again. Trips are not read during the 8-cycle hold at the start
of RELOCK. RELOCK entered from LOCKED or from HOLDOVER has no hold and closes the loop at once.

In HOLDOVER the pump is off, band and pump code are frozen, and out_en, vforce and vsel keep their values.
locked is low, because the loop no longer follows a reference.

## Band search

PRESET sets the search pump code, round(SEARCH_K / N) clipped to 31 (23, 20, 17, 15 and 14 for N = 12 to 20).
Kvco grows as f squared, so Kvco/N grows as N and a code that falls as 1/N holds Icp.Kvco/N near its nominal
value for every N. SEARCH_K is 275, 1.25 times the nominal 220 (11 codes at N = 20), which keeps the loop gain in
search within twice the nominal at every corner and band (the loop bench prints the ratio) while making each band
step quicker.

A trip of CMP_HI (VINT above VH, ring too fast) moves the band up by one, a trip of CMP_LO moves it down. After
each step VINT is forced to VM and trips are ignored until both synchronised comparator outputs have read low
on two cycles running, and for at least 8 cycles in all. If that has not happened after 16 cycles, the search
fails. This hold is needed because a comparator releases some 30 ns after VINT has left its threshold and its
synchroniser adds two cycles, so a shorter force reads the old trip again and steps the band twice.

The search ends when the loop has locked in frequency in the present band: two 64-cycle FB counts running within
64 +- 1 (the rule of lock detection) with no trip since the force ended. A fixed quiet time is not enough,
because VINT can take 40 cycles or more to slew from VM to a threshold, and a band whose lock point lies just
beyond a threshold is left only as VINT settles. The counts take about 150 cycles after each force.

The search fails when a step would leave band 0 to 16 or exceed the budget of band steps, when both
comparators read high together, or when the loop has not locked 1024 cycles after a force. A failed search
leaves OUT_EN low and sets SEARCH_FAIL.

### Budget of band steps

Every band step from PRESET counts against one budget of 32 steps. The count takes in the search's steps, the
step that starts SEARCH after a trip in RELOCK or LOCKED, and the trim's step. A search step that would exceed
the budget ends the search in FAIL with SEARCH_FAIL set. A trim that would exceed it with its step goes to FAIL
with SEARCH_FAIL in the same way, not to RELOCK. Every band step happens with OUT_EN low, so the pin stays
closed.

A limit on each search is not enough, because a band map with a gap beside the target can cycle through
SEARCH, TRIM and RELOCK without end. The target lies near one end of a band, between the trim's step threshold
and a comparator trip, and the neighbour on that side cannot reach it (one band slower or faster than the
map's spacing). The search declares frequency lock just inside the trip, the trim steps the band into the
neighbour, the relock trips the other comparator and the search steps back. Each round costs one trim
step and one search step, and each search is short.

The budget is twice the 16 band boundaries. A legitimate start needs at most 17 steps (a search across the
whole map and one trim step), and the rest leaves room for trips in the first moments of lock. A gap then ends
in SEARCH_FAIL after at most 16 rounds. In the logic bench's band_gap cases every gap ended in SEARCH_FAIL at exactly
32 steps, 162 to 286 us after the reset was released, with OUT_EN low throughout (bench logic at commit
b683c33). The same cases on the logic of commit f296cae made 238 to 259 band steps in 2 ms and raised no flag.

The budget is renewed at PRESET and whenever LOCKED has held for 2^16 clk_ref cycles (1.31 ms). Drift of
temperature and supply can trip a comparator from lock now and then over the part's life, and each trip costs
one or two steps, so a budget that was never renewed would fail a working part after about 16 such trips. A
cycling loop does not hold LOCKED that long, and one caught at a gap never reaches LOCKED at all.

## Trim

The trim opens the loop (cp_en low), forces VINT to VTA (0.47 VDD), waits 16 cycles, and counts FB over
M = 256 clk_ref cycles. It then does the same at VTB (0.67 VDD). Because Kvco is negative the count at VTA is
the larger, and dcount = count(VTA) - count(VTB) measures Kvco/N directly:

    Kvco / N = dcount . fref / (M . dV),        dV = VTB - VTA

The pump code that gives the nominal loop gain at the lock frequency is

    ICP = round( K . (cmean / M)^2 / dcount ),   cmean = (count(VTA) + count(VTB)) / 2

The square corrects the secant between the taps to the slope at the lock frequency, since the local Kvco goes
as f squared. With the nominal loop gain of 9.71 codes (24.3 uA) at -400 MHz/V and N = 20, and dV = 0.2 x 1.8 V,
K = 9.71 x 20 MHz/V x M x dV / fref = 358. The nominal gain is 0.88 of the first cut's (K = 406), because on
the extracted ring the greatest bandwidth at ss reached 4.07 MHz with 406.

The logic evaluates it in integers as round(K (a + b)^2 / (2^18 dcount)), with a and b the two counts, by
shift-and-add multiplication and a six-bit restoring division, about 30 cycles after the second count. The
whole trim takes about 600 clk_ref cycles (12 us). DCOUNT holds dcount clipped to -512 to 511.

The trim fails, and never wraps, when dcount <= 0 (a flat ring or a slope of the wrong sign), when ICP would
exceed 31, or when it rounds to 0. A failed trim sets CAL_FAIL and leaves OUT_EN low.

Before closing the loop, the trim forces VINT to the tap whose count is nearest M: VTA, VM (count taken as the
mean of the two) or VTB, with VM taken on a tie. This starts the relock near its final frequency.

The two counts also show where the lock point lies. The search ends on frequency lock, which cannot tell a lock
point just inside a threshold from one just outside it, and a band whose lock point sits within tens of
millivolts of VL or VH trips on the relock's overshoot or after LOCKED. When the lock point lies more than an
eighth of the tap spacing beyond VTA (9 count(VTA) < 8 M + count(VTB)), the trim steps the band down, and when it
lies that far beyond VTB (9 count(VTB) > 8 M + count(VTA)), it steps the band up. A band that is kept has its
lock point at least 45 mV inside the window. The loop relocks in the new band from VM with the code just trimmed,
without a second trim. The code carries over because the band's units are equal: the period changes by the same
0.19 to 0.20 ns across the window in every band at tt (the banded ring's notes, section Topology), and the
formula scales that secant to the lock frequency, which the step does not change. One band step moves the lock
point by at most 0.54 of a span, about 0.8 of the tap spacing, so the new band's lock point lies between the
taps. A forced band is never stepped, and no step goes past band 0 or 16. The trim's step counts against the
budget of band steps, and a trim whose step would exceed it ends in FAIL with SEARCH_FAIL.

## FB counting

fb_count is the only counter clocked by FB. The clk_ref side raises a window request for exactly W cycles
(256 for the trim, 64 for lock detection) and flips a window tag before each window. The FB side synchronises
both, clears its counter when the window opens, counts FB rising edges while it is open, and returns the count
and the tag in Gray code. The clk_ref side waits 8 cycles after the window closes, synchronises the result and
accepts it only if the tag matches, so a stopped FB reads as a count of 0, never as the last window's count.
The synchroniser delays at both ends of the window are equal within one FB cycle, so the count is exact to +-1.
The tag flips one cycle before the window opens, so the FB side always sees the new tag first. Counts are
11 bits and stop at 2047.

clk_ref never samples FB itself: in lock FB's edges sit on clk_ref's, and a sampled FB would count at random.

## Lock detection

Lock is declared when two 64-cycle counts running are within 64 +- 1 and no comparator has tripped. Loss of
lock is declared when a count is off by more than 2 or a comparator trips. A count off by exactly 2 keeps a
declared lock but does not count towards a new one. The windows run back to back, one result every 74 cycles
or so, from the end of the RELOCK hold. With FORCE_BAND set the comparators play no part.

## Loss of reference

ref_watch runs on FB, because clk_ref stops when the reference is lost. A 2-bit Gray counter on clk_ref
counts reference edges. Two detectors watch it. The early detector samples the count on FB's falling edge and
compares the sample with the one before on the next rising edge. The late detector samples on the rising edge
and compares on the next falling edge. divc holds FB high for three CK2 cycles, which is six ring periods or
6/N of FB's period (50% at N = 12, 30% at N = 20). In lock FB rises on the reference edge and falls 6/N of a
period later, away from the reference edges. Because only one bit of the count changes at each edge, a sample
taken during a transition reads the old or the new count, with the error returned in the next window.

A compare that sees no change (no reference edge in that FB period) adds one to the detector's gap count, one
that sees a change clears it. A window with one, two or three edges reads as a change, so the gap count never
passes 1 while FB lies between a third and twice the reference frequency, at any phase. When either
detector's count reaches 2, REF_LOST sets and cp_en drops at once. REF_LOST is the OR of the two detectors'
flip-flops.

A single toggle flip-flop in place of the counter is not enough. Out of lock, FB's falling edges sweep across
the reference edges, a window with two edges then reads like one with none, and two such windows in a row
raise the flag with the reference present. With FB slower than the reference by 1.5 or more the same happens
in steady state, and the flag never clears.

From the last reference edge the flag rises within three FB periods at any phase and any FB duty. The
detector whose edge comes first after the last reference edge sees that edge in its next sample and a gap in
each of its two samples after that. It compares the third sample on the other FB edge, no later than three FB
periods after the reference edge. In lock this is at most 3 reference periods, and 3.4 with FB slowed by 20%.
In TRIM the loop is open and FB runs at the tap's frequency, up to about 20% below the reference at VTB, which
gives 3.6 periods. All lie inside the specification's four periods. DN stays on from the first missing edge
until the flag, which raises VCTRL by Icp.R and slows FB. The logic bench measures the delay from the last
reference edge with FB from its loop model, high for six ring periods. Its worst delay is 3.36 periods, in
ref_loss_trim with REF stopped high 333 cycles into the trim while VINT was forced to VTB, and the worst from
LOCKED is 3.16 periods (bench logic at commit b683c33).

The late detector's compare must settle within FB's high time, which is 2.7 ns at the ring's fastest (about
2.2 GHz at N = 12) and 6 ns in lock at N = 20. At the flow's slow corner the sample reaches last_rise in about
1.5 ns, but the compare and gap logic need about 2.2 ns. A compare that comes before the new sample reads no
change, so with FB high for less than 2.2 ns every window reads as a gap. With FB high for one CK2 cycle
(2 ns at N = 20 in lock, less at VTA in the trim) the flag set with the reference present and never cleared,
and the loop stayed in HOLDOVER with the pump off. This is why divc holds FB high for three CK2 cycles. The
logic bench's cases ref_slow_compare_n20 and _n18 model that path, and they miss with +fb_high=2.

ref_watch is armed from TRIM on (TRIM, RELOCK, LOCKED and HOLDOVER). Before that FB may run at up to four
times the reference, and a lost reference only stalls the clk_ref logic with OUT_EN low. Leaving these states
disarms it and clears the flag.

The ref_lost output is the FB-domain flag itself, so it is valid while clk_ref is stopped. STATUS.REF_LOST is
its copy synchronised to clk_ref.

The flag clears once each detector has seen 8 FB periods in a row with a reference edge in every one. The
sequencer then relocks from HOLDOVER (or restarts the trim, whose counts the loss spoiled).

## Logic bench

The logic bench runs pewband_ctrl in Icarus inside a real-valued model of the analog loop, so that the search,
the trim, lock detection and the reference watch all close their loops through a ring, a pump and a filter that
behave as the cells measured at each corner. A second, small testbench checks the reset. Both run in the
command bench `logic` (benches/logic.tcl), which has no corners because an RTL simulation has none:

    make bench-logic

The bench compiles rtl/ and benches/logic/ with Icarus (iverilog -g2012), runs them and prints three figures.

| figure | meaning | row and limit |
|---|---|---|
| failures | failed checks of the self-checking bench and of the table reader | logic_bench, at most 0 |
| unknown_outputs | outputs of pewband_ctrl that were X or Z at any sample of the reset test | logic_reset, at most 0 |
| ref_loss_periods | worst time from the last rising REF edge to ref_lost, in reference periods, over every loss the bench makes | ref_loss, at most 4 |

It stops with an error and prints no figure when a compile or a run fails, a model table is missing or refused,
or a case that started did not end.

### Loop model

benches/logic/loop_model.sv reads its parameters at run time from tests/cases/model_tt.txt, model_ss.txt and
model_ff.txt, which tests/cases/gen_model.tcl writes from the block simulations at each corner (the format is
described under Parameters in the behavioural model's documentation). The reader refuses a missing or repeated
record, a wrong count of values, anything that is not a plain number (nan, inf, a cut exponent), a table of
another corner, values out of physical order, and a ring fit that misses its own measured points by more than
5%. The bench checks this on five broken copies of the tt table before it runs.

| part | model |
|---|---|
| ring and dividers | The divided phase integrates f/N, with the period from the band's ring_fit record, linear beyond its range. FB rises at each half cycle and falls six ring periods later, because divc holds it high for three CK2 cycles. While div_rstb is low FB is held low and the phase restarts at 0. N = 2 x (6 + nsel), and the band is the count of set bits of band[15:0]. |
| PFD | UP rises on REF and DN on FB. Both fall the measured reset pulse after the later one. |
| pump | UP sinks and DN sources the measured current, linear in code between measured codes and in VCTRL between measured points. It is off while cp_en is low or pd is high. |
| filter | C2 on VCTRL, R to VINT and C1 on VINT, stepped by its exact discrete-time solution. VCTRL and VINT stay between 0 and VDD. |
| force buffer | A conductance (C1 + C2)/TAU from VINT to the tap that vsel picks, while vforce is high and pd is low. |
| comparators | On VINT, with the measured trip and release levels, each edge delayed by its measured delay. |
| bias | pd high turns the taps, the force buffer and the comparators off (outputs 0). |

REF is the bench's own 50 MHz clock, which a case can stop high or low, restart at any phase, or disturb with
missing edges and extra 1 ns pulses. FB comes from the model, so after REF stops, DN lifts VCTRL and FB slows.
The model starts from VCTRL = VINT = 0 at power-on.

The model steps every 2 ns. The pump's charge is integrated from the exact UP and DN edge times, and FB's edges
are placed inside a step from the phase, so the step only sets how often the comparators see VINT and how
finely the ring follows VCTRL. Against a 0.5 ns step, all 45 cold starts gave the same band, code and band
steps, with lock times within 0.2 us, and the loss cases gave delays within 0.02 periods. The 0.5 ns step
takes about three times the CPU time.

### Cases

| case | set-up | expected |
|---|---|---|
| cold_CORNER_nN_bB (45) | power-on release at every N from start band 0, 8 and 16, on each corner's table | LOCKED within 80 us in a band that holds N x 50 MHz between VL and VH, with Icp.abs(Kvco)/N at the lock point within 0.55 to 1.7 of 27.5 uA x 400 MHz/V / 20, and lock held for 2 us |
| out_of_band_fast_n12, out_of_band_slow_n20 | ring 1.6 times and 0.6 times as fast, so that no band holds the target | SEARCH_FAIL, state FAIL, OUT_EN and CP_EN low, OUT_EN never high |
| band_gap_n20_b0_up, _n20_b1_down, _n14_b8_up, _n14_b9_down, _n12_b15_up, _n12_b16_down | ring scaled so that the target lies in band b, midway between the trim's step threshold and the trip of CMP_HI (up) or CMP_LO (down), and the band the trim steps into (b + 1 or b - 1) slowed or sped up so that it misses the target by 5% even at the other trip; the search starts from band 0 (up) or 16 (down) | SEARCH_FAIL within 32 band steps, search and trim together, state FAIL, OUT_EN and CP_EN low, OUT_EN never high |
| cal_flat, cal_dcount_0, cal_dcount_3, cal_dcount_6, cal_dcount_10 | band forced to the one nearest 1 GHz, ring set on target, slope flat or scaled to that count difference | CAL_FAIL, DCOUNT within 2 of what the ring gives, OUT_EN never high |
| cal_inverted_slope | the same with a ring that speeds up with VCTRL, kept stable by a pump of the opposite polarity | CAL_FAIL with a negative DCOUNT |
| ref_loss_search | REF stopped for 3 us, 60 cycles into a search from band 16 | nothing moves and ref_lost stays low, then lock after REF returns |
| ref_loss_trim | REF stopped at 8 points of the trim (10 to 515 cycles in), high and low in turn, for 0.5 us | ref_lost within 4 periods, CP_EN low with it, band and ICP frozen, the flag cleared after 8 to 16 REF edges and the trim restarted, then lock |
| ref_loss_locked_tt_n20, _ss_n20, _ff_n12 | REF stopped 4, 2 and 2 times from LOCKED, for 1 us each | the same, then relock each time |
| ref_slow_compare_n20, _n18 | the late detector's compare fed the sample 2.2 ns after FB rises (a transport delay in the testbench) while last_rise takes it at once, and REF stopped low and high from LOCKED for 1 us | lock, no flag with REF present and LOCKED held for 1000 periods, then the flag within 4 periods and relock each time |
| ref_missing_single | 4 single missing REF edges while locked | no flag, band unchanged, locked |
| ref_missing_burst | 3 missing REF edges in a row | one flag, cleared, relock in the same band |
| ref_glitch_burst | 3 bursts of 3 extra 1 ns pulses | no flag, band unchanged, locked |
| ndiv_change_locked | NDIV 10 to 6 while locked | OUT_EN falls at least 4 cycles before nsel changes, then lock at N = 12 with band and gain checked |
| ndiv_invalid | NDIV 5, 11, 15 and 0 written while locked at N = 12 | NDIV still reads 6, NDIV_REFUSED set and lock kept, and an accepted write clears the flag |
| force_band_locked | locked at N = 12, then FORCE_BAND = 0 with CTRL.FORCE_BAND set, then the locked band forced | OUT_EN falls at least 4 cycles before the band changes and the pin stays closed for 20 us in band 0, then lock in the band forced last |
| trip_after_lock | ring speeds up by 35% over 20 us after lock | OUT_EN closes before the band steps up by one, then a trim and relock |
| band_budget_renewed | lock at N = 20 from band 16, held for 2^16 + 100 cycles on a 10 ns model step, then the ring sped up as in trip_after_lock | the budget's count equal to the band steps seen before the hold, 0 after it, and equal to the steps of the trip and trim after relock |
| late_release_slowest, _double, _fourfold | both comparators release after the slowest delay measured at any corner, twice and four times that, in a search from band 16 | every band step follows a fresh trip in its direction, then lock |
| fb_after_ref_15ps, fb_before_ref_15ps | FB = REF delayed or advanced by 15 ps, band and code forced | locked rises |

The design review's cases map onto these: R1 on fb_after_ref_15ps and fb_before_ref_15ps, R2 on
cold_ff_n12_b0, R5 on the cal cases, R6 on ndiv_change_locked, ndiv_invalid and trip_after_lock, S1 on the
late_release cases, S2 on the ref_loss cases, S3 on force_band_locked, U1 on the ref_slow_compare cases and U2 on the band_gap cases.

Every case is also held to these rules from reset to its end:
- the band changes only while OUT_EN is low, at least one reference period after it fell, never while ref_lost
  is high, and stays a thermometer code of bands 0 to 16;
- while the dividers run, the band moves by one step, up only after a CMP_HI trip and down only after a CMP_LO
  trip since the last step, so one trip gives one step;
- nsel changes only while div_rstb is low;
- OUT_EN is high only in LOCKED, or in HOLDOVER entered from LOCKED, and never while SEARCH_FAIL or CAL_FAIL is
  set;
- CP_EN is low in FAIL and falls no later than ref_lost rises, and ICP stays frozen while ref_lost is high;
- ref_lost never rises while REF runs unbroken, and vsel is never 11 while forcing.

The state comes from the STATE register, where reg_addr is parked between the bench's own accesses, so it
arrives one cycle late exactly as OUT_EN does. A case that fails stays in the list and prints MISS with each
failed check.

### Reset test

benches/logic/reset_tb.sv holds rst_n low for 200 ns with every input unknown, clocks included, then 400 ns with
the clocks running and the data unknown, then 400 ns with every input known. It then releases the reset and runs
40 us with FB at about 58 MHz and the comparators toggling, and finally asserts the reset again with the inputs
unknown. Every nanosecond each output of pewband_ctrl is checked for X or Z, reg_rdata included while reg_addr
walks through every address. unknown_outputs counts the ports that were ever unknown.

### Running one case

You can run a group or a single cold start without signoff:

    iverilog -g2012 -o build/logic.vvp -c rtl/files.f benches/logic/loop_model.sv benches/logic/logic_tb.sv
    vvp -n build/logic.vvp +tables=tests/cases +case=one +corner=ss +n=12 +start=0

+case takes one, cold, fail, loss, writes or review; +corner limits the cold group to one table,
+step_ns changes the model's step, and +fb_high sets FB's high time in ring periods (6 by default).

### Planted fault

tests/faults/logic_gap_limit.patch raises ref_watch's gap limit from 2 to 3, so the flag waits for one more FB
edge without a reference edge. signoff applies it to a copy of the project and expects the row ref_loss to fail.
