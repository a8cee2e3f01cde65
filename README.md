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

The sizes come from the gm/ID tables in `sizing/tables`, which `sizing/gmid.py` generates from ngspice sweeps of the kit's devices (`make tables`). The comment beside a device gives its table point or the reason for its size.

## Results

All figures below come from one `signoff run signoff/slimcopy.toml` made by `.ci/run` on a clean clone of commit 07d885a. They are from the schematic, with estimated wire loads, since no layout is drawn yet. The run took 473 s on this 8-core machine and ended in SIGNOFF OPEN. The commit that added this table was run the same way (435 s) and gave the same figures.

| Row | Limit | tt | Worst, at | Status |
|---|---|---|---|---|
| function_tt (sine.error_na) | at most 100 nA | 12.5 nA | 12.5 nA, tt | met |
| function (sine.error_na) | at most 100 nA | 12.5 nA | 14.2 nA, sf | met |
| power (sine.power_mw) | at most 1.3 mW | 1.083 mW | tt only | met |
| copy_error (copy.error_na) | at most 40 nA | 12.6 nA | 14.4 nA, sf | met |
| offset (offset.offset_na) | within ±100 nA | -2.5 to 2.7 nA | mean ± 3 sigma of 30 samples, tt | met |
| vout_sensitivity (vout.sensitivity_na_per_mv) | at most 0.1 nA/mV | 0.208 nA/mV | 1.37 nA/mV, fast | pending |
| settling (settle.settle_ns) | at most 200 ns | | 110 ns, slow at 85 C (90 ns at -20 C) | met |
| ripple (ripple.ripple_na) | at most 40 nA | 305 nA | 339 nA, slow | pending |
| pm_track (loop.pm_track_deg) | at least 50 deg | 77.2 deg | 75.6 deg, fast | met |
| pm_hold (loop.pm_hold_deg) | at least 50 deg | 70.7 deg | 70.2 deg, slow | met |
| model_agreement (model.agreement_na) | at most 10 nA | | no model yet | pending |
| copy_error_stretch (copy.error_na) | at most 20 nA | 12.6 nA | 14.4 nA, sf | met (stretch) |
| noise (noise.sampled_na), an estimate from .noise | at most 20 nA | 64.7 nA | 68.5 nA, fast | missed (stretch) |

Both planted faults of the configuration were run. The transfer switch drawn 15 um long fails function_tt (289 nA at tt in a `signoff sim` run of the patched schematic, made while designing). The slave's track switch on phi1 is not caught, because the rig's source stage carries the same fault and the sine measurement then refuses the run, and it is listed as open. In every transient bench the operating point converged only through ngspice's transient fallback, which the sign-off notes.

![Held input and output samples of the sine bench at tt, schematic](doc/sine_tt.png)

The plot is made by `scripts/plot_sine.py` from a `signoff sim` run of the sine bench at tt on the schematic.

Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off.

```
make sim      # sine bench at tt, prints its figures and writes build/sine.png
make check    # the pytest suite of the error extractor and the measurements
```

`make signoff` runs the whole sign-off (`signoff run signoff/slimcopy.toml`), and `.ci/run` does all of it from a clean clone.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | ngspice testbenches and the source and load rigs |
| slimcopy/ | the error extractor and the bench measurements (Python) |
| sizing/ | gm/ID table generator and its tables |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | design review table and failure notes |
