"""Noise figure of a matched 3 dB pad simulated by ngspice, read by the noise post script."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "pad_3db.sp"
STANDARD_C = 290 - 273.15


def simulate(folder, circuit_c, pad_c):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = DECK.read_text().replace("@CIRCUIT@", f"{circuit_c:g}").replace("@PAD@", f"{pad_c:g}")
    (folder / "pad.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    post = subprocess.run([sys.executable, "-m", "hoop.post", "noise", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines() if " = " in line)
    return float(figures["nf_max_db"]), float(figures["nf_min_db"])


# A pad at 290 K has a noise figure equal to its loss, whatever the simulator's temperature.
@pytest.mark.parametrize("circuit_c", [-40, 27, 105])
def test_pad_at_standard_temperature(tmp_path, circuit_c):
    worst, best = simulate(tmp_path, circuit_c, STANDARD_C)
    assert worst == pytest.approx(3.0103, abs=0.002)
    assert best == pytest.approx(3.0103, abs=0.002)


# A hot pad adds more than its loss: F = 1 + (L - 1) T / 290 K, with L = 2.
def test_hot_pad(tmp_path):
    worst, _ = simulate(tmp_path, 105, 105)
    assert worst == pytest.approx(10 * math.log10(1 + (105 + 273.15) / 290), abs=0.002)
