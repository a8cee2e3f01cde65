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

## The track-regulated load, restored

The track-regulated load is back in sc_miller (T4 8/1 um, T6 on vb6, Ib into Y, T5 a transmission gate from Y to T4's gate, Sb and the clamped slew path), with the solver setting `noopiter` in the configuration. Two changes follow from it: the vcl line is raised so that the bias generator keeps its headroom at the slow corner, and C4 grows from 1.5 to 2.5 pF, which divides T4's gate error in hold. Every figure below comes from a `signoff sim` run with sc_memcell extracted and the other cells on the schematic, unless it is named as an own deck. Run folders are under `build/runs/A/`.

### vcl line

At slow the vcl stack put vcl at 0.747 V, so the vcl sink's cascode xn3c kept 0.104 V above VDSsat at 3.0 V and only 5 mV at the trough of the ripple (2.9 V). The vbp sink's cascode xn1c had the same problem on pd (0.168 V at 3.0 V, 0.066 V at 2.9 V). We changed four devices:

- xpl1 is now 2.6 um long, which puts vcl at 0.866 V at slow.
- xpl2 is 1.05/0.4 um, at the density of T4's cascode, so that T4's VSD follows the VSD of xpl1 over the corners.
- T4's cascode xm4c is 20/0.4 um on two fingers. The short channel lowers its VSG by about 0.09 V against 24/0.5 um, so T4 keeps its headroom under the raised vcl with a smaller drain on D3.
- xn1c is 6/0.5 um on two fingers, which lowers its VDSsat with the same drain area on pd. xcx1 grows from 8.3 to 9.4 fF to match, since the cascode's larger gate overlap adds to pd's load.

Headroom (VDS - VDSsat) at slow, with both phases high and each cell tracking 30 or 70 uA. The margins bench stopped in its hold deck at slow when these were read, so they come from an own operating-point deck with the margins bench's stimulus, at 3.0 V and at the ripple trough (2.9 V), folder `hr_t1_slow`:

| Device | 30 uA, 3.0 V | 70 uA, 3.0 V | 30 uA, 2.9 V | 70 uA, 2.9 V |
|---|---|---|---|---|
| xn0, reference sink | 0.116 | 0.116 | 0.116 | 0.116 |
| xn0c, its cascode | 0.360 | 0.360 | 0.360 | 0.360 |
| xn1 and xn1b, vbp sink | 0.117 | 0.117 | 0.117 | 0.117 |
| xn1c, its cascode | 0.208 | 0.208 | 0.106 | 0.106 |
| xn2, vcp sink | 0.102 | 0.102 | 0.101 | 0.101 |
| xn2c, its cascode | 0.267 | 0.267 | 0.168 | 0.168 |
| xn3, vcl sink | 0.104 | 0.104 | 0.103 | 0.103 |
| xn3c, its cascode | 0.223 | 0.223 | 0.123 | 0.123 |
| T4, master | 0.571 | 0.255 | 0.571 | 0.253 |
| T4, slave | 0.554 | 0.275 | 0.553 | 0.275 |

All values are in volts. A transient with the ripple on (folder `hr_tran_slow`) gives the same minima within 1 mV. The sinks sit on the cascode line vbc, which is referenced to ground, so only the cascodes whose drains follow vdd (xn1c, xn2c, xn3c) lose headroom at the trough. The same deck at sf, tt, fast and fs leaves every sink and cascode above 0.10 V and T4 above 0.26 V. The lines bench reads 79.6 and 66.9 degrees (s1 and pd loops) at slow and 77.2 and 61.5 degrees at fast (`lines_t1_slow`, `lines_t1_fast`).

Line movement at slow for 100 mV at 1 MHz, peak to peak, from the `line_ripple` block run, and one I0 source from `source_ripple`:

| Circuit | vdd - vcl | vdd - vbp | vdd - vcp | one I0 source |
|---|---|---|---|---|
| commit 7549b88 (`lr_head_slow`) | 76 uV | 30 uV | 45 uV | |
| scratch sizes before the change (`lr_start_slow`, `sr_start_slow`) | 304 uV | 31 uV | 53 uV | 3.3 nA |
| vcl raised (`lr_final_slow`, `sr_final_slow`) | 59 uV | 31 uV | 43 uV | 2.5 nA |

With these sizes and C4 still at 1.5 pF the ripple row read 27.9 nA at tt and 29.4 nA at slow (bench runs of `split_t1`), against 25.8 and 27.0 nA with the scratch sizes. The cause of that rise was not traced.

One I0 source reads 2.4 to 2.9 nA over the five corners with the new xcx1, against 2.6 to 3.3 nA before (own runs of the `source_ripple` deck, folders `sr_x2.5_CORNER` and `sr_start_CORNER`).

### Strays on D3 and T4's gate

In hold Y joins D3 through Sb, so the stray of D3 counts every capacitance from D3, Y and Sb's middle node to vdd, vcl, the pMOS wells and the inverted phase (at vdd in hold). We read it from an ac run of each device at its slow operating point with every such node driven together (own deck, folder `d3_w20_2`):

| Device | Stray |
|---|---|
| T4's cascode xm4c (drain junction in its vdd well, overlap to vcl) | 5.9 fF |
| slew path output xabp (drain at Y) | 1.5 fF |
| Ib cascode xmibc (drain at Y) | 0.9 fF |
| Sb, both devices | 0.4 fF |
| T5's pMOS half (Y side) | 0.15 fF |
| sc_memcell, extracted D3 to vdd | 0.01 fF |
| total | 8.8 fF |

The target is 5 fF, so D3 is 3.8 fF over it. The scratch cascode (24/0.5 um, four fingers) gave 7.3 fF on its own and 10.2 fF in all. The cascode's drain junction carries about 80 % of its share, so only a narrower cascode can close the gap, and that costs T4's headroom. T4's gate carries 0.40 fF to ground in hold: 0.2 fF of wire, 0.10 fF of T5's nMOS junction and 0.10 fF of its overlap to the grounded phase. That is exactly the target.

### Split of the held ripple

`scripts/ripple_split.py` now splits T4's gate in hold by its parts. Each study keeps the stand-ins above it and adds one more:

- T5's nMOS half gets no drain junction on T4's gate;
- an ideal switch cuts T5 from T4's gate 3 ns after the raw phase falls, so T5's leakage and its overlap to the grounded phase no longer reach the gate in hold while the charge of its opening edge stays on C4;
- T5's nMOS half, then its pMOS half, becomes an ideal switch, which takes that half's opening edge away;
- a second capacitor equal to C4 doubles C4, which shows what is left that scales with gm4 against C4.

The ideal switches are behavioural conductances with a cubic turn-on, because ngspice's switch element stopped the bench on "timestep too small". C4's bottom-plate load xwc4 sits across the bench's ideal supply, so it has no path into the held current in these benches and gets no study.

With C4 at 1.5 pF (folder `split_t1`):

| Study | tt: ripple_na (0 / 90 deg) | slow: ripple_na (0 / 90 deg) |
|---|---|---|
| the ripple bench as built | 27.9 (10.5 / 27.8) | 29.4 (8.4 / 28.4) |
| vbp and vcp ideal | 23.9 (9.8 / 23.8) | 25.7 (8.5 / 24.4) |
| every bias line ideal | 21.9 (7.5 / 21.3) | 23.5 (10.2 / 22.9) |
| every line ideal, T4's gate load moved to vdd | 19.0 (7.2 / 18.4) | 20.4 (9.2 / 19.7) |
| as above, I0 sources on a clean supply | 22.1 (11.7 / 19.5) | 23.3 (9.7 / 21.2) |
| as above, T5's junction on T4's gate removed | 21.0 (11.5 / 18.3) | 22.0 (9.5 / 19.8) |
| as above, T5 cut from T4's gate by an ideal switch in hold | 19.6 (11.2 / 16.8) | 20.5 (9.2 / 18.4) |
| as above, T5's nMOS half an ideal switch | 18.0 (11.0 / 15.8) | 20.0 (9.6 / 17.9) |
| as above, T5's pMOS half an ideal switch too | 13.3 (7.0 / 11.4) | 16.3 (6.3 / 15.0) |
| as above, C4 doubled by a second equal capacitor | 12.3 (5.8 / 11.0) | 15.6 (6.1 / 14.7) |

With C4 at 2.5 pF, the final sizes (folder `split_c25`):

| Study | tt: ripple_na (0 / 90 deg) | slow: ripple_na (0 / 90 deg) |
|---|---|---|
| the ripple bench as built | 23.2 (7.0 / 22.9) | 26.0 (9.1 / 24.4) |
| vbp and vcp ideal | 19.2 (6.4 / 18.7) | 22.0 (9.6 / 19.8) |
| every bias line ideal | 17.3 (6.2 / 16.2) | 20.0 (11.2 / 19.0) |
| every line ideal, T4's gate load moved to vdd | 15.4 (5.6 / 14.4) | 18.1 (10.6 / 17.1) |
| as above, I0 sources on a clean supply | 17.9 (8.6 / 15.8) | 20.0 (7.1 / 18.7) |
| as above, T5's junction on T4's gate removed | 17.2 (8.5 / 15.0) | 19.2 (7.0 / 17.9) |
| as above, T5 cut from T4's gate by an ideal switch in hold | 16.4 (8.4 / 14.1) | 18.4 (6.8 / 17.0) |
| as above, T5's nMOS half an ideal switch | 15.3 (8.4 / 13.4) | 18.0 (7.4 / 16.7) |
| as above, T5's pMOS half an ideal switch too | 12.6 (6.1 / 11.1) | 15.7 (5.9 / 14.7) |
| as above, C4 doubled by a second equal capacitor | 11.9 (4.8 / 10.9) | 15.3 (6.9 / 14.8) |

Read against the plan's budget as the drop in ripple_na that each stand-in gives:

| Path | Budget | tt, 1.5 pF | slow, 1.5 pF | tt, 2.5 pF | slow, 2.5 pF |
|---|---|---|---|---|---|
| I0 and Ib sources (vbp, vcp) | 8 nA | 4.0 | 3.7 | 4.0 | 4.0 |
| vcl and T4's gate in hold, in all | 8 nA | 14.7 | 13.0 | 9.8 | 8.6 |
| of it: vcl, vcn and vb6 lines | | 2.0 | 2.2 | 1.9 | 2.0 |
| of it: wire load on T4's gate (0.2 fF) | | 2.9 | 3.1 | 1.9 | 1.9 |
| of it: T5's nMOS junction on the gate | | 1.1 | 1.3 | 0.7 | 0.8 |
| of it: T5 in hold (leakage, overlap to the grounded phase) | | 1.4 | 1.5 | 0.8 | 0.8 |
| of it: opening edge of T5's nMOS half | | 1.6 | 0.5 | 1.1 | 0.4 |
| of it: opening edge of T5's pMOS half | | 4.7 | 3.7 | 2.7 | 2.3 |
| of it: what is left that scales with gm4 against C4 | | 1.0 | 0.7 | 0.7 | 0.4 |
| junctions on the buses (I0 sources on a clean supply) | part of 8 nA | -3.1 | -2.9 | -2.5 | -1.9 |
| D3 and Y in track, D3 in hold, left with every stand-in | 6 nA and part of 8 nA | 12.3 | 15.6 | 11.9 | 15.3 |

All figures are in nA, and a negative drop means that the figure rose when the stand-in was added. The parts do not add in a straight line, since the 0 and 90 degree runs combine by root sum of squares and the bus junctions partly cancel the gate side. At the wire's rate of about 14 nA per fF, T5's overlap to the grounded phase (0.10 fF) accounts for the whole of T5's part in hold, so its leakage is negligible, and its junction (0.10 fF) gives the expected 1.1 to 1.3 nA.

The largest part of T4's gate is the opening edge of T5's pMOS half. Its gate is driven by the inverter on the stage's own supply, so the edge that opens it swings to vdd at that instant. This is consistent with the earlier finding that moving the nMOS half's gate level changed nothing. The next part is the wire load on the gate, which is already at the plan's 0.2 fF.

### C4 at 2.5 pF

We took one step against these parts. C4 grows from 1.5 to 2.5 pF (40.8 um square), which divides the edge charge and the drift in hold alike, and its bottom-plate load xwc4 grows with its area to 21.7 fF. T4's gate keeps 0.40 fF to ground. Settling at slow did not move at 2.0 and 2.5 pF and reached 190 ns at 85 C with 3.0 pF, so 2.5 pF keeps 50 ns of margin.

| Row | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| ripple_na (0 / 90 deg) | 23.2 (7.0 / 22.9) | 26.0 (9.1 / 24.4) | 22.3 (6.7 / 22.1) | 24.3 (6.8 / 23.7) | 22.2 (6.1 / 22.0) |
| copy_error (nA) | 5.6 | 4.5 | 7.2 | 7.5 | 3.5 |
| pm_track / pm_hold (deg) | not run | 69.5 / 85.4 | 68.7 / 79.0 | not run | not run |

T4's gate parts fell by about the ratio of the two capacitors, from 14.7 to 9.8 nA at tt and from 13.0 to 8.6 nA at slow, and the row fell from 27.9 to 23.2 nA at tt and from 29.4 to 26.0 nA at slow. It is now under the 30 nA aim at every corner and above the 20 nA stretch aim at every corner. The path left once every stand-in is in place (D3 and Y in track, D3 in hold) is the largest one, 11.9 nA at tt and 15.3 nA at slow. Settling at slow reads 120 ns at -20 C and 150 ns at 85 C (`settle_c25_s20`, `settle_c25_s85`), the same as with 1.5 pF. The ripple figures at tt and slow are the bench runs of `split_c25`, the others are `ripple_c25_CORNER`, the copy figures `copy_c25_CORNER` and the loop margins `loop_c25_CORNER`. With C4 at 2.0 pF settling read 150 ns at 85 C (`settle_c2_s85`), and at 3.0 pF 190 ns (`settle_c3_s85`).

### vcp and vcl at 3.0 V and 85 C

The sink cascodes of vcp and vcl were widened, vcl raised by about 0.1 V, vcp by about 35 mV, and xcx2 and xcx3 resized (commit de1af61, doc/failures.md). On those cells the 1 MHz part of vdd - vcl reads 51 to 74 uV in the stage at tt, slow and ss, 3.0 V, 85 C, and that of vdd - vcp 16 to 67 uV (scratch copies of the ripple deck, sc_memcell extracted). The row reads 23.5 to 28.0 nA at the five corners, and ripple_slow_hot 31.6 nA with slow transistors at 3.0 V and 85 C, a figure below the peak there (datasheet, Supply ripple).

`make ripple-split` on the cells of de1af61 (commit acf8981 with the script's change for the run folders, sc_memcell extracted, folder `build/records/ripple_split`, not kept):

| Study | tt: ripple_na (0 / 90 deg) | slow: ripple_na (0 / 90 deg) |
|---|---|---|
| the ripple bench as built | 24.5 (6.5 / 23.6) | 28.0 (12.4 / 27.8) |
| vbp and vcp ideal | 19.1 (7.6 / 17.5) | 22.8 (13.9 / 21.5) |
| every bias line ideal | 18.7 (7.6 / 17.3) | 22.0 (13.0 / 20.7) |
| every line ideal, T4's gate load moved to vdd | 16.8 (7.0 / 15.5) | 20.1 (12.3 / 18.8) |
| as above, I0 sources on a clean supply | 19.5 (9.4 / 17.1) | 22.1 (8.2 / 20.6) |
| as above, T5's junction on T4's gate removed | 18.8 (9.3 / 16.3) | 21.4 (8.2 / 19.8) |
| as above, T5 cut from T4's gate by an ideal switch in hold | 18.0 (9.2 / 15.4) | 20.6 (8.0 / 19.0) |
| as above, T5's nMOS half an ideal switch | 17.0 (9.2 / 14.6) | 20.2 (8.5 / 18.5) |
| as above, T5's pMOS half an ideal switch too | 14.3 (7.3 / 12.7) | 18.0 (7.7 / 16.6) |
| as above, C4 doubled by a second equal capacitor | 13.6 (5.6 / 12.5) | 17.4 (9.0 / 16.7) |

Against the split of the 2.5 pF cells above (tt / slow, in nA):

| Path | cells before | cells of de1af61 |
|---|---|---|
| I0 and Ib sources (vbp, vcp) | 4.0 / 4.0 | 5.4 / 5.2 |
| vcl, vcn and vb6 lines | 1.9 / 2.0 | 0.4 / 0.8 |
| T4's gate in hold, wire load to the scaling part | 7.9 / 6.6 | 7.8 / 6.6 |
| junctions on the buses | -2.5 / -1.9 | -2.7 / -2.0 |
| D3 and Y in track, D3 in hold, left with every stand-in | 11.9 / 15.3 | 13.6 / 17.4 |

The resized xcx3 takes most of the vcl line's part away. The sources' part grows by about 1.3 nA, and what is left with every line ideal grows by about 1.7 nA at tt and 2.1 nA at slow. That part holds the lines at their DC levels, and we attribute its growth to the lower VSD of T4 (66 mV less at slow) and of the I0 and Ib devices (about 35 mV less) that the raised vcl and vcp give. T4's gate in hold did not move.
