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

A first look, four DC inputs through the whole converter at tt, each code printed as it is made (about three minutes on one core):

    make first-look

The tests as CI runs them (unit tests, the layout, both sign-off configurations and the list of open items):

    make check

Longer records, outside CI:

| Command | What it runs |
|---|---|
| `make sine` | the 64-conversion sine record at tt, with its codes |
| `make trim-scan` | every one of the 254 adjacent trim steps at the three corners |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, the one-pass trim drift and the 1 ms EN-low run |
| `make layout` | the DAC array into `build/layout/` |

`.ci/run` installs what these use and then calls `make check`.

## Prerequisites

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator 5 | the SAR logic inside ngspice (`ngspice vlnggen`) |
| Magic 8.3 with the kit's tech files | drawing and extracting the DAC array |
| Netgen | LVS of the array |
| KLayout | DRC of the array |
| Icarus Verilog 13 | the logic's reset test, which is not built yet |
| SKY130A under `$PDK_ROOT` (`sky130_fd_pr`) | device models and the MIM generator |
| Python 3.11 with NumPy and pytest | measurement code, command benches and tests (matplotlib for `doc/plots.py`) |
| `signoff` | the sign-off (see below) |

The sign-off is `signoff`, a tool that the project needs on the machine (it is not part of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make check` prints at the end.

## Results

RESULTS_TABLE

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
