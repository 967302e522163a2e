import math

import numpy as np
import pytest

from hoop import MeasurementError, model
from hoop.modelbench import noise, offset, running, supply
from hoop.noise import BOLTZMANN, T0

F_LO = 4.0e9
F_IF = 50e6
F_RF = F_LO + F_IF
SOURCE = 4 * BOLTZMANN * T0 * 50


# supply paths

def test_two_paths_in_and_out_of_phase():
    assert model.supply_coupling_db([0.1, 0.1]) == pytest.approx(20 * math.log10(0.2))
    assert model.supply_coupling_db([0.1, -0.05]) == pytest.approx(20 * math.log10(0.05))
    assert model.supply_coupling_db([0.1, 0.1j]) == pytest.approx(20 * math.log10(0.1 * math.sqrt(2)))


def test_path_gains():
    nodes = {"out": 0.1, "vbp": 0.98, "vbpc": 1 + 0.01j, "vbm": 0.01, "vblo": 0.4}
    transfers = {"out": 0.2j, "vbp": 2.0, "vbpc": -1.0, "vbm": 1.0, "vblo": 0.05}
    paths, rest = supply.path_gains(0.1, nodes, transfers, bleed=0.01, loads=0.03j, bbamp=0.0)
    assert paths["lna"] == pytest.approx(0.02j)
    assert paths["vbp"] == pytest.approx(-0.04 - 0.01j)
    assert paths["vbm"] == pytest.approx(0.03)
    assert paths["loads"] == pytest.approx(0.03j)
    assert rest == pytest.approx(0.1 - (0.02j - 0.04 - 0.01j + 0.03 + 0.01 + 0.03j))
    without_vblo = {name: value for name, value in nodes.items() if name != "vblo"}
    with pytest.raises(MeasurementError, match="vblo"):
        supply.path_gains(0.1, without_vblo, transfers, bleed=0.0, loads=0.0, bbamp=0.0)


def test_worst_state_both_orders():
    assert supply.worst({"lo_high": -20.0, "lo_low": -25.0}) == "lo_high"
    assert supply.worst({"lo_low": -25.0, "lo_high": -20.0}) == "lo_high"
    assert supply.worst({"lo_high": -25.0, "lo_low": -20.0}) == "lo_low"
    with pytest.raises(MeasurementError):
        supply.worst({})


CORE = """* cells
.subckt rf_core VDD VSS OUT VBP VBPC IFP IFN X
X1 xmix_y VBP VDD VDD sg13_lv_pmos w=4u l=0.5u
X2 X VBPC xmix_y VDD sg13_lv_pmos w=2u l=0.13u
X3 VDD IFP VSS rppd l=3.59u w=1u
X4 IFN VDD VSS rppd l=3.59u w=1u
X5 VDD VDD VSS rppd l=3.59u w=1u
X6 VDD VBL OUT VDD sg13_lv_pmos w=2u l=0.26u
Cw1 VDD IFP 1f
.ends rf_core
.subckt bias VDD VSS VBP
X1 VBMD VBP VDD VDD sg13_lv_pmos w=16u l=0.5u
.ends bias
"""


def test_split_supplies():
    text, loads, bleed = supply.split_supplies(CORE)
    lines = text.splitlines()
    assert lines[0] == ".global vdd_loads vdd_bleed"
    assert (loads, bleed) == (2, 2)
    assert "X1 xmix_y VBP vdd_bleed vdd_bleed sg13_lv_pmos w=4u l=0.5u" in lines
    assert "X2 X VBPC xmix_y vdd_bleed sg13_lv_pmos w=2u l=0.13u" in lines
    assert "X3 vdd_loads IFP VSS rppd l=3.59u w=1u" in lines
    assert "X4 IFN vdd_loads VSS rppd l=3.59u w=1u" in lines

    # dummies, the LNA's assist, wiring and the bias block stay on VDD
    for line in ("X5 VDD VDD VSS rppd l=3.59u w=1u", "X6 VDD VBL OUT VDD sg13_lv_pmos w=2u l=0.26u",
                 "Cw1 VDD IFP 1f", "X1 VBMD VBP VDD VDD sg13_lv_pmos w=16u l=0.5u"):
        assert line in lines


def test_split_without_a_bleed_fails():
    without = "\n".join(line for line in CORE.splitlines() if "VBP" not in line or "bias" in line)
    with pytest.raises(MeasurementError, match="can't be split"):
        supply.split_supplies(without)


def test_missing_supply_record(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        supply.baseband(tmp_path / "supply_lo_high_loads.txt")


# noise figure

def test_friis_worked_by_hand():
    # 3 dB and 10 dB gain, then 10 dB: F = 2 + 9 / 10
    assert model.friis_nf_db([(10 * math.log10(2), 10.0), (10.0, 0.0)]) == pytest.approx(10 * math.log10(2.9))


def held_noise(lo_high, lo_low):
    """Noise at OUT and at the IF with an LNA of F = 2 and 10 dB, the mixer adding the given powers."""
    lna = math.sqrt(SOURCE)
    at_out = {state: (lna, lna * math.sqrt(10)) for state in noise.STATES}
    at_if = {"lo_high": (math.sqrt(SOURCE + lo_high), 1e-9), "lo_low": (math.sqrt(SOURCE + lo_low), 1e-9)}
    return at_out, at_if


def test_friis_over_the_blocks():
    # The mixer adds 0.9 x 8/pi^2 of the source noise referred to the pin, averaged over unequal
    # states, so its double-sideband F is 1 + 0.9 x 10. The bbamp's F is 2 and the mixer's
    # gain of 10 dB makes its Friis gain 2 x 10 x 50/1000 = 1, so the total is 2 + 0.9 + 0.1.
    mean_added = 0.9 * 8 / math.pi ** 2 * SOURCE
    bbamp = math.sqrt(4 * BOLTZMANN * T0 * 1000)
    for added in ((0.5 * mean_added, 1.5 * mean_added), (1.5 * mean_added, 0.5 * mean_added)):
        result = noise.figures(*held_noise(*added), bbamp, 10.0)
        assert result["nf_lna_db"] == pytest.approx(10 * math.log10(2))
        assert result["friis_gain_lna_db"] == pytest.approx(10.0)
        assert result["friis_gain_mixer_db"] == pytest.approx(0.0)
        assert result["nf_mixer_dsb_db"] == pytest.approx(10.0)
        assert result["nf_bbamp_db"] == pytest.approx(10 * math.log10(2))
        assert result["nf_estimate_db"] == pytest.approx(10 * math.log10(3.0))
        assert result["nf_share_lna_pct"] == pytest.approx(50.0)
        assert result["nf_share_mixer_pct"] == pytest.approx(45.0)
        assert result["nf_share_bbamp_pct"] == pytest.approx(5.0)
        held = {state: 10 * math.log10(1 + 10 * power / SOURCE) for state, power in zip(noise.STATES, added)}
        assert result["nf_mixer_held_lo_high_db"] == pytest.approx(held["lo_high"])
        assert result["nf_mixer_held_lo_low_db"] == pytest.approx(held["lo_low"])


def test_mixer_that_adds_no_noise_fails():
    at_out, at_if = held_noise(SOURCE, -0.1 * SOURCE)
    with pytest.raises(MeasurementError, match="adds none"):
        noise.figures(at_out, at_if, 1e-9, 10.0)


def test_noise_needs_both_states():
    at_out, at_if = held_noise(SOURCE, SOURCE)
    del at_if["lo_low"]
    with pytest.raises(MeasurementError, match="lo_low"):
        noise.figures(at_out, at_if, 1e-9, 10.0)


def test_missing_noise_record(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        noise.density(tmp_path / "noise_lo_high_if.txt")


# LO running

def uniform_time(stop, step):
    return np.arange(0, stop + step / 2, step)


def test_running_readings():
    time = uniform_time(30e-9, 2e-12)
    out = 0.016 * np.sin(2 * np.pi * F_RF * time + 0.3) + 0.0004 * np.cos(2 * np.pi * F_LO * time)
    # an IF settling 0.5 mV over the window, and the LO at twice the tone, as the extracted core shows
    difference = (0.004 + 0.5e-3 * (time - 20e-9) / 20e-9 + 0.032 * np.sin(2 * np.pi * F_IF * time + 1.0)
                  + 0.07 * np.sin(2 * np.pi * F_LO * time) + 0.01 * np.cos(4 * np.pi * F_LO * time))
    result = running.readings(time, out, 1 + difference / 2, 1 - difference / 2, F_LO)
    assert result["conversion_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.005)
    assert result["leakage_v"] == pytest.approx(0.0004, rel=0.01)
    assert result["if_dc_v"] == pytest.approx(0.004, abs=1e-5)
    assert model.self_mixing_offset(result["leakage_v"], result["conversion_gain_db"]) == pytest.approx(0.0008, rel=0.01)


# offset

def test_mean_and_sigma_of_known_draws():
    mean, sigma = offset.statistics([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14 / 3))
    with pytest.raises(MeasurementError, match="no standard deviation"):
        offset.statistics([1.0])
    with pytest.raises(MeasurementError, match="not a number"):
        offset.statistics([1.0, math.nan])


HEADER = """* run at ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 
.temp 105
.param vdd=1.08
"""


def test_mismatch_header():
    lines = offset.mismatch_header(HEADER, 17).splitlines()
    assert lines == [
        "* run at ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs",
        ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch",
        ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch",
        ".lib /kit/models/cornerRES.lib res_wcs_mismatch",
        ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch",
        ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch",
        ".lib /kit/models/cornerDIO.lib dio_ss",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=17",
        ".temp 105",
        ".param vdd=1.08",
    ]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".lib /kit/models/cornerRES.lib res_wcs\n", ""), "cornerRES.lib 0 times"),
    (lambda text: text.replace("mos_ss\n.lib /kit/models/cornerMOShv", "mos_ss_mismatch\n.lib /kit/models/cornerMOShv"),
     "not a mos_ corner section"),
    (lambda text: text.replace("hbt_wcs", "res_wcs"), "not a hbt_ corner section"),
    (lambda text: text.replace(".option seed=1 \n", ""), "seed line 0 times"),
    (lambda text: text + ".option seed=2\n", "seed line 2 times"),
    (lambda text: text + ".lib /kit/models/cornerCAP.lib cap_typ\n", "cornerCAP.lib 2 times"),
])


def test_garbled_header_fails(garble, message):
    with pytest.raises(MeasurementError, match=message):
        offset.mismatch_header(garble(HEADER), 3)


def test_if_level_over_whole_lo_periods(tmp_path):
    time = uniform_time(5e-9, 10e-12)
    ripple = 0.05 * np.sin(2 * np.pi * F_LO * time) + 0.01 * np.cos(4 * np.pi * F_LO * time)
    ifp = 1.0 + 0.002 + ripple
    ifn = 1.0 - 0.001 - ripple
    rows = "\n".join(f" {t:.12e} {p:.12e} {n:.12e}" for t, p, n in zip(time, ifp, ifn))
    path = tmp_path / "offset_tran.txt"
    path.write_text(" time v(ifp) v(ifn)\n" + rows + "\n")
    assert offset.if_level(path, F_LO) == pytest.approx(0.003, abs=2e-6)
    with pytest.raises(MeasurementError, match="periods"):
        offset.if_level(path, F_LO, window=2.1e-9)


def test_missing_offset_record(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        offset.if_level(tmp_path / "offset_tran.txt", F_LO)


def test_offset_bench_fails_without_its_lo_frequency(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    assert offset.main() == 1
    assert "LO frequency not given" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert offset.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
