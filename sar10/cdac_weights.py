"""Systematic bit-weight errors of one array from the capacitances that benches/cdac_weights.sp writes."""
import math
import sys
from pathlib import Path

from sar10.waveform import run_folder

BITS = ["B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0"]
PORTS = BITS + ["BD"]
NAMES = PORTS + ["VSS", "TOP"]
WEIGHTS = {name: 2 ** (8 - index) for index, name in enumerate(BITS)}
CODE_SPAN = 512

# The deck prints six significant digits, so the whole top-plate capacitance
# (about 5.2 pF) less the ports carries up to a few hundredths of a fF of rounding.
ROUNDING_FF = 0.05


def read_capacitances(path):
    """Capacitances in fF from 'NAME value' lines: each port's to TOP, and TOP's whole."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing; the deck did not write it")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty; the deck wrote no capacitances")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in NAMES:
            raise ValueError(f"{path}:{number}: expected 'NAME value', got {line!r}")
        if fields[0] in values:
            raise ValueError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}:{number}: {fields[0]} = {value}, expected a positive capacitance")
        values[fields[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def weight_errors(capacitances):
    """Error of each bit in LSB: 512 C_i / (C8 + ... + C0 + CD) - 2^i.

    Normalising to the array's own total leaves out the attenuation by
    top-plate parasitics, which is a gain error.
    """
    total = sum(capacitances[port] for port in PORTS)
    return {bit: CODE_SPAN * capacitances[bit] / total - WEIGHTS[bit] for bit in BITS}


def top_parasitics(capacitances):
    """TOP's capacitance apart from the bit and BD plates, in fF: to VSS, to substrate and whole.

    The substrate part is what the source delivers beyond every port's current.
    """
    array = sum(capacitances[port] for port in PORTS)
    whole = capacitances["TOP"] - array
    substrate = whole - capacitances["VSS"]
    if substrate < -ROUNDING_FF:
        raise ValueError(
            f"TOP = {capacitances['TOP']} fF is less than its ports' sum of "
            f"{array + capacitances['VSS']:.2f} fF"
        )
    substrate = max(substrate, 0.0)
    return capacitances["VSS"], substrate, capacitances["VSS"] + substrate


def summary(errors):
    """Root-sum-square and largest magnitude of the nine errors, in LSB."""
    values = [errors[bit] for bit in BITS]
    return math.sqrt(sum(value * value for value in values)), max(abs(value) for value in values)


def main():
    capacitances = read_capacitances(run_folder() / "cdac_weights.txt")
    errors = weight_errors(capacitances)
    rss, largest = summary(errors)
    total = sum(capacitances[port] for port in PORTS)
    to_vss, to_substrate, parasitic = top_parasitics(capacitances)
    for bit in BITS:
        print(f"weight_error_{bit.lower()}_lsb = {errors[bit]:.5f}")
    print(f"weight_error_rss_lsb = {rss:.5f}")
    print(f"weight_error_max_lsb = {largest:.5f}")
    print(f"c_array_ff = {total:.2f}")
    print(f"c_unit_ff = {total / CODE_SPAN:.4f}")
    print(f"top_vss_ff = {to_vss:.2f}")
    print(f"top_substrate_ff = {to_substrate:.2f}")
    print(f"top_parasitic_ff = {parasitic:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"cdac_weights: {error}", file=sys.stderr)
        sys.exit(1)
