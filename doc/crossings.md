# Crossings

Made by `make crossings` (scripts/records.py) at commit 124efa9, with
`signoff sim benches/crossings.toml` running each block's shortest bench once at the crossings
of the supply and temperature ranges that no locked corner reaches. sc_memcell is extracted.
Rows are the specification's. The margins bench prints the least saturation margin of every
biased device and the least overdrive of T5, in track at both signal ends.

## slow and cold at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 19.87 | met |
| vout.sensitivity_na_per_mv | 0.002186 | met |
| loop.pm_track_deg | 78.17 | met |
| loop.pm_hold_deg | 70.38 | met |
| loop.pm_booster_deg | 81.75 |  |
| margins.saturation_mv | 42.93 |  |
| margins.t5_overdrive_mv | 416.7 |  |
| source_ripple.i0_ripple_na | 131.3 |  |

- copy_error: met on the schematic: 19.867 nA (at most 40) at slow vdd=3.6
- vout_sensitivity: met on the schematic: 0.00218584 nA/mV (at most 0.1) at slow vdd=3.6
- pm_track: met on the schematic: 78.1711 deg (at least 50) at slow vdd=3.6
- pm_hold: met on the schematic: 70.3792 deg (at least 50) at slow vdd=3.6

## fast and hot at 3.0 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 30.98 | met |
| vout.sensitivity_na_per_mv | 0.0279 | met |
| loop.pm_track_deg | 78.13 | met |
| loop.pm_hold_deg | 72.16 | met |
| loop.pm_booster_deg | 82.11 |  |
| margins.saturation_mv | 72.33 |  |
| margins.t5_overdrive_mv | 569.8 |  |
| source_ripple.i0_ripple_na | 124.1 |  |

- copy_error: met on the schematic: 30.979 nA (at most 40) at fast vdd=3.0
- vout_sensitivity: met on the schematic: 0.027902 nA/mV (at most 0.1) at fast vdd=3.0
- pm_track: met on the schematic: 78.1289 deg (at least 50) at fast vdd=3.0
- pm_hold: met on the schematic: 72.161 deg (at least 50) at fast vdd=3.0

## sf, cold, at 3.6 V

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 24.56 | met |
| vout.sensitivity_na_per_mv | 0.002218 | met |
| loop.pm_track_deg | 75.2 | met |
| loop.pm_hold_deg | 70.43 | met |
| loop.pm_booster_deg | 81.87 |  |
| margins.saturation_mv | 46.2 |  |
| margins.t5_overdrive_mv | 338.3 |  |
| source_ripple.i0_ripple_na | 133.5 |  |

- copy_error: met on the schematic: 24.5646 nA (at most 40) at sf vdd=3.6
- vout_sensitivity: met on the schematic: 0.00221767 nA/mV (at most 0.1) at sf vdd=3.6
- pm_track: met on the schematic: 75.2005 deg (at least 50) at sf vdd=3.6
- pm_hold: met on the schematic: 70.4297 deg (at least 50) at sf vdd=3.6

## ss with bcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 27.28 | met |
| vout.sensitivity_na_per_mv | 0.00262 | met |
| loop.pm_track_deg | 79.78 | met |
| loop.pm_hold_deg | 71.02 | met |
| loop.pm_booster_deg | 81.77 |  |
| margins.saturation_mv | 33.14 |  |
| margins.t5_overdrive_mv | 479.1 |  |
| source_ripple.i0_ripple_na | 145.3 |  |

- copy_error: met on the schematic: 27.2838 nA (at most 40) at ss_bcs
- vout_sensitivity: met on the schematic: 0.00261971 nA/mV (at most 0.1) at ss_bcs
- pm_track: met on the schematic: 79.7831 deg (at least 50) at ss_bcs
- pm_hold: met on the schematic: 71.0234 deg (at least 50) at ss_bcs

## ff with wcs passives

| Figure | Value | Row |
|---|---|---|
| copy.error_na | 23.91 | met |
| vout.sensitivity_na_per_mv | 0.02477 | met |
| loop.pm_track_deg | 76.64 | met |
| loop.pm_hold_deg | 71.44 | met |
| loop.pm_booster_deg | 82.07 |  |
| margins.saturation_mv | 73.84 |  |
| margins.t5_overdrive_mv | 510.7 |  |
| source_ripple.i0_ripple_na | 116.5 |  |

- copy_error: met on the schematic: 23.9076 nA (at most 40) at ff_wcs
- vout_sensitivity: met on the schematic: 0.0247664 nA/mV (at most 0.1) at ff_wcs
- pm_track: met on the schematic: 76.6396 deg (at least 50) at ff_wcs
- pm_hold: met on the schematic: 71.4383 deg (at least 50) at ff_wcs
