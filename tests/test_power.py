import numpy as np
import pytest

from hoop import MeasurementError, power

PERIOD = 1 / 4e9


def ragged_time(stop, step=5e-12, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step * 1.2)))))
    return np.append(time[time < stop], stop)


def test_sine_supply_power():
    # 10.3 periods, so a partial period would bias the result
    time = ragged_time(10.3 * PERIOD, 1e-12)
    phase = 2 * np.pi * time / PERIOD
    voltage = 1.2 + 0.1 * np.sin(phase)
    current = -(1e-3 + 0.5e-3 * np.sin(phase) + 2e-3 * np.cos(phase))
    expected = 1.2e-3 + 0.1 * 0.5e-3 / 2
    assert power.average_power(time, voltage, current, PERIOD) == pytest.approx(expected, rel=1e-4)
    assert power.average_power(time, voltage, -current, PERIOD) == pytest.approx(-expected, rel=1e-4)


def test_only_the_end_counts():
    time = ragged_time(40e-9)
    voltage = np.full_like(time, 1.2)
    current = np.where(time < 20e-9, -5e-3, -1e-3)
    assert power.average_power(time, voltage, current, PERIOD, span=20e-9) == pytest.approx(1.2e-3)
    assert power.average_power(time, voltage, current, PERIOD) == pytest.approx(3.6e-3, rel=1e-3)


def test_less_than_one_period():
    time = ragged_time(0.9 * PERIOD, 1e-12)
    with pytest.raises(MeasurementError, match="no whole period"):
        power.average_power(time, np.ones_like(time), np.ones_like(time), PERIOD)
    time = ragged_time(10 * PERIOD)
    with pytest.raises(MeasurementError, match="no whole period"):
        power.average_power(time, np.ones_like(time), np.ones_like(time), PERIOD, span=0.5 * PERIOD)
