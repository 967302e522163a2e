import numpy as np
import pytest

from hoop import MeasurementError, psr


def test_supply_gain_single_point():
    gain = psr.supply_gain_db(np.array([20e6]), np.array([0.01 + 0.01j]), np.array([-0.01j]))
    assert gain == pytest.approx(20 * np.log10(abs(0.01 + 0.02j)))


def test_supply_gain_interpolated():
    freq = np.array([10e6, 30e6])
    gain = psr.supply_gain_db(freq, np.array([0.1, 0.001]), np.array([0.0, 0.0]))
    assert gain == pytest.approx(-40.0)


def test_supply_gain_wrong_frequency():
    with pytest.raises(MeasurementError, match="expected"):
        psr.supply_gain_db(np.array([10e6]), np.array([0.1]), np.array([0.0]))
    with pytest.raises(MeasurementError, match="outside"):
        psr.supply_gain_db(np.array([25e6, 30e6]), np.array([0.1, 0.1]), np.array([0.0, 0.0]))


def test_rejection_takes_worst_state_both_orders():
    for gains in ({"lo_high": -30.0, "lo_low": -20.0}, {"lo_low": -20.0, "lo_high": -30.0}):
        rejection, worst = psr.rejection_db(15.0, gains)
        assert worst == "lo_low"
        assert rejection == pytest.approx(35.0)
    rejection, worst = psr.rejection_db(15.0, {"lo_high": -10.0, "lo_low": -20.0})
    assert (rejection, worst) == (25.0, "lo_high")


def test_rejection_without_states():
    with pytest.raises(MeasurementError):
        psr.rejection_db(15.0, {})
