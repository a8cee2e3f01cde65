Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases through it by hand. Each finding below is a failing case that was shown in that reading, with the fix that went into the circuit or the benches and the run that covers it. A second reading of the plan added N1 to N3. The state column says what has been run on the schematic so far. Its figures come from the sign-off run on the schematic described in the README, except where a `signoff sim` run is named. No limit was eased for any fix.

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
     - shown, settle_ns 90 ns at -20 C and 110 ns at 85 C
   * - R2
     - A settle bench that reads the current in track sees only the fast storage loop and passes while the held current is still moving.
     - high
     - settle_ns is read from the held current after a track of t, against a long track in the same deck.
     - settle bench
     - shown by the bench, the planted unsettled-T4 run is not done yet
   * - R3
     - T5's threshold is raised by body effect to about 1.1 to 1.2 V, so at the low end of the signal T4 cannot follow a falling current and the stage clips.
     - high
     - The track, transfer and output switches take their phase through a 44 kOhm rhigh resistor (about 1 ns), so T5 can take the raw phase and still open first. T4 runs near gm/ID 2 with VSG4 near 1.5 V.
     - operating points of T5 at both signal ends over the corners, copy bench at sf and slow
     - resistors built, copy met at sf and slow, the T5 operating-point print is not in a bench yet
   * - R4
     - T4's cascode on vcp leaves T4 in triode at slow, so gm4 falls and vdd reaches the held current.
     - medium
     - sc_biasgen gives T4's cascode its own bias vcl (a triode-referenced pMOS stack at T4's density).
     - operating points of T4 and every cascode at both signal ends, slow and sf
     - vcl built, the operating-point print is not in a bench yet
   * - R5
     - The ripple paths do not close. vbp lagging vdd, stray capacitance on T4's gate and C4's bottom plate on T4's gate each give tens of nA of held-current ripple.
     - high
     - C4's bottom plate is on vdd, T4's gate line carries 1 fF to vss, and vbp, vcp, vcl and vcn carry 3 fF to vss each. The vbp and vcp diodes carry 25 uA each.
     - ripple bench at every corner, and once outside CI with C4 reversed
     - open, the ripple row misses (see N1), the reversed-C4 run is not done yet
   * - R6
     - The copying-error budget summed to 49 nA, not 38 nA, with an uncascoded T3 (A near 46).
     - high
     - T3 is cascoded (L = 2 um cascode at T1's cascode density), output conductance is designed to 15 nS per cell, transfer and output switches are under 1 kOhm.
     - copy bench at every corner, staircase and alternating full-scale steps
     - shown, copy error 8.5 to 14.4 nA over the corners
   * - R7
     - At VBR - 0.3 V with 70 uA held, the storage cascode falls into triode and the output conductance rises towards gds1.
     - high
     - The margin is written for the whole stack. T1 runs at gm/ID 4 to raise VBR, and the cascode is wide (gm/ID near 9).
     - vout bench prints VDS - VDSsat of the storage transistor and its cascode at both pin ends
     - open, vout misses in the lowest pin step (0.21 nA/mV at tt, up to 1.37 nA/mV at fast)
   * - R8
     - The track loop's phase margin is near 47 to 50 degrees when the slave tracks onto both joined buses (about 1 pF in the plan, while the estimated wire loads here are 8 to 10 fF a bus besides the device junctions).
     - medium
     - The track loop is designed for 1.0 to 1.2 pF of joined bus, with a track switch under 4 kOhm.
     - loop bench, storage loop broken at G, both cells, 30, 50 and 70 uA
     - shown, pm_track 75 to 79 degrees
   * - R9
     - The T4 diode loop in track (D3, T5, C4, T4) is second order and had no stability check.
     - medium
     - pm_track also covers the T4 loop, broken at T4's gate, and the worse margin is printed.
     - loop bench
     - shown, the T4 loop has 86 to 88 degrees
   * - R10
     - The bench's current source integrates to a rail between phi1 windows and dumps charge into the master bus, and a lone next-stage master floats in phi2.
     - high
     - The source is steered by kit switches into the previous stage in phi1 and into a dummy cascoded diode in phi2. Previous and next stages are whole slimcopy instances on their own supplies.
     - every transient bench uses the rigs
     - built, the edge-range assertion on source and bus nodes is not yet in the benches
   * - R11
     - A sine bench with a 25 ns skew fit absorbs the error of a stage that keeps a few percent of its previous sample.
     - high
     - Held samples are read at the iin and iout 0 V sources before the end of phi1, output n is compared with input n-1, and only the offset is fitted.
     - sine bench, and the planted transfer_switch_length fault (about 1 % of the previous sample left), which reads 289 nA at tt in a `signoff sim` run against the 100 nA row
     - shown
   * - R12
     - reltol 1e-5 allows several nA on G and T4's gate, a tenth of the copy limit.
     - medium
     - Precision decks run with reltol 1e-6, vntol 1e-8 and abstol 1e-13.
     - a make target rerunning the precision decks at reltol 2e-7
     - tolerances set, the rerun target is not built yet
   * - R13
     - Power reaches 1.25 mW if the load stage shares the stage's supply.
     - low
     - Power is read on the stage's own supply over whole periods of the sine bench.
     - sine bench at tt
     - shown, 1.084 mW at tt
   * - N1
     - 100 mV, 1 MHz ripple in track moves D3 with vdd, since T4 is a diode to vdd. CM then carries about 126 nA into G, which is stored, and T4 keeps the same excess when T5 opens, so each cell holds about (1 + k) x 126 nA and the output about 300 nA.
     - high
     - D3 must be held at a ground-referenced level in track while T4's gate follows vdd, and CD3 x dVdd/dt belongs in the ripple budget.
     - ripple bench at every corner
     - open and listed, 305 nA at tt, three attempts recorded in failures.md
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

The noise estimate of the stretch row was also found optimistic, since T4 filters the track-phase noise with tau4. The noise bench reads 60 to 68 nA, against 17 to 22 nA per stage in the plan, and the row is printed as missed.

The bench source's 4 ns non-overlap gaps leave both buses floating with the whole signal current, and with the small bus capacitance here they slew 1.4 to 1.6 V from VBR, not the 0.15 to 0.2 V of the plan. The held values recover before the end of the phase, and the benches judge the source and bus nodes at the end of each phase.
