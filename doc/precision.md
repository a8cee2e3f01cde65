# Simulator precision

Made by `make precision` (scripts/records.py) at commit 55d3663 (the cells of 1500609; the tree differed only in documents and the split script), with sc_memcell extracted
and the other cells as schematics. Each
precision deck runs at its own reltol and again at a tighter one, and a figure must move by less
than a tenth of its limit.

| Bench | Corner | Own reltol | Figure | Tighter reltol | Figure | Move | A tenth of the limit | Within |
|---|---|---|---|---|---|---|---|---|
| copy | tt | 1e-6 | 5.563 | 2e-7 | 5.56 | 0.00335 | 4 | yes |
| vout | tt | 1e-6 | 0.005906 | 2e-7 | 0.005924 | 1.81e-05 | 0.01 | yes |
| ripple | tt | 1e-6 | 23.18 | 2e-7 | 23.17 | 0.0062 | 4 | yes |
| settle | slow, temp 85 | 1e-5 | 150 | 2e-6 | 150 | 0 | 20 | yes |
| model | tt | 1e-5 | 2.434 | 2e-6 | 2.444 | 0.00916 | 1 | yes |
