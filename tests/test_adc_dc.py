import numpy as np
import pytest

from sar10 import measure


def quantize(volts, gain, offset_v):
    return np.clip(np.floor(np.asarray(volts) * gain / measure.LSB_V + 512 - offset_v / measure.LSB_V),
                   0, 1023).astype(int)


@pytest.mark.parametrize("order", [1, -1])
def test_fitted_quantizer_names_the_faulty_input(order):
    inputs = np.linspace(-1.14, 1.14, 8)[::order]
    codes = quantize(inputs, 0.963, 0.4e-3)
    faulty = int(np.argmin(np.abs(inputs - 0.163)))
    codes[faulty] += 2
    ideal, slope, intercept = measure.fitted_quantizer(inputs, codes)
    difference = codes - ideal
    assert difference[faulty] == 2
    assert np.max(np.abs(np.delete(difference, faulty))) <= 1
    assert slope * measure.LSB_V == pytest.approx(0.963, abs=2e-3)


def test_fitted_quantizer_matches_a_linear_converter_exactly():
    inputs = np.linspace(-1.14, 1.14, 8)
    codes = quantize(inputs, 1.0, 0.0)
    ideal, slope, intercept = measure.fitted_quantizer(inputs, codes)
    assert ideal.tolist() == codes.tolist()
    assert intercept == pytest.approx(512, abs=0.3)


def test_fitted_quantizer_refuses_bad_input():
    with pytest.raises(ValueError, match="differ in length"):
        measure.fitted_quantizer([-1, 0, 1, 2], [10, 500, 900])
    with pytest.raises(ValueError, match="repeated"):
        measure.fitted_quantizer([-1, 0, 0], [10, 500, 501])
    with pytest.raises(ValueError, match="do not rise"):
        measure.fitted_quantizer([-1, 0, 1], [1000, 500, 10])
    with pytest.raises(ValueError, match="NaN"):
        measure.fitted_quantizer([-1, float("nan"), 1], [10, 500, 1000])
