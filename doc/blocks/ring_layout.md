# ring layout: the drawn banded ring

The ring of `cells/ring.sch` is the one drawn cell of pewband. `layout/ring.tcl` draws it in Magic from the
kit's device generators and wires it with explicit rectangles, so the same script redraws it whenever the
schematic is resized. `make layout` writes `build/layout/ring.gds` (cell `ring`), and `signoff/ring.toml`
checks it against `build/ring.spice`. The picture is `doc/plots/ring_layout.png`.

![ring layout](../plots/ring_layout.png)

## Floor plan

The cell is three equal banks stacked on top of each other, stage C at the bottom, then B, then A. A bank
holds one stage and the capacitors of its node. Its sixteen MIM units stand in two rows of eight, four
columns on each side of a core column. The core holds the stage inverter, the tuning NMOS with C_C above it,
and the tap buffer. The three cores lie one above the other, so the stages are close together and every
bank of units sits right beside its own stage.

Each unit is turned so that its bottom plate contact faces away from the gap between the two rows. The
met3 bottom plates of a row are joined into one ground plate, and the plates of neighbouring banks meet. The
top plate of a unit (the schematic's first terminal) comes down into the gap through a short met4 finger to
a met3 island, which is kept 1.34 um from every capm, as the kit's rules demand. From the island a via2 and a
stub of about 1 um reach the source of the unit's switch, which sits in the gap under the island.

The node bus runs on met2 just above the lower plates. It crosses every switch at the foot of its drain and
passes straight through the core, where it picks up the drains of the tuning NMOS and the pull-down and the
riser from the pull-up. Three met2 lanes on the left of the cores carry what crosses banks: lane 1 takes
node C up to stage A, lane 2 takes A down to B and B down to C, and lane 0 takes VCTRL up to the three tuning
gates. The band lines run on met1 from the lower edge up through all three banks, and line k picks up switch
k of every bank. Switches are numbered from left to right, the lower unit of a column before the upper one.

Ground is the plate met3. Each core has a ground rail with p-taps at its foot and a supply rail with n-taps
over its n-well, and a row of p-taps runs beside the switches, tied to the plates between unit columns,
because Magic's rules want a tap within 15 um of every n-diffusion. Every substrate tap is on VSS.

## Ports

| port | layer | edge |
|---|---|---|
| BAND0 to BAND15 | met1, the band lines | lower |
| BAND16 to BAND18 | met2 stubs that connect to nothing | lower |
| VCTRL | met2, lane 0 | lower |
| CKA, CKB, CKC | met2 | right, at the middle of banks A, B and C |
| VDD | met2 strap, joined to the supply rail of every bank | left |
| VSS | met3 strap, joined to the plates | left |

The ring nodes carry plain labels A, B and C on the node bus, so that a bench can probe them in an extracted
netlist.

## Sizes

The devices, their flavours and finger counts, C_C, the unit size and the number of units are variables at
the top of `layout/ring.tcl`, and they must equal the schematic's. The script measures every generated
device before it places it, so the floor plan follows the sizes: the bank grows with the tallest finger and
with the unit, and the columns with the unit. A multi-finger device shorter than 0.26 um (the pull-up now) is
drawn without the generator's gate contacts, which would alternate between top and bottom, and its fingers
are joined by one poly bar with contacts at the generator's own distance from the diffusion. Units of 3 um
leave no room for the substrate ties between columns, and the script then stops and says so.

## Running it

| command | what it does |
|---|---|
| `make layout` | runs Magic on `layout/ring.tcl` and writes `build/layout/ring.gds` (about 1 s) |
| `make layout-plot` | redraws `doc/plots/ring_layout.png` with KLayout's Python module (`PYTHON_EXE`) |
| `signoff extract signoff/ring.toml ring` | matches the layout and writes `build/extracted/ring.spice` (seconds) |
| `signoff run signoff/ring.toml --only drc,lvs,pex` | DRC in Magic's full rules and the kit's KLayout deck, LVS, extraction |

The LVS needs a netlist without ideal elements, so a plain C in `cells/ring.sch` fails it. The configuration's
one row, ring_range_high, is judged by `benches/ring.tcl top` (band 0 at VL): 1316 MHz at ss on this layout.

## Results

These figures are from `signoff run signoff/ring.toml` and `signoff extract` (commit c66ddbb) on the layout of the schematic's sizes
(pull-up 10.4/0.2 with 2 fingers, pull-down 5.2/0.2, tuning NMOS 30/0.3 with 6 fingers, C_C 3 x 3, units
3.5 x 3.5), against `build/ring.spice` netlisted from `cells/ring.sch`.

| figure | value |
|---|---|
| cell | 48.50 um x 44.04 um (ring.area_um2 = 2135.9) |
| DRC, Magic's full rules and the kit's deck | no violation |
| LVS | 120 devices and 25 ports match |
| ring.wiring_fF, all wiring capacitance | 348.0 fF |

The wiring capacitance on each net, from the extracted netlist, with the wire-load estimates that the
schematic carried until the ring was drawn:

| net (as named in the extraction) | extracted | in the generated devices | estimate |
|---|---|---|---|
| node a | 25.3 fF | 10.0 fF | CW + CB = 18 fF |
| node b | 25.4 fF | 10.0 fF | 18 fF |
| node c | 28.6 fF | 10.0 fF | 18 fF |
| a unit's switch node (ua0 to uc15) | 2.8 to 3.0 fF | 1.7 fF | CWU = 1 fF |
| cca, ccb, ccc | 5.82 to 5.86 fF | | CRW = 1 fF |

The column "in the generated devices" is what Magic finds in a lone generated device with no wiring, and it
is not part of the transistor or MIM models. On a node it is the metal over the contacts of the sixteen
switches (4.2 fF), the tuning NMOS (2.5 fF), the pull-up (1.9 fF) and the pull-down (1.4 fF). On a unit it is
the fringe between the top plate and the bottom plate. So the wiring drawn by the script adds about 15.3 fF to
nodes a and b, against the 18 fF estimated, and node c carries 3.4 fF more than they do, on the lane that
takes it two banks up to stage A.

## Layout fault

`tests/faults/ring_layout_vctrl_lane.patch` takes the gate bars of the three tuning NMOS to lane 2 in place of
lane 0. The gates of MRA and MRB then sit on nodes A and B, MRC's gate is left alone and VCTRL reaches no
gate. DRC still passes, and the LVS fails on VCTRL and the three nodes, which is the check that its entry in
`signoff/ring.toml` names.

## Failures met

1. **Devices drawn misshapen.** The first run gave over thirty kinds of DRC error, with devices overlapping.
   Cause: the script set Magic's units to um before it called the generators, which read the box in
   internal units, so the devices came out misshapen and were measured wrong. Fix: the generators run in
   internal units, and um are set only to measure and draw.
2. **No tap near the switches.** Magic's full rules found n-diffusion more than 15 um from a p-tap (LU.2) at
   the ends of every switch row. Fix: a p-tap row beside the switches, tied to the plates between columns.
3. **Node loads of 40 fF.** The first layout that passed DRC and LVS extracted 40.3, 40.3 and 44.3 fF on a, b
   and c (the earlier sizes). Causes: the node bus ran under the lower plates, each band line's gate bar
   passed over a drain, the tuning NMOS had full metal1 on all its strips, and the lanes were 0.6 um apart.
   Fix: the bus above the plates and across the feet of the drains, the band lines on the source side, the
   tuning gates below with metal1 only where the contacts are joined, and the lanes 1 um apart. The same sizes
   then gave 30.6, 30.8 and 34.3 fF.
4. **Band line on the core's rails.** With the band lines moved to the source side, the last one of the left
   half ran over the core's supply rails, and the LVS found BAND7 shorted to VDD and VSS. Fix: the core moved
   1.1 um right.
5. **Sizes that broke the plan.** A taller pull-down ran into the ground rail, a larger unit moved the node bus
   into the tap buffer's vias, and a narrower pull-up brought the pull-down within 0.27 um of the tap buffer.
   Fix: the height of the n devices, the vias and the tap buffer's column now follow from all the devices.
6. **Pull-up at L 0.2 with two fingers.** The generator alternates the gate contacts of such a device, which the
   wiring did not allow. Fix: the poly bar described under Sizes.
7. **Ties on the band lines.** With 3.5 um units the ties between columns came within 0.04 um of the band lines
   (met1 spacing, both decks). Fix: each tie is placed from its clearances, and one with no room is left out.
