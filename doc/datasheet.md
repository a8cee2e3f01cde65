# slimcopy datasheet

slimcopy is a switched-current sample-and-delay stage for a current-mode algorithmic ADC on IHP SG13G2. It takes a current of ±20 uA at iin during phi1 and delivers the same current at iout during the next phi1, one clock period later, on a 50 uA bias and a 2 MHz clock. Two memory cells do the work. The master tracks the input in phi1 and holds it in phi2, while the slave tracks the master's held current in phi2 and holds it for the output in phi1. Each cell stores its current on a Miller-enhanced storage gate, whose amplifier load T4 tracks the stored current, and every current source is cascoded.

These notes are for the designers of the ADC. Every figure names the run that made it and says whether it comes from the schematic, from the stage with its memory cells drawn and extracted, or from the behavioural model.

## Pins

| Pin | Type | Range | Requirement |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | the stage's own supply, 1.123 mW at 3.3 V (typical) |
| vss | ground | 0 V | |
| iin | current input | ±20 uA in phi1 | a high-impedance source, normally the previous stage's iout. The pin sits at VBR (1.065 V at fast to 1.175 V at slow) within ±0.15 V at the end of each phase (copy bench on the cells of de1af61) |
| iout | current output | ±20 uA in phi1 | a node held within VBR ± 0.3 V, normally the next stage's iin. Positive current leaves the pin when positive current entered iin |
| iref | bias input | 10 uA into the pin | a current from vdd into the common source of the reference split. The pin sits one pMOS gate-source voltage above the sink line vgn, so a source from vdd has its least room at 3.0 V |
| phi1, phi2 | clock inputs | 0 V to vdd | non-overlapping at 2 MHz. The benches drive them through 200 Ohm with 1 ns edges and 4 ns gaps, and no other timing has been run |

Positive current at iin flows into the stage. The bus voltage VBR is the track voltage of a memory cell at zero input, read on the copy bench at the end of phi1 window 3 in the sign-off run.

## Clocking

In phi1 the master tracks iin and the slave drives iout. In phi2 the master drives the slave through the transfer switch, and iin and iout are open. T5 of each cell takes its phase directly, while the track, transfer and output switches take it through a 44 kOhm rhigh resistor, so that T4 is held before its cell. The delay is only 0.4 ns at fast to 0.6 ns at slow at half swing, which leaves T5's pMOS half 0.35 to 0.41 ns ahead of the track switch with 1 ns edges (R38 in doc/design_review.rst). The benches read the output 3 ns before the falling edge of phi1.

## Operating conditions

The sign-off runs every row at the five corners below. The settling row runs at slow only, at -20 and 85 C. The project's own row ripple_slow_hot runs the ripple bench with slow transistors at 3.0 V and 85 C. Crossings of supply and temperature that no corner reaches are recorded in `doc/crossings.md`.

| Corner | MOS | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | typical |
| slow | ss | 3.0 V | -20 C | wcs |
| fast | ff | 3.6 V | 85 C | bcs |
| sf | sf | 3.0 V | -20 C | typical |
| fs | fs | 3.6 V | 85 C | typical |

## Results

| Row | Limit | Extracted core | Model |
|---|---|---|---|
| copy_error | at most 40 nA | 3.46 to 8.28 (tt 4.47) | 1.22 to 7.63 (tt 6.80) |
| offset | -100 to 100 nA | -2.23 to 1.83 | 0.0005 to 0.0031 (tt 0.0028) |
| vout_sensitivity | at most 0.1 nA/mV | 0.0071 to 0.0280 (tt 0.0071) | 0.0046 to 0.0065 (tt 0.0053) |
| settling | at most 200 ns | 120 (-20 C) and 150 (85 C) | not modelled |
| ripple | at most 40 nA | 23.5 to 28.0 (tt 24.5) | 22.9 to 29.1 (tt 25.0) |
| ripple_slow_hot (own row) | at most 40 nA | 31.6 (slow, 85 C, below the peak) | not run |
| pm_track | at least 50 deg | 68.9 to 69.7 (tt 69.4) | not modelled |
| pm_hold | at least 50 deg | 79.2 to 82.8 (tt 80.0) | not modelled |
| power | at most 1.3 mW | 1.123 | not modelled |
| function_tt | at most 100 nA | 4.35 | 6.80 |
| function | at most 100 nA | 3.33 to 7.61 (tt 4.35) | 1.22 to 7.63 (tt 6.80) |
| model_agreement | at most 10 nA | 2.48 | 2.48 |
| copy_error_stretch (stretch) | at most 20 nA | 3.46 to 8.28 (tt 4.47) | 1.22 to 7.63 (tt 6.80) |
| noise (stretch) | at most 20 nA | 48.9 to 54.0 (tt 51.7) | 48.9 to 54.0 (tt 51.7) |

Each cell gives the least and the greatest figure over the corners of its row, with the typical corner in brackets. The offset cell gives mean - 3 sigma and mean + 3 sigma of 30 mismatch samples at tt. The model_agreement row compares the model with the extracted stage, so its figure stands in both columns. The columns come from these runs:

- **Extracted core**: `signoff sim` runs of every bench of the rows on the cells of commit de1af61, each at the corners of its rows, with both memory cells drawn and extracted (C only) and the other cells as schematics with estimated wire loads (README).
- **Model**: `make model-corners` on the same cells (sc_memcell extracted), whose model bench at tt reads the same as that of the runs above. The model_agreement row stands at tt only, and the model was not run at slow, 3.0 V and 85 C. A schematic-only run was not made on this circuit.

The model leaves out settling, both loop margins and power. Its offset is the systematic part alone, because its block runs use no mismatch. The noise figures are estimates from .noise of the frozen sample, not a transient noise simulation.

The ripple row is met at every corner with at least 12.0 nA of margin (28.0 nA at slow), and the project's own row ripple_slow_hot reads 31.6 nA with slow transistors at 3.0 V and 85 C, a figure below the peak there (Supply ripple). T6 holds D3 on the quiet line vb6 in track, so CM no longer carries the supply's slope into the storage gate, and what is left is mostly the 90 degree part, T4's gate in hold (`doc/ripple_budget.md`).

The sine plot at tt comes from the sine bench of the runs above, drawn by `scripts/plot_sine.py`. The other curves below (copying error, output-voltage sensitivity and ripple phase) come from `make plots` on the same cells (doc/plots.md), and the behavioural model's tables from `make model-corners` on the same cells, with the SNDR record made from its tt parameters, each with sc_memcell extracted.

### Mismatch

The offset row runs 30 samples of the kit's mismatch models at tt with a fixed seed. On the cells of de1af61 the zero-input offset reads -2.23 to 1.83 nA as mean ± 3 sigma (mean -0.20 nA, sigma 0.68 nA). The untrimmed offset is small because master and slave carry the same feedthrough, which cancels in the output, and what is left comes from the mismatch between the two cells.

### Copying error

![Copying error against input at every corner](copy_error.png)

The copying error is almost all a gain error, +0.024 % at tt on the sine bench on the cells of de1af61 (+0.002 % at fast to +0.040 % at sf in the model, `make model-corners` on the same cells). Its source is T5's channel charge on C4. When T5 opens, T4's gate steps down by 0.08 to 0.16 mV over the signal range (the model bench's clean block run at tt on the same cells, read at the model's sampling instants), T4 then carries more current, and the storage gate rises in hold until T3 takes that current. The charge follows VSG4 and so the signal. The master's and slave's constant parts cancel and their slopes add. The track switch's own charge, divided by the Miller-enhanced gate capacitance, gives only 0.1 to 5.7 nA per cell.

![Held output against input at tt, sc_memcell extracted](sine_tt.png)

### Output-voltage sensitivity

![Held output current against output pin voltage](vout.png)

The regulated storage cascode keeps the held current within 0.028 nA/mV over VBR ± 0.3 V at every corner (vout bench on the cells of de1af61, sc_memcell extracted). The worst slope is in the lowest pin step at fast, where the slave holds 70 uA and the stack has least headroom (`doc/headroom.md`).

### Supply ripple

![Held-output error against ripple phase at tt](ripple_phase.png)

The held-output error under 100 mV, 1 MHz on vdd is close to a sinusoid in the ripple phase, with its peaks near 90 and 270 degrees at the phi1 rising edge of the output window and at most 23.7 nA over the eight phases (ripple bench at tt with sc_memcell extracted, three runs made for `make plots` on the cells of de1af61). The ripple row reads 24.5 nA at tt and at most 28.0 nA at slow on the same cells, and 31.6 nA with slow transistors at 3.0 V and 85 C, where vcp and vcl sit lowest. There the held error is not a sinusoid in the ripple phase, because xn3c reaches the edge of saturation at the ripple trough (`doc/margins.md`), so this figure, which combines the 0 and 90 degree runs as a sinusoid, reads below the peak over the ripple phase. At both ends of the supply and temperature ranges, on slow, typical and fast transistors, it reads 25.1 to 31.6 nA (`doc/crossings.md`). What is left is mostly the 90 degree part, T4's gate in hold (`doc/ripple_budget.md`). The model's supply transfer gives 14.9 nA per cell for 100 mV at zero input (the c and s columns below, `make model-corners` at tt).

## Behavioural model

`slimcopy/model.py` gives each output sample from the input sample. Its parameters come from block runs of one memory cell with its amplifier, I0 source and bias generator, driven as in the stage (`slimcopy/modelbench.py`), at the corner of the sign-off run. The block's input is steered into the bus in track and away in hold, and in hold the bus drives a voltage source through a switch like the transfer switch.

For one cell that tracked the current x and drives a hold node at voltage v, the held current carries the error

    e(x, v) = eps(x) + g(x) (v - Vt(x)),   eps = eps_T5 + eps_switch,   g = g_source + g_cell + g_coupling

where Vt(x) is the bus voltage in track. eps is the error with the hold node at Vt(x), measured directly. Its T5 part is the step of T4's gate line in hold times the slope of x against that line in track, and the rest is the track switch's charge at equal bus voltage. g comes from the hold node moved by ±0.1 V, and its coupling part from the step of the storage gate times the slope of x against the gate in track. The cell delivers y = -(x + e(x, Vt(y))), since its hold node is the bus of the cell that tracks y. The stage is the master followed by the slave, so

    out[n] = in[n-1] + e_m(in[n-1]) - e_s(-in[n-1] - e_m)

and the constant parts cancel while the slopes add. Each cell also adds a frozen noise sample of rms sigma(x), the noise of T4's gate frozen on C4, from the noise bench's .noise run at its track operating point (an estimate), and a supply error A (c(x) cos psi + s(x) sin psi) for a supply sine of amplitude A whose phase at the cell's track rising edge is psi, from block runs with 100 mV, 1 MHz on vdd at 0 and 90 degrees.

The storage gate's own frozen noise is left out of the model. In hold the Miller loop sets the gate from T4's held current, so a charge frozen on the gate reaches the output only as the track switch's charge does. A transient run of the track switch alone at tt (gate ramped from 0 to 3.3 V, both ends at 1.1 V, made while writing these notes) gives 5.7 fC of gate charge, about 4 fC of it above threshold, and the switch term is 0.1 to 5.7 nA per cell, so at most about 3 nA for each fC that reaches the gate (about half of the channel charge). kT/C on the roughly 0.3 pF of the gate node (CM with the gates of T1 and T3) is 0.035 fC rms, which is worth about 0.1 nA rms at most, against about 40 nA from T4's gate.

The model's parameters at tt, from the model bench run at tt in `make model-corners` on the cells of de1af61 (sc_memcell extracted):

| Tracked x | Vt | eps | of it T5 | g | of it source | sigma master / slave | c, s |
|---|---|---|---|---|---|---|---|
| -20.0 uA | 1.009 V | +7.6 nA | +7.1 nA | 4.42 nS | 4.21 nS | 28.8 / 36.8 nA | -0.084, -0.085 uA/V |
| -10.1 uA | 1.068 V | +10.6 nA | +10.9 nA | 4.60 nS | 4.30 nS | 30.5 / 39.1 nA | -0.094, -0.094 uA/V |
| -0.1 uA | 1.120 V | +13.5 nA | +15.0 nA | 4.70 nS | 4.40 nS | 31.8 / 40.8 nA | -0.103, -0.108 uA/V |
| +9.9 uA | 1.166 V | +15.6 nA | +18.8 nA | 5.08 nS | 4.49 nS | 32.6 / 41.7 nA | -0.114, -0.129 uA/V |
| +19.9 uA | 1.209 V | +16.4 nA | +22.1 nA | 5.28 nS | 4.52 nS | 33.0 / 42.0 nA | -0.130, -0.163 uA/V |

The model agrees with the extracted stage within 2.48 nA on signal-dependent copying error at tt (the model_agreement row, at most 10 nA, in `make model-corners` on the cells of de1af61), over the staircase and alternating steps of the copy bench, which the model bench reruns on transistors itself. At the other corners the same run reads 0.83 nA at slow, 1.34 nA at sf, 5.35 nA at fs and 7.04 nA at fast. At fast and fs the model gives a copying error of 1.2 and 1.6 nA where the stage reads 8.3 and 4.6 nA, so the model misses a part of the error that grows with the fast devices. The row is judged at tt only.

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
| one stage | 49.0 | 72.6 | 7.84 |
| two stages | 45.9 | 67.8 | 7.33 |
| one stage, noise off | 94.0 | 94.0 | 15.32 |
| two stages, noise off | 88.0 | 88.0 | 14.32 |

![Spectrum of one and two model stages](sndr_spectrum.png)

The record is made by scripts/sndr.py (figures in `doc/sndr.md`) from the model at tt of `make model-corners` with sc_memcell extracted, on the cells of de1af61. The input is a full-scale sine at 61/4096 of the clock rate. The second stage takes the first stage's output, with its own noise draw. The record is noise-limited. The sampled noise estimate of about 51 nA rms per stage sets the SNDR near 49.0 dB for one stage, while the copying error alone leaves spurs 94 dB down.

## Layout

![sc_memcell as drawn](sc_memcell_layout.png)

The memory cell is 25.6 x 18.9 um, drawn by `layout/sc_memcell.py` (`doc/sc_memcell_layout.md`). Its sign-off (`signoff/sc_memcell.toml`) gives zero DRC errors in the kit's deck, an LVS match, and the copy row met with the cell extracted at tt, slow and fast. A Metal3 shield on vss keeps the bus-to-gate capacitance at 0.07 fF in the extraction.

## Open items

`signoff/pending` lists what is not met, and CI prints it. At this release these are the stretch row for sampled noise (48.9 to 54.0 nA against 20 nA) and the transfer-switch planted fault, which the sine bench no longer sees because the stage ahead clips in the same way. The list also names the bus swing in the non-overlap gaps and the kit-rule script that is not written. The open rows of the design review (R29, R31 and R37 to R40 in doc/design_review.rst) leave every limit met.
