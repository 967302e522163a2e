"""Average supply power over whole LO periods."""

import math

import numpy as np

from hoop import MeasurementError


def average_power(time, voltage, current, period, span=None):
    """Power delivered by a supply, averaged over whole periods ending at the end of the run.

    The averaging covers as many whole periods as fit into span (the whole record if
    span is None). The ngspice branch current is negative when the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    if period <= 0:
        raise MeasurementError(f"period {period:g} s is not positive")
    record = time[-1] - time[0] if time.size > 1 else 0.0
    span = record if span is None else min(span, record)
    periods = math.floor(span / period * (1 + 1e-9))
    if periods < 1:
        raise MeasurementError(
            f"record of {record:g} s holds no whole period of {period:g} s")

    end = time[-1]
    start = end - periods * period
    grid = np.union1d(time[time >= start], [start])
    product = (np.interp(grid, time, np.asarray(voltage, dtype=float))
               * np.interp(grid, time, np.asarray(current, dtype=float)))
    energy = np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2)
    return -energy / (end - start)
