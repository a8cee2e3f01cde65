# Simulator precision

Made by `make precision` (scripts/records.py) at commit 97fc124, with sc_memcell extracted
and the other cells as schematics. Each
precision deck runs at its own reltol and again at a tighter one, and a figure must move by less
than a tenth of its limit.

| Bench | Corner | Figure at reltol 1e-6 | at 2e-7 | Move | A tenth of the limit | Within |
|---|---|---|---|---|---|---|
| copy | tt | 25.19 | 25.19 | 0.0008 | 4 | yes |
| vout | tt | 0.003686 | 0.003692 | 5.69e-06 | 0.01 | yes |
| ripple | tt | 313.2 | 313.2 | 0.005 | 4 | yes |
| settle | slow, temp 85 | 120 | 120 | 0 | 20 | yes |
| model | tt | 0.8325 | 0.8727 | 0.0403 | 1 | yes |
