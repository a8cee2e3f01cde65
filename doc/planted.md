# Planted cases outside CI

Made by `make planted` (scripts/records.py) at commit 59b74ee, with sc_memcell extracted
and the other cells as schematics. Each case is
a deliberate test bug under tests/faults, applied to a copy of the project, and its bench must
miss the row that it guards. The c4_reversed runs were read back from the same build folder, made at commit 124efa9 on the same circuit.

| Case | Bench | Corner | Clean figure | Planted figure | Row |
|---|---|---|---|---|---|
| unsettled_t4 | settle | slow, temp 85 | 120 | 230 | missed |
| c4_reversed | ripple | tt | 313.2 | 376.6 | missed |
