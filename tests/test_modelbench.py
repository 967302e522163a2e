"""The model bench's deck writer and block measurements, without ngspice."""

import math

import numpy as np
import pytest

from hoop import MeasurementError, wrdata
from hoop.modelbench import blocks, spice
from hoop.modelbench.__main__ import intercept_run, lo_frequencies


def test_parameters_replace_the_deck_values():
    deck = "* title\n.param flo=4e9 fif=50e6 aout=20m\nVOUT a 0 sin(0 {aout} {flo + fif})\n"
    text = spice.with_parameters(deck, {"aout": 0.12, "flo": 3.5e9})
    assert ".param flo=3.5e+09 fif=50e6 aout=0.12" in text
    with pytest.raises(MeasurementError):
        spice.with_parameters(deck, {"arf": 0.1})
    with pytest.raises(MeasurementError):
        spice.with_parameters(deck + ".param aout=1m\n", {"aout": 0.1})


def test_top_level_is_flattened_on_ground():
    lines = spice.flattened().splitlines()
    core = next(line for line in lines if line.upper().startswith("XCORE"))
    assert core.split()[1:3] == ["VDD", "0"]
    assert "VSS" not in spice.flattened().upper().split()
    assert ".include" not in spice.top_level().lower()


def test_xschem_leaf_becomes_a_subcircuit():
    text = "** sch_path: a.sch\n**.subckt lna A B\nXR A B rppd\n**.ends\n.end\n"
    assert spice._as_subcircuit(text).splitlines()[1:] == [".subckt lna A B", "XR A B rppd", ".ends"]


def test_schematic_core_replaces_the_extracted_one(tmp_path, monkeypatch):
    leaf = tmp_path / "lna.spice"
    leaf.write_text("**.subckt lna A\nR1 A 0 1\n**.ends\n.end\n")
    core = tmp_path / "rf_core.spice"
    core.write_text(".subckt rf_core A\nXL A lna\n.ends rf_core\n")
    monkeypatch.setattr(spice, "SCHEMATIC_CORE", [core, leaf])
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bbamp A\nR2 A 0 1\n.ends bbamp\n.subckt rf_core A\nC1 A 0 1f\n.ends rf_core\n")
    text = spice.schematic_netlist(cells, tmp_path).read_text()
    assert "C1 A 0 1f" not in text and "XL A lna" in text and ".subckt lna A" in text
    assert "R2 A 0 1" in text

    cells.write_text(".subckt bbamp A\n.ends bbamp\n")
    with pytest.raises(MeasurementError, match="no .subckt rf_core"):
        spice.schematic_netlist(cells, tmp_path)
    leaf.unlink()
    with pytest.raises(MeasurementError, match="not found"):
        spice.schematic_netlist(cells, tmp_path)


def test_corner_needs_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_FLO"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        spice.corner_from_environment()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2x")
    with pytest.raises(MeasurementError, match="not a number"):
        spice.corner_from_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FLO", "4e9")
    corner = spice.corner_from_environment()
    assert (corner.vdd, corner.flo, corner.name) == (1.2, 4e9, "tt")


def test_deck_log_errors_fail(tmp_path, monkeypatch):
    deck = tmp_path / "a.sp"
    deck.write_text("* a\n")

    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Circuit: a\nWarning: timestep too small; time = 1e-9\n")
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with pytest.raises(MeasurementError, match="timestep too small"):
        spice.run(deck)


def test_lo_frequencies_come_from_the_limits():
    assert lo_frequencies() == [3.5e9, 4.0e9, 4.5e9]


def record(time, columns):
    return {"time": time, **{name: np.asarray(values) for name, values in columns.items()}}


def test_mixer_tones_less_the_run_without_rf():
    flo, frf = 4e9, 4.05e9
    time = np.arange(0, 30e-9, 2e-12)
    decay = 0.05 * np.exp(-time / 8e-9)
    leak = 0.01 * np.sin(2 * np.pi * flo * time)
    reference = record(time, {"v(out)": leak, "v(s3)": 0.2 * leak, "v(ifp)": decay, "v(ifn)": -decay})
    tone = np.sin(2 * np.pi * frf * time)
    data = record(time, {"v(out)": leak + 0.02 * tone, "v(s3)": 0.2 * leak + 0.004 * tone,
                         "v(ifp)": decay + 0.015 * np.sin(2 * np.pi * 50e6 * time),
                         "v(ifn)": -decay - 0.015 * np.sin(2 * np.pi * 50e6 * time)})
    at_out, at_s3, at_if = blocks._mixer_tones(data, reference, flo)
    assert at_out == pytest.approx(0.02, rel=1e-3)
    assert at_s3 == pytest.approx(0.004, rel=1e-3)
    assert at_if == pytest.approx(0.03, rel=1e-3)


def test_mixer_tones_need_their_vectors():
    time = np.arange(0, 30e-9, 2e-12)
    reference = record(time, {"v(out)": 0 * time, "v(s3)": 0 * time, "v(ifp)": 0 * time, "v(ifn)": 0 * time})
    data = record(time, {"v(out)": 0 * time, "v(ifp)": 0 * time, "v(ifn)": 0 * time})
    with pytest.raises(MeasurementError, match="v\\(s3\\)"):
        blocks._mixer_tones(data, reference, 4e9)


def test_rf_window_holds_whole_periods():
    for frequency in (3.55e9, 4.05e9, 4.55e9):
        periods = blocks._rf_window(frequency) * frequency
        assert periods == pytest.approx(round(periods), abs=1e-9)
        assert blocks._rf_window(frequency) == pytest.approx(7e-9, abs=0.2e-9)


def fake_blocks(monkeypatch, common_modes):
    """Blocks of a made-up chain: LNA gain 10 and 0.2 V, mixer gain 2 and 0.5 V, bbamp gain 1.5 and
    1 V, the mixer's IF common mode by LO frequency. Returns the bbamp's calls."""
    calls = []
    monkeypatch.setattr(blocks, "lna", lambda corner, flo: blocks.Block(10.0, 0.2))
    monkeypatch.setattr(blocks, "mixer", lambda corner, flo: blocks.Mixer(
        2.0, 0.5 * flo / 4e9, 2.0, 0.3, 1e-3, common_modes[flo]))

    def bbamp(corner, if_common_mode):
        calls.append(if_common_mode)
        return blocks.Block(1.5, 1.0)

    monkeypatch.setattr(blocks, "bbamp", bbamp)
    return calls


def test_intercept_run_sweeps_the_bbamp_once(monkeypatch, capsys):
    calls = fake_blocks(monkeypatch, {3.5e9: 0.9, 4.0e9: 0.9, 4.5e9: 0.9})
    intercept_run(None)
    assert calls == [0.9]
    # the mixer's intercept is lowest at 3.5 GHz, 0.4375 V: 1 / V^2 = 25 + (10 / 0.4375)^2 + 20^2
    expected = 10 * math.log10((1 / math.sqrt(25 + (10 / 0.4375) ** 2 + 400)) ** 2 / 100 / 1e-3)
    printed = capsys.readouterr().out
    assert f"iip3_dbm = {expected:.7g}" in printed
    assert "# lowest at LO 3.5 GHz" in printed


def test_intercept_run_fails_where_the_if_common_mode_moves(monkeypatch):
    calls = fake_blocks(monkeypatch, {3.5e9: 0.9, 4.0e9: 0.9, 4.5e9: 0.902})
    with pytest.raises(MeasurementError, match="IF common mode spreads 2.000 mV"):
        intercept_run(None)
    assert calls == [0.9]
