import numpy as np
import pytest

from sar10 import adc_decisions, measure

PERIOD = 125e-9


def record(residues, decisions, kicks):
    """Top plates, COMP_CLK and OUTP for comparisons at the given residues."""
    time = np.arange(0, PERIOD * (len(residues) + 1), 0.1e-9)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    outp = np.zeros_like(time)
    for index, (residue, decision, kick) in enumerate(zip(residues, decisions, kicks)):
        start = PERIOD * index + 62.5e-9
        phase = (time >= start - 60e-9) & (time < start + 62.5e-9)
        difference[phase] = residue
        kicked = (time >= start) & (time < start + 1e-9)
        difference[kicked] += kick
        clock[(time >= start) & (time < start + 62.5e-9)] = 1.8
        outp[(time >= start + 3e-9) & (time < start + 125e-9)] = 1.8 * decision
    return time, clock, outp, 0.6 + difference / 2, 0.6 - difference / 2


def test_right_and_wrong_decisions_are_told_apart():
    lsb = measure.LSB_V
    time, clock, outp, top_p, top_n = record(
        [0.3 * lsb, -0.05 * lsb, 0.08 * lsb, -2 * lsb], [1, 1, 0, 0], [1e-3, -2e-3, 0.5e-3, 0.0])
    rows = adc_decisions.decisions(time, clock, outp, top_p, top_n)
    residue, kick, decision = rows.T
    assert np.allclose(residue / lsb, [0.3, -0.05, 0.08, -2], atol=1e-6)
    assert np.allclose(kick * 1e3, [1.0, -2.0, 0.5, 0.0], atol=1e-6)
    wrong = (residue > 0) != (decision > 0.5)
    assert list(wrong) == [False, True, True, False]
    assert np.max(np.abs(residue[wrong])) / lsb == pytest.approx(0.08)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_kick_is_found_either_way(order):
    kicks = [0.2e-3, -3e-3, 1e-3][::order]
    time, clock, outp, top_p, top_n = record([1e-3] * 3, [1] * 3, kicks)
    rows = adc_decisions.decisions(time, clock, outp, top_p, top_n)
    assert np.max(np.abs(rows[:, 1])) == pytest.approx(3e-3)


def test_a_clock_that_never_toggles_fails():
    time, clock, outp, top_p, top_n = record([1e-3], [1], [0.0])
    with pytest.raises(ValueError, match="never toggled"):
        adc_decisions.decisions(time, clock * 0, outp, top_p, top_n)


def test_a_record_cut_before_the_decision_fails():
    time, clock, outp, top_p, top_n = record([1e-3, 1e-3], [1, 1], [0.0, 0.0])
    keep = time < PERIOD + 62.5e-9 + 20e-9
    with pytest.raises(ValueError, match="ends before"):
        adc_decisions.decisions(time[keep], clock[keep], outp[keep], top_p[keep], top_n[keep])
