# Operating margins

The margins bench (`slimcopy/margins.py`) joins both cells as diodes on one bus with both phases high, so that each tracks 30 or 70 uA, and prints VGS - VT of every switch and VDS - VDSsat (the model's own `vdss`) of every biased device. Triode references of the bias generator are printed but not judged. sc_memcell is extracted, and its devices are named by their schematic names. The table below comes from one `signoff sim signoff/slimcopy.toml margins source_ripple --corner tt,slow,fast,sf,fs` run on the circuit of commit 59b74ee. The sign-off run skips the bench, since no locked row uses its figures, and `make crossings` runs it at the crossings (doc/crossings.md).

| Corner | Least VDS - VDSsat | Where | Least VGS - VT of T5 | VSD - VSDsat of T4 at 105 uA | VDS - VDSsat of T1 at 70 uA |
|---|---|---|---|---|---|
| tt | 59.5 mV | T3, master at 70 uA | 490 mV | 132 mV | 103 mV |
| slow | 33.1 mV | T3, master at 70 uA | 479 mV | 93 mV | 72 mV |
| fast | 73.8 mV | T4's cascode, 30 uA | 511 mV | 178 mV | 140 mV |
| sf | 37.2 mV | T3, master at 70 uA | 399 mV | 107 mV | 132 mV |
| fs | 79.9 mV | T3, master at 70 uA | 591 mV | 164 mV | 84 mV |

We note the following:

- Every biased device is saturated at both signal ends at every corner. The least margin is T3's, whose drain is set by its cascode on vcn, and it is smallest at 70 uA at the cold corners.
- T5's gate drive never falls below 0.4 V (sf, the cell at 30 uA), so T4 can follow a falling current at the low signal end (R3).
- At slow T4 keeps 93 mV over its VDSsat at 105 uA, a little under the 0.1 V that R4 asked for.

The same run gives the I0 block run (`source_ripple`) at 114 to 146 nA for 100 mV on vdd, the figure that the ripple budget asks to bring under 4 nA.
