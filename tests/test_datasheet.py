"""The datasheet's generated tables, on a made-up signoff out folder (tests/cases/datasheet)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, core=True):
    sheet = case / "datasheet.md"
    before = sheet.read_text()
    drawn = ["--core", case / "core"] if core else []
    done = subprocess.run(
        [sys.executable, "tools/datasheet.py", case / "out", "--run", "the test run", "--datasheet", sheet,
         "--pending", case / "pending", "--limits", case / "limits.toml", "--config", case / "config.toml",
         *drawn, "--core-limits", case / "core_limits.toml", "--core-config", case / "core_config.toml"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    text = sheet.read_text()
    if done.returncode:
        assert text == before
    return done, text


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start}: {found}"
    return found[0]


GAIN = ("| conversion gain, LO 3.5, 4 and 4.5 GHz | gain | at least 14 dB | 17.25 dB | 15.75 dB | "
        "ss_hot, LO 4.5 GHz | extracted core | convgain | met |")
NF = "| LNA noise figure, 3.1 to 4.8 GHz | nf | at most 5.5 dB | 3.75 dB | 5.25 dB | ss_hot | extracted core | noise | met |"


def test_known_answer(case):
    done, text = generate(case)
    assert done.returncode == 0, done.stderr
    assert "Figures from the test run (signoff verdict OPEN)." in text
    assert GAIN in text
    assert NF in text
    assert "| nf_stretch | at most 4 dB | 3.75 dB | 3.75 dB | tt | extracted core | noise | stretch, met |" in text
    assert "| iip3_twotone | at least -16 dBm | -12.5 dBm | -13.5 dBm | ss_hot, LO 3.5 GHz |" in text
    assert "| conversion gain, worst LO (dB) | 17.25 | 15.75 | extracted core | convgain |" in text
    assert "| chain noise figure, estimate (dB) | 11.5 | 13.25 | model | model |" in text
    assert "| `model.supply_coupling_db` | none | -17.5 dB | -16.25 dB | ss_hot | model | model | no limit |" in text
    assert ("| rf_core: s11 | at most -8 dB | -13.5 dB | -11.25 dB | ss_hot | extracted core | match | "
            "item s11/schematic met, open (pending) |") in text
    assert "- `hoop:spec:iip3`: the model bench is not built yet" in text
    assert "- `rf_core:spec:s11`: tool: the row counts as unmeasured" in text
    assert "- `model`: the model and its command bench are not built yet" in text
    assert "| drc rf_core | pass | no violation |" in text
    assert "| pex | not measured in this run | - |" in text
    assert "| area of rf_core | figure rf_core.area_um2 | 35126 um2 |" in text
    assert "Text between the tables stays." in text


def test_without_the_drawn_core(case):
    done, text = generate(case, core=False)
    assert done.returncode == 0, done.stderr
    assert line_of(text, "| S11 at the RF pin").endswith(
        "| not measured in this run | not measured in this run | - | - | match | no rf_core out folder given |")
    assert "No rf_core out folder was given" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(case, order):
    values = case / "out" / "spec" / "values.csv"
    header, *records = values.read_text().splitlines()
    values.write_text("\n".join([header, *records[::order]]) + "\n")
    done, text = generate(case)
    assert done.returncode == 0, done.stderr
    assert GAIN in text
    assert NF in text


@pytest.mark.parametrize("tt, ss_hot, worst", [("-17.5", "-16.25", "-16.25 dB | ss_hot"), ("-16.25", "-17.5", "-16.25 dB | tt")])
def test_highest_coupling_in_both_orders(case, tt, ss_hot, worst):
    for corner, coupling in (("tt", tt), ("ss_hot", ss_hot)):
        log = case / "out" / "spec" / "model" / corner / "run.log"
        log.write_text(f"supply_coupling_db = {coupling}\n")
    done, text = generate(case)
    assert done.returncode == 0, done.stderr
    assert f"| `model.supply_coupling_db` | none | {tt} dB | {worst} | model |" in line_of(text, "| supply coupling")


def test_missing_figures_are_not_measured(case):
    done, text = generate(case)
    assert done.returncode == 0, done.stderr
    iip3 = line_of(text, "| IIP3 of the chain, model |")
    assert ("| iip3 | at least -16 dBm | not measured in this run | not measured in this run | - | - | model | "
            "not measured, open (pending) |") in iip3
    gain = line_of(text, "| conversion gain, model |")
    assert "| not measured in this run | not measured in this run |" in gain
    assert "| conversion gain, model, worst LO (dB) | not measured | not measured | - | model |" in text


def test_unmet_row_off_the_pending_list(case):
    report = case / "out" / "report.json"
    report.write_text(report.read_text().replace('"name": "nf", "status": "pass"', '"name": "nf", "status": "fail"'))
    done, text = generate(case)
    assert done.returncode == 0, done.stderr
    assert line_of(text, "| LNA noise figure, 3.1 to 4.8 GHz |").endswith("| noise | **missed** |")


@pytest.mark.parametrize("file, old, new, message", [
    ("out/spec/values.csv", "5.25,dB", "5.2x,dB", "value '5.2x' is not a number"),
    ("out/spec/model/ss_hot/run.log", "= -16.25", "= -16.25.1", "supply_coupling_db is '-16.25.1', not a number"),
    ("out/report.json", '"verdict"', '"verdict" "OPEN"', "not a signoff report"),
    ("out/report.json", '"spec.nf": 5.25', '"spec.nf": 5.0', "row nf is 5.25 in values.csv and 5 in report.json"),
])
def test_garbled_input_fails(case, file, old, new, message):
    path = case / file
    path.write_text(path.read_text().replace(old, new, 1))
    done, _ = generate(case)
    assert done.returncode == 1
    assert message in done.stderr


@pytest.mark.parametrize("file", ["out/spec/values.csv", "out/report.json", "core/report.json", "pending"])
def test_missing_file_fails(case, file):
    (case / file).unlink()
    done, _ = generate(case)
    assert done.returncode == 1
    assert f"{file.rpartition('/')[2]}: file not found" in done.stderr


def test_missing_markers_fail(case):
    sheet = case / "datasheet.md"
    sheet.write_text(sheet.read_text().replace("<!-- end of corners -->\n", ""))
    done, _ = generate(case)
    assert done.returncode == 1
    assert "needs one pair of corners markers" in done.stderr


def test_transistor_figures_of_the_model_bench():
    sys.path.insert(0, str(ROOT / "tools"))
    import datasheet
    assert datasheet.origin("model.iip3_dbm", "extracted core") == "model"
    assert datasheet.origin("model.twotone_iip3_dbm", "extracted core") == "extracted core"
    assert datasheet.origin("convgain.gain_db", "schematic") == "schematic"
