# Planted cases outside CI

Made by `make planted` (scripts/records.py) at commit e0b2ccb, with sc_memcell extracted
and the other cells as schematics. Each case is
a deliberate test bug under tests/faults, applied to a copy of the project, and its bench must
miss the row that it guards.
Runs already in build/records were read (`--reuse`), each made by a `signoff sim` command
like the script's (one corner, the same --at values), whose command line heads its log.

| Case | Row | Figure | Corner | Clean figure | Planted figure | State |
|---|---|---|---|---|---|---|
| unsettled_t4 | settling | settle.settle_ns | slow, temp 85 | 150 | 220 | missed |
| c4_reversed | ripple | ripple.ripple_na | tt, temp 27 | 24.51 | 227.9 | missed |
