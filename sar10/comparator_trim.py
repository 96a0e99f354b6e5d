"""Command bench comparator_trim: untrimmed threshold, trim search and residual of sar10_comp."""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sar10 import trim

# A decision takes under 12 ns at every corner, so the bench compares for 20 ns in
# place of the converter's 62.5 ns. The reset gets 40 ns, because a short reset with
# the full trim bank on the node leaves a memory of the last decision at ss_cold.
PERIOD = 60e-9
COMPARE = 20e-9
EDGE = 1e-9
START = 20e-9
STEP = 1e-9
MAX_STEP = 1e-9
TOP_PLATE_UNITS = 512
TRIM_PINS = 8

SPAN = 64e-3
UNTRIMMED_SPAN = 32e-3
RESIDUAL_SPAN = 5e-3
# Half a millivolt adds under 0.15 mV rms to an untrimmed sigma of about 4 mV
UNTRIMMED_RESOLUTION = 0.5e-3
RESOLUTION = 20e-6
LEVELS = 1

# Threshold change a word before a second word is bracketed. The smallest step of
# the three corners keeps the first guess on the safe side.
SLOPE_GUESS = 0.25e-3
# Width of the expected threshold a word away from a bracketed word (about the
# scatter of a step at a carry), and the share of the expectation spread wider
PREDICTION_WIDTH = 0.15e-3
WIDE_SHARE = 0.2
# Expected spread of an untrimmed threshold, the bound of its sigma row
UNTRIMMED_WIDTH = 8e-3
# Expected difference between a hinted threshold and the one simulated here
HINT_WIDTH = 0.25e-3
MAX_SPREAD = 0.25e-3

READS = trim.MINIMUM_READS

# Error tolerance of the decisions. At 1e-4 the thresholds of words near 0 agree
# with those at 2e-5 within 2 uV, and at words +127 and -64 within 0.15 mV, in half
# the time. Over three samples a corner the search kept every word and the residual
# moved by at most 0.12 mV (doc/failures.rst). The steps of the trim DAC need
# PRECISE_RELTOL. Device bypass moves a threshold by under 4 uV.
RELTOL = 1e-4
PRECISE_RELTOL = 2e-5

# White part of the pair's noise, above its flicker corner and below the node's pole
NOISE_START = 10e6
NOISE_STOP = 100e6
NOISE_POINTS = 10
BIAS_STEPS = 30
# Pair current of the noise bias against the transient's mean, largest difference
BIAS_CURRENT_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

# Holds of the integrating nodes and the tail for the noise bias. Each is a
# resistor, an inductor and a source: the resistor is open in every transient and
# closed for the noise run, where the inductor holds the node at its mean level
# of the integration and leaves it free at the noise frequencies.
HOLD_NODES = ("dip", "din", "lp", "ln", "tail")
HOLD_OPEN = 1e15
HOLD_CLOSED = 1e-3
HOLD_INDUCTANCE = 1e6
PAIR = ("m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt", "m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt")


class SimulationError(Exception):
    pass


def crossing(decisions, word, low, high):
    """Highest input decided 0 and lowest decided 1 at a word, within (low, high)."""
    tried = [(level, decision) for (trial, level), decision in decisions.items()
             if trial == word and low < level < high]
    top_zero = max((level for level, decision in tried if not decision), default=low)
    bottom_one = min((level for level, decision in tried if decision), default=high)
    return top_zero, bottom_one


def pwl(points):
    return "[ " + " ".join(f"{time:.6e} {value:.9f}" for time, value in points) + " ]"


class Comparator:
    """sar10_comp alone in one ngspice process, driven round by round through a pipe.

    Every round rewrites the PWL sources of the inputs, the clock and the trim pins and
    runs one transient, so the kit's models load once and the mismatch sample stays
    the same for the whole run.
    """

    starts = 0

    def __init__(self, header, netlist, folder, vdd, vcm, name="comparator_trim", nominal=False,
                 reltol=RELTOL, holds=False):
        Comparator.starts += 1
        self.header = header
        self.netlist = netlist
        self.name = name
        self.holds = holds
        self.nominal = nominal
        self.folder = Path(folder)
        self.vdd = vdd
        self.vcm = vcm
        self.rounds = 0
        self.decisions = {}
        self.spread = 0.0
        self.reltol = reltol
        self.noise_figures = {}
        found = re.findall(r"^\.temp\s+(\S+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise SimulationError(f"the header sets the temperature {len(found)} times, expected once")
        self.temperature = float(found[0])
        self.log = open(self.folder / f"{name}.log", "w")
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(header, netlist))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=self.folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1,
        )
        self.marks = 0
        # A reset right after the load makes each decision's transient about a fifth
        # cheaper, with the same results and the same mismatch sample. It costs
        # about a third of a second.
        self.command("set num_threads=1\nreset")

    def deck(self, header, netlist):
        lines = [
            "comparator_trim: sar10_comp decisions at set inputs and trim words",
            f".include {header}",
            f".include {netlist}",
        ]
        if self.nominal:
            lines += ["* nominal devices for the noise estimate", ".param mismatch_factor=0"]
        lines += [
            "VDD VDD 0 {vdd}",
            "VCMS VCMS 0 {vcm}",
            "RCM VCMS VCM 10",
            "VIP VIPS 0 PWL(0 {vcm} 1 {vcm}) AC 1",
            "VIN VINS 0 PWL(0 {vcm} 1 {vcm})",
            "RIP VIPS INP 50",
            "RIN VINS INN 50",
            f"XCP INP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={TOP_PLATE_UNITS}",
            f"XCN INN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={TOP_PLATE_UNITS}",
            "VCLK CLKS 0 PWL(0 0 1 0)",
            "RCLK CLKS CLK 50",
        ]
        for bit in range(TRIM_PINS - 1, -1, -1):
            lines += [f"VT{bit} T{bit}S 0 PWL(0 0 1 0)", f"RT{bit} T{bit}S T{bit} 50"]
        pins = " ".join(f"T{bit}" for bit in range(TRIM_PINS - 1, -1, -1))
        lines += [
            f"XDUT INP INN CLK OUTP OUTN {pins} VDD 0 sar10_comp",
            "XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            "XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ]
        # The holds slow every transient round by about half, so only the noise
        # estimate's own process carries them
        if self.holds:
            lines.append("* integrating-node holds for the noise bias, open until closed")
            for node in HOLD_NODES:
                lines += [f"RH{node} xdut.{node} H{node}M {HOLD_OPEN:g}",
                          f"LH{node} H{node}M H{node} {HOLD_INDUCTANCE:g}",
                          f"VH{node} H{node} 0 0"]
        lines += [
            "* The differential signal during integration is far below the default error",
            "* tolerance, which then decides by itself (see RELTOL in comparator_trim.py).",
            f".options reltol={self.reltol:g} bypass=1",
            "* KLU gives wrong .noise results with the kit's models",
            ".options sparse",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def command(self, text):
        """Send control lines and return what ngspice printed, failing on any error."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice exited with status {self.process.returncode}")
        self.marks += 1
        mark = f"@@done{self.marks}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped: {''.join(lines[-5:])}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.flush()
        for line in lines:
            if re.search(r"\berror\b", line, re.IGNORECASE) or "doAnalyses" in line:
                raise SimulationError(f"ngspice: {line.strip()}")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()

    def decide(self, tests):
        """Decisions (1 for INP above INN) for (word, INP - INN) pairs, each simulated once."""
        missing = list(dict.fromkeys(test for test in tests if test not in self.decisions))
        if missing:
            self.decisions.update(zip(missing, self.simulate(missing)))
        return [self.decisions[test] for test in tests]

    def simulate(self, tests):
        """One transient with a test a clock cycle.

        The latch holds each decision through the next reset, where it is read, and
        the last cycle's decision is read just before its clock falls, where the
        transient stops.
        """
        cycles = list(tests)
        stop = START + (len(cycles) - 1) * PERIOD + COMPARE
        inp, inn, clock = [(0.0, self.vcm)], [(0.0, self.vcm)], [(0.0, 0.0)]
        pins = [[(0.0, 0.0)] for _ in range(TRIM_PINS)]
        for index, (word, difference) in enumerate(cycles):
            rise = START + index * PERIOD
            clock += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + COMPARE, self.vdd),
                      (rise + COMPARE + EDGE, 0.0)]
            change = rise - (PERIOD - COMPARE) / 3
            for wave, level in ((inp, self.vcm + difference / 2), (inn, self.vcm - difference / 2)):
                wave += [(change, wave[-1][1]), (change + EDGE, level)]
            for wave, bit in zip(pins, trim.word_pins(word)):
                wave += [(change, wave[-1][1]), (change + EDGE, bit * self.vdd)]
        for wave in [inp, inn, clock] + pins:
            wave.append((stop + PERIOD, wave[-1][1]))

        self.rounds += 1
        lines = [f"alter @vip[pwl] = {pwl(inp)}", f"alter @vin[pwl] = {pwl(inn)}",
                 f"alter @vclk[pwl] = {pwl(clock)}"]
        for bit, wave in zip(range(TRIM_PINS - 1, -1, -1), pins):
            lines.append(f"alter @vt{bit}[pwl] = {pwl(wave)}")
        lines += ["destroy all", "delete all", "save v(outp) v(outn)", f"tran {STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e}"]
        for index in range(len(cycles)):
            middle = START + index * PERIOD + COMPARE + (PERIOD - COMPARE) / 2
            if index == len(cycles) - 1:
                middle = stop - EDGE
            lines += [f"meas tran outp_{index} find v(outp) at={middle:.6e}",
                      f"meas tran outn_{index} find v(outn) at={middle:.6e}"]
        output = self.command("\n".join(lines))
        values = dict(re.findall(r"^\s*(out[pn]_\d+)\s*=\s*(\S+)", output, re.MULTILINE))

        decisions = []
        for index in range(len(cycles)):
            try:
                high = float(values[f"outp_{index}"])
                low = float(values[f"outn_{index}"])
            except (KeyError, ValueError):
                raise SimulationError(f"round {self.rounds}: no latch output in cycle {index}") from None
            if high > self.vdd / 2 > low:
                decisions.append(1)
            elif low > self.vdd / 2 > high:
                decisions.append(0)
            else:
                raise SimulationError(
                    f"round {self.rounds}: outputs {high:.3f} and {low:.3f} V in cycle {index}")
        return decisions

    def bracket(self, word, low, high):
        """Bracket of the threshold of a word from the decisions simulated so far.

        Decisions a few uV apart near the threshold can disagree (a small memory of the
        last decision, and the solver's own error). Where 0s and 1s interleave we take
        the middle of that region and keep its width as the decision spread.
        """
        top_zero, bottom_one = crossing(self.decisions, word, low, high)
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

    def narrow(self, brackets, resolution=RESOLUTION, levels=LEVELS):
        """Narrow the threshold brackets of several words at once, levels a word a round."""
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

    def thresholds(self, brackets, resolution=RESOLUTION, levels=LEVELS):
        """Thresholds (INP - INN where the decision turns) of words within their brackets."""
        limits = dict(brackets)
        narrowed = self.narrow(brackets, resolution, levels)
        for word, (low, high) in narrowed.items():
            below = low == limits[word][0] and self.decisions.get((word, low)) != 0
            above = high == limits[word][1] and self.decisions.get((word, high)) != 1
            if below or above:
                raise SimulationError(
                    f"threshold at word {word} is outside {limits[word][0] * 1e3:+.2f} "
                    f"to {limits[word][1] * 1e3:+.2f} mV")
        return {word: (low + high) / 2 for word, (low, high) in narrowed.items()}

    def guided_thresholds(self, expected, resolution, span):
        """Thresholds of words within +/-span, to the resolution, from expected positions.

        expected maps each word to the centre and width of its threshold's expected
        position: a normal curve, with a share spread ten times wider. Each round asks
        every open word once, in one transient, at the level on a grid of the
        resolution that halves that expectation within the word's bracket, after the
        decisions already simulated at the word. A good expectation takes a few
        decisions where plain bisection of the span takes more, and one far off costs
        more decisions, never a wrong value.
        """
        brackets = {word: self.bracket(word, -span, span) for word in expected}
        while True:
            tests = []
            for word, (low, high) in brackets.items():
                if high - low > resolution:
                    count = max(2, math.ceil((high - low) / resolution))
                    grid = [float(level) for level in np.linspace(low, high, count + 1)[1:-1]]
                    tests.append((word, NoisyReader.split(grid, low, high, *expected[word])))
            if not tests:
                break
            self.decide(tests)
            brackets = {word: self.bracket(word, low, high) for word, (low, high) in brackets.items()}
        for word, (low, high) in brackets.items():
            if (low == -span and self.decisions.get((word, low)) != 0) or \
                    (high == span and self.decisions.get((word, high)) != 1):
                raise SimulationError(f"threshold at word {word} is outside {-span * 1e3:+.2f} "
                                      f"to {span * 1e3:+.2f} mV")
        return {word: (low + high) / 2 for word, (low, high) in brackets.items()}

    def guided_threshold(self, word, centre, width, resolution, span):
        """One word's threshold from its expected position (see guided_thresholds)."""
        return self.guided_thresholds({word: (centre, width)}, resolution, span)[word]

    def noise_sigma(self, difference):
        """Input-referred noise of a decision at the given input (an estimate).

        ngspice has no periodic noise analysis, so we take the pair's noise from
        .noise at the bias it has while it integrates. One transient decision gives
        the integration time T (clock edge to DIP at a third of the supply), the
        pair's mean current over it and the mean levels of the integrating nodes
        and the tail. For the noise run the clock is held high, so the reset
        switches are off, and inductors hold those nodes at their mean levels, so
        the pair carries about its integration current. The tail's gate cannot
        set that current alone: its gate is the reset switches' gate too, and at
        ff_hot the level that gives the current leaves them conducting. An
        integrator of length T passes white noise in a bandwidth of 1/(2T). The
        figures behind the estimate stay in self.noise_figures. The estimate runs
        in a second ngspice process on nominal devices, whose deck carries the
        holds.
        """
        estimator = Comparator(self.header, self.netlist, self.folder, self.vdd, self.vcm,
                               name=f"{self.name}_noise", nominal=True, reltol=self.reltol, holds=True)
        try:
            sigma = estimator.estimate_noise(difference)
        finally:
            estimator.close()
        self.noise_figures = dict(estimator.noise_figures)
        return sigma

    def estimate_noise(self, difference):
        """The noise estimate of noise_sigma, in a process whose deck carries the holds."""
        if not self.holds:
            raise SimulationError("the noise estimate needs a comparator deck with the holds")
        inputs = [f"alter @vip[pwl] = {pwl([(0.0, self.vcm + difference / 2), (1.0, self.vcm + difference / 2)])}",
                  f"alter @vin[pwl] = {pwl([(0.0, self.vcm - difference / 2), (1.0, self.vcm - difference / 2)])}"]
        clock = [(0.0, 0.0), (START, 0.0), (START + EDGE, self.vdd), (1.0, self.vdd)]
        lines = inputs + [f"alter @vclk[pwl] = {pwl(clock)}"]
        for bit in range(TRIM_PINS - 1, -1, -1):
            lines.append(f"alter @vt{bit}[pwl] = {pwl([(0.0, 0.0), (1.0, 0.0)])}")
        currents = " ".join(f"@{device}[id]" for device in PAIR)
        nodes = " ".join(f"v(xdut.{node})" for node in HOLD_NODES)
        edge = START + EDGE / 2
        lines += ["destroy all", "delete all", f"save v(clk) {nodes} {currents}",
                  f"tran {STEP / 4:.1e} {START + COMPARE:.6e} 0 {MAX_STEP / 4:.1e}",
                  f"meas tran integration trig v(clk) val={self.vdd / 2:.4f} rise=1 "
                  f"targ v(xdut.dip) val={self.vdd / 3:.4f} rise=1",
                  f"let integration_end = {edge:.6e} + integration"]
        for index, device in enumerate(PAIR):
            lines.append(f"meas tran pair_current_{index} avg @{device}[id] from={edge:.6e} to=$&integration_end")
        for node in HOLD_NODES:
            lines.append(f"meas tran level_{node} avg v(xdut.{node}) from={edge:.6e} to=$&integration_end")
        names = ["integration", "pair_current_0", "pair_current_1"] + [f"level_{node}" for node in HOLD_NODES]
        values = self.values(self.command("\n".join(lines)), names)
        integration = values["integration"]
        if not 0 < integration < COMPARE:
            raise SimulationError(f"integration time {integration!r} s is not within the compare phase")
        target = abs(values["pair_current_0"]) + abs(values["pair_current_1"])

        # Operating point with the clock high and the drains held at their mean
        # levels. The tail's level is found by bisection where the pair carries its
        # mean integration current, because the mean level gives far less current.
        hold = []
        for node in HOLD_NODES:
            hold += [f"alter @rh{node}[resistance] = {HOLD_CLOSED:g}",
                     f"alter @vh{node}[dc] = {values[f'level_{node}']:.6f}"]
        self.command("\n".join(hold))
        try:
            tail, bias = self.tail_level(values["level_tail"], target)
            if abs(bias["current"] / target - 1) > BIAS_CURRENT_TOLERANCE:
                raise SimulationError(
                    f"no tail level gives the pair its integration current of {target * 1e6:.2f} uA "
                    f"(found {bias['current'] * 1e6:.2f} uA)")

            lines = ["destroy all",
                     f"noise v(xdut.dip,xdut.din) vip dec {NOISE_POINTS} {NOISE_START:.1e} {NOISE_STOP:.1e}",
                     "setplot noise1",
                     "print inoise_spectrum"]
            output = self.command("\n".join(lines))
        finally:
            release = []
            for node in HOLD_NODES:
                release += [f"alter @rh{node}[resistance] = {HOLD_OPEN:g}", f"alter @vh{node}[dc] = 0"]
            self.command("\n".join(release))
        densities = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", output, re.MULTILINE)]
        if len(densities) < NOISE_POINTS:
            raise SimulationError("the noise run printed no input-referred spectrum")
        density = float(np.median(densities))
        sigma = density * math.sqrt(1 / (2 * integration))
        if not math.isfinite(sigma) or sigma <= 0:
            raise SimulationError(f"noise estimate {sigma!r} is not a positive number")

        # Two devices of 4kT(gamma)/gm each, input-referred, give density^2 = 8kT(gamma)/gm
        kelvin = self.temperature + 273.15
        self.noise_figures = {
            "noise_pair_current_ua": target * 1e6,
            "noise_bias_current_ua": bias["current"] * 1e6,
            "noise_pair_gm_us": bias["gm"] * 1e6,
            "noise_tail_level_v": tail,
            "noise_density_nv": density * 1e9,
            "noise_integration_ns": integration * 1e9,
            "noise_gamma": density ** 2 * bias["gm"] / (8 * BOLTZMANN * kelvin),
            "noise_sigma_mv": sigma * 1e3,
        }
        return sigma

    def tail_level(self, low, target):
        """Held tail level at which the pair carries the target current, and its bias.

        Regula falsi with the Illinois step on the logarithm of the current, which
        is nearly linear in the level, between the mean level and the supply.
        """
        def error(level):
            bias = self.bias(level)
            return math.log(max(bias["current"], 1e-15) / target), bias

        high = self.vdd
        error_low, bias_low = error(low)
        error_high, bias_high = error(high)
        if error_low > 0 or error_high < 0:
            raise SimulationError(f"the pair's integration current of {target * 1e6:.2f} uA lies outside "
                                  f"the tail levels {low:.3f} to {high:.3f} V")
        side = 0
        for _ in range(BIAS_STEPS):
            level = high - error_high * (high - low) / (error_high - error_low)
            found, bias = error(level)
            if abs(found) < BIAS_CURRENT_TOLERANCE / 4:
                return level, bias
            if found < 0:
                low, error_low = level, found
                if side < 0:
                    error_high /= 2
                side = -1
            else:
                high, error_high = level, found
                if side > 0:
                    error_low /= 2
                side = 1
        return level, bias

    def bias(self, tail):
        """Pair current and mean pair gm with the clock high and the tail held at a level."""
        show = [f"@{device}[{item}]" for device in PAIR for item in ("id", "gm")]
        output = self.command(f"alter @vclk[pwl] = {pwl([(0.0, self.vdd), (1.0, self.vdd)])}\n"
                              f"alter @vhtail[dc] = {tail:.6f}\n"
                              "destroy all\ndelete all\nop\nprint " + " ".join(show))
        values = self.values(output, [name.lower() for name in show])
        found = {name: values[name.lower()] for name in show}
        return {
            "current": sum(abs(found[f"@{device}[id]"]) for device in PAIR),
            "gm": sum(found[f"@{device}[gm]"] for device in PAIR) / len(PAIR),
        }

    @staticmethod
    def values(output, names):
        found = {}
        for name, value in re.findall(r"^\s*([\w.()@\[\]]+)\s*=\s*(\S+)", output, re.MULTILINE):
            try:
                found[name] = float(value)
            except ValueError:
                pass
        missing = [name for name in names if name not in found or not math.isfinite(found[name])]
        if missing:
            raise SimulationError(f"ngspice printed no {', '.join(missing)}")
        return found


def line(known, word, slope_guess):
    """Threshold of a word on the line through the nearest known words, and the
    distance in words to the nearest of them.

    Between two known words the line joins the nearest one on each side; past the
    last one it continues the line through the two nearest, or takes the slope guess
    where only one is known.
    """
    below = sorted(other for other in known if other <= word)
    above = sorted(other for other in known if other >= word)
    distance = min(abs(word - other) for other in known)
    if below and above:
        left, right = below[-1], above[0]
    elif len(below) >= 2:
        left, right = below[-2], below[-1]
    elif len(above) >= 2:
        left, right = above[0], above[1]
    else:
        other = (below + above)[0]
        return known[other] + slope_guess * (word - other), distance
    slope = (known[right] - known[left]) / (right - left) if right != left else slope_guess
    return known[left] + slope * (word - left), distance


class NoisyReader:
    """The tester's reads of one word: each decision sees the comparator's own noise.

    A read at a word draws one noise value a decision from the run's generator and
    decides on (draw > threshold of the word). Draws outside the word's simulated
    bracket need no simulation, and the comparator decides the rest at the drawn
    inputs themselves, so every read comes from a simulated decision.

    The comparator is asked at the draw that splits the expected position of the
    threshold in half. That expectation is centred on a line through the nearest
    words whose thresholds are already bracketed, and is wide where those words
    are far, so a word far from the crossing takes one decision and a word near it
    a few.
    """

    def __init__(self, comparator, sigma, generator, count=READS, hints=None):
        self.comparator = comparator
        self.sigma = sigma
        self.generator = generator
        self.count = count
        self.hints = dict(hints or {})

    def bracket(self, word):
        return self.comparator.bracket(word, -math.inf, math.inf)

    def known(self):
        """Middle of each word's bracket where both of its ends are simulated."""
        known = {}
        for other in {trial for trial, _ in self.comparator.decisions}:
            low, high = self.bracket(other)
            if math.isfinite(low) and math.isfinite(high):
                known[other] = (low + high) / 2
        return known

    def predict(self, word):
        """Expected threshold of a word and the width of that expectation.

        The centre lies on the line through the nearest words whose thresholds are
        bracketed, and the width grows with the distance in words to them. Hints
        (thresholds of the same words from another run, such as the comparator alone
        for the converter) give the shape of the curve where they are nearer: the
        hinted line is moved by the mean difference at the words bracketed here.
        """
        known = self.known()
        if not known and not self.hints:
            return 0.0, UNTRIMMED_WIDTH
        guesses = []
        if known:
            centre, distance = line(known, word, SLOPE_GUESS)
            guesses.append((centre, PREDICTION_WIDTH * max(distance, 1)))
        if self.hints:
            centre, distance = line(self.hints, word, SLOPE_GUESS)
            shared = [other for other in known if other in self.hints]
            if shared:
                shift = float(np.mean([known[other] - self.hints[other] for other in shared]))
                width = PREDICTION_WIDTH * max(distance, 1)
            else:
                shift, width = 0.0, HINT_WIDTH + PREDICTION_WIDTH * distance
            guesses.append((centre + shift, width))
        return min(guesses, key=lambda guess: guess[1])

    @staticmethod
    def split(inside, low, high, centre, width):
        """The draw that halves the expected mass of the threshold's position.

        The expectation is a normal curve of the given width about the centre, with a
        share spread ten times wider, so a wrong line costs a few decisions at most.
        """
        def mass(value):
            if math.isinf(value):
                return 0.0 if value < 0 else 1.0
            if math.isinf(width):
                return 0.5
            share = 0.0
            for weight, scale in ((1 - WIDE_SHARE, width), (WIDE_SHARE, 10 * width)):
                share += weight * 0.5 * (1 + math.erf((value - centre) / (scale * math.sqrt(2))))
            return share
        total = mass(high) - mass(low)
        if not math.isfinite(width) or total <= 1e-12:
            return inside[(len(inside) - 1) // 2]
        below = [(mass(draw) - mass(low)) / total for draw in inside]
        return min(zip(below, inside), key=lambda pair: (abs(pair[0] - 0.5), pair[1]))[1]

    def __call__(self, word):
        draws = self.generator.normal(0.0, self.sigma, self.count)
        low, high = self.bracket(word)
        inside = sorted(draw for draw in draws if low < draw < high)
        if inside:
            centre, width = self.predict(word)
        while inside:
            chosen = self.split(inside, low, high, centre, width)
            self.comparator.decide([(word, chosen)])
            low, high = self.bracket(word)
            inside = [draw for draw in inside if low < draw < high]
        return [trim.UPPER_HALF if draw >= high else trim.UPPER_HALF - 1 for draw in draws]


@dataclass
class TrimOutcome:
    word: int
    balance: float
    reads: int
    untrimmed: float
    residual: float
    noise_sigma: float
    decisions: int
    rounds: int
    ngspice_runs: int
    thresholds: dict
    noise_figures: dict
    quiet: "TrimOutcome | None" = None


# Reads graded at a quarter of the estimate as well: a comparator quieter than the
# estimate reads all high or all low on both neighbours of the threshold
QUIET_SHARE = 0.25


def residual_at(comparator, word):
    """Threshold of the searched word, its residual offset."""
    # A word whose reads all agree is bracketed on one side only. The other side
    # lies within a few steps, and the whole span is the fallback.
    low, high = comparator.bracket(word, -math.inf, math.inf)
    if math.isinf(low) or math.isinf(high):
        near = [max(low, high - RESIDUAL_SPAN), min(high, low + RESIDUAL_SPAN)]
        try:
            return comparator.thresholds({word: near}, RESOLUTION, LEVELS)[word]
        except SimulationError:
            low, high = max(low, -SPAN), min(high, SPAN)
            return comparator.thresholds({word: [low, high]}, RESOLUTION, LEVELS)[word]
    return comparator.thresholds({word: [low, high]}, RESOLUTION, LEVELS)[word]


def trim_comparator(header, netlist, folder, seed, vdd, vcm, name="comparator_trim", quiet=False):
    """Untrimmed threshold, noise estimate, the tester's search and the residual offset.

    With quiet set, the search runs a second time with reads graded at a quarter of
    the noise estimate, and its outcome is kept in the result's quiet field.
    """
    comparator = Comparator(header, netlist, folder, vdd, vcm, name=name)
    quiet_outcome = None
    try:
        # The noise comes from the nominal comparator at the corner, because a sample's
        # mismatch can leave one side of the pair nearly off at the integration bias
        # (input-referred densities a thousand times the nominal ones were seen)
        sigma = comparator.noise_sigma(0.0)

        # Untrimmed threshold within 4 sigma of the largest allowed spread, else
        # within the whole span, keeping the decisions already simulated. Taken
        # first, it also guides the search's decisions: taken after the search with
        # an expectation from the words bracketed there, it took 124 decisions in
        # place of 113 over four samples at tt, with the same words and residuals.
        try:
            untrimmed = comparator.thresholds({0: [-UNTRIMMED_SPAN, UNTRIMMED_SPAN]},
                                              UNTRIMMED_RESOLUTION, LEVELS)[0]
        except SimulationError as error:
            if "outside" not in str(error):
                raise
            untrimmed = comparator.thresholds({0: [-SPAN, SPAN]}, UNTRIMMED_RESOLUTION, LEVELS)[0]

        generator = np.random.default_rng(seed)
        result = trim.search(NoisyReader(comparator, sigma, generator))
        residual = residual_at(comparator, result.word)

        # The quiet search shares the decisions simulated so far, and draws its
        # noise from a generator of its own
        if quiet:
            quiet_generator = np.random.default_rng([seed, 1])
            quiet_result = trim.search(NoisyReader(comparator, QUIET_SHARE * sigma, quiet_generator))
            quiet_outcome = TrimOutcome(
                quiet_result.word, quiet_result.balance, quiet_result.reads, untrimmed,
                residual_at(comparator, quiet_result.word), QUIET_SHARE * sigma, 0, 0, 0, {}, {})
    finally:
        comparator.close()
    thresholds = NoisyReader(comparator, sigma, None).known()
    return TrimOutcome(result.word, result.balance, result.reads, untrimmed, residual, sigma,
                       len(comparator.decisions), comparator.rounds, Comparator.starts, thresholds,
                       dict(comparator.noise_figures), quiet_outcome)


def environment_trim(quiet=False):
    """The trim word at the corner and sample that signoff sets in the environment."""
    return trim_comparator(
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
        int(os.environ["SIGNOFF_SEED"]), float(os.environ["SIGNOFF_VDD"]),
        float(os.environ["SIGNOFF_VCM"]), quiet=quiet)


def main():
    outcome = environment_trim(quiet=True)
    quiet = outcome.quiet
    print(f"trim_word = {outcome.word}")
    print(f"trim_balance = {outcome.balance:.4f}")
    print(f"trim_reads = {outcome.reads}")
    print(f"vos_trimmed_estimate_abs_mv = {abs(outcome.residual) * 1e3:.4f}")
    print(f"trim_word_quiet = {quiet.word}")
    print(f"trim_balance_quiet = {quiet.balance:.4f}")
    print(f"vos_trimmed_quiet_abs_mv = {abs(quiet.residual) * 1e3:.4f}")
    print(f"vos_trimmed_abs_mv = {max(abs(outcome.residual), abs(quiet.residual)) * 1e3:.4f}")
    print(f"vos_untrimmed_mv = {outcome.untrimmed * 1e3:.4f}")
    print(f"noise_sigma_mv = {outcome.noise_sigma * 1e3:.4f}")
    print(f"noise_sigma_quiet_mv = {quiet.noise_sigma * 1e3:.4f}")
    print(f"decisions = {outcome.decisions}")
    print(f"rounds = {outcome.rounds}")
    print(f"ngspice_runs = {outcome.ngspice_runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, OSError) as error:
        sys.exit(f"comparator_trim: {error}")
    except KeyError as error:
        from sar10.waveform import unset_variable
        unset_variable("comparator_trim", error)
