"""Figures of one HOOP signoff bench, printed as `name = value` lines."""

import argparse
import os
import sys
from pathlib import Path

from hoop import MeasurementError, headroom as margins, intercept, noise, power, psr, rf, settle, spectrum, wrdata

IF_FREQUENCY = 50e6
IF_WINDOW = 1 / IF_FREQUENCY
NOISE_SOURCE_OHMS = 50.0

# operating point of the stability bench with and without the top stage
OUT_TOLERANCE = 20e-3
M2_CURRENT_TOLERANCE = 0.03

STARTUP_CURRENT_FLOOR = 20e-6
OSCILLATION_WINDOWS = 3
OSCILLATION_NODES = [("v(xdut.d1)", "pp_d1_mv"), ("v(xdut.out)", "pp_out_mv")]


def _show(name, value):
    print(f"{name} = {value:.7g}")


def _need_flo(flo):
    if flo is None:
        raise MeasurementError("LO frequency not given (set SIGNOFF_FLO or pass --flo)")
    return flo


def _baseband(data, path):
    time = wrdata.scale(data)
    rfin = wrdata.vector(data, "v(rfin)", path)
    bbp = wrdata.vector(data, "v(bbp)", path)
    bbn = wrdata.vector(data, "v(bbn)", path)
    return time, rfin, bbp, bbn


def _conversion_gain(path, flo):
    time, rfin, bbp, bbn = _baseband(wrdata.read(path), path)
    return spectrum.conversion_gain_db(
        time, rfin, bbp, bbn, flo + IF_FREQUENCY, IF_FREQUENCY, IF_WINDOW)


def match(folder, flo):
    path = folder / "match_ac.txt"
    data = wrdata.read(path, require=["v(rfin)", "v(rfemf)"])
    freq = wrdata.scale(data)
    s11 = rf.reflection(data["v(rfin)"], data["v(rfemf)"])
    _show("s11_max_db", rf.worst_db(freq, s11))
    _show("s11_at_4g_db", rf.db_at(freq, s11, 4e9))


def stability(folder, flo):
    path_1 = folder / "stability_p1.txt"
    path_2 = folder / "stability_p2.txt"
    drive_1 = wrdata.read(path_1, require=["v(p1)", "v(p2)", "v(e1)"])
    drive_2 = wrdata.read(path_2, require=["v(p1)", "v(p2)", "v(e2)"])
    s = rf.two_port(
        wrdata.scale(drive_1), drive_1["v(p1)"], drive_1["v(p2)"], drive_1["v(e1)"],
        wrdata.scale(drive_2), drive_2["v(p1)"], drive_2["v(p2)"], drive_2["v(e2)"])
    for name, value in rf.stability_summary(wrdata.scale(drive_1), s).items():
        _show(name, value)

    # operating point with the top stage attached
    op = wrdata.read_scalars(folder / "run.log", ["out_alone", "out_top", "i2_alone", "i2_top"])
    out_shift = op["out_top"] - op["out_alone"]
    if op["i2_alone"] == 0:
        raise MeasurementError("i2_alone is zero, cannot compare the M2 current")
    current_shift = op["i2_top"] / op["i2_alone"] - 1
    _show("out_shift_mv", out_shift * 1e3)
    _show("i2_shift_pct", current_shift * 100)
    if abs(out_shift) > OUT_TOLERANCE:
        raise MeasurementError(
            f"operating point moved: OUT {op['out_alone']:.6g} V alone, "
            f"{op['out_top']:.6g} V with top stage (limit {OUT_TOLERANCE * 1e3:g} mV)")
    if abs(current_shift) > M2_CURRENT_TOLERANCE:
        raise MeasurementError(
            f"operating point moved: M2 current {op['i2_alone']:.6g} A alone, "
            f"{op['i2_top']:.6g} A with top stage (limit {M2_CURRENT_TOLERANCE * 100:g} %)")


def noise_figure(folder, flo):
    path = folder / "noise.txt"
    data = wrdata.read(path, require=["inoise_spectrum"])
    worst, best = noise.band_limits_db(
        wrdata.scale(data), data["inoise_spectrum"], NOISE_SOURCE_OHMS)
    _show("nf_max_db", worst)
    _show("nf_min_db", best)


def convgain(folder, flo):
    _show("gain_db", _conversion_gain(folder / "convgain_tran.txt", _need_flo(flo)))


def supply(folder, flo):
    gain = _conversion_gain(folder / "supply_tran.txt", _need_flo(flo))
    supply_gains = {}
    for state in ("lo_high", "lo_low"):
        path = folder / f"supply_ac_{state}.txt"
        data = wrdata.read(path, require=["v(bbp)", "v(bbn)"])
        supply_gains[state] = psr.supply_gain_db(wrdata.scale(data), data["v(bbp)"], data["v(bbn)"])
    rejection, worst = psr.rejection_db(gain, supply_gains)
    _show("gain_db", gain)
    _show("vdd_gain_db", supply_gains[worst])
    _show("psr_db", rejection)
    print(f"# worst supply gain with {worst}")
    names = [f"margin_{device}_{state}" for state in ("lo_high", "lo_low") for device in ("m7", "m8")]
    margins = wrdata.read_scalars(folder / "run.log", ["v(xdut.nr)", *names])
    _show("reference_mv", margins["v(xdut.nr)"] * 1e3)

    # bbamp pair in saturation in both held states, or the .ac gains mean nothing
    lowest = min(names, key=margins.get)
    _show("bbamp_margin_min_mv", margins[lowest] * 1e3)
    if margins[lowest] < 0:
        raise MeasurementError(
            f"{lowest} is {margins[lowest] * 1e3:.3g} mV: a bbamp input device leaves saturation "
            "with the LO held, so the held-state supply gain is not the circuit's")


def supply_power(folder, flo):
    period = 1 / _need_flo(flo)
    path = folder / "power_tran.txt"
    data = wrdata.read(path, require=["v(vdd)", "i(vdd)"])

    # Average over the last IF period so that the start-up transient stays out.
    watts = power.average_power(
        wrdata.scale(data), data["v(vdd)"], data["i(vdd)"], period, span=IF_WINDOW)
    _show("power_mw", watts * 1e3)


def _startup_record(path, edge):
    data = wrdata.read(path, require=["i(vdd)"])
    time = wrdata.scale(data)
    waveforms = dict(list(data.items())[1:])
    if len(waveforms) < 2:
        raise MeasurementError(f"{path}: no bias node voltage beside i(vdd)")
    result = settle.settling(time, edge, waveforms, floors={"i(vdd)": STARTUP_CURRENT_FLOOR})
    record_ns = (time[-1] - edge) * 1e9
    return time, waveforms, result, record_ns


def _short_record(path, result, record_ns):
    # The last window stands in for the final value, so we want the record
    # after the edge to be at least twice the settling time.
    if 2 * result.time_ns > record_ns:
        return (f"{path.name}: {result.node} takes {result.time_ns:g} ns to settle, "
                f"more than half of the {record_ns:.6g} ns recorded after the edge")
    return None


def startup(folder, flo):
    log = folder / "run.log"
    edges = wrdata.read_scalars(log, ["t_enable", "t_ramp_end"])
    problems = []
    if "transient op" in log.read_text().lower():
        problems.append(f"{log}: the operating point did not converge (transient op)")

    # enable edge
    path = folder / "startup_tran.txt"
    time, waveforms, result, record_ns = _startup_record(path, edges["t_enable"])
    _show("settle_ns", result.time_ns)
    print(f"# settling set by {result.node}")
    problems.append(_short_record(path, result, record_ns))

    watched = {node: wrdata.vector(waveforms, node, path) for node, _ in OSCILLATION_NODES}
    swings = settle.peak_to_peak(time, edges["t_enable"], watched, OSCILLATION_WINDOWS)
    for node, name in OSCILLATION_NODES:
        _show(name, swings[node] * 1e3)
    loud = settle.oscillating(swings)
    if loud:
        problems.append(
            f"{loud[0]} still swings {swings[loud[0]] * 1e3:.3g} mV peak to peak "
            f"at the end of the run (floor {settle.OSCILLATION_FLOOR * 1e3:g} mV)")

    # supply ramp with EN tied high, against the enabled state
    ramp_path = folder / "startup_ramp.txt"
    _, _, ramp, ramp_record_ns = _startup_record(ramp_path, edges["t_ramp_end"])
    _show("ramp_settle_ns", ramp.time_ns)
    print(f"# ramp settling set by {ramp.node}")
    problems.append(_short_record(ramp_path, ramp, ramp_record_ns))

    enabled, ramped = result.final, ramp.final
    far = settle.outside_band(enabled, ramped, floors={"i(vdd)": STARTUP_CURRENT_FLOOR})
    voltages = [name for name in enabled if name != "i(vdd)"]
    shift = max(voltages, key=lambda name: abs(ramped[name] - enabled[name]))
    _show("ramp_shift_mv", abs(ramped[shift] - enabled[shift]) * 1e3)
    _show("ramp_shift_ua", abs(ramped["i(vdd)"] - enabled["i(vdd)"]) * 1e6)
    print(f"# largest voltage shift at {shift}")
    if far:
        problems.append(
            f"after the supply ramp {far[0]} ends at {ramped[far[0]]:.6g}, "
            f"not at {enabled[far[0]]:.6g} as after the enable edge")

    problems = [problem for problem in problems if problem]
    if problems:
        raise MeasurementError("; ".join(problems))


def twotone_figures(folder, flo):
    """Intercepts of a two-tone record, the chain's checked for settling, by figure name."""
    flo = _need_flo(flo)
    path = folder / "twotone_tran.txt"
    data = wrdata.read(path)
    time = wrdata.scale(data)
    pin = wrdata.vector(data, "v(rfin)", path)
    baseband = wrdata.vector(data, "v(bbp)", path) - wrdata.vector(data, "v(bbn)", path)
    lna = wrdata.vector(data, "v(xdut.out)", path)
    mixer = wrdata.vector(data, "v(xdut.ifp)", path) - wrdata.vector(data, "v(xdut.ifn)", path)
    tones = tuple(flo + offset for offset in intercept.TONE_OFFSETS)

    chain = intercept.intercept(time, pin, baseband, tones, flo, intercept.LATE_START,
                                what="BBP-BBN")
    early = intercept.intercept(time, pin, baseband, tones, flo, intercept.EARLY_START,
                                what="BBP-BBN")
    at_out = intercept.intercept(time, pin, lna, tones, 0.0, intercept.LATE_START, what="OUT")
    at_if = intercept.intercept(time, pin, mixer, tones, flo, intercept.LATE_START,
                                what="IFP-IFN")
    figures = {
        "iip3_dbm": chain.iip3_dbm,
        "iip3_early_dbm": early.iip3_dbm,
        "iip3_lna_dbm": at_out.iip3_dbm,
        "iip3_if_dbm": at_if.iip3_dbm,
        "pin_dbm": chain.pin_dbm,
        "gain_db": chain.gain_db,
        "gain_lna_db": at_out.gain_db,
        "gain_if_db": at_if.gain_db,
        "im3_dbc": chain.im3_dbc,
    }
    return figures, chain.im3_frequency


def twotone(folder, flo):
    figures, im3_frequency = twotone_figures(folder, flo)
    for name, value in figures.items():
        _show(name, value)
    print(f"# larger third-order product at {im3_frequency / 1e6:g} MHz")
    intercept.check_settled(figures["iip3_dbm"], figures["iip3_early_dbm"])


def headroom(folder, flo):
    path = folder / "headroom_running.txt"
    running_data = wrdata.read(path)
    running = margins.margins(running_data, margins.RUNNING, path)
    for device, margin in running.items():
        _show(f"margin_{device}_mv", margin * 1e3)
    device, smallest = margins.smallest(running)
    _show("margin_min_mv", smallest * 1e3)
    verdicts = ", ".join(f"{budget * 1e3:g} mV {kind} {'met' if smallest >= budget else 'short'}"
                         for kind, budget in (("budget", margins.BUDGET),
                                              ("budget over mismatch draws", margins.MISMATCH_BUDGET)))
    print(f"# smallest running margin at {device}, {verdicts}")
    _show("reference_mv", margins.reference(running_data, path) * 1e3)

    held, responses = {}, {}
    for state in ("lo_high", "lo_low"):
        path = folder / f"headroom_{state}.txt"
        for device, margin in margins.margins(wrdata.read(path), margins.HELD, path).items():
            held[f"{device} {state}"] = margin
        path = folder / f"headroom_ac_{state}.txt"
        data = wrdata.read(path, require=["v(xdut.x)"])
        responses[state] = margins.supply_response(wrdata.scale(data), data["v(xdut.x)"])
        _show(f"x_vdd_{state}", responses[state])
    where, smallest = margins.smallest(held)
    _show("held_margin_min_mv", smallest * 1e3)
    print(f"# smallest held margin at {where}")
    _show("x_vdd_max", max(responses.values()))


BENCHES = {
    "match": match,
    "stability": stability,
    "noise": noise_figure,
    "convgain": convgain,
    "headroom": headroom,
    "supply": supply,
    "power": supply_power,
    "startup": startup,
    "twotone": twotone,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoop.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--flo", type=float, help="LO frequency in Hz (default $SIGNOFF_FLO)")
    args = parser.parse_args(argv)

    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
        flo = args.flo
        if flo is None and os.environ.get("SIGNOFF_FLO"):
            try:
                flo = float(os.environ["SIGNOFF_FLO"])
            except ValueError:
                raise MeasurementError(
                    f"SIGNOFF_FLO={os.environ['SIGNOFF_FLO']} is not a number") from None
        if flo is not None and flo <= 0:
            raise MeasurementError(f"LO frequency {flo:g} Hz is not positive")
        BENCHES[args.bench](Path(folder), flo)
    except MeasurementError as problem:
        sys.stdout.flush()
        print(f"hoop.post {args.bench}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
