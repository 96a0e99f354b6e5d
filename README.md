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

A first look, four DC inputs through the whole converter at tt, each code printed as it is made (about four minutes on one core: 226 s on commit 9903a59). It runs the schematic array of `cells/sar10_cdac.spice`, not the drawn one, so that it needs no layout or extraction:

    make first-look

The unit tests of the product code and of the logic through d_cosim (about half a minute, and about ten seconds more for the end-to-end run of the logic bench):

    make test

The logic's self-checking testbench and its reset test in Icarus, with their figures (about 6 s of CPU on one core):

    python3 benches/logic.py

The SAR logic through the stock OpenROAD flow on sky130hd, on one core in `build/flow` (190 s on commit de4283d). The sign-off's `logic_flow` bench runs the same script:

    make flow

The converter's model at one corner, with its parameters simulated on the extracted array at the corner (about 45 s on one core, after `make cosim layout`):

    signoff sim signoff/sar10.toml model --corner tt --samples 0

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
| `make delay-record` | decision time against overdrive at the three corners into `doc/records/` (about 6 minutes on one core) |
| `make drift-record` | the one-pass trim held at -40 C and 85 C into `doc/records/`; it stops at present (`signoff/pending`) |
| `make records-plots` | the datasheet's plots of the trim scans, decision time and trim drift from `doc/records/` |

`.ci/run` installs make, a C++ compiler and patch from Debian's packages where they are missing, and pytest and NumPy from PyPI, and then calls `make check`. Everything else in the table below must already be on the machine, and `.ci/run` stops with a one-line message when ngspice, Verilator, Icarus, Magic, Netgen, KLayout, OpenROAD, Yosys or signoff is missing, or when `FLOW_HOME` does not point at the OpenROAD flow scripts.

## Logic simulation

The SAR logic is checked in Icarus against `rtl/sar10_core_model.sv`, a behavioural view of the analog core. An integrator can use the same view in a SoC simulation, and it stays out of the Verilator build. Its top plates track VINP and VINN (`real`, in volts) while SAMPLE is high and hold them at its fall. Each asserted UP or DN bit then adds its own step to each plate, and each rising edge of COMP_CLK gives a decision on the plates after the decision delay, which CMP_P and CMP_N hold until the next one. UP and DN high on one bit, or an unknown SAMPLE, COMP_CLK, UP or DN, prints an error and leaves CMP_P and CMP_N unknown until the next clean sampling.

| Parameter | Default | Meaning |
|---|---|---|
| `VCM` | 0.6 V | bottom-plate rest level, subtracted from the inputs at sampling |
| `VREFP` | 1.2 V | upper reference |
| `GAIN` | 0.98 | Ctot / (Ctot + Cp), which scales every step |
| `OFFSET` | 0 V | comparator offset at the top plates, CMP_P = (vp - vn > OFFSET) |
| `DECISION_DELAY` | 5 ns | from the rising edge of COMP_CLK to CMP_P and CMP_N |

The nominal step of bit i is (VREFP - VCM) · 2^i / 512 · GAIN up on the P side for UP and the same down for DN, with the signs swapped on the N side because its drivers have UP and DN swapped. The task `set_step(i, up_p, dn_p, up_n, dn_n)` sets one bit's four steps, so a test can give the bits unequal weights.

The testbench `benches/sar10_logic_tb.sv` runs the logic at 8 MHz with the model. Every code is compared with an ideal successive approximation over the same steps, computed in the testbench, and every half cycle the outputs are compared with a reference sequencer of the testbench's own (SAMPLE, COMP_CLK, DONE, each UP and DN bit, DOUT held between DONEs). Changes between the sample points are checked as well, for example that SAMPLE moves only at a rising edge and that every track before a sampling instant lasts six cycles. The inputs are the extremes, both sides of the major transitions, random values with a fixed seed out to ±1.35 V, and five runs with one bit heavy or light, one of them on the P side alone. Reset and EN low cut conversions at several cycles. EN is sampled at the rising edge, so the bench expects idle outputs from the first edge that sees EN low. The reset test `benches/sar10_logic_reset_tb.sv` pulls RST_N low 1 ns after time 0, from high in one instance and from unknown in another, because a reset held low from time 0 by a declaration gives the logic no negedge in Icarus.

## Prerequisites

| Tool | Used for | Installed by `.ci/run` |
|---|---|---|
| GNU make, a C++ compiler (g++ 12), patch | the build, Verilator's model of the logic, the planted faults | yes, from Debian |
| Python 3.11 with NumPy and pytest | measurement code, command benches and tests | NumPy and pytest, from PyPI |
| matplotlib | `doc/plots.py` and `doc/model_plots.py` only | no |
| ngspice 45 with XSPICE and d_cosim | every simulation | no |
| Verilator 5 | the SAR logic inside ngspice (`ngspice vlnggen`) | no |
| Magic 8.3 with the kit's tech files | drawing and extracting the DAC array | no |
| Netgen 1.5 | LVS of the array | no |
| KLayout 0.30 | DRC of the array | no |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD 26Q2 and Yosys 0.69 (`read_slang` built in) | the logic's flow on sky130hd | no |
| Icarus Verilog 13 | the logic's testbench and reset test (`benches/logic.py`) | no |
| SKY130A under `$PDK_ROOT` (open_pdks 1.0.493, `sky130_fd_pr` afc63d29) | device models and the MIM generator | no |
| `signoff` 1.6 | the sign-off (see below) | no |

The sign-off is `signoff`, a tool that the project needs on the machine (it is not part of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make check` prints at the end.

## Results

Figures from `make check` on a clean clone of commit bbac6e4 (2026-12-21), with nothing beside it and an empty HOME, pinned to two cores (run 17 of `doc/ci_runs.rst`, 5,169 s; the converter benches run at reltol 3e-4). The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C). The converter figures come from the whole converter on transistors with the logic in the loop, the DAC array extracted from its layout and the switch, drivers and comparator as schematics. The block figures are from the schematics, and the array's own figures from its extraction. Rows marked (model) come from `sar10.model` on steps, offset and noise simulated in the same run at the same corner. Every figure that run 16 also gave came out the same, value for value. The last line of both sign-offs was SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion_sndr, 64 conversions, -0.5 dBFS near-Nyquist sine (1) | ≥ 56 dB | 62.22 dB |  |  | met |
| ideal 10-bit quantizer on the same inputs, at the converter's gain | reported | 62.89 dB |  |  |  |
| analog_power, VDD + VREFP + VCM (2) | ≤ 200 uW | 9.06 uW |  |  | met |
| dc_linearity, eight DC inputs, endpoint fit | ≤ 2 LSB | 0.43 | 0.43 | 0.43 | met |
| DC codes against an ideal quantizer at the converter's gain, largest difference | reported | 0 LSB | 0 LSB | 0 LSB |  |
| full_scale, coded range (project row) | ≥ 2.342 V | 2.3512 V | 2.3559 V | 2.3465 V | met |
| gain_error | reported | 2.08% | 1.87% | 2.28% |  |
| offset_error | reported | 0.0 LSB | 0.0 LSB | 0.0 LSB |  |
| decision_residue, largest ideal residue of a wrong decision, the DC run's twelve conversions (project row) | ≤ 0.1 LSB | 0.00 | 0.06 | 0.00 | met, 120 decisions a corner (4) |
| the same judged by the plates before each edge | reported | 0.00 | 0.05 | 0.00 |  |
| dac_settling, error at the compare instant after sampling, C8 and C7 steps (project row) | ≤ 0.25 LSB | 0.0000 LSB | 0.0001 LSB | 0.0001 LSB | met |
| converter_trim_residual, tester's search through DOUT (project row) | ≤ 1.5 mV | 0.0024 mV |  |  | met, nominal comparator, 25 conversions in 9 runs |
| trimmed_offset, worst of 20 samples, reads graded at the noise estimate and at a quarter of it (the worse, then each) | ≤ 1.5 mV | 0.50 mV (0.43 / 0.50) | 0.33 mV (0.30 / 0.33) | 0.67 mV (0.63 / 0.67) | met |
| untrimmed_sigma, 20 samples (project row) | ≤ 8 mV | 4.07 mV | 4.18 mV | 4.28 mV | met |
| trim_step, largest adjacent step near zero, at every carry and the ends (project row) | ≤ 1.2 mV | 0.68 mV | 0.41 mV | 0.88 mV | met, each threshold within 50 uV |
| every one of the 254 steps, `make trim-scan` on 7dc5bd7 (outside CI) | ≤ 1.2 mV | 0.64 mV | 0.40 mV | 0.88 mV | met |
| trim_range, smaller one-sided range (project row) | ≥ 32 mV | 60.7 mV | 37.0 mV | 81.2 mV | met |
| comparator noise, `.noise` estimate at the integration bias (stretch) (3) | ≤ 0.35 mV | 0.140 mV | 0.098 mV | 0.180 mV | met, printed |
| decision_time, 0.5 mV overdrive, worst of words 0, +127 and -127 | ≤ 20 ns | 4.28 ns | 6.45 ns | 3.19 ns | met |
| switch_sfdr, full-scale sine, switch loaded by the array | ≥ 68 dB | 107.0 dB | 107.2 dB | 107.2 dB | met |
| switch_startup, track phases until the gate drive settles | ≤ 2 | 1 | 1 | 1 | met |
| switch_stress, power-up, reset, EN, channel change, power-down in hold | ≤ 1.95 V | 1.819 V | 1.734 V | 1.910 V | met |
| switch_channel_change_stress, 0 to 1.2 V during hold | ≤ 1.95 V | 1.817 V | 1.734 V | 1.910 V | met |
| switch_powerdown_track_stress, VDD falls with SAMPLE high | ≤ 1.95 V | 1.800 V | 1.700 V | 1.900 V | met |
| switch_stress_sine, full-scale sine | ≤ 1.95 V | 1.819 V | 1.735 V | 1.912 V | met |
| weight_error_rss, nine systematic bit-weight errors (array configuration) | ≤ 0.085 LSB | 0.0172 | 0.0143 | 0.0207 | met |
| largest bit-weight error (stretch) | ≤ 0.06 LSB | 0.0107 | 0.0089 | 0.0129 | met |
| top plate's own parasitic, to VSS and substrate (reported) | reported | 66.5 fF | 66.5 fF | 66.5 fF |  |
| model_agreement, model's codes against the transistors' for the eight DC inputs, largest difference (model, extracted array) | ≤ 1 LSB | 0 | 0 | 1 | met (6) |
| model_sndr, worst of 10 mismatch samples, 8192 samples of a -0.5 dBFS sine with comparator noise and kT/C (model) | ≥ 56 dB | 61.38 dB | 61.40 dB | 61.19 dB | met |
| model_sndr_stretch, the same (stretch) | ≥ 59 dB | 61.38 dB | 61.40 dB | 61.19 dB | met, printed |
| model_weight_error, the core's largest bit-weight error from the model's steps, nominal (project row) | ≤ 0.06 LSB | 0.0103 |  |  | met |
| yield_agreement, closed-form DNL yield against the model's Monte Carlo, 10,000 dies at each of five unit sigmas (model) | ≤ 2 pp | 0.50 pp |  |  | met |
| dnl_yield, 1,000 model dies at the drawn unit's 0.219% with DNL below 0.5 LSB (stretch) | ≥ 99% | 100% |  |  | met, printed |
| logic_failures, failed checks of the logic's self-checking testbench (5) | ≤ 0 | 0 |  |  | met, 3,206 conversions, 673,854 checks |
| logic_reset, output bits unknown after reset in Icarus (5) | ≤ 0 | 0 |  |  | met, 478 checks |
| logic_setup_slack, slow Liberty (ss, 1.60 V, 100 C), 5% derate (5) | ≥ 0 ns | 2.59 ns |  |  | met |
| logic_hold_slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate (5) | ≥ 0 ns | 0.29 ns |  |  | met |
| logic_route_violations (5) | 0 | 0 |  |  | met |
| logic power at 8 MHz, vectorless, fast Liberty (slow Liberty) (7) | reported | 42.6 uW (30.2 uW) |  |  |  |
| whole macro: analog 9.06 uW at tt and the logic at the fast Liberty (7) | reported | 51.7 uW |  |  |  |
| Walden figure of merit, whole macro, with the model's worst SNDR of 61.19 dB (ENOB 9.87) (7) | reported | 110 fJ a step |  |  |  |
| logic cells after the flow, fill excluded | reported | 246 |  |  |  |

(1) The transient carries no device noise, so the SNDR holds quantization, distortion and decision errors but no thermal or comparator noise. The model carries that noise (`model_sndr`).

(2) Analog supply and references only. The logic and the d_cosim bridges draw nothing from VDD in these runs, so the logic's power is not included.

(3) `.noise` at the pair's integration bias, an estimate (datasheet, Comparator noise).

(4) At ss_cold the last decision of the conversions at -1.14 V and +1.14 V went the wrong way, at ideal residues of +0.059 and -0.055 LSB (0.13 mV). Run 14 judged seven other inputs in a bench of their own and found none wrong.

(5) The flow times its own two Liberty corners, which the table shows under tt. The worst setup path is an UP output against its 5 ns budget. The comparator gate's latch borrows time, and OpenSTA reads zero slack at a latch that borrows, so `flow/run.py` judges it by the time left before it closes (37.5 ns). Logic simulation has no corner, so the logic bench's rows hold at tt alone.

(6) At ff_hot the model reads one code further out than the transistors at -1.14 V and at +1.14 V: its coded range from the steps is 2.3434 V against the transistors' 2.3465 V (datasheet, Model against transistors). The codes agree exactly at tt and ss_cold.

(7) The flow's power is a vectorless estimate at 8 MHz, not a simulation. The whole macro's figure adds the worst of its two Liberty corners to the analog power at tt (39.3 uW and 84 fJ a step with the slow Liberty's 30.2 uW). Without the logic the figure of merit is 19 fJ a step.

The stress rows hold every 1.8 V device of the switch, taken from the cell's netlist by `sar10.stress`. The planted switch fault (`tests/faults/bootstrap_bottom_plate_vss.patch`) is caught by `switch_sfdr` and by `switch_startup`, the planted driver fault (`tests/faults/dac_c8_pulldown_long.patch`) by `dac_settling`, and the planted layout fault (`tests/faults/cdac_top_lines_over_buses.patch`) by `weight_error_rss`. The planted core fault (`tests/faults/core_c1_c0_buses_crossed.patch`, the P array's C1 and C0 pins crossed) is caught by `model_weight_error`, and the planted logic fault (`tests/faults/logic_first_track_short.patch`, a first track of five cycles after reset or EN) by `logic_failures`. All five faults of `signoff/sar10.toml` and the array's fault were caught in run 17. A sixth fault of the logic came after run 17: `tests/faults/logic_dout_not_reset.patch` leaves DOUT uncleared in reset, and on a copy with it applied `signoff sim signoff/sar10.toml logic --corner tt` read 20 unknown output bits and missed `logic_reset` (and `logic_failures`, with 238 failed checks). Runs 18 and 19 (commits 85681e7 and a32d6d2) caught all six faults of `signoff/sar10.toml` and the array's fault. The sine record at ss_cold and ff_hot (`make sine-corners`), the crossing runs and production's one-pass trim are in the datasheet and in `doc/crossings.rst`.

Every open item, with its reason, is in `signoff/pending`.

### CI time

The last clean-clone `.ci/run` (run 19, commit a32d6d2, empty HOME, nothing beside the clone, pinned with `taskset -c 0,1`, two sign-off jobs) passed in 2,963 s (49 minutes), with 97 CPU-minutes in the sign-off runs, and run 18 of 85681e7 in 2,854 s. They ran the benches of run 17 (commit bbac6e4) unchanged, with one planted logic fault more, and every bench took less time: the sine record 1,428 s against 2,362 s. The machine was faster on the day of these runs, not the benches, so the budget is judged by run 17: 5,169 s (86 minutes) and 165 CPU-minutes, within 90 minutes on two cores by 4 minutes. On a slower day the run can pass 90 minutes; the sine record took 3,081 s in run 16. The table is run 17's (`doc/ci_runs.rst`).

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| adc_dc (at tt the search through DOUT after the DC run, and a steps run at each corner) | 3 | 1,331 s | 2,390 s |
| adc_sine (four parts, one after another) | 1 | 2,362 s | 2,362 s |
| comparator_trim | 60 | 38 s | 1,528 s |
| model (ten samples a corner and the nominal run at tt) | 31 | 62 s | 1,420 s |
| comparator_trim_dac | 3 | 296 s | 831 s |
| comparator_delay | 3 | 178 s | 510 s |
| logic_flow | 1 | 203 s | 203 s |
| switch_startup | 3 | 66 s | 173 s |
| dac_settling | 3 | 46 s | 130 s |
| switch_sfdr | 3 | 23 s | 66 s |
| logic | 1 | 7 s | 7 s |
| model_yield | 1 | 4 s | 4 s |
| five planted faults of the converter and the logic | | | 216 s |

A converter bench runs at most half the cores' worth of ngspice processes, because more processes than cores cost CPU time as well as wall time. `doc/ci_runs.rst` keeps every run with its bench times.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `sar10_core.spice`, the analog top with the wiring outside the array |
| `layout/` | `sar10_cdac.tcl`, the Magic script that draws one side's array |
| `rtl/` | `sar10_logic.sv`, its d_cosim wrapper `sar10_cosim.sv`, and `sar10_core_model.sv`, a behavioural view of the analog core for logic simulation |
| `flow/` | the logic's OpenROAD flow on sky130hd: `config.mk`, the constraints `sar10_logic.sdc`, `corner_checks.tcl` (every endpoint's path at the slow and fast corners) and `run.py`, which runs the flow and prints its figures |
| `benches/` | ngspice decks, the logic's SPICE wrapper with its bridges, and the logic's Icarus testbenches with their script `logic.py` |
| `sar10/` | Python: measurements, the tester's trim search, the model and its parameters, and the converter's command benches |
| `signoff/` | `sar10.toml` (the converter), `sar10_cdac.toml` (the drawn array), the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | unit tests; `faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design failure notes, crossing results, plots |

## Licence

Apache-2.0, in `LICENSE`.
