import math

import numpy as np
import pytest

from hoop import MeasurementError, spectrum

F_LO = 4.0e9
F_IF = 50e6
F_RF = F_LO + F_IF
WINDOW = 20e-9


def ragged_time(stop, step, seed=1):
    """Non-uniform time steps between half and one and a half of step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def test_single_tone_amplitude():
    time = ragged_time(60e-9, 2e-12)
    wave = 0.3 + 0.02 * np.sin(2 * np.pi * F_RF * time + 0.4)
    assert spectrum.tone_amplitude(time, wave, F_RF, WINDOW) == pytest.approx(0.02, rel=2e-3)


def test_amplitude_is_taken_at_the_end():
    time = ragged_time(60e-9, 20e-12)
    envelope = np.where(time < 35e-9, 0.5, 1.0)
    wave = envelope * np.cos(2 * np.pi * F_IF * time)
    assert spectrum.tone_amplitude(time, wave, F_IF, WINDOW) == pytest.approx(1.0, rel=1e-3)


def test_amplitude_from_a_start():
    time = ragged_time(60e-9, 20e-12)
    envelope = np.where(time < 35e-9, 0.5, 1.0)
    wave = envelope * np.cos(2 * np.pi * F_IF * time)
    assert spectrum.tone_amplitude(time, wave, F_IF, WINDOW, start=10e-9) == pytest.approx(
        0.5, rel=1e-3)
    with pytest.raises(MeasurementError, match="does not hold"):
        spectrum.tone_amplitude(time, wave, F_IF, WINDOW, start=45e-9)


def test_conversion_gain_two_tones():
    time = ragged_time(60e-9, 2e-12)
    rf = 0.01 * np.cos(2 * np.pi * F_RF * time)
    lo_leak = 0.05 * np.cos(2 * np.pi * F_LO * time)
    baseband = 0.2 * np.sin(2 * np.pi * F_IF * time + 1.0)
    bbp = 0.6 + baseband / 2 + lo_leak
    bbn = 0.6 - baseband / 2 + lo_leak
    gain = spectrum.conversion_gain_db(time, rf, bbp, bbn, F_RF, F_IF, WINDOW)
    assert gain == pytest.approx(20 * math.log10(0.2 / 0.01), abs=0.05)

    # a half-amplitude baseband tone reads 6 dB lower
    half = spectrum.conversion_gain_db(time, rf, 0.6 + baseband / 4, 0.6 - baseband / 4,
                                       F_RF, F_IF, WINDOW)
    assert gain - half == pytest.approx(6.02, abs=0.05)


def test_baseband_tone_beside_a_decaying_offset():
    # A 4 mV differential offset that dies away with 25 ns, as LO self-mixing leaves it behind
    # the bbamp's AC coupling, leaks 0.6 dB into a plain one-period bin and none into the fit.
    time = ragged_time(40e-9, 5e-12)
    rf = 0.002 * np.cos(2 * np.pi * F_RF * time)
    offset = 4e-3 * np.exp(-time / 25e-9)
    baseband = 0.012 * np.sin(2 * np.pi * F_IF * time + 0.7)
    gain = spectrum.conversion_gain_db(time, rf, 0.8 + (baseband + offset) / 2,
                                       0.8 - (baseband + offset) / 2, F_RF, F_IF, WINDOW)
    assert gain == pytest.approx(20 * math.log10(0.012 / 0.002), abs=0.05)
    plain = spectrum.tone_amplitude(time, baseband + offset, F_IF, WINDOW)
    assert abs(20 * math.log10(plain / 0.012)) > 0.1

    fitted = spectrum.drifting_tone_amplitude(time, baseband + offset, F_IF, WINDOW)
    assert fitted == pytest.approx(0.012, rel=5e-3)
    assert spectrum.drifting_tone_amplitude(time, 2 * baseband + offset, F_IF, WINDOW) == \
        pytest.approx(0.024, rel=5e-3)


# bbamp coupling corner of 8 MHz
DECAY = 1 / (2 * np.pi * 8e6)

DRIFTS = {
    "decay": lambda time: 4e-3 * np.exp(-time / DECAY),
    "line": lambda time: -3e-3 * time / 40e-9,
}


@pytest.mark.parametrize("drift", DRIFTS)
@pytest.mark.parametrize("other, wanted, beside", [
    (250e6, 0.013, 0.082),
    (300e6, 0.013, 0.082),
    (250e6, 0.082, 0.013),
    (300e6, 0.082, 0.013),
])
def test_tone_beside_another_tone_and_a_drift(drift, other, wanted, beside):
    time = ragged_time(40e-9, 5e-12)
    wave = (5e-3 + DRIFTS[drift](time) + wanted * np.sin(2 * np.pi * F_IF * time + 0.7)
            + beside * np.cos(2 * np.pi * other * time + 1.9))
    fitted = spectrum.drifting_tone_amplitude(time, wave, F_IF, WINDOW, highest=other)
    assert 20 * math.log10(fitted / wanted) == pytest.approx(0, abs=0.05)


def test_conversion_gain_beside_a_strong_product():
    # With the line fitted beside the IF tone alone, this record read the gain 6 dB low.
    time = ragged_time(40e-9, 2e-12)
    rf = 0.002 * np.cos(2 * np.pi * F_RF * time)
    baseband = (0.013 * np.sin(2 * np.pi * F_IF * time + 0.4)
                + 0.082 * np.cos(2 * np.pi * 300e6 * time + 4.0)
                + 8e-3 * np.sin(2 * np.pi * F_LO * time + 1.2)
                + 4e-3 * np.exp(-time / DECAY))
    gain = spectrum.conversion_gain_db(time, rf, 0.95 + baseband / 2, 0.95 - baseband / 2,
                                       F_RF, F_IF, WINDOW)
    assert gain == pytest.approx(20 * math.log10(0.013 / 0.002), abs=0.05)


def test_lo_feedthrough_leaves_the_slope():
    # The extracted core leaves about 8 mV of LO at the baseband. Through the slope of a line
    # fitted beside the IF tone alone, it moved this record's reading by 0.04 dB.
    time = ragged_time(40e-9, 2e-12)
    baseband = (0.013 * np.sin(2 * np.pi * F_IF * time + 2.0)
                + 8e-3 * np.sin(2 * np.pi * F_LO * time + 0.3)
                - 2e-3 * time / WINDOW)
    fitted = spectrum.drifting_tone_amplitude(time, baseband, F_IF, WINDOW, highest=F_RF)
    assert fitted == pytest.approx(0.013, rel=1e-3)


def test_window_must_hold_whole_periods():
    time = ragged_time(60e-9, 10e-12)
    wave = np.sin(2 * np.pi * F_IF * time)
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.tone_amplitude(time, wave, F_IF, 15e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.tone_amplitude(time, wave, 4.07e9, WINDOW)
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.tone_amplitude(time, wave, F_IF, WINDOW * (1 + 1e-5))
    assert spectrum.tone_amplitude(time, wave, F_IF, WINDOW * (1 + 1e-8)) == pytest.approx(1, rel=1e-3)


def test_record_shorter_than_window():
    time = ragged_time(15e-9, 10e-12)
    with pytest.raises(MeasurementError, match="shorter"):
        spectrum.tone_amplitude(time, np.sin(2 * np.pi * F_IF * time), F_IF, WINDOW)


def test_too_few_points_per_period():
    time = ragged_time(30e-9, 10e-12)
    with pytest.raises(MeasurementError, match="points per period"):
        spectrum.tone_amplitude(time, np.sin(2 * np.pi * F_IF * time), F_IF, WINDOW,
                                points_per_period=4)


def test_missing_tone_raises():
    time = ragged_time(30e-9, 2e-12)
    rf = np.zeros_like(time)
    bb = np.sin(2 * np.pi * F_IF * time)
    with pytest.raises(MeasurementError, match="no RF tone"):
        spectrum.conversion_gain_db(time, rf, bb, -bb, F_RF, F_IF, WINDOW)
    flat = np.full_like(time, 0.95)
    with pytest.raises(MeasurementError, match="no baseband tone"):
        spectrum.conversion_gain_db(time, 0.01 * np.cos(2 * np.pi * F_RF * time), flat, flat,
                                    F_RF, F_IF, WINDOW)


def test_drifting_tone_needs_a_whole_window():
    time = ragged_time(30e-9, 10e-12)
    wave = np.sin(2 * np.pi * F_IF * time)
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.drifting_tone_amplitude(time, wave, F_IF, 15e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        spectrum.drifting_tone_amplitude(time, wave, F_IF, 40e-9)
