# Test inputs written by the project

| File | What it is | Written by |
|---|---|---|
| `coherent_quantized_records.csv` | 43 coherent records of 64 codes from an ideal 10-bit quantizer, a cycle count and then the codes on each line, that the coherence test of commit 312ae76 refused | 100,000 sines for each odd cycle count from 1 to 31, near -0.5 dBFS with random gain, offset and phase (seed 1000 plus the cycle count), of which these are every one that test refused among those a linearized fit flagged |
| `trim_scan_tt.csv`, `trim_scan_ss_cold.csv`, `trim_scan_ff_hot.csv` | Threshold of every trim word, -127 to +127, of the nominal comparator (schematic) at each corner, in mV | `make trim-scan` on commit 7dc5bd7, copied unchanged from `build/trim_scan/` |

The trim benches' unit tests use the scan tables as the threshold curve of a
comparator that decides without ngspice, so that the bench's search runs on the
shape of the real curve.
