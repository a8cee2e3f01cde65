# Design failures

Each entry is a failure seen in a simulation of the stage or of a bench, with its cause and the fix. Figures are from the schematic.

## Gain error from short cascodes

The first sizing used a 1 um storage transistor under 0.5 um cascodes. The sine bench at tt read 78 nA of error and a gain error of -0.38 %. The hv nMOS has a low intrinsic gain at short length (gm/gds near 30 at L = 0.5 um), so each cell's output conductance let the bus swing move the held current.

Fix: the storage transistor, T3 and both nMOS cascodes went to L = 2 um (gm/gds 60 to 100 in the tables), and the pMOS cascodes to 1 um. The sine error fell to 13 nA at tt.

## Transient run twice in batch mode

A deck with `.tran` in the netlist and `run` in its control block ran the transient twice under `ngspice -b`, which doubled the bench time. Each deck now ends its control block with `quit` after `write`.

## Broken stage passed the sine bench

With the slave's track switch wired to phi1d, the sine bench still read 13 nA. The previous stage of the rig is a slimcopy as well, so it carried the same fault and handed over an input of about 20 nA, which the faulty stage then copied closely.

Fix: the sine figures are refused unless the held input samples span at least 90 % of the 40 uA full scale.

## Hold margin of the Miller loop

The loop bench read pm_hold between 45.6 and 48.3 degrees over the five corners, against the 50 degree row, with the crossover at 140 to 200 MHz. T3's cascode (90/2 um, six fingers) put a pole at its source near 200 MHz, from 1/gm of the cascode and its large gate.

Fix: T3's cascode went to 40/1 um in four fingers, at gm/ID 9 from the L = 1 um table. pm_hold rose to 70.2 degrees at slow and 70.7 degrees at tt, and pm_track stayed near 77 to 79 degrees. The sine bench at tt read 12.5 nA with the change.

## Output-voltage sensitivity at the low pin end

The vout bench read 0.209 nA/mV at tt and 0.942 nA/mV at fs against the 0.1 nA/mV row, both in the lowest pin step, where the pin is 0.3 V below VBR and the slave holds 70 uA. At fs, 85 C, VBR - 0.3 V is 0.79 V, while the storage transistor needs 0.50 V and its cascode 0.25 V of VDSsat at 70 uA. The cascode then sits 0.05 V inside triode.

The headroom is set by VBR - VDSsat1, which is close to the threshold of T1 whatever its overdrive, since VBR is T1's own gate voltage in track. A wider cascode only buys the difference between its VDSsat and the weak-inversion floor near 0.15 V.

Attempts so far, on the schematic:

1. First cut (T1 8/2 um at gm/ID 4, cascode 60/2 um): 0.209 nA/mV at tt, 0.942 nA/mV at fs.
2. T1 16/4 um (ro doubled) under a 240/2 um cascode near weak inversion, with vcn set from a swept study of the stack alone. The stack alone reached 0.03 to 0.05 nA/mV at tt, slow and sf, but only 0.07 nA/mV at fs and 0.10 nA/mV at fast at the best vcn. In the whole stage the copy error rose to 63 nA and the settle bench found no track length within 8 nA (245 ns), so the change was taken back.
3. T1 16/4 um under the original 60/2 um cascode and bias: 0.138 nA/mV at tt and 0.684 nA/mV at fs, still in the lowest pin step, while the sine error rose from 12.5 to 18 nA at tt. The change was taken back.

The row stays open. A fix needs more headroom below the bus, for example a gain-boosted cascode that lets T1 sit at its VDSsat, and is not built yet.

## Held-current ripple

The ripple bench reads 316 nA at tt (298 to 350 nA over the corners run) against the 40 nA row, almost all of it at the 0 degree phase, where the slave samples on the steepest supply slope. In track T4 is a diode to vdd, so D3 follows vdd. CM (D3 to G) and the capacitance on D3 then carry about 0.63 V/us times their capacitance, T4 supplies that current, and it is stored in T4 and in T1 when the cell samples.

Attempts so far, on the schematic at tt:

1. CM's plate was switched to vcn in track and to D3 in hold (an nMOS and a pMOS switch on the delayed phase), so that CM sees no ripple in track. The 0 degree error fell to 74 nA and the copy and sine errors to about 5.5 nA, but the 90 degree phase read 202 nA, from the I0 sources.
2. The bias generator's sinks were cascoded so that vbp follows vdd in the static sense (the plain sinks left vbp 0.84 mV short of a 100 mV step, about 126 nA in each I0 source). The 90 degree error fell to 35 nA, but the 0 degree error rose again to 199 nA. At that phase the slave's T4 gate, vbp and vcp all lead vdd by 0.5 to 2 mV during the slope. With the cascode gates on vcn in place of stacked reference diodes the figure was 88 nA, but I0 then moved far enough that the copy bench's bus check failed.
3. An 80 fF capacitor from D3 to vss (to balance the pMOS junctions on D3) and, separately, a narrower T4 cascode both made the figure worse (113 nA and 161 nA).

With the switched plate the hold loop also needs a low-resistance pMOS switch and a gate capacitor, and the loop bench then read 40.8 degrees at slow for the 70 uA cell, from an operating point in which D3 is not at its charge-set level. None of these changes is kept. The dynamic lead of the pMOS bias lines during the supply slope has to be understood before the next attempt.
