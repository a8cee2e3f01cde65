# sc_memcell layout

The memory cell is drawn by `layout/sc_memcell.py`, a plain gdstk script that writes `build/gds/sc_memcell.gds` (`make gds`). The cell is 20.1 x 18.9 um (381 um²) inside its own ptap ring.

![sc_memcell as drawn](sc_memcell_layout.png)

The plot is made by `scripts/plot_layout.py` from the GDS that the script writes (`make layout-plot`).

## Placement

- The storage cascode (60/2 um, four 15 um fingers) fills the left column. Its three source stripes carry drain1 and its two inner stripes carry the bus.
- T1 (8/2 um, two fingers) sits at the bottom of the right column. Its drain is the shared centre stripe and both sources run down to the ring, so the device is symmetric about its drain.
- The track switch (1/0.45 um) sits at the top of the right column, level with the end of the bus strap. Its bus stripe faces the cascode and its gate stripe faces away.
- CM (11.5 x 11.5 um) is centred over the cascode. Its bottom plate (Metal5) is the storage gate and its top plate (TopMetal1) is amp.
- The middle of the right column is left free for the booster of the regulated cascode.

Every device has its gate contacts on one poly strap outside Activ. Sources and drains are 0.34 um wide at the ends of a device and 0.38 um between fingers, with the sources outside where ng is even. These are the widths that the kit's MOS subcircuit assumes, so the extracted junction areas equal those it computes from w and ng for the schematic. Each device is one row of the `DEVICES` table in the script (w, l, ng, nets and the side of the gate strap), so a device can be resized there and the placement follows.

## Bus and storage gate

The bus and the storage gate are the two nets whose coupling matters, because bus-to-gate capacitance sets the capacitive part of the output conductance. They are kept apart as follows:

- The bus runs on a Metal2 strap along the top of the cascode and ends on the switch's bus stripe.
- The gate runs on Metal1 from the switch's far stripe down to T1's gate strap, on the side of the switch away from the bus, and climbs to the Metal5 plate through a via stack outside the shield.
- A Metal3 plate on vss lies under CM's Metal5 plate and over every bus wire, and it is tied to the ring on the left side.

In the C extraction (`signoff extract`) the bus-to-gate capacitance is 0.08 fF with the shield and 0.40 fF with the shield removed. The shield raises the gate's capacitance to vss from 5.6 to 9.0 fF, against 200 fF of CM. A Metal4 shield gave the same bus coupling with 16 fF on the gate, so the shield is on Metal3.

## Substrate ties

The ring is P+ Activ with contacts at a 0.36 um pitch on all four sides, so no N+ Activ is more than about 10 um from a tie (LU.b allows 20 um). The ring is the only substrate tie and carries the vss port.

## Ports

| Port | Layer | Place |
|---|---|---|
| bus | Metal2 | strap over the cascode drains |
| gate | Metal1 | gate route at the via stack to CM |
| amp | TopMetal1 | CM top plate |
| vcn | Metal1 | cascode gate strap |
| phi | Metal1 | switch gate strap |
| vss | Metal1 | substrate ring |

Every label is a text on the metal's label purpose (datatype 25) in the top cell. The kit's KLayout LVS deck reads port names from that purpose, and so does the sign-off's extraction.

## Checks

`signoff run signoff/sc_memcell.toml --only drc,lvs,pex` passes with zero DRC errors from the kit's deck and an LVS match. The extracted netlist holds one line for each finger (w = 15 um for the cascode, 4 um for T1) with Magic's junction areas, and the C-only wiring capacitance.

| Run, memory cells extracted | Corner | Figure |
|---|---|---|
| copy bench, sc_memcell configuration | tt | copy.error_na 12.7 nA |
| copy bench, sc_memcell configuration | slow | copy.error_na 10.0 nA |
| copy bench, sc_memcell configuration | fast | copy.error_na 11.9 nA |
| copy bench, slimcopy configuration | tt | copy.error_na 12.7 nA |
| loop bench, slimcopy configuration | tt | pm_track 77.2 deg, pm_hold 71.0 deg |

These are single `signoff sim` runs made while drawing, against 12.6 nA of copy error and 77.2 and 70.7 degrees on the schematic at tt. The other benches, and sf and fs, were not run on the extracted cell. The loop bench finds the track switch in the extracted netlist as the only MOS gated by phi, so its loop break works unchanged.

The planted layout fault `tests/faults/bus_via_on_gate.patch` lands the bus strap's Via1 on the switch's gate stripe. LVS catches it (the ports bus and gate are shorted).
