import math

import numpy as np
import pytest

from hoop import MeasurementError, intercept

F_LO = 4.0e9
TONES = (F_LO + 50e6, F_LO + 70e6)
STEP = 4e-12
DRIVE = math.sqrt(2 * 50 * 1e-7)
GAIN = 10.0


def cubic_for(iip3_dbm, gain=GAIN):
    """a3 of y = gain x + a3 x^3 whose intercept at the pin is iip3_dbm."""
    amplitude_squared = 2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)
    return 4 * gain / (3 * amplitude_squared)


def two_tone(time, frequencies, amplitude=DRIVE):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time) for frequency in frequencies)


def record(a3, tones=TONES, stop=360e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    baseband = two_tone(time, [tone - F_LO for tone in tones])
    return time, two_tone(time, tones), GAIN * baseband + a3 * baseband ** 3


def filtered_record(a3, response, tones=TONES):
    """The cubic's baseband output through a filter of frequency response `response`."""
    period = 100e-9
    time = np.arange(0, period, STEP)
    baseband = two_tone(time, [tone - F_LO for tone in tones])
    spectrum = np.fft.rfft(GAIN * baseband + a3 * baseband ** 3)
    output = np.fft.irfft(spectrum * response(np.fft.rfftfreq(time.size, STEP)), time.size)

    # every product is a multiple of 10 MHz, so the period repeats exactly
    whole = np.arange(0, 4 * time.size) * STEP
    keep = whole <= 360e-9 + STEP / 2
    return whole[keep], two_tone(whole[keep], tones), np.tile(output, 4)[keep]


def chain(time, pin, output, tones=TONES, start=intercept.LATE_START):
    return intercept.intercept(time, pin, output, tones, F_LO, start)


def expected_dbm(a3, fundamental_gain, im3_gain):
    """Intercept of the cubic with each product scaled by the gain at its frequency."""
    pin = intercept.power_dbm(DRIVE)
    fundamental = fundamental_gain * GAIN * DRIVE
    product = im3_gain * 0.75 * a3 * DRIVE ** 3
    return pin + 10 * math.log10(fundamental / product)


def test_cubic_intercept():
    a3 = cubic_for(-10.0)
    result = chain(*record(a3))
    assert result.iip3_dbm == pytest.approx(
        intercept.power_dbm(math.sqrt(4 * GAIN / (3 * a3))), abs=0.1)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.1)
    assert result.pin_dbm == pytest.approx(-40.0, abs=0.01)
    assert result.gain_db == pytest.approx(20.0, abs=0.05)
    assert result.im3_dbc == pytest.approx(-60.0, abs=0.2)


def test_doubled_cubic_is_caught():
    a3 = cubic_for(-10.0)
    nominal = chain(*record(a3)).iip3_dbm
    doubled = chain(*record(2 * a3)).iip3_dbm
    assert nominal - doubled == pytest.approx(10 * math.log10(2), abs=0.05)
    assert doubled < -12.5


def test_tone_order():
    a3 = cubic_for(-12.0)
    ascending = chain(*record(a3))
    descending = chain(*record(a3, TONES[::-1]), tones=TONES[::-1])
    assert descending.iip3_dbm == pytest.approx(ascending.iip3_dbm, abs=0.01)


@pytest.mark.parametrize("response, larger, smaller", [
    (lambda f: 1 / (1 + 1j * f / 40e6), 30e6, 90e6),
    (lambda f: (1j * f / 100e6) / (1 + 1j * f / 100e6), 90e6, 30e6),
])
@pytest.mark.parametrize("tones", [TONES, TONES[::-1]])
def test_larger_product_is_taken(response, larger, smaller, tones):
    a3 = cubic_for(-10.0)
    result = chain(*filtered_record(a3, response, tones), tones=tones)
    fundamental = math.sqrt(abs(response(50e6)) * abs(response(70e6)))
    worst = expected_dbm(a3, fundamental, abs(response(larger)))
    assert result.im3_frequency == pytest.approx(larger)
    assert result.iip3_dbm == pytest.approx(worst, abs=0.1)
    assert expected_dbm(a3, fundamental, abs(response(smaller))) - worst > 2


def test_lna_products_at_rf():
    a3 = cubic_for(-9.0)
    time, pin, _ = record(a3)
    result = intercept.intercept(time, pin, GAIN * pin + a3 * pin ** 3, TONES, 0.0,
                                 intercept.LATE_START)
    assert result.im3_frequency in (F_LO + 30e6, F_LO + 90e6)
    assert result.iip3_dbm == pytest.approx(-9.0, abs=0.1)


def test_no_tone():
    time, pin, output = record(cubic_for(-10.0))
    with pytest.raises(MeasurementError, match="no tone at 4.05e"):
        chain(time, np.zeros_like(pin), output)
    with pytest.raises(MeasurementError, match="no tone at 7e"):
        chain(time, pin, output - GAIN * DRIVE * np.cos(2 * np.pi * 70e6 * time))


def test_product_above_fundamentals():
    time, pin, _ = record(0.0)
    output = two_tone(time, [50e6, 70e6], 1e-3) + two_tone(time, [30e6, 90e6], 2e-3)
    with pytest.raises(MeasurementError, match="not below the fundamentals"):
        chain(time, pin, output)


def test_short_record():
    time, pin, output = record(cubic_for(-10.0), stop=180e-9)
    with pytest.raises(MeasurementError, match="does not hold"):
        chain(time, pin, output)


def test_settled():
    intercept.check_settled(-17.3, -17.0)
    with pytest.raises(MeasurementError, match="not settled"):
        intercept.check_settled(-17.3, -16.7)
