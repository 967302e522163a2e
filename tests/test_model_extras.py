import math

import pytest

from hoop import MeasurementError, model
from hoop.modelbench import supply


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
