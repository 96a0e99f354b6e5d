"""Converter figures from output codes: spectrum, endpoint linearity and DNL."""
import math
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


# Coherence test: a record is refused when the best-fitting frequency sits off its
# cycle count by more than COHERENCE_BINS and fits significantly better there
# (F ratio of the two residuals above COHERENCE_F, about five sigma). The test
# scales with the record's own noise, so a noisy but coherent record passes.
#
# Quantization error is not random noise. In 64-sample records at 31 cycles
# through an ideal 10-bit quantizer, about one in 10,000 drifts by 2e-4 to 3e-4
# bins with F above 25 (200,000 records with random offset, gain and phase). A
# record of codes is therefore refused only beyond the largest drift that an error
# of half an LSB in every sample can cause, 7e-4 to 9e-4 bins there.
COHERENCE_BINS = 2e-4
COHERENCE_F = 25.0


def _vector(values, minimum, what):
    if np.iscomplexobj(values) or any(isinstance(value, complex) for value in np.ravel(values)):
        raise ValueError(f"{what}: complex values")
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


def _fitted_cycles(samples, cycles, harmonics, quantum=0.0):
    """Fit of the record near `cycles`: best cycle count, F ratio of the residuals
    at `cycles` and there, whether it lies at the edge of the span searched, and
    the largest drift that an error of half a `quantum` in every sample can cause.

    The fit carries the harmonics too, because a distorted record fitted with its
    fundamental alone pulls the frequency off by more than the test allows.

    The search stays within a quarter of 1 / harmonics bins of the cycle count.
    Farther out, two of the fitted columns can fold onto each other or onto the
    signal (the fifth harmonic of 12.8 cycles in 64 samples sits at Nyquist), and
    the fit there can match the record as well as the coherent one does. A search
    over half a bin ended on such trials for nearly every coherent record at 1, 13
    and 21 cycles in 64. A record off by more than the span fits best at its edge.
    """
    index = np.arange(samples.size)
    orders = np.arange(1, harmonics + 1)

    def basis(trial):
        phase = np.outer(2 * np.pi * trial * index / samples.size, orders)
        columns = np.empty((samples.size, 2 * harmonics + 1))
        columns[:, 0] = 1.0
        columns[:, 1::2] = np.sin(phase)
        columns[:, 2::2] = np.cos(phase)
        return columns

    def residual(trial):
        columns = basis(trial)
        fitted = columns @ np.linalg.lstsq(columns, samples, rcond=None)[0]
        return float(np.sum((samples - fitted) ** 2))

    # golden section
    span = 0.25 / max(harmonics, 1)
    low, high = cycles - span, cycles + span
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_error, right_error = residual(left), residual(right)
    while high - low > 1e-9:
        if left_error < right_error:
            high, right, right_error = right, left, left_error
            left = high - ratio * (high - low)
            left_error = residual(left)
        else:
            low, left, left_error = left, right, right_error
            right = low + ratio * (high - low)
            right_error = residual(right)
    best = 0.5 * (low + high)
    freedom = samples.size - 2 * harmonics - 2
    fitted = max(residual(best), 1e-30)
    edge = abs(best - cycles) > span - 1e-8

    # The drift is the residual's projection on the fit's derivative by the cycle
    # count, taken orthogonal to the fitted columns. An error within half a quantum
    # in every sample moves it by at most half a quantum times the derivative's sum
    # of magnitudes over its sum of squares.
    columns = basis(cycles)
    weights = np.linalg.lstsq(columns, samples, rcond=None)[0]
    ramp = 2 * np.pi * index / samples.size
    slope = np.zeros(samples.size)
    for order in range(1, harmonics + 1):
        sine, cosine = columns[:, 2 * order - 1], columns[:, 2 * order]
        slope += order * ramp * (weights[2 * order - 1] * cosine - weights[2 * order] * sine)
    slope -= columns @ np.linalg.lstsq(columns, slope, rcond=None)[0]
    power = float(np.sum(slope ** 2))
    reach = 0.5 * quantum * float(np.sum(np.abs(slope))) / power if quantum and power > 0 else 0.0
    return best, (residual(cycles) - fitted) / (fitted / freedom), edge, reach


def spectrum(record, cycles, length=None, harmonics=5, quantum=0.0):
    """Figures of a coherently sampled sine of `cycles` periods, rectangular window.

    The record must hold `length` samples (when given), a cycle count prime to
    its length and below Nyquist, and a sine at exactly that count. A record that
    went through a quantizer of step `quantum` may drift as far as its
    quantization error can move the fit.
    """
    samples = _vector(record, 16, "spectrum record")
    size = samples.size
    if length is not None and size != length:
        raise ValueError(f"spectrum record: {size} samples, {length} asked for")
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool):
        raise ValueError(f"spectrum record: cycle count {cycles!r} is not a whole number")
    if not 0 < cycles < size / 2:
        raise ValueError(f"spectrum record: {cycles} cycles in {size} samples is not below Nyquist")
    if math.gcd(int(cycles), size) != 1:
        raise ValueError(f"spectrum record: {cycles} cycles share a factor with {size} samples, "
                         "so the record repeats codes and hides the quantization noise")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2

    # one-sided power: every bin but DC and Nyquist stands for two
    power[1:(size + 1) // 2] *= 2
    power[0] = 0.0
    total = power.sum()
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0 or signal < 0.5 * total:
        raise ValueError("spectrum record: no dominant sine")
    if signal_bin != cycles:
        raise ValueError(f"spectrum record: signal in bin {signal_bin}, {cycles} expected")
    best, ratio, edge, reach = _fitted_cycles(samples, cycles, harmonics, quantum)
    drift = abs(best - cycles)
    if edge or (drift > max(COHERENCE_BINS, reach) and ratio > COHERENCE_F):
        raise ValueError(f"spectrum record: the sine is {'at least ' if edge else ''}{drift:.2g} bins "
                         "off its cycle count, so the record is not coherent")

    floor = signal * 1e-20
    rest = max(total - signal, floor)
    others = power.copy()
    others[signal_bin] = 0.0
    spur = max(others.max(), floor)

    harmonic_bins = {_folded_bin(k, signal_bin, size) for k in range(2, harmonics + 1)}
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


def sine_spectrum(codes, cycles, length=None):
    """Spectrum of converter codes. A clipped record is refused."""
    values = _codes(codes, 16, "sine codes")
    if np.any((values == 0) | (values == CODES - 1)):
        raise ValueError("sine codes: the record holds code 0 or 1023, so the sine clipped")
    return spectrum(values, cycles, length, quantum=1.0)


def ideal_codes(volts):
    """Codes of an ideal 10-bit quantizer, offset binary, 0 at -full scale."""
    values = _vector(volts, 1, "quantizer inputs")
    return np.clip(np.floor(values / LSB_V + CODES / 2), 0, CODES - 1).astype(int)


def _dc_points(inputs_v, codes):
    volts = _vector(inputs_v, 3, "DC inputs")
    values = _codes(codes, 3, "DC codes").astype(float)
    if volts.size != values.size:
        raise ValueError("DC inputs and codes differ in length")
    if np.unique(volts).size != volts.size:
        raise ValueError("DC inputs: an input is repeated")
    return volts, values


def endpoint_linearity(inputs_v, codes):
    """Error of DC codes from the line through the two end points."""
    volts, values = _dc_points(inputs_v, codes)
    if np.any((values == 0) | (values == CODES - 1)):
        raise ValueError("DC codes: a code at 0 or 1023 may be clipped and cannot be fitted")

    # end points by input, errors in the caller's order
    low, high = int(np.argmin(volts)), int(np.argmax(volts))
    if values[high] == values[low]:
        raise ValueError("DC inputs: end points do not span a range")
    slope = (values[high] - values[low]) / (volts[high] - volts[low])
    line = values[low] + slope * (volts - volts[low])
    inl = values - line
    offset = values[low] + slope * (0.0 - volts[low]) - MID_CODE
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
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("histogram codes: the record does not reach both end codes, "
                         "so the outer transitions are unknown")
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


def fitted_quantizer(inputs_v, codes):
    """Codes of an ideal quantizer at the converter's own gain and offset.

    Gain and offset come from a median (Theil-Sen) line through the codes, taken at
    the middle of each code, so one faulty input does not move it. Returns the ideal
    codes and the line's slope (codes a volt) and intercept (code at zero input).
    """
    volts, values = _dc_points(inputs_v, codes)
    first, second = np.triu_indices(volts.size, 1)
    slope = float(np.median((values[second] - values[first]) / (volts[second] - volts[first])))
    intercept = float(np.median(values + 0.5 - slope * volts))
    if slope <= 0:
        raise ValueError("DC codes do not rise with the input")
    ideal = np.clip(np.floor(slope * volts + intercept), 0, CODES - 1).astype(int)
    return ideal, float(slope), float(intercept)
