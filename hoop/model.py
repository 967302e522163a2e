"""The HOOP model: block figures at one corner combined into the chain's."""

import math

import numpy as np

from hoop import MeasurementError

SOURCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0

# Less gain change than this over a sweep is no curvature but the numerical floor.
CURVATURE_FLOOR = 1e-6


def db(ratio):
    if ratio <= 0:
        raise MeasurementError(f"ratio {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


def ratio(gain_db):
    return 10 ** (gain_db / 20)


def chain_gain_db(*block_gains_db):
    """Conversion gain as the product of the block gains."""
    if not block_gains_db:
        raise MeasurementError("no block gain given")
    return sum(block_gains_db)


def sweep_intercept(amplitudes, outputs):
    """Small-signal gain and input intercept (peak volts) of one block from a single-tone sweep.

    The fundamental of a memoryless odd polynomial is b1 A + b3 A^3 + b5 A^5, so the gain
    out/in is b1 + b3 A^2 + b5 A^4. For the two-tone intercept, where third-order products
    reach the fundamentals, A^2 = b1 / |b3|.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if amplitudes.shape != outputs.shape or amplitudes.size < 3:
        raise MeasurementError(f"a sweep needs three or more amplitudes with outputs, got {amplitudes.size}")
    if np.any(amplitudes <= 0) or np.any(outputs <= 0):
        raise MeasurementError("sweep amplitudes and outputs must be positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("sweep amplitudes must rise")
    gains = outputs / amplitudes
    terms = 3 if amplitudes.size > 3 else 2
    basis = np.column_stack([amplitudes ** (2 * power) for power in range(terms)])
    if amplitudes.size == 3:
        basis = np.column_stack([basis, amplitudes ** 4])
    coefficients, *_ = np.linalg.lstsq(basis, gains, rcond=None)
    b1, b3 = coefficients[0], coefficients[1]
    if b1 <= 0 or abs(b3) * amplitudes[-1] ** 2 < CURVATURE_FLOOR * b1:
        raise MeasurementError(
            f"sweep fit has b1 = {b1:.4g} and b3 = {b3:.4g}, no curvature to give an intercept")
    return b1, math.sqrt(b1 / abs(b3))


def clip_amplitude(switch_current, transconductance):
    """Input peak at which the mixer's RF current equals the switch current, and the switches clip."""
    if switch_current <= 0 or transconductance <= 0:
        raise MeasurementError(
            f"switch current {switch_current:g} A and transconductance {transconductance:g} S must be positive")
    return switch_current / transconductance


def cascade_intercept(blocks):
    """Input intercept of blocks in chain order, each (voltage gain, input intercept in peak volts).

    The intercepts add as 1/V^2, each referred to the chain's input through the gain ahead of it.
    """
    if not blocks:
        raise MeasurementError("no block given")
    ahead = 1.0
    total = 0.0
    for gain, intercept in blocks:
        if gain <= 0 or intercept <= 0:
            raise MeasurementError(f"block with gain {gain:g} and intercept {intercept:g} V")
        total += (ahead / intercept) ** 2
        ahead *= gain
    return 1 / math.sqrt(total)


def power_dbm(amplitude, ohms=SOURCE_OHMS):
    """Power of a sine of peak amplitude into ohms, in dBm, as the two-tone transient refers its pin."""
    if amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude:g} V has no power")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def friis_nf_db(stages):
    """Noise figure of a cascade of (noise figure dB, available power gain dB) stages."""
    if not stages:
        raise MeasurementError("no stage given")
    factor = 0.0
    gain = 1.0
    for number, (nf_db, gain_db) in enumerate(stages):
        stage = 10 ** (nf_db / 10)
        if stage < 1:
            raise MeasurementError(f"stage {number + 1} has a noise figure of {nf_db:g} dB, below 0 dB")
        factor += stage if number == 0 else (stage - 1) / gain
        gain *= 10 ** (gain_db / 10)
    return 10 * math.log10(factor)


def self_mixing_offset(leakage, conversion_gain_db):
    """DC at the output from LO leakage (peak volts at the mixer's RF port) mixed with the LO.

    The leakage is a tone at the LO frequency, so the mixer moves it to DC with its conversion
    gain. Its phase against the LO is not known, so the magnitude is the bound.
    """
    if leakage < 0:
        raise MeasurementError(f"leakage {leakage:g} V is negative")
    return leakage * ratio(conversion_gain_db)


def supply_coupling_db(paths):
    """VDD to output gain as the sum of the path phasors, each a complex gain."""
    if not paths:
        raise MeasurementError("no supply path given")
    total = sum(complex(path) for path in paths)
    return db(abs(total))
