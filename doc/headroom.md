# Headroom of the storage stack

The output-voltage row asks for at most 0.1 nA/mV of held current against the output pin over VBR ± 0.3 V. The pin reaches the slave bus through the output switch while the slave holds 30 to 70 uA. VBR is the bus voltage with zero input, which is T1's own gate voltage in track, so the room under the bus is set by T1's threshold and not by its overdrive. A plain cascode does not fit into that room at the fast corners (see the last section), so the storage cascode is regulated.

## Regulated cascode

A booster inside sc_memcell holds T1's drain (drain1) near VDSsat1 plus 0.1 V, and drives the cascode gate (boost). The cascode may then run close to or inside triode at the low pin end, because the booster's gain makes up for its low gm/gds. T1's drain sits at VGS(xmb) - VSG(xmf), an nMOS gate-source voltage in strong inversion less a pMOS one in moderate inversion.

| Device | d g s b | Size | Current | Role |
|---|---|---|---|---|
| xm1 (T1) | drain1 gate vss vss | 8/2 um, 2 fingers | 30 to 70 uA | storage transistor |
| xmc | bus boost drain1 vss | 30/1 um, 2 fingers | 30 to 70 uA | cascode |
| xmf | vss drain1 shift shift | 10/1 um | 5 uA | level shift, in its own n-well tied to its source |
| xmfs | shift vbp vdd vdd | 1.6/2 um | 5 uA | a tenth of the I0 device |
| xmb | boost shift vss vss | 0.5/5 um | 2.5 uA | common-source booster |
| xmbs | boost vbp vdd vdd | 0.8/2 um | 2.5 uA | a twentieth of the I0 device |

The level shift must not share the vdd n-well. With its body on vdd its VSB would be near 1.7 V, its VSG would rise by about 0.6 V, and T1's drain would be pulled to ground.

The cascode keeps the W/L of the first cut (60/2 um) at half the width. This halves its gate capacitance, which is the booster's load.

The booster is biased from vbp alone, so the cell needs vdd and vbp and no longer uses vcn.

| Port | Net |
|---|---|
| bus | cell bus (cascode drain, track switch) |
| gate | storage gate G |
| amp | Miller plate, D3 of the cell's amplifier |
| phi | track phase, delayed |
| vss | ground |
| vdd | supply of the booster's bias devices |
| vbp | I0 gate line, mirrored into the booster |

## Levels at every corner

From the vout bench on the schematic (runs `/tmp/runs/headroom/a2_vout_CORNER`, `signoff sim signoff/slimcopy.toml vout --corner CORNER`). Values are for the slave at 70 uA with the pin at VBR - 0.3 V, which is the tightest case, and VDSsat is the model's own (PSP `vdss`).

| Corner | VBR | drain1 | VDSsat T1 | VDS cascode | VDSsat cascode | boost | vout |
|---|---|---|---|---|---|---|---|
| tt | 1.118 | 0.558 | 0.452 | 0.250 | 0.215 | 1.545 | 0.0037 nA/mV |
| slow | 1.170 | 0.501 | 0.426 | 0.359 | 0.198 | 1.538 | 0.0022 nA/mV |
| fast | 1.065 | 0.634 | 0.490 | 0.122 | 0.260 | 1.602 | 0.0249 nA/mV |
| sf | 1.141 | 0.557 | 0.421 | 0.275 | 0.199 | 1.583 | 0.0027 nA/mV |
| fs | 1.096 | 0.583 | 0.496 | 0.203 | 0.242 | 1.535 | 0.0093 nA/mV |

We note the following:

- drain1 moves by less than 1 mV over the held current and the pin range at every corner.
- T1 stays 0.075 V (slow) to 0.143 V (fast) above its VDSsat.
- At fast and fs the cascode is 0.14 and 0.04 V inside triode at this point. The booster output then rises by 51 and 20 mV over the pin range and stays more than 1.4 V from vss and from vdd.
- drain1 rises by 0.13 V from slow to fast, while VDSsat1 rises by 0.06 V. This temperature slope sets the length of xmb. At 5.5 um the cascode went 0.22 V into triode at fast and read 0.22 nA/mV (doc/failures.md), and a block study at 4.5 um left T1 only 0.03 V above VDSsat1 at slow.

The crossings that move the supply against the process were run once on the same bench. At fs and fast with 3.0 V and at sf with 3.6 V the figure reads 0.0106, 0.0281 and 0.0021 nA/mV, with T1 0.084 to 0.140 V above its VDSsat (runs `x30_vout_fs`, `x30_vout_fast`, `x36_vout_sf`).

The VDSsat columns above come from device probes in those schematic runs. The vout bench now prints node voltages only (`t1_vds_low_v`, `casc_vds_low_v`, `boost_low_v` and their `_high_` partners, and every held level), because the extracted cell renames its devices. The margins bench gives VDSsat of every device in track.

## Booster loop

The booster loop runs from drain1 through the follower xmf and the common-source stage xmb to the cascode gate and back through the cascode's source. Its dominant pole is at boost, the cascode's gate, and no compensation capacitor is needed. The loop bench breaks it at the cascode gate in both cells and both phases (probe letters bm and bs, figure `pm_booster_deg`).

| Corner | pm_booster | Crossover |
|---|---|---|
| tt | 83.8 deg | 22.9 to 24.5 MHz |
| slow | 83.7 deg | 25.6 to 26.9 MHz |
| fast | 84.0 deg | 17.9 to 21.7 MHz |
| sf | 83.9 deg | 26.7 to 27.8 MHz |
| fs | 83.8 deg | 18.7 to 21.0 MHz |

The booster only sets T1's drain, so it enters the storage loop through gds1 alone. Over the five corners pm_track reads 76.0 to 79.3 degrees and pm_hold 70.2 to 71.4 degrees (runs `a2_loop_CORNER`), against 75.6 and 70.2 degrees at the worst corners of the first cut.

## Start-up and the non-overlap gaps

The booster has one operating point. With boost at vss the cascode is off, drain1 falls, xmb's gate falls to VSG(xmf) and the load pulls boost up. With boost at vdd drain1 follows the bus, xmb turns on hard and pulls boost down. Both of its current sources come up with vbp.

In a gap a bus that falls pulls the cascode into triode, and boost can slew up at 2.5 uA into the cascode's gate. The held current is read at the phase end, after the booster has settled for more than 200 ns. The gap swing printed by the vout bench grew by 0.04 to 0.08 V (1.32 to 1.73 V from VBR over the corners, against 1.28 to 1.65 V before), most likely because the smaller cascode leaves less capacitance on the bus. At the phase ends every source and bus node stays within 0.32 V of VBR.

The sine bench starts from a supply ramp and meets its row at every corner (27.2 to 38.3 nA, runs `a2_sine_CORNER`), so the booster comes up by itself.

## Settling

The settle bench at slow and 3.0 V reads 90 ns at -20 C and 130 ns at 85 C (runs `a2cold_settle_slow`, `a2hot_settle_slow`), against 90 and 110 ns before. The rise at 85 C is in the upward step (100 ns downward), where the held current overshoots by 15 nA after a 100 ns track and decays with a time constant near 20 ns. A plain ngspice rerun of the same deck with the booster's current and xmb's width doubled gave the same tail (130 ns, run folder `/tmp/runs/headroom/exp_b2`), so it is not the booster's own settling. It was not traced further.

## Supply ripple through the booster

Both booster currents are mirrored from vbp without a cascode, so they follow the I0 sources' own ripple. A plain ngspice block run at tt (bias generator, one I0 source, the cell in hold with G and the bus forced, 100 mV at 1 MHz on vdd) moved T1's drain by 1.48 mV and the cell current by 13.1 nA peak to peak, while the I0 source moved by 241 nA. Cascoding the two mirrors with vcp changed this only to 1.32 mV and 11.8 nA, so they are left plain. The booster part scales with the I0 sources' ripple and shrinks with the bias-line fix. The ripple bench at tt reads 312 nA with the booster (0 degree phase 312 nA, 90 degree phase 22 nA, run `a2_ripple_tt`), against 305 nA and 12.5 nA before.

## Power

The booster draws 7.5 uA in each cell. The sine bench reads 1.137 mW at tt (run `a2_sine_tt`), against 1.083 mW before.

## Stack of the first circuit

The table below comes from the vout bench at each corner, on the schematic, before the stack was regulated (run folders `/tmp/runs/headroom/base_CORNER`, made by `signoff sim signoff/slimcopy.toml vout --corner CORNER`). VDSsat is the model's own saturation voltage (PSP `vdss`), saved from the devices in the same transient. Every value is read 12 ns before the end of the phi1 window in which the slave holds the level with the pin at that end. The cascode gate was vcn at 1.47 to 1.53 V.

| Corner | VBR | Held | Pin | VDS T1 | VDSsat T1 | VDS cascode | VDSsat cascode |
|---|---|---|---|---|---|---|---|
| tt | 1.118 | 70 uA | VBR - 0.3 V | 0.528 | 0.452 | 0.280 | 0.219 |
| | | 70 uA | VBR + 0.3 V | 0.533 | 0.452 | 0.871 | 0.216 |
| | | 30 uA | VBR - 0.3 V | 0.597 | 0.325 | 0.229 | 0.171 |
| | | 30 uA | VBR + 0.3 V | 0.602 | 0.325 | 0.829 | 0.169 |
| slow | 1.169 | 70 uA | VBR - 0.3 V | 0.478 | 0.426 | 0.382 | 0.204 |
| | | 70 uA | VBR + 0.3 V | 0.482 | 0.426 | 0.970 | 0.202 |
| | | 30 uA | VBR - 0.3 V | 0.544 | 0.305 | 0.335 | 0.156 |
| | | 30 uA | VBR + 0.3 V | 0.548 | 0.305 | 0.940 | 0.155 |
| fast | 1.065 | 70 uA | VBR - 0.3 V | 0.581 | 0.491 | 0.175 | 0.247 |
| | | 70 uA | VBR + 0.3 V | 0.595 | 0.491 | 0.758 | 0.238 |
| | | 30 uA | VBR - 0.3 V | 0.654 | 0.354 | 0.120 | 0.198 |
| | | 30 uA | VBR + 0.3 V | 0.670 | 0.354 | 0.708 | 0.189 |
| sf | 1.142 | 70 uA | VBR - 0.3 V | 0.474 | 0.423 | 0.358 | 0.203 |
| | | 70 uA | VBR + 0.3 V | 0.478 | 0.423 | 0.948 | 0.201 |
| | | 30 uA | VBR - 0.3 V | 0.540 | 0.303 | 0.311 | 0.156 |
| | | 30 uA | VBR + 0.3 V | 0.544 | 0.303 | 0.914 | 0.154 |
| fs | 1.094 | 70 uA | VBR - 0.3 V | 0.589 | 0.496 | 0.195 | 0.246 |
| | | 70 uA | VBR + 0.3 V | 0.600 | 0.496 | 0.781 | 0.239 |
| | | 30 uA | VBR - 0.3 V | 0.665 | 0.356 | 0.140 | 0.196 |
| | | 30 uA | VBR + 0.3 V | 0.676 | 0.356 | 0.732 | 0.190 |

All voltages are in V. The sensitivity in the same runs was 0.208 (tt), 0.118 (slow), 1.367 (fast), 0.128 (sf) and 0.937 nA/mV (fs).

We draw three points from it:

- At fast and fs the cascode is 0.05 to 0.08 V inside triode at the low pin end, at either current. At 30 uA it is worse than at 70 uA, because T1's drain sits higher when T1 carries less current.
- At tt, slow and sf both devices are above their VDSsat and the figure still misses. A cascode only 0.06 V above its VDSsat has too little gm/gds to reach 10 MOhm on top of T1's 0.3 MOhm.
- VBR - 0.3 V leaves 0.05 to 0.13 V for the whole stack above VDSsat1 + VDSsatc at 70 uA. No sizing of a plain cascode fits into that at fast.

The pMOS side is not a limit. At 3.0 V (slow and sf) with the pin at VBR + 0.3 V, vdd - bus is 1.51 and 1.54 V. The I0 device has 0.725 and 0.707 V against a VDSsat of 0.40 V, and its cascode 0.79 and 0.84 V against 0.22 and 0.21 V. These come from the same runs with the I0 source's devices saved as well.
