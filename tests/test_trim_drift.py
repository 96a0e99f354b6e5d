import math

import pytest

from sar10.comparator_trim import SimulationError
from sar10.trim_drift import chosen_conditions, condition_header, drift_figures

HEADER = """* run at tt, 1.8 V, 27 C
.option seed=3
.temp 27
.param vdd=1.8
.param vrefp=1.2
.param vcm=0.6
"""


def test_header_gets_the_condition():
    text = condition_header(HEADER, -40, 1.8)
    assert ".temp -40\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".option seed=3" in text and ".param vcm=0.6" in text

    text = condition_header(HEADER, 27, 1.7)
    assert ".temp 27\n" in text
    assert ".param vdd=1.7\n" in text
    assert ".param vrefp=1.2" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=1.8\n", ""),
    HEADER + ".temp 85\n",
])
def test_header_without_exactly_one_setting_fails(broken):
    with pytest.raises(SimulationError):
        condition_header(broken, 85, 1.9)


def test_drift_is_taken_from_the_trimmed_residual():
    held = {"cold": -0.9e-3, "hot": 0.6e-3, "low_supply": 0.25e-3, "high_supply": 0.35e-3}
    residual, residual_where, drift, drift_where = drift_figures(0.3e-3, held)
    assert residual == pytest.approx(0.9e-3)
    assert residual_where == "cold"
    assert drift == pytest.approx(1.2e-3)
    assert drift_where == "cold"


def test_residual_and_drift_can_differ_in_where():
    held = {"cold": -0.5e-3, "hot": 0.9e-3}
    residual, residual_where, drift, drift_where = drift_figures(0.8e-3, held)
    assert (residual_where, drift_where) == ("hot", "cold")
    assert residual == pytest.approx(0.9e-3)
    assert drift == pytest.approx(1.3e-3)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_is_found_in_either_order(order):
    values = {"cold": 0.2e-3, "hot": -1.1e-3}
    held = {name: values[name] for name in order}
    residual, residual_where, drift, drift_where = drift_figures(0.0, held)
    assert residual_where == drift_where == "hot"
    assert residual == pytest.approx(1.1e-3)


@pytest.mark.parametrize("held", [{}, {"cold": math.nan}, {"cold": None}, {"cold": "0.1"}])
def test_missing_or_garbled_residuals_fail(held):
    with pytest.raises(ValueError):
        drift_figures(0.0, held)


def test_garbled_trimmed_residual_fails():
    with pytest.raises(ValueError):
        drift_figures(math.inf, {"cold": 0.1e-3})


def test_every_condition_runs_unless_some_are_named():
    assert list(chosen_conditions("")) == ["cold", "hot", "low_supply", "high_supply"]
    assert chosen_conditions("cold, hot") == {"cold": (-40.0, 1.8), "hot": (85.0, 1.8)}


@pytest.mark.parametrize("names", ["cold,warm", "cold,cold", "cold,", ","])
def test_unknown_or_repeated_condition_fails(names):
    with pytest.raises(ValueError, match="SAR10_DRIFT_CONDITIONS"):
        chosen_conditions(names)
