# Planted cases outside CI

Made by `make planted` (scripts/records.py) at commit 4c405f9, with sc_memcell extracted
and the other cells as schematics. Each case is
a deliberate test bug under tests/faults, applied to a copy of the project, and its bench must
miss the row that it guards.

| Case | Row | Figure | Corner | Clean figure | Planted figure | State |
|---|---|---|---|---|---|---|
| unsettled_t4 | settling | settle.settle_ns | slow, temp 85 | 150 | 220 | missed |
| c4_reversed | ripple | ripple.ripple_na | tt | 23.17 | 228.4 | missed |
