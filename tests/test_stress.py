import re
import struct
from pathlib import Path

import numpy as np
import pytest

from sar10 import stress

ROOT = Path(__file__).resolve().parents[1]

CELL = """* two devices and a capacitor
.subckt sar10_bootsw VIN VOUT SAMPLE VDD VSS
Xcap a VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xthin VOUT a VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a comment
Xthick b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w = 1 l = 0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sar10_bootsw
"""

DECK = """Xtitle in out smp vdd 0 sar10_bootsw
Xdut in out
+ smp vdd 0 sar10_bootsw
Xother in out vdd 0 something_else
.control
write nodes.raw v(in)
.endc
.end
"""


def write_raw(path, columns):
    """An ngspice binary rawfile with real values, as `write` leaves it."""
    names = list(columns)
    points = len(columns[names[0]])
    header = [
        "Title: test",
        "Date: today",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def waves(**levels):
    """Four points in time, each node a constant or a list of four values."""
    columns = {"time": [0.0, 1e-6, 2e-6, 3e-6]}
    for node, level in levels.items():
        columns[f"v({node.replace('__', '.')})"] = np.broadcast_to(level, (4,)).astype(float)
    return columns


def figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if not line.startswith(" "))}


def run(tmp_path, columns, cell=CELL, deck=DECK):
    (tmp_path / "cell.spice").write_text(cell)
    (tmp_path / "deck.sp").write_text(deck)
    raw = write_raw(tmp_path / "nodes.raw", columns)
    return figures(stress.report(tmp_path / "deck.sp", raw, tmp_path / "cell.spice"))


# netlists

def test_cell_gives_every_mosfet_with_its_terminals():
    ports, devices = stress.read_cell(CELL)
    assert ports == ["vin", "vout", "sample", "vdd", "vss"]
    assert devices == [
        stress.Device("xthin", "sky130_fd_pr__nfet_01v8", "vout", "a", "vin", "vss"),
        stress.Device("xthick", "sky130_fd_pr__nfet_g5v0d10v5", "b", "a", "vss", "vss"),
    ]


@pytest.mark.parametrize("line", [
    "Xr a b sky130_fd_pr__res_xhigh_po w=1 l=1",
    "Xm a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "M1 a b c d nmos w=1 l=1",
    ".param w=1",
])
def test_cell_line_not_understood_fails(line):
    with pytest.raises(ValueError):
        stress.read_cell(CELL.replace(".ends", line + "\n.ends"))


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        stress.read_cell(CELL.replace("sar10_bootsw", "other"))
    with pytest.raises(ValueError, match="no .ends"):
        stress.read_cell(CELL.replace(".ends sar10_bootsw", ""))


def test_deck_instances_skip_title_control_and_other_cells():
    assert stress.read_instances(DECK) == [("xdut", ["in", "out", "smp", "vdd", "0"])]
    with pytest.raises(ValueError):
        stress.read_instances(DECK.replace("sar10_bootsw", "sar10_cdac"))


def test_project_decks_save_every_node_they_need():
    ports, devices = stress.read_cell((ROOT / "cells" / "sar10_bootsw.spice").read_text())
    for deck in ("switch_startup.sp", "switch_sfdr.sp"):
        text = (ROOT / "benches" / deck).read_text()
        written = " ".join(line for line in stress.spice_lines(text) if line.startswith("write "))
        saved = set(re.findall(r"v\(([^)]+)\)", written))
        needed = stress.needed_nodes(stress.read_instances(text), ports, devices)
        assert needed and needed <= saved, (deck, needed - saved)


# figures

def test_known_answer(tmp_path):
    # xthin: d = out 2.0, g = a 0.5, s = in 0.2; xthick: d = b 4.0, g = a, s = ground
    result = run(tmp_path, waves(**{"in": 0.2, "out": 2.0, "xdut__a": 0.5, "xdut__b": 4.0}))
    assert result["stress_vgs_v"] == pytest.approx(0.3)
    assert result["stress_vgd_v"] == pytest.approx(1.5)
    assert result["stress_vds_v"] == pytest.approx(1.8)
    assert result["stress_max_v"] == pytest.approx(1.8)
    assert result["stress_5v_max_v"] == pytest.approx(4.0)
    assert result["stress_5v_vgs_v"] == pytest.approx(0.5)


def test_sign_does_not_matter(tmp_path):
    result = run(tmp_path, waves(**{"in": 2.0, "out": 0.2, "xdut__a": 0.5, "xdut__b": 0.0}))
    assert result["stress_vds_v"] == pytest.approx(1.8)
    assert result["stress_vgs_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_worst_of_two_instances_in_either_order(tmp_path, first, second):
    deck = DECK.replace("Xother in out vdd 0 something_else", "Xdut2 in2 out2 smp vdd 0 sar10_bootsw")
    columns = waves(**{"in": 0.0, "in2": 0.0, "out": first, "out2": second,
                       "xdut__a": 0.0, "xdut__b": 0.0, "xdut2__a": 0.0, "xdut2__b": 0.0})
    (tmp_path / "cell.spice").write_text(CELL)
    (tmp_path / "deck.sp").write_text(deck)
    raw = write_raw(tmp_path / "nodes.raw", columns)
    lines = stress.report(tmp_path / "deck.sp", raw, tmp_path / "cell.spice")
    assert figures(lines)["stress_vds_v"] == pytest.approx(1.9)
    worst = "xdut2" if second > first else "xdut"
    assert f"{worst}.xthin vds" in lines[lines.index("stress_vds_v = 1.9000") + 1]


def test_windows_take_only_their_own_points(tmp_path):
    columns = waves(**{"in": 0.0, "out": [1.0, 1.2, 2.5, 0.9], "xdut__a": 0.0, "xdut__b": 0.0})
    columns["window_early"] = [1, 1, 0, 0]
    columns["window_late"] = [0, 0, 1, 1]
    result = run(tmp_path, columns)
    assert result["stress_early_v"] == pytest.approx(1.2)
    assert result["stress_late_v"] == pytest.approx(2.5)
    assert result["stress_max_v"] == pytest.approx(2.5)


def test_empty_window_fails(tmp_path):
    columns = waves(**{"in": 0.0, "out": 1.0, "xdut__a": 0.0, "xdut__b": 0.0})
    columns["window_never"] = [0, 0, 0, 0]
    with pytest.raises(ValueError, match="empty"):
        run(tmp_path, columns)


# missing or garbled input

def test_unsaved_node_fails(tmp_path):
    with pytest.raises(ValueError, match="xdut.a"):
        run(tmp_path, waves(**{"in": 0.0, "out": 1.0, "xdut__b": 0.0}))


def test_instance_short_of_ports_fails(tmp_path):
    with pytest.raises(ValueError, match="4 nodes"):
        run(tmp_path, waves(**{"in": 0.0, "out": 1.0, "xdut__a": 0.0, "xdut__b": 0.0}),
            deck=DECK.replace("+ smp vdd 0", "+ smp vdd"))


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_raw(tmp_path / "absent.raw")


def test_truncated_rawfile_fails(tmp_path):
    raw = write_raw(tmp_path / "nodes.raw", waves(out=1.0))
    raw.write_bytes(raw.read_bytes()[:-3])
    with pytest.raises(ValueError, match="bytes"):
        stress.read_raw(raw)


def test_text_rawfile_fails(tmp_path):
    raw = tmp_path / "nodes.raw"
    raw.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nValues:\n")
    with pytest.raises(ValueError, match="binary"):
        stress.read_raw(raw)


def test_rawfile_with_nan_fails(tmp_path):
    with pytest.raises(ValueError, match="finite"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", waves(out=[0.0, np.nan, 1.0, 1.0])))


@pytest.mark.parametrize("times", [[0.0, 1e-6, 1e-6, 3e-6], [0.0, 2e-6, 1e-6, 3e-6]])
def test_rawfile_whose_time_does_not_increase_fails(tmp_path, times):
    columns = waves(out=1.0)
    columns["time"] = times
    with pytest.raises(ValueError, match="nodes.raw: time does not increase at point 3"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", columns))


@pytest.mark.parametrize("value", [np.inf, -np.inf, np.nan])
def test_rawfile_with_infinity_in_time_or_a_node_fails(tmp_path, value):
    columns = waves(out=[0.0, 1.0, value, 1.0])
    with pytest.raises(ValueError, match=r"nodes.raw: v\(out\) is not finite .* at point 3"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", columns))
    columns = waves(out=1.0)
    columns["time"] = [0.0, 1e-6, 2e-6, value]
    with pytest.raises(ValueError, match="nodes.raw: time is not finite .* at point 4"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", columns))


def test_rawfile_of_one_point_fails(tmp_path):
    columns = {"time": [0.0], "v(out)": [1.0]}
    with pytest.raises(ValueError, match="1 points, at least 2"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", columns))


def test_empty_rawfile_fails(tmp_path):
    raw = tmp_path / "nodes.raw"
    raw.write_bytes(b"")
    with pytest.raises(ValueError, match="nodes.raw: empty"):
        stress.read_raw(raw)


def test_rawfile_of_another_scale_fails(tmp_path):
    columns = {"frequency": [1.0, 2.0], "v(out)": [1.0, 1.0]}
    with pytest.raises(ValueError, match="scale is frequency"):
        stress.read_raw(write_raw(tmp_path / "nodes.raw", columns))


def test_missing_rawfile_names_the_file(tmp_path):
    with pytest.raises(OSError, match="absent.raw: missing"):
        stress.read_raw(tmp_path / "absent.raw")
