# gate: the narrowest pulse at the pin

The gate bench holds the pin to the specification's row pulse_gate: no pulse at CLKOUT, high or low, may be
narrower than 40% of the ring's period while the gate opens and closes, while the band steps, from a supply
ramp through outdrv's clear, and through a loss of the reference. The bench runs the drawn ring's extracted
netlist and the schematics of div2, divc and outdrv, the pin loaded by four sky130_fd_sc_hd__clkbuf_4 inputs and
50 fF of wire, and the control logic of rtl/ through d_cosim and Icarus where a case needs it. No run sets an
initial condition, and every run starts from a supply ramp.

You run it at one corner with

    make bench-gate CORNER=ss

and the long supply ramps, which CI leaves out, with

    make gate-ramps CORNER=ss
    make gate-ramps CORNER=tt RAMPS="1e-6 1e-5"

The second form takes the ramps in seconds. gate-ramps extracts the ring with `signoff extract`, as signoff
does for every bench, works in build/gate_ramps/CORNER and prints one table row a ramp.

## The 1 GHz point

The ring is found at run time, since its bands move as it is resized and drawn. Two short runs on the ring
alone, with the ring bench's tap estimates, measure bands 0, 8 and 16 at VM and then the two bands around the
quadratic estimate of 1 GHz at VL, VM and VH. VL, VM and VH are taken as 0.45, 0.60 and 0.75 of VDD, the bias
ladder's ratios, because the bench has no bias cell. The band kept is the one whose 1 GHz point lies nearest VM,
and its VCTRL comes from the quadratic through the three points. A third run with div2 and outdrv on CKA
measures that point's period, on which the gate events are planned, and the step band's period at the same
VCTRL. The step band is the next band up, or band 15 from band 16. The main run checks that the ring runs
within 2% of 1 GHz.

## Cases

| case | run | what happens | judged |
|---|---|---|---|
| 3, supply ramp | gate_main | VDD rises from 0 V in 100 ns with RSTB and OUT_EN low, RSTB is released 10 ns after the ramp, and OUT_EN opens 150 ns later | no pulse before OUT_EN opens, whole pulses after |
| 1, gate events | gate_main | OUT_EN opens and closes 40 times, (3 + 1/40) periods apart, so that it opens at 20 phases of the ring's period and closes at 20 others | every pulse |
| 2, band steps | gate_main | with the pin open, the band steps up by one unit for 8 periods, then up and down 20 times, each step (3 + 1/20) periods of the band then running after the one before | every pulse, against the faster band's period |
| 4, reference loss | gate_loss | from a 1 ns ramp with RSTB held by the logic's reset, the logic goes to LOCKED and opens the pin, REF stops, the logic flags the loss (CP_EN falls), REF returns 2 ns after the flag, HOLDOVER keeps OUT_EN, and RELOCK closes it | no pulse before OUT_EN opens, every pulse from the opening until the pin has stopped |
| 3, long ramps | make gate-ramps | VDD ramps of 1, 10 and 100 us, then the same clear, release and one opening, and 20 periods of pin | as case 3 |

OUT_EN, RSTB and each bit of the band code are driven through 1 kOhm with 100 ps edges, as loop_tr drives
the cells from the logic. Case 1's events are placed on the period that the point search measured, and the
bench measures where in the ring's cycle each OUT_EN edge and band step landed (after the last rising CKA
edge). It fails when the openings or the closings leave more than a tenth of the period untried, or the band
steps more than a fifth.

Case 2's gaps are counted in periods of the band that runs during each gap, because the step band's period
differs from the point's by 7 to 12%. Counted on the point's period P1 alone, with the step band at P2, a pair
of steps moves the phase by 0.05 plus the fractional part of 3.05 P1/P2. At ss_cold that is 0.75, and the
steps fall in four clusters.

The main run waits 150 ns after the clear's release before its first event, because outdrv's duty corrector
starts from its hold at VDD/2 and settles over about 100 ns at ss. With a 50 ns wait the first pulses at ss were
44.5% (high 55%), which the real sequence never shows, since the logic opens the pin only in LOCKED, more than
2 us after the release.

### Reference loss

Case 4 takes only the cells that act on the pin or feed the logic: the ring, div2 and divc (whose FB the
logic's reference watch counts) and outdrv. The band and the pump code are forced, VCTRL is held at the 1 GHz
point, and the comparator inputs are held low. The pump, the filter, the PFD, the comparators and the bias cell
are left out. While REF is stopped, DN stays on until the flag opens the loop and lifts VCTRL with the filter's
time constant R.C2 (20 kOhm and 1.6 pF, about 32 ns). That slows the ring smoothly over tens of periods (FB by
up to 20%, design review S2), which widens pulses and cannot cut one. loop_tr's run B covers the closed loop on
all nine cells.

The logic counts cycles of REF, and its way from reset to LOCKED (BIAS's 100 cycles and two 64-cycle counts in
SEARCH and again in RELOCK) would take 8 us at 50 MHz, 1.5 to 2 CPU hours with the dividers running. The bench
therefore gives the logic a fast REF, with FB as its inverse, until the loss: 50 GHz through BIAS and 1 GHz from
PRESET on, so that LOCKED comes about 158 ns after the clear's release and the corrector has nearly settled when
the pin opens. The bench fails if LOCKED comes less than 150 ns after the release. None of these waits reaches
the pin, and the logic's outputs (the band, OUT_EN, OUT_RSTB, DIV_RSTB and NSEL) drive the cells throughout.

The logic drives band 8, its reset band, from power-up. The band code reaches the ring only after 5 ns, once
the ring runs in band 0, as every bench starts the ring, because from a 1 ns ramp straight into band 8 the
extracted ring at ss stays at its balance point (no edge in 80 ns). The logic's reset is released 10 ns after
CKA's second rise, and the band moves from 8 to the forced band at PRESET. Ten nanoseconds after LOCKED, REF
stops low and FB is taken from divc. REF returns 2 ns after CP_EN falls, again with FB as its inverse, so that
the 8 good FB periods that clear the flag pass in 8 ns. The logic clocked by REF stands still while REF is away,
so a longer absence would change nothing at the pin and only lengthen the run. The run stops 8 ns after OUT_EN
falls at the pin.

The bench fails unless CP_EN fell while REF was stopped, the logic passed HOLDOVER and RELOCK after REF
returned, OUT_EN fell only after HOLDOVER, the band was 8 until PRESET and the forced band after, and the pin
ended low after OUT_EN fell.

## Measurement

A pin edge is a pass from below 20% of VDD to above 80% (or back), timed at VDD/2. An excursion past 20% that
turns back before 80%, or the reverse, is a runt, and a runt counts as a pulse of no width. A pulse is the
time between two successive edges, so the long lows while the gate is closed count too. Before OUT_EN opens,
the pin must also stay below the larger of half the momentary supply and 20% of VDD. ngspice checks that over
the whole run, so that a long ramp never writes its whole table. A pulse before the opening makes the case's
figure 0.

| figure | meaning |
|---|---|
| min_pulse_pct | the narrowest of the four cases below, in % of the ring's period (row pulse_gate, at least 40) |
| gate_pulse_pct | case 1 |
| band_step_pulse_pct | case 2, against the faster band's period (the 1 GHz point's, since the band steps up), so that a pulse cut short by a step reads under 50% and the slower band's whole pulses read over |
| ramp_pulse_pct | case 3, the first opening's burst, or 0 after a pulse before it |
| ref_loss_pulse_pct | case 4, from the opening to the close |
| pulses_before_open | pulses and runts before OUT_EN first opens, in cases 3 and 4 |
| f_mhz, band, vctrl_v | the ring's frequency in the main run, and the point |
| cpu_min | the bench's CPU minutes, its ngspice runs included |

The log gives each case's narrowest pulse, the spread of its phases, the pin's peak before the opening, the
logic's timeline in case 4 and each part's CPU seconds.

## Results

With case 2 planned on both bands' periods, `signoff sim signoff/pewband.toml gate --corner c` on the cells
of revision 9bc7469 (VL at 0.45 of VDD) gave the figures below, one run at a time on an otherwise idle machine.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| band, VCTRL (V) | 3, 1.083 | 1, 1.041 | 6, 1.123 | 1, 0.936 |
| the step band in the point run / the main run (MHz) | 911.73 / 911.7 | 903.25 / 903.2 | 928.16 / 928.3 | 885.50 / 885.4 |
| case 2: widest untried phase | 0.093 | 0.099 | 0.101 | 0.102 |
| case 2: narrowest pulse, of the faster / slower band's period (%) | 49.48 / 45.08 | 49.01 / 44.25 | 49.65 / 46.06 | 49.53 / 43.84 |
| min_pulse_pct | 49.12 | 48.82 | 49.36 | 48.91 |
| cpu_min | 1.69 | 1.56 | 1.77 | 1.58 |

With outdrv's faster corrector (commit 3597b6d), the `.ci/run` of commit 8d7ae60 gave min_pulse_pct 49.13% at
tt, 48.86% at ss and 49.27% at ff, in 5.3 to 6.0 CPU minutes a corner on a shared machine. The tables below come
from the earlier corrector.

Bench gate at tt and ff through `signoff sim signoff/pewband.toml gate --corner c --samples 0`, on the cells of
revision 06dd71c (unchanged since a9854de): the drawn ring extracted by signoff (one ring netlist at all three
corners) and the schematics of div2, divc and outdrv. The ss column comes from the same bench script run
outside signoff with signoff's ss model sections and the same cells. Every figure but case 4's narrowest pulse
at tt and ff (and with it min_pulse_pct at ff) equals the one that the bench gave before its decks moved to KLU
and REF's absence after the flag was cut to 2 ns.

| figure | tt | ss | ff |
|---|---|---|---|
| band, VCTRL (V), ring in the main run (MHz) | 3, 1.083, 1001 | 1, 1.042, 999.6 | 6, 1.123, 1001 |
| case 1: narrowest pulse (%) | 49.41 | 48.36 | 49.53 |
| case 1: widest untried phase, openings / closings | 0.053 / 0.052 | 0.052 / 0.052 | 0.054 / 0.052 |
| case 2: narrowest pulse, of the faster / slower band's period (%) | 49.52 / 45.11 | 48.98 / 44.23 | 49.66 / 46.07 |
| case 2: the slower band (MHz); widest untried phase | 911.7; 0.158 | 902.6; 0.163 | 928.3; 0.112 |
| case 3, 100 ns ramp: pulses before the opening; pin peak (V) | 0; 0.187 | 0; 0.194 | 0; 0.191 |
| case 3: the first opening's narrowest pulse (%) | 49.88 | 48.71 | 49.65 |
| case 4: pulses before the opening; pin peak during the 1 ns ramp (V) | 0; 0.257 | 0; 0.257 | 0; 0.252 |
| case 4: CP_EN low after REF stopped (ns, FB edges) | 52.4, 3 | 52.7, 3 | 53.6, 3 |
| case 4: HOLDOVER and RELOCK after REF returned (ns) | 2.5, 11.5 | 3.2, 12.2 | 3.3, 12.3 |
| case 4: narrowest pulse, opening to close (%) | 49.50 | 48.52 | 49.34 |
| min_pulse_pct (row pulse_gate, at least 40) | 49.41 | 48.36 | 49.34 |

No case gave a runt. The pin's peak before the opening, 0.19 to 0.26 V, stays below the threshold of the
moment by 0.15 V or more. In the 100 ns ramp at tt it comes at 49 ns, with VDD at 0.88 V.

Case 4's narrowest pulse was 49.44% at tt and 49.35% at ff with REF away for a reference period. At tt it came
from the periods after REF returned. While REF runs the pin's pulses scatter by about 3 ps rms (0.3%), against
1.6 ps while it is stopped, so the shorter run moves the figure within that scatter.

Note that the corrector is still settling when the gate events start. At tt the pin's high time falls from
499.7 ps in the first bursts of case 1, 150 ns after the clear's release, to 494.4 ps in its last ones, about
265 ns after it, so case 1's narrowest pulse comes from its later events. A shorter wait or fewer periods
between events would read wider pulses at tt, so both were kept.

CPU minutes of each part, from the same runs, on a machine shared with four to six other runs:

| part | tt | ss | ff |
|---|---|---|---|
| point search (3 runs) | 0.24 | 0.22 | 0.23 |
| cases 1 to 3 (gate_main) | 1.74 | 1.48 | 2.15 |
| case 4 (gate_loss) | 2.96 | 2.28 | 3.82 |
| whole bench | 4.95 | 4.00 | 6.21 |

Every deck uses ngspice's KLU solver in place of its default sparse solver. Over the main run at tt every pin
pulse has the sparse solver's width to 0.01 ps, and case 4 matches it until REF returns. At tt the bench took
8.34 minutes before these two changes (0.31, 2.76 and 5.26 for the three parts) and 4.95 in the next run after
them, both at a load of about four. A later run at tt, of the same script on the same cells outside signoff,
took 4.03 (0.20, 1.52 and 2.29). The same run varies by up to a third with the load on the machine.

Case 4 still costs most. Its pin may open only once the corrector has settled from the clear, as in case 3, and
divc's 210 transistors more than double the cost of every time step. A scratch run of case 4 at tt without divc
(FB from a 50 MHz source while REF is stopped, and 7 fF on CK2 as in the main run) took 66 CPU seconds against
177, with the same narrowest pulse (494.7 ps). The logic would then flag a loss counted on a stimulus in place
of the divider's FB, so divc stays.

## Long ramps

`make gate-ramps` at each corner, on the extracted ring of the results above and the bench of revision
a9854de. Each run finds the 1 GHz point again, then ramps VDD from 0 V with RSTB and OUT_EN low, releases RSTB
10 ns after the ramp and opens OUT_EN 150 ns later.

| ramp (us) | corner | pulses before the opening | pin peak before it (V) | narrowest pulse after (%) | CPU minutes |
|---|---|---|---|---|---|
| 1 | tt | 0 | 0.163 | 49.71 | 3.6 |
| 1 | ss | 0 | 0.164 | 48.57 | 3.4 |
| 1 | ff | 0 | 0.166 | 49.62 | 3.2 |
| 10 | tt | 0 | 0.141 | 49.67 | 30.3 |
| 10 | ss | 0 | 0.161 | 48.56 | 31.5 |

A ramp costs about 0.18 CPU seconds a simulated nanosecond, so 100 us takes about five CPU hours a corner. The
100 us ramp was started twice at ss (`make gate-ramps CORNER=ss RAMPS=1e-4`), and both runs were ended from
outside the bench by a termination signal, after about 5 and 45 CPU minutes, so there is no 100 us result. The
10 us ramp at ff and the 100 us ramp at tt and ff were not run. The 100 us ramp stands on the pending list.
The ramps have not been run since the decks moved to KLU, which took about a third off the main run. With KLU, the 100 us ramp was started at tt, ss and
ff (`tclsh benches/gate.tcl ramps CORNER 1e-4` on a clone of revision a9565e3, whose ring, div2, divc and
outdrv are those of the results above), and each was stopped unfinished after 3.7 CPU hours.

On a fast ramp most of the time passes before the ring runs. In a 400 ns ramp of the ring alone at tt (scratch,
band 3, VCTRL following the supply, tap estimates as loads) the first edge came at VDD = 1.30 V, at 450 MHz, and
the ring reached 1 GHz at full supply. With a step of a fiftieth of the ring's period from its first edge, and no
limit before it, 100 us would take about a million steps in place of five million, if the ring starts as
late on a slow ramp. ngspice sets the step limit once for a whole transient (tran's tmax), and a breakpoint
every 20 ps cuts the step after it to a tenth and drops to first order, so the limit cannot follow the ring
within one run. Splitting the run in two would need an initial condition inside the cells for the second part,
which no run of this bench sets. The 100 us ramp therefore stays at several CPU hours a corner and was not run.

## Failures met

| what failed | cause | fix | run |
|---|---|---|---|
| case 1's openings left 0.12 of the period untried (the limit is 0.1) | events planned on 1 ns while the ring ran at 1000.65 ps, and 0.065% over the six periods between openings moves each opening by 0.004 of a period | events planned on the point's measured period | scratch, tt |
| case 4 pulses of 45% at tt (duty 52 to 54%) | the logic's PRESET moved the band from 8 to the forced band about 20 ns before a 10 GHz bring-up opened the pin, and outdrv's corrector had not followed | the bring-up slowed from PRESET on, and LOCKED held to at least 150 ns after the clear's release | scratch, tt |
| case 4 kept in band 8 at 675 MHz: pulses of 43% (duty 57%) | the corrector's hold puts VC at VDD/2, near its 1 GHz value, and the pin opened 50 ns after the release | as above, with case 4 back at the 1 GHz point | scratch, tt |
| case 1 at ss: 44.5% with the first event 50 ns after the clear's release | the corrector starts from its hold and settles over about 100 ns at ss | 150 ns between the release and the first event | scratch, ss |
| case 4 at ss on the extracted ring never reached its first pause (no CKA edge) | powered up from a 1 ns ramp straight into band 8, the ring sat at its balance point (no edge in 80 ns) | the band code applied 5 ns after the ramp, once the ring runs in band 0, and the reset released after CKA's second rise | make bench-gate CORNER=ss, stopped; scratch start runs |
| case 2's band steps left 0.242 of the period untried (the limit is 0.2) | the steps were planned on band 1's period while band 2 ran 11.5% slower, so every pair of steps moved the phase by 0.75 of a period | each gap counted in periods of the band that runs during it, with the step band measured in the point run: 0.102 | signoff sim at ss_cold, commit 9bc7469 |

## Open items

- The bench takes 4.0 to 6.2 CPU minutes a corner (4.95 at tt). The sign-off run must stay under 120
  core-minutes, which leaves this bench about 3 a corner. Case 4 without divc would bring tt to about 3.1 (see
  Results).
- The long ramps run outside CI (see Long ramps).
- outdrv's corrector takes about 100 ns at ss to settle from its hold after the clear's release. The logic's
  2 us before LOCKED covers it, so it only constrains how a bench may shorten the sequence.
- The ring, powered up straight into band 8 (the logic's reset band), does not start in ngspice at ss. A
  noiseless simulation may hold a symmetric ring at its balance point where silicon would start, so every bench
  starts the ring in band 0.
