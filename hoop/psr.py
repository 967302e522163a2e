"""Supply rejection from the conversion gain and the supply-to-baseband gain."""

import numpy as np

from hoop import MeasurementError
from hoop import band as bands
from hoop.rf import db

PSR_FREQUENCY = 20e6


def supply_gain_db(freq, bbp, bbn, target=PSR_FREQUENCY):
    """Gain in dB from VDD (ac 1) to the differential baseband at one frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = db(np.asarray(bbp) - np.asarray(bbn))
    if freq.size == 1 and abs(freq[0] - target) > 1e-6 * target:
        raise MeasurementError(f"single point at {freq[0]:g} Hz, expected {target:g} Hz")
    return bands.at(freq, gain, target)


def rejection_db(gain_db, supply_gains_db):
    """Conversion gain minus the worst supply gain; returns (psr, worst state)."""
    if not supply_gains_db:
        raise MeasurementError("no LO state given for supply rejection")
    worst = max(supply_gains_db, key=lambda state: supply_gains_db[state])
    return gain_db - supply_gains_db[worst], worst
