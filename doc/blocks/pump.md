# pump: the reference spur at 1 GHz

The pump bench holds the pfd, cp, lpf, wcmp and bias cells in lock at 1 GHz (N = 20) and reads the reference
spur from the ripple on VCTRL, through the gain of the extracted ring measured in the same run. Row ref_spur
reads its `spur_dbc`. You run it with `make bench-pump CORNER=tt` (or ss, ff), and its measurement tests with
`tclsh tests/pump.tcl`.

## The ring's point

Every figure of the ring comes from short runs of the extracted ring, loaded as the model fit loads it (div2,
outdrv with OUT_EN low, 7 fF for divc's input and 58 fF on the pin), at 50 time steps a cycle:

1. The period at VM in bands 0 and 8 gives the band that holds 1 GHz nearest VM, by interpolation.
2. That band runs at VTA and VTB. A neighbouring band whose 1 GHz voltage would lie nearer VM is taken instead.
3. Three plateaus 25 mV apart about the 1 GHz voltage give the period as a quadratic in VCTRL. Its root is the
   1 GHz voltage and its slope there is Kvco, as in the ring probe of the transistor loop bench.
4. The 50 mV step between two of those plateaus gives the capacitance that the running ring puts on VCTRL.
   The charge is taken from a CKA rise before the step to a rise after it, so the ring's own kicks cancel.

The pump code is the trim's: ICP = round(K (cmean / 256)^2 / dcount) with K = 358, the counts of FB over 256
reference cycles at VTA and VTB taken at their exact values (see the control logic's description, section
Trim). The force's small offset from each tap is left out, as in the transistor loop bench. The codes that whole
counts could give are printed beside it.

## Holding the lock

REF and FB are 50 MHz pulses with 100 ps edges, each through a clkbuf_4. The codes, CP_EN, VFORCE and VSEL
come through 1 kOhm, as from the logic. VCTRL carries the ring's measured load and VINT the comparators.

In lock the filter takes no net charge in a cycle, and FB sits at the loop's static phase offset from REF. The
bench finds that offset with VCTRL held at the 1 GHz voltage by a source. It runs two FB delays (0 and 40 ps)
for three cycles each and reads the net charge of the second and third cycles, which must agree within 5%.
The delay of zero charge lies on the line through the two.

Both decks hold the pfd's flip-flops cleared (QU and QD at 0 V, by .ic) through the operating point. With REF
and FB low each flip-flop keeps either state, and a node set on the outputs alone let the operating point fail
at ss_cold. The bench stops if the pfd cell has no nets of those names.

The filter then runs free for eight cycles, from VCTRL and VINT at the 1 GHz voltage, with FB at that delay.
A 0 V source in series with the pump's output reads its charge. The run counts as settled when both of these
hold, and the bench stops with an error otherwise:

| check | limit |
|---|---|
| change of the ripple at 50 MHz between the last two cycles (`settle_pct`) | 2% |
| the pump's net charge in the last cycle over the charge a second of FB delay adds (`lock_residual_ps`) | 5 ps |

## Taking the spur

The component of VCTRL at f_ref (amplitude A, over the last cycle, with the drift between the last two cycles
taken off) modulates the ring's frequency by Kvco A. That is narrowband FM with index beta = |Kvco| A / f_ref,
and each first sideband is J1(beta), about beta / 2:

    spur_dbc = 20 log10( |Kvco| A / (2 f_ref) )

The second and third harmonics of the ripple are printed as their own sidebands at 100 and 150 MHz
(`spur_2_dbc`, `spur_3_dbc`). They lie 9 to 15 dB below the reference spur, and what they add to the first
sideband is of second order in beta, under 1e-8 here, so the reference spur is the first harmonic's alone.

The Fourier integral is exact for a waveform linear between samples. The pump decks are integrated by gear
with trtol = 1 and at most 100 ps a step, 200 a reference period. At tt the free run with 10 ps steps
throughout gave 10.3 uV at 50 MHz and 0.956 mV peak to peak, against 12.7 uV and 0.960 mV in the bench, so the
bench reads the spur 1.9 dB high.

## Results

Bench pump through `signoff sim signoff/pewband.toml pump --corner C` at commit 2b39a8a, one corner at a time.
The ring is the extracted layout, the other cells are schematics.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| reference spur, `spur_dbc` (dBc; the specification's limit is -35) | -86.3 | -85.4 | -90.3 | -84.3 |
| second and third harmonic sidebands (dBc) | -95.3, -99.5 | -94.6, -99.0 | -98.5, -102.4 | -92.8, -97.0 |
| ripple at 50 MHz, `ripple_mv` (mV) | 0.0127 | 0.0105 | 0.0113 | 0.0120 |
| ripple peak to peak, `ripple_pp_mv` (mV) | 0.960 | 0.698 | 1.20 | 0.707 |
| band; 1 GHz voltage, `vctrl_v` (V) | 3; 1.085 | 1; 1.042 | 6; 1.126 | 1; 0.937 |
| Kvco at 1 GHz, `kvco_mhz_per_v` (MHz/V) | -379.5 | -511.5 | -271.6 | -507.3 |
| pump code, `icp` | 10 | 8 | 14 | 8 |
| static phase offset, `fb_delay_ps` (ps, FB after REF) | -35.8 | -37.4 | -26.7 | -35.7 |
| ring's load on VCTRL, `ring_load_pf` (pF) | 0.159 | 0.157 | 0.141 | 0.162 |
| settling, `settle_pct` (%); `lock_residual_ps` (ps) | 0.49; -2.2 | 1.13; -2.8 | 0.01; -1.3 | 0.81; -3.3 |
| CPU time, `cpu_min` (minutes) | 0.35 | 0.32 | 0.36 | 0.42 |

The ripple is a spike of about 1 mV at the pulses, because the pump's charge injection and the offset that
balances it fall within the same nanosecond. Little of it lies at 50 MHz, and the row is met with about 50 dB
to spare at every corner.

Note that the ripple at 50 MHz also carries the lock's residual charge, so the figure follows the search's
delay. At ff the search at commit b37bc50 found FB 0.47 ps later, and the free run at that delay read
-85.75 dBc with a residual of -2.3 ps, under either commit's deck. A trtol of 1.01 in place of 1 moves the
search's charge a cycle by as much (1%), so expect the spur to scatter by a few dB between equivalent runs.

## Measurement tests

`tests/pump.tcl` reads `tests/cases/spur_tone.txt`, which `tests/cases/gen_spur.tcl` writes in ngspice's
table format. Its VCTRL carries 2 mV at 50 MHz and 0.5 mV at 100 MHz on a drift of 50 uV a period. The tests
expect those amplitudes, -41.94 dBc through 400 MHz/V of either sign, and -60.0 dBc for the second harmonic.
A missing table, a table cut in its last row, one with a garbled value, one that ends early and one with too
few reference edges must each fail. The ring's lock point and the trim's code are tested on known values.

## What the bench leaves out

The ring is not on VCTRL in the pump runs, only its measured capacitance, so its own kicks at the ring's rate
and any coupling through the supplies are not in the ripple. The bench runs the corners' nominal devices and
no mismatch sample. The pump's up and down mismatch enters through the held search, which finds the offset
that balances it.
