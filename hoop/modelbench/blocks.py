"""Block simulations of the model: each block alone, its gain and its intercept."""

import math
from dataclasses import dataclass

import numpy as np

from hoop import MeasurementError, intercept, model, post, spectrum, wrdata
from hoop.modelbench import spice

IF_FREQUENCY = 50e6
IF_WINDOW = 1 / IF_FREQUENCY
RF_WINDOW = 7e-9

# EMF of the bench sources; the fits use the amplitudes measured at each block's input
LNA_SWEEP = (0.02, 0.05, 0.08, 0.11)
BBAMP_SWEEP = (0.02, 0.1, 0.2, 0.3)

# The mixer is probed with a small tone first. Its sweep then runs up to 0.9 of the level at
# which the RF current equals M3's own current, short of M3's cutoff. The switches do not clip
# where the RF current passes the switch current, because the cascoded bleed gives way while
# M3's current dips, and a sweep that stopped there held only the small-signal ripple of the
# gain and no curvature.
MIXER_PROBE = 0.02
MIXER_SHARES = (0.3, 0.6, 0.9)


@dataclass
class Block:
    gain: float
    intercept: float


@dataclass
class Mixer(Block):
    gain_at_point: float
    clip: float
    switch_current: float
    if_common_mode: float


def _rf_window(frequency):
    """About 7 ns holding whole periods of the RF tone."""
    return round(RF_WINDOW * frequency) / frequency


def lna_gain(corner, flo, netlist=None, tag=""):
    """Small-signal voltage gain from the pin to OUT at flo + 50 MHz, from .ac."""
    _, values = spice.simulate(corner, f"lna_ac{tag}_{flo:.4g}", "lna_ac.sp",
                               {"frf": flo + IF_FREQUENCY}, netlist=netlist, scalars=["lna_gain"])
    return values["lna_gain"]


def lna(corner, flo):
    """The LNA's gain and pin-referred intercept from a single-tone sweep."""
    frf = flo + IF_FREQUENCY
    window = _rf_window(frf)
    inputs, outputs = [], []
    for emf in LNA_SWEEP:
        data, _ = spice.simulate(corner, f"lna_{flo:.4g}_{emf:g}", "lna.sp",
                                 {"flo": flo, "arf": emf}, record="lna_tran.txt")
        time = wrdata.scale(data)
        inputs.append(spectrum.tone_amplitude(time, wrdata.vector(data, "v(rfin)"), frf, window))
        outputs.append(spectrum.tone_amplitude(time, wrdata.vector(data, "v(out)"), frf, window))
    _sweep_line(f"LNA at LO {flo / 1e9:g} GHz", inputs, outputs)
    gain, amplitude = model.sweep_intercept(inputs, outputs)
    return Block(gain, amplitude)


def _sweep_line(what, inputs, outputs):
    points = ", ".join(f"{1e3 * a:.1f} mV {20 * math.log10(b / a):.3f} dB" for a, b in zip(inputs, outputs))
    print(f"# {what}: {points}")


def _tone(grid, samples, frequency):
    return 2 * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * grid))) / grid.size


def _mixer_run(corner, flo, emf, netlist, tag):
    scalars = ["r_rs", "i_m3", "i_switch", "v_if_cm"]
    data, values = spice.simulate(corner, f"mixer{tag}_{flo:.4g}_{emf:.4g}", "mixer.sp",
                                  {"flo": flo, "aout": emf}, netlist=netlist,
                                  record="mixer_tran.txt", scalars=scalars)
    return data, values


def _mixer_tones(data, reference, flo):
    """RF at OUT, RF current in M3's source and IF tone, less the run with no RF.

    The LO alone leaves a decaying DC and LO residue at the IF and at S3. It does not
    depend on the RF drive, so subtracting the run with no RF takes it out of the tones.
    """
    frf = flo + IF_FREQUENCY
    time = wrdata.scale(data)
    grid, _ = spectrum.resample(time, wrdata.vector(data, "v(out)"), IF_WINDOW, frf)
    reference_time = wrdata.scale(reference)

    def less_reference(name_plus, name_minus=None):
        ours = wrdata.vector(data, name_plus) - (wrdata.vector(data, name_minus) if name_minus else 0)
        theirs = wrdata.vector(reference, name_plus) - (
            wrdata.vector(reference, name_minus) if name_minus else 0)
        return np.interp(grid, time, ours) - np.interp(grid, reference_time, theirs)

    return (_tone(grid, less_reference("v(out)"), frf),
            _tone(grid, less_reference("v(s3)"), frf),
            _tone(grid, less_reference("v(ifp)", "v(ifn)"), IF_FREQUENCY))


def mixer(corner, flo, sweep=True, netlist=None, tag=""):
    """The mixer's conversion gain from OUT to IFP-IFN, its intercept at OUT and its clipping level."""
    reference, values = _mixer_run(corner, flo, 0.0, netlist, tag)
    data, _ = _mixer_run(corner, flo, MIXER_PROBE, netlist, tag)
    at_out, at_s3, at_if = _mixer_tones(data, reference, flo)
    transconductance = at_s3 / values["r_rs"] / at_out
    clip = model.clip_amplitude(values["i_switch"], transconductance)
    reach = model.clip_amplitude(values["i_m3"], transconductance)
    probe_gain = at_if / at_out
    if not sweep:
        return Mixer(probe_gain, math.nan, probe_gain, clip, values["i_switch"], values["v_if_cm"])

    # OUT sees the bench source through the LNA's output impedance
    drive = at_out / MIXER_PROBE
    inputs, outputs = [at_out], [at_if]
    for share in MIXER_SHARES:
        data, _ = _mixer_run(corner, flo, share * reach / drive, netlist, tag)
        at_out, _, at_if = _mixer_tones(data, reference, flo)
        inputs.append(at_out)
        outputs.append(at_if)
    _sweep_line(f"mixer at LO {flo / 1e9:g} GHz{tag}", inputs, outputs)
    order = np.argsort(inputs)
    gain, amplitude = model.sweep_intercept(np.take(inputs, order), np.take(outputs, order))
    return Mixer(gain, amplitude, probe_gain, clip, values["i_switch"], values["v_if_cm"])


def bbamp(corner, if_common_mode):
    """The bbamp's differential gain at 50 MHz and its intercept, on its schematic."""
    inputs, outputs = [], []
    for amplitude in BBAMP_SWEEP:
        data, _ = spice.simulate(corner, f"bbamp_{amplitude:g}", "bbamp.sp",
                                 {"ain": amplitude, "vcm": if_common_mode}, flat=False,
                                 record="bbamp_tran.txt")
        time = wrdata.scale(data)
        differential_in = wrdata.vector(data, "v(inp)") - wrdata.vector(data, "v(inn)")
        differential_out = wrdata.vector(data, "v(bbp)") - wrdata.vector(data, "v(bbn)")
        inputs.append(spectrum.tone_amplitude(time, differential_in, IF_FREQUENCY, IF_WINDOW))
        outputs.append(spectrum.tone_amplitude(time, differential_out, IF_FREQUENCY, IF_WINDOW))
    _sweep_line("bbamp", inputs, outputs)
    gain, amplitude = model.sweep_intercept(inputs, outputs)
    return Block(gain, amplitude)


def chain_gain_db(corner, flo):
    """The whole chain's conversion gain on transistors, as the conversion-gain bench takes it."""
    data, _ = spice.simulate(corner, f"chain_{flo:.4g}", "chain.sp", {"flo": flo}, flat=False,
                             record="chain_tran.txt")
    time = wrdata.scale(data)
    return spectrum.conversion_gain_db(
        time, wrdata.vector(data, "v(rfin)"), wrdata.vector(data, "v(bbp)"),
        wrdata.vector(data, "v(bbn)"), flo + IF_FREQUENCY, IF_FREQUENCY, IF_WINDOW)


def chain_twotone(corner, flo):
    """The whole chain's two-tone transient, read as `python3 -m hoop.post twotone` reads it."""
    spice.simulate(corner, f"twotone_{flo:.4g}", "twotone.sp", {"flo": flo}, flat=False)
    figures, _ = post.twotone_figures(corner.folder, flo)
    intercept.check_settled(figures["iip3_dbm"], figures["iip3_early_dbm"])
    return figures
