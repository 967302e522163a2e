import numpy as np
import pytest

from hoop import MeasurementError, settle

EDGE = 10e-9


def rc_step(time, tau, final=1.0):
    return np.where(time < EDGE, 0.0, final * (1 - np.exp(-(time - EDGE) / tau)))


def ragged_time(stop, step=50e-12, seed=2):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step * 1.2)))))
    return np.append(time[time < stop], stop)


TIME = ragged_time(200e-9)


def test_window_means_of_a_ramp():
    means = settle.window_means(TIME, TIME, EDGE)
    expected = EDGE + 2e-9 * (np.arange(means.size) + 0.5)
    assert means == pytest.approx(expected, rel=1e-9)
    assert means.size == 95


def test_rc_step_settles_at_20ns():
    # window k averages (tau/w) e^(-kw/tau) (1 - e^(-w/tau)), above 2 % up to k = 9
    result = settle.settling(TIME, EDGE, {"v(bias)": rc_step(TIME, 5e-9)})
    assert result.time_ns == pytest.approx(20.0)
    assert result.node == "v(bias)"


def test_falling_step_settles_alike():
    result = settle.settling(TIME, EDGE, {"v(bias)": 1.2 - rc_step(TIME, 5e-9, final=0.6)})
    assert result.time_ns == pytest.approx(20.0)


def test_latest_node_both_orders():
    fast, slow = rc_step(TIME, 5e-9), rc_step(TIME, 10e-9)
    for waveforms in ({"v(fast)": fast, "v(slow)": slow}, {"v(slow)": slow, "v(fast)": fast}):
        result = settle.settling(TIME, EDGE, waveforms)
        assert result.node == "v(slow)"
        assert result.time_ns == pytest.approx(40.0)
        assert result.per_node_ns["v(fast)"] == pytest.approx(20.0)


def test_edge_is_respected():
    late = np.where(TIME < 30e-9, 0.0, 1 - np.exp(-(TIME - 30e-9) / 5e-9))
    result = settle.settling(TIME, 30e-9, {"v(bias)": late})
    assert result.time_ns == pytest.approx(20.0)
    result = settle.settling(TIME, EDGE, {"v(bias)": late})
    assert result.time_ns == pytest.approx(40.0)


def test_absolute_floor():
    small = 0.01 + np.where((TIME > 20e-9) & (TIME < 30e-9), 0.5e-3, 0.0)
    assert settle.settling(TIME, EDGE, {"v(x)": small}).time_ns == 0.0
    assert settle.settling(TIME, EDGE, {"v(x)": small}, floors={"v(x)": 0.1e-3}).time_ns == 20.0

    current = -100e-6 + np.where((TIME > 20e-9) & (TIME < 30e-9), -10e-6, 0.0)
    assert settle.settling(TIME, EDGE, {"i(vdd)": current}, floors={"i(vdd)": 20e-6}).time_ns == 0.0
    assert settle.settling(TIME, EDGE, {"i(vdd)": current}, default_floor=1e-6).time_ns == 20.0


def test_run_too_short():
    time = ragged_time(15e-9)
    with pytest.raises(MeasurementError, match="windows"):
        settle.settling(time, EDGE, {"v(x)": rc_step(time, 1e-9)})
    with pytest.raises(MeasurementError, match="outside the record"):
        settle.settling(TIME, 250e-9, {"v(x)": rc_step(TIME, 1e-9)})


def test_oscillation_at_the_end():
    ringing = 0.6 + 0.5 * np.exp(-(TIME - EDGE).clip(0) / 20e-9) * np.sin(2 * np.pi * 1e9 * TIME)
    steady = 0.6 + 1e-3 * np.sin(2 * np.pi * 1e9 * TIME)
    for waveforms in ({"v(d1)": ringing, "v(out)": steady}, {"v(out)": steady, "v(d1)": ringing}):
        swings = settle.peak_to_peak(TIME, EDGE, waveforms, 3)
        assert swings["v(out)"] == pytest.approx(2e-3, rel=0.02)
        assert swings["v(d1)"] < 1e-3
        assert settle.oscillating(swings) == ["v(out)"]

    swings = settle.peak_to_peak(TIME, EDGE, {"v(d1)": ringing}, 90)
    assert settle.oscillating(swings) == ["v(d1)"]
    assert settle.oscillating({"v(out)": 0.9e-3}) == []


def test_oscillation_window_count():
    with pytest.raises(MeasurementError, match="last 96 windows"):
        settle.peak_to_peak(TIME, EDGE, {"v(x)": TIME}, 96)


def test_final_means():
    finals = settle.settling(TIME, EDGE, {"v(ramp)": TIME, "v(flat)": np.full_like(TIME, 0.4)}).final
    assert finals["v(ramp)"] == pytest.approx(199e-9, rel=1e-9)
    assert finals["v(flat)"] == pytest.approx(0.4)


def test_outside_band():
    reference = {"v(a)": 1.0, "v(b)": 0.01, "i(vdd)": -10e-3}
    current_floor = {"i(vdd)": 20e-6}
    values = {"v(a)": 1.019, "v(b)": 0.0109, "i(vdd)": -10.1e-3}
    assert settle.outside_band(reference, values, floors=current_floor) == []

    # 2 % of 1 V is 20 mV, and 1 mV is the floor of a 10 mV node
    values = {"v(a)": 0.97, "v(b)": 0.0125, "i(vdd)": -10e-3}
    assert settle.outside_band(reference, values) == ["v(b)", "v(a)"]
    backwards = dict(reversed(list(reference.items())))
    assert settle.outside_band(backwards, values) == ["v(b)", "v(a)"]
    values = {"v(a)": 1.03, "v(b)": 0.0075, "i(vdd)": -10e-3}
    assert settle.outside_band(reference, values) == ["v(b)", "v(a)"]
    values = {"v(a)": 1.05, "v(b)": 0.0095, "i(vdd)": -10e-3}
    assert settle.outside_band(reference, values) == ["v(a)"]

    # 2 % of 10 mA is 0.2 mA, above the current floor
    values = {"v(a)": 1.0, "v(b)": 0.01, "i(vdd)": -10.3e-3}
    assert settle.outside_band(reference, values, floors=current_floor) == ["i(vdd)"]
    assert settle.outside_band(reference, values, floors={"i(vdd)": 0.5e-3}) == []


def test_outside_band_needs_the_same_names():
    with pytest.raises(MeasurementError, match="v\\(c\\)"):
        settle.outside_band({"v(a)": 1.0}, {"v(a)": 1.0, "v(c)": 0.5})
    with pytest.raises(MeasurementError, match="v\\(a\\)"):
        settle.outside_band({"v(a)": 1.0}, {})
