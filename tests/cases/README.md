# Test inputs written by the project

| File | What it is | Written by |
|---|---|---|
| `coherent_quantized_records.csv` | 43 coherent records of 64 codes from an ideal 10-bit quantizer, a cycle count and then the codes on each line, that the coherence test of commit 312ae76 refused | 100,000 sines for each odd cycle count from 1 to 31, near -0.5 dBFS with random gain, offset and phase (seed 1000 plus the cycle count), of which these are every one that test refused among those a linearized fit flagged |
| `trim_scan_tt.csv`, `trim_scan_ss_cold.csv`, `trim_scan_ff_hot.csv` | Threshold of every trim word, -127 to +127, of the nominal comparator (schematic) at each corner, in mV | `make trim-scan` on commit 7dc5bd7, copied unchanged from `build/trim_scan/` |
| `flow_corner_checks.rpt` | Six of the 242 paths in `6_corner_checks.rpt`: three setup paths at the slow corner (a recovery check, the comparator gate's latch while it borrows, an UP output) and three hold paths at the fast corner | a run of `python3 flow/run.py` before the flow's first commit, cut unchanged |
| `flow_finish.rpt` | Three pieces of the flow's `6_finish.rpt`: the slack summary, one path at the slow corner, and the report_power tables of both corners | the same run, cut unchanged |
| `flow_route.json`, `flow_report.json` | A few keys of the flow's `5_2_route.json` and `6_report.json`, with two routing violations, so that a reader that falls back to zero is caught | written by hand |

The trim benches' unit tests use the scan tables as the threshold curve of a
comparator that decides without ngspice, so that the bench's search runs on the
shape of the real curve.

The flow's report readers in `flow/run.py` are tested on the `flow_*` files,
whose figures are known: 2.59 ns of setup slack (the latch has 37.53 ns left
before it closes), 0.29 ns of hold slack, 30.2 and 42.6 uW at the slow and fast
corners, two routing violations and 246 cells.
