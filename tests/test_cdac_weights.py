import math

import pytest

from sar10 import cdac_weights


def binary_array(unit=9.0, extra=None):
    caps = {name: unit * weight for name, weight in cdac_weights.WEIGHTS.items()}
    caps["BD"] = unit
    for name, value in (extra or {}).items():
        caps[name] += value
    return caps


def with_top(caps, to_vss, to_substrate):
    caps = dict(caps, VSS=to_vss)
    caps["TOP"] = sum(caps[port] for port in cdac_weights.PORTS) + to_vss + to_substrate
    return caps


def write(tmp_path, lines):
    path = tmp_path / "cdac_weights.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_binary_array_has_no_error():
    errors = cdac_weights.weight_errors(binary_array())
    assert all(abs(value) < 1e-12 for value in errors.values())


def test_one_unit_more_on_c0_is_about_one_lsb():
    # C0 at 2 units in a 513-unit array: 512 * 2 / 513 - 1
    errors = cdac_weights.weight_errors(binary_array(extra={"B0": 9.0}))
    assert errors["B0"] == pytest.approx(512 * 2 / 513 - 1)
    assert errors["B8"] == pytest.approx(512 * 256 / 513 - 256)
    assert errors["B8"] < 0


def test_common_offset_hits_the_large_bits_hardest():
    # the same 0.9 fF (0.1 unit) on every port shifts C8 by about -4 x 0.1 LSB
    caps = binary_array()
    for name in caps:
        caps[name] += 0.9
    errors = cdac_weights.weight_errors(caps)
    assert errors["B8"] == pytest.approx(512 * 256.1 / 513 - 256)
    assert errors["B8"] == pytest.approx(-0.399, abs=0.001)
    assert errors["B0"] == pytest.approx(0.098, abs=0.001)


def test_summary_takes_the_largest_magnitude_in_either_order():
    errors = {bit: 0.0 for bit in cdac_weights.BITS}
    errors["B6"], errors["B2"] = 0.03, -0.05
    assert cdac_weights.summary(errors) == pytest.approx((math.sqrt(0.0034), 0.05))
    errors["B6"], errors["B2"] = -0.05, 0.03
    assert cdac_weights.summary(errors) == pytest.approx((math.sqrt(0.0034), 0.05))


def test_reads_what_the_deck_writes(tmp_path):
    caps = with_top(binary_array(extra={"B5": 0.3}), 120.0, 19.5)
    path = write(tmp_path, [f"{name} {value}" for name, value in caps.items()])
    assert cdac_weights.read_capacitances(path) == pytest.approx(caps)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        cdac_weights.read_capacitances(tmp_path / "cdac_weights.txt")


def test_missing_port_fails(tmp_path):
    caps = with_top(binary_array(), 120.0, 19.5)
    del caps["BD"]
    path = write(tmp_path, [f"{name} {value}" for name, value in caps.items()])
    with pytest.raises(ValueError, match="no value for BD$"):
        cdac_weights.read_capacitances(path)


@pytest.mark.parametrize("line", ["B3 nan", "B3 -76.2", "B3 0", "B3 7.6e+01 extra", "B3 seventy", "B9 72.0"])
def test_garbled_or_impossible_value_fails(tmp_path, line):
    caps = with_top(binary_array(), 120.0, 19.5)
    del caps["B3"]
    path = write(tmp_path, [f"{name} {value}" for name, value in caps.items()] + [line])
    with pytest.raises(ValueError):
        cdac_weights.read_capacitances(path)


def test_repeated_port_fails(tmp_path):
    caps = with_top(binary_array(), 120.0, 19.5)
    path = write(tmp_path, [f"{name} {value}" for name, value in caps.items()] + ["B7 1152"])
    with pytest.raises(ValueError, match="twice"):
        cdac_weights.read_capacitances(path)


def test_top_parasitic_is_vss_and_substrate():
    caps = with_top(binary_array(), 119.74, 19.52)
    assert cdac_weights.top_parasitics(caps) == pytest.approx((119.74, 19.52, 139.26))


def test_top_parasitic_reads_back_from_the_file(tmp_path):
    caps = with_top(binary_array(extra={"B2": 0.4}), 31.5, 8.25)
    path = write(tmp_path, [f"{name} {value:.6g}" for name, value in caps.items()])
    to_vss, to_substrate, whole = cdac_weights.top_parasitics(cdac_weights.read_capacitances(path))
    assert (to_vss, to_substrate, whole) == pytest.approx((31.5, 8.25, 39.75), abs=0.01)


def test_top_below_its_ports_fails():
    caps = with_top(binary_array(), 119.74, 0.0)
    caps["TOP"] -= 1.0
    with pytest.raises(ValueError, match="less than"):
        cdac_weights.top_parasitics(caps)


@pytest.mark.parametrize("line", ["TOP nan", "TOP inf", "TOP -5208", "TOP", "VSS 0", "TOP 5208 5209"])
def test_garbled_top_or_vss_fails(tmp_path, line):
    caps = with_top(binary_array(), 119.74, 19.52)
    name = line.split()[0]
    del caps[name]
    path = write(tmp_path, [f"{key} {value}" for key, value in caps.items()] + [line])
    with pytest.raises(ValueError):
        cdac_weights.read_capacitances(path)


def test_missing_top_fails(tmp_path):
    caps = with_top(binary_array(), 119.74, 19.52)
    del caps["TOP"]
    path = write(tmp_path, [f"{key} {value}" for key, value in caps.items()])
    with pytest.raises(ValueError, match="TOP"):
        cdac_weights.read_capacitances(path)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "cdac_weights.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="cdac_weights.txt: empty"):
        cdac_weights.read_capacitances(path)
