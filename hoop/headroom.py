"""Drain-source margins over saturation, and node X's response to the supply with the LO held."""

import numpy as np

from hoop import MeasurementError
from hoop import band as bands

SUPPLY_FREQUENCY = 20e6

# running: the mixer and bbamp devices that must stay saturated with the LO at its bias
RUNNING = ("m3", "m4", "m5", "m6", "m6c", "m7", "m8", "m9", "m10")

# held: the devices that must stay saturated with the LO held in either state
HELD = ("m3", "m6", "m6c")

BUDGET = 0.05
MISMATCH_BUDGET = 0.04


def margins(data, devices, path=""):
    """{device: vds - vdsat} in volts, from the columns DEVICE_vds and DEVICE_vdss."""
    found = {}
    for device in devices:
        columns = []
        for suffix in ("vds", "vdss"):
            name = f"{device}_{suffix}"
            if name not in data:
                raise MeasurementError(f"{path}: column {name} absent")
            values = np.real(np.asarray(data[name], dtype=complex))
            if values.size != 1:
                raise MeasurementError(f"{path}: {name} holds {values.size} values, not one")
            columns.append(float(values[0]))
        vds, vdsat = columns
        if vdsat <= 0:
            raise MeasurementError(f"{path}: {device} saturation voltage {vdsat:g} V is not positive")
        found[device] = vds - vdsat
    return found


def reference(data, path=""):
    """Drop across the reference resistor RGM (V), from the column reference."""
    if "reference" not in data:
        raise MeasurementError(f"{path}: column reference absent")
    values = np.real(np.asarray(data["reference"], dtype=complex))
    if values.size != 1 or not values[0] > 0:
        raise MeasurementError(f"{path}: reference drop {values} is not one positive value")
    return float(values[0])


def smallest(found):
    """(device, margin) of the smallest margin."""
    if not found:
        raise MeasurementError("no margins to compare")
    device = min(found, key=found.get)
    return device, found[device]


def supply_response(freq, node, target=SUPPLY_FREQUENCY):
    """Magnitude of a node's .ac response to VDD (ac 1) at the supply frequency, in V/V."""
    return bands.at(freq, np.abs(np.asarray(node)), target)
