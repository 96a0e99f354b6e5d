"""Spectrum of the held top-plate samples written by benches/switch_sfdr.sp."""
import os
import sys
from pathlib import Path

import numpy as np

from sar10 import stress
from sar10.measure import spectrum
from sar10.waveform import read_columns

SAMPLES = 64
CYCLES = 31
PERIOD_S = 2e-6
FIRST_READ_S = 3e-6  # 1 us into the second hold; the first is skipped
DECK = Path("benches") / "switch_sfdr.sp"


def held_samples(path):
    times, (values,) = read_columns(path, 1)
    record = []
    for index in range(SAMPLES):
        wanted = FIRST_READ_S + index * PERIOD_S
        row = np.argmin(np.abs(times - wanted))
        if abs(times[row] - wanted) > 1e-9:
            raise ValueError(f"no point at {wanted:.3e} s in {path}")
        record.append(values[row])
    return np.array(record)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = spectrum(held_samples(folder / "switch_sfdr.dat"), CYCLES, length=SAMPLES)
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"thd_db = {result.thd_db:.2f}")
    for line in stress.report(DECK, folder / "switch_sfdr_nodes.raw"):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"switch_sfdr: {error}", file=sys.stderr)
        sys.exit(1)
