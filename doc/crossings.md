# Crossings

Made by `make crossings` (scripts/records.py) at commit f1f5455 (the cells of 1500609; the tree differed only in doc/sndr.md), with
`signoff sim benches/crossings.toml` running each block's shortest bench once at the crossings
of the supply and temperature ranges that no locked corner reaches. sc_memcell is extracted.
Rows are the specification's. The margins bench prints the least saturation margin of every
biased device and the least overdrive of T5, in track at both signal ends.

## slow and cold at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 6.23 | met |
| vout.sensitivity_na_per_mv | 0.004234 | met |
| loop.pm_track_deg | 69.78 | met |
| loop.pm_hold_deg | 80.57 | met |
| loop.pm_booster_deg | 81.56 |  |
| margins.saturation_mv | 37.65 |  |
| margins.t5_overdrive_mv | 709.2 |  |
| source_ripple.i0_ripple_na | 2.105 |  |

- copy_error: met on the schematic: 6.23029 nA (at most 40) at slow vdd=3.6
- vout_sensitivity: met on the schematic: 0.00423422 nA/mV (at most 0.1) at slow vdd=3.6
- pm_track: met on the schematic: 69.7798 deg (at least 50) at slow vdd=3.6
- pm_hold: met on the schematic: 80.5665 deg (at least 50) at slow vdd=3.6

## fast and hot at 3.0 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 1.842 | met |
| vout.sensitivity_na_per_mv | 0.03104 | met |
| loop.pm_track_deg | 68.53 | met |
| loop.pm_hold_deg | 81.65 | met |
| loop.pm_booster_deg | 81.86 |  |
| margins.saturation_mv | 9.782 |  |
| margins.t5_overdrive_mv | 703.7 |  |
| source_ripple.i0_ripple_na | 4.55 |  |

- copy_error: met on the schematic: 1.8422 nA (at most 40) at fast vdd=3.0
- vout_sensitivity: met on the schematic: 0.0310444 nA/mV (at most 0.1) at fast vdd=3.0
- pm_track: met on the schematic: 68.5311 deg (at least 50) at fast vdd=3.0
- pm_hold: met on the schematic: 81.6514 deg (at least 50) at fast vdd=3.0

## sf, cold, at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 6.801 | met |
| vout.sensitivity_na_per_mv | 0.00435 | met |
| loop.pm_track_deg | 69.07 | met |
| loop.pm_hold_deg | 78.06 | met |
| loop.pm_booster_deg | 81.76 |  |
| margins.saturation_mv | 37.46 |  |
| margins.t5_overdrive_mv | 1011 |  |
| source_ripple.i0_ripple_na | 1.95 |  |

- copy_error: met on the schematic: 6.80105 nA (at most 40) at sf vdd=3.6
- vout_sensitivity: met on the schematic: 0.00435013 nA/mV (at most 0.1) at sf vdd=3.6
- pm_track: met on the schematic: 69.0717 deg (at least 50) at sf vdd=3.6
- pm_hold: met on the schematic: 78.0552 deg (at least 50) at sf vdd=3.6

## ss with bcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 5.511 | met |
| vout.sensitivity_na_per_mv | 0.006963 | met |
| loop.pm_track_deg | 68.97 | met |
| loop.pm_hold_deg | 85.59 | met |
| loop.pm_booster_deg | 81.48 |  |
| margins.saturation_mv | 35.72 |  |
| margins.t5_overdrive_mv | 547.3 |  |
| source_ripple.i0_ripple_na | 3.705 |  |

- copy_error: met on the schematic: 5.51119 nA (at most 40) at ss_bcs
- vout_sensitivity: met on the schematic: 0.00696349 nA/mV (at most 0.1) at ss_bcs
- pm_track: met on the schematic: 68.974 deg (at least 50) at ss_bcs
- pm_hold: met on the schematic: 85.5867 deg (at least 50) at ss_bcs

## ff with wcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 8.131 | met |
| vout.sensitivity_na_per_mv | 0.02669 | met |
| loop.pm_track_deg | 69.19 | met |
| loop.pm_hold_deg | 78.58 | met |
| loop.pm_booster_deg | 81.9 |  |
| margins.saturation_mv | 12.07 |  |
| margins.t5_overdrive_mv | 1118 |  |
| source_ripple.i0_ripple_na | 2.455 |  |

- copy_error: met on the schematic: 8.13101 nA (at most 40) at ff_wcs
- vout_sensitivity: met on the schematic: 0.0266876 nA/mV (at most 0.1) at ff_wcs
- pm_track: met on the schematic: 69.191 deg (at least 50) at ff_wcs
- pm_hold: met on the schematic: 78.5764 deg (at least 50) at ff_wcs
