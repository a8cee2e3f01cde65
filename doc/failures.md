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
