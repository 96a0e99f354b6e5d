"""Post script of adc_sine: codes at DONE, then SNDR and SFDR of the last 64."""
import numpy as np

from sar10 import measure
from sar10.waveform import done_codes, read_columns, run_folder

CONVERSIONS = 64


def main():
    time, vectors = read_columns(run_folder() / "adc_sine_codes.txt", 11)
    done, bits = vectors[0], vectors[1:]
    _, codes = done_codes(time, done, bits)
    if codes.size < CONVERSIONS + 1:
        raise SystemExit(f"only {codes.size} conversions, {CONVERSIONS + 1} needed")
    record = codes[-CONVERSIONS:]
    figures = measure.sine_spectrum(record)

    np.savetxt(run_folder() / "adc_sine_record.txt", record, fmt="%d")
    print(f"conversions = {codes.size}")
    print(f"code_min = {record.min()}")
    print(f"code_max = {record.max()}")
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"thd_db = {figures.thd_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"signal_bin = {figures.signal_bin}")


if __name__ == "__main__":
    main()
