# Crossing runs

The corners that signoff judges pair each process corner with one temperature, one supply and one passive
corner: ss at 125 C and 1.71 V with resistors and capacitors high, ff at -40 C and 1.89 V with them low. The
crossing runs take each block's shortest bench once at the combinations those corners leave out, as the
specification requires before the corners count as closed. They run outside CI.

You start them with `make crossings`, or `make crossings CROSSINGS="bias wcmp"` for some benches only. Each run
is a `signoff sim` of benches/crossings.toml at one case. That configuration is kept out of signoff/ so that
`signoff run` never reads it. It lists the same cells, the same drawn ring (extracted, capacitance only) and
the same [spice] settings as the sign-off configuration, with the crossing cases as its corners. The other
cells are simulated as schematics. The script prints one line a run and writes them to
build/crossings/results.txt. It exits non-zero if any run failed or missed a limit.

## Cases

| case | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ff_hot | ff | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |
| ss_rc_low | ss | 1.71 V | 125 C | low |

ff_hot crosses process and temperature and keeps the passives with their process. ss_cold (ss, 1.71 V, -40 C,
R and C high) was a crossing case until the locked limits made it a fourth corner, so signoff run now judges it
with every row. The ss_cold columns below are kept from its crossing runs, before that change. ff_rc_high and
ss_rc_low keep the process corner's own supply and temperature and turn the passives against the transistors.

## Limits

The ring and dividers benches carry rows, so their figures are judged against the rows' limits, read from the
specification's limits and the project's own rows at each run. Rows judged only at tt or over mismatch
samples are left out. The block benches are judged against the budgets of the architecture's cell table:

| bench | figure | budget |
|---|---|---|
| ring | fmin_mhz, fmax_mhz | at most 600, at least 1000 (rows range_low, range_high) |
| ring | overlap_min_pct, guard_low_pct, guard_high_pct | at least 30 (rows band_overlap, end_guard_low, end_guard_high) |
| ring | kvco_local_min_pct | at least 50 (row kvco_window) |
| dividers | margin_min | at least 1.2 (row divider_margin) |
| bias | startup_fast_us, startup_slow_us, startup_pd_us | at most 2 |
| bias | startup_drive_ua | at least 1 |
| bias | operating_points | exactly 1 |
| bias | ladder_ua | at most 100 |
| wcmp | hi_hyst_mv, lo_hyst_mv | 40 to 80 |
| wcmp | delay_ns | at most 50 |
| cp | mismatch_pct | at most 5 |
| cp | leak_na | at most 1 |
| lpf | settle_ns, settle_sel_ns | at most 100 |
| pfd | min_pulse_ps | 150 to 300 |
| pfd | dead_zone_ps | 0 |
| pfd | fmax_mhz | at least 100 |
| pfd | min_pulse_ps - out_delay_ps | at least 0 (the reset delay not shorter than the output delay) |
| outdrv | duty_min_pct, duty_max_pct | 47.5 to 52.5 |
| outdrv | rise_ps, fall_ps | at most 100 |

Other figures are recorded and not judged.

## Results

All runs are from `make crossings` on a clone of commit a9565e3 with the bias start-up of the bias notes
(failure 3 there), one run at a time on the shared machine. The CPU minutes are each run's own, counted by
the script from the processes it waited for.

### bias

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| iref_ua | 7.323 | 14.26 | 7.37 | 14.56 |
| vl_v | 0.7175 | 0.718 | 0.7939 | 0.7174 |
| vh_v | 1.231 | 1.23 | 1.362 | 1.229 |
| ladder_ua | 34.64 | 41.75 | 37.74 | 42.37 |
| power_uw | 96.87 | 144.6 | 113.1 | 147.3 |
| startup_leak_na | 3.68e-07 | 1.69 | 0.000428 | 0.481 |
| startup_drive_ua | 31.13 | 33.01 | 59.07 | 27.25 |
| operating_points | 1 | 1 | 1 | 1 |
| startup_fast_us | 0.686 | 0.049 | 0.105 | 0.053 |
| startup_slow_us | 0 | 0 | 0 | 0 |
| startup_pd_us | 0.081 | 0.049 | 0.053 | 0.059 |
| pd_na | 0.02883 | 1835 | 0.6078 | 39.79 |
| verdict | pass | pass | pass | pass |
| CPU minutes | 0.31 | 0.30 | 0.29 | 0.31 |

### wcmp

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| hi_hyst_mv | 48.25 | 72.4 | 48.09 | 72.58 |
| lo_hyst_mv | 48.96 | 70.57 | 48.38 | 70.97 |
| hi_offset_mv | -0.6467 | -0.7042 | -0.2113 | -0.5792 |
| lo_offset_mv | -0.4511 | 0.1018 | -0.3365 | 0.05391 |
| delay_ns | 34.56 | 22.88 | 31.28 | 24.41 |
| power_uw | 38.17 | 78.87 | 45.18 | 78.53 |
| pd_na | 0.05079 | 467.1 | 0.2237 | 19.07 |
| verdict | pass | pass | pass | pass |
| CPU minutes | 0.57 | 0.62 | 0.63 | 0.67 |

### ring

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| fmin_mhz | no figure | 458.3 | 440.1 | 386.2 |
| fmax_mhz | no figure | 1668 | 2090 | 1312 |
| overlap_min_pct | no figure | 51.98 | 34.08 | 56.64 |
| nbands | no figure | 17 | 17 | 17 |
| guard_low_pct | no figure | 322.1 | 476.6 | 546.7 |
| guard_high_pct | no figure | 177.6 | 210.1 | 106.7 |
| kvco_local_min_pct | no figure | 79.75 | 67.6 | 77.36 |
| power_mw_1g | no figure | 1.846 | 2.602 | 1.567 |
| verdict | failed | pass | pass | pass |
| CPU minutes | 1.87 | 2.16 | 2.59 | 1.98 |

### dividers

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| ring_fast_mhz | 1327.9 | 1743.9 | 2207.4 | 1363.6 |
| div2_fmax_mhz | 3612 | 6538 | 6050 | 5075 |
| divc_fmax_mhz | 2150 | 3125 | 3612 | 2150 |
| margin_min | 2.721 | 3.584 | 2.741 | 3.153 |
| ratio_errors | 0 | 0 | 0 | 0 |
| switch_errors | 0 | 0 | 0 | 0 |
| verdict | pass | pass | pass | pass |
| CPU minutes | 4.68 | 4.81 | 4.88 | 4.19 |

### cp

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| i_up_ua | 19.36 | 38.95 | 20.38 | 39.31 |
| i_dn_ua | 19.32 | 38.63 | 19.98 | 39.25 |
| mismatch_pct | 2.528 | 6.449 | 3.347 | 9.96 |
| leak_na | 0.00099 | 0.0138 | 0.001052 | 0.0138 |
| charge_err_fc | -0.1504 | -0.3606 | -0.06804 | -0.2685 |
| power_uw | 105.5 | 253.7 | 127.7 | 243.5 |
| verdict | pass | miss | pass | miss |
| CPU minutes | 1.54 | 1.35 | 1.39 | 1.53 |

### lpf

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| r_kohm | 21.89 | 18.29 | 22.37 | 17.89 |
| c1_pf | 56.21 | 44.28 | 56.2 | 44.28 |
| settle_ns | 134.5 | 37.78 | 56.67 | 40.94 |
| settle_sel_ns | 170.8 | 33.22 | 44.44 | 40.42 |
| force_err_mv | 33.84 | 7.481 | 7.345 | 6.406 |
| i_force_ua | 1013 | 1426 | 1275 | 1381 |
| leak_na | 0.0008918 | 1.006 | 0.0009838 | 0.2256 |
| i_off_na | 0.07271 | 964.6 | 0.3921 | 38.61 |
| verdict | miss | pass | pass | pass |
| CPU minutes | 1.62 | 1.51 | 2.04 | 2.11 |

### pfd

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| min_pulse_ps | 278.7 | 208.3 | 169.9 | 267.7 |
| out_delay_ps | 194.9 | 162.8 | 124.9 | 215.7 |
| dead_zone_ps | 0 | 0 | 0 | 0 |
| linearity_err_ps | 2.359 | 4.289 | 2.262 | 5.301 |
| fmax_mhz | 1261 | 1745 | 2053 | 1302 |
| power_uw | 31.28 | 38.35 | 38.73 | 33.43 |
| verdict | pass | pass | pass | pass |
| CPU minutes | 5.06 | 5.71 | 4.14 | 4.07 |

### outdrv

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| duty_min_pct | 50.64 | 50.45 | 50.35 | 50.65 |
| duty_max_pct | 50.84 | 50.56 | 50.48 | 50.85 |
| rise_ps | 77.25 | 70.87 | 55.82 | 83.49 |
| fall_ps | 65.59 | 67.84 | 52.31 | 80.58 |
| min_pulse_pct | 49.12 | 49.47 | 49.61 | 49.16 |
| duty_drift_pct | 0.002713 | 0.001731 | 0.00363 | 0.008228 |
| start_ns | 79.7 | 24.42 | 1.846 | 21.32 |
| pulses_in_reset | 0 | 0 | 0 | 0 |
| power_uw | 851.3 | 929.2 | 1054 | 902 |
| verdict | pass | pass | pass | pass |
| CPU minutes | 11.13 | 12.37 | 12.93 | 10.87 |

The 32 runs took 110.2 CPU minutes in all.

## Misses

Every miss below is left as it is and is listed for the pending list. None was mended in these runs.

| bench, case | figure (budget) | likely cause |
|---|---|---|
| ring, ss_cold | no figures: the bench stopped at band 14 because a point had not settled (VCTRL 0.974 V, the period moved -0.0903% within the point against 0.0737% allowed) | ss_cold is now a corner. The allowance falls under 0.08% in the slow bands there, near the edge error of four periods, and the bench reruns such a band with longer leads and twice the periods (doc/failures.md, ring) |
| cp, ff_hot | mismatch_pct 6.45 (at most 5) | IREF is 14.3 uA (1.43x), so code 31 asks about 110 uA and the P side runs out of headroom at VCTRL 1.35 V, the failure the pump's notes record at ss |
| cp, ss_rc_low | mismatch_pct 9.96 (at most 5) | the same with IREF at 14.6 uA (1.46x) and the ss pfet |
| lpf, ss_cold | settle_ns 134.5, settle_sel_ns 170.8 (at most 100); force_err_mv 33.8 against 6.4 to 7.5 elsewhere | the tap gates were off at VM and slow at VTA at -40 C. Their PMOS halves are now low-threshold devices: 73.2 and 70.7 ns and 5.2 mV at ss_cold (bench lpf, commit 91ca823; doc/failures.md, lpf) |

The bias is the common thread. Its current is about n.kT/q.ln(8)/R1, which the sign-off corners hold within
4% of 10 uA because they pair high R with 125 C and low R with -40 C. At the crossings the two move together,
and IREF spans 7.3 uA (ss_cold, ff_rc_high) to 14.6 uA (ss_rc_low), so the pump's current at code 11 spans
19.4 to 39.3 uA against 27.3 uA at tt. The loop's trim removes Kvco/N, not the pump current. The loop bench
was not run at these cases, so whether the bandwidth stays within 1 to 4 MHz there is not known.

In power-down the ff_hot case leaks 1.8 uA in bias (mostly the ladder switch ML, 20/0.15), 0.47 uA in wcmp
and 0.96 uA in lpf. No budget covers the power-down current.

## Before the bias start-up was changed

With the earlier start-up (MS gated from PG), bench bias at ss_cold gave IREF within 5% 109.1 us after the
start of the 100 us ramp, 9.1 us after its end (0.12 CPU minutes). The same bench at ff_hot started in
time (78.5 us from the ramp's start, within the ramp). This is the case that the start-up was changed for.
