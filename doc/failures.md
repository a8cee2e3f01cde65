# Design failures

Each entry is a failure seen in a simulation of the stage or of a bench, with its cause and the fix. Figures are from the schematic with estimated wire loads, except where a note says that the memory cell was extracted. Figures said to come from the sign-off run are from `signoff run signoff/slimcopy.toml` under `.ci/run` (see the README). The others come from single-bench `signoff sim` runs at the corner named, or from plain ngspice runs of one block where the text says so, made while designing. Their run folders are not kept.

## Gain error from short cascodes

The first sizing used a 1 um storage transistor under 0.5 um cascodes. The sine bench at tt read 78 nA of error and a gain error of -0.38 %. The hv nMOS has a low intrinsic gain at short length (gm/gds near 30 at L = 0.5 um), so each cell's output conductance let the bus swing move the held current.

Fix: the storage transistor, T3 and both nMOS cascodes went to L = 2 um (gm/gds 60 to 100 in the tables), and the pMOS cascodes to 1 um. The sine error fell to 13 nA at tt.

## Transient run twice in batch mode

A deck with `.tran` in the netlist and `run` in its control block ran the transient twice under `ngspice -b`, which doubled the bench time. Each deck now ends its control block with `quit` after `write`.

## Broken stage passed the sine bench

With the slave's track switch wired to phi1d, the sine bench still read 13 nA. The previous stage of the rig is a slimcopy as well, so it carried the same fault and handed over an input of about 20 nA, which the faulty stage then copied closely.

Fix: the sine figures are refused unless the held input samples span at least 90 % of the 40 uA full scale. The sign-off counts a refused run as no catch, so this planted case is still listed as open. A first version of the transfer-switch fault, with the switch 45 um long, was refused in the same way (the input spanned 24.6 uA). The 15 um version leaves about 1 % of the previous sample and fails function_tt with a figure (289 nA in a `signoff sim` run at tt).

## Hold margin of the Miller loop

The loop bench read pm_hold between 45.6 and 48.3 degrees over the five corners, against the 50 degree row, with the crossover at 140 to 200 MHz. T3's cascode (90/2 um, six fingers) put a pole at its source near 200 MHz, from 1/gm of the cascode and its large gate.

Fix: T3's cascode went to 40/1 um in four fingers, at gm/ID 9 from the L = 1 um table. pm_hold rose to 70.2 degrees at slow and 70.7 degrees at tt, and pm_track stayed near 77 to 79 degrees. The sine bench at tt read 12.5 nA with the change.

## Output-voltage sensitivity at the low pin end

The vout bench read 0.209 nA/mV at tt and 0.942 nA/mV at fs against the 0.1 nA/mV row (0.208 at tt and 1.37 nA/mV at fast in the sign-off run), both in the lowest pin step, where the pin is 0.3 V below VBR and the slave holds 70 uA. At fs, 85 C, VBR - 0.3 V is 0.79 V, while the storage transistor needs 0.50 V and its cascode 0.25 V of VDSsat at 70 uA. The cascode then sits 0.05 V inside triode.

The headroom is set by VBR - VDSsat1, which is close to the threshold of T1 whatever its overdrive, since VBR is T1's own gate voltage in track. A wider cascode only buys the difference between its VDSsat and the weak-inversion floor near 0.15 V.

Attempts so far, on the schematic:

1. First cut (T1 8/2 um at gm/ID 4, cascode 60/2 um): 0.209 nA/mV at tt, 0.942 nA/mV at fs.
2. T1 16/4 um (ro doubled) under a 240/2 um cascode near weak inversion, with vcn set from a swept study of the stack alone. The stack alone (plain ngspice DC sweeps with an ideal vcn) reached 0.02 to 0.05 nA/mV at tt, slow and sf, but only 0.07 nA/mV at fs and 0.10 nA/mV at fast at the best vcn. In the whole stage the copy error rose to 63 nA and the settle bench found no track length within 8 nA (245 ns), so the change was taken back.
3. T1 16/4 um under the original 60/2 um cascode and bias: 0.138 nA/mV at tt and 0.684 nA/mV at fs, still in the lowest pin step, while the sine error rose from 12.5 to 18 nA at tt. The change was taken back.

These three attempts kept the plain cascode and are all taken back. The stack was then changed to a regulated cascode (doc/headroom.md). Its attempts, on the schematic, from `signoff sim` runs of the vout bench (run folders under `/tmp/runs/headroom/`):

1. Booster nMOS xmb 0.5/5.5 um: 0.0040 nA/mV at tt (`a1_vout_tt`) but 0.221 nA/mV at fast (`a1_vout_fast`), in the lowest pin step at 70 uA. The booster put T1's drain at 0.68 V at fast, so the cascode sat 0.22 V inside triode and its gm/gds was too low for the booster's gain to make up. A block DC study had shown the level 0.08 V lower, because its parametrised widths were read in metres, not microns.
2. xmb shortened to 5 um, which lowers T1's drain by about 45 mV at every corner: 0.0037 (tt), 0.0022 (slow), 0.0249 (fast), 0.0027 (sf) and 0.0093 nA/mV (fs), runs `a2_vout_CORNER`. T1 stays 0.075 to 0.143 V above its VDSsat at 70 uA and the booster output moves by at most 51 mV over the pin range. This is the design kept.

## Copy error after the regulated cascode

With the regulated cascode the copy bench reads 27.4 to 38.7 nA over the five corners (runs `a2_copy_CORNER`), against 8.5 to 14.4 nA before. The row (40 nA) is still met, the stretch row (20 nA) no longer is. The error is a clean gain error of +0.16 % at tt (32.3 nA at ±20 uA, 0.0 nA at zero), and the sine bench reads the same gain error (32.0 nA at tt, run `a2_sine_tt`).

The vout bench shows why. The first stack had a fitted output conductance of 0.084 nA/mV at tt, and a cell in hold sees its bus move by about 0.2 V between its own VBR and the other cell's VBR at ±20 uA, which is about 17 nA per cell. The copy figure rose by about 20 nA, which matches, so the old output conductance had the opposite sign to the rest of the gain error and hid part of it. The regulated stack has 0.002 nA/mV, so the rest now shows in full. A plain ngspice rerun of the same copy deck at tt with T5 twice as wide (1/0.45 um, run folder `/tmp/runs/headroom/exp_t5`) read 77.1 nA, so T5's charge on C4 is the largest part of what is left. The margin left at fast (1.3 nA) is thin. At the crossing of fast with 3.0 V the copy bench reads 39.5 nA (run `x30_copy_fast`), and sf with 3.6 V reads 31.8 nA (run `x36_copy_sf`). The fix belongs in the Miller amplifier.

Fix: C4 went from 1.2 to 1.5 pF, which divides T5's charge by a larger capacitor. With the cell extracted, the copy bench at fast read 30.1 nA against 38.7 nA, and the settle bench at slow read 110 ns at -20 C and 120 ns at 85 C against 90 and 130 ns (`signoff sim` runs at fast and slow, made while designing). The copy stretch row (20 nA) stays missed.

## Held-current ripple

The ripple bench reads 305 nA at tt in the sign-off run (269 to 339 nA over the five corners) against the 40 nA row. Block runs at tt show three paths from vdd to the held current:

- In track T4 is a diode to vdd, so D3 follows vdd, and CM (D3 to G) carries 0.2 pF times 0.63 V/us into the storage gate. The current is stored in T1 and, through T4, once more in T3. This is the largest path, a few hundred nA at either ripple phase.
- The bias generator's plain sinks let the vbp diode current follow vdd. A lone I0 source under 100 mV of ripple moves by 127 nA peak (vdd - vbp changes by 0.63 mV). At the 90 degree phase this error and the CM error nearly cancel in the first cut, which is why that phase reads only 12.5 nA.
- With both of the above removed, the slave's T4 gate still runs about 0.35 mV ahead of vdd on the steepest slope, and vbp 0.1 mV ahead, which leaves about 50 nA.

Attempts, on the schematic at tt unless stated:

1. CM's plate was switched to vcn in track and to D3 in hold (an nMOS and a pMOS switch on the delayed phase). The 0 degree error fell to 74 nA and the copy and sine errors to about 5.5 nA, but the 90 degree phase then read 202 nA from the I0 sources.
2. The sinks were cascoded. With the cascode gates on vcn and the reference diode unchanged, the figure with the plate was 88 nA, but the sinks then ran at a lower VDS than the reference, I0 fell, VBR dropped to 1.066 V and the copy bench found a bus 0.84 V from VBR at a phase end. With a stacked reference diode biasing the cascodes, and narrow cascodes to keep vbp's capacitance to vss small, a lone I0 source moves by 23 nA (a plain ngspice run of the bias generator and one source). With the switched plate as well, the ripple figure fell to 64 nA (50 nA at 0 degrees, 39 nA at 90 degrees), with copy 8.6 nA and sine 8.9 nA at tt. The cascoded sinks alone, without the plate, read 372 nA, because the cancellation at 90 degrees is lost.
3. With the plate scheme, D3 returns to vcn in every hold, so it moves by 0.1 to 0.3 V between track and hold, and by an amount that follows VSG4 and so the signal. At slow the Miller gain is too low to hide that step, and the copy and sine errors rose to 69 nA and 67 nA (gain error -0.30 %). The loop bench read pm_hold of 36 degrees at slow for the 70 uA cell, with the plate switch off at the DC operating point that the bench finds for D3. A capacitor of 50 fF from D3 to balance its junctions made the tt ripple figure worse, 94 nA to vss and 69 nA to vdd, against 64 nA without it. With the first cascoded sinks, a narrower T4 cascode raised it to 161 nA.

None of these changes is kept, because each one breaks a row that the first cut meets. A fix needs the plate scheme with more Miller gain at slow (T3's VDS is only 0.45 to 0.53 V there), the cascoded sinks with room for the vcl sink at 3.0 V (vcl sits at 0.85 V at slow), and an explanation of why the pMOS bias lines still run ahead of vdd.

## Held-current ripple with the D3 loop

The second design follows the path budget in `doc/ripple_budget.md`. In track a differential pair holds D3 at vd3 (vcn through an RC filter) and drives T4's gate through T5, with a kit resistor in series with C4 for the zero. The vbp diode senses its own drain and a pMOS follower drives the line, the bias sinks are cascoded, and the I0 cascode and T4's cascode are narrower so that their drains load the buses and D3 less. Attempts of this design, on the schematic at tt unless stated:

1. D3 loop alone, first-cut bias generator, zero resistor 10 kOhm (`signoff sim` ripple bench, tt): 213.1 nA, of which 211.9 nA at 90 degrees, the I0 sources through vbp as the budget said. The loop bench read 50.1 degrees for the T4 loop at tt. A 16 kOhm resistor put it at 60.0 degrees.
2. vbp follower loop, sinks cascoded on iref behind a 44 kOhm drop (a wide-swing reference), I0 cascode and T4's cascode from 40 um to 16 um. The I0 block run first read 101 nA, because the sink cascode sat at the edge of triode and turned the 100 mV swing of the diode drain pd into current. With the cascodes moved to vcn the full stage read 150.6 nA. An ac run of the stage at 1 MHz showed why: vcl moved 3.7 mV for 100 mV (its plain 5 uA sink, and T4's cascode gate now loads it against a quiet D3), and the sink cascodes coupled 0.65 mV onto vcn and so onto vd3. With C4 at 2.4 pF and the 10 uA amplifier the stage read 286 nA, so that step was taken back at once.
3. vcl sink cascoded and its stack at 10 uA, the sink cascodes on their own line vbc, and a 14 to 20 fF capacitor (xcx) from vdd into the pd sink's cascode source, which feeds the current that pd's ground load draws. With vbc from a resistor copy of the reference the stage read 63.6 nA, but the I0 block run read 49 nA at slow and 19.6 nA at fast, because the rhigh spread at the passive corners moved the sinks' VDS by about 0.15 V. With the reference cascode on vbc and vbc from two weak-inversion diodes the I0 block run read 1.8 to 8.7 nA over the corners and the stage 59.2 nA. C4's series resistor was moved to the vdd side of C4, since the model warned of its body voltage when the body sat on vdd (59.8 nA, no change).
4. C4 at 2.4 pF with a 20 uA amplifier and a 10 kOhm zero resistor: 53.0 nA at tt, T4 loop 59.5 degrees, line loop 62.1 degrees. The other corners then showed 131.3 nA at slow and 46.8 nA at fast, and the copy bench read 32.4 nA at tt and 33.7 nA at slow (12.6 and 14.4 nA in the first circuit). Operating points at slow with 70 uA held gave VSG4 = 1.97 V and VSD4 = 0.61 V, so T4 was in triode at 105 uA. The wider vcl triode device of attempt 3 had taken 0.1 to 0.15 V from T4's VSD, which the first circuit hid because T4 was a diode in track. A triode T4 loses its output resistance, so the Miller gain fell (copy error) and vcl ripple reached T4's current in hold. T4's cascode went to 32 um (lower VSG), the vcl triode device to 0.6 um, and the vcl sink back to a plain device (L = 4 um), since the cascoded sink itself went into triode at slow with vcl near 0.4 V. With these the stage reads 32.3 nA at tt and 61.1 nA at slow, and copy 8.4 nA at tt. This is the state handed back, and its ripple figures at every corner are in `doc/ripple_budget.md`.

The settle bench then failed at slow, at both 85 C and -20 C: no track shorter than the full 245 ns came within 8 nA, where the first circuit read 110 ns and 90 ns. The bench's own reference runs (full tracks) already differ by 9.7 nA at -20 C and 0.9 nA at 85 C. Two changes did not move it. C4 back at 1.2 pF with the 10 uA amplifier still read 245 ns. A wider vcl triode device (0.75 um), which gives T4's cascode 0.25 to 0.39 V at slow and 85 C instead of 0.17 to 0.31 V, also read 245 ns and raised the slow ripple figure to 70.5 nA. The cause was found later (see "Settling with the D3 loop" below). Operating points at slow and 85 C show the stack does not fit at 3.0 V with D3 held at vcn (1.61 V hot): T4 needs about 1 V of VSD at 105 uA when cold, and T4's cascode runs out of room when hot because the vcl triode drop grows with temperature. A lower D3 level (near 1.1 V, which needs a pMOS input pair) is the change we would try first.

The row still misses at slow. What is left, from the budget runs and the ac runs:

- T4's gate line in hold. Its ground load (1 fF of wire and T5's junction) against C4 sets VSG4, and T4's current reaches the held output at k. In a study run with ideal lines and C4 at 1.2 pF, removing the 1 fF wire load took the figure from 40.5 nA to 29.4 nA.
- The D3 side in hold. T4's cascode drain junction and its overlap to vcl, and the pair's overlap to its mirror node, all tie D3 to vdd, and T3 absorbs their current.
- The I0 line, 6.7 to 13.4 nA per source over the corners. The cancellation of pd's ground load holds only within about 20 % of xcx, and the plain vcl sink's gate overlap couples vcl into iref.
- vcl, whose plain sink turns the supply swing into a line error that T4's output conductance passes on in hold.

The next step we see is to take pd's ground load down at its source rather than cancel it, to give vcl a loop like vbp's, and to give T4's gate line a shield that moves with vdd.

## Buses slew in the non-overlap gaps

In the 4 ns gaps both switches of a bus are open, so the bus carries the whole signal current into its own small capacitance. The copy bench saw the buses 1.4 to 1.6 V from VBR in the gaps at every corner run, against the 0.15 to 0.2 V in the plan, and the first vout bench voided its own run on that check. The held values recover before the end of the phase, where the benches now check that source and bus nodes are within 0.5 V of VBR. The swing itself is not fixed and stays listed. A bus capacitor would limit it, at the cost of the storage loop's speed.

## Gate load of the memory cell's shield

The first layout of sc_memcell, with the plain cascode on vcn, put a vss shield on Metal4 under CM's Metal5 plate, to keep the plate away from the bus wiring below. The C extraction (`signoff extract signoff/sc_memcell.toml sc_memcell`) gave 0.08 fF from bus to gate, against 0.40 fF with no shield, but 16 fF from the gate to vss, against 5.6 fF with no shield.

Fix: the shield moved down to Metal3, which is farther from the plate and still above the Metal2 bus strap. The bus-to-gate capacitance stayed at 0.08 fF and the gate's load to vss fell to 9.0 fF. The kit's DRC and LVS passed on both versions.

## DRC and LVS of sc_memcell

LVS matched on every run of `signoff run signoff/sc_memcell.toml --only drc,lvs,pex`. The kit's deck failed once, on M1.d (Metal1 area under 0.09 um²). When the booster was added, each gate's Metal1 was inset 0.15 um from the ends of its poly strap, so that source and drain stripes can run past the strap to their routes. On the 0.45 um track switch that left 0.26 x 0.26 um of Metal1. Fix: a gate too short for the inset keeps Metal1 along the whole strap.

## Loop and noise benches on the extracted memory cell

With the regulated stack drawn and extracted, `signoff sim signoff/slimcopy.toml loop --corner tt` and the noise bench stop before simulating: "expected one cascode on the bus beside the track switch, found 2". Their netlist edit breaks the booster at the cascode's gate and looks for exactly one MOS other than the switch with a pin on the bus. Magic writes each finger as its own device, so the two-finger cascode appears as two lines (`X1 drain1 boost bus vss sg13_hv_nmos ... w=15u l=1u` and `X8 bus boost drain1 vss sg13_hv_nmos ... w=15u l=1u`), with drain and source in either order. A fix is a search that accepts every MOS on the bus that shares one gate. With the plain cascode drawn earlier, which had no booster to break, the loop bench ran on the extracted cell and read 77.2 and 71.0 degrees at tt. Fix: the booster break now takes every device on the bus beside the switch, provided they share one gate, and moves all their gates. The loop bench then read 77.5, 71.1 and 81.9 degrees (pm_track, pm_hold, pm_booster) at tt on the extracted cell (`signoff sim` loop at tt, before the D3 loop was merged).

## Transient operating point

Every transient deck reached its operating point only through ngspice's transient fallback, because the storage gates and T4's gates float at t = 0 with both phases low. Fix: the rig holds both phases high until tclock/2 (the settle bench's own slave phase too), so every memory is a diode at t = 0. The operating point then converges by gmin stepping, and the copy bench at tt read 12.614 nA against 12.6 nA before (`signoff sim` at tt, first circuit). The extractor takes an overlap that starts at the record start as this start-up and still refuses any later overlap.

## Stack prints of the vout bench on the extracted cell

The vout bench read VDSsat of T1 and its cascode through device probes (`@n.xdut.xcells.xm1.nsg13_hv_nmos[vdss]`). With sc_memcell extracted the devices are renamed, the probes fail and the run gives no figure, which `make crossings` showed at slow 3.6 V, fast 3.0 V and sf 3.6 V. Fix: the bench prints node voltages only (T1's VDS, the cascode's VDS, the booster output, vdd less the bus), and the margins bench gives VDSsat in track, with extracted devices named by their schematic names. The vout bench then read 0.0318 nA/mV at tt with the cell extracted (`signoff sim` at tt).

## Crossings of the second design

`make crossings` on the merged second design (regulated cascode, D3 loop, vbp follower loop) found two cases outside the locked corners:

- slow and cold at 3.6 V: copy error 59.2 nA against the 40 nA row. At 3.0 V the slow corner reads 27.5 nA.
- fast and hot at 3.0 V: the reference and sink nMOS of sc_biasgen (xn0, xn1, xn2) sit 29 mV inside triode, since vbc (two weak-inversion diodes) leaves too little VDS when hot, and T4's cascode sits at the edge of saturation (-36 mV at 30 uA). Copy still reads 23.1 nA there and pm_track 51.2 degrees.

That design was taken back (see "Settling with the D3 loop"). On the circuit kept, with C4 at 1.5 pF, `make crossings` met every row at every crossing (19.9 to 31.0 nA of copy error, at most 0.028 nA/mV), and doc/crossings.md holds that record.

## Settling with the D3 loop

The second ripple design (a differential pair holding D3 in track, C4 at 2.4 pF with a 10 kOhm zero resistor, the vbp follower loop) read 245 ns on the settle bench at slow, at both 85 C and -20 C, so no track length settled, against 110 and 90 ns before. Copies of the deck that save the slave's inner nodes showed three causes:

- In hold, C4's node c4 relaxes to vdd through the zero resistor and carries g4 with it, so any voltage left on the resistor at the end of a track moves VSG4. The slewing tail leaves about 0.2 V there, and RC4 is about 29 ns. This is the slow one-sided tail at -20 C (1103 nA at 100 ns, 91 nA at 200 ns).
- At 85 C T5 drops about 1.2 V and passes only a few uA. Its resistance lies outside the zero resistor, so the loop is under-damped and rings (errors of several uA of both signs up to 160 ns).
- vd3 was vcn filtered, and T3's cascode gates kick vcn by about 0.15 V at each track start. D3 follows into the storage gate through CM.

Attempts, all at slow on the schematic: a 20 kOhm resistor (ringing gone, but about 1 uA left even on full tracks), vd3 from its own copy of the vcn stack (flat within 1 mV after 60 ns), 6 kOhm with that copy (245 ns, rings harder), 10 kOhm with that copy (245 ns, and ripple at tt rose from 32.3 to 33.1 nA). The zero resistor cannot be small enough for the cold tail and large enough against T5's resistance when hot.

Fix: the D3 loop and the bias-line loops were taken back, since the settling row was met before them and must stay met. Their best ripple figures (32.3 nA at tt, 22.0 to 61.1 nA over the corners) and the I0 block run (6.7 to 13.4 nA) stay on record above. A next design needs a zero that is not in series with C4 in hold, a T5 that conducts when hot, and a vd3 that the cascode gates do not kick.

## Fault patch after the port change

A `signoff run --only faults` after the memory cell took its new ports (bus gate amp phi vss vdd vbp) reported that the slave-track fault patch no longer applied, since its context line still held the old instance. The sign-off counts that as an error of the fault, not a catch. Fix: the patch was rebased on the new instance line. It applies again and is still not caught, for the reason in signoff/pending.

## Direct bench for the slave-track fault

The direct bench feeds the stage from the steered source alone, so that a fault of the stage cannot hide in a source stage that carries it too. Its runs are `signoff sim` runs at tt with sc_memcell extracted, in run folders under `/tmp/runs/direct/`.

- A continuous full-scale sine at 3/32 of the clock read 364.7 nA against the 100 nA row (`a1_clean`), with an error in quadrature with the input. The input moves while the master tracks, so the held sample lags the input read 3 ns before the phi1 edge. Fix: the source gives held sine samples that change in the middle of phi2, as a previous stage would. The clean stage then read 28.1 nA, nearly all gain error (0.127 %, `a3_clean`).
- The first deck with those samples stopped in ngspice (`a2_clean`), because numparam knows no `pi`. Fix: the step angle is written out.
- The faulty stage drives iin, the slave bus and iout 1.29 to 2.14 V away from VBR at the end of phi2 (`a1_patched`, `a3_patched`), since in phi2 the two cells on the joined bus hold currents that do not add up to the two sources. A check that prints an ngspice error, as the copy bench does, would void that run, and the sign-off counts a voided run as no catch. Fix: the extractor reads the source and bus nodes at the phase ends and prints their largest distance from VBR as a figure, which the direct_bus row holds within 0.5 V. The clean stage reads 0.131 V, the faulty one 2.14 V.

With the steering switches on the raw phases, which stop the input about 1 ns before the master's track switch opens, the clean stage read 27.2 nA against 28.1 nA on the delayed phases (`x1_rawphase`), so at tt the order of the two edges is worth about 1 nA. The bench keeps the delayed phases, since they match a previous stage.

On the final bench the clean stage reads 28.1 nA and 0.131 V (`final_clean`), and the stage with the slave's track switch on phi1d reads 22395 nA and 2.14 V (`final_patched`, the fault patch applied to a copy), so the fault fails direct_function with a figure. The row runs at tt alone, but the clean stage also reads 23.9 to 33.7 nA at slow, fast, sf and fs (`corners_a`, `corners_b`), and the faulty one 22396 nA at slow and 22395 nA at fast (`corners_patched`).

## Bias lines under supply ripple

The bias generator was rebuilt so that vbp, vcp and vcl follow vdd and vcn holds still against ground. The attempts below are all on the schematic. The study runs are plain ngspice decks with the header of a `signoff sim` run, the generator, both I0 sources and the line loads of `benches/rig_lines.spice`, in `/tmp/runs/biasgen/study/`. Figures are per 100 mV of ripple at 1 MHz.

- nMOS source followers for vcp and vcl, each gate on the replica stack's drain one VGS above the line, with the dominant pole on that node (0.6 pF and 0.3 pF to vdd): vcp moved 5.5 mV and vcl 6.1 mV against vdd at tt, and with 0.1 pF 1.4 mV and 2.6 mV. The follower's bulk is on vss and its source sits 0.9 to 1.2 V above it, so its source follows its gate by only about 0.8. At 1 MHz the sense node is held to vdd by its capacitor, so the line lags vdd by about a fifth of the ripple, and a loop gain of 10 to 50 at 1 MHz leaves millivolts. An nMOS level shift in the vbp loop, tried to lift the sense node away from the sink, failed the same way (vbp 1.5 mV at tt). Fix: vcp and vcl stay diode-connected replica stacks, now on cascoded sinks, and a capacitor from vdd into each sink's cascode source supplies the current that the line's ground load draws (5 to 42 uV for vcp, 12 to 66 uV for vcl over the corners, `line_ripple` runs in `/tmp/runs/biasgen/lr_v9`).
- vbp follower loop with a plain cascoded sink on pd: pd sits only 0.73 V above ground at slow, so the sink cascode runs at 0.27 V and its output resistance lets the sink current follow vdd. vbp moved 15 to 53 uV against vdd even at 1 kHz, one I0 source 8.7 nA at slow. Fix: the sink's cascode is regulated by a booster fed from the reference split, after which the 1 kHz figure is 0.4 to 0.9 uV.
- First cut of the rebuilt generator, before the compensating capacitors: one I0 source moved 8.3 to 16.9 nA over the corners (`signoff sim` of `source_ripple`, `/tmp/runs/biasgen/sr_v3`), most of it from the ground load of pd (about 15 fF behind a 25 uA sink) and from vcp (0.5 mV through the I0 device's output resistance).
- The booster loop first read 27.7 degrees of margin at 113 MHz at tt (`lines` bench, `/tmp/runs/biasgen/lines_v9`), since its output node carried only the cascode gate. Fix: 24 fF from the booster output to vss, 77 degrees at 20 MHz.
- vcn decoupled to vss by 0.49 pF: the vout bench read 0.386 nA/mV at tt (`/tmp/runs/biasgen/vout_v9`), with the worst step where the input level changes. The other cell's T3 cascode kicks vcn by a few mV while it tracks the new level, and the capacitor held the kick for tens of ns behind the stack's 70 kOhm, into the held sample of the cell that drives the pin. With 0.1 pF the figure was 0.0152 nA/mV and with no capacitor 0.0058 nA/mV (`vout_cvcn01`, `vout_nocvcn`). Fix: vcn has no decoupling capacitor. Its ripple stays at the 1 uV resolution of the line_ripple bench.
- Settling at slow read 130 ns at -20 C and 150 ns at 85 C (`/tmp/runs/biasgen/settle_final`), against 110 and 120 ns with the first circuit's generator, since the vcn stack now runs at 2.9 uA and recovers more slowly from the T3 cascodes' kicks. With three of the seven split branches in the vcn stack and one in the reference it read 120 and 130 ns (`settle_vcn3`), but the sink line then moved more, one I0 source read 3.4 to 4.7 nA (`sr_final2`), the vcp sink kept only 0.09 V above VDSsat at slow, and the lines took over 1 us longer to start. The two-branch reference was kept, and the row is met with 50 ns to spare.
- A follower current of 10 uA instead of 5 uA, to lower vbp's impedance at 1 MHz, left the vbp sink's cascode 0.11 V above VDSsat at slow and moved one I0 source 3.4 to 3.7 nA there (`sr_xpu_17u`, `sr_xpu_20u`), against 3.06 nA with 5 uA. It was not kept.

## Track-regulated load

The first cut of the track-regulated load (T6 2/1 um on vb6, T5 halves of 0.5/0.45 um, C4 1.5 pF, a slew comparator that drove a pMOS into Y) read 36.1 nA on the copy bench at tt with sc_memcell extracted (/tmp/runs/miller/copy_v1), against 25.2 nA for the previous circuit. Most of T5's channel charge now lands on C4, and the two halves' signal-dependent parts add. Fix: both halves went to the smallest device (0.3/0.45 um nMOS, 0.3/0.4 um pMOS), and the copy bench then read 18.2 nA at tt (/tmp/runs/miller/copy_v3_tt).

On settle decks cut to the first full-length tracks, at slow and 85 C (plain ngspice runs in /tmp/runs/miller/probe), the comparator version overshot T4's gate by about 0.25 V on a falling step (1.99 V against a final 1.76 V), and the storage gate took 170 to 200 ns to settle. At the track start the storage gate drops by about 0.25 V and T3 nearly turns off, so D3 rises to 1.6 to 1.9 V before the path responds. When D3 falls back it pulls the storage gate down through CM, and T4 then follows T3's low current. A weaker or stronger drive into Y, a direct drive onto T4's gate and a wider pMOS half in T5 all left the overshoot near 0.24 V. Fix: the comparator became a mirror that also feeds a clamp at D3, ten times each, so D3 stays within about 0.5 V of its track level and the overshoot fell to 12 mV. The settle bench then read 150 ns at -20 C and 170 ns at 85 C at slow (`signoff sim` runs in /tmp/runs/miller/settle_v3_slow).

With xabn at 1/2 um and the clamp in place, the operating point of the stage with both phases high (the configuration that the loop and margins benches use) failed at slow with 70 uA in each cell (plain ngspice runs in /tmp/runs/miller/op). Gmin stepping, source stepping and the transient fallback all failed. Without the clamp, or with xabn at 0.8/2 um, it converged at every corner. Fix: xabn is 0.8/2 um, and the trip point moved from about 0.11 V to about 0.15 V above D3's track level.

T4's cascode at a fifth of its old width runs at five times the density of the vcl replica, so T4 kept only 0.04 V of VDS - VDSsat at slow with 97 uA. Fix: xpl2 now matches the cascode's density and xpl1 is longer, which gives T4 0.24 V there (same operating-point runs).

The loop bench then stopped at slow (/tmp/runs/miller/loop_v3_slow): the operating point of its phi1 deck at 20 uA, with the held slave's gates tied through inductors, failed in gmin stepping, source stepping and the transient fallback. The same deck converged with the clamp at half its width (five times xabr), and all six decks at slow did. Fix: the clamp is 2.5/0.5 um. The settle and copy figures above were taken with the clamp at ten times xabr.

With the halved clamp the loop bench at slow still gave no figure (/tmp/runs/miller/loop_v4_slow): the phi1 deck at 20 uA ran past the bench's 600 s limit, since each of its ac runs repeats the operating point, which keeps falling back to a transient start. The bench read 61.6 to 62.1 degrees for pm_track at tt, fast and fs. The slow and sf corners are still open.

## Operating point of the stage at slow

With the track-regulated load and the quiet-line bias generator merged, the ripple bench at slow gave no figure (`signoff sim` at slow, run folder `/tmp/runs/me/rv_ripple`): the operating point of the runs that start at 3.0 V failed gmin stepping, source stepping and the transient fallback ("timestep too small", first at node irefp). The settle bench at slow started only through the fallback, and the loop bench at slow timed out. A copy of the ripple deck's netlist with only an operating point (plain ngspice, `/tmp/runs/me/conv`) failed the same way, and converged at once with the clamp devices (xabq, xabr, xabc) removed or with 1 MOhm from the clamp's mirror node abg to vss. With both phases high the slew path carries no current, so abg is fed only by the leakage of an idle pMOS. A 1 GOhm resistor on sbmid and a 20 nA sink on abd did not help.

Fix: a kit rhigh (0.5/300 um, about 0.9 MOhm) from abg to vss. The same operating point converged with 0.5/40 um and 0.5/100 um as well, and the long one was kept, since the resistor steals VGS/R from the clamp's mirror before the clamp conducts (under 0.5 uA at 0.9 MOhm). The ripple, settle and loop benches then ran at slow (`/tmp/runs/me/v1`).

## Margins bench on the new load

The margins bench stopped at slow, fast and sf at 3.6 V with "indexing a scalar", because the hold deck indexed a saved device current in place (`@...[ids][n]`), which ngspice does not allow. It also held the slew path's idle devices to saturation, so the trip source xabs, which sits in triode by design while the path is off, would have set the least saturation margin at -284 mV and hidden a real miss. Fix: each saved current is copied to a vector before it is indexed, and the slew devices are printed without being judged.

## Track-regulated load at the slow corner

With the operating point fixed, the whole track-regulated load (T4 8/1 um, T6 4/1 um on vb6, Ib 10 uA, T5 halves at minimum, Sb on both phases, the slew path with its clamp) and the quiet-line bias generator were run at every corner on commit 665b543, sc_memcell extracted, eight `signoff sim` runs at a time (run folders under `/tmp/runs/me/v1`):

| Bench | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| ripple (nA) | 26.7 | 51.9 | 26.3 | 29.5 | 25.1 |
| copy (nA) | 15.5 | 10.8 | 6.2 | 16.3 | 7.6 |
| sine error (nA) | 15.3 | 10.6 | 6.1 | 16.1 | 7.5 |
| pm_track / pm_hold (deg) | 61.8 / 81.4 | 62.0 / 85.2 | 61.6 / 79.2 | 61.5 / 83.6 | 62.1 / 80.5 |
| power (mW) | 1.123 | | | | |

Settling at slow read 160 ns at 85 C, and the deck at -20 C had not finished after the sign-off's 30 minutes. The cold runs were all slow: ripple 29 minutes, copy 25 minutes, loop 20 minutes and sine 16 minutes at slow, against 7, 5, 4 and 3 minutes at tt. The direct bench read 18.5 nA and model agreement 2.75 nA at tt.

Two binding rows fail, so the load was taken back and the stage keeps the first circuit's Miller amplifier with the new bias generator:

- ripple at slow, 51.9 nA against 40 nA (37.9 nA at 0 degrees, 35.4 nA at 90 degrees). The split at slow was not run.
- settling at slow and -20 C, which gives no figure within the sign-off's time limit. The cause of the slow cold transients was not traced. The first cut at slow (`/tmp/runs/miller/settle_v3_slow`) read 150 ns at -20 C in a deck that finished, with the clamp at ten times xabr and no resistor on abg.

The design is kept in the history at commit 665b543 and is the first recorded attempt of this design. We would look first at the slew path's nodes at -20 C, where a mirror that idles near cut-off can force small time steps, and at the extra held ripple at slow.

## Cold transients of the restored load

The track-regulated load came back from commit 665b543 with two changes made ahead of it: `options = "noopiter"` under `[spice]` in signoff/slimcopy.toml, and the scratch vcl sizes (xpl1 0.4/3.0 um, xpl2 1.2/0.5 um, T4's cascode 24/0.5 um). The cold runs of 665b543 took four to five times as long as tt with the same time steps, and the cause was the solver, not the circuit. Sparse fixes its pivot order at the first Newton iteration of the operating point, with every node at 0 V, and at -20 C the off conductances of small devices fall under `pivtol`, so those diagonals are refused and the factors fill in about ten times.

We ran the settle deck of the restored stage at slow and -20 C, cut to its first three periods, in plain ngspice with `rusage all` and the header that `signoff sim` writes (`build/runs/prof`, not kept):

| Setting | Fill-in non-zeroes | Matrix factor time | Analysis time | Accepted time points |
|---|---|---|---|---|
| default | 24798 | 124.4 s | 162.5 s | 5648 |
| noopiter | 2056 | 4.6 s | 32.4 s | 5644 |

Fix: `noopiter`, so the first factorization happens inside gmin stepping, which every deck of the stage needs anyway. With it the whole settle deck at slow and -20 C read 120 ns in 563 s of wall time in a `signoff sim` run (one thread, `build/runs/s20`), still over the 8 minutes that a deck may take. Its matrix load (device evaluation) took three quarters of the time over 82196 time points. The deck now runs at reltol 1e-5, which halved the time points (43162) and gave the same figures (settle 120 ns, up 110 ns, down 120 ns, reference spread 0.020 nA against 0.023 nA), In `signoff sim` runs at reltol 1e-5 the deck took 369 s at -20 C and 332 s at 85 C and read 120 and 150 ns as before (`build/runs/me`). `make precision` compares the settle deck at its own reltol and at a tighter one.

## Model bench run time

The model bench at tt took 530 s in a `signoff sim` run on the restored load (`build/runs/me/model_tt`): six block decks of about 27 s each, six noise runs and then the whole copy deck of the stage, 5.1 minutes on its own. Fix: the bench's decks run at reltol 1e-5. The same bench then took 335 s and read agreement 2.67 nA against 2.72 nA (`build/runs/me/model_tt_r5`), and `make precision` reruns it at 2e-6.

## Size of C4 on the restored load

With the vcl line raised, the ripple bench at slow read 29.4 nA (8.4 nA at 0 degrees, 28.4 nA at 90 degrees) with C4 at 1.5 pF, most of it T4's gate in hold. A larger C4 divides both T5's opening edge and the drift in hold, and settling at slow bounds it. The settle deck at slow and 85 C read 150 ns with C4 at 2.0 pF and at 2.5 pF and 190 ns at 3.0 pF (`signoff sim` runs, run folders `build/runs/A/settle_c2_s85`, `settle_c25_s85`, `settle_c3_s85`), so 3.0 pF left only 10 ns under the 200 ns limit. C4 is 2.5 pF: ripple 26.0 nA at slow and 22.2 to 24.3 nA at the other corners, copy 3.5 to 7.5 nA, settling 120 and 150 ns (sign-off run of 1500609). Only about 10 nA of the 90 degree part scaled with 1/C4, so the rest comes through another path (R37 in doc/design_review.rst).

## Cold copy deck of the memory cell's configuration

The copy row of signoff/sc_memcell.toml ran without the solver setting, and in a `.ci/run` on a clean clone of commit 55d3663 its copy deck at slow was still running after 20 minutes. Fix: `options = "noopiter"` under `[spice]` in that configuration too.

## Run-minutes of the whole sign-off

In the `.ci/run` on a clean clone of commit dc203c7 (eight decks at a time on this 8-core machine), the decks of both configurations took 238 run-minutes over 79 decks, read from the times of each run folder's files: 30 offset samples 41.6 minutes, ripple 28.3, copy 26.3, vout 22.6, loop 17.8, sine 15.8, settle 10.0, model 5.3, noise 3.8, direct 1.5, sc_memcell's copy 15.8, and the fault reruns 49.0 (T6's gate on ripple 24.0, c4_tenth on copy 19.4). A later CI machine may have only 2 cores, and the sign-off must stay within about 150 run-minutes. The copy deck at tt alone took 284 s against 317 s in that run, so the load on the machine explains only about a tenth. Cause: the copy, vout and ripple decks, with the fault reruns and sc_memcell's copy row 136 minutes, ran at reltol 1e-6, and the offset deck ran ten periods at 1e-6 for each of its 30 samples.

Fix: the copy, vout and ripple decks run at reltol 1e-5, as the settle and model decks already do, and the offset deck runs seven periods at 1e-5. At tt, 1e-5 against 2e-7 moved copy by 0.005 nA, vout by 0.00024 nA/mV and ripple by 0.002 nA (doc/precision.md); ripple at slow read 25.99 nA against 26.0 at 1e-6. The copy deck at tt took 172 s against 284 s, and the ripple deck at slow 219 s (`signoff sim` runs in `build/runs/rt`, five at a time). Six offset samples at seven periods and 1e-5 moved by at most 0.007 nA against the sign-off run's ten periods at 1e-6, in 39 to 46 s against 71 to 106 s per sample (`build/runs/off7_1e5` in a scratch worktree).

## Run-minutes after the reltol fix

Every run in this note has sc_memcell extracted and the other cells as schematics. In the `.ci/run` on a clean clone of commit 01f2a31 with an empty HOME (eight decks at a time on this 8-core machine, 32.1 minutes of wall time), the decks of both configurations still took 167.5 run-minutes over 79 decks: 30 offset samples 19.3 minutes, loop 18.0, ripple 17.8, sine 14.9, copy 14.3, vout 14.0, settle 10.8, model 5.1, noise 4.6, direct 1.6, sc_memcell's copy 8.1, and the fault reruns 38.9 (T6's gate on ripple 19.2, c4_tenth on copy 13.9, transfer_switch_length on sine 3.6, slave_track_on_phi1 on direct 2.2). The longest deck was settle at slow and -20 C, 341 s.

Cause: the loop bench took 221 to 274 s a corner for 60 ac sweeps of 0.5 s each. Every ac run solves its own operating point first, and under the configuration's noopiter that is a gmin stepping from every device off: in a scratch run of the loop deck at sf an op took 4.9 s and each ac after it 5.5 s. Without noopiter the direct iteration from zero fails and the op takes 19 s. The noise and model benches solve the same deck's operating point twice a case. The offset deck ran seven periods for a figure read from window 4 on.

Fix: each case's operating point is solved once with the configuration's options, and its 267 node voltages go into the ac and noise decks as .nodeset lines, with noopiter turned off there, so that each op converges in a few Newton iterations (0.3 s). The loop bench at sf took 72 s against 274 s, and its report at sf, tt and slow, the noise bench's at tt and the model bench's at tt are identical to the CI run's, line for line (`signoff sim` runs in `build/runs/loopwarm_sf`, `warm_loop_tt`, `warm_loop_slow`, `warm_noise_tt`, `warm_model_tt`). The offset deck runs five periods: read at window 4 alone, the 30 samples of that CI run moved by at most 0.018 nA, and a `signoff sim` run of the 30 samples at five periods read -2.2517 / +1.8372 nA against -2.251 / +1.832 nA, in 12.9 run-minutes against 19.3 (`build/runs/off5`).

Not taken: a longer maximum time step. On the offset deck at tt, 1714 of 4972 accepted time points are 2 ns steps, and the solver's load time is 34.7 s of 41.5 s (`rusage all`); the copy deck at tt took 167 s and 160 s with a 4 ns and a 10 ns maximum step against 183 s, since the clock edges set the step.

The `.ci/run` on a clean clone of commit e38cd8d, which has that fix, took 31.1 minutes of wall time and 157.1 run-minutes over the same 79 decks: loop 5.0 minutes, noise 2.9, model 5.0 and the offset samples 16.7, but the decks that did not change ran 5 to 13 % longer than in the run on 01f2a31 (copy 16.2 against 14.3, c4_tenth 15.5 against 13.9, T6's gate on ripple 21.2 against 19.2), so the same deck's time moves with the machine's load, and the margin under 150 was too thin. Cause: the ripple deck ran four periods of start-up ahead of its six scored windows, and the offset deck two more periods than its figure needs.

Second fix, read from the sign-off runs before it was made:
- The ripple deck runs eight periods and its post skips two. In the ten-period ripple runs of that CI, windows 2 and 3 read within 0.08 nA of windows 8 and 9, which hold the same level at the same ripple polarity, at every corner. `signoff sim` runs at eight periods read 25.93 nA at slow (25.99 at ten) and 23.18 nA at tt (23.17), in 169 s and 154 s (`build/runs/rip8_slow`, `rip8_tt`).
- The offset deck runs three periods and its post reads window 2. In the 30 samples of the run on 01f2a31, windows 2 to 6 read within 0.035 nA of each other. A `signoff sim` run of the 30 samples at three periods read -2.2489 / +1.8344 nA against -2.2517 / +1.8372 nA at five, in 9.7 run-minutes against 12.9 (`build/runs/off3`, `off5`).
- The ripple post now refuses a record with fewer than six scored windows, so that every level meets both ripple polarities.

The `.ci/run` on a clean clone of commit 661a967, which has the second fix, passed in 26.0 minutes of wall time, and its 79 decks took 139.0 run-minutes: copy 15.7, sine 15.8, ripple 13.9, vout 13.2, offset 10.3, settle 10.1, sc_memcell's copy 8.3, loop 4.9, model 4.8, noise 3.1, direct 1.5, and the fault reruns 37.3 (T6's gate on ripple 15.9, c4_tenth on copy 15.1, transfer_switch_length on sine 3.9, slave_track_on_phi1 on direct 2.4). The longest deck was settle at slow and -20 C, 319 s. The decks that did not change ran about as long as in the run on e38cd8d (copy at tt 183 s, sine at tt 196 s), and every row read within 0.07 nA of it.

## Held ripple with slow transistors at 3.0 V and 85 C

The locked corners run slow transistors at 3.0 V only at -20 C. With the ripple bench run at slow and 85 C (`signoff sim` on the cells of commit 5d08727, sc_memcell extracted), the row read 76.5 nA against 40 nA: 70.4 nA at 0 degrees and 31.7 nA at 90 degrees, with part of the ripple rectified into a shift. The margins bench there put the vcp and vcl sinks' cascodes, xn2c and xn3c, 57 and 145 mV inside triode (xn2c already 36 mV short with typical transistors at 3.0 V and 85 C). vcp and vcl hang from vdd through pMOS stacks and fall by about 0.2 V from -20 to 85 C, while vbc is referenced to ground. The sink cascodes ran at VGS - VT near 0.4 V, so they took about 0.33 V of VDSsat out of a vcl of 0.63 V. With the cascodes in triode the sinks' currents follow vdd, and vcp and vcl carry the ripple into the I0, Ib and T4 cascodes. Neither the crossings record nor the margins run had a slow corner at 3.0 V and 85 C. The row ripple_slow_hot in signoff/slimcopy.toml now holds the ripple bench there.

Fix, in sc_biasgen:
- The cascodes at the sinks' cascode density (xn0c, xnb2, xn2c, xn3c) run at L = 1 um and four times the width, and xnb1 is 6 um long instead of 10 um, so that the sinks keep 0.11 to 0.13 V over VDSsat while the cascodes lose about 0.15 V of VDSsat.
- xpl1 is 2.3 um long instead of 2.6 um, which raises vcl by about 0.1 V, and xpc1 1.9 um instead of 2.0 um, which raises vcp by about 35 mV.
- The wider cascodes' overlap to vbc loads vcl and vcp. With the old xcx2 and xcx3 the 1 MHz error of vdd - vcp in the stage rose from 32 to 227 uV at tt. xcx2 (16 fF) and xcx3 (17 fF) are sized on a scratch copy of the stage's ripple deck with sc_memcell extracted (the 1 MHz part of the line error, the run with ripple against the run without), where vdd - vcl now moves 51 to 74 uV at tt, slow and ss, 3.0 V, 85 C against 717 to 991 uV before.

A lower T4 VSD costs held ripple at the cold corners, so vcl is raised no further than every device of the bias generator needs for 0.1 V. Scratch copies of the project (`signoff sim` with sc_memcell extracted and the other cells as schematics, nothing of them kept) read the ripple bench at tt, slow and ss, 3.0 V, 85 C as follows, in nA:

| Change | tt | slow | ss, 3.0 V, 85 C |
|---|---|---|---|
| cells of 5d08727 (tt and slow from the `.ci/run` of 661a967, on the same cells) | 23.2 | 25.9 | 76.5 |
| cascodes widened, xcx sized, no raise | 23.1 | 26.4 | 36.6 |
| and vcp raised | 22.9 | 26.3 | 35.6 |
| cascodes widened, xcx sized, xpl1 2.4 um, vcp not raised | 23.9 | 27.6 | 32.5 |
| cascodes widened, xcx sized, xpl1 2.2 um, vcp raised | 24.9 | 29.2 | 31.9 |
| cascodes widened, old xcx, xpl1 2.2 um, vcp raised | 28.6 | 31.8 | 33.7 |

On the cells of commit de1af61 (`signoff sim` of the ripple bench) the row reads 24.5 nA at tt, 28.0 nA at slow and 23.5 to 25.8 nA at fast, sf and fs, and ripple_slow_hot reads 31.6 nA. The margins run at the five corners and at ss, tt and ff with 3.0 V and 85 C keeps xn2c at 129 mV and xn3c at 104 mV at their least (doc/margins.md), and the ripple bench reads 25.1 to 31.6 nA at ss, tt and ff at 3.0 V, 85 C and at 3.6 V, -20 C (doc/crossings.md). T4 keeps 189 mV over VSDsat at slow (255 mV before), and Ib's cascode at fast 40 mV (12 mV before, R29).

## Ripple runs at 85 C added by the new row

With ripple_slow_hot in the configuration, `signoff sim` adds its 85 C to every ripple run that sets no temperature. The datasheet's ripple-phase runs at tt came back with a second set of runs at 85 C, and the plot averaged both into one curve (points at the same phase up to 1.6 nA apart). Two crossing runs that set only the supply ran at 85 C as well, where the record read the run it asked for. The plot script also skipped four start-up windows, which the eight-period ripple deck of commit 661a967 no longer has, so it stopped on missing phases.

Fix: every script that runs the ripple bench (plots, crossings, precision, planted and the ripple split) sets the temperature, and the plot skips two windows, as the ripple measurement does. The curves in doc/ were drawn again from runs at 27 C alone.
