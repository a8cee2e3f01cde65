# Headroom of the storage stack

The output-voltage row asks for at most 0.1 nA/mV of held current against the output pin over VBR ± 0.3 V. The pin reaches the slave bus through the output switch while the slave holds 30 to 70 uA, so the slave's storage stack and its I0 source must both stay saturated at the pin ends. VBR is the bus voltage with zero input, which is T1's own gate voltage in track. The room under the bus is therefore set by T1's threshold and not by its overdrive.

## Stack of the first circuit

The table below comes from the vout bench at each corner, on the schematic, before the stack was changed (run folders `/tmp/runs/headroom/base_CORNER`, made by `signoff sim signoff/slimcopy.toml vout --corner CORNER`). VDSsat is the model's own saturation voltage (PSP `vdss`), saved from the devices in the same transient. Every value is read 12 ns before the end of the phi1 window in which the slave holds the level with the pin at that end. The cascode gate was vcn at 1.47 to 1.53 V.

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
