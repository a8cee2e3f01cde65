# sc_memcell layout

The memory cell is drawn by `layout/sc_memcell.py`, a plain gdstk script that writes `build/gds/sc_memcell.gds` (`make gds`). The cell is 25.6 x 18.9 um (484 um²) inside a ptap ring, and holds the regulated storage stack, the track switch and CM.

![sc_memcell as drawn](sc_memcell_layout.png)

The plot is made by `scripts/plot_layout.py` from the GDS that the script writes (`make layout-plot`).

## Placement

- The storage cascode (30/1 um, two 15 um fingers) fills the left column. Its two outer stripes carry drain1 and its centre stripe carries the bus.
- T1 (8/2 um, two fingers) sits at the bottom of the second column. Its drain is the shared centre stripe and both sources run down to the ring, so the device is symmetric about its drain.
- The track switch (1/0.45 um) sits at the top of the second column, level with the end of the bus strap. Its bus stripe faces the cascode and its gate stripe faces away.
- CM (11.5 x 11.5 um) lies over the first two columns. Its bottom plate (Metal5) is the storage gate and its top plate (TopMetal1) is amp.
- The booster fills the third column. The nMOS stage (0.5/5 um) is at the bottom. The level shift (10/1 um) stands above it in its own NWell, whose tie shares Metal1 with the level shift's source (shift). The two pMOS current sources (1.6/2 and 0.8/2 um) share a second NWell on vdd. They copy the I0 device, so they are drawn one above the other in the same orientation, with their vbp gate straps facing each other.

Every device has its gate contacts on one poly strap outside Activ. Sources and drains are 0.34 um wide at the ends of a device and 0.38 um between fingers, with the sources outside where ng is even. These are the widths that the kit's MOS subcircuit assumes, so the extracted junction areas equal those it computes from w and ng for the schematic. Each device is one row of the `DEVICES` table in the script (model, w, l, ng, nets and the side of its gate strap), so a device can be resized there and the placement follows.

## Bus and storage gate

The bus and the storage gate are the two nets whose coupling matters, because bus-to-gate capacitance sets the capacitive part of the output conductance. They are kept apart as follows:

- The bus runs on a Metal2 strap along the top of the cascode and ends on the switch's bus stripe.
- The gate runs on Metal1 from the switch's far stripe down to T1's gate strap, and along that strap to a via stack that climbs to the Metal5 plate just outside MIM.
- A Metal3 plate on vss lies under CM's Metal5 plate and over the bus, boost, drain1 and supply wiring, and it is tied to the ring on the left side.

In the C extraction (`signoff extract`) the bus-to-gate capacitance is 0.07 fF with the shield and 0.19 fF with the shield removed. The shield raises the gate's capacitance to vss from 6.2 to 9.5 fF, against 200 fF of CM. The plate's via stack stands outside MIM, where Magic reads Metal5 as plain metal and not as the capacitor's layer.

## Substrate and wells

The ring is P+ Activ with contacts at a 0.36 um pitch on all four sides, so no N+ Activ is more than about 10 um from a tie (LU.b allows 20 um). The ring is the only substrate tie and carries the vss port. Each NWell has a tie along the full height of its P+ Activ. The two wells are on different nets (shift and vdd) and are 1.8 um apart.

## Ports

| Port | Layer | Place |
|---|---|---|
| bus | Metal2 | strap over the cascode drain |
| gate | Metal1 | via stack to CM, at the end of T1's gate strap |
| amp | TopMetal1 | CM top plate |
| phi | Metal1 | switch gate strap |
| vss | Metal1 | substrate ring |
| vdd | Metal1 | tie of the supply well |
| vbp | Metal1 | gate straps of the two pMOS sources |

Every label is a text on the metal's label purpose (datatype 25) in the top cell. The kit's KLayout LVS deck reads port names from that purpose, and so does the sign-off's extraction.

## Checks

`signoff run signoff/sc_memcell.toml --only drc,lvs,pex` passes with zero DRC errors from the kit's deck and an LVS match. The extracted netlist holds one line for each finger (w = 15 um for the cascode, 4 um for T1) with Magic's junction areas, and the C-only wiring capacitance.

| Run | Corner | Netlist of sc_memcell | copy.error_na |
|---|---|---|---|
| copy bench, sc_memcell configuration | tt | extracted | 32.4 nA |
| copy bench, sc_memcell configuration | slow | extracted | 27.6 nA |
| copy bench, sc_memcell configuration | fast | extracted | 38.7 nA |
| copy bench, slimcopy configuration | tt | extracted | 32.4 nA |
| copy bench, slimcopy configuration (`--schematic`) | tt | schematic with its wire loads | 32.4 nA |

These are single `signoff sim` runs made while drawing. The extracted cell reads the same as the schematic, and the rise against the first stack comes with the regulated cascode (doc/failures.md, "Copy error after the regulated cascode"). The first layout, with the plain cascode on vcn, read 12.7 nA at tt, 10.0 nA at slow and 11.9 nA at fast extracted. Note that fast is 1.3 nA inside the 40 nA row. The other benches, and sf and fs, were not run on the extracted regulated cell.

The loop and noise benches stop on the extracted cell. Their netlist edit looks for exactly one MOS on the bus beside the track switch, and Magic writes the two-finger cascode as two devices on the bus.

The planted layout fault `tests/faults/bus_via_on_gate.patch` lands the bus strap's Via1 on the switch's gate stripe. LVS catches it (the ports bus and gate are shorted).
