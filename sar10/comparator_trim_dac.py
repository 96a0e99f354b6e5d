"""Command bench comparator_trim_dac: trim steps, trim range and kick of the nominal sar10_comp."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sar10 import trim
from sar10.waveform import read_columns
from sar10.comparator_trim import PRECISE_RELTOL, Comparator, SimulationError

# A step is the difference of two thresholds, each within half of this
RESOLUTION = 100e-6
NEAR_ZERO = (-2, -1, 0, 1, 2)
ANCHOR_SPAN = 4e-3
END_SPAN = 160e-3
STEP_LIMIT = 1.2e-3

# Expected positions that guide the decisions; a wrong one costs decisions, not
# values. The step at word 0 is 0.38 to 0.88 mV over the corners, and the range
# about 95 of those steps (make trim-scan: 92.7 to 98.6). A word whose magnitude
# is a power of two lies within 0.6 mV of the fit through the anchors at tt and
# ss_cold and within 2.3 mV at ff_hot, and a word one below such a word, or 126,
# within 0.2 mV of the line through its measured neighbours (the same scan).
STEP_GUESS = 0.6e-3
ANCHOR_WIDTH = 0.3e-3
RANGE_STEPS = 95
END_WIDTH = 8e-3
PREDICTION_WIDTH = 0.8e-3
NEIGHBOUR_WIDTH = 0.25e-3

# make trim-scan brackets each new word around the line through its neighbours
SCAN_WIDTH = 0.1e-3
WIDENINGS = 6

# Hold resistances of the two arrays in the kick run, and the window after the
# clock edge in which the kick decides a decision
HOLD_P = 100
HOLD_N = 300
KICK_WINDOW = 1.5e-9
KICK_EDGE = 60e-9


def carry_words():
    """Words on both sides of every carry of the magnitude, and the ends."""
    words = set(NEAR_ZERO)
    for bit in range(1, trim.MAGNITUDE_BITS):
        words |= {(1 << bit) - 1, 1 << bit}
    words |= {trim.WORD_HIGH - 1, trim.WORD_HIGH}
    return sorted(words | {-word for word in words})


def adjacent_pairs(words):
    return [(low, high) for low, high in zip(words, words[1:]) if high - low == 1]


def step_figures(thresholds):
    """Largest step between adjacent words and the smaller one-sided range, in volts."""
    words = sorted(thresholds)
    pairs = adjacent_pairs(words)
    if not pairs or 0 not in thresholds:
        raise SimulationError("no adjacent words or no word 0 among the thresholds")
    steps = {pair: thresholds[pair[1]] - thresholds[pair[0]] for pair in pairs}
    if min(steps.values()) <= 0:
        low, high = min(steps, key=steps.get)
        raise SimulationError(f"threshold falls from word {low} to {high}: the trim is not monotonic")
    positive = thresholds[max(words)] - thresholds[0]
    negative = thresholds[0] - thresholds[min(words)]
    return steps, max(steps.values()), min(positive, negative)


def predict(anchors, word):
    """Threshold of a word from its side's anchors at 0, +/-1 and the end.

    The load of a word adds to the node it slows, so the threshold grows less than
    linearly. Each side is fitted with thr(0) + a * m / (1 + b * m) over the magnitude m.
    """
    if word in anchors:
        return anchors[word]
    sign = 1 if word > 0 else -1
    one = (anchors[sign] - anchors[0]) * sign
    end = (anchors[sign * trim.WORD_HIGH] - anchors[0]) * sign
    magnitude = trim.WORD_HIGH
    ratio = end / (magnitude * one)
    b = (1 - ratio) / (ratio * magnitude - 1) if ratio * magnitude != 1 else 0.0
    a = one * (1 + b)
    m = abs(word)
    return anchors[0] + sign * a * m / (1 + b * m)


def kick_deck(header, netlist):
    off = " ".join(["0"] * trim.MAGNITUDE_BITS + ["0"])
    return f"""comparator_trim_dac: kick of sar10_comp onto top plates held through {HOLD_P} and {HOLD_N} ohm
.include {header}
.include {netlist}
VDD VDD 0 {{vdd}}
VCMS VCMS 0 {{vcm}}
RCM VCMS VCM 10

* top plates sampled at VCM, the switches open 20 ns before the compare
VSMP SMPS 0 PWL(0 {{vdd}} 40n {{vdd}} 41n 0)
RSMP SMPS SMP 50
XSWP VCM SMP INP 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWN VCM SMP INN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* arrays, bottom plates held at VCM through unequal drivers
XCP INP BOTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512
XCN INN BOTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512
RHP BOTP VCM {HOLD_P}
RHN BOTN VCM {HOLD_N}

VCLK CLKS 0 PWL(0 0 {KICK_EDGE:.3e} 0 {KICK_EDGE + 1e-9:.3e} {{vdd}} {KICK_EDGE + 20e-9:.3e} {{vdd}} {KICK_EDGE + 21e-9:.3e} 0)
RCLK CLKS CLK 50
XDUT INP INN CLK OUTP OUTN {off} VDD 0 sar10_comp
XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options reltol=2e-5
.save v(CLK) v(INP) v(INN)
.tran 10p {KICK_EDGE + 25e-9:.3e}
.control
run
linearize
wrdata comparator_kick.txt v(CLK) v(INP) v(INN)
.endc
.end
"""


def extreme(high, low, before):
    """The larger excursion from the level before the edge, with its sign."""
    up, down = high - before, low - before
    return up if abs(up) >= abs(down) else down


def kick_figures(time, clock, top_p, top_n, vdd):
    """Differential and common-mode kick in the window after CLK crosses mid-supply.

    The decision follows the average of the differential kick over the integration
    more than its peak, so the mean over the window is returned as well.
    """
    rising = np.nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0]
    if len(rising) != 1:
        raise SimulationError(f"the kick run has {len(rising)} clock edges, one expected")
    edge = time[rising[0]]
    before = np.searchsorted(time, KICK_EDGE)
    window = (time >= edge) & (time <= edge + KICK_WINDOW)
    if before == 0 or not window.any():
        raise SimulationError("the kick run holds no samples around the clock edge")
    difference = top_p - top_n
    common = (top_p + top_n) / 2
    return (extreme(difference[window].max(), difference[window].min(), difference[before - 1]),
            extreme(common[window].max(), common[window].min(), common[before - 1]),
            float(np.mean(difference[window]) - difference[before - 1]))


def kick(header, netlist, folder, vdd):
    path = Path(folder) / "comparator_kick.sp"
    path.write_text(kick_deck(header, netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (Path(folder) / "comparator_kick.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.IGNORECASE):
        raise SimulationError("the kick run failed, see comparator_kick.log")
    try:
        time, (clock, top_p, top_n) = read_columns(Path(folder) / "comparator_kick.txt", 3)
    except SystemExit as error:
        raise SimulationError(f"the kick waveform: {error}") from None
    if time.size < 100:
        raise SimulationError(f"the kick waveform holds {time.size} points, at least 100 needed")
    return kick_figures(time, clock, top_p, top_n, vdd)


def interpolate(known, word):
    """Threshold of a word from the nearest measured words on either side."""
    below = max((other for other in known if other < word), default=None)
    above = min((other for other in known if other > word), default=None)
    if below is None or above is None:
        raise SimulationError(f"word {word} lies outside the measured words")
    share = (word - below) / (above - below)
    return known[below] + share * (known[above] - known[below])


def power_of_two(word):
    magnitude = abs(word)
    return magnitude > 0 and magnitude & (magnitude - 1) == 0


def measure(comparator, words, known=None, resolution=RESOLUTION):
    """Thresholds of the words.

    The anchors come first (0 and +/-1, then the ends from the step at zero), then
    the words whose magnitude is a power of two from the fit through the anchors,
    then the rest from the line through their measured neighbours, each decision
    guided by that expectation. With thresholds already known (make trim-scan),
    the words are bracketed around the line through their measured neighbours.
    """
    if not known:
        found = comparator.guided_thresholds(
            {0: (0.0, ANCHOR_WIDTH), 1: (STEP_GUESS, ANCHOR_WIDTH), -1: (-STEP_GUESS, ANCHOR_WIDTH)},
            resolution, ANCHOR_SPAN)
        span = RANGE_STEPS * (found[1] - found[-1]) / 2
        found.update(comparator.guided_thresholds(
            {trim.WORD_HIGH: (found[0] + span, END_WIDTH), trim.WORD_LOW: (found[0] - span, END_WIDTH)},
            resolution, END_SPAN))
        fitted = [word for word in words if word not in found and power_of_two(word)]
        found.update(comparator.guided_thresholds(
            {word: (predict(found, word), PREDICTION_WIDTH) for word in fitted}, resolution, END_SPAN))
        rest = [word for word in words if word not in found]
        found.update(comparator.guided_thresholds(
            {word: (interpolate(found, word), NEIGHBOUR_WIDTH) for word in rest}, resolution, END_SPAN))
        return found

    anchors = dict(known)
    rest = [word for word in words if word not in anchors]
    brackets = {word: [interpolate(anchors, word) - SCAN_WIDTH, interpolate(anchors, word) + SCAN_WIDTH]
                for word in rest}
    found = dict(anchors)
    for _ in range(WIDENINGS):
        if not brackets:
            return found
        narrowed = comparator.narrow(brackets, resolution, levels=1)
        missed = {}
        for word, (low, high) in narrowed.items():
            start, stop = brackets[word]
            if low <= start and comparator.decisions.get((word, low)) != 0:
                missed[word] = [start - 4 * (stop - start), high]
            elif high >= stop and comparator.decisions.get((word, high)) != 1:
                missed[word] = [low, stop + 4 * (stop - start)]
            else:
                found[word] = (low + high) / 2
        brackets = missed
    if brackets:
        raise SimulationError(f"no threshold found near the fit for words {sorted(brackets)}")
    return found


def read_scan_table(path):
    """Threshold of every word, in volts, from a scan table of make trim-scan."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing; make trim-scan did not write it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    if lines[0].strip() != "word,threshold_mv":
        raise SimulationError(f"{path} is not a scan table (no word,threshold_mv header)")
    thresholds = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            word, value = line.strip().split(",")
            word, value = int(word), float(value)
        except ValueError:
            raise SimulationError(f"{path}:{number}: expected 'word,threshold_mv', got {line!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: threshold of word {word} is {value}")
        if thresholds and word <= max(thresholds):
            raise SimulationError(f"{path}:{number}: word {word} after word {max(thresholds)}, "
                                  "the words must strictly increase")
        thresholds[word] = value * 1e-3
    if sorted(thresholds) != list(range(trim.WORD_LOW, trim.WORD_HIGH + 1)):
        raise SimulationError(f"{path} does not hold every word, {len(thresholds)} of "
                              f"{trim.WORD_HIGH - trim.WORD_LOW + 1}")
    return thresholds


def summary(paths):
    """Largest step and smaller range of each scan table, one line a corner."""
    lines = []
    for path in paths:
        thresholds = read_scan_table(path)
        steps, step_max, range_min = step_figures(thresholds)
        largest = max(steps, key=steps.get)
        over = sum(step > STEP_LIMIT for step in steps.values())
        lines.append(f"{Path(path).stem}: largest step {step_max * 1e3:.3f} mV at "
                     f"{largest[0]:+d}|{largest[1]:+d}, smallest step {min(steps.values()) * 1e3:.3f} mV, "
                     f"range {range_min * 1e3:.2f} mV, {over} of {len(steps)} steps above "
                     f"{STEP_LIMIT * 1e3:.1f} mV")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", nargs="+", metavar="CSV",
                        help="summarise the scan tables of make trim-scan and exit")
    arguments = parser.parse_args()
    if arguments.summary:
        print("\n".join(summary(arguments.summary)))
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])

    # make trim-scan names a folder here, and then every word is measured
    scan = os.environ.get("SAR10_TRIM_SCAN")
    words = carry_words()
    comparator = Comparator(header, netlist, folder, vdd, vcm, name="comparator_trim_dac",
                            reltol=PRECISE_RELTOL)
    try:
        thresholds = measure(comparator, words)
        if scan:
            # halve the stride each pass, so every new word sits between close neighbours
            for stride in (16, 8, 4, 2, 1):
                batch = [word for word in range(trim.WORD_LOW, trim.WORD_HIGH + 1)
                         if word % stride == 0 or abs(word) == trim.WORD_HIGH]
                thresholds = measure(comparator, batch, thresholds)
        else:
            # Equal inputs, as in the trim bench
            comparator.noise_sigma(0.0)
    finally:
        comparator.close()
    steps, step_max, range_min = step_figures(thresholds)

    if scan:
        path = Path(scan) / f"{os.environ['SIGNOFF_CORNER']}.csv"
        with open(path, "w") as table:
            table.write("word,threshold_mv\n")
            for word in sorted(thresholds):
                table.write(f"{word},{thresholds[word] * 1e3:.5f}\n")
    else:
        diff, cm, mean = kick(header, netlist, folder, vdd)

    for (low, high), step in steps.items():
        print(f"step {low:+d}|{high:+d}: {step * 1e3:.4f} mV", file=sys.stderr)
    print(f"trim_step_max_mv = {step_max * 1e3:.4f}")
    print(f"trim_range_min_mv = {range_min * 1e3:.4f}")
    print(f"trim_step_zero_mv = {max(steps[(-1, 0)], steps[(0, 1)]) * 1e3:.4f}")
    print(f"vos_nominal_mv = {thresholds[0] * 1e3:.4f}")
    if not scan:
        for name, value in comparator.noise_figures.items():
            print(f"{name} = {value:.5g}")
        print(f"kick_diff_mv = {diff * 1e3:.4f}")
        print(f"kick_diff_mean_mv = {mean * 1e3:.4f}")
        print(f"kick_cm_mv = {cm * 1e3:.4f}")
    print(f"decisions = {len(comparator.decisions)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, OSError) as error:
        sys.exit(f"comparator_trim_dac: {error}")
    except KeyError as error:
        from sar10.waveform import unset_variable
        unset_variable("comparator_trim_dac", error)
