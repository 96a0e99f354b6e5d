"""The tester's trim search end to end, reading DOUT of the whole converter."""
import math
from dataclasses import dataclass

import numpy as np

from sar10 import comparator_trim, trim

RESIDUAL_LEVELS = 4
MAX_SPREAD = 0.25e-3


class SearchError(Exception):
    pass


@dataclass
class ConverterTrim:
    word: int
    balance: float
    reads: int
    residual: float
    resolution: float
    conversions: int


class ConverterDecisions:
    """Decisions (code 512 or above) of the converter at (trim word, input) pairs.

    It answers the same calls as the comparator bench's reader, so the tester's
    noisy reads run on the converter unchanged. Each call is one transient with one
    conversion a pair.
    """

    def __init__(self, converter):
        self.converter = converter
        self.decisions = {}

    def decide(self, tests):
        missing = list(dict.fromkeys(test for test in tests if test not in self.decisions))
        if missing:
            codes = self.converter.convert([level for _, level in missing], [word for word, _ in missing])
            self.decisions.update(zip(missing, (bool(code >= trim.UPPER_HALF) for code in codes)))
        return [self.decisions[test] for test in tests]

    def bracket(self, word, low, high):
        top_zero, bottom_one = comparator_trim.crossing(self.decisions, word, low, high)
        if top_zero < bottom_one:
            return [top_zero, bottom_one]
        if top_zero - bottom_one > MAX_SPREAD:
            raise SearchError(f"codes at word {word} do not rise with the input over "
                              f"{(top_zero - bottom_one) * 1e3:.3f} mV")
        middle = (top_zero + bottom_one) / 2
        return [middle, middle]


def search(converter, sigma, seed):
    """Search on DOUT with the tester's noisy reads, then the residual at the word found."""
    decisions = ConverterDecisions(converter)
    generator = np.random.default_rng(seed)
    result = trim.search(comparator_trim.NoisyReader(decisions, sigma, generator))

    # residual: the 511|512 threshold at the word, narrowed once inside its bracket
    low, high = decisions.bracket(result.word, -math.inf, math.inf)
    if math.isinf(low) or math.isinf(high):
        raise SearchError(f"the reads at word {result.word} never crossed 511|512")
    levels = list(np.linspace(low, high, RESIDUAL_LEVELS + 2)[1:-1])
    decisions.decide([(result.word, level) for level in levels])
    low, high = decisions.bracket(result.word, low, high)
    return ConverterTrim(result.word, result.balance, result.reads, (low + high) / 2,
                         (high - low) / 2, len(decisions.decisions))
