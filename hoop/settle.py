"""Start-up settling and residual oscillation after the enable edge."""

from dataclasses import dataclass

import numpy as np

from hoop import MeasurementError

WINDOW = 2e-9
TOLERANCE = 0.02
VOLTAGE_FLOOR = 1e-3
OSCILLATION_FLOOR = 1e-3
MIN_WINDOWS = 3


@dataclass
class Settling:
    time_ns: float
    node: str
    per_node_ns: dict
    final: dict


def _boundaries(time, edge, width):
    time = np.asarray(time, dtype=float)
    if not time[0] <= edge < time[-1]:
        raise MeasurementError(
            f"edge at {edge:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    count = int(np.floor((time[-1] - edge) / width * (1 + 1e-9)))
    if count < MIN_WINDOWS:
        raise MeasurementError(
            f"only {count} windows of {width * 1e9:g} ns after the edge, need {MIN_WINDOWS}")
    return edge + width * np.arange(count + 1)


def _with_points(time, values, extra):
    """Merge extra time points into the grid, interpolating the waveform there."""
    time = np.asarray(time, dtype=float)
    grid = np.union1d(time, extra)
    return grid, np.interp(grid, time, np.asarray(values, dtype=float))


def _band(target, floor, tolerance):
    return max(tolerance * abs(target), floor)


def window_means(time, values, edge, width=WINDOW):
    """Time-weighted average of values over consecutive windows from the edge on."""
    limits = _boundaries(time, edge, width)
    grid, samples = _with_points(time, values, limits)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)))
    at_limits = np.interp(limits, grid, area)
    return np.diff(at_limits) / np.diff(limits)


def settling(time, edge, waveforms, floors=None, width=WINDOW, tolerance=TOLERANCE,
             default_floor=VOLTAGE_FLOOR):
    """Latest settling time (ns after the edge) over the named waveforms.

    A waveform is settled from the end of the last window whose average lies outside
    max(tolerance * |final|, floor) of the final window average. The result also keeps
    each waveform's final window average.
    """
    if not waveforms:
        raise MeasurementError("no waveform to check for settling")
    floors = floors or {}
    per_node = {}
    finals = {}
    for name, values in waveforms.items():
        means = window_means(time, values, edge, width)
        final = means[-1]
        band = _band(final, floors.get(name, default_floor), tolerance)
        outside = np.nonzero(np.abs(means - final) > band)[0]
        per_node[name] = 0.0 if outside.size == 0 else (outside[-1] + 1) * width * 1e9
        finals[name] = float(final)

    # ties go to the first waveform given
    node = max(per_node, key=lambda name: per_node[name])
    return Settling(per_node[node], node, per_node, finals)


def outside_band(reference, values, floors=None, tolerance=TOLERANCE,
                 default_floor=VOLTAGE_FLOOR):
    """Names whose value lies outside max(tolerance * |reference|, floor) of the reference.

    The furthest, counted in bands, comes first.
    """
    unmatched = sorted(set(reference) ^ set(values))
    if unmatched:
        raise MeasurementError(f"not in both sets of values: {', '.join(unmatched)}")
    floors = floors or {}
    excess = {}
    for name, target in reference.items():
        band = _band(target, floors.get(name, default_floor), tolerance)
        if abs(values[name] - target) > band:
            excess[name] = abs(values[name] - target) / band
    return sorted(excess, key=lambda name: -excess[name])


def peak_to_peak(time, edge, waveforms, windows, width=WINDOW):
    """Raw peak-to-peak of each waveform over the last given number of windows."""
    limits = _boundaries(time, edge, width)
    if windows < 1 or windows > limits.size - 1:
        raise MeasurementError(
            f"cannot take the last {windows} windows of {limits.size - 1}")
    start, stop = limits[-1 - windows], limits[-1]
    result = {}
    for name, values in waveforms.items():
        grid, samples = _with_points(time, values, [start, stop])
        inside = samples[(grid >= start) & (grid <= stop)]
        result[name] = float(np.max(inside) - np.min(inside))
    return result


def oscillating(swings, floor=OSCILLATION_FLOOR):
    """Names whose peak-to-peak swing is above floor, largest swing first."""
    loud = [name for name, swing in swings.items() if swing > floor]
    return sorted(loud, key=lambda name: -swings[name])
