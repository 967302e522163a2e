import numpy as np
import pytest
import skrf

from hoop import MeasurementError, rf


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


def port_voltage(load, emf, r0=50.0):
    return emf * load / (load + r0)


def test_reflection_of_known_loads():
    emf = np.full(3, 2.0)
    loads = np.array([50.0, 100.0, 25.0])
    s11 = rf.reflection(port_voltage(loads, emf), emf)
    assert s11 == pytest.approx([0, 1 / 3, -1 / 3], abs=1e-12)
    assert rf.db(s11[1]) == pytest.approx(-9.5424, abs=1e-3)
    assert rf.db(s11[0]) == -np.inf


def test_worst_reflection_in_band_both_orders():
    freq = np.linspace(2.9e9, 5.0e9, 22)
    emf = np.ones_like(freq)
    good = port_voltage(np.full_like(freq, 55.0), emf)
    bad = port_voltage(np.full_like(freq, 100.0), emf)
    ramp = np.where(freq < 4e9, bad, good)
    expected = 20 * np.log10(1 / 3)

    # poor match outside the band must not count
    ramp[0] = 0.0
    assert rf.worst_db(freq, rf.reflection(ramp, emf)) == pytest.approx(expected)
    ramp = np.where(freq > 4e9, bad, good)
    ramp[-1] = 0.0
    assert rf.worst_db(freq, rf.reflection(ramp, emf)) == pytest.approx(expected)


def test_reflection_at_4ghz():
    freq = np.array([3.5e9, 4e9, 4.5e9])
    emf = np.ones(3)
    voltage = port_voltage(np.array([50.0, 100.0, 50.0]), emf)
    assert rf.db_at(freq, rf.reflection(voltage, emf), 4e9) == pytest.approx(-9.5424, abs=1e-3)


def test_band_not_covered_raises():
    freq = np.linspace(3.2e9, 5e9, 10)
    with pytest.raises(MeasurementError, match="does not cover"):
        rf.worst_db(freq, np.full(10, 0.1))
    freq = np.linspace(3e9, 4.7e9, 10)
    with pytest.raises(MeasurementError, match="does not cover"):
        rf.worst_db(freq, np.full(10, 0.1))


def test_zero_emf_raises():
    with pytest.raises(MeasurementError, match="EMF"):
        rf.reflection(np.ones(2), np.array([1.0, 0.0]))


def synthesize(s, emf_1=1.0, emf_2=1.5):
    """Port voltages of two 50 ohm driven runs of a known S-matrix."""
    v1_drive1 = emf_1 / 2 * (1 + s[:, 0, 0])
    v2_drive1 = emf_1 / 2 * s[:, 1, 0]
    v1_drive2 = emf_2 / 2 * s[:, 0, 1]
    v2_drive2 = emf_2 / 2 * (1 + s[:, 1, 1])
    return v1_drive1, v2_drive1, v1_drive2, v2_drive2


STABLE = np.array([[polar(0.72, -116), polar(0.03, 57)], [polar(2.60, 76), polar(0.73, -54)]])
UNSTABLE = np.array([[polar(0.869, -159), polar(0.031, -9)], [polar(4.25, 61), polar(0.507, -117)]])


def test_two_port_recovers_s_matrix():
    freq = np.array([1e9, 2e9])
    s = np.array([STABLE, UNSTABLE])
    v1a, v2a, v1b, v2b = synthesize(s)
    measured = rf.two_port(freq, v1a, v2a, np.full(2, 1.0), freq, v1b, v2b, np.full(2, 1.5))
    assert np.allclose(measured, s)


def test_two_port_grids_must_match():
    v = np.ones(2)
    with pytest.raises(MeasurementError, match="frequency grid"):
        rf.two_port([1e9, 2e9], v, v, v, [1e9, 3e9], v, v, v)


def test_textbook_stability():
    k, delta, mu = rf.stability(np.array([STABLE, UNSTABLE]))
    assert k == pytest.approx([1.195, 0.383], abs=2e-3)
    assert delta == pytest.approx([0.488, 0.336], abs=2e-3)
    assert mu[0] > 1 > mu[1]
    network = skrf.Network(frequency=skrf.Frequency(1, 2, 2, "ghz"), s=np.array([STABLE, UNSTABLE]))
    assert k == pytest.approx(network.stability)


def test_attenuator_stability():
    pad = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, delta, mu = rf.stability(pad)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)
    assert mu[0] == pytest.approx(4.0)


def test_unilateral_k_is_infinite():
    k, _, mu = rf.stability(np.array([[[0.5, 0], [3, 0.5]]], dtype=complex))
    assert np.isinf(k[0])
    assert mu[0] == pytest.approx(2.0)


def test_stability_minimum_both_orders():
    freq = np.array([0.1e9, 1e9, 10e9, 20e9])
    for s in ([STABLE, STABLE, STABLE, UNSTABLE], [UNSTABLE, STABLE, STABLE, STABLE]):
        summary = rf.stability_summary(freq, np.array(s))
        assert summary["k_min"] == pytest.approx(0.383, abs=2e-3)
        assert summary["mu_min"] < 1
        assert summary["delta_max"] == pytest.approx(0.488, abs=2e-3)


def test_stability_band_not_covered():
    with pytest.raises(MeasurementError, match="does not cover"):
        rf.stability_summary(np.array([0.1e9, 10e9]), np.array([STABLE, STABLE]))
