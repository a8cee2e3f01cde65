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

## Bias generator with quiet lines

The bias generator now holds vbp, vcp and vcl to vdd and vcn to ground:

- The 10 uA reference enters at the common source of seven equal pMOS in their own n-well, gated from the sink line. It splits into the reference, the vcn stack, the cascode line vbc and the booster's two branches without ever meeting vdd.
- Every sink whose drain follows vdd sits under a cascode on vbc, at L = 8 um. A small capacitor from vdd into each cascode's source supplies the current that the sink's drain and its line draw to ground.
- vbp is driven by a pMOS follower in its own n-well from the drain pd of the half-size diode, which sits under a cascode on vcp so that it sees the I0 device's VSD. pd is only 0.7 V above ground at slow, so the vbp sink's cascode is regulated by a booster fed from the reference split.
- vcp and vcl are the diode-connected replica stacks of today, on cascoded sinks. nMOS followers were tried and failed on their body effect (doc/failures.md).
- vcn has no decoupling capacitor, which would hold the T3 cascodes' kicks into the held samples.

The I0 cascode is 12/1 um, which brings the source's own injection into the bus from 7.4 nA to about 2.4 nA with ideal lines. The rig `benches/rig_lines.spice` loads the lines with the rest of the stage (two Ib copies, two T4 cascodes at 8/0.5 um, two T3 cascodes, both boosters' feeds and two T6 gates). The figures come from `signoff sim` runs on the schematic, run folders under `/tmp/runs/biasgen/` (`sr_final`, `lr_final`, `lines_final`). Ripple figures are the peak movement for 100 mV at 1 MHz, read from a transient that resolves about 1 uV.

| Corner | i0_ripple_na | vdd - vbp (uV) | vdd - vcp (uV) | vdd - vcl (uV) | vcn (uV) | vbp loop (deg) | booster loop (deg) |
|---|---|---|---|---|---|---|---|
| tt | 2.61 | 14.0 | 5.0 | 23.5 | 1.0 | 64.4 | 77.5 |
| slow | 3.06 | 15.0 | 22.5 | 38.0 | 1.0 | 66.8 | 78.9 |
| fast | 3.10 | 15.5 | 43.0 | 67.0 | 2.5 | 61.5 | 76.2 |
| sf | 2.72 | 11.5 | 18.0 | 41.0 | 1.5 | 64.2 | 77.9 |
| fs | 2.81 | 17.5 | 10.0 | 13.5 | 1.5 | 64.5 | 77.3 |

Every sink and cascode keeps at least 0.10 V above VDSsat at slow and at fast (the vbp sink 0.117 V and its cascode 0.168 V at slow), and the line levels stay within 50 mV of the first circuit's at every corner. The line_ripple bench ramps vdd from zero, and every line sits within 0.2 mV of its operating point 1 us after the ramp. vb6, fed from vbp by a plain pMOS, still moves 130 to 335 uV.

## What the figures ask for

- CM and D3 in track must drop by a factor of about 35. A loop that holds D3 at a ground-referenced level in track, with a gain of at least 40 at 1 MHz, does that.
- The bias lines must drop by a factor of about 20. One I0 source must stay under about 4 nA, which includes its own bus junction, so the I0 cascode's drain must shrink as well.
- The D3 side in hold is about 40 nA on its own. In hold every femtofarad from D3 to vdd injects its current into T3, and k times that is stored. The main contributors are T4's cascode (drain junction in a vdd well, overlap to vcl) and the ground load on T4's gate (1 fF against 1.2 pF, about 83 uV of VSG4 for 100 mV). Both the cascode's width and the gate line's load are set against this path.

Only tt was run for the split. The corners were run for the I0 source alone.

## The second design, taken back

The design below met the row at tt, fast and fs, but broke the settling row at slow (245 ns at both temperature ends, doc/failures.md), so the stage keeps the first circuit's Miller amplifier and bias generator. Its figures stay here as the record of the attempt.

We kept T4, C4 and T4's gate on vdd and changed the three paths as follows:

- A differential pair in each sc_miller (20 uA tail from iref, pMOS mirror) holds D3 at vd3 in track and drives T4's gate through T5. vd3 is vcn through a 44 kOhm and 0.2 pF filter, near 1.5 V at every corner. C4 is 2.4 pF with a 10 kOhm rhigh in series on its vdd side, which gives the loop its zero near 7 MHz and carries no current in hold.
- The vbp diode senses its own drain pd, and a pMOS follower in its own n-well drives the line. The sinks are cascoded from their own line vbc, set by two weak-inversion diodes fed from vbp, and the reference runs with its cascode on the same line. A small nMOS lifts vbc from vdd when the bias is off. A 14.4 fF capacitor from vdd into the pd sink's cascode source supplies the current that pd's ground load draws.
- The I0 cascode and T4's cascode are 16 um and 32 um (40 um before), which shrinks their drain junctions on the buses and on D3.

T4's headroom sets the vcl stack. With D3 held near 1.5 V, the vcl triode device is sized so that T4 stays out of triode at 105 uA at slow. Operating points of the stage with phi1 high, the master holding 30 or 70 uA (plain ngspice runs with the `signoff sim` headers):

| Corner | Held | VDS T3 | VDS T3 cascode | VSD T4 | VSD T4 cascode | VSG4 | vcl |
|---|---|---|---|---|---|---|---|
| slow, 3.0 V, -20 C | 30 uA | 0.530 | 0.958 | 1.034 | 0.478 | 1.469 | 0.515 |
| slow, 3.0 V, -20 C | 70 uA | 0.463 | 1.022 | 0.915 | 0.600 | 1.894 | 0.515 |
| fast, 3.6 V, 85 C | 30 uA | 0.641 | 0.830 | 1.312 | 0.818 | 1.363 | 0.929 |
| fast, 3.6 V, 85 C | 70 uA | 0.564 | 0.905 | 1.173 | 0.959 | 1.835 | 0.929 |
| fs, 3.6 V, 85 C | 30 uA | 0.647 | 0.858 | 1.337 | 0.758 | 1.472 | 0.784 |
| fs, 3.6 V, 85 C | 70 uA | 0.570 | 0.933 | 1.194 | 0.903 | 1.970 | 0.784 |

All voltages are in volts. At slow with 70 uA, VSG4 is 1.89 V against 0.92 V of VSD, so T4 is close to the edge of saturation. We printed no VDSsat, so the margins are read from the table only.

## Figures of the second design

| Corner | ripple_na | at 0 deg | at 90 deg | i0_ripple_na |
|---|---|---|---|---|
| tt | 32.3 | 22.0 | 26.5 | 6.7 |
| slow | 61.1 | 37.9 | 57.6 | 13.4 |
| fast | 33.7 | 16.6 | 29.3 | 12.1 |
| sf | 54.4 | 27.1 | 51.3 | 7.7 |
| fs | 22.0 | 19.9 | 11.7 | 9.5 |

The ripple figures come from `signoff sim` runs of the ripple bench on the schematic, made while designing. The I0 figures come from `signoff sim` runs of `benches/source_ripple.sp`. The row is met at tt, fast and fs and missed at slow and sf, the two corners at 3.0 V and -20 C. The I0 block run misses its 4 nA target at every corner. It read 1.8 to 8.7 nA before the vcl sink became a plain 8/4 um device, whose gate overlap now couples the rippling vcl into iref.

We did not split the paths again after the change. The attempts and what we think is left are in `doc/failures.md`.

Other rows on the same circuit, from `signoff sim` runs on the schematic:

| Row | Figure |
|---|---|
| copy_error | 8.4 nA at tt, 27.5 nA at slow |
| function and power (sine, tt) | 4.3 nA, 1.217 mW |
| pm_track, pm_hold, pm_lines_deg (loop, tt) | 60.8, 71.8 and 62.1 degrees |
| pm_track, pm_hold, pm_lines_deg (loop, slow) | 61.8, 74.7 and 65.3 degrees |
| pm_track, pm_hold, pm_lines_deg (loop, fast) | 51.8, 77.3 and 57.8 degrees |
| settling (slow, 85 C and -20 C) | 245 ns at both, missed (110 and 90 ns in the first circuit) |

Copy at fast, sf and fs, sine at slow, fast, sf and fs, and loop at sf and fs were not run on this circuit.

## The quiet-line bias generator, kept

The bias generator was rebuilt so that the I0 sources stop following vdd (doc/failures.md, "Bias lines under supply ripple"). The reference current is split by seven equal pMOS in their own n-well, every sink whose drain follows vdd is an L = 8 um device under a cascode on its own line vbc, vbp is driven by a pMOS follower loop from a half-size diode whose sink cascode is regulated, and vcp and vcl are replica stacks on cascoded sinks. A capacitor from vdd into each sink's cascode source supplies the current that the line's ground load draws. The block runs below are `signoff sim` runs of `source_ripple` and `line_ripple` on the schematic (run folders `/tmp/runs/biasgen/sr_final` and `lr_final`), per 100 mV at 1 MHz.

| Corner | one I0 source (nA) | vdd - vbp (uV) | vdd - vcp (uV) | vdd - vcl (uV) | vcn (uV) |
|---|---|---|---|---|---|
| tt | 2.61 | 14.0 | 5.0 | 23.5 | 1.0 |
| slow | 3.06 | 15.0 | 22.5 | 38.0 | 1.0 |
| fast | 3.10 | 15.5 | 43.0 | 67.0 | 2.5 |
| sf | 2.72 | 11.5 | 18.0 | 41.0 | 1.5 |
| fs | 2.81 | 17.5 | 10.0 | 13.5 | 1.5 |

One I0 source now meets the 4 nA target at every corner. With the first circuit's Miller amplifier the stage still reads about 350 nA at tt (`/tmp/runs/biasgen/ripple_final`), close to the 351 nA that the first split gave with ideal lines, so what is left is the CM path in track.

## The track-regulated load, taken back

The third design held D3 in track with a common-gate T6 on vb6 (doc/failures.md, "Track-regulated load" and "Track-regulated load at the slow corner"). With the quiet-line bias generator it read 25.1 to 29.5 nA at tt, fast, fs and sf and 51.9 nA at slow, and it was taken back because its settle deck at slow and -20 C did not finish within the sign-off's time limit.

We split its held ripple at tt with `scripts/ripple_split.py` (`make ripple-split`) on commit 665b543, sc_memcell extracted. Each study removes one more path than the one above it by an ideal stand-in that exists only in the study deck:

| Study, tt | ripple_na | at 0 deg | at 90 deg |
|---|---|---|---|
| the ripple bench as built | 26.7 | 6.9 | 25.8 |
| vbp and vcp ideal | 23.2 | 6.7 | 22.2 |
| every bias line ideal (vcl, vcn and vb6 as well) | 21.6 | 7.6 | 20.4 |
| as above, T4's gate load moved to vdd | 18.5 | 6.7 | 17.4 |
| as above, I0 sources on a clean supply | 20.0 | 8.4 | 18.6 |

Read against the plan's budget, by the drop that each stand-in gives:

| Path | Budget | Drop at tt |
|---|---|---|
| I0 and Ib sources (vbp, vcp) | 8 nA | 3.5 nA |
| vcl, vcn, vb6 and T4's gate in hold | 8 nA | 1.6 nA from the lines, 3.1 nA from T4's gate |
| junctions on the buses | part of 8 nA | none (the figure rose by 1.5 nA) |
| D3 and Y in track, D3 in hold | 6 nA and part of 8 nA | 18.5 to 20 nA left with every other path removed |

At tt the path that is left once the lines and T4's gate are ideal is the D3 side, about 19 nA, against 14 nA budgeted for D3 and Y in track and D3 in hold together. The split at slow, where the row missed, was not run.
