import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
F_LO = 4.0e9
K = 1.380649e-23


def write_wrdata(path, columns):
    """Write columns in the wrdata layout, a complex vector as two columns of one name."""
    names, values = [], []
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [name, name]
            values += [data.real, data.imag]
        else:
            names.append(name)
            values.append(data)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.array(values).T:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def post(*args, flo=F_LO):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_FLO")}
    if flo is not None:
        env["SIGNOFF_FLO"] = repr(flo)
    run = subprocess.run([sys.executable, "-m", "hoop.post", *map(str, args)], cwd=ROOT,
                         env=env, capture_output=True, text=True, timeout=60)
    assert "error" not in run.stdout.lower()
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("#"):
            assert "=" not in line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return run, figures


def assert_failed(run, text):
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert text in run.stderr


def ragged_time(stop, step, seed=4):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step * 1.2)))))
    return np.append(time[time < stop], stop)


def test_match(tmp_path):
    freq = np.linspace(1e9, 6e9, 51)
    load = np.where(freq < 3.5e9, 100.0, 75.0)
    emf = np.full(freq.size, 1 + 0j)
    write_wrdata(tmp_path / "match_ac.txt",
                 {"frequency": freq, "v(rfin)": emf * load / (load + 50), "v(rfemf)": emf})
    run, figures = post("match", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert figures["s11_at_4g_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_match_band_not_covered(tmp_path):
    freq = np.linspace(3.5e9, 6e9, 11)
    ones = np.ones(freq.size, dtype=complex)
    write_wrdata(tmp_path / "match_ac.txt", {"frequency": freq, "v(rfin)": ones / 2, "v(rfemf)": ones})
    run, _ = post("match", tmp_path)
    assert_failed(run, "does not cover")


def write_stability(folder, out_top=0.605, i2_top=1.02e-4):
    freq = np.geomspace(0.1e9, 20e9, 9)
    s11, s21, s12, s22 = 0.2 + 0.1j, 2.0 + 0j, 0.05j, -0.1 + 0j
    e1, e2 = np.full(9, 1 + 0j), np.full(9, 1 + 0j)
    write_wrdata(folder / "stability_p1.txt", {
        "frequency": freq, "v(p1)": e1 / 2 * (1 + s11), "v(p2)": e1 / 2 * s21, "v(e1)": e1})
    write_wrdata(folder / "stability_p2.txt", {
        "frequency": freq, "v(p1)": e2 / 2 * s12, "v(p2)": e2 / 2 * (1 + s22), "v(e2)": e2})
    (folder / "run.log").write_text(
        f"out_alone = 6.000000e-01\ni2_alone = 1.000000e-04\n"
        f"out_top = {out_top:e}\ni2_top = {i2_top:e}\n")
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return k, mu, abs(delta)


def test_stability(tmp_path):
    k, mu, delta = write_stability(tmp_path)
    run, figures = post("stability", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["k_min"] == pytest.approx(k, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-6)


@pytest.mark.parametrize("out_top, i2_top, text", [
    (0.621, 1.0e-4, "OUT"),
    (0.579, 1.0e-4, "OUT"),
    (0.6, 1.04e-4, "M2 current"),
    (0.6, 0.96e-4, "M2 current"),
])
def test_stability_operating_point_moved(tmp_path, out_top, i2_top, text):
    write_stability(tmp_path, out_top, i2_top)
    run, _ = post("stability", tmp_path)
    assert_failed(run, text)


def test_stability_missing_log(tmp_path):
    write_stability(tmp_path)
    (tmp_path / "run.log").unlink()
    run, _ = post("stability", tmp_path)
    assert_failed(run, "run.log")


def test_noise(tmp_path):
    freq = np.linspace(3e9, 5e9, 21)
    factor = np.linspace(2, 4, 21)
    write_wrdata(tmp_path / "noise.txt", {
        "frequency": freq, "inoise_spectrum": np.sqrt((factor - 1) * 4 * K * 290 * 50),
        "onoise_spectrum": np.full(21, 1e-9)})
    run, figures = post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3.8), abs=1e-4)
    assert figures["nf_min_db"] == pytest.approx(10 * math.log10(2.1), abs=1e-4)


def baseband_record(bb_amplitude, rf_amplitude=0.01):
    time = ragged_time(60e-9, 2e-12)
    rf = rf_amplitude * np.sin(2 * np.pi * (F_LO + 50e6) * time)
    bb = bb_amplitude * np.cos(2 * np.pi * 50e6 * time)
    return {"time": time, "v(rfin)": rf, "v(bbp)": 0.6 + bb / 2, "v(bbn)": 0.6 - bb / 2}


def test_convgain(tmp_path):
    write_wrdata(tmp_path / "convgain_tran.txt", baseband_record(0.1))
    run, figures = post("convgain", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)

    run, figures = post("convgain", tmp_path, "--flo", F_LO, flo=None)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_convgain_needs_flo(tmp_path):
    write_wrdata(tmp_path / "convgain_tran.txt", baseband_record(0.1))
    run, _ = post("convgain", tmp_path, flo=None)
    assert_failed(run, "SIGNOFF_FLO")

    # RF tone not periodic in the IF window
    run, _ = post("convgain", tmp_path, flo=4.01e9)
    assert_failed(run, "whole number")


MARGINS = {"margin_m7_lo_high": 0.31, "margin_m8_lo_high": 0.29, "margin_m7_lo_low": 0.3, "margin_m8_lo_low": 0.32}


def write_margins(folder, **changed):
    margins = {**MARGINS, **changed}
    (folder / "run.log").write_text("v(xdut.nr) = 1.05e-01\n"
                                    + "".join(f"{name} = {value:.6e}\n" for name, value in margins.items()))


def supply_records(folder, high=0.01, low=0.001):
    write_wrdata(folder / "supply_tran.txt", baseband_record(0.1))
    for state, gain in (("lo_high", high), ("lo_low", low)):
        write_wrdata(folder / f"supply_ac_{state}.txt", {
            "frequency": np.array([20e6]), "v(bbp)": np.array([gain / 2 + 0j]),
            "v(bbn)": np.array([-gain / 2 + 0j])})


@pytest.mark.parametrize("high, low, worst", [(0.01, 0.001, "lo_high"), (0.001, 0.01, "lo_low")])
def test_supply(tmp_path, high, low, worst):
    supply_records(tmp_path, high, low)
    write_margins(tmp_path)
    run, figures = post("supply", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["vdd_gain_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["psr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["bbamp_margin_min_mv"] == pytest.approx(290.0)
    assert figures["reference_mv"] == pytest.approx(105.0)
    assert worst in run.stdout


@pytest.mark.parametrize("name", ["margin_m7_lo_high", "margin_m8_lo_low"])
def test_supply_fails_out_of_saturation(tmp_path, name):
    supply_records(tmp_path)
    write_margins(tmp_path, **{name: -0.02})
    run, _ = post("supply", tmp_path)
    assert_failed(run, f"{name} is -20 mV")


def test_supply_needs_margins(tmp_path):
    supply_records(tmp_path)
    (tmp_path / "run.log").write_text("v(xdut.nr) = 0.1\nmargin_m7_lo_high = 0.3\n")
    run, _ = post("supply", tmp_path)
    assert_failed(run, "margin_m8_lo_high not found")


def test_supply_needs_the_reference(tmp_path):
    supply_records(tmp_path)
    write_margins(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("v(xdut.nr) = 1.05e-01\n", "")
    (tmp_path / "run.log").write_text(text)
    run, _ = post("supply", tmp_path)
    assert_failed(run, "v(xdut.nr) not found")


def test_supply_missing_state(tmp_path):
    write_wrdata(tmp_path / "supply_tran.txt", baseband_record(0.1))
    write_wrdata(tmp_path / "supply_ac_lo_high.txt", {
        "frequency": np.array([20e6]), "v(bbp)": np.array([0.01 + 0j]), "v(bbn)": np.array([0j])})
    run, _ = post("supply", tmp_path)
    assert_failed(run, "supply_ac_lo_low.txt")


def test_power(tmp_path):
    time = ragged_time(50.3e-9, 5e-12)
    phase = 2 * np.pi * F_LO * time
    current = np.where(time < 20e-9, -10e-3, -(2e-3 + 1e-3 * np.sin(phase)))
    write_wrdata(tmp_path / "power_tran.txt",
                 {"time": time, "v(vdd)": 1.2 + 0.1 * np.sin(phase), "i(vdd)": current})
    run, figures = post("power", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["power_mw"] == pytest.approx(2.4 + 0.05, rel=1e-3)


def startup_waveforms(time, edge, ringing=0.0, slow=8e-9):
    after = (time - edge).clip(0)
    return {
        "time": time,
        "i(vdd)": -2e-3 * (1 - np.exp(-after / 3e-9)),
        "v(xdut.vb1)": 0.7 * (1 - np.exp(-after / slow)),
        "v(xdut.d1)": 0.9 * (1 - np.exp(-after / 4e-9)) + ringing * np.sin(2 * np.pi * 1e9 * time),
        "v(xdut.out)": 0.6 * (1 - np.exp(-after / 2e-9)),
    }


def write_startup(folder, ringing=0.0, slow=8e-9, ramp_shift=0.0):
    time = ragged_time(100e-9, 20e-12)
    write_wrdata(folder / "startup_tran.txt", startup_waveforms(time, 5e-9, ringing, slow))
    ramp = startup_waveforms(time, 20e-9)
    ramp["v(xdut.out)"] = ramp["v(xdut.out)"] + ramp_shift
    write_wrdata(folder / "startup_ramp.txt", ramp)
    (folder / "run.log").write_text("t_enable = 5.000000e-09\nt_ramp_end = 2.000000e-08\n")


def test_startup(tmp_path):
    write_startup(tmp_path)
    run, figures = post("startup", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["settle_ns"] == pytest.approx(32.0)
    assert "v(xdut.vb1)" in run.stdout
    assert figures["pp_d1_mv"] < 1.0
    assert figures["pp_out_mv"] < 1.0
    assert figures["ramp_settle_ns"] == pytest.approx(32.0)
    assert figures["ramp_shift_mv"] < 0.1
    assert figures["ramp_shift_ua"] < 0.1


def test_startup_oscillation(tmp_path):
    write_startup(tmp_path, ringing=2e-3)
    run, figures = post("startup", tmp_path)
    assert figures["pp_d1_mv"] == pytest.approx(4.0, rel=0.02)
    assert_failed(run, "v(xdut.d1)")


def test_startup_too_short(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "run.log").write_text("t_enable = 9.5e-08\nt_ramp_end = 2e-08\n")
    run, _ = post("startup", tmp_path)
    assert_failed(run, "windows")


def test_startup_record_against_settling(tmp_path):
    # vb1 with a 14 ns time constant settles at 54 ns, more than half of the 95 ns recorded
    write_startup(tmp_path, slow=14e-9)
    run, figures = post("startup", tmp_path)
    assert figures["settle_ns"] == pytest.approx(54.0)
    assert_failed(run, "v(xdut.vb1) takes 54 ns to settle")

    write_startup(tmp_path, slow=12e-9)
    run, figures = post("startup", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["settle_ns"] == pytest.approx(46.0)


def test_startup_ramp_ends_elsewhere(tmp_path):
    for shift in (-30e-3, 30e-3):
        write_startup(tmp_path, ramp_shift=shift)
        run, figures = post("startup", tmp_path)
        assert figures["ramp_shift_mv"] == pytest.approx(30.0, rel=1e-3)
        assert_failed(run, "after the supply ramp v(xdut.out) ends at")

    # the larger shift is reported whichever column comes first
    time = ragged_time(100e-9, 20e-12)
    for names in (["v(xdut.d1)", "v(xdut.out)"], ["v(xdut.out)", "v(xdut.d1)"]):
        ramp = startup_waveforms(time, 20e-9)
        ramp["v(xdut.d1)"] = ramp["v(xdut.d1)"] + 40e-3
        ramp["v(xdut.out)"] = ramp["v(xdut.out)"] - 20e-3
        ordered = {"time": time, "i(vdd)": ramp["i(vdd)"], "v(xdut.vb1)": ramp["v(xdut.vb1)"]}
        ordered.update({name: ramp[name] for name in names})
        write_wrdata(tmp_path / "startup_ramp.txt", ordered)
        run, figures = post("startup", tmp_path)
        assert figures["ramp_shift_mv"] == pytest.approx(40.0, rel=1e-3)
        assert "# largest voltage shift at v(xdut.d1)" in run.stdout
        assert_failed(run, "after the supply ramp v(xdut.d1) ends at")

    # within 2 % of the enabled state passes
    write_startup(tmp_path, ramp_shift=10e-3)
    run, figures = post("startup", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["ramp_shift_mv"] == pytest.approx(10.0, rel=1e-3)


def write_without_out(path, edge):
    """A start-up record that lacks v(xdut.out)."""
    waveforms = startup_waveforms(ragged_time(100e-9, 20e-12), edge)
    del waveforms["v(xdut.out)"]
    write_wrdata(path, waveforms)


def test_startup_needs_the_lna_nodes(tmp_path):
    write_startup(tmp_path)
    write_without_out(tmp_path / "startup_tran.txt", 5e-9)
    run, _ = post("startup", tmp_path)
    assert_failed(run, "vector v(xdut.out) absent")


def test_startup_transient_op(tmp_path):
    write_startup(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Transient op started\nTransient op finished successfully\n")
    run, _ = post("startup", tmp_path)
    assert_failed(run, "transient op")


def test_startup_ramp_missing(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_ramp.txt").unlink()
    run, _ = post("startup", tmp_path)
    assert_failed(run, "startup_ramp.txt")

    write_startup(tmp_path)
    (tmp_path / "run.log").write_text("t_enable = 5e-09\n")
    run, _ = post("startup", tmp_path)
    assert_failed(run, "t_ramp_end")

    write_startup(tmp_path)
    write_without_out(tmp_path / "startup_ramp.txt", 20e-9)
    run, _ = post("startup", tmp_path)
    assert_failed(run, "v(xdut.out)")


def test_unknown_bench_and_folder(tmp_path):
    run, _ = post("nokit", tmp_path)
    assert run.returncode != 0
    run, _ = post("match", tmp_path / "absent")
    assert_failed(run, "not found")


def twotone_record(tail=0.0, stop=360e-9):
    """Cubic stages with intercepts of -10 dBm (chain), -5 dBm (LNA) and -8 dBm (IF) at -40 dBm per tone."""
    time = np.arange(0, stop + 2.5e-12, 5e-12)
    drive = math.sqrt(2 * 50 * 1e-7)
    tones = [F_LO + 50e6, F_LO + 70e6]
    pin = sum(drive * np.cos(2 * np.pi * tone * time) for tone in tones)
    baseband = sum(drive * np.cos(2 * np.pi * (tone - F_LO) * time) for tone in tones)

    def cubic(x, gain, iip3_dbm):
        return gain * x + 4 * gain / (3 * 2 * 50e-3 * 10 ** (iip3_dbm / 10)) * x ** 3

    # a settling tail at 30 MHz that dies away with a 20 ns time constant
    bb = cubic(baseband, 10, -10) + tail * np.exp(-time / 20e-9) * np.cos(2 * np.pi * 30e6 * time)
    mixer = cubic(baseband, 5, -8)
    return {"time": time, "v(rfin)": pin, "v(bbp)": 0.9 + bb / 2, "v(bbn)": 0.9 - bb / 2,
            "v(xdut.out)": 0.6 + cubic(pin, 6, -5),
            "v(xdut.ifp)": 1.0 + mixer / 2, "v(xdut.ifn)": 1.0 - mixer / 2}


def test_twotone(tmp_path):
    write_wrdata(tmp_path / "twotone_tran.txt", twotone_record())
    run, figures = post("twotone", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["iip3_early_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["iip3_lna_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["iip3_if_dbm"] == pytest.approx(-8.0, abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(-40.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["gain_lna_db"] == pytest.approx(20 * math.log10(6), abs=0.05)
    assert figures["gain_if_db"] == pytest.approx(20 * math.log10(5), abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(-60.0, abs=0.2)


def test_twotone_unsettled(tmp_path):
    # a small tail moves the early window by a quarter of a dB and passes
    write_wrdata(tmp_path / "twotone_tran.txt", twotone_record(tail=0.36))
    run, figures = post("twotone", tmp_path)
    assert run.returncode == 0, run.stderr
    assert 0.1 < figures["iip3_dbm"] - figures["iip3_early_dbm"] < 0.5

    write_wrdata(tmp_path / "twotone_tran.txt", twotone_record(tail=9.0))
    run, figures = post("twotone", tmp_path)
    assert figures["iip3_dbm"] - figures["iip3_early_dbm"] > 2
    assert_failed(run, "not settled")


def test_twotone_missing_input(tmp_path):
    run, _ = post("twotone", tmp_path)
    assert_failed(run, "twotone_tran.txt: file not found")

    record = twotone_record()
    del record["v(xdut.ifn)"]
    write_wrdata(tmp_path / "twotone_tran.txt", record)
    run, _ = post("twotone", tmp_path)
    assert_failed(run, "vector v(xdut.ifn) absent")

    write_wrdata(tmp_path / "twotone_tran.txt", twotone_record(stop=180e-9))
    run, _ = post("twotone", tmp_path)
    assert_failed(run, "does not hold")

    record = twotone_record()
    record["v(rfin)"] = np.zeros_like(record["time"])
    write_wrdata(tmp_path / "twotone_tran.txt", record)
    run, _ = post("twotone", tmp_path)
    assert_failed(run, "no tone")

    write_wrdata(tmp_path / "twotone_tran.txt", twotone_record())
    run, _ = post("twotone", tmp_path, flo=None)
    assert_failed(run, "SIGNOFF_FLO")
