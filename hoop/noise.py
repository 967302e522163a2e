"""Noise figure from the input-referred noise of a .noise run."""

import numpy as np

from hoop import MeasurementError
from hoop import band as bands

BOLTZMANN = 1.380649e-23

# The standard reference temperature. It stays 290 K at every corner because a
# source at the corner temperature makes a hot circuit look quieter than it is.
T0 = 290.0


def noise_factor(inoise, resistance):
    """F from the output noise referred to the source EMF (V/sqrt(Hz)) of a noiseless source R."""
    if resistance <= 0:
        raise MeasurementError(f"source resistance {resistance} ohm is not positive")
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0):
        raise MeasurementError("negative noise spectral density")
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * resistance)


def noise_figure_db(inoise, resistance):
    return 10 * np.log10(noise_factor(inoise, resistance))


def band_limits_db(freq, inoise, resistance, band=bands.UWB_BAND):
    """Worst (largest) and best noise figure in dB over band."""
    mask = bands.select(freq, band)
    nf = noise_figure_db(np.asarray(inoise)[mask], resistance)
    return float(np.max(nf)), float(np.min(nf))
