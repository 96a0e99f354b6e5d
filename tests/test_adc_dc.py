import numpy as np
import pytest

from sar10 import measure


def quantize(volts, gain, offset_v):
    return np.clip(np.floor(np.asarray(volts) * gain / measure.LSB_V + 512 - offset_v / measure.LSB_V),
                   0, 1023).astype(int)


@pytest.mark.parametrize("order", [1, -1])
def test_fitted_quantizer_names_the_faulty_input(order):
    inputs = np.linspace(-1.14, 1.14, 8)[::order]
    codes = quantize(inputs, 0.963, 0.4e-3)
    faulty = int(np.argmin(np.abs(inputs - 0.163)))
    codes[faulty] += 2
    ideal, slope, intercept = measure.fitted_quantizer(inputs, codes)
    difference = codes - ideal
    assert difference[faulty] == 2
    assert np.max(np.abs(np.delete(difference, faulty))) <= 1
    assert slope * measure.LSB_V == pytest.approx(0.963, abs=2e-3)


def test_fitted_quantizer_matches_a_linear_converter_exactly():
    inputs = np.linspace(-1.14, 1.14, 8)
    codes = quantize(inputs, 1.0, 0.0)
    ideal, slope, intercept = measure.fitted_quantizer(inputs, codes)
    assert ideal.tolist() == codes.tolist()
    assert intercept == pytest.approx(512, abs=0.3)


def test_fitted_quantizer_refuses_bad_input():
    with pytest.raises(ValueError, match="differ in length"):
        measure.fitted_quantizer([-1, 0, 1, 2], [10, 500, 900])
    with pytest.raises(ValueError, match="repeated"):
        measure.fitted_quantizer([-1, 0, 0], [10, 500, 501])
    with pytest.raises(ValueError, match="do not rise"):
        measure.fitted_quantizer([-1, 0, 1], [1000, 500, 10])
    with pytest.raises(ValueError, match="NaN"):
        measure.fitted_quantizer([-1, float("nan"), 1], [10, 500, 1000])


class FakeConverter:
    """Codes of an ideal converter in place of ngspice, with the order of its calls."""

    calls = []

    def __init__(self, folder, plates=False):
        self.name = "search" if not plates else "dc"
        self.runs = 0

    def start(self, inputs_v, words):
        self.runs += 1
        FakeConverter.calls.append(f"{self.name} start")
        return f"{self.name}_run{self.runs:02d}", list(inputs_v)

    def finish(self, started):
        FakeConverter.calls.append(f"{self.name} finish")
        return quantize(started[1], 0.98, 0.0)

    def decisions(self, name, inputs_v):
        assert name == "dc_run01"
        return {"wrong_residue_max_lsb": 0.0}


@pytest.mark.parametrize("cores, order", [
    (2, ["dc start", "dc finish", "search"]),
    (8, ["dc start", "search", "dc finish"]),
])
def test_the_search_runs_beside_the_dc_run_only_where_the_cores_allow(monkeypatch, capsys, tmp_path,
                                                                       cores, order):
    from types import SimpleNamespace

    from sar10 import adc_dc, cores as core_count, model

    def search(searcher, sigma, seed, hints):
        FakeConverter.calls.append("search")
        return SimpleNamespace(word=0, balance=0.5, reads=10, residual=1e-6, resolution=1e-6, conversions=20)

    FakeConverter.calls = []
    monkeypatch.setattr(core_count.os, "sched_getaffinity", lambda pid: set(range(cores)))
    monkeypatch.setattr(adc_dc, "Converter", FakeConverter)
    monkeypatch.setattr(adc_dc.adc_trim, "search", search)
    monkeypatch.setattr(adc_dc, "comparator_word", lambda: SimpleNamespace(
        word=0, residual=0.0, noise_sigma=1e-4, thresholds={}))
    monkeypatch.setattr(adc_dc.model_parameters, "core_steps", lambda header, netlist, folder: SimpleNamespace(
        **model.ideal_steps(1 / 0.98)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    adc_dc.main()
    assert FakeConverter.calls == order
    printed = capsys.readouterr().out
    assert "model_code_diff_lsb = 0" in printed
    assert "inl_max_lsb = " in printed
    assert "wrong_residue_max_lsb = 0.0000" in printed
    assert "converter_trim_conversions = 20" in printed


@pytest.mark.parametrize("empty", [False, True])
def test_a_missing_or_empty_plates_file_stops_with_one_line(monkeypatch, tmp_path, empty):
    from sar10 import adc_dc

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    if empty:
        (tmp_path / "dc_run01_plates.txt").write_text("")
    converter = adc_dc.Converter(tmp_path, plates=True)
    with pytest.raises(SystemExit) as stopped:
        converter.decisions("dc_run01", [0.3] * 12)
    message = str(stopped.value)
    assert "dc_run01_plates.txt" in message and len(message.splitlines()) == 1
    assert ("empty" if empty else "missing") in message
