# Test inputs written by the project

| File | What it is | Written by |
|---|---|---|
| `trim_scan_tt.csv`, `trim_scan_ss_cold.csv`, `trim_scan_ff_hot.csv` | Threshold of every trim word, -127 to +127, of the nominal comparator (schematic) at each corner, in mV | `make trim-scan` on commit 7dc5bd7, copied unchanged from `build/trim_scan/` |

The trim benches' unit tests use the scan tables as the threshold curve of a
comparator that decides without ngspice, so that the bench's search runs on the
shape of the real curve.
