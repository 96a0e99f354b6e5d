"""SAR logic bench: the self-checking testbench and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar10_core_model.sv", ROOT / "rtl" / "sar10_logic.sv"]

# Testbench and the figures it must print, the row's figure first
TESTBENCHES = [
    ("sar10_logic_tb", ["failures", "checks", "conversions", "aborts"]),
    ("sar10_logic_reset_tb", ["reset_unknowns", "reset_checks"]),
]
SHOWN_LINES = 30


class BenchError(Exception):
    pass


def figures(log, names, testbench):
    """Each named figure exactly once, as `name = integer`."""
    values = {}
    for name in names:
        lines = [line.strip() for line in log.splitlines()
                 if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"{testbench} printed no {name} line")
        if len(lines) > 1:
            raise BenchError(f"{testbench} printed {len(lines)} {name} lines")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"{testbench}: cannot read '{lines[0]}'")
        values[name] = int(match.group(1))
    return values


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    values = {}
    for testbench, names in TESTBENCHES:
        source = ROOT / "benches" / f"{testbench}.sv"
        binary = folder / f"{testbench}.vvp"
        run(["iverilog", "-g2012", "-o", str(binary), str(source), *map(str, SOURCES)],
            folder, folder / f"{testbench}.compile.log")
        log = run(["vvp", "-n", str(binary)], folder, folder / f"{testbench}.log")

        # The failing checks go to stderr, for the run's log.
        for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN_LINES]:
            print(f"{testbench}: {line}", file=sys.stderr)
        values.update(figures(log, names, testbench))
    return values


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            values = bench(Path(os.environ["SIGNOFF_DIR"]).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="sar10_logic_") as folder:
                values = bench(Path(folder))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in ["failures", "reset_unknowns", "checks", "conversions", "aborts", "reset_checks"]:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
