"""Datasheet plots from a sign-off run's records: python3 doc/plots.py RUN_FOLDER LABEL.

RUN_FOLDER is build/signoff/sar10 after `make signoff`. It writes doc/sine_spectrum.png
from adc_sine at tt and doc/dc_transfer.png from adc_dc at every corner.
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sar10 import measure  # noqa: E402

DOC = Path(__file__).resolve().parent


def sine_spectrum(run, label):
    record = np.loadtxt(run / "spec" / "adc_sine" / "tt" / "adc_sine_record.txt")
    figures = measure.sine_spectrum(record.astype(int))
    codes = record - record.mean()
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-12))
    frequency = np.arange(power.size) / record.size * 500

    plt.figure(figsize=(6, 3.2), dpi=100)
    plt.stem(frequency[1:], decibels[1:], basefmt=" ", bottom=-120)
    plt.ylim(-110, 5)
    plt.xlabel("frequency (kHz)")
    plt.ylabel("dBc")
    plt.title(f"64 conversions at 500 kS/s, tt, schematic: SNDR {figures.sndr_db:.1f} dB, "
              f"SFDR {figures.sfdr_db:.1f} dB", fontsize=9)
    plt.figtext(0.01, 0.01, label, fontsize=7)
    plt.tight_layout()
    plt.savefig(DOC / "sine_spectrum.png")
    plt.close()


def dc_transfer(run, label):
    inputs = np.linspace(-1.14, 1.14, 8)
    plt.figure(figsize=(6, 3.2), dpi=100)
    for log in sorted((run / "spec" / "adc_dc").glob("*/command.log")):
        corner = log.parent.name
        codes = [int(value) for value in re.findall(r"^dc_code_\w+ = (\d+)$", log.read_text(), re.M)]
        if len(codes) != inputs.size:
            raise SystemExit(f"{log}: {len(codes)} DC codes, {inputs.size} expected")
        linearity = measure.endpoint_linearity(inputs, codes)
        plt.plot(inputs, linearity.inl_lsb, "o-", label=f"{corner}, INL {linearity.inl_max_lsb:.2f} LSB")
    plt.axhline(2, color="grey", linestyle=":")
    plt.axhline(-2, color="grey", linestyle=":")
    plt.xlabel("differential input (V)")
    plt.ylabel("error from endpoint line (LSB)")
    plt.title("Eight DC inputs through the converter, schematic", fontsize=9)
    plt.legend(fontsize=8)
    plt.figtext(0.01, 0.01, label, fontsize=7)
    plt.tight_layout()
    plt.savefig(DOC / "dc_transfer.png")
    plt.close()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1])
    sine_spectrum(folder, sys.argv[2])
    dc_transfer(folder, sys.argv[2])
