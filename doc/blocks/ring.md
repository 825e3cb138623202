# ring: the banded three-stage ring oscillator

The ring is three CMOS inverters in a loop (node A drives B, B drives C, C drives A), after Palermo and
Pineda de Gyvez (2000), section III.A. Each node drives a capacitor C_C through an NMOS resistor MR whose gate
is VCTRL, and a thermometer bank of 16 equal MIM units, each through an NMOS switch. VCTRL tunes the ring
within a band and the bank selects the band.

The schematic is `cells/ring.sch` (symbol `cells/ring.sym`), netlisted by `make build/ring.spice` as
`.subckt ring VCTRL BAND18 ... BAND0 CKA CKB CKC VDD VSS`. The layout is drawn by `layout/ring.tcl`
(`make layout`, see doc/blocks/ring_layout.md), and every bench simulates the netlist that signoff extracts
from it. You run the bench with `make bench-ring [CORNER=ss|ff]`.

## Operation

- **Fine tuning.** While a node is below VCTRL - Vt, MR couples C_C and its own channel to the node. Raising
  VCTRL couples more charge into every rising edge, so the ring slows and Kvco is negative. The period grows
  almost linearly with VCTRL across the window, so the frequency falls as 1/T and the local Kvco goes as f^2.
  It is largest at VL.
- **Coarse tuning.** Band b has BAND[k] = 1 for k < b. Band 0 (no unit) is the fastest and band 16 the
  slowest. The ports BAND18 to BAND16 connect to nothing, so codes 17 to 19 run as band 16, and the control
  logic treats band 16 as the last band.
- **Taps.** Each node drives an equal two-inverter buffer to CKA, CKB and CKC. The taps are full swing and in
  phase with their nodes.
- **Wire loads** are not in the schematic. The extracted layout carries 25 to 29 fF of wiring on each node
  and about 3 fF on each unit's switch node (doc/blocks/ring_layout.md).

## Sizes and reasons

| device (per node) | size | reason |
|---|---|---|
| MP | pfet W 10.4 L 0.2, nf 2 | pull-up. At L 0.3 the next stage's gates loaded the node so heavily that band 0 at VL stopped at 1.21 GHz at ss, and width bought no speed. L 0.2 gives the speed, and twice MN's width balances the tuned load, which slows mainly the rising edge |
| MN | nfet W 5.2 L 0.2 | pull-down. Narrow, so that the bank's units weigh more against the node's fixed load and 17 bands reach below 560 MHz at ff |
| MR | nfet W 30 L 0.3, nf 6 | the NMOS resistor. L 0.3 has a lower Vt than 0.15 (0.59 V against 0.66 V at ss, 125 C), so the tuning has begun by VL at ss. W 30 keeps its resistance low near the onset |
| CC | cap_mim_m3_1 3 x 3 (~20 fF) | with MR it sets the span. Band 0's span stays near 0.3 of its period, so its local Kvco keeps at least 60% of its peak |
| MS[15:0] | nfet W 1.5 L 0.15 | bank switches on the node side. Minimum L for a low on-resistance (~1.5 kOhm x 26 fF, 40 ps against edges of 150 ps or more). Each off switch adds ~1.2 fF to the node, and W 2.5 cost 7% of band 0's speed |
| CU[15:0] | cap_mim_m3_1 3.5 x 3.5 (~26 fF) | one band step. The largest steps, at the top of the bank, stay near half a band's span, so the overlap is at least 45% |
| MT1P/MT1N | pfet 1, nfet 0.5, L 0.15 | tap input, ~3 fF on the node and equal on all three |
| MT2P/MT2N | pfet 3, nfet 1.5, L 0.15 | drive the tap load (CKA ~25 fF: div2, outdrv and wire) |

The MIMs' c1 terminal is VSS, drawn as the met3 bottom plate.

## Measured

You run the bench with `make bench-ring CORNER=c`. It reads VL, VM and VH from the bias ladder and then runs
every transient of the sweep in one ngspice session, one run a band. A run steps VCTRL through 7 points from
VL to VH and measures 4 periods at each point. A point's window opens after the first rise that follows its
VCTRL step, and after the third rise that follows a band step. Band 0's run begins at VCTRL = 0 V, the
ring's fastest point, which the dividers must follow. At the end of each run the next code is switched in at
VH and measured for 2 periods. That period tells whether the code adds a unit, and it plans the next band's
run, whose time step and holds are predicted from the band below. A short start run plans band 0's run. The
codes above the last band are then run at VH once more to show that they add nothing.

Every run starts from the supply rising from 0 V in band 0 and steps to its band at 5 ns, with no initial
condition inside the cell. Tap loads are CKA 25 fF, CKB and CKC 15 fF. The bench fails a point with fewer
than 50 time steps a cycle, and a band in which a point has not settled. A point has settled when the mean
of its first two periods and that of its last two differ by at most 5% of the frequency step to its nearer
neighbour. The bench prints how much of that allowance each band used, at most 96% on the extracted ring (ss_cold). A band that has
not settled is run again with leads 4 and then 16 times longer and with twice the periods, because in the slow
bands at ss_cold the allowance falls under 0.08%, close to the edge error of four periods.

The figures come from `signoff sim signoff/pewband.toml ring --corner c` at commit bdc10fe, one corner a run on
the extracted layout.
The time step gives 52 to 72 steps a cycle, and trap's truncation error at that step puts
every frequency about 0.1% below its value at 150 steps a cycle (at tt, band 0 at VL reads 1633.3 MHz
against 1634.9 MHz). Figures that differ by less than that are not resolved by the bench.

| figure | tt | ss | ff | ss_cold | wanted |
|---|---|---|---|---|---|
| fmax_mhz (band 0 at VL) | 1589 | 1286 | 2029 | 1267 | >= 1070 (review R3) |
| fmin_mhz (band 16 at VH) | 401.5 | 321.7 | 529.1 | 300.3 | <= 560 (review R3) |
| guard_high_pct (1 GHz inside band 0; over 100: an inner band) | 156.9 | 94.13 | 216.9 | 84.43 | >= 30 |
| guard_low_pct (600 MHz inside band 16; over 100: an inner band) | 563.5 | 926.4 | 151.4 | 1170 | >= 30 |
| overlap_min_pct | 46.77 | 48.27 | 48.58 | 44.74 | >= 30 (row) |
| nbands | 17 | 17 | 17 | 17 | <= 20 |
| kvco_local_min_pct | 68.55 | 72.97 | 70.51 | 62.76 | >= 50 |
| kvco_1g_mhz_v | -379.9 | -511 | -270.5 | -510.9 |  |
| kvco_600_mhz_v | -142 | -190.1 | -100.4 | -179.2 |  |
| vl_v / vh_v | 0.8095 / 1.349 | 0.7701 / 1.282 | 0.849 / 1.417 | 0.7687 / 1.282 | 0.45 / 0.75 VDD |
| power_mw_1g | 1.992 | 1.568 | 2.591 | 1.45 |  |
| f_rail_mhz (band 0, VCTRL = 0 V) | 1708 | 1360 | 2203 | 1325 | for the dividers |
| push_mhz_v (supply pushing at 1 GHz, VDD +-20 mV) | 1524 | 1433 | 1508 | 1887 |  |
| vctrl_settle_ns (period within 10% of its change after a 10 mV VCTRL step) | 1.949 | 1.998 | 1.274 | 1.255 |  |
| CPU minutes | 1.079 | 1.018 | 1.11 | 1.164 |  |

CPU time grows with the load on the machine, and another run at tt took 1.92 CPU minutes.

The ring's own configuration, signoff/ring.toml, judges ring_range_high with `benches/ring.tcl top`, which
runs band 0 at VL only: 1316 MHz at ss on the same layout.

Review T1 asked for band 0 at VL at ss of at least 1.35 GHz on the schematic with the first cut's wire-load
estimates. With those estimates and the first widths of this sizing (MP 11, MN 5.5) bench ring gave 1446 MHz
at ss (commit 0c55bbe), against 1208 MHz for the first cut. Extraction then moved band 0 by 0.94x to 0.95x
and the last band by 1.03x, and the inverters were narrowed by 5% for the bottom of the range (doc/failures.md).

## Thresholds VL and VH

VL is 0.45 VDD and VH 0.75 VDD, and the taps VTA, VM and VTB lie at 0.50, 0.60 and 0.70 VDD. At 0.42 VDD, VL
left the tuning NMOS about 66 mV of overdrive at ss_cold, where it reaches 0.1 uA/um at 0.652 V, and the local
Kvco at VL fell to 35 to 39% of its band's peak. The whole ladder therefore moved up by 0.03 VDD. Moving VL
alone narrowed the gap between VL and VTA to 0.02 VDD, and the relock after the trim, which starts from VTA
and dips by about 40 mV, then tripped CMP_LO and cost a second trim (doc/failures.md, ring). At 0.45 to 0.75
VDD the local |Kvco| stays at or above 62% of each band's peak across the window at every corner, and the
least overlap is 44.7%.

## Supply pushing and the period's settling

After the sweep the bench takes the 1 GHz lock point and runs two more transients there. In the first, VDD
steps 20 mV up and then 20 mV down, and each level's period must settle by the sweep's rule. The pushing is the
frequency difference over 40 mV. In the second, VCTRL steps by 10 mV about the lock point, and the bench
reports when the period last lies outside 10% of its change. The ring's period follows VCTRL within two of its
own periods at every corner, so the loop model can take the ring as static. The supply pushing is three to four
times the ring's |Kvco|, so a ripple on VDD moves the ring far more than the same ripple on VCTRL.

## For the loop and the pump

Kvco goes as f^2, so Kvco/N goes as N. The trim measures the secant between VTA and VTB and scales it to the
lock frequency (doc/logic.md, Trim). The local slope also changes across the window, most at ss, where the
tuning onset lies near VL. On the extracted ring the bandwidth after trim therefore spreads over 2.34 to
3.64 MHz at ss with the trim constant K = 358 (bench loop, ss).

## Open

- Phase noise is not measured yet. The noise bench will take the ISF and .noise of this cell.
- A node's duty moves across the window (review R7). Bench clkout measures the pin's duty.
