import math

import numpy as np
import pytest

from sar10 import measure, model, model_parameters


def heavier(steps, capacitor, lsb):
    """Steps with one capacitor's differential weight changed by lsb."""
    extra = lsb * measure.LSB_V / 2
    steps = {name: values.copy() for name, values in steps.items()}
    steps["up_p"][capacitor] += extra
    steps["dn_p"][capacitor] -= extra
    steps["up_n"][capacitor] -= extra
    steps["dn_n"][capacitor] += extra
    return steps


def test_ideal_model_gives_ideal_quantizer_and_sndr():
    converter = model.Converter.ideal()
    # a third of an LSB off the transitions, where the ideal quantizer and the
    # comparator's strict decision would differ
    inputs = (np.arange(-508, 508, 0.5) + 1 / 3) * measure.LSB_V
    assert np.array_equal(converter.convert(inputs), measure.ideal_codes(inputs))

    _, figures = converter.sine(None)
    amplitude_lsb = model.SINE_AMPLITUDE_V / measure.LSB_V
    ideal = 10 * math.log10((amplitude_lsb ** 2 / 2) / (1 / 12))
    assert figures.sndr_db == pytest.approx(ideal, abs=0.15)


def test_ideal_model_has_no_dnl():
    dnl = model.dnl_from_transitions(model.Converter.ideal(gain=0.98).transitions())
    assert np.max(np.abs(dnl)) < 1e-9


def test_one_mid_bit_quarter_lsb_heavy_costs_about_1p8_db_within_the_noise_budget():
    # the budget's other noise: 0.81 mV in all less 0.677 mV of quantization
    other = math.sqrt(0.81 ** 2 - 0.677 ** 2) * 1e-3
    _, reference = model.Converter.ideal(noise_v=other).sine(np.random.default_rng(3))
    _, heavy = model.Converter(**heavier(model.ideal_steps(), 4, 0.25), noise_v=other).sine(
        np.random.default_rng(3))
    assert reference.sndr_db - heavy.sndr_db == pytest.approx(1.8, abs=0.3)


def test_weight_error_adds_its_own_size_rms_to_the_transitions():
    converter = model.Converter(**heavier(model.ideal_steps(), 5, 0.25))
    levels = converter.transitions() / measure.LSB_V
    codes = np.arange(1, measure.CODES)
    deviation = levels - np.polyval(np.polyfit(codes, levels, 1), codes)
    assert deviation.std() == pytest.approx(0.25, rel=0.1)


def test_parasitic_of_two_percent_shrinks_the_coded_range_and_clips_full_scale():
    converter = model.Converter.ideal(gain=1 / 1.02)
    levels = converter.transitions()
    full_scale = (levels[-1] - levels[0]) * measure.CODES / (measure.CODES - 2)
    assert full_scale == pytest.approx(2.4 / 1.02, rel=1e-6)

    codes = converter.convert([-1.2, -1.18, 1.18, 1.2])
    assert list(codes) == [0, 0, 1023, 1023]
    with pytest.raises(ValueError, match="clipped"):
        converter.sine(None, amplitude_v=1.2)
    converter.sine(None, amplitude_v=1.133)


@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_weights_in_both_orders(sign):
    # C6 heavy: its own code widths grow and those of C7 and C8 shrink; light, the reverse
    dnl = model.dnl_from_transitions(model.Converter(**heavier(model.ideal_steps(), 6, 0.4 * sign)).transitions())[0]
    assert np.max(np.abs(dnl)) == pytest.approx(0.4, abs=0.01)
    wide = int(np.sum(dnl > 0.3))
    narrow = int(np.sum(dnl < -0.3))
    assert (wide, narrow) == ((8, 6) if sign > 0 else (6, 8))


def test_offset_moves_every_transition():
    shifted = model.Converter.ideal(offset_v=1e-3).transitions()
    assert np.allclose(shifted - model.Converter.ideal().transitions(), 1e-3)


def test_noise_needs_a_generator_and_is_repeatable_with_a_seed():
    converter = model.Converter.ideal(noise_v=0.3e-3, ktc_v=0.05e-3)
    with pytest.raises(model.ModelError, match="generator"):
        converter.convert([0.1])
    inputs = np.linspace(-1, 1, 500)
    first = converter.convert(inputs, np.random.default_rng(5))
    second = converter.convert(inputs, np.random.default_rng(5))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, converter.convert(inputs, np.random.default_rng(6)))


@pytest.mark.parametrize("change, message", [
    ({"up_p": np.zeros(8)}, "9 expected"),
    ({"dn_n": [np.nan] * 9}, "not finite"),
    ({"up_n": "garbled"}, "not numbers"),
    ({"noise_v": -1e-3}, "non-negative"),
    ({"offset_v": "x"}, "not a number"),
    ({"ktc_v": float("nan")}, "non-negative"),
])
def test_missing_or_garbled_parameters_raise(change, message):
    parameters = dict(model.ideal_steps(), **change)
    with pytest.raises(model.ModelError, match=message):
        model.Converter(**parameters)


def test_steps_the_wrong_way_raise():
    steps = model.ideal_steps()
    steps["up_p"], steps["dn_p"] = steps["dn_p"], steps["up_p"]
    with pytest.raises(model.ModelError, match="wrong way"):
        model.Converter(**steps)


def test_merged_switching_energy_of_ideal_arrays():
    # 170.17 C Vref^2 on average over the codes for ten bits, C the unit
    unit = 1e-15
    converter = model.Converter.ideal(top_capacitance_f=model.UNITS * unit)
    energy = converter.switching_energy(np.arange(measure.CODES)) / (unit * model.VREFP_V ** 2)
    assert energy.mean() == pytest.approx(170.17, abs=0.01)
    assert energy.min() > 0
    with pytest.raises(model.ModelError, match="outside"):
        converter.switching_energy([1024])
    with pytest.raises(model.ModelError, match="capacitance"):
        model.Converter.ideal().switching_energy([3])


def test_ktc_of_two_five_picofarad_plates():
    assert model.ktc_sigma(5e-12, 27) == pytest.approx(40.7e-6, rel=0.01)
    with pytest.raises(model.ModelError):
        model.ktc_sigma(0.0, 27)


def test_closed_form_yield_and_monte_carlo_agree():
    assert model.distinct_width_sigmas(0.01)[0] == pytest.approx(0.01 * math.sqrt(0.5))
    assert model.distinct_width_sigmas(0.01)[8] == pytest.approx(0.01 * math.sqrt(511 / 2))
    sigma = model.sigma_for_yield(0.7)
    assert model.closed_form_yield(sigma) == pytest.approx(0.7, abs=1e-6)
    simulated = model.monte_carlo_yield(sigma, 3000, np.random.default_rng(11))
    assert simulated == pytest.approx(0.7, abs=0.03)
    assert model.closed_form_yield(2 * sigma) < 0.3


def test_random_arrays_carry_the_unit_sigma():
    rise, fall = model.random_arrays(0.02, 4000, np.random.default_rng(2))
    msb = rise[:, 8] / measure.LSB_V
    # C8 against the rest of each side: 256 units of 0.02 each, two sides averaged
    assert msb.mean() == pytest.approx(256, abs=0.05)
    assert msb.std() == pytest.approx(0.02 * math.sqrt(256 * 256 / 512 / 2), rel=0.1)
    assert np.array_equal(fall, -rise)


def test_steps_from_a_known_run():
    windows, _ = model_parameters.schedule()
    found = {}
    levels = {"p": 0.6, "n": 0.6}
    true = model.ideal_steps(0.98)
    for name, _, _, moves in windows:
        for side in ("p", "n"):
            if name.endswith("release"):
                levels[side] = 0.6
            for pin, bit in moves:
                levels[side] += true[f"{pin}_{side}"][bit]
            found[f"{side}_{name}"] = levels[side]
    found["p_injected"] = 0.6 + 20e-15 / 5.1e-12
    found["n_injected"] = 0.6 + 20e-15 / 5.3e-12
    steps = model_parameters.steps_from_measures(found)
    for name in ("up_p", "dn_p", "up_n", "dn_n"):
        assert np.allclose(getattr(steps, name), true[name], atol=1e-12)
    assert steps.top_capacitance_p == pytest.approx(5.1e-12)
    assert steps.top_capacitance_n == pytest.approx(5.3e-12)

    del found["n_first_3"]
    with pytest.raises(model_parameters.ParameterError, match="n_first_3"):
        model_parameters.steps_from_measures(found)


def test_steps_log_reader_takes_numbers_and_skips_text():
    found = model_parameters.read_measures("p_base              =  6.000000e-01\n"
                                           "Note: no compatibility mode = garbled\n"
                                           "n_first_8 = 3.0e-1 at= 1e-9\n")
    assert found == {"p_base": 0.6, "n_first_8": 0.3}
