from pathlib import Path

import numpy as np
import pytest

from sar10 import measure


def sine(length=1024, cycles=127, amplitude=1.0, harmonic=0.0, order=3):
    phase = 2 * np.pi * cycles * np.arange(length) / length
    return amplitude * np.sin(phase) + harmonic * np.sin(order * phase + 0.3)


def ideal_codes(volts):
    return measure.ideal_codes(volts)


# spectrum

def test_harmonic_at_minus_70_dbc_sets_sfdr():
    figures = measure.spectrum(sine(harmonic=10 ** (-70 / 20)), 127)
    assert figures.sfdr_db == pytest.approx(70.0, abs=0.01)
    assert figures.thd_db == pytest.approx(-70.0, abs=0.01)
    assert figures.signal_bin == 127


def test_half_the_harmonic_is_six_db_better():
    figures = measure.spectrum(sine(harmonic=0.5 * 10 ** (-70 / 20)), 127)
    assert figures.sfdr_db == pytest.approx(76.02, abs=0.01)


def test_ideal_ten_bit_quantizer_gives_textbook_sndr():
    volts = sine(length=4096, cycles=1021, amplitude=1.133)
    figures = measure.sine_spectrum(ideal_codes(volts), 1021, 4096)
    assert figures.sndr_db == pytest.approx(61.48, abs=0.3)
    assert figures.enob == pytest.approx(9.92, abs=0.06)


def test_clipped_sine_is_refused():
    with pytest.raises(ValueError, match="clipped"):
        measure.sine_spectrum(ideal_codes(sine(cycles=31, length=64, amplitude=1.25)), 31, 64)


@pytest.mark.parametrize("record", [[], [1.0] * 8, [0.0, float("nan")] * 16, ["x"] * 32, [0.0] * 64])
def test_missing_or_corrupted_records_fail(record):
    with pytest.raises(ValueError):
        measure.spectrum(record, 3)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        measure.sine_spectrum([1024] + [500] * 63, 31)


def test_ideal_quantizer_near_nyquist_record():
    volts = sine(length=64, cycles=31, amplitude=1.133)
    figures = measure.sine_spectrum(ideal_codes(volts), 31, 64)
    assert 58.0 < figures.sndr_db < 66.0
    assert figures.signal_bin == 31


@pytest.mark.parametrize("cycles, length", [(16, 64), (32, 64), (30, 64), (128, 1024)])
def test_cycle_count_sharing_a_factor_or_at_nyquist_fails(cycles, length):
    codes = ideal_codes(sine(length=length, cycles=cycles, amplitude=1.0))
    with pytest.raises(ValueError, match="factor|Nyquist"):
        measure.sine_spectrum(codes, cycles, length)


@pytest.mark.parametrize("offset", [0.002, 0.05, -0.05])
def test_non_coherent_record_fails(offset):
    phase = 2 * np.pi * (31 + offset) * np.arange(64) / 64
    with pytest.raises(ValueError, match="not coherent"):
        measure.sine_spectrum(ideal_codes(1.133 * np.sin(phase + 0.3)), 31, 64)


def coherent_codes(generator, cycles, length=64):
    """A sine near -0.5 dBFS through the ideal quantizer, with its own gain, offset and phase."""
    amplitude = 1.2 * 10 ** ((-0.5 + generator.uniform(-0.2, 0.2)) / 20)
    offset = generator.normal(0, 3) * measure.LSB_V
    phase = 2 * np.pi * cycles * np.arange(length) / length + generator.uniform(0, 2 * np.pi)
    return ideal_codes(offset + amplitude * np.sin(phase))


def test_coherent_quantized_records_are_never_refused():
    generator = np.random.default_rng(2024)
    counts = [cycles for cycles in range(1, 32, 2)] * 12
    for cycles in counts:
        measure.sine_spectrum(coherent_codes(generator, cycles), cycles, 64)


def test_coherent_records_that_drift_the_most_pass():
    """Records the F test alone refused, found among 100,000 a cycle count."""
    rows = np.loadtxt(Path(__file__).parent / "cases" / "coherent_quantized_records.csv",
                      delimiter=",", dtype=int, ndmin=2)
    assert len(rows) >= 40
    for cycles, *codes in rows:
        figures = measure.sine_spectrum(codes, int(cycles), 64)
        assert figures.signal_bin == cycles


@pytest.mark.parametrize("cycles", [1, 13, 21, 31])
@pytest.mark.parametrize("offset", [0.1, -0.2, 0.45])
def test_record_off_by_a_large_fraction_of_a_bin_fails(cycles, offset):
    phase = 2 * np.pi * (cycles + offset) * np.arange(64) / 64
    with pytest.raises(ValueError, match="not coherent|bin|no dominant sine"):
        measure.sine_spectrum(ideal_codes(1.133 * np.sin(phase + 0.3)), cycles, 64)


def test_coherent_record_with_noise_and_distortion_passes():
    generator = np.random.default_rng(7)
    volts = sine(length=64, cycles=31, amplitude=1.133, harmonic=0.08) + generator.normal(0, 2e-3, 64)
    figures = measure.sine_spectrum(ideal_codes(volts), 31, 64)
    assert figures.sfdr_db == pytest.approx(23.0, abs=1.5)


def test_wrong_signal_bin_fails():
    with pytest.raises(ValueError, match="bin 29"):
        measure.sine_spectrum(ideal_codes(sine(length=64, cycles=29, amplitude=1.0)), 31, 64)


def test_record_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="63 samples, 64"):
        measure.sine_spectrum(ideal_codes(sine(length=63, cycles=31, amplitude=1.0)), 31, 64)


def test_complex_record_fails():
    record = sine(length=64, cycles=31) + 0j
    with pytest.raises(ValueError, match="complex"):
        measure.spectrum(record, 31, 64)
    with pytest.raises(ValueError, match="complex"):
        measure.spectrum(list(record), 31, 64)


def test_fractional_cycle_count_fails():
    with pytest.raises(ValueError, match="whole number"):
        measure.spectrum(sine(length=64, cycles=31), 31.0, 64)


# endpoint linearity

def test_ideal_dc_points_have_half_lsb_error_at_most():
    volts = np.linspace(-1.14, 1.14, 8)
    figures = measure.endpoint_linearity(volts, ideal_codes(volts))
    assert figures.inl_max_lsb <= 0.5 + 1e-9
    assert abs(figures.gain_error_pct) < 0.1
    assert abs(figures.offset_error_lsb) < 0.6


@pytest.mark.parametrize("index, error", [(2, +3), (5, -3)])
def test_worst_point_is_found_either_way(index, error):
    volts = np.linspace(-1.14, 1.14, 8)
    codes = volts / measure.LSB_V + 511.5
    codes = np.round(codes)
    codes[index] += error
    other = 5 if index == 2 else 2
    codes[other] -= np.sign(error) * 1
    figures = measure.endpoint_linearity(volts, codes.astype(int))
    assert figures.inl_max_lsb == pytest.approx(3.0, abs=0.6)
    assert np.sign(figures.inl_lsb[index]) == np.sign(error)


def test_gain_and_offset_signs():
    volts = np.linspace(-1.0, 1.0, 8)
    codes = np.round(volts / measure.LSB_V * 1.02 + 511.5 + 10)
    figures = measure.endpoint_linearity(volts, codes.astype(int))
    assert figures.gain_error_pct == pytest.approx(2.0, abs=0.1)
    assert figures.offset_error_lsb == pytest.approx(10.0, abs=0.6)
    assert figures.full_scale_v == pytest.approx(2.4 / 1.02, rel=1e-3)


@pytest.mark.parametrize("volts, codes", [([], []), ([0.1, 0.2], [1, 2]),
                                           ([0.1, 0.2, float("nan")], [1, 2, 3]),
                                           ([0.1, 0.2, 0.3], [1, 2]), ([0.1, 0.2, 0.3], [1, 2, 1024])])
def test_missing_or_corrupted_dc_points_fail(volts, codes):
    with pytest.raises(ValueError):
        measure.endpoint_linearity(volts, codes)


@pytest.mark.parametrize("stuck", [0, 1023])
def test_dc_codes_at_the_ends_fail(stuck):
    volts = np.linspace(-1.14, 1.14, 8)
    codes = ideal_codes(volts)
    codes[0 if stuck == 0 else -1] = stuck
    with pytest.raises(ValueError, match="0 or 1023"):
        measure.endpoint_linearity(volts, codes)


def test_repeated_dc_input_fails():
    volts = np.array([-1.0, -0.5, 0.0, 0.0, 0.5, 1.0])
    with pytest.raises(ValueError, match="repeated"):
        measure.endpoint_linearity(volts, ideal_codes(volts))


def test_errors_come_back_in_the_callers_order():
    volts = np.linspace(-1.14, 1.14, 8)
    codes = ideal_codes(volts)
    codes[5] += 3
    forward = measure.endpoint_linearity(volts, codes)
    backward = measure.endpoint_linearity(volts[::-1], codes[::-1])
    shuffled = np.array([3, 0, 7, 5, 1, 6, 2, 4])
    mixed = measure.endpoint_linearity(volts[shuffled], codes[shuffled])
    assert np.argmax(forward.inl_lsb) == 5
    assert np.argmax(backward.inl_lsb) == 2
    assert np.allclose(backward.inl_lsb, forward.inl_lsb[::-1])
    assert np.allclose(mixed.inl_lsb, forward.inl_lsb[shuffled])
    assert mixed.gain_error_pct == pytest.approx(forward.gain_error_pct)


# DNL

def test_ideal_ramp_has_no_dnl():
    ramp = np.linspace(-1.2, 1.2, 1024 * 16, endpoint=False) + measure.LSB_V / 32
    figures = measure.histogram_dnl(ideal_codes(ramp))
    assert figures.dnl_max_lsb < 0.02
    assert figures.missing_codes == 0


@pytest.mark.parametrize("weights, code", [
    ([512 + 1, 256, 128, 64, 32, 16, 8, 4, 2, 1], 512),
    ([512, 256, 128, 64, 32, 16, 8, 4, 2, 1 + 0.5], 1),
])
def test_unequal_bit_weights_in_both_orders(weights, code):
    """A heavy MSB widens code 511; a heavy LSB narrows every odd code.

    The ramp overdrives both ends a little, as a histogram test does, because a
    heavy MSB moves the last transition beyond full scale.
    """
    ramp = np.linspace(-1.22, 1.22, 1024 * 32, endpoint=False) + measure.LSB_V / 64
    residue = ramp / measure.LSB_V + 512
    codes = np.zeros(ramp.size, dtype=int)
    level = np.zeros(ramp.size)
    for bit, weight in zip(range(9, -1, -1), weights):
        decision = residue >= level + weight
        level = np.where(decision, level + weight, level)
        codes |= decision.astype(int) << bit
    figures = measure.histogram_dnl(codes)
    if code == 512:
        assert figures.dnl_lsb[511 - 1] == pytest.approx(1.0, abs=0.1)
        assert figures.dnl_max_lsb == pytest.approx(1.0, abs=0.1)
    else:
        assert figures.dnl_lsb[1 - 1] == pytest.approx(-0.5, abs=0.1)
        assert figures.dnl_lsb[2 - 1] == pytest.approx(+0.5, abs=0.1)


def test_sine_histogram_of_ideal_converter():
    length = 1 << 17
    volts = sine(length=length, cycles=4093, amplitude=1.25)
    figures = measure.histogram_dnl(ideal_codes(volts), sine=True)
    assert figures.dnl_max_lsb < 0.15


def test_short_histogram_fails():
    with pytest.raises(ValueError):
        measure.histogram_dnl([512] * 100)


@pytest.mark.parametrize("low, high", [(-1.0, 1.25), (-1.25, 1.0)])
def test_histogram_that_misses_an_end_code_fails(low, high):
    ramp = np.linspace(low, high, 1024 * 16, endpoint=False)
    with pytest.raises(ValueError, match="both end codes"):
        measure.histogram_dnl(ideal_codes(ramp))
