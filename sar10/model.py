"""Behavioural model of the SAR10 converter on its measured top-plate steps."""
import math
from dataclasses import dataclass

import numpy as np

from sar10 import measure

BITS = 10
CAPACITORS = BITS - 1
VREFP_V = 1.2
VCM_V = 0.6
UNITS = 512
BOLTZMANN = 1.380649e-23

# Test signal of the model's SNDR: -0.5 dBFS near Nyquist, coherent
SINE_AMPLITUDE_V = 1.133
SINE_LENGTH = 8192
SINE_CYCLES = 3967
SAMPLE_RATE = 500e3

# Ramp histogram: hits a code, and the overrange at each end in LSB
RAMP_HITS = 32
RAMP_OVERRANGE_LSB = 8


class ModelError(ValueError):
    pass


def ideal_steps(gain=1.0):
    """Top-plate steps of both arrays with binary weights, by capacitor (index 0 is C0).

    UP moves a P-side bottom plate from VCM to VREFP and the N-side one to ground,
    DN the other way round, so each step is half the reference times the
    capacitor's share of the top plate's whole capacitance.
    """
    step = (VREFP_V - VCM_V) * gain * (1 << np.arange(CAPACITORS)) / UNITS
    return {"up_p": step, "dn_p": -step, "up_n": -step, "dn_n": step.copy()}


def _steps(values, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numbers") from None
    if array.shape != (CAPACITORS,):
        raise ModelError(f"{name}: {array.size} steps, {CAPACITORS} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: a step is not finite")
    return array


def _figure(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number) or (positive and number < 0):
        raise ModelError(f"{name}: {value!r} is not {'a non-negative' if positive else 'a finite'} number")
    return number


@dataclass
class Converter:
    """Merged-capacitor successive approximation on the measured steps.

    Steps are the top-plate moves of each array (volts, index 0 is C0), which carry
    the attenuation of the top plate's parasitic and the capacitors' mismatch. The
    comparator decides 1 when the top plates differ by more than its offset plus a
    fresh noise draw, and kT/C is the differential noise of the sampled input.
    """
    up_p: np.ndarray
    dn_p: np.ndarray
    up_n: np.ndarray
    dn_n: np.ndarray
    offset_v: float = 0.0
    noise_v: float = 0.0
    ktc_v: float = 0.0
    top_capacitance_f: float = 0.0

    def __post_init__(self):
        for name in ("up_p", "dn_p", "up_n", "dn_n"):
            setattr(self, name, _steps(getattr(self, name), name))
        self.offset_v = _figure(self.offset_v, "offset")
        self.noise_v = _figure(self.noise_v, "comparator noise", positive=True)
        self.ktc_v = _figure(self.ktc_v, "kT/C noise", positive=True)
        self.top_capacitance_f = _figure(self.top_capacitance_f, "top-plate capacitance", positive=True)

        # a decision of 1 asserts DN and pulls the plates together, 0 asserts UP
        self.rise = self.up_p - self.up_n
        self.fall = self.dn_p - self.dn_n
        if np.any(self.rise <= 0) or np.any(self.fall >= 0):
            raise ModelError("a step moves the top plates the wrong way")

    @classmethod
    def ideal(cls, gain=1.0, **figures):
        return cls(**ideal_steps(gain), **figures)

    def convert(self, inputs_v, generator=None):
        """Codes of differential inputs, one conversion each."""
        residue = np.array(inputs_v, dtype=float, ndmin=1)
        if not np.all(np.isfinite(residue)):
            raise ModelError("an input is not finite")
        if (self.noise_v > 0 or self.ktc_v > 0) and generator is None:
            raise ModelError("a noisy model needs a seeded generator")
        if self.ktc_v > 0:
            residue = residue + generator.normal(0.0, self.ktc_v, residue.shape)
        codes = np.zeros(residue.shape, dtype=int)
        for position in range(BITS - 1, -1, -1):
            compared = residue - self.offset_v
            if self.noise_v > 0:
                compared = compared + generator.normal(0.0, self.noise_v, residue.shape)
            decision = compared > 0
            codes = 2 * codes + decision
            if position > 0:
                residue = residue + np.where(decision, self.fall[position - 1], self.rise[position - 1])
        return codes

    def transitions(self):
        """Input of each code transition 1 to 1023 without noise, in volts."""
        return transitions(self.rise, self.fall, self.offset_v)[0]

    def switching_energy(self, codes):
        """Energy drawn from VREFP by both arrays for each code, in joules."""
        if self.top_capacitance_f <= 0:
            raise ModelError("the switching energy needs the top plate's capacitance")
        values = np.asarray(codes, dtype=int)
        if np.any((values < 0) | (values >= measure.CODES)):
            raise ModelError("a code lies outside 0 to 1023")
        return (_side_energy(values, self.up_p, self.dn_p, self.top_capacitance_f)
                + _side_energy(values, self.up_n, self.dn_n, self.top_capacitance_f))

    def sine(self, generator, amplitude_v=SINE_AMPLITUDE_V, cycles=SINE_CYCLES, length=SINE_LENGTH,
             phase=0.3):
        """Codes and spectrum of a coherent sine record."""
        inputs = amplitude_v * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)
        codes = self.convert(inputs, generator)
        return codes, measure.sine_spectrum(codes, cycles, length)

    def ramp_histogram(self, generator, hits=RAMP_HITS):
        """DNL and INL from a slow ramp over the whole range and a little beyond."""
        span = (measure.CODES / 2 + RAMP_OVERRANGE_LSB) * measure.LSB_V
        inputs = np.linspace(-span, span, hits * (measure.CODES + 2 * RAMP_OVERRANGE_LSB))
        return measure.histogram_dnl(self.convert(inputs, generator))


def _side_energy(codes, steps_up, steps_down, top_capacitance):
    """One array's charge drawn from VREFP, times VREFP, decision by decision.

    A capacitor's share of the top plate is its step over its bottom plate's move,
    and the floating top plate moves by the sum of the steps. Every change of charge
    on a bottom plate that sits at VREFP after a move comes from VREFP. On the P
    side UP takes a plate to VREFP and on the N side DN does; the steps' signs
    tell which.
    """
    capacitance = np.abs(steps_up - steps_down) / VREFP_V * top_capacitance
    up_to_reference = steps_up > 0
    energy = np.zeros(codes.shape)
    top = np.zeros(codes.shape)
    bottom = np.zeros(codes.shape + (CAPACITORS,))
    for position in range(BITS - 1, 0, -1):
        capacitor = position - 1
        up = ((codes >> position) & 1) == 0
        reference = up == up_to_reference[capacitor]
        charge_before = capacitance * (bottom - top[..., None])
        bottom[..., capacitor] = np.where(reference, VREFP_V - VCM_V, -VCM_V)
        top = top + np.where(up, steps_up[capacitor], steps_down[capacitor])
        charge_after = capacitance * (bottom - top[..., None])
        at_reference = bottom > 0
        energy += VREFP_V * np.where(at_reference, charge_after - charge_before, 0.0).sum(axis=-1)
    return energy


def transitions(rise, fall, offset_v=0.0):
    """Code transitions of many converters at once, without noise, in volts.

    Codes c-1 and c first differ at the lowest set bit of c, so the decision there
    turns at an input equal to the offset less the steps of the bits above it.
    rise and fall hold each converter's differential steps by capacitor.
    """
    rise = np.atleast_2d(rise)
    fall = np.atleast_2d(fall)
    codes = np.arange(1, measure.CODES)
    positions = np.arange(BITS)
    bits = (codes[:, None] >> positions[None, :]) & 1
    lowest = np.array([(int(code) & -int(code)).bit_length() - 1 for code in codes])
    above = positions[None, :] > lowest[:, None]

    # steps by bit position; position 0 moves no capacitor
    zero = np.zeros((rise.shape[0], 1))
    rise_by_position = np.concatenate([zero, rise], axis=1)
    fall_by_position = np.concatenate([zero, fall], axis=1)
    moved = (bits * above) @ fall_by_position.T + ((1 - bits) * above) @ rise_by_position.T
    return offset_v - moved.T


def dnl_from_transitions(levels):
    """DNL of codes 1 to 1022 of each converter, against its own mean code width."""
    widths = np.diff(np.atleast_2d(levels), axis=1)
    return widths / widths.mean(axis=1, keepdims=True) - 1.0


def ktc_sigma(top_capacitance_f, temperature_c):
    """Differential kT/C of the two sampled top plates, in volts."""
    if not top_capacitance_f > 0:
        raise ModelError("the top plate's capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / top_capacitance_f)


def distinct_width_sigmas(unit_sigma):
    """Sigma of the nine distinct code widths in LSB, for a unit's relative sigma.

    Every code width of the merged-switching converter is C_k less the sum of the
    smaller capacitors, so there are nine distinct ones (J. A. Fredenburg and M. P.
    Flynn, "Statistical Analysis of ENOB and Yield in Binary Weighted ADCs and
    DACs with Random Element Mismatch", the section on DNL). That difference holds
    2^(k+1) - 1 units on each side, one unit is one LSB, and the two arrays'
    errors average.
    """
    counts = 2.0 ** (np.arange(CAPACITORS) + 1) - 1
    return unit_sigma * np.sqrt(counts / 2)


def closed_form_yield(unit_sigma, dnl_limit=0.5):
    """Share of dies whose every code width lies within the DNL limit.

    The nine distinct widths are taken as independent, as in the same paper's
    simple yield equation. Neighbouring widths share one unit's variance.
    """
    sigmas = distinct_width_sigmas(unit_sigma)
    return float(np.prod([math.erf(dnl_limit / (sigma * math.sqrt(2))) for sigma in sigmas]))


def random_arrays(unit_sigma, dies, generator):
    """Differential steps of dies whose units each draw their own relative error.

    Each side's steps are its capacitors over its own total (the 512 units with
    the dummy bit), and a decision moves both sides.
    """
    sizes = 1 << np.arange(CAPACITORS)
    ends = np.concatenate(([0], np.cumsum(sizes)))
    rise = np.zeros((dies, CAPACITORS))
    for _ in ("p", "n"):
        units = 1.0 + unit_sigma * generator.standard_normal((dies, UNITS))
        capacitors = np.stack([units[:, ends[k]:ends[k + 1]].sum(axis=1) for k in range(CAPACITORS)], axis=1)
        rise += (VREFP_V - VCM_V) * capacitors / units.sum(axis=1, keepdims=True)
    return rise, -rise


def monte_carlo_yield(unit_sigma, dies, generator, dnl_limit=0.5, chunk=2000):
    """Share of model dies whose every DNL lies within the limit."""
    passing = 0
    left = dies
    while left > 0:
        count = min(chunk, left)
        rise, fall = random_arrays(unit_sigma, count, generator)
        dnl = dnl_from_transitions(transitions(rise, fall))
        passing += int(np.sum(np.max(np.abs(dnl), axis=1) < dnl_limit))
        left -= count
    return passing / dies


def sigma_for_yield(target, dnl_limit=0.5):
    """Unit sigma at which the closed form gives the target yield."""
    if not 0 < target < 1:
        raise ModelError(f"yield target {target!r} must lie between 0 and 1")
    low, high = 1e-6, 1.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if closed_form_yield(middle, dnl_limit) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
