# Operating margins

The margins bench (`slimcopy/margins.py`) reads the operating point of every device of the stage and the capacitances around the track-regulated load, with each cell at both signal ends (30 and 70 uA). It is a command bench that no locked row uses, so `signoff run` skips it. `make margins` runs it at every corner and at the hot end of the supply range with

    signoff sim signoff/slimcopy.toml margins --corner tt,slow,fast,sf,fs --out build/margins
    signoff sim signoff/slimcopy.toml margins --corner slow,tt,fast --at vdd=3.0 --at temp=85 --out build/margins_hot

and prints the tables below from those folders with `scripts/margins_tables.py build/margins build/margins_hot`. The figures here come from one `make margins` run on the cells of commit de1af61 (C4 2.5 pF, xpl1 0.4/2.3 um, xpc1 0.8/1.9 um, the sink cascodes at L = 1 um). sc_memcell is extracted, and sc_miller, sc_pbias and sc_biasgen are schematics with their estimated wire loads.

## How the bench works

The bench uses two decks on the netlist that the sign-off simulates:

- In the track deck both phases are held high, so that both cells are diodes on one bus, and a current injected at iin sets each cell to 50 uA plus half of it. An operating point is taken at each signal end, and again with vdd raised by 10 mV.
- In the hold deck phi2 falls at 200 ns and the slave holds for 500 ns while the master tracks and the output pin sits at 1.1 V. The slave's load is read at the last point of the transient, again with vdd raised by 10 mV. The master's load is the same circuit.

Devices are found from the netlist by their nets, not by their sizes: T4 is gated by C4's plate, its cascode by vcl, T6 by vb6 from D3 to Y, Ib's cascode by vcp into Y, T5 joins T4's gate to Y, and Sb is the pair of pMOS on the raw and delayed phases from Y to D3. The slew path is every device whose name starts with xab, and its current is the sum through the devices that reach Y or D3. Switches are the devices gated by a phase. A device whose schematic comment starts with "triode" is a triode reference, and like the idle slew path it is printed but not judged. Every other device is held to VDS - VDSsat with the model's own `vdss`, and `saturation_mv` is the least of them.

A deck that stops, a missing print or an unparsed value fails the bench with a non-zero exit at that corner.

## Saturation

| Least VDS - VDSsat (mV) | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| every biased device | 44 | 36 | 40 | 36 | 50 |

The least margin is T3's at 70 uA (xm3, whose drain is set by its cascode on vcn) at every corner but fast. At fast it is Ib's cascode with the cell at 30 uA, 40 mV (R29), where Y sits at g4 and leaves the cascode little room. The 5.5 nA that R29 puts on Ib's change between track and hold is not measured here.

## Miller load

| Miller load in track | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| T6 window, g4 - D3 - VDSsat6 (mV) | 30 | 951 | 541 | 1367 | 665 | 1241 |
| T6 window, g4 - D3 - VDSsat6 (mV) | 70 | 598 | 205 | 990 | 348 | 842 |
| T5 nMOS half, VGS - VT (mV) | 30 | 214 | 216 | 217 | 149 | 283 |
| T5 nMOS half, VGS - VT (mV) | 70 | 608 | 592 | 636 | 504 | 727 |
| T5 pMOS half, VGS - VT (mV) | 30 | 1063 | 547 | 1602 | 823 | 1325 |
| T5 pMOS half, VGS - VT (mV) | 70 | 610 | 115 | 1116 | 417 | 810 |
| T4, VSD - VSDsat (mV) | 30 | 551 | 489 | 629 | 487 | 634 |
| T4, VSD - VSDsat (mV) | 70 | 239 | 189 | 298 | 199 | 290 |
| T4 cascode, VSD - VSDsat (mV) | 30 | 1237 | 978 | 1474 | 1015 | 1432 |
| T4 cascode, VSD - VSDsat (mV) | 70 | 1268 | 1006 | 1509 | 1042 | 1468 |
| Ib, VSD - VSDsat (mV) | 30 | 129 | 120 | 138 | 110 | 151 |
| Ib, VSD - VSDsat (mV) | 70 | 131 | 122 | 146 | 112 | 156 |
| Ib cascode, VSD - VSDsat (mV) | 30 | 208 | 347 | 40 | 275 | 110 |
| Ib cascode, VSD - VSDsat (mV) | 70 | 561 | 682 | 418 | 592 | 509 |
| D3 (V) | 30 | 0.939 | 0.998 | 0.873 | 0.975 | 0.898 |
| D3 (V) | 70 | 0.935 | 0.993 | 0.87 | 0.971 | 0.894 |
| slew path current (uA) | 30 | 4.9e-06 | 1.5e-08 | 7.3e-04 | 1.9e-07 | 1.3e-04 |
| slew path current (uA) | 70 | 4.7e-06 | 1.4e-08 | 7.1e-04 | 1.7e-07 | 1.3e-04 |

| Slave's load after 500 ns of hold | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| T4, VSD - VSDsat (mV) | 30 | 437 | 457 | 433 | 419 | 472 |
| T4, VSD - VSDsat (mV) | 70 | 386 | 403 | 384 | 368 | 419 |
| T4 cascode, VSD - VSDsat (mV) | 30 | 1240 | 975 | 1482 | 1015 | 1438 |
| T4 cascode, VSD - VSDsat (mV) | 70 | 1243 | 980 | 1485 | 1018 | 1442 |
| Ib cascode, VSD - VSDsat (mV) | 30 | 694 | 511 | 872 | 621 | 748 |
| Ib cascode, VSD - VSDsat (mV) | 70 | 686 | 503 | 861 | 610 | 738 |
| slew path current (uA) | 30 | 2.5e-07 | 4.9e-10 | 5.3e-05 | 5.0e-09 | 1.3e-05 |
| slew path current (uA) | 70 | 2.5e-07 | 4.9e-10 | 5.3e-05 | 5.0e-09 | 1.3e-05 |

We note the following:

- T6 keeps at least 205 mV of window (slow, 70 uA), so D3 is held in track at every corner (R25).
- Each half of T5 is weak at one signal end (the nMOS half at 30 uA, 149 mV at sf, and the pMOS half at 70 uA, 115 mV at slow), while the better half of each gate keeps at least 0.5 V at every corner. The bench prints `t5_overdrive_mv` as the least of the better halves.
- T4 keeps at least 189 mV over VSDsat in track (slow, 70 uA) and 368 mV in hold, and its cascode more than 0.9 V.
- The slew path carries at most 0.7 nA in settled track and 53 pA in hold (fast), so it is off in both.

## Strays on Y, D3 and T4's gate

The strays are built from the operating-point capacitances of every device with a terminal on the node and from the wire loads (the kit's cparasitic, and the extracted capacitors of sc_memcell). Drawn capacitors (CM and C4) are not strays. For each device, overlaps and junctions count against the net of the far terminal, and a pMOS bulk counts as its well. Intrinsic transcapacitances count only for switches, whose channel lies under the gate.

The rows "against quiet nets" and "against nets that follow vdd" weigh every capacitance, intrinsic parts included, by how far its far net moves with the supply relative to the node (from the 10 mV step). They give the charge per volt of supply ripple that each path in R23 and R31 is about: Y follows vdd in track and draws current from T6, D3 is held by the Miller loop in hold and takes what the nets around it push in, and T4's gate follows vdd through C4 in hold.

| Strays (fF) | uA | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| Y in track, against quiet nets | 30 | 3.65 | 3.83 | 3.46 | 3.71 | 3.58 |
| Y in track, against quiet nets | 70 | 3.73 | 3.97 | 3.57 | 3.82 | 3.68 |
| Y in track, to vss | 30 | 1.62 | 1.79 | 1.46 | 1.66 | 1.59 |
| Y in track, to vss | 70 | 1.65 | 1.82 | 1.49 | 1.69 | 1.62 |
| Y in track, to the wells | 30 | 1.52 | 1.59 | 1.45 | 1.45 | 1.6 |
| Y in track, to the wells | 70 | 1.44 | 1.51 | 1.36 | 1.38 | 1.5 |
| D3 in hold, against nets that follow vdd | 30 | 8.58 | 8.65 | 8.38 | 8.5 | 8.57 |
| D3 in hold, against nets that follow vdd | 70 | 8.56 | 8.66 | 8.4 | 8.49 | 8.57 |
| D3 in hold, to vss | 30 | 14 | 15 | 13 | 14 | 14 |
| D3 in hold, to vss | 70 | 14 | 15 | 13 | 14 | 14 |
| D3 in hold, to vdd | 30 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 |
| D3 in hold, to vdd | 70 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 | 5.8e-03 |
| D3 in hold, to vcl | 30 | 3.41 | 3.29 | 3.54 | 3.48 | 3.33 |
| D3 in hold, to vcl | 70 | 3.41 | 3.29 | 3.54 | 3.48 | 3.33 |
| D3 in hold, to the wells | 30 | 4.17 | 4.61 | 3.76 | 4.11 | 4.24 |
| D3 in hold, to the wells | 70 | 4.17 | 4.61 | 3.76 | 4.11 | 4.24 |
| T4's gate in hold, against quiet nets | 30 | 0.4 | 0.427 | 0.402 | 0.404 | 0.424 |
| T4's gate in hold, against quiet nets | 70 | 0.4 | 0.428 | 0.374 | 0.436 | 0.426 |

- Y sees 3.5 to 4.0 fF against quiet nets, over the 3 fF target of R31.
- D3 sees 8.4 to 8.7 fF against nets that follow vdd in hold, over the 5 fF target of R23. About 3.3 to 3.5 fF of it is the overlap of T4's cascode to vcl and 3.8 to 4.6 fF the junctions to the wells.
- T4's gate sees 0.37 to 0.44 fF against quiet nets in hold, about the 0.4 fF target.

## Bias generator

Every saturated device of sc_biasgen, with VDS - VDSsat in mV, the lesser of the two signal ends. The triode references (xnb1, xnc1, xpc1, xpl1) are printed by the bench and not listed.

| Device | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| xps1 | 874 | 962 | 774 | 873 | 863 |
| xps2 | 874 | 962 | 774 | 873 | 863 |
| xps3 | 327 | 457 | 171 | 374 | 250 |
| xps4 | 327 | 457 | 171 | 374 | 250 |
| xps5 | 581 | 690 | 452 | 604 | 536 |
| xps6 | 568 | 676 | 441 | 590 | 525 |
| xps7 | 483 | 612 | 319 | 468 | 459 |
| xn0 | 119 | 113 | 128 | 111 | 130 |
| xn0c | 376 | 482 | 248 | 459 | 270 |
| xnb2 | 665 | 750 | 566 | 724 | 592 |
| xnc2 | 735 | 814 | 644 | 787 | 673 |
| xn1 | 146 | 117 | 184 | 174 | 131 |
| xn1b | 146 | 117 | 184 | 174 | 131 |
| xn1c | 600 | 207 | 989 | 335 | 859 |
| xn2 | 119 | 109 | 131 | 109 | 132 |
| xn2c | 693 | 421 | 933 | 559 | 790 |
| xn3 | 121 | 112 | 133 | 112 | 134 |
| xn3c | 688 | 431 | 910 | 570 | 764 |
| xbls | 1079 | 1146 | 1009 | 1117 | 1039 |
| xbst | 842 | 898 | 789 | 930 | 760 |
| xpb | 166 | 154 | 184 | 143 | 196 |
| xpbc | 1093 | 1320 | 821 | 1166 | 971 |
| xpf | 1825 | 1484 | 2164 | 1583 | 2064 |
| xpu | 895 | 983 | 794 | 892 | 885 |
| xpc2 | 1061 | 1142 | 971 | 1035 | 1081 |
| xpl2 | 954 | 1047 | 851 | 921 | 980 |
| xp6 | 878 | 470 | 1292 | 535 | 1223 |
| xn6t | 840 | 935 | 730 | 903 | 763 |
| xn6b | 652 | 734 | 556 | 710 | 581 |

Every sink and cascode keeps at least 0.1 V over VDSsat at every corner. The vcl sink's cascode xn3c keeps 431 mV at slow (R30, R33), and the sinks xn0, xn2 and xn3 are the closest at 109 to 113 mV at slow and sf. These are operating points at the nominal supply of each corner, not at the trough of the ripple.

### At 3.0 V and 85 C

vcp and vcl hang from vdd through pMOS stacks and fall by about 0.2 V from -20 to 85 C at 3.0 V with slow transistors, while the cascode line vbc is referenced to ground. The hot end at 3.0 V therefore leaves the sink cascodes the least room. The second run reads the bias generator there on slow, typical and fast transistors, each with the passives of its corner.

| Device | ss, 3.0 V, 85 C | tt, 3.0 V, 85 C | ff, 3.0 V, 85 C |
|---|---|---|---|
| every biased device | 56 | 52 | 38 |
| xps1 | 893 | 833 | 774 |
| xps2 | 893 | 833 | 774 |
| xps3 | 253 | 211 | 171 |
| xps4 | 253 | 211 | 171 |
| xps5 | 554 | 502 | 452 |
| xps6 | 543 | 492 | 441 |
| xps7 | 368 | 336 | 304 |
| xn0 | 138 | 133 | 128 |
| xn0c | 335 | 293 | 248 |
| xnb2 | 670 | 619 | 566 |
| xnc2 | 755 | 701 | 644 |
| xn1 | 190 | 189 | 184 |
| xn1b | 190 | 189 | 184 |
| xn1c | 123 | 254 | 387 |
| xn2 | 133 | 130 | 126 |
| xn2c | 129 | 236 | 337 |
| xn3 | 134 | 131 | 128 |
| xn3c | 104 | 211 | 314 |
| xbls | 1133 | 1072 | 1008 |
| xbst | 948 | 877 | 804 |
| xpb | 200 | 191 | 184 |
| xpbc | 1022 | 923 | 822 |
| xpf | 1429 | 1497 | 1564 |
| xpu | 916 | 855 | 794 |
| xpc2 | 1118 | 1044 | 971 |
| xpl2 | 1023 | 936 | 851 |
| xp6 | 439 | 564 | 693 |
| xn6t | 860 | 796 | 730 |
| xn6b | 653 | 606 | 556 |

xn3c keeps 104 mV and xn2c 129 mV with slow transistors, so both sinks' cascodes stay saturated at every corner of the specification's ranges. With 100 mV of ripple xn3c's VDS falls by about the ripple at the trough, since vcl moves with vdd while its source is held, so xn3c reaches the edge of saturation there for a moment. The ripple bench reads 31.6 nA at that corner as its 0 and 90 degree figure, which lies below the peak (doc/crossings.md). The least device at ff, 3.0 V, 85 C is Ib's cascode at 30 uA, as at fast (R29).
