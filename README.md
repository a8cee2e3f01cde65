# slimcopy

slimcopy is a switched-current sample-and-delay stage for a current-mode algorithmic ADC, drawn at transistor level on IHP SG13G2 with the sg13_hv MOS devices and cap_cmim capacitors. A master memory cell samples the input current at the end of phi1 and a slave cell copies it at the end of phi2, so the current delivered at iout during the next phi1 is the input of one clock period earlier. The signal spans ±20 uA on a 50 uA bias at a 2 MHz clock, from a 3.0 to 3.6 V supply over -20 to 85 C.

Each cell holds its current on a Miller-enhanced storage gate. The storage gate G of the nMOS storage transistor T1 carries a Miller capacitor CM to the drain D3 of a cascoded amplifier T3, which is 1.5 times T1. T3's load is a cascoded pMOS T4. In track, a common-gate nMOS T6 on a quiet ground-referenced line vb6 holds D3, and T5 joins T4's gate to T6's drain Y, so T4 and a small cascoded source Ib together carry exactly T3's current. In hold T4 keeps that current on C4 and a switch Sb passes Ib into D3. The load therefore tracks the stored current, D3 does not follow the supply in track, and the effective gate capacitance stays steady across the signal. T1's cascode is regulated by a booster inside the cell, and every current source is cascoded.

```
            vdd ──────────────┬────────────────────────────┬──────────────
                         sc_pbias (I0)                sc_pbias (I0)
   iin ──────────┬──── master bus ───┤transfer├──┬─── slave bus ──┤output├── iout
                 │        (phi2d)                 │       (phi1d)
            sc_memcell ── sc_miller          sc_memcell ── sc_miller
          (track phi1d)  (T5 on phi1)       (track phi2d)  (T5 on phi2)
                 │                                │
            vss ─┴───────── sc_biasgen (iref) ────┴── vbp vcp vcl vcn
```

The datasheet for the ADC's designers is `doc/datasheet.md`. It holds the pins, the clocking, every row for the schematic, the extracted core and the behavioural model, the mismatch figures, the SNDR record and the main curves.

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| slimcopy | both cells with their amplifiers and sources, the bias generator, the transfer (phi2) and output (phi1) switches, the two gate-delay resistors | vdd vss iin iout iref phi1 phi2 |
| sc_memcell | T1 (8/2 um), its cascode (30/1 um) regulated by a booster, the track switch (1/0.45 um), CM (0.2 pF) | bus gate amp phi vss vdd vbp |
| sc_miller | T3 (12/2 um) with its cascode, T4 (8/1 um) with its cascode on vcl, T6 (4/1 um), Ib (10 uA) with its cascode, T5 as a transmission gate (0.3 um halves), Sb, the class-AB slew path, C4 (2.5 pF, bottom plate on vdd) | gate amp phi phid vb6 vbp vcp vcn vcl vdd vss |
| sc_pbias | cascoded pMOS source of I0 = 50 uA | out vbp vcp vdd |
| sc_biasgen | reference split, cascoded sinks on the reference, the vbp follower loop with its boosted sink, the vcp, vcl, vcn and vb6 stacks | iref vbp vcp vcl vcn vb6 vdd vss |

sc_memcell is drawn by `layout/sc_memcell.py`, a gdstk script that writes `build/gds/sc_memcell.gds` (`make gds`). It is 25.6 x 18.9 um, clean in the kit's DRC deck and matched by LVS, and its C extraction replaces the schematic in every bench of the stage. `doc/sc_memcell_layout.md` describes the placement, the shield between bus and storage gate and the ports.

![sc_memcell as drawn, made by scripts/plot_layout.py from the GDS](doc/sc_memcell_layout.png)

The sizes come from the gm/ID tables in `sizing/tables`, which `sizing/gmid.py` generates from ngspice sweeps of the kit's devices (`make tables`). The comment beside a device gives its table point or the reason for its size.

## Results

The stage has the track-regulated Miller load, a regulated storage cascode in sc_memcell, C4 at 2.5 pF and the quiet-line bias generator, whose vcp and vcl sinks have low-density cascodes that stay saturated at 3.0 V and 85 C. The figures come from `signoff sim` runs of every bench of the stage's rows on the cells of commit de1af61, each at the corners of its rows (run folders under `build/runs`, not kept), with both memory cells extracted from the drawn layout (C only) and the other cells as schematics with estimated wire loads. They meet every binding row at every corner, and the project's own row ripple_slow_hot (the ripple bench with slow transistors at 3.0 V and 85 C) as well. The circuit of commit 966044a (the first circuit's Miller amplifier with an earlier bias generator) is given beside it.

| Row | Limit | Extracted core, de1af61 | Extracted core, 966044a | Status |
|---|---|---|---|---|
| copy_error | at most 40 nA | 3.46 to 8.28 (tt 4.47) | 19.9 to 29.4 (tt 24.0) | met |
| offset | -100 to 100 nA | -2.23 to 1.83 | -3.14 to 2.89 | met |
| vout_sensitivity | at most 0.1 nA/mV | 0.0071 to 0.0280 (tt 0.0071) | 0.0058 to 0.0263 (tt 0.0058) | met |
| settling | at most 200 ns | 120 (-20 C) and 150 (85 C) | 130 and 150 | met |
| ripple | at most 40 nA | 23.5 to 28.0 (tt 24.5) | 319 to 381 (tt 348) | met |
| ripple_slow_hot (own row) | at most 40 nA | 31.6 (slow, 85 C, below the peak) | not run | met |
| pm_track | at least 50 deg | 68.9 to 69.7 (tt 69.4) | 76.6 to 80.0 (tt 78.2) | met |
| pm_hold | at least 50 deg | 79.2 to 82.8 (tt 80.0) | 70.6 to 71.9 (tt 71.1) | met |
| power | at most 1.3 mW | 1.123 | 1.114 | met |
| function_tt | at most 100 nA | 4.35 | 23.6 | met |
| function | at most 100 nA | 3.33 to 7.61 (tt 4.35) | 19.6 to 28.8 (tt 23.6) | met |
| model_agreement | at most 10 nA | 2.48 | 1.00 | met |
| direct_function (own row) | at most 100 nA | 6.11 (tt) | 26.8 (tt) | met |
| direct_bus (own row) | at most 0.5 V | 0.133 (tt) | 0.133 (tt) | met |
| copy_error_stretch (stretch) | at most 20 nA | 3.46 to 8.28 | 19.9 to 29.4 | met (stretch) |
| noise (stretch) | at most 20 nA | 48.9 to 54.0 (tt 51.7) | 52.5 to 58.5 (tt 55.8) | missed (stretch) |

Each cell gives the range over the corners of the row, with tt in brackets, and the offset cells give mean ± 3 sigma of 30 mismatch samples at tt. Settling is judged at slow only. The model_agreement row compares the model with the extracted stage. The loop bench also prints the booster loop of the regulated cascode at 81.6 to 81.9 degrees and the vbp line loop at 61.5 to 66.9 degrees. At the five corners the held ripple reads 5.5 to 12.4 nA at 0 degrees and 22.7 to 27.8 nA at 90 degrees, and at slow, 3.0 V and 85 C 19.6 and 30.4 nA. The split by path, on the cells before and after the bias generator's change, is in doc/ripple_budget.md. The copy error is almost all a gain error from T5's charge on C4, which the model splits into its parts (doc/datasheet.md). The model leaves out settling, both loop margins and power, and its offset is the systematic part alone.

The `.ci/run` of commit 661a967, on the cells before the bias generator's change, took 26.0 minutes of wall time with eight decks at a time on this 8-core machine, and its 79 decks took 139.0 run-minutes of one core each, read from the times of each run folder's files (doc/failures.md). The row ripple_slow_hot adds one ripple deck, which took 163 s in the runs above. The `.ci/run` of commit 3b38cd4 on a clean clone read every figure of the table the same and passed, but on a machine that then ran the same settle deck 1.6 times slower its 80 decks took 228.3 run-minutes and two decks passed 8 minutes (the sign-off-time line of signoff/pending). The longest deck in those runs was the settle deck at slow and -20 C, 404 s with eight decks at a time. A plain ngspice run of the same deck with two runs at a time took 351 s with the cells of de1af61 and 378 s with the cells before, over the same 43060 and 43047 accepted time points. The copy, vout, ripple, settle and model decks run at reltol 1e-5, and `make precision` reruns them at a tighter one. The ripple deck runs eight periods and the offset deck three, read where the sign-off runs show start-up settled. The loop and noise benches, and the model bench's noise runs, solve each case's operating point once and start their ac and noise runs from it. The solver setting `noopiter` makes the cold runs as fast as tt (doc/failures.md).

The behavioural model (`slimcopy/model.py`) takes its parameters from block runs of the cells at the corner of the run (`slimcopy/modelbench.py`), and the model bench compares it with the copy record of the whole stage, which it reruns on transistors. The SNDR record of the model at tt (scripts/sndr.py on the tt parameters of `make model-corners`, doc/sndr.md, on the cells of de1af61) reads 49.0 dB SNDR and 72.6 dB SFDR for one stage and 45.9 dB and 67.8 dB for two stages chained, limited by the sampled noise estimate. `make model-corners` on the same cells gives model_agreement 0.83 to 7.04 nA over the five corners (2.48 nA at tt, where the row is judged).

Four planted faults of the stage run in CI. The figures below come from `signoff sim` runs of each fault's bench on a patched copy of the cells of de1af61, at the corners of its row:

- T6's gate on vdd in place of vb6 fails the ripple row (4845 to 6766 nA over the corners, 6522 nA at tt).
- C4 drawn 12.9 um square, a tenth of its area, fails copy_error (83.5 to 135.0 nA over the corners, 124.9 nA at tt).
- The slave's track switch on phi1 fails direct_function (22395 nA at tt). The sine bench cannot catch it, because the rig's source stage carries the same fault and hands over no input, so the direct bench feeds the stage from the steered source alone (`benches/direct.sp`, at tt only).
- The transfer switch drawn 15 um long failed function_tt with the first bias generator (289 nA at tt). It now reads 31.5 nA there (4.35 nA clean), so it is not caught and is listed in signoff/pending with its cause: the master bus must rise to 2.3 to 2.7 V to pass a negative full-scale sample, the master's I0 source runs out of headroom and the transfer clips, and on the sine bench the stage ahead clips the input in the same way. The direct bench, which has no stage ahead, read 1726 nA on a patched copy.

A fifth, the bus strap's via dropped onto the track switch's gate in the layout script, fails LVS of sc_memcell.

Runs outside CI are recorded in doc/, and each file names its run. On the cells of de1af61 we ran the operating margins at every corner and at 3.0 V and 85 C (`make margins`, doc/margins.md), the crossings of supply, temperature and passives with the ripple bench at both ends of the supply and temperature ranges (`make crossings`, doc/crossings.md), the planted unsettled-T4 and reversed-C4 cases (`make planted`, doc/planted.md), the model at every corner (`make model-corners`), the SNDR record (doc/sndr.md) and the datasheet's curves (doc/plots.md). The held ripple split by path (`make ripple-split`, doc/ripple_budget.md) ran on these cells as well as on the cells before. The precision decks at a tighter reltol (`make precision`, doc/precision.md) ran on the cells before the bias generator's change, with the ripple deck at ten periods. The headroom of the storage stack is in doc/headroom.md.

The specification asks for an own script that measures LU.b and the wide-metal spacing rules. It is not built, because the kit's DRC deck, which the sign-off runs on sc_memcell, checks both rules, and the project writes no check that the sign-off makes. The `kit-rules` row of `signoff/pending` says so too.

Rows that are not met are listed in `signoff/pending`, which CI prints.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off.

```
make gds            # draws sc_memcell into build/gds
make sim            # sine bench at tt, prints its figures and writes build/sine.png
make check          # the pytest suite of the measurements, the model and the spectrum
make signoff        # the whole sign-off of the stage
make model-corners  # the model bench at every corner, into build/model
make sndr           # the model's SNDR record, doc/sndr.md and doc/sndr_spectrum.png
make plots          # the datasheet curves in doc/, listed in doc/plots.md
make crossings      # runs outside CI, each recorded in doc/ by scripts/records.py
make precision
make planted
make ripple-split   # held ripple split by path with ideal stand-ins, tt and slow
make margins        # operating margins and strays at every corner, tables for doc/margins.md
```

`.ci/run` installs the Python packages, runs the tests, draws the cell and runs `signoff run` on both configurations in `signoff/`: `slimcopy.toml` (kind models, every row of the stage with sc_memcell extracted) and `sc_memcell.toml` (kind analog, the cell's DRC, LVS and extraction and the copy row with the cell extracted).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the gdstk script of sc_memcell |
| benches/ | ngspice testbenches and the source and load rigs |
| slimcopy/ | the error extractor, the bench measurements, the behavioural model and its bench (Python) |
| scripts/ | plots, the SNDR record, the datasheet table and the records of the runs outside CI |
| sizing/ | gm/ID table generator and its tables |
| signoff/ | both sign-off configurations, the locked limits copies and the pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | datasheet, design review table, failure notes, headroom and ripple budgets, layout notes, records of the runs outside CI |
