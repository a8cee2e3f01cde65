# Crossings

Made by `make crossings` (scripts/records.py) at commit de1af61, with
`signoff sim benches/crossings.toml` running each block's shortest bench once at the crossings
of the supply and temperature ranges that no locked corner reaches. sc_memcell is extracted.
Rows are the specification's. The margins bench prints the least saturation margin of every
biased device and the least overdrive of T5, in track at both signal ends.

## slow and cold at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 5.058 | met |
| vout.sensitivity_na_per_mv | 0.004988 | met |
| loop.pm_track_deg | 70.02 | met |
| loop.pm_hold_deg | 84.63 | met |
| loop.pm_booster_deg | 81.57 |  |
| margins.saturation_mv | 37.62 |  |
| margins.t5_overdrive_mv | 706 |  |
| source_ripple.i0_ripple_na | 2.905 |  |

- copy_error: met on the schematic: 5.0576 nA (at most 40) at slow vdd=3.6
- vout_sensitivity: met on the schematic: 0.00498765 nA/mV (at most 0.1) at slow vdd=3.6
- pm_track: met on the schematic: 70.0186 deg (at least 50) at slow vdd=3.6
- pm_hold: met on the schematic: 84.6262 deg (at least 50) at slow vdd=3.6

## fast and hot at 3.0 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 2.837 | met |
| vout.sensitivity_na_per_mv | 0.03228 | met |
| loop.pm_track_deg | 68.68 | met |
| loop.pm_hold_deg | 81.52 | met |
| loop.pm_booster_deg | 81.87 |  |
| margins.saturation_mv | 38.05 |  |
| margins.t5_overdrive_mv | 705.8 |  |
| source_ripple.i0_ripple_na | 4.125 |  |

- copy_error: met on the schematic: 2.83661 nA (at most 40) at fast vdd=3.0
- vout_sensitivity: met on the schematic: 0.0322839 nA/mV (at most 0.1) at fast vdd=3.0
- pm_track: met on the schematic: 68.6768 deg (at least 50) at fast vdd=3.0
- pm_hold: met on the schematic: 81.5209 deg (at least 50) at fast vdd=3.0

## sf, cold, at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 5.693 | met |
| vout.sensitivity_na_per_mv | 0.004976 | met |
| loop.pm_track_deg | 69.25 | met |
| loop.pm_hold_deg | 76.84 | met |
| loop.pm_booster_deg | 81.77 |  |
| margins.saturation_mv | 37.44 |  |
| margins.t5_overdrive_mv | 1008 |  |
| source_ripple.i0_ripple_na | 2.62 |  |

- copy_error: met on the schematic: 5.69264 nA (at most 40) at sf vdd=3.6
- vout_sensitivity: met on the schematic: 0.00497562 nA/mV (at most 0.1) at sf vdd=3.6
- pm_track: met on the schematic: 69.2528 deg (at least 50) at sf vdd=3.6
- pm_hold: met on the schematic: 76.8416 deg (at least 50) at sf vdd=3.6

## ss with bcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 4.436 | met |
| vout.sensitivity_na_per_mv | 0.007718 | met |
| loop.pm_track_deg | 69.2 | met |
| loop.pm_hold_deg | 83.1 | met |
| loop.pm_booster_deg | 81.49 |  |
| margins.saturation_mv | 35.7 |  |
| margins.t5_overdrive_mv | 546.9 |  |
| source_ripple.i0_ripple_na | 3.805 |  |

- copy_error: met on the schematic: 4.43562 nA (at most 40) at ss_bcs
- vout_sensitivity: met on the schematic: 0.00771786 nA/mV (at most 0.1) at ss_bcs
- pm_track: met on the schematic: 69.1975 deg (at least 50) at ss_bcs
- pm_hold: met on the schematic: 83.0995 deg (at least 50) at ss_bcs

## ff with wcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 9.062 | met |
| vout.sensitivity_na_per_mv | 0.02771 | met |
| loop.pm_track_deg | 69.33 | met |
| loop.pm_hold_deg | 78.78 | met |
| loop.pm_booster_deg | 81.9 |  |
| margins.saturation_mv | 40.35 |  |
| margins.t5_overdrive_mv | 1116 |  |
| source_ripple.i0_ripple_na | 3.515 |  |

- copy_error: met on the schematic: 9.06227 nA (at most 40) at ff_wcs
- vout_sensitivity: met on the schematic: 0.0277103 nA/mV (at most 0.1) at ff_wcs
- pm_track: met on the schematic: 69.3319 deg (at least 50) at ff_wcs
- pm_hold: met on the schematic: 78.7774 deg (at least 50) at ff_wcs

## Held ripple

The ripple bench with 100 mV, 1 MHz on the stage's vdd, at both ends of the supply and temperature
ranges. Slow transistors run with wcs passives and fast ones with bcs, as in their corners.

| Crossing | ripple_na | ripple_0_na | ripple_90_na | Row |
|---|---|---|---|---|
| ss, 3.0 V, 85 C | 31.59 | 19.63 | 30.36 | met |
| tt, 3.0 V, 85 C | 26.29 | 11.71 | 25.08 | met |
| ff, 3.0 V, 85 C | 25.4 | 9.321 | 23.62 | met |
| ss, 3.6 V, -20 C | 25.69 | 7.306 | 24.63 | met |
| tt, 3.6 V, -20 C | 25.13 | 7.991 | 24.57 | met |
| ff, 3.6 V, -20 C | 26.1 | 8.747 | 25.72 | met |
