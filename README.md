# SAR10

SAR10 is a 10-bit, 500 kS/s differential SAR ADC hard macro in SKY130 for the analog subsystem of a microcontroller. A bootstrapped switch samples each input onto the top plates of a binary MIM capacitor array while the bottom plates sit at VCM. A PMOS-input StrongARM comparator then resolves ten bits, and after each decision the SAR logic moves one capacitor on each side from VCM to VREFP or to ground (merged-capacitor switching), so no plate swings the whole reference and the comparator's common mode stays put. The comparator offset is trimmed once in production with a signed eight-bit capacitive word on pins.

The analog core is a hand-written SPICE netlist on the PDK's devices. The DAC array is drawn in Magic from the kit's MIM generator, and every converter run simulates its extraction. The SAR logic is SystemVerilog, run inside ngspice through d_cosim with Verilator, so every converter run has the logic in the loop.

```
 VINP ─[bootsw]─┬─ TOPP ─────────┐                       TRIM[7:0]
                │  [cdac P]──B_P[8:0],BD_P──[dacdrv P]◄─┐    │
                │                                  UP,DN│    ▼
                │  [cdac N]──B_N[8:0],BD_N──[dacdrv N]◄─┤  [comp]─OUTP,OUTN─┐
 VINN ─[bootsw]─┴─ TOPN ─────────┘                      │    ▲              │
        ▲ SAMPLE                              UP/DN[8:0]│    │COMP_CLK      ▼
        └──────────────────────── [sar10_logic] ◄───────┴────┴──── CLK, RST_N, EN
                                         └─► DOUT[9:0], DONE, SAMPLE
```

## Running it

A first look, four DC inputs through the whole converter at tt, each code printed as it is made (about three minutes on one core). It runs the schematic array of `cells/sar10_cdac.spice`, not the drawn one, so that it needs no layout or extraction:

    make first-look

The unit tests of the product code and of the logic through d_cosim (about half a minute):

    make test

The tests as CI runs them (unit tests, the layout, both sign-off configurations and the list of open items):

    make check

Longer records, outside CI:

| Command | What it runs |
|---|---|
| `make sine` | the 64-conversion sine record at tt, with its codes |
| `make sine-corners` | the same record at ss_cold and ff_hot |
| `make trim-scan` | every one of the 254 adjacent trim steps at the three corners, about an hour on three cores (results in the datasheet) |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, the one-pass trim drift and the 1 ms EN-low run |
| `make layout` | the DAC array into `build/layout/` |

`.ci/run` installs make, a C++ compiler and patch from Debian's packages where they are missing, and pytest and NumPy from PyPI, and then calls `make check`. Everything else in the table below must already be on the machine, and `.ci/run` stops with a one-line message when ngspice, Verilator, Magic, Netgen, KLayout or signoff is missing.

## Prerequisites

| Tool | Used for | Installed by `.ci/run` |
|---|---|---|
| GNU make, a C++ compiler (g++ 12), patch | the build, Verilator's model of the logic, the planted faults | yes, from Debian |
| Python 3.11 with NumPy and pytest | measurement code, command benches and tests | NumPy and pytest, from PyPI |
| matplotlib | `doc/plots.py` only | no |
| ngspice 45 with XSPICE and d_cosim | every simulation | no |
| Verilator 5 | the SAR logic inside ngspice (`ngspice vlnggen`) | no |
| Magic 8.3 with the kit's tech files | drawing and extracting the DAC array | no |
| Netgen 1.5 | LVS of the array | no |
| KLayout 0.30 | DRC of the array | no |
| Icarus Verilog 13 | the logic's reset test, which is not built yet | no |
| SKY130A under `$PDK_ROOT` (open_pdks 1.0.493, `sky130_fd_pr` afc63d29) | device models and the MIM generator | no |
| `signoff` 1.6 | the sign-off (see below) | no |

The sign-off is `signoff`, a tool that the project needs on the machine (it is not part of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make check` prints at the end.

## Results

Figures from `make check` on a clean clone of commit d3c4686 (2026-12-21), with nothing beside it and an empty HOME (run 8 below). Against run 6 (ca360f0): the sine record moved by one LSB at five of its 64 codes when its clock was corrected and its parts kept every conversion (design failure notes, "Converter bench: codes after reset"), which moved its SNDR from 62.21 to 62.17 dB and its power by 0.002 uW; the trim DAC's figures moved within their 0.1 mV resolution when that bench's search changed; and the search through DOUT left 0.023 mV in place of 0.032 mV, with two residual conversions in place of four. Every other figure is the same, value for value. The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C). The converter figures come from the whole converter on transistors with the logic in the loop, the DAC array extracted from its layout and the switch, drivers and comparator as schematics. The block figures are from the schematics, and the array's own figures from its extraction. No figure comes from the model, which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion_sndr, 64 conversions, -0.5 dBFS near-Nyquist sine (1) | ≥ 56 dB | 62.17 dB | | | met |
| ideal 10-bit quantizer on the same inputs, at the converter's gain | reported | 62.30 dB | | | |
| analog_power, VDD + VREFP + VCM (2) | ≤ 200 uW | 9.28 uW | | | met |
| dc_linearity, eight DC inputs, endpoint fit | ≤ 2 LSB | 0.43 | 1.29 | 0.00 | met |
| gain_error (coded range ±full_scale_v/2) | reported | 3.72% (±1.157 V) | 3.21% (±1.163 V) | 4.34% (±1.150 V) | |
| offset_error | reported | 0 LSB | 0.5 LSB | 0 LSB | |
| decision_residue, largest residue of a wrong decision (project row) | ≤ 0.1 LSB | 0 | 0 | 0 | met, 50 decisions a corner |
| converter_trim_residual, tester's search through DOUT (project row) | ≤ 1.5 mV | 0.023 mV | | | met, nominal comparator, 22 conversions in 5 runs |
| trimmed_offset, worst of 20 samples | ≤ 1.5 mV | 0.44 mV | 0.33 mV | 0.64 mV | met |
| untrimmed_sigma, 20 samples (project row) | ≤ 8 mV | 4.07 mV | 4.18 mV | 4.28 mV | met |
| trim_step, largest adjacent step near zero, at every carry and the ends (project row) | ≤ 1.2 mV | 0.68 mV | 0.41 mV | 0.88 mV | met, each threshold within 50 uV |
| every one of the 254 steps, `make trim-scan` on 7dc5bd7 (outside CI) | ≤ 1.2 mV | 0.64 mV | 0.40 mV | 0.88 mV | met |
| trim_range, smaller one-sided range (project row) | ≥ 32 mV | 60.7 mV | 37.0 mV | 81.2 mV | met |
| comparator noise, `.noise` estimate at equal inputs (stretch) | ≤ 0.35 mV | 0.48 mV | 0.77 mV | 0.43 mV | not met, printed |
| decision_time, 0.5 mV overdrive | ≤ 20 ns | 3.97 ns | 5.91 ns | 2.97 ns | met |
| switch_sfdr, full-scale sine, switch loaded by the array | ≥ 68 dB | 102.8 dB | 98.8 dB | 108.3 dB | met |
| switch_startup | ≤ 2 cycles | 0.43 | 0.44 | 0.43 | met |
| switch_stress, power-up, reset, EN, channel change, power-down in hold | ≤ 1.95 V | 1.816 V | 1.734 V | 1.910 V | met |
| switch_channel_change_stress, 0 to 1.2 V during hold | ≤ 1.95 V | 1.816 V | 1.734 V | 1.910 V | met |
| switch_powerdown_track_stress, VDD falls with SAMPLE high | ≤ 1.95 V | 1.800 V | 1.700 V | 1.900 V | met |
| switch_stress_sine, full-scale sine | ≤ 1.95 V | 1.819 V | 1.735 V | 1.911 V | met |
| weight_error_rss, nine systematic bit-weight errors (array configuration) | ≤ 0.085 LSB | 0.0094 | 0.0077 | 0.0111 | met |
| largest bit-weight error (stretch) | ≤ 0.06 LSB | 0.0078 | 0.0063 | 0.0091 | met |
| model_agreement, model_sndr, yield_agreement | | | | | model not built |
| logic_failures, logic_reset, logic slack and routing | | | | | logic bench and flow not built |

(1) The transient carries no device noise, so the SNDR holds quantization, distortion and decision errors but no thermal or comparator noise. Added to the 0.68 mV rms of quantization, the comparator's noise estimate of 0.43 to 0.77 mV rms would take about 1.5 to 3.6 dB off it (58.6 dB from 62.2 dB at the worst), which still meets the row. The model is to carry that noise. Each of the four parts of the record keeps all of its 16 conversions, from the first after reset on (datasheet, Rules of use).

(2) Analog supply and references only. The logic and the d_cosim bridges draw nothing from VDD in these runs, so the logic's power is not included.

The stress rows hold every 1.8 V device of the switch, taken from the cell's netlist by `sar10.stress`. The 5 V devices reach 2.94 V. The planted switch fault (`tests/faults/bootstrap_bottom_plate_vss.patch`) is caught by `switch_sfdr`, and the planted layout fault (`tests/faults/cdac_top_lines_over_buses.patch`) by `weight_error_rss`. The crossing runs and the one-pass trim drift are in `doc/crossings.rst`.

Every open item, with its reason, is in `signoff/pending`.

### CI time

Clean-clone runs of `.ci/run` with an empty HOME on this 8-core machine. Jobs is the number of sign-off jobs (`make check` runs five):

| Run | Commit | Beside the clone | Jobs | Whole run | Sign-off | CPU of the sign-off |
|---|---|---|---|---|---|---|
| 1 | be48a1e | `shared/` | 8 | 3,025 s | 3,000 s | not printed (1) |
| 2 | 5133177 | nothing | 8 | 2,883 s | 2,861 s | 300 min (298 user, 2 system) |
| 3 | 7dc5bd7 | nothing | 8 | 1,596 s | 1,563 s | 183 min (182 user, 2 system) |
| 4 | 2b58cab | `shared/` | 5 | 1,395 s | 1,373 s | 146 min (145 user, 1 system) |
| 5 | f2173c5 | nothing | 4 | 1,739 s | 1,717 s | 152 min (150 user, 1 system) |
| 6 | ca360f0 | nothing | 5 | 1,791 s | 1,767 s | 185 min (183 user, 1 system) |
| 7 | 684c0d8 | nothing | 5 | 1,717 s | 1,692 s | 162 min (161 user, 2 system) |
| 8 | d3c4686 | nothing | 5 | 1,754 s | 1,717 s | 177 min (176 user, 2 system) |
| 9 | e851459 | `shared/` | 5 | 1,379 s | 1,354 s | 141 min (140 user, 1 system) |
| 10 | ee672a7 | nothing | 5 | 1,302 s | 1,277 s | 128 min (127 user, 1 system) |
| 11 | 5a53b60 | nothing | 5 | 1,579 s | 1,551 s | 156 min (155 user, 1 system) |

(1) The first run printed the CPU time from inside a pipeline, where it reads zero. Commit 5133177 changed only that line. A `make crossings` run on two cores shared the machine for the whole of run 1 and the first half of run 2, and the last minutes of `make trim-scan` on two cores the first five minutes of run 3. Runs 3 to 6 gave the same figures, value for value. Nothing else ran on the machine during runs 4 to 11. Runs 8 to 11 gave the same figures, value for value.

Runs 4 and 6 are the same configuration, five jobs on commits whose benches are identical, yet run 6 took 28% longer and 27% more CPU time: the same work runs at different speeds on this machine from one run to the next. Run 7 clocks the converter benches with every edge listed and keeps all 64 sine conversions (80 were simulated before; design failure notes, "Converter bench: codes after reset"), and its search takes two conversions less. Run 8 adds the guided trim DAC bench (132, 127 and 137 decisions in place of 172, 175 and 199). Each took less than the run before it for the benches it changed (the sine 760 s in run 7 against 819 and 1,013 s in runs 4 and 6, the trim DAC 1,326 s in run 8 against 1,566 s in run 7), but every bench that did not change ran slower in run 8 than in run 7 (`comparator_trim` 2,383 s against 2,209 s): runs 7 and 8 took 162 and 177 CPU-minutes, against 30 minutes and 170 CPU-minutes. Run 9 ran the benches of run 8 with `shared/` beside the clone (only docs changed) in 1,379 s and 141 CPU-minutes, every bench faster than in run 8 (`comparator_delay` 99 s against 193 s, `adc_sine` 756 s against 862 s). Runs 10 and 11 ran them again, with only docs, comments and a test's path changed, in 1,302 and 1,579 s and 128 and 156 CPU-minutes. The budget is met in runs 4, 7, 9, 10 and 11 and missed in runs 6 and 8, and only run 10 leaves the 40 CPU-minutes that the plan keeps for the model, the logic's bench and its flow (42). The item stands in `signoff/pending`. On 2 cores, where fewer processes share the machine, 128 to 185 CPU-minutes would take about 65 to 95 minutes, within CI's 120. With eight jobs the sine bench's four processes and the search's second process oversubscribe the cores and every process runs slower (run 3); four jobs gave no gain (run 5).

What a run costs: a converter transient holds 883 MOSFETs (the comparator 377 of them, 254 in its trim bank; each driver bank 236; each switch 17) and spends about 70% of its time evaluating them. One conversion takes about 38 s of one core at tt (772 s for the old 20-conversion sine part with three to five other ngspice processes on the machine). A converter process uses about 720 MB, and processes slow each other: the first 4 us of a sine part took 53.7 s alone, 57 to 59 s each with four at once and 65 to 68 s each with eight. A comparator decision at the trim bench's tolerance takes about 1 s.

Bench times of run 8, from the run folders (`make signoff` prints them), and each bench's share of its CPU time (the budget line a bench takes; run 7 in brackets):

| Bench | Runs | Longest run | All runs | Processes | CPU budget |
|---|---|---|---|---|---|
| adc_sine | 1 | 862 s (760 s) | 862 s | four side by side | 55 min (48) |
| adc_dc (at tt with the search through DOUT beside the DC run) | 3 | 1,170 s (1,073 s) | 2,286 s | two at tt (the DC run 565 s) | 45 min (37) |
| comparator_trim | 60 | 54 s (63 s) | 2,383 s | one | 38 min (35) |
| comparator_trim_dac | 3 | 453 s (543 s) | 1,326 s | one | 21 min (25) |
| adc_decisions | 3 | 261 s (227 s) | 709 s | one | 11 min (10) |
| comparator_delay | 3 | 68 s | 193 s | one | 3.1 min |
| switch_startup | 3 | 66 s | 190 s | one | 3.0 min |
| switch_sfdr | 3 | 26 s | 73 s | one | 1.2 min |
| sar10_cdac configuration, DRC, LVS, extraction and its fault | | | about 30 s | | 0.5 min |

Each share is the run's CPU time in proportion to the time of the bench's processes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `sar10_core.spice`, the analog top with the wiring outside the array |
| `layout/` | `sar10_cdac.tcl`, the Magic script that draws one side's array |
| `rtl/` | `sar10_logic.sv` and its d_cosim wrapper `sar10_cosim.sv` |
| `benches/` | ngspice decks, and the logic's SPICE wrapper with its bridges |
| `sar10/` | Python: measurements, the tester's trim search, and the command benches |
| `signoff/` | `sar10.toml` (the converter), `sar10_cdac.toml` (the drawn array), the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | unit tests; `faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design failure notes, crossing results, plots |

## Licence

Apache-2.0, in `LICENSE`.
