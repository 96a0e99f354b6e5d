import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

GOOD = {
    "sar10_logic_tb": "checks = 1200\nconversions = 30\naborts = 2\nfailures = 0\n",
    "sar10_logic_reset_tb": "reset_checks = 40\nreset_unknowns = 0\n",
}

# Stand-ins for Icarus: the compiler writes an empty output, and the simulator
# prints the text kept for its testbench.
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then : > "$2"; fi
    shift
done
exit ${FAKE_IVERILOG_STATUS:-0}
"""

FAKE_VVP = """#!/bin/sh
cat "$FAKE_OUTPUT/$(basename "$2" .vvp).txt"
exit ${FAKE_VVP_STATUS:-0}
"""


def fake_tools(folder, tools=("iverilog", "vvp")):
    binaries = folder / "bin"
    binaries.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        if name in tools:
            path = binaries / name
            path.write_text(text)
            path.chmod(0o755)
    return binaries


def run_bench(folder, binaries, outputs, path=None, **settings):
    printed = folder / "printed"
    printed.mkdir(exist_ok=True)
    for testbench, text in outputs.items():
        (printed / f"{testbench}.txt").write_text(text)
    work = folder / "work"
    work.mkdir(exist_ok=True)
    environment = {
        "PATH": path if path is not None else f"{binaries}:{os.environ['PATH']}",
        "SIGNOFF_DIR": str(work),
        "FAKE_OUTPUT": str(printed),
        **settings,
    }
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def assert_one_line_failure(result, words):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert result.stdout == ""
    for word in words:
        assert word in lines[0]


def test_figures_of_a_clean_run_are_printed(tmp_path):
    result = run_bench(tmp_path, fake_tools(tmp_path), GOOD)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["failures = 0", "reset_unknowns = 0"]
    assert "checks = 1200" in result.stdout


@pytest.mark.parametrize("line, words", [
    (None, ["no failures line"]),
    ("failures = some", ["cannot read", "failures = some"]),
    ("failures = -3", ["cannot read"]),
    ("failures = 0\nfailures = 0", ["2 failures lines"]),
])
def test_missing_or_garbled_failures_line_stops_the_bench(tmp_path, line, words):
    main = GOOD["sar10_logic_tb"].replace("failures = 0\n", "" if line is None else line + "\n")
    outputs = dict(GOOD, sar10_logic_tb=main)
    assert_one_line_failure(run_bench(tmp_path, fake_tools(tmp_path), outputs), words)


def test_missing_reset_unknowns_line_stops_the_bench(tmp_path):
    outputs = dict(GOOD, sar10_logic_reset_tb="reset_checks = 40\n")
    assert_one_line_failure(run_bench(tmp_path, fake_tools(tmp_path), outputs),
                            ["no reset_unknowns line"])


@pytest.mark.parametrize("setting, tool", [("FAKE_IVERILOG_STATUS", "iverilog"),
                                           ("FAKE_VVP_STATUS", "vvp")])
def test_failing_compile_or_run_stops_the_bench(tmp_path, setting, tool):
    result = run_bench(tmp_path, fake_tools(tmp_path), GOOD, **{setting: "1"})
    assert_one_line_failure(result, [tool, "exited with 1"])


def test_missing_simulator_stops_the_bench(tmp_path):
    binaries = fake_tools(tmp_path, tools=("iverilog",))
    result = run_bench(tmp_path, binaries, GOOD, path=str(binaries))
    assert_one_line_failure(result, ["vvp not found"])


# The whole bench, about ten seconds
def test_the_logic_passes_both_testbenches(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["failures"] == "0"
    assert figures["reset_unknowns"] == "0"
    assert int(figures["conversions"]) > 3000
