"""Command bench adc_sine: 64 conversions of a near-Nyquist sine, run in four parts."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sar10 import measure
from sar10.cores import side_by_side
from sar10.waveform import done_codes, read_columns, unset_variable

ROOT = Path.cwd()
DECK = ROOT / "benches" / "adc_sine.sp"
CONVERSIONS = 64
CYCLES = 31
PARTS = 4
PER_PART = CONVERSIONS // PARTS
PERIOD_S = 2e-6
FIRST_SAMPLE_S = 1.375e-6
AMPLITUDE_V = 1.133
FREQUENCY_HZ = CYCLES / CONVERSIONS / PERIOD_S
DONE_AFTER_SAMPLE_S = 1.25e-6
POWER_NAMES = ("power_vdd_uw", "power_vrefp_uw", "power_vcm_uw")


class BenchError(Exception):
    pass


def part_deck(header, netlist, part):
    """Deck of one part, whose first conversion samples where conversion PER_PART * part + 1 does."""
    text = DECK.read_text()
    phase = (360.0 * FREQUENCY_HZ * PERIOD_S * (PER_PART * part + 1)) % 360.0
    if text.count(".param phase = 0\n") != 1:
        raise BenchError(f"{DECK}: no single '.param phase = 0' line to set")
    text = text.replace(".param phase = 0\n", f".param phase = {phase:.9f}\n")
    title, body = text.split("\n", 1)

    # ngspice expands no variable inside a model card, so the logic is inlined
    logic = (ROOT / "benches" / "sar10_logic.spice").read_text()
    include = ".include $ROOT/benches/sar10_logic.spice\n"
    if body.count(include) != 1:
        raise BenchError(f"{DECK}: no single include of the logic to inline")
    body = body.replace(include, logic).replace("$ROOT", str(ROOT))
    return f"{title}, part {part + 1} of {PARTS}\n.include {header}\n.include {netlist}\n{body}"


def sampled_inputs():
    """Differential input at the sampling instant of every conversion of the record."""
    instants = FIRST_SAMPLE_S + PERIOD_S * np.arange(1, CONVERSIONS + 1)
    return AMPLITUDE_V * np.sin(2 * np.pi * FREQUENCY_HZ * instants)


def read_part(folder, log):
    text = log.read_text(errors="replace") if log.is_file() else ""
    if re.search(r"^\s*Error|cannot open|failed to load", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{log}: ngspice reported an error")
    powers = {}
    for name in POWER_NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: {name} printed {len(found)} times")
        powers[name] = float(found[0])

    path = folder / "adc_sine_codes.txt"
    time, vectors = read_columns(path, 11)
    edges, codes = done_codes(time, vectors[0], vectors[1:], source=path)
    expected = FIRST_SAMPLE_S + DONE_AFTER_SAMPLE_S + PERIOD_S * np.arange(PER_PART)
    if codes.size != PER_PART or np.max(np.abs(edges - expected)) > 20e-9:
        raise BenchError(f"{folder}: {codes.size} DONE pulses at unexpected times, "
                         f"{PER_PART} expected")
    return codes, powers


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # parts side by side, as many at a time as the cores allow
    runs = []
    width = side_by_side(PARTS)
    for first in range(0, PARTS, width):
        wave = []
        for part in range(first, min(first + width, PARTS)):
            work = folder / f"part{part + 1}"
            work.mkdir(exist_ok=True)
            (work / "adc_sine.sp").write_text(part_deck(header, netlist, part))
            log = work / "adc_sine.log"
            with open(log, "w") as output:
                wave.append((work, log, subprocess.Popen(
                    ["ngspice", "-b", "adc_sine.sp"], cwd=work, env=environment,
                    stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)))
        failed = [str(log) for work, log, process in wave if process.wait() != 0]
        if failed:
            raise BenchError(f"ngspice failed: {', '.join(failed)}")
        runs += wave

    record, powers = [], {name: [] for name in POWER_NAMES}
    for work, log, _ in runs:
        codes, part_powers = read_part(work, log)
        record.extend(codes)
        for name, value in part_powers.items():
            powers[name].append(value)
    record = np.array(record)
    np.savetxt(folder / "adc_sine_record.txt", record, fmt="%d")

    # a source that absorbs on average counts as zero
    averages = {name: float(np.mean(values)) for name, values in powers.items()}
    power = sum(max(value, 0.0) for value in averages.values())

    figures = measure.sine_spectrum(record, CYCLES, CONVERSIONS)
    inputs = sampled_inputs()
    ideal = measure.sine_spectrum(measure.ideal_codes(inputs), CYCLES, CONVERSIONS)

    # The same quantizer at the converter's own gain, fitted on the record, so that
    # the coded range's attenuation is not counted as a loss or a gain
    gain = np.linalg.lstsq(np.column_stack((inputs, np.ones(inputs.size))), record, rcond=None)[0][0]
    scaled = measure.sine_spectrum(measure.ideal_codes(inputs * gain * measure.LSB_V), CYCLES, CONVERSIONS)
    for name, value in averages.items():
        print(f"{name} = {value:.4f}")
    print(f"power_uw = {power:.4f}")
    print(f"code_min = {record.min()}")
    print(f"code_max = {record.max()}")
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"thd_db = {figures.thd_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"ideal_sndr_db = {ideal.sndr_db:.3f}")
    print(f"sndr_loss_db = {ideal.sndr_db - figures.sndr_db:.3f}")
    print(f"gain = {gain * measure.LSB_V:.5f}")
    print(f"ideal_at_gain_sndr_db = {scaled.sndr_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"adc_sine: {error}")
    except KeyError as error:
        unset_variable("adc_sine", error)
