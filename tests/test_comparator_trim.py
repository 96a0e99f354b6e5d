import math
from pathlib import Path

import numpy as np
import pytest

from sar10 import comparator_trim, comparator_trim_dac, trim
from sar10.comparator_trim import Comparator, NoisyReader, SimulationError


class FakeComparator(Comparator):
    """A comparator whose decisions come from a threshold function instead of ngspice."""

    def __init__(self, threshold, output=""):
        self.threshold = threshold
        self.decisions = {}
        self.spread = 0.0
        self.rounds = 0
        self.output = output
        self.vdd = 1.8
        self.vcm = 0.6

    def simulate(self, tests):
        self.rounds += 1
        return [int(difference > self.threshold(word)) for word, difference in tests]

    def command(self, text):
        return self.output


def line(offset, step):
    return lambda word: offset + step * word


def test_threshold_is_found_within_the_resolution():
    comparator = FakeComparator(line(3.217e-3, 0.5e-3))
    found = comparator.thresholds({0: [-64e-3, 64e-3], 4: [-64e-3, 64e-3]}, resolution=20e-6)
    assert abs(found[0] - 3.217e-3) <= 20e-6
    assert abs(found[4] - 5.217e-3) <= 20e-6


def test_threshold_outside_the_bracket_fails():
    comparator = FakeComparator(line(-70e-3, 0.5e-3))
    with pytest.raises(SimulationError, match="outside"):
        comparator.thresholds({0: [-64e-3, 64e-3]})


def test_disagreeing_decisions_fail():
    comparator = FakeComparator(line(0.0, 0.5e-3))
    comparator.decisions = {(0, -1e-3): 1, (0, 1e-3): 0}
    with pytest.raises(SimulationError, match="disagree"):
        comparator.bracket(0, -5e-3, 5e-3)


@pytest.mark.parametrize("threshold, expected", [(+3e-3, trim.UPPER_HALF - 1), (-3e-3, trim.UPPER_HALF)])
def test_reads_far_from_the_threshold_agree(threshold, expected):
    comparator = FakeComparator(lambda word: threshold)
    reader = NoisyReader(comparator, 0.2e-3, np.random.default_rng(1))
    assert reader(0) == [expected] * trim.MINIMUM_READS
    assert len(comparator.decisions) <= 2


def test_far_word_on_the_line_takes_one_decision():
    comparator = FakeComparator(line(-1e-3, 0.4e-3))
    comparator.thresholds({0: [-8e-3, 8e-3]})
    before = len(comparator.decisions)
    reader = NoisyReader(comparator, 0.2e-3, np.random.default_rng(2))
    assert reader(40) == [trim.UPPER_HALF - 1] * trim.MINIMUM_READS
    assert reader(-40) == [trim.UPPER_HALF] * trim.MINIMUM_READS
    assert len(comparator.decisions) == before + 2


def test_reads_near_the_threshold_follow_the_draws():
    threshold = 0.1e-3
    comparator = FakeComparator(lambda word: threshold)
    reader = NoisyReader(comparator, 0.2e-3, np.random.default_rng(3), count=400)
    codes = reader(0)
    draws = np.random.default_rng(3).normal(0.0, 0.2e-3, 400)
    assert codes == [trim.UPPER_HALF if draw > threshold else trim.UPPER_HALF - 1 for draw in draws]
    share = codes.count(trim.UPPER_HALF) / len(codes)
    assert abs(share - 0.31) < 0.06
    assert len(comparator.decisions) <= 12


@pytest.mark.parametrize("offset", [+20.3e-3, -7.9e-3, +0.35e-3])
def test_search_on_noisy_reads_keeps_a_neighbour_of_the_crossing(offset):
    step = 0.9e-3
    comparator = FakeComparator(line(offset, step))
    result = trim.search(NoisyReader(comparator, 0.2e-3, np.random.default_rng(5)))
    crossing = -offset / step
    assert abs(result.word - crossing) <= 1
    assert abs(comparator.threshold(result.word)) <= abs(step)


def test_printed_values_are_read():
    found = Comparator.values("v(xdut.rst) = 9.0e-01\nintegration         =  2.5e-09 targ=  2.3e-08\n",
                              ["v(xdut.rst)", "integration"])
    assert found["v(xdut.rst)"] == pytest.approx(0.9)
    assert found["integration"] == pytest.approx(2.5e-9)


@pytest.mark.parametrize("output", ["", "integration = nan\n", "integration = failed\n",
                                    "Warning: integration is not available\n"])
def test_missing_or_garbled_values_fail(output):
    with pytest.raises(SimulationError, match="printed no integration"):
        Comparator.values(output, ["integration"])


def test_step_figures_pick_the_largest_step_and_the_smaller_range():
    thresholds = {-2: -1.0e-3, -1: -0.6e-3, 0: 0.0, 1: 0.5e-3, 2: 1.3e-3}
    steps, step_max, range_min = comparator_trim_dac.step_figures(thresholds)
    assert step_max == pytest.approx(0.8e-3)
    assert steps[(-1, 0)] == pytest.approx(0.6e-3)
    assert range_min == pytest.approx(1.0e-3)
    mirrored = {-word: -value for word, value in thresholds.items()}
    assert comparator_trim_dac.step_figures(mirrored)[1:] == pytest.approx((0.8e-3, 1.0e-3))


def test_falling_step_fails():
    with pytest.raises(SimulationError, match="not monotonic"):
        comparator_trim_dac.step_figures({-1: -0.5e-3, 0: 0.0, 1: -0.1e-3})


def test_step_figures_need_word_zero():
    with pytest.raises(SimulationError):
        comparator_trim_dac.step_figures({1: 0.5e-3, 2: 1.0e-3})


def test_fit_through_the_anchors_is_exact_on_its_own_curve():
    a, b = 0.6e-3, 4e-3

    def curve(word):
        return 0.2e-3 + math.copysign(a * abs(word) / (1 + b * abs(word)), word)

    anchors = {word: curve(word) for word in (-127, -1, 0, 1, 127)}
    for word in (-64, -3, 2, 31, 126):
        assert comparator_trim_dac.predict(anchors, word) == pytest.approx(curve(word), abs=1e-9)


def test_carry_words_hold_both_sides_of_every_carry():
    words = comparator_trim_dac.carry_words()
    for bit in range(1, trim.MAGNITUDE_BITS):
        for sign in (+1, -1):
            assert sign * ((1 << bit) - 1) in words and sign * (1 << bit) in words
    assert {-127, -126, -1, 0, 1, 126, 127} <= set(words)


@pytest.mark.parametrize("high, low, before, expected", [(1.0, -3.0, 0.0, -3.0), (4.0, -3.0, 0.0, 4.0),
                                                         (2.5, 1.5, 2.0, 0.5)])
def test_kick_extreme_keeps_its_sign(high, low, before, expected):
    assert comparator_trim_dac.extreme(high, low, before) == pytest.approx(expected)


def test_scan_summary_needs_every_word(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text("word,threshold_mv\n0,0.0\n1,0.5\n")
    with pytest.raises(SimulationError, match="every word"):
        comparator_trim_dac.summary([path])
    path.write_text("code,value\n")
    with pytest.raises(SimulationError, match="not a scan table"):
        comparator_trim_dac.summary([path])


def scan_rows():
    return [f"{word},{word * 0.3:.5f}" for word in range(-127, 128)]


def write_scan(path, rows, header="word,threshold_mv"):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_clean_scan_table_reads(tmp_path):
    thresholds = comparator_trim_dac.read_scan_table(write_scan(tmp_path / "tt.csv", scan_rows()))
    assert sorted(thresholds) == list(range(-127, 128))
    assert thresholds[100] == pytest.approx(30e-3)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_scan_table_with_nan_or_infinity_fails(tmp_path, value):
    rows = scan_rows()
    rows[140] = f"13,{value}"
    path = write_scan(tmp_path / "tt.csv", rows)
    with pytest.raises(SimulationError, match="tt.csv:142: threshold of word 13 is"):
        comparator_trim_dac.read_scan_table(path)
    with pytest.raises(SimulationError, match="tt.csv:142"):
        comparator_trim_dac.summary([path])


@pytest.mark.parametrize("index, row", [(140, "12,3.6"), (140, "-3,0.0"), (254, "126,37.8")])
def test_scan_table_whose_words_do_not_increase_fails(tmp_path, index, row):
    rows = scan_rows()
    rows[index] = row
    with pytest.raises(SimulationError, match=f"tt.csv:{index + 2}: word .* must strictly increase"):
        comparator_trim_dac.read_scan_table(write_scan(tmp_path / "tt.csv", rows))


@pytest.mark.parametrize("row", ["13", "13,0.1,0.2", "13;0.1", "x,0.1", "13,"])
def test_garbled_scan_row_fails(tmp_path, row):
    rows = scan_rows()
    rows[140] = row
    with pytest.raises(SimulationError, match="tt.csv:142: expected 'word,threshold_mv'"):
        comparator_trim_dac.read_scan_table(write_scan(tmp_path / "tt.csv", rows))


def test_short_empty_or_missing_scan_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not hold every word, 200 of 255"):
        comparator_trim_dac.read_scan_table(write_scan(tmp_path / "tt.csv", scan_rows()[:200]))
    with pytest.raises(SimulationError, match="does not hold every word, 0 of 255"):
        comparator_trim_dac.read_scan_table(write_scan(tmp_path / "tt.csv", []))
    (tmp_path / "tt.csv").write_text("")
    with pytest.raises(SimulationError, match="tt.csv: empty"):
        comparator_trim_dac.read_scan_table(tmp_path / "tt.csv")
    with pytest.raises(SimulationError, match="ss_cold.csv: missing"):
        comparator_trim_dac.summary([tmp_path / "ss_cold.csv"])


def test_scan_summary_reports_the_largest_step(tmp_path):
    path = tmp_path / "ff_hot.csv"
    rows = [f"{word},{word * 0.3 + (0.5 if word > 63 else 0.0):.5f}" for word in range(-127, 128)]
    path.write_text("word,threshold_mv\n" + "\n".join(rows) + "\n")
    line_text, = comparator_trim_dac.summary([path])
    assert "largest step 0.800 mV at +63|+64" in line_text
    assert "0 of 254 steps above" in line_text


@pytest.mark.parametrize("bump", [0.4e-3, 1.5e-3, 3.1e-3])
def test_words_off_their_prediction_are_still_measured(bump):
    def curve(word):
        return 0.85e-3 * word - bump * math.sin(word / 20)

    comparator = FakeComparator(curve)
    found = comparator_trim_dac.measure(comparator, comparator_trim_dac.carry_words())
    for word, threshold in found.items():
        assert abs(threshold - curve(word)) <= comparator_trim_dac.RESOLUTION


def test_kick_figures_take_the_window_after_the_edge():
    time = np.arange(0, 70e-9, 10e-12)
    edge = comparator_trim_dac.KICK_EDGE
    clock = np.where(time > edge + 0.5e-9, 1.8, 0.0)
    top_p = np.full_like(time, 0.6)
    top_n = np.full_like(time, 0.6)
    inside = (time > edge + 0.6e-9) & (time < edge + 1.2e-9)
    top_p[inside] += 3e-3
    top_n[inside] += 7e-3
    late = time > edge + 3e-9
    top_p[late] -= 20e-3
    diff, cm, mean = comparator_trim_dac.kick_figures(time, clock, top_p, top_n, 1.8)
    assert diff == pytest.approx(-4e-3)
    assert cm == pytest.approx(5e-3)
    assert mean == pytest.approx(-4e-3 * 0.6 / 1.5, rel=0.05)


def test_kick_without_a_clock_edge_fails():
    time = np.arange(0, 70e-9, 10e-12)
    flat = np.full_like(time, 0.6)
    with pytest.raises(SimulationError, match="clock edges"):
        comparator_trim_dac.kick_figures(time, np.zeros_like(time), flat, flat, 1.8)


# plain bisection of +/-64 mV to 0.5 mV takes 8 decisions
@pytest.mark.parametrize("centre, most", [(-5.2e-3, 4), (+20e-3, 14)])
def test_guided_threshold_is_exact_whether_the_expectation_is_good_or_far_off(centre, most):
    comparator = FakeComparator(line(-5.37e-3, 0.6e-3))
    found = comparator.guided_threshold(0, centre, 1e-3, 0.5e-3, 64e-3)
    assert abs(found + 5.37e-3) <= 0.25e-3
    assert len(comparator.decisions) <= most


def test_guided_threshold_outside_the_span_fails():
    comparator = FakeComparator(line(70e-3, 0.6e-3))
    with pytest.raises(SimulationError, match="outside"):
        comparator.guided_threshold(0, 60e-3, 1e-3, 0.5e-3, 64e-3)


def test_guided_threshold_starts_from_the_decisions_at_the_word():
    comparator = FakeComparator(line(2.1e-3, 0.6e-3))
    comparator.decide([(0, 1.9e-3), (0, 2.3e-3)])
    assert comparator.guided_threshold(0, 0.0, 8e-3, 0.5e-3, 64e-3) == pytest.approx(2.1e-3)
    assert len(comparator.decisions) == 2


def test_carry_words_are_measured_on_a_curve_with_an_error_at_every_carry():
    # 0.625 mV at word 0 and 61 mV at word 127, the tt figures, with 0.2 mV more a set bit
    ratio = 61e-3 / (127 * 0.625e-3)
    b = (1 - ratio) / (ratio * 127 - 1)

    def curve(word):
        magnitude = abs(word)
        carries = bin(magnitude).count("1") * 0.2e-3
        return math.copysign(0.625e-3 * (1 + b) * magnitude / (1 + b * magnitude) + carries, word)

    comparator = FakeComparator(curve)
    found = comparator_trim_dac.measure(comparator, comparator_trim_dac.carry_words())
    assert max(abs(found[word] - curve(word)) for word in found) <= comparator_trim_dac.RESOLUTION


def scan_table(corner):
    path = Path(__file__).parent / "cases" / f"trim_scan_{corner}.csv"
    return comparator_trim_dac.read_scan_table(path)


# The bracket-and-widen search that the guided one replaced took 172, 175 and 199
# decisions on these curves
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_carry_words_on_the_scanned_curves_take_under_150_decisions(corner):
    table = scan_table(corner)
    comparator = FakeComparator(table.__getitem__)
    found = comparator_trim_dac.measure(comparator, comparator_trim_dac.carry_words())
    assert max(abs(found[word] - table[word]) for word in found) <= comparator_trim_dac.RESOLUTION / 2
    assert len(comparator.decisions) < 150


def test_kick_waveform_with_time_going_back_fails(tmp_path, monkeypatch):
    from sar10 import comparator_trim_dac
    time = np.linspace(0, 50e-9, 200)
    rows = np.column_stack([time, np.where(time > 25e-9, 1.8, 0.0), time, np.full_like(time, 0.6),
                            time, np.full_like(time, 0.6)])
    rows[120, [0, 2, 4]] = rows[100, 0]
    np.savetxt(tmp_path / "comparator_kick.txt", rows)

    class Done:
        returncode = 0
        stdout = stderr = ""
    monkeypatch.setattr(comparator_trim_dac.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(comparator_trim_dac.SimulationError, match="time does not increase"):
        comparator_trim_dac.kick("header.spice", "cells.spice", tmp_path, 1.8)
