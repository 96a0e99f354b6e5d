import numpy as np
import pytest

from sar10 import decisions, measure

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
    rows = decisions.decisions(time, clock, outp, top_p, top_n)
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
    rows = decisions.decisions(time, clock, outp, top_p, top_n)
    assert np.max(np.abs(rows[:, 1])) == pytest.approx(3e-3)


def test_a_clock_that_never_toggles_fails():
    time, clock, outp, top_p, top_n = record([1e-3], [1], [0.0])
    with pytest.raises(ValueError, match="never toggled"):
        decisions.decisions(time, clock * 0, outp, top_p, top_n)


def test_a_record_cut_before_the_decision_fails():
    time, clock, outp, top_p, top_n = record([1e-3, 1e-3], [1, 1], [0.0, 0.0])
    keep = time < PERIOD + 62.5e-9 + 20e-9
    with pytest.raises(ValueError, match="ends before"):
        decisions.decisions(time[keep], clock[keep], outp[keep], top_p[keep], top_n[keep])


def ideal_conversion(volts, attenuation, offset=0.0, flipped=None):
    """Decisions and settled end residue of an ideal converter, one decision flipped if asked."""
    residue = volts + offset
    decided = []
    for index, step in enumerate(list(decisions.STEPS_V) + [0.0]):
        decision = (residue > 0) != (index == flipped)
        decided.append(decision)
        residue -= attenuation * step * (1 if decision else -1)
    return decided, residue


def test_ideal_residues_recover_the_attenuation_and_each_residue():
    inputs = [-1.1, -0.002, 0.0007, 0.41, 1.12]
    conversions = [ideal_conversion(volts, 0.97, 0.3e-3) for volts in inputs]
    decided = [row for row, _ in conversions]
    ends = [end for _, end in conversions]
    residues, (offset, attenuation) = decisions.ideal_residues(inputs, decided, ends)
    assert attenuation == pytest.approx(0.97, abs=1e-9)
    assert offset == pytest.approx(0.3e-3, abs=1e-12)
    assert residues[:, 0] == pytest.approx(np.array(inputs) + 0.3e-3)
    assert residues[:, -1] == pytest.approx(ends, abs=1e-12)
    assert residues[3, 1] == pytest.approx(0.41 + 0.3e-3 - 0.97 * 0.6)


def test_an_unsettled_plate_is_not_taken_for_the_residue():
    # The fourth input's second decision is taken wrongly, 3.1 mV above zero, as a
    # plate that still lagged the C8 step by more than that would make it.
    inputs = [-1.1, -0.002, 0.0007, 0.5851, 1.12]
    conversions = [ideal_conversion(volts, 0.97, flipped=1 if volts == 0.5851 else None)
                   for volts in inputs]
    decided = np.array([row for row, _ in conversions])
    ends = [end for _, end in conversions]
    residues, _ = decisions.ideal_residues(inputs, decided, ends)
    wrong = (residues > 0) != decided
    assert np.argwhere(wrong).tolist() == [[3, 1]]
    assert residues[3, 1] == pytest.approx(0.5851 - 0.97 * 0.6, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_ideal_residues_in_either_order(order):
    inputs = [-1.1, -0.002, 0.0007, 0.41, 1.12][::order]
    conversions = [ideal_conversion(volts, 0.96) for volts in inputs]
    residues, (_, attenuation) = decisions.ideal_residues(
        inputs, [row for row, _ in conversions], [end for _, end in conversions])
    assert attenuation == pytest.approx(0.96, abs=1e-9)
    assert residues[:, 0] == pytest.approx(inputs)


def test_ideal_residues_refuse_mismatched_or_too_few_records():
    conversions = [ideal_conversion(volts, 0.97) for volts in (-0.5, 0.2, 0.7)]
    decided = [row for row, _ in conversions]
    ends = [end for _, end in conversions]
    with pytest.raises(ValueError, match="do not match"):
        decisions.ideal_residues([-0.5, 0.2], decided, ends)
    with pytest.raises(ValueError, match="at least three"):
        decisions.ideal_residues([0.2, 0.2, 0.2], decided, ends)
    with pytest.raises(ValueError, match="attenuation"):
        decisions.ideal_residues([-0.5, 0.2, 0.7], decided, [0.3, -0.2, 0.1])


def converter_record(inputs, attenuation, flipped_last=None):
    """COMP_CLK, OUTP and top plates of an ideal converter, its last decision of one input flipped."""
    residues, decided = [], []
    for index, volts in enumerate(inputs):
        residue = volts
        for bit, step in enumerate(list(decisions.STEPS_V) + [0.0]):
            decision = residue > 0
            residues.append(residue)
            decided.append(decision != (index == flipped_last and bit == decisions.BITS - 1))
            residue -= attenuation * step * (1 if decision else -1)
    return record(residues, decided, [0.0] * len(residues))


def test_judge_finds_no_wrong_decision_in_an_ideal_record():
    inputs = [-1.1, -0.0013, 0.0006, 0.41, 1.12]
    figures = decisions.judge(inputs, *converter_record(inputs, 0.97))
    assert figures["decisions"] == 50
    assert figures["wrong_decisions"] == 0
    assert figures["wrong_residue_max_lsb"] == 0.0
    assert figures["fit_attenuation"] == pytest.approx(0.97, abs=1e-6)


def test_judge_names_a_wrong_last_decision_by_its_residue():
    inputs = [-1.1, -0.0013, 0.0006, 0.41, 1.12]
    time, clock, outp, top_p, top_n = converter_record(inputs, 0.97, flipped_last=3)
    figures = decisions.judge(inputs, time, clock, outp, top_p, top_n)
    rows = decisions.decisions(time, clock, outp, top_p, top_n)
    last = rows[3 * decisions.BITS + decisions.BITS - 1, 0]
    assert figures["wrong_decisions"] == 1
    assert figures["wrong_residue_max_lsb"] == pytest.approx(abs(last) / (0.97 * measure.LSB_V), rel=1e-3)


def test_judge_refuses_a_record_of_other_length():
    inputs = [-1.1, -0.0013, 0.0006, 0.41, 1.12]
    with pytest.raises(ValueError, match="comparisons"):
        decisions.judge(inputs[:4], *converter_record(inputs, 0.97))
