Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases through it by hand. Each finding below is a failing case that was shown in that reading, with the fix that went into the circuit or the benches and the run that covers it. A second reading of the plan added N1 to N3, and the review of the plan's revision added R14 to R18. The circuit designed for that revision (a D3 loop, bias-line loops and a regulated storage cascode) was read once more before it was built in full, by working cases through it with the gm/ID tables and block runs, which added R19 to R21. The plan's revision after the drawn core added R22 to R26, and its circuit (the track-regulated load and the quiet bias lines), once sized, was read by working cases through it with `signoff sim` runs and scratch decks, which added R27 to R31. Its first build was taken back, and the runs that traced why added R32 to R36. The restored load, once sized again, was read by working cases through it (headroom at slow and fast, both step directions, the gaps, start-up from a supply ramp, each loop, the strays, power and run time), which added R37 to R41. R42 to R46 belong to the plan's noise step, which is not built yet. R47 came from the datasheet's pins table, R48 from the ripple bench at slow, 3.0 V and 85 C, and R49 from that bench's figure there.

The states of R1 to R21 give the figures of the sign-off run of commit 8b16196, and the states from R22 on those of the sign-off run of the cells of commit 1500609 (sc_memcell extracted, the other cells as schematics) or of the margins run in doc/margins.md, except where another run is named. The runs on the cells of de1af61 are the `signoff sim` runs described in the README. No limit was eased for any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - T4's gate is a slow pole. With k = 2 and C4 = 2 pF, tau4 = (C4 + CD3)/gm4 is 33 to 55 ns at slow, so the held current needs 320 to 440 ns to come within 8 nA.
     - high
     - k = 2/3 (T3 is three fingers of T1), C4 = 1.2 pF, CM = 0.2 pF, T4 near gm/ID 2 so that gm4 stays near 100 uS at its lowest current.
     - settle bench at slow, -20 and 85 C, both step directions
     - shown, settle_ns 110 ns at -20 C and 120 ns at 85 C with C4 at 1.5 pF
   * - R2
     - A settle bench that reads the current in track sees only the fast storage loop and passes while the held current is still moving.
     - high
     - settle_ns is read from the held current after a track of t, against a long track in the same deck.
     - settle bench
     - shown, and the planted unsettled-T4 case (C4 at twice its area) reads 230 ns at slow, 85 C (doc/planted.md)
   * - R3
     - T5's threshold is raised by body effect to about 1.1 to 1.2 V, so at the low end of the signal T4 cannot follow a falling current and the stage clips.
     - high
     - The track, transfer and output switches take their phase through a 44 kOhm rhigh resistor (about 1 ns), so T5 can take the raw phase and still open first. T4 runs near gm/ID 2 with VSG4 near 1.5 V.
     - operating points of T5 at both signal ends over the corners, copy bench at sf and slow
     - shown, T5's VGS - VT is at least 0.40 V at every corner and 0.34 V at sf with 3.6 V (doc/margins.md, doc/crossings.md), copy met at every corner and crossing
   * - R4
     - T4's cascode on vcp leaves T4 in triode at slow, so gm4 falls and vdd reaches the held current.
     - medium
     - sc_biasgen gives T4's cascode its own bias vcl (a triode-referenced pMOS stack at T4's density).
     - operating points of T4 and every cascode at both signal ends, slow and sf
     - shown, every biased device saturated at both signal ends at every corner, T4 at 105 uA keeps 93 mV at slow, a little under the 0.1 V asked (doc/margins.md)
   * - R5
     - The ripple paths do not close. vbp lagging vdd, stray capacitance on T4's gate and C4's bottom plate on T4's gate each give tens of nA of held-current ripple.
     - high
     - C4's bottom plate is on vdd, T4's gate line carries 1 fF to vss, and vbp, vcp, vcl and vcn carry 3 fF to vss each. The vbp and vcp diodes carry 25 uA each.
     - ripple bench at every corner, and once outside CI with C4 reversed
     - open, the ripple row misses (see N1). The planted reversed-C4 case raises ripple at tt from 313 to 377 nA (doc/planted.md)
   * - R6
     - The copying-error budget summed to 49 nA, not 38 nA, with an uncascoded T3 (A near 46).
     - high
     - T3 is cascoded (L = 2 um cascode at T1's cascode density), output conductance is designed to 15 nS per cell, transfer and output switches are under 1 kOhm.
     - copy bench at every corner, staircase and alternating full-scale steps
     - shown, copy error 21.5 to 30.1 nA over the corners with the regulated cascode
   * - R7
     - At VBR - 0.3 V with 70 uA held, the storage cascode falls into triode and the output conductance rises towards gds1.
     - high
     - The margin is written for the whole stack. T1 runs at gm/ID 4 to raise VBR, and the cascode is wide (gm/ID near 9).
     - vout bench prints VDS - VDSsat of the storage transistor and its cascode at both pin ends
     - shown, with the regulated cascode vout reads 0.0024 to 0.025 nA/mV over the corners, and the headroom table is in doc/headroom.md
   * - R8
     - The track loop's phase margin is near 47 to 50 degrees when the slave tracks onto both joined buses (about 1 pF in the plan, while the estimated wire loads here are 8 to 10 fF a bus besides the device junctions).
     - medium
     - The track loop is designed for 1.0 to 1.2 pF of joined bus, with a track switch under 4 kOhm.
     - loop bench, storage loop broken at G, both cells, 30, 50 and 70 uA
     - shown, pm_track 76.6 to 79.8 degrees
   * - R9
     - The T4 diode loop in track (D3, T5, C4, T4) is second order and had no stability check.
     - medium
     - pm_track also covers the T4 loop, broken at T4's gate, and the worse margin is printed.
     - loop bench
     - shown, within pm_track
   * - R10
     - The bench's current source integrates to a rail between phi1 windows and dumps charge into the master bus, and a lone next-stage master floats in phi2.
     - high
     - The source is steered by kit switches into the previous stage in phi1 and into a dummy cascoded diode in phi2. Previous and next stages are whole slimcopy instances on their own supplies.
     - every transient bench uses the rigs
     - built, and the copy and vout benches hold source and bus nodes within 0.5 V of VBR at the end of every phase. The gap swing of up to 1.8 V is listed
   * - R11
     - A sine bench with a 25 ns skew fit absorbs the error of a stage that keeps a few percent of its previous sample.
     - high
     - Held samples are read at the iin and iout 0 V sources before the end of phi1, output n is compared with input n-1, and only the offset is fitted.
     - sine bench, and the planted transfer_switch_length fault (about 1 % of the previous sample left), which reads 289 nA at tt in a `signoff sim` run against the 100 nA row
     - shown
   * - R12
     - reltol 1e-5 allows several nA on G and T4's gate, a tenth of the copy limit.
     - medium
     - Precision decks run with vntol 1e-8 and abstol 1e-13, first with reltol 1e-6. The copy, vout, ripple, settle and model decks now run at reltol 1e-5, because the measured moves are far below the estimate and the whole sign-off must stay within its run-minutes (doc/failures.md).
     - a make target rerunning the precision decks at a tighter reltol, 2e-7 for copy, vout and ripple
     - shown, `make precision` at commit 345129e moves no figure by a tenth of its limit: copy 0.005 nA, vout 0.00024 nA/mV, ripple 0.002 nA, settle 0 ns, model agreement 0.009 nA (doc/precision.md)
   * - R13
     - Power reaches 1.25 mW if the load stage shares the stage's supply.
     - low
     - Power is read on the stage's own supply over whole periods of the sine bench.
     - sine bench at tt
     - shown, 1.137 mW at tt
   * - R14
     - A quiet rail for the Miller loads, fed by a cascoded pMOS source, cuts off with both cells at 70 uA (the loads draw 215 uA), and the master stores about 53 uA for 70 uA at slow.
     - high
     - The rail is dropped. T4 stays on vdd, and the ripple fix holds D3 in track with a differential-pair loop that drives T4's gate through T5.
     - copy bench (alternating section) and settle bench at slow
     - no rail was built. The D3 loop was built, met the ripple row at tt, fast and fs, and broke settling at slow (245 ns), so it was taken back (doc/failures.md). Copy and settle are met at slow with the circuit kept.
   * - R15
     - A class-A feed for R14 brings power to 1.36 to 1.40 mW at tt.
     - medium
     - As R14. Power is read on the stage's own supply.
     - sine bench power at tt
     - shown, 1.137 mW at tt with the regulated cascode (1.217 mW with the D3 loop in a `signoff sim` run)
   * - R16
     - A booster level-shift pMOS in a well on vdd sits at VSB near 1.7 V, its VSG rises by about 0.6 V and pulls T1's drain to ground.
     - high
     - The level shift of the booster sits in its own n-well tied to its source (xmf, bulk on shift), drawn so in sc_memcell.
     - vout bench stack prints and the margins bench at every corner
     - shown, the level shift has its own n-well, T1 stays 72 to 140 mV above its VDSsat at 70 uA at every corner (doc/margins.md), booster loop 81.8 to 82.1 degrees
   * - R17
     - With C4 on a separate rail, every fF from T4's gate to vdd puts ripple on VSG4.
     - medium
     - Moot once the rail is dropped. C4 and T4's gate stay on vdd, the gate line is shielded by vdd metal, and its ground load stays in the wire-load estimate.
     - ripple bench, and the planted reversed-C4 case outside CI
     - shown by the planted reversed-C4 case (313 to 377 nA at tt)
   * - R18
     - With cascoded sinks alone one I0 source still moves 23 nA for 100 mV, and both sources share vbp, so the output sees 46 nA.
     - high
     - vbp driven by a follower loop from the diode's drain, cascoded sinks, budgeted line capacitance.
     - source_ripple block run at every corner, ripple bench, loop bench
     - built with the D3 loop and taken back with it. The block run read 6.7 to 13.4 nA with the loop (against 4 nA) and reads 114 to 146 nA (listed as i0-ripple) without it.
   * - R19
     - The D3 loop misses the 50 degree track margin at fast (41.1 degrees at 18 MHz with the master at 70 uA), because its series resistor raises the crossover and lowers the zero together, so their ratio goes with R squared and the rhigh spread at bcs and 85 C closes it.
     - high
     - Size the zero against the crossover at the low-R corners (ff and ss with bcs passives).
     - loop bench at every corner and at the passive crossings
     - the later D3 loop read 51.8 degrees at fast before it was taken back. No D3 loop is in the circuit now.
   * - R20
     - A narrower T4 cascode and vcl diode put T4 in triode at slow with 105 uA (VSD4 0.60 V against a VDSsat of 0.72 V), which costs gm4 and Miller gain.
     - medium
     - Keep T4's cascode at its density, or re-set the vcl triode device so that VSD4 stays at least 0.82 V at 105 uA at slow and sf.
     - margins bench at both signal ends, every corner
     - T4's cascode is back at 40/0.5 um, and T4 keeps 93 to 178 mV at 105 uA (doc/margins.md).
   * - R21
     - The vbp follower loop either has no sink headroom at slow (the sink cascode at 56 mV of VDS, one source moving 639 nA) or misses its targets (9.7 nA per source at slow, 48 to 53 degrees of loop margin), and the boosters' gates load vbp.
     - medium
     - Sink headroom of VDSsat + 0.1 V at slow and sf, more loop gain at 1 MHz, the booster gates counted in the line load.
     - source_ripple block run, loop bench
     - taken back with the D3 loop, listed as i0-ripple in signoff/pending. The booster gates stay on the plain vbp line. 
   * - R22
     - On a falling full-scale step at slow T6 can give up only its own Ib, so about 50 uA of T4's excess drives D3 up until T4 leaves saturation, and settling reaches 210 to 235 ns.
     - high
     - A class-AB slew path (xab*): a comparator at D3 against a 5 uA trip current mirrors the surplus ten times into Y and five times into a clamp at D3, and is disabled in hold.
     - settle bench at slow, both temperatures, both step directions; margins bench prints the path's current in settled track and in hold
     - fixed. Settling reads 120 ns at -20 C and 150 ns at 85 C (the sign-off run of 1500609), and the path carries under 1 nA in settled track and under 0.1 nA in hold at every corner (margins run)
   * - R23
     - The hold-side strays cost about 37 nA where 15 nA was budgeted: T4's gate near 1.4 fF to ground, D3 near 20 fF to nodes that move with vdd, and Y drawing its ground load's current from T6.
     - high
     - T4's cascode narrowed, D3 on its middle stripe, Ib's cascode, Sb and T5 at minimum, wire loads of 0.2 fF on g4, 1 fF on Y and 3 fF on D3.
     - ripple bench at every corner, strays printed by the margins bench
     - fixed for the row, ripple 23.5 to 28.0 nA (runs on the cells of de1af61). The stray targets themselves are still missed (R40)
   * - R24
     - Most of T5's charge lands on C4 once T5 opens onto Y, so the signal-dependent gain error grows 1.5 to 2 times (45 to 60 nA at fast), and Sb on the raw phase would pass Y's swing into D3 while G still tracks.
     - high
     - T5 is a transmission gate of the smallest halves, whose overlap charges cancel, and Sb takes both phases (two pMOS in series), so it closes only after the delayed falling edge.
     - copy bench at every corner with sc_memcell extracted
     - fixed. Copy reads 3.5 to 7.5 nA over the five corners with C4 at 2.5 pF, under the 20 nA stretch row (the sign-off run of 1500609)
   * - R25
     - No width of T4 gives both T6's window at slow and T5's drive at sf with an nMOS T5.
     - high
     - T5's pMOS half conducts where the nMOS half is weak, so T4 widens to 8/1 um.
     - margins bench: T6's window and each half of T5 at both signal ends
     - fixed. T6's window reads at least 0.20 V (slow, 70 uA), and T5 conducts through its better half by at least 0.50 V at every corner (margins run)
   * - R26
     - vcl and vcp cannot use a pMOS follower at 3.0 V, and vcl's 3.7 mV per 100 mV reaches I4 in hold.
     - medium
     - The plan's nMOS source followers were built and failed, since a follower with its bulk on vss passes only about 0.8 of the supply step. vcp and vcl stay diode-connected replica stacks on cascoded L = 8 um sinks, with a capacitor from vdd into each sink's cascode source that feeds the current drawn by the line's ground load.
     - line_ripple block run and the lines loop margins at every corner
     - built and kept. vcl's own movement at slow stays under its figure before vcl was raised (doc/ripple_budget.md)
   * - R27
     - With both phases high the slew path's mirrors carry no current and the clamp's mirror node abg floats, so at slow the operating point failed gmin stepping, source stepping and the transient fallback.
     - high
     - A kit rhigh of about 0.9 MOhm from abg to vss defines the node and steals under 0.5 uA from the clamp's mirror.
     - ripple, settle and loop benches at slow and sf
     - fixed. Every bench starts at slow and sf (the sign-off run of 1500609)
   * - R28
     - The margins bench stopped on the new load ("indexing a scalar") when it read the slew path's currents in hold, and it held the deliberately idle slew devices to saturation, which would hide a real miss.
     - medium
     - The hold deck reads device values as scalars at its last point, a deck that stops fails the bench, and the slew devices are printed without being judged.
     - margins bench at every corner, its tests
     - fixed. The hold deck runs at every corner (margins run)
   * - R29
     - At fast with a cell at 30 uA, Ib's cascode keeps only 12 mV over VDSsat in track (Y at g4, 2.49 V), and Ib differs between Y in track and D3 in hold by more than the 2 nA that the plan allows.
     - low
     - Give Ib's cascode a lower gate or more width, so that it keeps 0.1 V at fast at 30 uA.
     - margins bench at fast, copy bench at fast
     - open. Ib's cascode keeps 40 mV at fast (margins run), and the copy row reads 8.3 nA at fast (runs on the cells of de1af61)
   * - R30
     - At slow the vcl sink's cascode xn3c sits 74 mV inside triode and its sink keeps 90 mV, since vcl sits at 0.57 V.
     - low
     - vcl is raised (xpl1 2.6 um long, xpl2 1.05/0.4 um) to about 0.87 V at slow.
     - margins bench at slow, line_ripple at slow
     - fixed. xn3c keeps at least 0.43 V above VDSsat at slow, and 0.10 V with slow transistors at 3.0 V and 85 C (margins run, R48)
   * - R31
     - Y carries 2.75 fF of device capacitance to ground-referenced nodes at slow, 3.75 fF with its wire, against 3 fF, about 3.2 nA of held ripple against a 2.5 nA share.
     - low
     - T6 at 2/1 um, with its D3 pole checked against the T4 loop's crossover, or a shorter Y wire.
     - margins bench prints Y's strays, ripple bench at every corner
     - open. Y reads 3.5 to 4.0 fF against quiet nets (margins run), within the ripple row's margin (R40)
   * - R32
     - Slow, 3.0 V, -20 C: every transient of the stage runs four to five times longer than at tt with the same time points. Sparse fixes its pivot order at the first Newton iteration with every device off, and at -20 C the factors fill in ten times (24798 against 2056 non-zeroes on the settle deck).
     - high
     - `options = "noopiter"` under `[spice]`, so the first factorization happens inside gmin stepping. The settle and model decks run at reltol 1e-5, which halves their time points with the same figures, and `make precision` reruns both at a tighter reltol.
     - every bench at slow, with its run time
     - fixed. In the `.ci/run` of 661a967 the cold decks take 1 to 17 % longer than tt (sine 198 s at slow against 196 s, copy 206 s against 183 s, ripple 187 s against 160 s), and the longest deck is the settle deck at slow and -20 C, 319 s
   * - R33
     - Slow: vcl sits at 0.565 V, so the vcl sink's cascode is 74 mV inside triode, the sink line moves, vdd - vbp moves 44 uV for 100 mV (13 uV at tt), and the ripple row reads 51.9 nA against 40 nA.
     - high
     - vcl is raised until every sink and cascode of the generator keeps 0.1 V above VDSsat at slow across the ripple's trough, and T4's cascode is shortened to 20/0.4 um so that T4 keeps its headroom.
     - margins bench prints xn3c and every sink at slow; ripple bench at every corner
     - fixed. Ripple reads 28.0 nA at slow and 23.5 to 25.8 nA at the other corners (runs on the cells of de1af61), and T4 keeps at least 0.19 V at slow (margins run)
   * - R34
     - With the lines ideal, tt and slow still read 25 to 26 nA at 90 degrees, three times the 8 nA budgeted for vcl and T4's gate in hold.
     - high
     - The held ripple is split by path with ideal stand-ins, T4's gate in hold by its parts (doc/ripple_budget.md), and C4 grows from 1.5 to 2.5 pF, which also cuts the copy error, while settling at slow keeps its 150 ns.
     - the path split at tt and slow in the ripple budget, ripple and settle benches
     - improved, ripple 26.0 nA at slow against 29.4 nA at 1.5 pF. Only about 10 nA of the 90 degree part scales with 1/C4 (R37)
   * - R35
     - The margins bench's hold deck stopped with "indexing a scalar" on the load at slow and fast, so the hold currents were not printed where they are tightest.
     - medium
     - The hold deck runs at every corner and prints every device that the plan judges, and a corner whose deck stops fails the bench.
     - margins bench at every corner
     - fixed (doc/margins.md)
   * - R36
     - A 15 um transfer switch, once caught by the sine bench at tt (289 nA), reads 22.5 nA there.
     - medium
     - Traced: the master bus must rise to 2.3 to 2.7 V at the end of phi2 to pass a negative full-scale sample, the master's I0 source runs out of headroom and the transfer clips at 18.1 to 18.2 uA. On the sine bench the stage ahead carries the same fault and clips the input in the same way, so the stage copies the clipped sample. The direct bench reads 1726 nA. No design change is made to catch it.
     - direct bench and sine bench at tt on the patched copy
     - listed as a miss in signoff/pending, the fault still aimed at function_tt
   * - R37
     - At slow the ripple row reads 26.0 nA (9.1 / 24.4) with C4 at 2.5 pF and 29.4 nA (8.4 / 28.4) with 1.5 pF. Only about 10 nA of the 90 degree part scales with 1/C4, so about 18 nA comes through another path, more than twice the 8 nA budget line for vcl and T4's gate in hold.
     - medium
     - Raise C4 no further. Split the 90 degree part at slow with ideal stand-ins for vcn, Ib's source lines and D3's strays in hold, since T3 near triode (R39) makes I3 follow vcn.
     - ripple bench at every corner, the path split at tt and slow
     - open. The row is met with 12.0 nA of margin, and ripple_slow_hot reads 31.6 nA, which lies below the peak there, so its margin is less than 8.4 nA (runs on the cells of de1af61)
   * - R38
     - The delay resistors make phi1d lag phi1 by only 0.41 ns at fast, 0.51 ns at fs and 0.62 ns at slow at half swing, against about 1 ns in the plan. With 1 ns edges T5's pMOS half stops conducting only 0.35 to 0.41 ns before the track switch opens, and with 3 ns edges at slow only 0.16 ns.
     - medium
     - Lengthen xrd1 and xrd2 (about 30 um of rhigh) so that the delay stays near 1 ns at fast, with the delayed edges still inside the 4 ns gap and the track time checked.
     - a print of the edge order at every corner with 1 ns and 3 ns edges
     - open (plain ngspice edge decks at slow, fast and fs on the cells of 1500609, threshold crossings at the margins bench's VT)
   * - R39
     - T3 (xm3) keeps only 36 mV over VDSsat at slow and sf and 44 mV at tt with the cell at 70 uA, while its cascode has 0.32 V to spare. Every other device but Ib's cascode (R29) keeps 0.1 V.
     - low
     - Raise vcn by about 0.1 V (a longer xnc1), so that T3 gets about 0.13 V and its cascode keeps about 0.2 V.
     - margins bench with a 0.1 V floor for these devices
     - open (margins run)
   * - R40
     - All three stray targets are missed: D3 in hold sees 8.4 to 8.7 fF against nets that move with vdd (target 5 fF), 3.3 to 3.5 fF of it T4's cascode overlap to vcl and 3.8 to 4.6 fF well junctions; Y sees 3.5 to 4.0 fF to ground (target 3 fF); T4's gate 0.43 to 0.44 fF at tt, slow and sf (target 0.4 fF). By the plan's weights the excess costs about 3 nA, 0.4 to 0.8 nA and 0.3 nA of ripple.
     - low
     - T4's cascode narrower (about 8/0.4 um, which still leaves it 0.9 V), Sb's and Ib's cascode on one small well, T6 at 2/1 um with its D3 pole checked.
     - strays printed by the margins bench, ripple bench
     - open (margins run)
   * - R41
     - The ripple deck took 417 s of one core at slow with C4 at 2.5 pF, against 363 s with 1.5 pF, 87 % of the 8 minute limit for a deck.
     - low
     - Run the ripple-free, 0 degree and 90 degree transients as three decks of one command bench, or shorten the run ahead of the first scored period.
     - run time of every bench at slow in the closing record
     - fixed. The ripple deck runs at reltol 1e-5 over eight periods with two of start-up, and took 187 s at slow and at most 209 s with T6's gate on vdd in the `.ci/run` of 661a967, whose 79 decks took 139.0 run-minutes (doc/failures.md)
   * - R47
     - The datasheet put the iref pin at 0.85 to 0.99 V, but the pin sits one pMOS gate-source voltage above the sink line vgn.
     - low
     - The pins table says so, without a figure.
     - datasheet pins table
     - fixed
   * - R48
     - At ss, 3.0 V, 85 C xn2c and xn3c sit in triode and the ripple bench reads 76.5 nA.
     - high
     - Sink cascodes at a quarter density, vcl and vcp raised, xcx2 and xcx3 resized.
     - ripple_slow_hot, margins run
     - fixed, 31.6 nA as the 0 and 90 degree figure, below the peak
   * - R49
     - The 0 and 90 degree root sum of squares is the peak only for a sinusoid in phase; at ss, 3.0 V, 85 C, 31.6 nA reads below it.
     - medium
     - Documents say so, without a figure.
     - none
     - fixed
   * - N1
     - 100 mV, 1 MHz ripple in track moves D3 with vdd, since T4 is a diode to vdd. CM then carries about 126 nA into G, which is stored, and T4 keeps the same excess when T5 opens, so each cell holds about (1 + k) x 126 nA and the output about 300 nA.
     - high
     - D3 must be held at a ground-referenced level in track while T4's gate follows vdd, and CD3 x dVdd/dt belongs in the ripple budget.
     - ripple bench at every corner
     - fixed by the track-regulated load, ripple 23.5 to 28.0 nA over the corners (runs on the cells of de1af61)
   * - N2
     - The 1 MHz ripple is half the clock, so one ripple phase locked to the clock can read near zero at the sampling instants.
     - high
     - The ripple bench runs the ripple at 0 and 90 degrees to the clock and reports the root sum of squares of the two errors at the same output sample.
     - ripple bench
     - fixed in the bench and its measurement tests
   * - N3
     - A slope fitted over the whole pin range hides a cascode that leaves saturation in the end step, and a signed slope passes any negative value.
     - high
     - The vout figure is the largest magnitude of the slope between adjacent pin steps of at most 50 mV, over the three held currents.
     - vout bench and its measurement tests
     - fixed in the bench and its measurement tests

The noise estimate of the stretch row was also found optimistic, since T4 filters the track-phase noise with tau4. The noise bench reads 56 to 64 nA, against 17 to 22 nA per stage in the plan, and the row is printed as missed.

The bench source's 4 ns non-overlap gaps leave both buses floating with the whole signal current, and with the small bus capacitance here they slew 1.4 to 1.8 V from VBR in the sign-off run, not the 0.15 to 0.2 V of the plan. The held values recover before the end of the phase, and the benches judge the source and bus nodes at the end of each phase.
