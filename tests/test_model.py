"""Known answers for the model's equations."""

import math

import numpy as np
import pytest

from hoop import MeasurementError, model


def test_gain_is_the_product_of_block_gains():
    assert model.chain_gain_db(12.0, 3.5, 2.5) == pytest.approx(18.0)
    assert model.db(model.ratio(6.0)) == pytest.approx(6.0)
    with pytest.raises(MeasurementError):
        model.chain_gain_db()


def cubic_sweep(gain, intercept, amplitudes, fifth=0.0):
    """Fundamental of y = a1 x + a3 x^3 + a5 x^5 with a two-tone intercept of intercept volts."""
    a3 = -4 / 3 * gain / intercept ** 2
    amplitudes = np.asarray(amplitudes)
    return gain * amplitudes + 0.75 * a3 * amplitudes ** 3 + 0.625 * fifth * amplitudes ** 5


@pytest.mark.parametrize("amplitudes", [(0.01, 0.03, 0.05), (0.01, 0.03, 0.05, 0.08)])
def test_sweep_intercept_of_a_cubic(amplitudes):
    gain, volts = model.sweep_intercept(amplitudes, cubic_sweep(4.0, 0.12, amplitudes))
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert volts == pytest.approx(0.12, rel=1e-6)


def test_sweep_intercept_beside_a_fifth_order_term():
    amplitudes = (0.01, 0.03, 0.05, 0.08)
    _, volts = model.sweep_intercept(amplitudes, cubic_sweep(2.0, 0.5, amplitudes, fifth=-20.0))
    assert volts == pytest.approx(0.5, rel=1e-6)


def test_sweep_intercept_takes_an_expanding_block_too():
    amplitudes = (0.01, 0.03, 0.05)
    outputs = 2 * np.asarray(amplitudes) + 0.75 * (4 / 3 * 2 / 0.3 ** 2) * np.asarray(amplitudes) ** 3
    assert model.sweep_intercept(amplitudes, outputs)[1] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("amplitudes, outputs", [
    ((0.01, 0.02), (0.04, 0.08)),
    ((0.03, 0.01, 0.05), (0.12, 0.04, 0.2)),
    ((0.01, 0.02, 0.03), (0.04, 0.08, 0.12)),
    ((0.01, -0.02, 0.03), (0.04, 0.08, 0.12)),
])
def test_sweep_intercept_refuses_a_bad_sweep(amplitudes, outputs):
    with pytest.raises(MeasurementError):
        model.sweep_intercept(amplitudes, outputs)


def test_intercepts_add_as_inverse_squares():
    # LNA 0.12 V, gain 4 into a mixer of 0.48 V: each part 1/0.0144, so 0.12 / sqrt(2)
    assert model.cascade_intercept([(4.0, 0.12), (1.5, 0.48)]) == pytest.approx(0.12 / math.sqrt(2))
    # the gain of the last block plays no part, the gain ahead of each does
    assert model.cascade_intercept([(4.0, 0.12), (9.0, 0.48)]) == pytest.approx(0.12 / math.sqrt(2))
    assert model.cascade_intercept([(2.0, 0.12), (1.5, 0.48)]) == pytest.approx(
        1 / math.sqrt(1 / 0.12 ** 2 + (2 / 0.48) ** 2))
    with pytest.raises(MeasurementError):
        model.cascade_intercept([(4.0, 0.0)])


def test_intercept_in_dbm_at_the_pin():
    # 0.2 V peak into 50 ohm is 0.4 mW
    assert model.power_dbm(0.2) == pytest.approx(10 * math.log10(0.4))


def test_clip_level_of_the_switches():
    assert model.clip_amplitude(0.9e-3, 6e-3) == pytest.approx(0.15)
    with pytest.raises(MeasurementError):
        model.clip_amplitude(-1e-3, 6e-3)


def test_friis():
    # 3 dB then 10 dB behind 10 dB of gain: 2 + 9 / 10
    assert model.friis_nf_db([(10 * math.log10(2), 10.0), (10.0, 0.0)]) == pytest.approx(10 * math.log10(2.9))
    # the order matters
    assert model.friis_nf_db([(10.0, 0.0), (10 * math.log10(2), 10.0)]) == pytest.approx(10 * math.log10(11))
    with pytest.raises(MeasurementError):
        model.friis_nf_db([(-1.0, 10.0)])


def test_self_mixing_offset():
    assert model.self_mixing_offset(2e-3, 6.0) == pytest.approx(2e-3 * 10 ** 0.3)
    with pytest.raises(MeasurementError):
        model.self_mixing_offset(-1e-3, 6.0)


def test_supply_paths_add_as_phasors():
    assert model.supply_coupling_db([0.01, 0.01]) == pytest.approx(20 * math.log10(0.02))
    assert model.supply_coupling_db([0.01, 0.01j]) == pytest.approx(20 * math.log10(0.01 * math.sqrt(2)))
    with pytest.raises(MeasurementError):
        model.supply_coupling_db([0.01, -0.01])
