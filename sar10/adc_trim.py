"""The tester's trim search end to end, reading DOUT of the whole converter."""
import math
from dataclasses import dataclass

import numpy as np

from sar10 import comparator_trim, trim

# Two more conversions at the word found narrow its residual to a third of the
# bracket that the search leaves, a few uV against the 1.5 mV limit
RESIDUAL_LEVELS = 2
MAX_SPREAD = 0.25e-3
# A test is batched unasked when its level lies this many widths from the expected
# threshold. A search that needs more than MAX_RUNS runs, about twice what one run
# a decision took, fails.
SURE = 3
MAX_RUNS = 60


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


class Unsure(Exception):
    pass


class Assumed:
    """The converter's decisions so far, and the outcomes of further tests where the
    expected threshold leaves no doubt; the first test in doubt stops the replay."""

    def __init__(self, decisions, sigma, hints, forced=None):
        self.decisions = dict(decisions.decisions)
        self.decisions.update(forced or {})
        self.reader = comparator_trim.NoisyReader(self, sigma, None, hints=hints)
        self.needed = []
        self.stopped = False

    bracket = ConverterDecisions.bracket

    def decide(self, tests):
        for test in tests:
            if test in self.decisions:
                continue
            self.needed.append(test)
            word, level = test
            centre, width = self.reader.predict(word)
            if abs(level - centre) < SURE * width:
                self.stopped = True
                raise Unsure
            self.decisions[test] = int(level > centre)
        return [self.decisions[test] for test in tests]


def replay(decisions, sigma, seed, hints, forced=None):
    view = Assumed(decisions, sigma, hints, forced)
    try:
        trim.search(comparator_trim.NoisyReader(view, sigma, np.random.default_rng(seed), hints=hints))
    except (Unsure, trim.TrimError, SearchError):
        pass
    return view.needed, view.stopped


def plan(decisions, sigma, seed, hints):
    """Tests the search needs next, for one converter run.

    The search is replayed from the start on the decisions simulated so far, with
    the run's own generator, so it reaches the first test not yet simulated exactly
    as the real search would. From there it goes on while the expected thresholds
    make each outcome sure, and stops at the first test in doubt. Both outcomes of
    that test are then followed the same way to their own next test in doubt. Every
    test listed is simulated, so the real search uses only simulated decisions; a
    wrong expectation costs one more run, not a wrong read. A batched conversion
    follows other conversions rather than a reset; where that moves a decision, two
    decisions at one word disagree and the bracket fails the search beyond 0.25 mV.
    """
    needed, stopped = replay(decisions, sigma, seed, hints)
    if not stopped:
        return needed
    doubt = needed[-1]
    for outcome in (0, 1):
        more, _ = replay(decisions, sigma, seed, hints, {doubt: outcome})
        needed += [test for test in more if test not in needed]
    return needed


def search(converter, sigma, seed, hints=None):
    """Search on DOUT with the tester's noisy reads, then the residual at the word found.

    Hints are thresholds of the comparator alone at the same corner; they only
    choose which draws to simulate and which to batch in one run.
    """
    decisions = ConverterDecisions(converter)
    runs = 0
    while True:
        needed = plan(decisions, sigma, seed, hints)
        if not needed:
            break
        runs += 1
        if runs > MAX_RUNS:
            raise SearchError(f"the search needed more than {MAX_RUNS} converter runs")
        decisions.decide(needed)
    generator = np.random.default_rng(seed)
    result = trim.search(comparator_trim.NoisyReader(decisions, sigma, generator, hints=hints))

    # residual: the 511|512 threshold at the word, narrowed once inside its bracket
    low, high = decisions.bracket(result.word, -math.inf, math.inf)
    if math.isinf(low) or math.isinf(high):
        raise SearchError(f"the reads at word {result.word} never crossed 511|512")
    levels = list(np.linspace(low, high, RESIDUAL_LEVELS + 2)[1:-1])
    decisions.decide([(result.word, level) for level in levels])
    low, high = decisions.bracket(result.word, low, high)
    return ConverterTrim(result.word, result.balance, result.reads, (low + high) / 2,
                         (high - low) / 2, len(decisions.decisions))
