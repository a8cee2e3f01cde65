# Datasheet curves

The curves below are generated files and must not be edited by hand. `make plots` runs `scripts/plot_datasheet.py`, which makes the `signoff sim` runs it needs into build/plots/ (two ngspice runs at a time) and then writes the PNGs into doc/. Every run has both memory cells extracted from build/gds/sc_memcell.gds (C only), with the other cells as schematics with estimated wire loads, as in the sign-off. The three PNGs that the script writes come from its runs on the cells of de1af61 (commit 63597c8, the tree differing only in documents and scripts). The copy, vout and ripple runs were started at once with the script's own `simulate` at five, two and three decks at a time, and the script then drew the PNGs from them with `--reuse`. The ripple runs were made again with the temperature set, since signoff sim had added the ripple_slow_hot row's 85 C to them. The run folders are not kept.

| PNG | Bench and runs | Curve |
|---|---|---|
| copy_error.png | copy at tt, slow, fast, sf and fs | out[n] - in[n-1] less the zero-input offset against in[n-1], staircase and alternating steps together |
| vout.png | vout at tt and fast | held output change against pin voltage minus VBR, for the three held levels |
| ripple_phase.png | ripple at tt, with `--at rphase=0,45,135 --at temp=27` | held output error under 100 mV, 1 MHz supply ripple against ripple phase, for the three held levels |
| sine_tt.png | sine at tt, the `signoff sim` run of the sine bench on the cells of de1af61 that the README gives, sc_memcell extracted | made by `scripts/plot_sine.py` from that run's sine.raw |

## How each curve is read

- The copy curve uses the copy measurement's own steps. Four start-up windows are skipped, and the offset is the mean error of the windows whose input is within 0.5 uA of zero.
- The vout curve takes the held current and pin voltage per window from `slimcopy.vout`, keeping the longest sweep of each level. Each level is shown relative to its own window at VBR, the bus voltage that the deck prints as `vbr_v`.
- The ripple curve compares each ripple case with the ripple-free run of the same deck, sample by sample, and skips the two start-up windows of the eight-period deck, as the ripple measurement does. The phase is that of the ripple at the phi1 rising edge of the output window.

The ripple deck always runs its second ripple case at rphase = 90, because `alterparam` sets the value outright, so a run at rphase = 45 gives 45 and 90 degrees, not 45 and 135. A 1 MHz ripple on a 2 MHz clock moves by 180 degrees from one output window to the next. The runs at 0, 45 and 135 degrees therefore cover all eight multiples of 45 degrees. While writing the script, with the ten-period deck of that time, we also ran rphase = 180 and 225 once. Their points matched those of 0 and 45 degrees at the same level within 0.01 nA, which shows that the held error depends on phase and level only.

## Worst figures

The table gives the worst point of each curve next to the figure that the bench itself prints in the same run. All are with sc_memcell extracted.

| Curve | Corner | Worst in the curve | Bench figure |
|---|---|---|---|
| copying error | tt | 4.473 nA | copy.error_na 4.473 nA |
| copying error | slow | 3.464 nA | 3.464 nA |
| copying error | fast | 8.281 nA | 8.281 nA |
| copying error | sf | 6.39 nA | 6.39 nA |
| copying error | fs | 4.581 nA | 4.581 nA |
| vout slope, adjacent pin steps | tt | 0.00707 nA/mV | vout.sensitivity_na_per_mv 0.00707 nA/mV |
| vout slope, adjacent pin steps | fast | 0.02805 nA/mV | 0.02805 nA/mV |
| ripple, worst over eight phases | tt | 23.65 nA | ripple.ripple_na 24.51 nA |

The copy and vout figures agree with the bench figures exactly, since they come from the same samples, and with the `signoff sim` runs on the same cells that the README gives. The copying error is a gain error whose sign follows the corner: positive slope at tt, slow and sf, negative at fast and fs. The vout slope at fast is worst at -20 uA in the lowest pin step, VBR - 0.3 V to VBR - 0.25 V.

The ripple bench figure is the root sum of squares of the 0 and 90 degree errors, which is the peak of a response that is sinusoidal in phase. The worst point over the eight phases is 23.65 nA at 90 degrees and -20 uA, a little below the bench figure because the peak lies between the sampled phases. The curve is close to a sinusoid in phase, with its peaks near 90 and 270 degrees and its zero crossings near 0 and 180 degrees, the 90 degree part that doc/ripple_budget.md traces to T4's gate in hold. The ripple row (40 nA) is met.
