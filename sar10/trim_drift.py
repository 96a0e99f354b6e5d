"""Command bench trim_drift: the word trimmed at 27 C and 1.8 V, held at the ends of temperature and supply."""
import math
import os
import re
import sys
from pathlib import Path

from sar10 import trim
from sar10.comparator_trim import RESOLUTION, SPAN, Comparator, SimulationError, trim_comparator
from sar10.waveform import unset_variable

TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# name: (temperature, supply), the other quantity at its trim value
CONDITIONS = {
    "cold": (-40.0, TRIM_VDD),
    "hot": (85.0, TRIM_VDD),
    "low_supply": (TRIM_TEMP, 1.7),
    "high_supply": (TRIM_TEMP, 1.9),
}

# make drift-record runs only the conditions that the datasheet's plot needs
CONDITIONS_VARIABLE = "SAR10_DRIFT_CONDITIONS"

# First bracket around the trimmed threshold. A word taken at one sign-off corner
# left up to 12.7 mV at another, and a threshold outside the bracket is searched
# again over the whole span.
DRIFT_SPAN = 16e-3
LEVELS = 3

# Each condition runs in a fresh ngspice process from a rewritten header. The
# word is measured once more at the trim condition that way, and the two must
# agree, or the new process drew another mismatch sample.
REPEAT_LIMIT = 4 * RESOLUTION


def condition_header(text, temp, vdd):
    """The corner header with its temperature and supply replaced, each exactly once."""
    patterns = {
        "temperature": (r"^\.temp\s+\S+\s*$", f".temp {temp:g}"),
        "supply": (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}"),
    }
    for name, (pattern, line) in patterns.items():
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"the header sets the {name} {count} times, expected once")
    return text


def chosen_conditions(names):
    """Every condition, or those of a comma-separated list of their names."""
    if not names:
        return dict(CONDITIONS)
    chosen = [name.strip() for name in names.split(",")]
    unknown = [name for name in chosen if name not in CONDITIONS]
    if unknown or len(set(chosen)) != len(chosen):
        raise ValueError(f"{CONDITIONS_VARIABLE} is {names!r}; give each of {', '.join(CONDITIONS)} "
                         f"at most once, with commas between them")
    return {name: CONDITIONS[name] for name in chosen}


def drift_figures(trimmed, held):
    """Largest |residual| and largest |change from the trimmed residual|, each with its condition."""
    if not held:
        raise ValueError("no held condition to compare")
    for name, value in [("trimmed", trimmed)] + list(held.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"residual at {name} is {value!r}, not a number")
    worst_residual = max(held, key=lambda name: abs(held[name]))
    worst_drift = max(held, key=lambda name: abs(held[name] - trimmed))
    return (abs(held[worst_residual]), worst_residual,
            abs(held[worst_drift] - trimmed), worst_drift)


def held_threshold(header, netlist, folder, word, guess, temp, vdd, vcm, name):
    """Threshold of a fixed word at one temperature and supply, in its own ngspice process."""
    path = Path(folder) / f"{name}.header.spice"
    path.write_text(condition_header(Path(header).read_text(), temp, vdd))
    comparator = Comparator(str(path), netlist, folder, vdd, vcm, name=name)
    try:
        limits = [max(guess - DRIFT_SPAN, -SPAN), min(guess + DRIFT_SPAN, SPAN)]
        low, high = comparator.narrow({word: limits}, RESOLUTION, LEVELS)[word]
        if low <= limits[0] or high >= limits[1]:
            return comparator.thresholds({word: [-SPAN, SPAN]}, RESOLUTION, LEVELS)[word]
        return (low + high) / 2
    finally:
        comparator.close()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    seed = int(os.environ["SIGNOFF_SEED"])
    conditions = chosen_conditions(os.environ.get(CONDITIONS_VARIABLE, ""))
    if (temp, vdd) != (TRIM_TEMP, TRIM_VDD):
        raise SimulationError(f"the corner is at {temp:g} C and {vdd:g} V, the trim is at "
                              f"{TRIM_TEMP:g} C and {TRIM_VDD:g} V")

    outcome = trim_comparator(header, netlist, folder, seed, vdd, vcm, name="trim_drift_search")
    repeat = held_threshold(header, netlist, folder, outcome.word, outcome.residual,
                            TRIM_TEMP, TRIM_VDD, vcm, "trim_drift_repeat")
    if abs(repeat - outcome.residual) > REPEAT_LIMIT:
        raise SimulationError(
            f"word {outcome.word} gives {outcome.residual * 1e3:+.4f} mV in the search and "
            f"{repeat * 1e3:+.4f} mV in a fresh process: the mismatch sample is not the same")
    held = {name: held_threshold(header, netlist, folder, outcome.word, outcome.residual,
                                 condition_temp, condition_vdd, vcm, f"trim_drift_{name}")
            for name, (condition_temp, condition_vdd) in conditions.items()}
    residual_max, residual_where, drift_max, drift_where = drift_figures(outcome.residual, held)

    print(f"trim_word = {outcome.word}")
    print(f"vos_untrimmed_mv = {outcome.untrimmed * 1e3:.4f}")
    print(f"vos_trimmed_mv = {outcome.residual * 1e3:.4f}")
    print(f"vos_repeat_mv = {repeat * 1e3:.4f}")
    for name, value in held.items():
        print(f"vos_{name}_mv = {value * 1e3:.4f}")
    print(f"vos_held_abs_max_mv = {residual_max * 1e3:.4f}")
    print(f"drift_abs_max_mv = {drift_max * 1e3:.4f}")
    print(f"noise_sigma_mv = {outcome.noise_sigma * 1e3:.4f}")
    print(f"largest residual at {residual_where}, largest drift at {drift_where}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, ValueError, OSError) as error:
        sys.exit(f"trim_drift: {error}")
    except KeyError as error:
        unset_variable("trim_drift", error)
