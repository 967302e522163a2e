"""The mixer with the LO running, in place in the chain: conversion gain, LO at OUT and DC at the IF."""

import math

import numpy as np

from hoop import MeasurementError, spectrum, wrdata
from hoop.modelbench import spice

IF_FREQUENCY = 50e6
WINDOW = 1 / IF_FREQUENCY
PERIOD_TOLERANCE = 1e-6


def _check_periods(window, frequencies):
    for frequency in frequencies:
        periods = window * frequency
        if frequency <= 0 or abs(periods - round(periods)) > PERIOD_TOLERANCE * periods:
            raise MeasurementError(f"window {window:g} s holds {periods:.9g} periods of {frequency:g} Hz")


def dc_level(time, values, window, frequencies):
    """Mean over the last window, which must hold whole periods of each of the tones' frequencies."""
    _check_periods(window, frequencies)
    _, samples = spectrum.resample(time, values, window, max(frequencies))
    return float(np.mean(samples))


def fit(time, values, window, frequencies):
    """Mean, drift and tone amplitudes over the last window, fitted together by least squares.

    The IF carries the LO and its second harmonic at tens of mV beside a tone of about 10 mV,
    and a straight line alone, as in the conversion-gain bench, would take some of the LO into
    the tone. Every frequency must fit the window in whole periods.
    """
    _check_periods(window, frequencies)
    grid, samples = spectrum.resample(time, values, window, max(frequencies))
    ramp = (grid - grid[0]) / window - 0.5
    columns = [np.ones_like(grid), ramp]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    amplitudes = {frequency: math.hypot(*coefficients[2 + 2 * index:4 + 2 * index])
                  for index, frequency in enumerate(frequencies)}
    return float(coefficients[0]), float(coefficients[1]), amplitudes


def readings(time, out, ifp, ifn, flo, f_if=IF_FREQUENCY, window=WINDOW):
    """Conversion gain from OUT to IFP-IFN (dB), LO peak at OUT (V) and DC of IFP-IFN (V)."""
    f_rf = flo + f_if
    tones = (f_if, flo, 2 * flo, f_rf)
    _, _, at_out = fit(time, out, window, tones)
    level, _, at_if = fit(time, np.asarray(ifp, dtype=float) - np.asarray(ifn, dtype=float), window, tones)
    if at_out[f_rf] == 0:
        raise MeasurementError(f"no RF tone at OUT at {f_rf:g} Hz")
    if at_if[f_if] == 0:
        raise MeasurementError(f"no IF tone at {f_if:g} Hz")
    return {
        "conversion_gain_db": 20 * math.log10(at_if[f_if] / at_out[f_rf]),
        "leakage_v": at_out[flo],
        "if_dc_v": level,
    }


def measure(corner):
    if not corner.flo:
        raise MeasurementError("LO frequency not given (SIGNOFF_FLO)")
    data, _ = spice.simulate(corner, "running", "running.sp", params={"flo": corner.flo},
                             record="running_tran.txt")
    path = corner.folder / "running_tran.txt"
    vectors = [wrdata.vector(data, name, path) for name in ("v(out)", "v(ifp)", "v(ifn)")]
    return readings(wrdata.scale(data), *vectors, corner.flo)
