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

RESULTS_TABLE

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
