"""Spectrum of the held top-plate samples written by benches/switch_sfdr.sp."""
import os
import sys
from pathlib import Path

import numpy as np

from sar10.measure import spectrum

SAMPLES = 64
PERIOD_S = 2e-6
FIRST_READ_S = 3e-6  # 1 us into the second hold; the first is skipped


def held_samples(path):
    table = np.loadtxt(path, ndmin=2)
    times, values = table[:, 0], table[:, 1]
    record = []
    for index in range(SAMPLES):
        wanted = FIRST_READ_S + index * PERIOD_S
        row = np.argmin(np.abs(times - wanted))
        if abs(times[row] - wanted) > 1e-9:
            raise ValueError(f"no point at {wanted:.3e} s in {path}")
        record.append(values[row])
    return np.array(record)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "switch_sfdr.dat"
    result = spectrum(held_samples(path))
    if result.signal_bin != 31:
        raise ValueError(f"signal in bin {result.signal_bin}, expected 31")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"thd_db = {result.thd_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"switch_sfdr: {error}", file=sys.stderr)
        sys.exit(1)
