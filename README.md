# slimcopy

slimcopy is a switched-current sample-and-delay stage for a current-mode algorithmic ADC, drawn at transistor level on IHP SG13G2 with the sg13_hv MOS devices and cap_cmim capacitors. A master memory cell samples the input current at the end of phi1 and a slave cell copies it at the end of phi2, so the current delivered at iout during the next phi1 is the input of one clock period earlier. The signal spans ±20 uA on a 50 uA bias at a 2 MHz clock, from a 3.0 to 3.6 V supply over -20 to 85 C.

Each cell holds its current on a Miller-enhanced storage gate. The storage gate G of the nMOS storage transistor T1 carries a Miller capacitor CM to the drain D3 of a cascoded amplifier T3. T3's load is a cascoded pMOS T4 whose gate is driven in track, through switch T5, by a differential pair that holds D3 at a ground-referenced level, and which holds its own current on C4 in hold. The load therefore tracks the stored current, the effective gate capacitance stays steady across the signal, and CM carries no supply ripple into the storage gate in track. Every current source is cascoded.

```
            vdd ──────────────┬────────────────────────────┬──────────────
                         sc_pbias (I0)                sc_pbias (I0)
   iin ──────────┬──── master bus ───┤transfer├──┬─── slave bus ──┤output├── iout
                 │        (phi2d)                 │       (phi1d)
            sc_memcell ── sc_miller          sc_memcell ── sc_miller
          (track phi1d)  (T5 on phi1)       (track phi2d)  (T5 on phi2)
                 │                                │
            vss ─┴───────── sc_biasgen (iref) ────┴── vbp vcp vcl vcn vd3
```

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| slimcopy | both cells with their amplifiers and sources, the bias generator, the transfer (phi2) and output (phi1) switches, the two gate-delay resistors | vdd vss iin iout iref phi1 phi2 |
| sc_memcell | T1 (8/2 um), its cascode, the track switch, CM (0.2 pF) | bus gate amp vcn phi vss |
| sc_miller | T3 (1.5 times T1, k = 2/3) with its cascode, T4 with its cascode, T5, C4 (2.4 pF, bottom plate to vdd through the 10 kOhm zero resistor), the D3 amplifier (20 uA) | gate amp phi vcn vcl vdd vss vd3 vbn |
| sc_pbias | cascoded pMOS source of I0 = 50 uA | out vbp vcp vdd |
| sc_biasgen | cascoded reference and sinks from the 10 uA reference, vbp driven by a follower loop, the vd3 level, a start-up device | iref vbp vcp vcl vcn vdd vss vd3 |

sc_memcell is drawn by `layout/sc_memcell.py`, a gdstk script that writes `build/gds/sc_memcell.gds` (`make gds`). It is 25.6 x 18.9 um, clean in the kit's DRC deck and matched by LVS, and its C extraction replaces the schematic in every bench of the stage. `doc/sc_memcell_layout.md` describes the placement, the shield between bus and storage gate and the ports.

![sc_memcell as drawn, made by scripts/plot_layout.py from the GDS](doc/sc_memcell_layout.png)

The sizes come from the gm/ID tables in `sizing/tables`, which `sizing/gmid.py` generates from ngspice sweeps of the kit's devices (`make tables`). The comment beside a device gives its table point or the reason for its size.

## Results

The stage keeps the first circuit's Miller amplifier and bias generator, with a regulated storage cascode in sc_memcell and C4 at 1.5 pF. The extracted figures come from one `signoff run signoff/slimcopy.toml` made by `.ci/run` on a clean clone of commit 59b74ee, with both memory cells extracted from the drawn layout (C only) and the other cells as schematics with estimated wire loads. That run took about 14.5 minutes for the whole of `.ci/run` on this 8-core machine, while other simulations shared the cores, and ended in SIGNOFF OPEN. A second `.ci/run` on a clean clone of commit c66844e, which changes only documents, took 14.0 minutes, exited 0 and gave the same figures. Each `.ci/run` ended `signoff run signoff/sc_memcell.toml` in SIGNOFF PASS (zero DRC errors, LVS match, the copy row met on the extracted cell at tt, slow and fast). The schematic figures come from one `signoff sim signoff/slimcopy.toml sine copy vout settle ripple loop --schematic` run at every corner of commit 416d343 (the same cells and benches as 59b74ee), made while writing this table.

| Row | Limit | Extracted, tt | Extracted, worst at | Schematic, worst at | Status |
|---|---|---|---|---|---|
| function_tt (sine.error_na) | at most 100 nA | 24.9 nA | tt only | 24.8 nA, tt | met |
| function (sine.error_na) | at most 100 nA | 24.9 nA | 29.7 nA, fast | 29.7 nA, fast | met |
| power (sine.power_mw) | at most 1.3 mW | 1.137 mW | tt only | 1.137 mW, tt | met |
| copy_error (copy.error_na) | at most 40 nA | 25.2 nA | 30.1 nA, fast | 30.0 nA, fast | met |
| offset (offset.offset_na) | within ±100 nA | -2.45 to 2.47 nA | mean ± 3 sigma of 30 samples, tt | not run | met |
| vout_sensitivity (vout.sensitivity_na_per_mv) | at most 0.1 nA/mV | 0.0037 nA/mV | 0.0247 nA/mV, fast | 0.0247 nA/mV, fast | met |
| settling (settle.settle_ns) | at most 200 ns | | 120 ns, slow at 85 C (110 ns at -20 C) | 120 ns, slow at 85 C (110 ns at -20 C) | met |
| ripple (ripple.ripple_na) | at most 40 nA | 313 nA | 347 nA, slow | 345 nA, slow | pending |
| pm_track (loop.pm_track_deg) | at least 50 deg | 78.1 deg | 76.6 deg, fast | 76.6 deg, fast | met |
| pm_hold (loop.pm_hold_deg) | at least 50 deg | 71.1 deg | 70.6 deg, slow | 69.5 deg, slow | met |
| model_agreement (model.agreement_na) | at most 10 nA | | no model yet | | pending |
| copy_error_stretch (copy.error_na) | at most 20 nA | 25.2 nA | 30.1 nA, fast | 30.0 nA, fast | missed (stretch) |
| noise (noise.sampled_na), an estimate from .noise | at most 20 nA | 60.7 nA | 64.2 nA, fast | not run | missed (stretch) |

The booster loop of the regulated cascode reads 81.8 to 82.1 degrees of phase margin (`pm_booster_deg`, printed by the loop bench in the same run). The copy error is almost all a gain error from T5's charge on C4, which the first cascode's output conductance partly cancelled (doc/failures.md). The ripple row stays open: a second design that holds D3 in track with a differential-pair loop met it at tt, fast and fs (22 to 61 nA on the schematic) but broke the settling row at slow and was taken back (doc/ripple_budget.md, doc/failures.md).

Three planted faults run in CI. The transfer switch drawn 15 um long fails function_tt. The bus strap's via dropped onto the track switch's gate in the layout script fails LVS of sc_memcell. The slave's track switch on phi1 is not caught, because the rig's source stage carries the same fault and the sine measurement refuses the run, and it is listed as open.

Runs outside CI are recorded in doc/: the crossings of supply, temperature and passives (`make crossings`, doc/crossings.md, every row met), the precision decks at reltol 2e-7 (`make precision`, doc/precision.md, no figure moves by a tenth of its limit), the planted unsettled-T4 and reversed-C4 cases (`make planted`, doc/planted.md, both fail their bench), and the operating margins at every corner (doc/margins.md). The headroom of the storage stack is in doc/headroom.md and the ripple budget by path in doc/ripple_budget.md.

The specification asks for an own script that measures LU.b and the wide-metal spacing rules. It is not built, because the kit's DRC deck, which the sign-off runs on sc_memcell, checks both rules, and the project writes no check that the sign-off makes. The `kit-rules` row of `signoff/pending` says so too.

![Held input and output samples of the sine bench at tt, schematic, made by scripts/plot_sine.py](doc/sine_tt.png)

The plot is made by `scripts/plot_sine.py` from the sine bench at tt in the schematic run above (commit 416d343). The error is the gain error of about 0.12 %.

Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off.

```
make gds        # draws sc_memcell into build/gds
make sim        # sine bench at tt, prints its figures and writes build/sine.png
make check      # the pytest suite of the error extractor and the measurements
make signoff    # the whole sign-off of the stage
make crossings  # runs outside CI, each recorded in doc/ by scripts/records.py
make precision
make planted
make plots      # the datasheet curves in doc/, listed in doc/plots.md
```

`.ci/run` installs the Python packages, runs the tests, draws the cell and runs `signoff run` on both configurations in `signoff/`: `slimcopy.toml` (kind models, every row of the stage with sc_memcell extracted) and `sc_memcell.toml` (kind analog, the cell's DRC, LVS and extraction and the copy row with the cell extracted).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the gdstk script of sc_memcell |
| benches/ | ngspice testbenches and the source and load rigs |
| slimcopy/ | the error extractor and the bench measurements (Python) |
| scripts/ | plots and the records of the runs outside CI |
| sizing/ | gm/ID table generator and its tables |
| signoff/ | both sign-off configurations, the locked limits copies and the pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | design review table, failure notes, headroom and ripple budgets, layout notes, records of the runs outside CI |
