"""Frequency band selection shared by the small-signal measurements."""

import numpy as np

from hoop import MeasurementError

UWB_BAND = (3.1e9, 4.8e9)

# Sweep end points are printed with 9 digits, so we allow that much slack at the edges.
EDGE_TOLERANCE = 1e-8


def select(freq, band):
    """Boolean mask of the points inside band; the data must cover the whole band."""
    low, high = band
    freq = np.asarray(freq, dtype=float)
    if low >= high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    if freq.size == 0:
        raise MeasurementError("no frequency points")
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"data span {freq[0]:g} to {freq[-1]:g} Hz does not cover "
            f"the band {low:g} to {high:g} Hz")
    mask = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if not mask.any():
        raise MeasurementError(f"no frequency point inside {low:g} to {high:g} Hz")
    return mask


def at(freq, values, target):
    """Linear interpolation of real values at one frequency inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    if target < freq[0] * (1 - EDGE_TOLERANCE) or target > freq[-1] * (1 + EDGE_TOLERANCE):
        raise MeasurementError(
            f"{target:g} Hz is outside the data span {freq[0]:g} to {freq[-1]:g} Hz")
    if freq.size == 1:
        return float(np.real(values[0]))
    return float(np.interp(target, freq, np.real(values)))
