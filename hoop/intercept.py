"""Third-order intercept from a two-tone transient, referred to the RF pin."""

import math
from dataclasses import dataclass

import numpy as np

from hoop import MeasurementError, spectrum

TONE_OFFSETS = (50e6, 70e6)
WINDOW = 100e-9
LATE_START = 260e-9
EARLY_START = 210e-9
SETTLED_DB = 0.5
SOURCE_OHMS = 50.0

# A tone must stand out of its own record, so that a missing drive or a dead stage fails
# instead of reading an intercept from the numerical floor.
TONE_FLOOR = 1e-2


@dataclass
class Intercept:
    iip3_dbm: float
    pin_dbm: float
    gain_db: float
    im3_dbc: float
    im3_frequency: float


def power_dbm(amplitude, ohms=SOURCE_OHMS):
    """Power of a sine of peak amplitude into ohms, in dBm."""
    if amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude:g} V has no power")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def _tones(time, values, frequencies, highest, start, window, what):
    _, samples = spectrum.resample(time, values, window, highest, start=start)
    spread = np.sqrt(np.mean((samples - samples.mean()) ** 2))
    amplitudes = []
    for frequency in frequencies:
        amplitude = spectrum.tone_amplitude(time, values, frequency, window, highest, start=start)
        if amplitude == 0 or amplitude < TONE_FLOOR * spread:
            raise MeasurementError(
                f"no tone at {frequency:g} Hz in {what} ({amplitude:.3g} V against "
                f"{spread:.3g} V rms in the window from {start:g} s)")
        amplitudes.append(amplitude)
    return amplitudes


def intercept(time, pin, output, tones, shift, start, window=WINDOW, what="the output"):
    """Input intercept of output, referred to the tones at pin.

    The output holds the tones moved down by shift (the LO frequency after the mixer,
    zero at the LNA output). Of the two third-order products the larger is taken.
    """
    first, second = tones
    out_first, out_second = first - shift, second - shift
    products = (2 * out_first - out_second, 2 * out_second - out_first)
    if min(out_first, out_second, *products) <= 0:
        raise MeasurementError(
            f"tones at {first:g} and {second:g} Hz less {shift:g} Hz put a product at or below 0 Hz")
    highest = max(first, second, out_first, out_second, *products)

    input_amplitudes = _tones(time, pin, tones, highest, start, window, "the RF pin")
    fundamentals = _tones(time, output, (out_first, out_second), highest, start, window, what)
    im3 = [spectrum.tone_amplitude(time, output, frequency, window, highest, start=start)
           for frequency in products]
    worst = int(np.argmax(im3))

    pin_dbm = np.mean([power_dbm(amplitude) for amplitude in input_amplitudes])
    fundamental = math.sqrt(fundamentals[0] * fundamentals[1])
    if not 0 < im3[worst] < fundamental:
        raise MeasurementError(
            f"third-order product at {products[worst]:g} Hz in {what} is {im3[worst]:.3g} V, "
            f"not below the fundamentals ({fundamental:.3g} V)")

    gain_db = 20 * math.log10(fundamental / math.sqrt(input_amplitudes[0] * input_amplitudes[1]))
    im3_dbc = 20 * math.log10(im3[worst] / fundamental)
    return Intercept(pin_dbm - im3_dbc / 2, pin_dbm, gain_db, im3_dbc, products[worst])


def check_settled(late_dbm, early_dbm, tolerance=SETTLED_DB):
    """Fail where the early and the late window disagree by more than tolerance."""
    if abs(late_dbm - early_dbm) > tolerance:
        raise MeasurementError(
            f"intercept reads {late_dbm:.3f} dBm from {LATE_START * 1e9:g} ns and "
            f"{early_dbm:.3f} dBm from {EARLY_START * 1e9:g} ns, more than {tolerance:g} dB "
            "apart, so the record has not settled")
