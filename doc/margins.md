# Operating margins

The margins bench (`slimcopy/margins.py`) reads the operating point of every device of the stage and the capacitances around the track-regulated load, with each cell at both signal ends (30 and 70 uA). It is a command bench that no locked row uses, so `signoff run` skips it. `make margins` runs it at every corner with

    signoff sim signoff/slimcopy.toml margins --corner tt,slow,fast,sf,fs --out build/margins

and prints the tables below from that folder with `scripts/margins_tables.py build/margins`. The figures here come from one such run (folder `build/runs/R/margins_5c`) on the cells of commit 1500609 (C4 2.5 pF, xpl1 0.4/2.6 um, xpl2 1.05/0.4 um, xm4c 20/0.4 um). sc_memcell is extracted, and sc_miller, sc_pbias and sc_biasgen are schematics with their estimated wire loads.

## How the bench works

The bench uses two decks on the netlist that the sign-off simulates:

- In the track deck both phases are held high, so that both cells are diodes on one bus, and a current injected at iin sets each cell to 50 uA plus half of it. An operating point is taken at each signal end, and again with vdd raised by 10 mV.
- In the hold deck phi2 falls at 200 ns and the slave holds for 500 ns while the master tracks and the output pin sits at 1.1 V. The slave's load is read at the last point of the transient, again with vdd raised by 10 mV. The master's load is the same circuit.

Devices are found from the netlist by their nets, not by their sizes: T4 is gated by C4's plate, its cascode by vcl, T6 by vb6 from D3 to Y, Ib's cascode by vcp into Y, T5 joins T4's gate to Y, and Sb is the pair of pMOS on the raw and delayed phases from Y to D3. The slew path is every device whose name starts with xab, and its current is the sum through the devices that reach Y or D3. Switches are the devices gated by a phase. A device whose schematic comment starts with "triode" is a triode reference, and like the idle slew path it is printed but not judged. Every other device is held to VDS - VDSsat with the model's own `vdss`, and `saturation_mv` is the least of them.

A deck that stops, a missing print or an unparsed value fails the bench with a non-zero exit at that corner.

## Saturation

| Least VDS - VDSsat (mV) | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| every biased device | 44 | 36 | 12 | 36 | 50 |

The least margin is T3's at 70 uA (xm3, whose drain is set by its cascode on vcn) at every corner but fast. At fast it is Ib's cascode with the cell at 30 uA, 12 mV (R29), where Y sits at g4 and leaves the cascode almost no room. The 5.5 nA that R29 puts on Ib's change between track and hold is not measured here.

## Miller load

| Miller load in track | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| T6 window, g4 - D3 - VDSsat6 (mV) | 30 | 952 | 541 | 1368 | 666 | 1242 |
| T6 window, g4 - D3 - VDSsat6 (mV) | 70 | 601 | 208 | 992 | 350 | 845 |
| T5 nMOS half, VGS - VT (mV) | 30 | 214 | 216 | 217 | 149 | 283 |
| T5 nMOS half, VGS - VT (mV) | 70 | 605 | 590 | 634 | 502 | 725 |
| T5 pMOS half, VGS - VT (mV) | 30 | 1064 | 547 | 1602 | 824 | 1326 |
| T5 pMOS half, VGS - VT (mV) | 70 | 612 | 118 | 1118 | 419 | 813 |
| T4, VSD - VSDsat (mV) | 30 | 623 | 554 | 709 | 551 | 715 |
| T4, VSD - VSDsat (mV) | 70 | 311 | 255 | 379 | 264 | 371 |
| T4 cascode, VSD - VSDsat (mV) | 30 | 1165 | 912 | 1394 | 950 | 1351 |
| T4 cascode, VSD - VSDsat (mV) | 70 | 1196 | 941 | 1429 | 978 | 1386 |
| Ib, VSD - VSDsat (mV) | 30 | 153 | 143 | 163 | 132 | 177 |
| Ib, VSD - VSDsat (mV) | 70 | 156 | 144 | 173 | 134 | 184 |
| Ib cascode, VSD - VSDsat (mV) | 30 | 182 | 323 | 12 | 252 | 80 |
| Ib cascode, VSD - VSDsat (mV) | 70 | 534 | 656 | 388 | 567 | 478 |
| D3 (V) | 30 | 0.939 | 0.997 | 0.873 | 0.974 | 0.897 |
| D3 (V) | 70 | 0.935 | 0.992 | 0.869 | 0.97 | 0.894 |
| slew path current (uA) | 30 | 4.9e-06 | 1.5e-08 | 7.2e-04 | 1.8e-07 | 1.3e-04 |
| slew path current (uA) | 70 | 4.7e-06 | 1.4e-08 | 7.1e-04 | 1.7e-07 | 1.3e-04 |

| Slave's load after 500 ns of hold | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| T4, VSD - VSDsat (mV) | 30 | 508 | 522 | 513 | 483 | 553 |
| T4, VSD - VSDsat (mV) | 70 | 458 | 468 | 464 | 433 | 501 |
| T4 cascode, VSD - VSDsat (mV) | 30 | 1168 | 910 | 1402 | 951 | 1357 |
| T4 cascode, VSD - VSDsat (mV) | 70 | 1172 | 914 | 1405 | 954 | 1361 |
| Ib cascode, VSD - VSDsat (mV) | 30 | 668 | 488 | 843 | 598 | 719 |
| Ib cascode, VSD - VSDsat (mV) | 70 | 660 | 480 | 832 | 586 | 709 |
| slew path current (uA) | 30 | 2.5e-07 | 4.9e-10 | 5.3e-05 | 5.0e-09 | 1.3e-05 |
| slew path current (uA) | 70 | 2.5e-07 | 4.9e-10 | 5.3e-05 | 5.0e-09 | 1.3e-05 |

We note the following:

- T6 keeps at least 208 mV of window (slow, 70 uA), so D3 is held in track at every corner (R25).
- Each half of T5 is weak at one signal end (the nMOS half at 30 uA, 149 mV at sf, and the pMOS half at 70 uA, 118 mV at slow), while the better half of each gate keeps at least 0.5 V at every corner. The bench prints `t5_overdrive_mv` as the least of the better halves.
- T4 keeps at least 255 mV over VSDsat in track and 433 mV in hold, and its cascode more than 0.9 V.
- The slew path carries at most 0.7 nA in settled track and 53 pA in hold (fast), so it is off in both.

## Strays on Y, D3 and T4's gate

The strays are built from the operating-point capacitances of every device with a terminal on the node and from the wire loads (the kit's cparasitic, and the extracted capacitors of sc_memcell). Drawn capacitors (CM and C4) are not strays. For each device, overlaps and junctions count against the net of the far terminal, and a pMOS bulk counts as its well. Intrinsic transcapacitances count only for switches, whose channel lies under the gate.

The rows "against quiet nets" and "against nets that follow vdd" weigh every capacitance, intrinsic parts included, by how far its far net moves with the supply relative to the node (from the 10 mV step). They give the charge per volt of supply ripple that each path in R23 and R31 is about: Y follows vdd in track and draws current from T6, D3 is held by the Miller loop in hold and takes what the nets around it push in, and T4's gate follows vdd through C4 in hold.

| Strays (fF) | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| Y in track, against quiet nets | 30 | 3.65 | 3.82 | 3.47 | 3.71 | 3.58 |
| Y in track, against quiet nets | 70 | 3.74 | 3.96 | 3.57 | 3.81 | 3.67 |
| Y in track, to vss | 30 | 1.62 | 1.79 | 1.46 | 1.66 | 1.59 |
| Y in track, to vss | 70 | 1.65 | 1.82 | 1.49 | 1.69 | 1.62 |
| Y in track, to the wells | 30 | 1.52 | 1.59 | 1.45 | 1.45 | 1.6 |
| Y in track, to the wells | 70 | 1.44 | 1.51 | 1.36 | 1.38 | 1.5 |
| D3 in hold, against nets that follow vdd | 30 | 8.56 | 8.66 | 8.4 | 8.53 | 8.59 |
| D3 in hold, against nets that follow vdd | 70 | 8.56 | 8.68 | 8.39 | 8.5 | 8.58 |
| D3 in hold, to vss | 30 | 14 | 15 | 13 | 14 | 14 |
| D3 in hold, to vss | 70 | 14 | 15 | 13 | 14 | 14 |
| D3 in hold, to vdd | 30 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 |
| D3 in hold, to vdd | 70 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 |
| D3 in hold, to vcl | 30 | 3.41 | 3.29 | 3.54 | 3.48 | 3.34 |
| D3 in hold, to vcl | 70 | 3.41 | 3.29 | 3.54 | 3.48 | 3.34 |
| D3 in hold, to the wells | 30 | 4.17 | 4.61 | 3.76 | 4.1 | 4.24 |
| D3 in hold, to the wells | 70 | 4.17 | 4.61 | 3.76 | 4.11 | 4.24 |
| T4's gate in hold, against quiet nets | 30 | 0.428 | 0.427 | 0.402 | 0.405 | 0.396 |
| T4's gate in hold, against quiet nets | 70 | 0.431 | 0.429 | 0.404 | 0.435 | 0.426 |

- Y sees 3.5 to 4.0 fF against quiet nets, over the 3 fF target of R31.
- D3 sees 8.4 to 8.7 fF against nets that follow vdd in hold, over the 5 fF target of R23. About 3.3 to 3.5 fF of it is the overlap of T4's cascode to vcl and 3.8 to 4.6 fF the junctions to the wells.
- T4's gate sees 0.40 to 0.44 fF against quiet nets in hold, at the 0.4 fF target.

## Bias generator

Every saturated device of sc_biasgen, with VDS - VDSsat in mV, the lesser of the two signal ends. The triode references (xnb1, xnc1, xpc1, xpl1) are printed by the bench and not listed.

| Device | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| xps1 | 874 | 962 | 774 | 873 | 863 |
| xps2 | 874 | 962 | 774 | 873 | 863 |
| xps3 | 327 | 456 | 171 | 374 | 250 |
| xps4 | 327 | 456 | 171 | 374 | 250 |
| xps5 | 370 | 494 | 220 | 411 | 300 |
| xps6 | 568 | 676 | 441 | 590 | 525 |
| xps7 | 483 | 612 | 319 | 468 | 459 |
| xn0 | 123 | 116 | 132 | 113 | 136 |
| xn0c | 247 | 360 | 109 | 339 | 129 |
| xnb2 | 744 | 820 | 656 | 794 | 683 |
| xnc2 | 735 | 814 | 645 | 787 | 673 |
| xn1 | 146 | 117 | 185 | 174 | 131 |
| xn1b | 146 | 117 | 185 | 174 | 131 |
| xn1c | 600 | 208 | 989 | 335 | 859 |
| xn2 | 116 | 102 | 131 | 101 | 134 |
| xn2c | 531 | 267 | 759 | 408 | 612 |
| xn3 | 117 | 104 | 131 | 103 | 134 |
| xn3c | 467 | 223 | 670 | 366 | 518 |
| xbls | 1079 | 1146 | 1009 | 1117 | 1039 |
| xbst | 842 | 898 | 789 | 930 | 760 |
| xpb | 191 | 177 | 212 | 166 | 224 |
| xpbc | 1067 | 1296 | 792 | 1142 | 942 |
| xpf | 1825 | 1484 | 2164 | 1584 | 2064 |
| xpu | 895 | 983 | 794 | 892 | 885 |
| xpc2 | 1070 | 1151 | 981 | 1043 | 1091 |
| xpl2 | 976 | 1068 | 875 | 940 | 1005 |
| xp6 | 879 | 471 | 1293 | 536 | 1224 |
| xn6t | 840 | 935 | 730 | 903 | 763 |
| xn6b | 652 | 734 | 556 | 710 | 581 |

Every sink and cascode keeps at least 0.1 V over VDSsat at every corner. The vcl sink's cascode xn3c keeps 223 mV at slow (R30, R33), and the vcp sink xn2 is the closest at 101 to 102 mV at sf and slow. These are operating points at the nominal supply of each corner, not at the trough of the ripple.
