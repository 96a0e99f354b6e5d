"""Four DC inputs through the whole converter at tt, each code printed as it is made."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from sar10 import measure

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "first_look"
INPUTS_V = (-0.9, -0.3, 0.3, 0.9)
FIRST_SAMPLE_NS = 1375
PERIOD_NS = 2000
CELLS = ("sar10_bootsw", "sar10_cdac", "sar10_dacdrv", "sar10_comp", "sar10_core")


def pwl(sign):
    points = [(0.0, INPUTS_V[0])]
    for index, level in enumerate(INPUTS_V[1:]):
        start = (FIRST_SAMPLE_NS + PERIOD_NS * index + 100) * 1e-9
        points += [(start, points[-1][1]), (start + 1e-9, level)]
    return " ".join(f"{moment:.10g} {{vcm + {sign * level / 2:.9g}}}" for moment, level in points)


def deck():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        raise SystemExit(f"{kit}: the kit's models are missing")
    library = ROOT / "build" / "rtl" / "sar10_cosim.so"
    if not library.is_file():
        raise SystemExit(f"{library}: missing; run make cosim")
    logic = (ROOT / "benches" / "sar10_logic.spice").read_text().replace("$ROOT", str(ROOT))
    stop = FIRST_SAMPLE_NS + PERIOD_NS * (len(INPUTS_V) - 1) + 1400
    lines = [
        "* SAR10 first look: four DC inputs at tt, schematic",
        f".lib {kit} tt",
        ".temp 27",
        ".param vdd=1.8 vrefp=1.2 vcm=0.6",
    ]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [
        logic,
        "vdd vdd 0 {vdd}",
        "vrefp_source vrefp_supply 0 {vrefp}",
        "rrefp vrefp_supply vrefp 10",
        "vcm_source vcm_supply 0 {vcm}",
        "rvcm vcm_supply vcm 10",
        "* 8 MHz, every edge a PWL point: a PULSE source loses some edges' breakpoints",
        f".include {ROOT / 'benches' / 'sar10_clock.spice'}",
        "rclk clk_source clk 50",
        "vrst rst_source 0 pwl(0 0 580n 0 581n {vdd})",
        "rrst rst_source rst_n 50",
        "ven en_source 0 {vdd}",
        "ren en_source en 50",
        f"vinp vinp_source 0 pwl({pwl(+1)})",
        "rinp vinp_source vinp 50",
        f"vinn vinn_source 0 pwl({pwl(-1)})",
        "rinn vinn_source vinn 50",
        "xcore vinp vinn vrefp vcm vdd 0 sample comp_clk",
        "+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0",
        "+ 0 0 0 0 0 0 0 0 outp outn sar10_core",
        "xlogic clk rst_n en outp outn sample comp_clk",
        "+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0",
        "+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd sar10_logic",
        ".options klu bypass=1 reltol=3e-4",
        f".tran 5n {stop}n 0 50n",
        ".save v(done)",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "first_look.sp"
    path.write_text(deck())
    print(f"SAR10 at tt (1.8 V, 27 C), schematic, trim word 0: {len(INPUTS_V)} DC inputs, "
          "each code printed when DONE rises", flush=True)
    print("  input (V)   code   ideal code   seconds", flush=True)
    start = time.monotonic()
    codes = []
    with open(FOLDER / "first_look.log", "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", path.name], cwd=FOLDER, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=dict(os.environ, OMP_NUM_THREADS="1"))
        for line in process.stdout:
            log.write(line)
            found = re.match(r"sar10_cosim: code (\d+)", line)
            if found and len(codes) < len(INPUTS_V):
                volts = INPUTS_V[len(codes)]
                codes.append(int(found.group(1)))
                ideal = int(measure.ideal_codes([volts])[0])
                print(f"  {volts:+9.3f}   {codes[-1]:4d}   {ideal:10d}   {time.monotonic() - start:7.0f}",
                      flush=True)
        status = process.wait()
    if status != 0 or len(codes) != len(INPUTS_V):
        raise SystemExit(f"ngspice exit {status} after {len(codes)} codes; see {FOLDER / 'first_look.log'}")
    slope = (codes[-1] - codes[0]) / (INPUTS_V[-1] - INPUTS_V[0]) * measure.LSB_V
    print(f"gain from the end points: {slope:.4f} (1 is ideal)")
    print(f"done in {time.monotonic() - start:.0f} s; deck and log in {FOLDER}")


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        sys.exit(f"first_look: {error}")
