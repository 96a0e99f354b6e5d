"""Converter figures from output codes: spectrum, endpoint linearity and DNL."""
from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.4
LSB_V = FULL_SCALE_V / CODES
MID_CODE = (CODES - 1) / 2


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    snr_db: float
    thd_db: float
    enob: float
    signal_bin: int


@dataclass
class Linearity:
    inl_max_lsb: float
    inl_lsb: np.ndarray
    gain_error_pct: float
    offset_error_lsb: float
    full_scale_v: float


@dataclass
class Dnl:
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    dnl_max_lsb: float
    inl_max_lsb: float
    missing_codes: int


def _vector(values, minimum, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what}: not numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{what}: expected one value a sample")
    if array.size < minimum:
        raise ValueError(f"{what}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: holds NaN or infinity")
    return array


def _codes(values, minimum, what):
    codes = _vector(values, minimum, what)
    if np.any(codes != np.round(codes)):
        raise ValueError(f"{what}: codes must be whole numbers")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"{what}: codes outside 0 to {CODES - 1}")
    return codes.astype(int)


def _folded_bin(harmonic, signal_bin, length):
    folded = (harmonic * signal_bin) % length
    return length - folded if folded > length // 2 else folded


def spectrum(record, harmonics=5):
    """Figures of a coherently sampled sine, with a rectangular window."""
    samples = _vector(record, 16, "spectrum record")
    length = samples.size
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2

    # one-sided power: every bin but DC and Nyquist stands for two
    power[1:(length + 1) // 2] *= 2
    power[0] = 0.0
    total = power.sum()
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal_bin == 0 or signal <= 0 or signal < 0.5 * total:
        raise ValueError("spectrum record: no dominant sine")

    floor = signal * 1e-20
    rest = max(total - signal, floor)
    others = power.copy()
    others[signal_bin] = 0.0
    spur = max(others.max(), floor)

    harmonic_bins = {_folded_bin(k, signal_bin, length) for k in range(2, harmonics + 1)}
    harmonic_bins -= {0, signal_bin}
    distortion = max(sum(power[b] for b in harmonic_bins), floor)
    noise = max(rest - distortion, floor)

    sndr = 10 * np.log10(signal / rest)
    return Spectrum(
        sndr_db=sndr,
        sfdr_db=10 * np.log10(signal / spur),
        snr_db=10 * np.log10(signal / noise),
        thd_db=10 * np.log10(distortion / signal),
        enob=(sndr - 1.76) / 6.02,
        signal_bin=signal_bin,
    )


def sine_spectrum(codes):
    """Spectrum of converter codes. A clipped record is refused."""
    values = _codes(codes, 16, "sine codes")
    if np.any((values == 0) | (values == CODES - 1)):
        raise ValueError("sine codes: the record holds code 0 or 1023, so the sine clipped")
    return spectrum(values)


def endpoint_linearity(inputs_v, codes):
    """Error of DC codes from the line through the two end points."""
    volts = _vector(inputs_v, 3, "DC inputs")
    values = _codes(codes, 3, "DC codes").astype(float)
    if volts.size != values.size:
        raise ValueError("DC inputs and codes differ in length")
    order = np.argsort(volts)
    volts, values = volts[order], values[order]
    if volts[-1] - volts[0] <= 0 or values[-1] == values[0]:
        raise ValueError("DC inputs: end points do not span a range")

    slope = (values[-1] - values[0]) / (volts[-1] - volts[0])
    line = values[0] + slope * (volts - volts[0])
    inl = values - line
    offset = values[0] + slope * (0.0 - volts[0]) - MID_CODE
    return Linearity(
        inl_max_lsb=float(np.max(np.abs(inl))),
        inl_lsb=inl,
        gain_error_pct=(slope * LSB_V - 1.0) * 100.0,
        offset_error_lsb=float(offset),
        full_scale_v=CODES / slope,
    )


def histogram_dnl(codes, sine=False):
    """DNL and INL from a ramp or sine histogram. End codes are left out."""
    values = _codes(codes, 4 * CODES, "histogram codes")
    counts = np.bincount(values, minlength=CODES).astype(float)
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise ValueError("histogram codes: no hits inside the end codes")

    # transition levels from the cumulative share of hits
    cumulative = np.concatenate(([0.0], np.cumsum(counts)))[1:-1] / counts.sum()
    if sine:
        levels = -np.cos(np.pi * cumulative)
    else:
        levels = cumulative
    widths = np.diff(levels)
    dnl = widths / widths.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return Dnl(
        dnl_lsb=dnl,
        inl_lsb=inl,
        dnl_max_lsb=float(np.max(np.abs(dnl))),
        inl_max_lsb=float(np.max(np.abs(inl))),
        missing_codes=int(np.sum(inner == 0)),
    )
