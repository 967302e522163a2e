"""Front-end noise figure estimated by Friis over the LNA, the mixer with its LO held, and the bbamp."""

import math

import numpy as np

from hoop import MeasurementError, model, wrdata
from hoop.modelbench import running, spice
from hoop.noise import BOLTZMANN, T0

STATES = ("lo_high", "lo_low")
SOURCE_OHMS = 50.0

# The bbamp is driven through 500 ohm on each side, the mixer's loads, so its differential
# source is 1 kohm.
IF_SOURCE_OHMS = 1000.0

# An ideal commutator passes white noise in full, as when held, but converts each sideband
# with 2/pi. Over both sidebands the added noise referred to the input grows by pi^2/8.
DSB_FACTOR = math.pi ** 2 / 8


def _show(name, value):
    print(f"{name} = {value:.7g}")


def density(path):
    data = wrdata.read(path, require=["inoise_spectrum", "onoise_spectrum"])
    if wrdata.scale(data).size != 1:
        raise MeasurementError(f"{path}: expected one frequency point")
    inoise = float(data["inoise_spectrum"][0])
    onoise = float(data["onoise_spectrum"][0])
    if inoise <= 0 or onoise <= 0:
        raise MeasurementError(f"{path}: noise densities must be positive")
    return inoise, onoise


def source_noise(ohms):
    return 4 * BOLTZMANN * T0 * ohms


def figures(at_out, at_if, bbamp_inoise, mixer_gain_db):
    """Block figures and the Friis estimate, all double-sideband.

    at_out and at_if map each held state to (inoise, onoise) of .noise at OUT and at IFP-IFN,
    both referred to the RF source. The LNA's noise reaches the IF only through OUT, so the
    difference of the two input-referred powers is the mixer's own, with the LNA in place as
    its source. Referred to OUT through the LNA's voltage gain and set against 50 ohm, it gives
    the mixer's held-state figure in each state. The states are averaged in power, since a
    running LO spends half of its period in each, and DSB_FACTOR turns the held figure into the
    double-sideband one. Each stage is set against its own source resistance, so a Friis gain
    is a voltage gain squared times the ratio of those resistances.
    """
    if set(at_out) != set(STATES) or set(at_if) != set(STATES):
        raise MeasurementError(f"noise at OUT and at the IF is needed for {' and '.join(STATES)}")
    reference = source_noise(SOURCE_OHMS)
    lna_power = np.mean([at_out[state][0] ** 2 for state in STATES])
    lna_gain = np.mean([(at_out[state][1] / at_out[state][0]) ** 2 for state in STATES])

    held = {}
    for state in STATES:
        added = at_if[state][0] ** 2 - at_out[state][0] ** 2
        if added <= 0:
            raise MeasurementError(
                f"with {state} the noise referred from the IF is below that of OUT, so the mixer adds none")
        held[state] = 1 + added * lna_gain / reference

    lna = 1 + lna_power / reference
    mixer_held = float(np.mean(list(held.values())))
    mixer = 1 + DSB_FACTOR * (mixer_held - 1)
    bbamp = 1 + bbamp_inoise ** 2 / source_noise(IF_SOURCE_OHMS)

    # both sidebands carry signal, and the gain steps from 50 ohm at OUT to 1 kohm at the IF
    mixer_power_gain = 2 * 10 ** (mixer_gain_db / 10) * SOURCE_OHMS / IF_SOURCE_OHMS

    stages = [(10 * math.log10(lna), 10 * math.log10(lna_gain)),
              (10 * math.log10(mixer), 10 * math.log10(mixer_power_gain)),
              (10 * math.log10(bbamp), 0.0)]
    total = 10 ** (model.friis_nf_db(stages) / 10)
    shares = [lna - 1, (mixer - 1) / lna_gain, (bbamp - 1) / (lna_gain * mixer_power_gain)]
    return {
        "nf_lna_db": stages[0][0],
        "friis_gain_lna_db": stages[0][1],
        **{f"nf_mixer_held_{state}_db": 10 * math.log10(held[state]) for state in STATES},
        "nf_mixer_dsb_db": stages[1][0],
        "nf_mixer_conversion_db": mixer_gain_db,
        "friis_gain_mixer_db": stages[1][1],
        "nf_bbamp_db": stages[2][0],
        "nf_share_lna_pct": 100 * shares[0] / (total - 1),
        "nf_share_mixer_pct": 100 * shares[1] / (total - 1),
        "nf_share_bbamp_pct": 100 * shares[2] / (total - 1),
        "nf_estimate_db": 10 * math.log10(total),
    }


def estimate(corner, mixer_gain_db=None):
    """Noise figure of the front end at the RF frequency of the LO, flo + 50 MHz.

    The LNA's figure comes from the same held runs as the mixer's, so it differs from the
    noise bench's, whose LO pins sit at their bias, by the LO state alone. mixer_gain_db is
    the conversion gain from OUT to IFP-IFN. Without it, a transient of the chain with the LO
    running gives it.
    """
    if not corner.flo:
        raise MeasurementError("LO frequency not given (SIGNOFF_FLO)")
    spice.simulate(corner, "noise_held", "noise_held.sp", params={"flo": corner.flo})
    spice.simulate(corner, "noise_bbamp", "noise_bbamp.sp", flat=False)
    if mixer_gain_db is None:
        mixer_gain_db = running.measure(corner)["conversion_gain_db"]

    at_out = {state: density(corner.folder / f"noise_{state}_out.txt") for state in STATES}
    at_if = {state: density(corner.folder / f"noise_{state}_if.txt") for state in STATES}
    bbamp_inoise, _ = density(corner.folder / "noise_bbamp.txt")
    results = figures(at_out, at_if, bbamp_inoise, mixer_gain_db)

    for name, value in results.items():
        _show(name, value)
    print(f"# estimate at {(corner.flo + running.IF_FREQUENCY) / 1e9:g} GHz, the mixer held in each LO state "
          "and taken double-sideband, because ngspice has no periodic noise analysis")
    return results
