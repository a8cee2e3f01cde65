# Ripple budget

The ripple row asks for at most 40 nA of held output for 100 mV, 1 MHz on the stage supply, read as the root sum of squares of the 0 and 90 degree runs at the same output sample. We split it over three paths, 10 nA each, which leaves 10 nA of margin:

| Path | Budget |
|---|---|
| CM and D3 in track | 10 nA |
| bias lines (vbp, vcp, vcl, T4's gate) | 10 nA |
| junctions on the buses and at D3 | 10 nA |
| total, every corner | 30 nA |

## Paths in the first circuit

We measured the paths of the first circuit at tt on the schematic, before any change. Each path was removed in turn by an ideal stand-in in a copy of the ripple bench, run in plain ngspice with the header that `signoff sim` writes. The stand-ins exist only in those study decks:

- ideal lines: vbp, vcp and vcl are driven by behavioural sources that follow vdd exactly, at the voltages of a second bias generator on a ripple-free supply, and vcn comes from that generator as well;
- ideal D3 loop: T5 joins T4's gate to a behavioural transconductor (60 uS, at most 10 uA) that compares D3 with a fixed 1.5 V, and C4 gets 11 kOhm in series, so D3 is held in track while T4 stays on vdd;
- clean sources: the two sc_pbias cells and their lines are moved to the ripple-free supply, which removes the ripple on the bus junctions of the I0 cascodes.

| Run, tt, schematic | ripple_na | at 0 deg | at 90 deg |
|---|---|---|---|
| first circuit (`signoff sim` of the ripple bench) | 305.3 | 305.3 | 20.4 |
| ideal lines | 350.9 | 266.8 | 228.2 |
| ideal D3 loop | 217.5 | 43.4 | 216.1 |
| ideal lines and ideal D3 loop | 35.9 | 12.9 | 33.5 |
| ideal lines, ideal D3 loop, clean sources | 41.6 | 25.0 | 35.6 |

The paths do not add in a straight line, because at 90 degrees the line path and the CM path nearly cancel in the first circuit. Read one at a time, with the other two removed:

| Path | Held output | Runs |
|---|---|---|
| CM and D3 in track | about 350 nA | ideal lines (350.9 nA) against ideal lines and ideal D3 loop (35.9 nA) |
| bias lines | about 215 nA | ideal D3 loop (217.5 nA) against ideal lines and ideal D3 loop (35.9 nA) |
| junctions and strays at D3 and T4's gate | about 40 nA | ideal lines, ideal D3 loop, clean sources (41.6 nA) |
| junctions on the buses | a few nA, partly cancelling the D3 side | 35.9 nA with the buses rippled against 41.6 nA without |

## One I0 source

The block run `benches/source_ripple.sp` drives one sc_pbias from sc_biasgen into a fixed 1.1 V, with a second sc_pbias loading the lines as in the stage, and prints the peak movement of the output current (`i0_ripple_na`). The output sees about twice this figure, since both sources share vbp and each cell reads its source at two instants a quarter of the ripple period apart.

| Corner | i0_ripple_na, first circuit |
|---|---|
| tt | 127.0 |
| slow | 145.5 |
| fast | 116.2 |
| sf | 143.1 |
| fs | 114.1 |

With vbp and vcp replaced by ideal lines that follow vdd, the same source at tt moves by 7.4 nA. That remainder is the I0 cascode's drain junction to its n-well and its gate overlap, which inject straight into the bus.

## What the figures ask for

- CM and D3 in track must drop by a factor of about 35. A loop that holds D3 at a ground-referenced level in track, with a gain of at least 40 at 1 MHz, does that.
- The bias lines must drop by a factor of about 20. One I0 source must stay under about 4 nA, which includes its own bus junction, so the I0 cascode's drain must shrink as well.
- The D3 side in hold is about 40 nA on its own. In hold every femtofarad from D3 to vdd injects its current into T3, and k times that is stored. The main contributors are T4's cascode (drain junction in a vdd well, overlap to vcl) and the ground load on T4's gate (1 fF against 1.2 pF, about 83 uV of VSG4 for 100 mV). Both the cascode's width and the gate line's load are set against this path.

Only tt was run for the split. The corners were run for the I0 source alone.
