import numpy as np
import pytest

from sar10 import adc_trim

LSB = 2.34375e-3


class FakeConverter:
    """Codes of a converter whose 511|512 threshold moves 1 mV a trim word."""

    def __init__(self, offset, step=1e-3):
        self.offset = offset
        self.step = step
        self.runs = 0

    def convert(self, inputs, words):
        self.runs += 1
        return np.array([512 if level > self.offset + self.step * word else 511
                         for level, word in zip(inputs, words)])


@pytest.mark.parametrize("offset, word", [(-20.4e-3, 20), (7.3e-3, -7)])
def test_search_on_the_converter_finds_the_word_either_way(offset, word):
    found = adc_trim.search(FakeConverter(offset), 0.2e-3, 3)
    assert abs(found.word - word) <= 1
    assert found.residual == pytest.approx(offset + 1e-3 * found.word, abs=found.resolution + 1e-9)
    assert abs(found.residual) <= 1e-3


def test_bracket_of_a_word_from_its_decisions():
    decisions = adc_trim.ConverterDecisions(FakeConverter(0.5e-3))
    decisions.decide([(0, -1e-3), (0, 0.2e-3), (0, 0.8e-3), (0, 2e-3)])
    assert decisions.bracket(0, -np.inf, np.inf) == [pytest.approx(0.2e-3), pytest.approx(0.8e-3)]


def test_codes_that_fall_with_the_input_fail():
    class Reversed(FakeConverter):
        def convert(self, inputs, words):
            return 1023 - super().convert(inputs, words)

    decisions = adc_trim.ConverterDecisions(Reversed(0.0))
    decisions.decide([(0, -1e-3), (0, 1e-3)])
    with pytest.raises(adc_trim.SearchError, match="do not rise"):
        decisions.bracket(0, -np.inf, np.inf)


def hints_from_comparator(offset, step=1e-3, words=(-2, -1, 0, 1, 2, 7, 8)):
    return {word: offset + step * word for word in words}


@pytest.mark.parametrize("hint_shift", [0.0, 0.05e-3, 3e-3])
def test_hints_batch_tests_without_changing_the_reads(hint_shift):
    offset = 0.3e-3
    plain = FakeConverter(offset)
    found_plain = adc_trim.search(plain, 0.48e-3, 11)
    hinted = FakeConverter(offset)
    found_hinted = adc_trim.search(hinted, 0.48e-3, 11, hints_from_comparator(offset + hint_shift))
    assert (found_hinted.word, found_hinted.balance, found_hinted.reads) == \
        (found_plain.word, found_plain.balance, found_plain.reads)
    assert found_hinted.residual == pytest.approx(found_plain.residual, abs=2 * found_plain.resolution)
    if hint_shift < 0.1e-3:
        assert hinted.runs < plain.runs / 2
    else:
        assert hinted.runs <= plain.runs + 2
