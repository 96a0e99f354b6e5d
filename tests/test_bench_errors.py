import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["adc_sine", "adc_dc", "comparator_trim", "comparator_trim_dac",
           "cdac_weights", "switch_sfdr", "stress", "trim_drift"]


def run(arguments, folder, cwd=None, **settings):
    """A bench as signoff would start it, with nothing of signoff's environment but `settings`."""
    environment = {"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT), **settings}
    return subprocess.run([sys.executable, "-m", *arguments], cwd=cwd or folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def assert_one_line_failure(result):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_outside_signoff_stops_with_one_line(tmp_path, bench):
    assert_one_line_failure(run([f"sar10.{bench}"], tmp_path))


def test_first_look_without_the_kit_stops_with_one_line(tmp_path):
    result = run(["sar10.first_look"], tmp_path, PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "kit" in result.stderr


@pytest.mark.parametrize("bench, name", [("cdac_weights", "cdac_weights.txt"),
                                         ("switch_sfdr", "switch_sfdr.dat")])
@pytest.mark.parametrize("empty", [False, True])
def test_post_script_on_a_missing_or_empty_file_stops_with_one_line(tmp_path, bench, name, empty):
    if empty:
        (tmp_path / name).write_text("")
    result = run([f"sar10.{bench}"], tmp_path, SIGNOFF_DIR=str(tmp_path))
    assert_one_line_failure(result)
    assert name in result.stderr
    assert ("empty" if empty else "missing") in result.stderr


@pytest.mark.parametrize("empty", [False, True])
def test_stress_on_a_missing_or_empty_rawfile_stops_with_one_line(tmp_path, empty):
    if empty:
        (tmp_path / "nodes.raw").write_bytes(b"")
    result = run(["sar10.stress", "benches/switch_startup.sp", "nodes.raw"], tmp_path, cwd=ROOT,
                 SIGNOFF_DIR=str(tmp_path))
    assert_one_line_failure(result)
    assert "nodes.raw" in result.stderr and ("empty" if empty else "missing") in result.stderr


@pytest.mark.parametrize("empty", [False, True])
def test_scan_summary_of_a_missing_or_empty_table_stops_with_one_line(tmp_path, empty):
    if empty:
        (tmp_path / "tt.csv").write_text("")
    result = run(["sar10.comparator_trim_dac", "--summary", "tt.csv"], tmp_path)
    assert_one_line_failure(result)
    assert "tt.csv" in result.stderr and ("empty" if empty else "missing") in result.stderr
