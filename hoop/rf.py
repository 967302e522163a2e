"""Reflection, two-port S-parameters and stability factors from .ac node voltages."""

import numpy as np

from hoop import MeasurementError
from hoop import band as bands

STABILITY_BAND = (0.1e9, 20e9)


def db(magnitude):
    """20 log10 |x|, minus infinity for an exact zero (a perfect match)."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(magnitude))


def _divide(numerator, emf):
    emf = np.asarray(emf)
    if np.any(emf == 0):
        raise MeasurementError("source EMF is zero at some frequency")
    return np.asarray(numerator) / emf


def reflection(voltage, emf):
    """S11 of a port driven by EMF behind a real R0, from the port voltage."""
    return 2 * _divide(voltage, emf) - 1


def worst_db(freq, s, band=bands.UWB_BAND):
    """Largest |s| in dB over band."""
    mask = bands.select(freq, band)
    return float(np.max(db(np.asarray(s)[mask])))


def db_at(freq, s, target):
    return bands.at(freq, db(s), target)


def two_port(freq_1, v1_drive1, v2_drive1, emf_1, freq_2, v1_drive2, v2_drive2, emf_2):
    """S-matrix (n, 2, 2) from a run driving port 1 and a run driving port 2."""
    freq_1 = np.asarray(freq_1, dtype=float)
    freq_2 = np.asarray(freq_2, dtype=float)
    if freq_1.shape != freq_2.shape or not np.allclose(freq_1, freq_2, rtol=1e-8, atol=0):
        raise MeasurementError("the two port runs do not share one frequency grid")

    s = np.empty((freq_1.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * _divide(v1_drive1, emf_1) - 1
    s[:, 1, 0] = 2 * _divide(v2_drive1, emf_1)
    s[:, 0, 1] = 2 * _divide(v1_drive2, emf_2)
    s[:, 1, 1] = 2 * _divide(v2_drive2, emf_2) - 1
    return s


def stability(s):
    """Rollett K, |delta| and Edwards-Sinsky mu for each frequency of an (n, 2, 2) S-matrix."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    # A unilateral point has no feedback path, so K is infinite there.
    with np.errstate(divide="ignore"):
        k = np.where(
            loop > 0,
            (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop),
            np.inf)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, np.abs(delta), mu


def stability_summary(freq, s, band=STABILITY_BAND):
    """Minimum K, minimum mu and maximum |delta| over band."""
    mask = bands.select(freq, band)
    k, delta, mu = stability(np.asarray(s)[mask])
    return {"k_min": float(np.min(k)), "mu_min": float(np.min(mu)),
            "delta_max": float(np.max(delta))}
