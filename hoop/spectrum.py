"""Coherent tone amplitudes and conversion gain from transient records."""

import math

import numpy as np

from hoop import MeasurementError

PERIOD_TOLERANCE = 1e-6
MIN_POINTS_PER_PERIOD = 8


def _check_whole_periods(window, frequency):
    if frequency <= 0:
        raise MeasurementError(f"tone frequency {frequency:g} Hz is not positive")
    periods = window * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasurementError(
            f"window {window:g} s holds {periods:.9g} periods of {frequency:g} Hz, "
            "not a whole number")


def resample(time, values, window, highest, points_per_period=32, start=None):
    """Uniform samples over window seconds from start (default the last window), end point excluded."""
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"{points_per_period} points per period is below {MIN_POINTS_PER_PERIOD}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if window <= 0:
        raise MeasurementError(f"window {window:g} s is not positive")
    if time.size < 2 or time[-1] - time[0] < window * (1 - 1e-9):
        span = time[-1] - time[0] if time.size else 0.0
        raise MeasurementError(f"record of {span:g} s is shorter than the {window:g} s window")
    if start is None:
        start = time[-1] - window
    slack = 2e-9 * window
    if start < time[0] - slack or start + window > time[-1] + slack:
        raise MeasurementError(
            f"record from {time[0]:g} s to {time[-1]:g} s does not hold the {window:g} s window "
            f"from {start:g} s")

    count = math.ceil(points_per_period * highest * window)
    grid = start + np.arange(count) * (window / count)
    return grid, np.interp(grid, time, values)


def tone_amplitude(time, values, frequency, window, highest=None, points_per_period=32,
                   start=None):
    """Peak amplitude of one tone; highest sets the sampling when other tones are present."""
    _check_whole_periods(window, frequency)
    top = max(frequency, highest or frequency)
    grid, samples = resample(time, values, window, top, points_per_period, start)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return 2 * abs(phasor) / samples.size


def drifting_tone_amplitude(time, values, frequency, window, highest=None, points_per_period=32):
    """Peak amplitude of one tone over the last window, fitted beside an offset and a straight line.

    The baseband carries a DC offset from LO self-mixing that decays through the bbamp's AC
    coupling for tens of ns after the LO starts, and over one IF period that decay leaks into
    the tone's bin. A line is not orthogonal to the other tones and products in the record,
    which are harmonics of the window, so the least-squares fit holds every harmonic up to half
    the grid's Nyquist frequency beside the offset and the line. The line's slope then comes
    from the harmonics above, which hold little but the line's own step at the window's edges.
    A tone above that frequency would move the slope, so highest must cover the record's tones.
    """
    _check_whole_periods(window, frequency)
    top = max(frequency, highest or frequency)
    grid, samples = resample(time, values, window, top, points_per_period)
    ramp = (grid - grid[0]) / window

    # slope from what the harmonics leave
    kept = samples.size // 4
    ramp_spectrum = np.fft.rfft(ramp)
    ramp_spectrum[:kept + 1] = 0
    ramp_above = np.fft.irfft(ramp_spectrum, samples.size)
    slope = np.dot(samples, ramp_above) / np.dot(ramp_above, ramp_above)

    # the harmonics are orthogonal on the grid, so each is its own bin
    phasor = np.sum((samples - slope * ramp) * np.exp(-2j * np.pi * frequency * grid))
    return 2 * abs(phasor) / samples.size


def conversion_gain_db(time, rf, bbp, bbn, f_rf, f_if, window):
    """20 log10 of the differential baseband tone at f_if over the RF tone at f_rf."""
    highest = max(f_rf, f_if)
    baseband = np.asarray(bbp, dtype=float) - np.asarray(bbn, dtype=float)
    a_if = drifting_tone_amplitude(time, baseband, f_if, window, highest)
    a_rf = tone_amplitude(time, rf, f_rf, window, highest)
    if a_rf == 0:
        raise MeasurementError(f"no RF tone at {f_rf:g} Hz")
    if a_if == 0:
        raise MeasurementError(f"no baseband tone at {f_if:g} Hz")
    return 20 * math.log10(a_if / a_rf)
