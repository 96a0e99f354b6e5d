"""Command bench comparator_trim: trim word and input offsets of sar10_comp at one corner and sample."""
import os
import re
import subprocess
import sys
from pathlib import Path

from sar10 import trim

# A decision takes under 6 ns at every corner, so the bench compares for 20 ns in place
# of the converter's 62.5 ns. The reset gets 40 ns, because a short reset with the full
# trim bank on the node left a memory of the last decision at ss_cold.
PERIOD = 60e-9
COMPARE = 20e-9
EDGE = 1e-9
START = 20e-9
TOP_PLATE_UNITS = 512
SPAN = 160e-3
RESOLUTION = 0.05e-3
LEVELS = 15
REPORTED_WORDS = {"m31": -31, "m1": -1, "0": 0, "p1": 1, "p31": 31}
SURVEY_WORDS = (-31, 0, 31)
SURVEY_RESOLUTION = 1e-3
MAX_SPREAD = 0.25e-3

# The transient has no noise, so every decision at one input is the same. The reader
# applies fixed inputs in place of the tester's noise, which grades the balance so that
# the search can tell the better of two neighbouring words. The largest step (about
# 2.8 mV at ff_hot) must not saturate both neighbours, so the levels reach +/-1.65 mV.
DITHER = [(level - 5.5) * 0.3e-3 for level in range(12)]


class SimulationError(Exception):
    pass


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = float(os.environ["SIGNOFF_VCM"])
        self.runs = 0
        self.decisions = {}
        self.line = None
        self.spread = 0.0

    def deck(self, tests):
        """One transient with one decision a clock cycle, a warm-up cycle first."""
        cycles = [(0, 0.0)] + list(tests)
        stop = START + len(cycles) * PERIOD
        inp, inn = [(0.0, self.vcm)], [(0.0, self.vcm)]
        pins = [[(0.0, 0.0)] for _ in range(6)]
        for index, (word, difference) in enumerate(cycles[1:], 1):
            change = START + index * PERIOD - (PERIOD - COMPARE) / 3
            for wave, level in ((inp, self.vcm + difference / 2), (inn, self.vcm - difference / 2)):
                wave += [(change, wave[-1][1]), (change + EDGE, level)]
            for wave, bit in zip(pins, trim.word_pins(word)):
                wave += [(change, wave[-1][1]), (change + EDGE, bit * self.vdd)]

        def pwl(wave):
            return "PWL(" + " ".join(f"{time:.6e} {value:.9f}" for time, value in wave) + ")"

        lines = [
            "comparator_trim: sar10_comp decisions at set inputs and trim words",
            f".include {self.header}",
            f".include {self.netlist}",
            "VDD VDD 0 {vdd}",
            "VCMS VCMS 0 {vcm}",
            "RCM VCMS VCM 10",
            f"VIP VIPS 0 {pwl(inp)}",
            f"VIN VINS 0 {pwl(inn)}",
            "RIP VIPS INP 50",
            "RIN VINS INN 50",
            f"XCP INP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={TOP_PLATE_UNITS}",
            f"XCN INN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={TOP_PLATE_UNITS}",
            f"VCLK CLKS 0 PULSE(0 {{vdd}} {START:.6e} {EDGE:.1e} {EDGE:.1e} {COMPARE - EDGE:.6e} {PERIOD:.6e})",
            "RCLK CLKS CLK 50",
        ]
        for bit, wave in zip(range(5, -1, -1), pins):
            lines += [f"VT{bit} T{bit}S 0 {pwl(wave)}", f"RT{bit} T{bit}S T{bit} 50"]
        lines += [
            "XDUT INP INN CLK OUTP OUTN T5 T4 T3 T2 T1 T0 VDD 0 sar10_comp",
            "XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            "XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            ".save v(OUTP) v(OUTN)",
            "* The differential signal during integration is far below the default error",
            "* tolerance, which then decides by itself. reltol=2e-5 gives repeatable decisions.",
            ".options reltol=2e-5",
            f".tran 1n {stop:.6e}",
        ]
        for index in range(len(cycles)):
            middle = START + index * PERIOD + COMPARE + (PERIOD - COMPARE) / 2
            lines += [
                f".meas tran outp_{index} find v(OUTP) at={middle:.6e}",
                f".meas tran outn_{index} find v(OUTN) at={middle:.6e}",
            ]
        lines += [".control", "set num_threads=1", ".endc", ".end"]
        return "\n".join(lines) + "\n", len(cycles)

    def decide(self, tests):
        """Decisions (1 for INP above INN) for (word, INP - INN) pairs, each simulated once."""
        missing = list(dict.fromkeys(test for test in tests if test not in self.decisions))
        if missing:
            self.decisions.update(zip(missing, self.simulate(missing)))
        return [self.decisions[test] for test in tests]

    def simulate(self, tests):
        text, count = self.deck(tests)
        self.runs += 1
        path = self.folder / f"trim_{self.runs:03d}.sp"
        path.write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=self.folder, env=environment,
            capture_output=True, text=True,
        )
        (self.folder / f"trim_{self.runs:03d}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {path.name}")
        values = dict(re.findall(r"^(out[pn]_\d+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
        decisions = []
        for index in range(1, count):
            try:
                high = float(values[f"outp_{index}"])
                low = float(values[f"outn_{index}"])
            except (KeyError, ValueError):
                raise SimulationError(f"{path.name}: no latch output in cycle {index}") from None
            if high > self.vdd / 2 > low:
                decisions.append(1)
            elif low > self.vdd / 2 > high:
                decisions.append(0)
            else:
                raise SimulationError(f"{path.name}: outputs {high:.3f} and {low:.3f} V in cycle {index}")
        return decisions

    def read(self, word):
        if (word, DITHER[0]) not in self.decisions:
            self.decide(self.speculate(word))
        return [trim.UPPER_HALF if decision else trim.UPPER_HALF - 1
                for decision in self.decide([(word, level) for level in DITHER])]

    def speculate(self, word):
        """Reads of every word the search can ask for near the crossing the survey predicts.

        Each ngspice start costs as much as several decisions, so we simulate the likely
        path of the bisection in one transient and fall back to single reads on a miss.
        """
        words = {word}
        if self.line is not None:
            offset, slope = self.line
            guess = -offset / slope
            for shift in (-1, 0, 1):
                words |= set(self.bisection_path(guess + shift))
            words |= {trim.WORD_LOW, trim.WORD_HIGH}
        return [(trial, level) for trial in sorted(words) for level in DITHER]

    @staticmethod
    def bisection_path(crossing):
        low, high, path = trim.WORD_LOW, trim.WORD_HIGH, []
        while high - low > 1:
            middle = (low + high) // 2
            path.append(middle)
            if middle < crossing:
                low = middle
            else:
                high = middle
        return path

    def survey(self):
        """Coarse thresholds at both ends and the middle of the trim range."""
        brackets = self.narrow({word: [-SPAN, SPAN] for word in SURVEY_WORDS}, SURVEY_RESOLUTION)
        middles = {word: (low + high) / 2 for word, (low, high) in brackets.items()}
        slope = (middles[31] - middles[-31]) / 62
        if slope <= 0:
            raise SimulationError("the trim moves the threshold the wrong way")
        self.line = (middles[0], slope)

    def bracket(self, word, low, high):
        """Bracket of the threshold of a word from the decisions simulated so far.

        Decisions a few tens of uV apart near the threshold can disagree (a small memory
        of the last decision, and the solver's own error). Where 0s and 1s interleave we
        take the middle of that region and keep its width as the decision spread.
        """
        tried = [(level, decision) for (trial, level), decision in self.decisions.items()
                 if trial == word and low < level < high]
        top_zero = max((level for level, decision in tried if not decision), default=low)
        bottom_one = min((level for level, decision in tried if decision), default=high)
        if top_zero < bottom_one:
            return [top_zero, bottom_one]
        spread = top_zero - bottom_one
        if spread > MAX_SPREAD:
            raise SimulationError(
                f"decisions at word {word} disagree over {spread * 1e3:.3f} mV, "
                f"more than {MAX_SPREAD * 1e3:.2f} mV")
        self.spread = max(self.spread, spread)
        middle = (top_zero + bottom_one) / 2
        return [middle, middle]

    def narrow(self, brackets, resolution, levels=LEVELS):
        """Narrow brackets of several words at once, each by levels + 1 a run."""
        brackets = {word: self.bracket(word, *limits) for word, limits in brackets.items()}
        while max(high - low for low, high in brackets.values()) > resolution:
            tests = []
            for word, (low, high) in brackets.items():
                if high - low > resolution:
                    step = (high - low) / (levels + 1)
                    tests += [(word, low + step * (index + 1)) for index in range(levels)]
            self.decide(tests)
            for word, (low, high) in brackets.items():
                brackets[word] = self.bracket(word, low, high)
        return brackets

    def offsets(self, words, span=SPAN, resolution=RESOLUTION):
        """Thresholds of several words, each from its own simulated decisions."""
        brackets = self.narrow({word: [-span, span] for word in words}, resolution)
        for word, (low, high) in brackets.items():
            if low <= -span or high >= span:
                raise SimulationError(f"threshold at word {word} is outside +/-{span * 1e3:.0f} mV")
        return {word: (low + high) / 2 for word, (low, high) in brackets.items()}


def main():
    bench = Bench()
    bench.survey()
    result = trim.search(bench.read)
    offsets = bench.offsets(sorted(set(REPORTED_WORDS.values()) | {result.word}))
    residual = offsets[result.word]

    step = (offsets[31] - offsets[-31]) / 62
    print(f"trim_word = {result.word}")
    print(f"trim_balance = {result.balance:.4f}")
    print(f"vos_trimmed_abs_mv = {abs(residual) * 1e3:.4f}")
    print(f"vos_untrimmed_mv = {offsets[0] * 1e3:.4f}")
    for name, word in REPORTED_WORDS.items():
        print(f"vos_word_{name}_mv = {offsets[word] * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_range_mv = {min(offsets[31] - offsets[0], offsets[0] - offsets[-31]) * 1e3:.4f}")
    print(f"decision_spread_mv = {bench.spread * 1e3:.4f}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError) as error:
        sys.exit(f"comparator_trim: {error}")
