# slimcopy datasheet

slimcopy is a switched-current sample-and-delay stage for a current-mode algorithmic ADC on IHP SG13G2. It takes a current of ±20 uA at iin during phi1 and delivers the same current at iout during the next phi1, one clock period later, on a 50 uA bias and a 2 MHz clock. Two memory cells do the work. The master tracks the input in phi1 and holds it in phi2, while the slave tracks the master's held current in phi2 and holds it for the output in phi1. Each cell stores its current on a Miller-enhanced storage gate, whose amplifier load T4 tracks the stored current, and every current source is cascoded.

These notes are for the designers of the ADC. Every figure names the run that made it and says whether it comes from the schematic, from the stage with its memory cells drawn and extracted, or from the behavioural model.

## Pins

| Pin | Type | Range | Requirement |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | the stage's own supply, 1.137 mW at 3.3 V (typical) |
| vss | ground | 0 V | |
| iin | current input | ±20 uA in phi1 | a high-impedance source, normally the previous stage's iout. The pin sits at VBR (1.065 V at fast to 1.170 V at slow) within ±0.15 V at the end of each phase (copy bench of the sign-off run) |
| iout | current output | ±20 uA in phi1 | a node held within VBR ± 0.3 V, normally the next stage's iin. Positive current leaves the pin when positive current entered iin |
| iref | bias input | 10 uA into the pin | a current from vdd. The pin sits at 0.85 to 0.99 V over the corners (a .op of the stage with both cells extracted and phi1 high) |
| phi1, phi2 | clock inputs | 0 V to vdd | non-overlapping at 2 MHz. The benches drive them through 200 Ohm with 1 ns edges and 4 ns gaps, and no other timing has been run |

Positive current at iin flows into the stage. The bus voltage VBR is the track voltage of a memory cell at zero input, read on the copy bench at the end of phi1 window 3 in the sign-off run.

## Clocking

In phi1 the master tracks iin and the slave drives iout. In phi2 the master drives the slave through the transfer switch, and iin and iout are open. T5 of each cell takes its phase directly, while the track, transfer and output switches take it through a 44 kOhm rhigh resistor (about 1 ns), so that T4 is held before its cell. The benches read the output 3 ns before the falling edge of phi1.

## Operating conditions

The sign-off runs every row at the five corners below. The settling row runs at slow only, at -20 and 85 C. Crossings of supply and temperature that no corner reaches are recorded in `doc/crossings.md`.

| Corner | MOS | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | typical |
| slow | ss | 3.0 V | -20 C | wcs |
| fast | ff | 3.6 V | 85 C | bcs |
| sf | sf | 3.0 V | -20 C | typical |
| fs | fs | 3.6 V | 85 C | typical |

## Results

| Row | Limit | Schematic | Extracted core | Model |
|---|---|---|---|---|
| copy_error | at most 40 nA | 21.3 to 30.0 (tt 25.1) | 21.5 to 30.1 (tt 25.2) | 21.7 to 31.0 (tt 25.9) |
| offset | -100 to 100 nA | -2.45 to 2.58 | -2.45 to 2.47 | 0.0266 to 0.0478 (tt 0.0358) |
| vout_sensitivity | at most 0.1 nA/mV | 0.00231 to 0.0247 (tt 0.00346) | 0.00236 to 0.0247 (tt 0.00369) | 0.00174 to 0.00201 (tt 0.0018) |
| settling | at most 200 ns | 110 to 120 | 110 to 120 | not modelled |
| ripple | at most 40 nA | 276 to 345 (tt 311) | 278 to 347 (tt 313) | 294 to 365 (tt 330) |
| pm_track | at least 50 deg | 76.6 to 79.9 (tt 78.2) | 76.6 to 79.8 (tt 78.1) | not modelled |
| pm_hold | at least 50 deg | 69.5 to 70.8 (tt 70.0) | 70.6 to 71.9 (tt 71.1) | not modelled |
| power | at most 1.3 mW | 1.14 | 1.14 | not modelled |
| function_tt | at most 100 nA | 24.8 | 24.9 | 25.9 |
| function | at most 100 nA | 21.2 to 29.7 (tt 24.8) | 21.3 to 29.7 (tt 24.9) | 21.7 to 31.0 (tt 25.9) |
| model_agreement | at most 10 nA | not run | 0.832 | 0.832 |
| copy_error_stretch (stretch) | at most 20 nA | 21.3 to 30.0 (tt 25.1) | 21.5 to 30.1 (tt 25.2) | 21.7 to 31.0 (tt 25.9) |
| noise (stretch) | at most 20 nA | 56.4 to 64.3 (tt 60.7) | 56.3 to 64.2 (tt 60.7) | 56.3 to 64.2 (tt 60.7) |

Each cell gives the least and the greatest figure over the corners of its row, with the typical corner in brackets. The offset cells give mean - 3 sigma and mean + 3 sigma of 30 mismatch samples at tt, and settling reads 110 ns at -20 C and 120 ns at 85 C at slow in both transistor views. The model_agreement row compares the model with the extracted stage, so its figure stands in both of those columns. The columns come from these runs:

- **Extracted core**: the sign-off run `signoff run signoff/slimcopy.toml` under `.ci/run` on a clean clone of commit 8b16196, with both memory cells drawn and extracted (C only) and the other cells as schematics with estimated wire loads.
- **Schematic**: `signoff sim signoff/slimcopy.toml sine copy vout settle ripple loop --schematic` at every corner of commit 416d343, whose cells and benches are those of the sign-off run, and the noise and offset benches with `--schematic` at commits 3325975 and 75c2d3d (the same cells).
- **Model**: `make model-corners` at commit 3325975, the model bench at every corner, which builds the model from block runs of the extracted memory cell and the schematic amplifier, source and bias cells.

The model leaves out settling, both loop margins and power. Its offset is the systematic part alone, because its block runs use no mismatch. The noise figures in every column are estimates from .noise of the frozen sample, not a transient noise simulation. The model's vout figure is the slope of the held current within ±0.1 V of the track voltage, so it does not see the loss of stack margin at the far end of the pin range that the vout bench finds at fast (0.0247 nA/mV).

The ripple row misses by a factor of about eight at every corner and stays open. In track T4 is a diode to vdd, so D3 follows the supply and CM carries its slope into the storage gate. `doc/ripple_budget.md` gives the budget by path and `doc/failures.md` the attempts. The model reproduces the figure from a block run of one cell (294 to 365 nA against 278 to 347 nA on the stage).

### Mismatch

The offset row runs 30 samples of the kit's mismatch models at tt with a fixed seed. In the sign-off run the zero-input offset reads -2.45 to 2.47 nA as mean ± 3 sigma (mean 0.01 nA, sigma 0.82 nA). On the schematic it reads -2.45 to 2.58 nA (mean 0.06 nA, sigma 0.84 nA). The untrimmed offset is small because master and slave carry the same feedthrough, which cancels in the output, and what is left comes from the mismatch between the two cells.

### Copying error

![Copying error against input at every corner](copy_error.png)

The copying error is almost all a gain error, +0.11 % at slow to +0.16 % at fast in the model. Its source is T5's channel charge on C4. When T5 opens, T4's gate steps down by 0.5 to 0.7 mV (the model bench's first block run at tt, sc_memcell extracted), T4 then carries more current, and the storage gate rises in hold until T3 takes that current. The charge follows VSG4 and so the signal. The master's and slave's constant parts cancel and their slopes add. The track switch's own charge, divided by the Miller-enhanced gate capacitance, gives only 0.5 to 3 nA per cell.

![Held output against input at tt, schematic](sine_tt.png)

### Output-voltage sensitivity

![Held output current against output pin voltage](vout.png)

The regulated storage cascode keeps the held current within 0.025 nA/mV over VBR ± 0.3 V at every corner (vout bench of the sign-off run, sc_memcell extracted). The worst slope is in the lowest pin step at fast, where the slave holds 70 uA and the stack has least headroom (`doc/headroom.md`).

### Supply ripple

![Held-output error against ripple phase at tt](ripple_phase.png)

The held-output error under 100 mV, 1 MHz on vdd is close to a sinusoid in the ripple phase, with its peaks near 0 and 180 degrees at the phi1 rising edge of the output window (ripple bench at tt with sc_memcell extracted, three runs made by `make plots`). It reaches 313 nA at tt, eight times the row, so the ADC's supply should be filtered until the row is closed. The model's supply transfer gives 208 nA per cell for 100 mV at zero input (the c and s columns below).

## Behavioural model

`slimcopy/model.py` gives each output sample from the input sample. Its parameters come from block runs of one memory cell with its amplifier, I0 source and bias generator, driven as in the stage (`slimcopy/modelbench.py`), at the corner of the sign-off run. The block's input is steered into the bus in track and away in hold, and in hold the bus drives a voltage source through a switch like the transfer switch.

For one cell that tracked the current x and drives a hold node at voltage v, the held current carries the error

    e(x, v) = eps(x) + g(x) (v - Vt(x)),   eps = eps_T5 + eps_switch,   g = g_source + g_cell + g_coupling

where Vt(x) is the bus voltage in track. eps is the error with the hold node at Vt(x), measured directly. Its T5 part is the step of T4's gate line in hold times the slope of x against that line in track, and the rest is the track switch's charge at equal bus voltage. g comes from the hold node moved by ±0.1 V, and its coupling part from the step of the storage gate times the slope of x against the gate in track. The cell delivers y = -(x + e(x, Vt(y))), since its hold node is the bus of the cell that tracks y. The stage is the master followed by the slave, so

    out[n] = in[n-1] + e_m(in[n-1]) - e_s(-in[n-1] - e_m)

and the constant parts cancel while the slopes add. Each cell also adds a frozen noise sample of rms sigma(x), the noise of T4's gate frozen on C4, from the noise bench's .noise run at its track operating point (an estimate), and a supply error A (c(x) cos psi + s(x) sin psi) for a supply sine of amplitude A whose phase at the cell's track rising edge is psi, from block runs with 100 mV, 1 MHz on vdd at 0 and 90 degrees.

The storage gate's own frozen noise is left out of the model. In hold the Miller loop sets the gate from T4's held current, so a charge frozen on the gate reaches the output only as the track switch's charge does. A transient run of the track switch alone at tt (gate ramped from 0 to 3.3 V, both ends at 1.1 V, made while writing these notes) gives 5.7 fC of gate charge, about 4 fC of it above threshold, and the switch term is 0.5 to 3 nA per cell, so at most about 3 nA for each fC that reaches the gate (about half of the channel charge). kT/C on the roughly 0.3 pF of the gate node (CM with the gates of T1 and T3) is 0.035 fC rms, which is worth about 0.1 nA rms at most, against about 40 nA from T4's gate.

The model's parameters at tt, from the model bench run at tt in `make model-corners`:

| Tracked x | Vt | eps | of it T5 | g | of it source | sigma master / slave | c, s |
|---|---|---|---|---|---|---|---|
| -20.0 uA | 1.006 V | +38.9 nA | +40.6 nA | 1.20 nS | 1.00 nS | 34.0 / 44.6 nA | 1.74, -1.21 uA/V |
| -10.1 uA | 1.065 V | +47.0 nA | +47.6 nA | 1.28 nS | 1.02 nS | 35.5 / 46.7 nA | 1.67, -1.27 uA/V |
| -0.1 uA | 1.118 V | +54.2 nA | +55.4 nA | 1.40 nS | 1.03 nS | 36.7 / 48.3 nA | 1.59, -1.34 uA/V |
| +9.9 uA | 1.165 V | +60.4 nA | +62.5 nA | 1.57 nS | 1.04 nS | 37.4 / 49.3 nA | 1.48, -1.43 uA/V |
| +19.9 uA | 1.208 V | +65.4 nA | +68.6 nA | 1.79 nS | 1.04 nS | 37.8 / 49.7 nA | 1.34, -1.55 uA/V |

The model agrees with the extracted stage within 0.83 nA on signal-dependent copying error at tt (the model_agreement row, at most 10 nA), over the staircase and alternating steps of the copy bench, which the model bench reruns on transistors itself. At the other corners it agrees within 0.31 to 1.12 nA (`make model-corners`).

To use the model, load the parameters that the model bench writes beside its log and run a record:

```python
from slimcopy import model
stage = model.StageModel(model.load_parameters("build/model/spec/model/tt/model.json"))
outputs = stage.run(inputs, seed=1)                      # noise from a fixed seed
rippled = stage.run(inputs, ripple_v=0.1, ripple_phase_deg=0)
```

### SNDR record

| Record | SNDR (dB) | SFDR (dB) | ENOB (bit) |
|---|---|---|---|
| one stage | 47.5 | 71.2 | 7.61 |
| two stages | 44.5 | 66.4 | 7.10 |
| one stage, noise off | 103.7 | 103.7 | 16.93 |
| two stages, noise off | 97.6 | 97.6 | 15.92 |

![Spectrum of one and two model stages](sndr_spectrum.png)

The record is made by `make sndr` (scripts/sndr.py, figures in `doc/sndr.md`) from the model at tt with sc_memcell extracted. The input is a full-scale sine at 61/4096 of the clock rate. The second stage takes the first stage's output, with its own noise draw. The record is noise-limited. The sampled noise estimate of about 60 nA rms per stage sets the SNDR near 47.5 dB for one stage, while the copying error alone leaves spurs more than 97 dB down.

## Layout

![sc_memcell as drawn](sc_memcell_layout.png)

The memory cell is 25.6 x 18.9 um, drawn by `layout/sc_memcell.py` (`doc/sc_memcell_layout.md`). Its sign-off (`signoff/sc_memcell.toml`) gives zero DRC errors in the kit's deck, an LVS match, and the copy row met with the cell extracted at tt, slow and fast. A Metal3 shield on vss keeps the bus-to-gate capacitance at 0.07 fF in the extraction.

## Open items

`signoff/pending` lists what is not met, and CI prints it. At this release these are the ripple row, the slave-track planted fault, which the rig cannot catch, and the two stretch rows (copying error within 20 nA and sampled noise within 20 nA). The list also names the bus swing in the non-overlap gaps, the I0 source's ripple against its budget and the kit-rule script that is not written.
