import numpy as np
import pytest

from juris.ngspice import SimulationError, values
from juris.sample import LEVELS, sampled_error_mv


def measured(tops):
    inputs = np.linspace(-0.9, 0.9, LEVELS)
    return {f"vin_{k}": inputs[k] for k in range(LEVELS)} | {f"top_{k}": tops(inputs)[k] for k in range(LEVELS)}


def test_linear_sampling_has_no_error():
    error, slope, offset = sampled_error_mv(measured(lambda x: 0.003 - 0.97 * x))
    assert error == pytest.approx(0, abs=1e-6)
    assert slope == pytest.approx(-0.97)


def test_bow_is_referred_to_the_input():
    # a 1 mV quadratic bow at the ends leaves 0.5 mV from the best line, divided by the gain of 0.5
    error = sampled_error_mv(measured(lambda x: -0.5 * x + 1e-3 * (x / 0.9) ** 2))[0]
    assert error == pytest.approx(1.0, rel=1e-6)


def test_log_values_are_read():
    log = "vin_0               =  -9.000000e-01 at=  8.59e-08\ntop_0 = 8.8e-01\n"
    assert values(log) == {"vin_0": -0.9, "top_0": 0.88}


def test_missing_level_fails():
    found = measured(lambda x: -x)
    del found["top_4"]
    with pytest.raises(SimulationError):
        sampled_error_mv(found)


def test_top_plates_that_do_not_follow_fail():
    with pytest.raises(SimulationError):
        sampled_error_mv(measured(lambda x: 0.01 * x))
