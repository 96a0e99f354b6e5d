# SAR10

SAR10 is a 10-bit, 500 kS/s differential SAR ADC hard macro in SKY130 for the analog subsystem of a microcontroller. A bootstrapped switch samples each input onto the top plates of a binary MIM capacitor array while the bottom plates sit at VCM. A PMOS-input StrongARM comparator then resolves ten bits, and after each decision the SAR logic moves one capacitor on each side from VCM to VREFP or to ground (merged-capacitor switching), so no plate swings the whole reference and the comparator's common mode stays put. The comparator offset is trimmed once in production with a signed capacitive word on pins.

The analog core is a hand-written SPICE netlist on the PDK's devices. The SAR logic is SystemVerilog, run inside ngspice through d_cosim with Verilator, so every converter run has the logic in the loop.

```
 VINP ─[bootsw]─┬─ TOPP ─────────┐                       TRIM[5:0]
                │  [cdac P]──B_P[8:0],BD_P──[dacdrv P]◄─┐    │
                │                                  UP,DN│    ▼
                │  [cdac N]──B_N[8:0],BD_N──[dacdrv N]◄─┤  [comp]─OUTP,OUTN─┐
 VINN ─[bootsw]─┴─ TOPN ─────────┘                      │    ▲              │
        ▲ SAMPLE                              UP/DN[8:0]│    │COMP_CLK      ▼
        └──────────────────────── [sar10_logic] ◄───────┴────┴──── CLK, RST_N, EN
                                         └─► DOUT[9:0], DONE, SAMPLE
```

## Results

Figures from `make check` on a clean clone of commit 1601913 (2026-12-20), every one from a transistor-level simulation of the schematic in ngspice with the logic in the loop where the converter runs. The DAC array is not drawn yet, so nothing here is from an extracted layout, and no figure comes from the model, which is not built yet. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion_sndr, 64 conversions, -0.5 dBFS near-Nyquist sine | ≥ 56 dB | 58.58 dB | | | met |
| analog_power (VDD + VREFP + VCM) | ≤ 200 uW | 5.34 uW | | | met |
| dc_linearity, eight DC inputs, endpoint fit | ≤ 2 LSB | 0.43 | 0.43 | 0.86 | met on the schematic array |
| gain_error (reported) | | 1.25% | 1.05% | 1.36% | |
| offset_error (reported) | | 0 LSB | 0 LSB | 0.5 LSB | |
| trimmed_offset, 20 samples a corner | ≤ 1.5 mV | 0.87 mV | 0.61 mV | 1.38 mV | met (worst sample) |
| untrimmed_offset, sigma (reported) | | 8.0 mV | 8.9 mV | 7.7 mV | |
| decision_time, 0.5 mV overdrive | ≤ 20 ns | 2.60 ns | 5.74 ns | 1.75 ns | met |
| switch_sfdr, full-scale sine, switch loaded by the array (1) | ≥ 68 dB | 106.3 dB | 106.7 dB | 89.2 dB | met |
| switch_startup | ≤ 2 cycles | 0.42 | 0.42 | 0.41 | met |
| model_agreement, model_sndr, yield_agreement | | | | | model not built |
| logic_failures, logic_reset, logic slack and routing | | | | | logic bench and flow not built |

The project adds rows for the sampling switch's device stress (largest \|Vgs\|, \|Vgd\| or \|Vds\| of any 1.8 V device):

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| switch_stress, power-up, reset, EN, power-down in reset | ≤ 1.95 V | 1.851 V | 1.964 V | 1.919 V | open at ss_cold |
| switch_channel_change_stress, 0 to 1.2 V during hold | ≤ 1.95 V | 1.819 V | 1.924 V | 1.919 V | met |
| switch_powerdown_track_stress, VDD falls with SAMPLE high | ≤ 1.95 V | 2.863 V | 2.797 V | 2.739 V | open, see the datasheet's rules |
| switch_stress_sine, full-scale sine (1) | ≤ 1.95 V | 1.834 V | 1.916 V | 1.927 V | met |

(1) From `signoff sim signoff/sar10.toml switch_sfdr --corner tt,ss_cold,ff_hot` on the commit after 83eb671, which raised the bench's input from -0.5 dBFS to full scale. The same run on a copy with the planted fault gave 22 to 45 dB.

Every open item, with its reason, is in `signoff/pending`. The planted switch fault (`tests/faults/bootstrap_bottom_plate_vss.patch`) is caught by `switch_sfdr`.

The same run took 53 minutes on 8 cores (the sign-off itself 3,157 s), with 259 CPU-minutes in all. `make signoff` prints the bench times from the run folders:

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| adc_sine | 1 | 1,827 s | 1,827 s |
| adc_dc | 3 | 1,004 s | 2,835 s |
| comparator_trim | 60 | 211 s | 10,734 s |
| comparator_delay | 3 | 24 s | 71 s |
| switch_startup | 3 | 40 s | 103 s |
| switch_sfdr | 3 | 12 s | 32 s |

The comparator trim runs are two thirds of the CPU time. On a 2-core machine the whole run would take close to the two hours that CI allows, so that bench's run time is the first to cut.

## Running it

The whole converter at the typical corner, printing its 64 codes and its SNDR:

    make sine

The tests as CI runs them (unit tests, then the whole sign-off and the list of open items):

    make check

`.ci/run` installs what these use and then calls `make check`.

The sign-off is `signoff`, a tool that the project needs on the machine (it is not part of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `sar10_core.spice`, the analog top with its estimated wire loads |
| `rtl/` | `sar10_logic.sv` and its d_cosim wrapper `sar10_cosim.sv` |
| `benches/` | ngspice decks, and the logic's SPICE wrapper with its bridges |
| `sar10/` | Python: measurements, the tester's trim search, and the command benches |
| `signoff/` | `sar10.toml`, the copy of the locked limits, and `pending` |
| `tests/` | unit tests; `faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design failure notes |
