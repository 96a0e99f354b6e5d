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
| matplotlib | `doc/plots.py` only | no |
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

Figures from `make check` on a clean clone of commit 140a570 (2026-12-21), with nothing beside it and an empty HOME, pinned to two cores (run 16 of `doc/ci_runs.rst`, 4,963 s; the converter benches run at reltol 3e-4). The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C). The converter figures come from the whole converter on transistors with the logic in the loop, the DAC array extracted from its layout and the switch, drivers and comparator as schematics. The block figures are from the schematics, and the array's own figures from its extraction. No figure comes from the model, which is not built yet.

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
| model_agreement, model_sndr, yield_agreement |  |  |  |  | model not built |
| logic_failures, failed checks of the logic's self-checking testbench (5) | ≤ 0 | 0 |  |  | met, 3,206 conversions, 673,854 checks |
| logic_reset, output bits unknown after reset in Icarus (5) | ≤ 0 | 0 |  |  | met, 478 checks |
| logic_setup_slack, slow Liberty (ss, 1.60 V, 100 C), 5% derate (5) | ≥ 0 ns | 2.59 ns |  |  | met |
| logic_hold_slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate (5) | ≥ 0 ns | 0.29 ns |  |  | met |
| logic_route_violations (5) | 0 | 0 |  |  | met |
| logic power at 8 MHz, vectorless, fast Liberty (slow Liberty) | reported | 42.6 uW (30.2 uW) |  |  |  |
| logic cells after the flow, fill excluded | reported | 246 |  |  |  |

(1) The transient carries no device noise, so the SNDR holds quantization, distortion and decision errors but no thermal or comparator noise. Added to the 0.68 mV rms of quantization, the comparator's noise estimate of 0.10 to 0.18 mV rms would take under 0.3 dB off it. The model is to carry that noise.

(2) Analog supply and references only. The logic and the d_cosim bridges draw nothing from VDD in these runs, so the logic's power is not included.

(3) `.noise` at the pair's integration bias, an estimate (datasheet, Comparator noise).

(4) At ss_cold the last decision of the conversions at -1.14 V and +1.14 V went the wrong way, at ideal residues of +0.059 and -0.055 LSB (0.13 mV). Run 14 judged seven other inputs in a bench of their own and found none wrong.

(5) From `signoff sim signoff/sar10.toml logic_flow --corner tt` on commit de4283d, outside the clean-clone run. The flow times its own two Liberty corners, which the table shows under tt. The worst setup path is an UP output against its 5 ns budget. The comparator gate's latch borrows time, and OpenSTA reads zero slack at a latch that borrows, so `flow/run.py` judges it by the time left before it closes (37.5 ns). The logic bench's rows come from `signoff sim signoff/sar10.toml logic --corner tt`, also outside that run. Logic simulation has no corner, so both rows hold at tt alone.

The stress rows hold every 1.8 V device of the switch, taken from the cell's netlist by `sar10.stress`. The planted switch fault (`tests/faults/bootstrap_bottom_plate_vss.patch`) is caught by `switch_sfdr` and by `switch_startup`, the planted driver fault (`tests/faults/dac_c8_pulldown_long.patch`) by `dac_settling`, and the planted layout fault (`tests/faults/cdac_top_lines_over_buses.patch`) by `weight_error_rss`. The planted logic fault (`tests/faults/logic_first_track_short.patch`) shortens the first track after reset or EN to five cycles. Applied to a copy of the project, it made the logic bench report 108,838 failed checks, and it has not yet been through a sign-off run. The sine record at ss_cold and ff_hot (`make sine-corners`), the crossing runs and production's one-pass trim are in the datasheet and in `doc/crossings.rst`.

Every open item, with its reason, is in `signoff/pending`.

### CI time

The last clean-clone `.ci/run` (run 16, commit 140a570, empty HOME, nothing beside the clone, pinned with `taskset -c 0,1`, two sign-off jobs) passed in 4,963 s (83 minutes), with 161 CPU-minutes in the sign-off runs. That meets the budget of 90 minutes on two cores, with 7 minutes to spare:

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| adc_sine (four parts, one after another) | 1 | 3,081 s | 3,081 s |
| adc_dc (at tt the search through DOUT after the DC run) | 3 | 1,839 s | 2,977 s |
| comparator_trim | 60 | 46 s | 1,580 s |
| comparator_trim_dac | 3 | 278 s | 768 s |
| comparator_delay | 3 | 175 s | 493 s |
| switch_startup | 3 | 57 s | 163 s |
| dac_settling | 3 | 43 s | 120 s |
| switch_sfdr | 3 | 23 s | 62 s |
| three planted faults of the converter | | | 208 s |

The logic's flow came after run 16. Its bench took 187 s on one core on commit de4283d, and the script alone has taken from 190 s to 441 s on this machine, depending on its load.

A converter bench runs at most half the cores' worth of ngspice processes, because more processes than cores cost CPU time as well as wall time. `doc/ci_runs.rst` keeps every run with its bench times.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `sar10_core.spice`, the analog top with the wiring outside the array |
| `layout/` | `sar10_cdac.tcl`, the Magic script that draws one side's array |
| `rtl/` | `sar10_logic.sv`, its d_cosim wrapper `sar10_cosim.sv`, and `sar10_core_model.sv`, a behavioural view of the analog core for logic simulation |
| `flow/` | the logic's OpenROAD flow on sky130hd: `config.mk`, the constraints `sar10_logic.sdc`, `corner_checks.tcl` (every endpoint's path at the slow and fast corners) and `run.py`, which runs the flow and prints its figures |
| `benches/` | ngspice decks, the logic's SPICE wrapper with its bridges, and the logic's Icarus testbenches with their script `logic.py` |
| `sar10/` | Python: measurements, the tester's trim search, and the command benches |
| `signoff/` | `sar10.toml` (the converter), `sar10_cdac.toml` (the drawn array), the copy of the locked limits, and `pending` |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | unit tests; `faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design failure notes, crossing results, plots |

## Licence

Apache-2.0, in `LICENSE`.
