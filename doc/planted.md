# Planted cases outside CI

Made by `make planted` (scripts/records.py) on the schematic at commit 124efa9-dirty. Each case is
a deliberate test bug under tests/faults, applied to a copy of the project, and its bench must
miss the row that it guards.

| Case | Bench | Corner | Clean figure | Planted figure | Row |
|---|---|---|---|---|---|
| unsettled_t4 | settle | slow, temp 85 | 120 | no figure | no figure |
| c4_reversed | ripple | tt | 313.2 | 376.6 | missed |
