import numpy as np
import pytest

from sar10 import adc_sine, measure


def test_record_inputs_are_the_coherent_sine():
    volts = adc_sine.sampled_inputs()
    assert volts.size == 64
    assert np.max(np.abs(volts)) == pytest.approx(1.133, abs=2e-3)
    figures = measure.sine_spectrum(measure.ideal_codes(volts), 31, 64)
    assert figures.sndr_db == pytest.approx(61.3, abs=0.1)


@pytest.mark.parametrize("part", [0, 1, 3])
def test_each_part_samples_its_share_of_the_record(part):
    text = adc_sine.part_deck("header.spice", "cells.spice", part)
    phase = float(text.split(".param phase = ")[1].split()[0])
    first = adc_sine.FIRST_SAMPLE_S
    volts = adc_sine.AMPLITUDE_V * np.sin(2 * np.pi * adc_sine.FREQUENCY_HZ * first + np.radians(phase))
    assert volts == pytest.approx(adc_sine.sampled_inputs()[adc_sine.PER_PART * part], abs=1e-9)
    assert "$ROOT" not in text
    assert "sar10_cosim.so" in text


def test_a_deck_without_its_phase_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "adc_sine.sp"
    deck.write_text("* title\n.param other = 0\n.include $ROOT/benches/sar10_logic.spice\n")
    monkeypatch.setattr(adc_sine, "DECK", deck)
    with pytest.raises(adc_sine.BenchError, match="phase"):
        adc_sine.part_deck("h", "n", 0)
