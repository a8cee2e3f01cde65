# Simulator precision

Made by `make precision` (scripts/records.py) at commit 345129e (the tree differed only in doc/planted.md), with sc_memcell extracted
and the other cells as schematics. Each
precision deck runs at its own reltol and again at a tighter one, and a figure must move by less
than a tenth of its limit.
Runs already in build/records were read (`--reuse`), each made by a `signoff sim` command
like the script's (one corner, the same --at values), whose command line heads its log.

| Bench | Corner | Own reltol | Figure | Tighter reltol | Figure | Move | A tenth of the limit | Within |
|---|---|---|---|---|---|---|---|---|
| copy | tt | 1e-5 | 5.564 | 2e-7 | 5.56 | 0.00466 | 4 | yes |
| vout | tt | 1e-5 | 0.006163 | 2e-7 | 0.005924 | 0.000239 | 0.01 | yes |
| ripple | tt | 1e-5 | 23.17 | 2e-7 | 23.17 | 0.0024 | 4 | yes |
| settle | slow, temp 85 | 1e-5 | 150 | 2e-6 | 150 | 0 | 20 | yes |
| model | tt | 1e-5 | 2.434 | 2e-6 | 2.444 | 0.00916 | 1 | yes |
