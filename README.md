# slimcopy

slimcopy is a switched-current sample-and-delay stage for a current-mode algorithmic ADC, drawn at transistor level on IHP SG13G2 with the sg13_hv MOS devices and cap_cmim capacitors. A master memory cell samples the input current at the end of phi1 and a slave cell copies it at the end of phi2, so the current delivered at iout during the next phi1 is the input of one clock period earlier. The signal spans ±20 uA on a 50 uA bias at a 2 MHz clock, from a 3.0 to 3.6 V supply over -20 to 85 C.

Each cell holds its current on a Miller-enhanced storage gate. The storage gate G of the nMOS storage transistor T1 carries a Miller capacitor CM to the drain D3 of a cascoded amplifier T3. T3's load is a cascoded pMOS T4 that is a diode in track (through switch T5) and holds its own current on C4 in hold, so the load tracks the stored current and the effective gate capacitance stays steady across the signal. Every current source is cascoded.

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

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| slimcopy | both cells with their amplifiers and sources, the bias generator, the transfer (phi2) and output (phi1) switches, the two gate-delay resistors | vdd vss iin iout iref phi1 phi2 |
| sc_memcell | T1 (8/2 um), its cascode, the track switch, CM (0.2 pF) | bus gate amp vcn phi vss |
| sc_miller | T3 (1.5 times T1, k = 2/3) with its cascode, T4 with its cascode, T5, C4 (1.2 pF, bottom plate on vdd) | gate amp phi vcn vcl vdd vss |
| sc_pbias | cascoded pMOS source of I0 = 50 uA | out vbp vcp vdd |
| sc_biasgen | wide-swing cascode bias from the 10 uA reference | iref vbp vcp vcl vcn vdd vss |

The sizes come from the gm/ID tables in `sizing/tables`, which `sizing/gmid.py` generates from ngspice sweeps of the kit's devices (`make tables`). The comment beside each device names the table point it came from.

## Results

Figures from `signoff sim` runs on the schematic (no layout is drawn yet), with estimated wire loads. Each run is one bench at the corners given.

RESULTS_TABLE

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
