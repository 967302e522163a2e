"""Bench times and the results table, on small made-up signoff folders."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def make_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "post.log").write_text("x = 1\n")
    start = 1_700_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "post.log", (start + seconds, start + seconds))


def test_bench_times(tmp_path):
    make_run(tmp_path / "spec" / "noise" / "tt", 2)
    make_run(tmp_path / "spec" / "noise" / "ss_hot", 6)
    make_run(tmp_path / "spec" / "match" / "tt", 1)
    done = run("tools/bench_times.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| match | 1 | 1.0 | 1.0 | 1 |" in done.stdout
    assert "| noise | 2 | 4.0 | 6.0 | 8 |" in done.stdout


def test_bench_times_of_a_command_bench(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd x && python3 -m hoop.modelbench\n")
    (folder / "command.log").write_text("iip3_dbm = -12\n")
    start = 1_700_000_000
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (start + 300, start + 300))
    done = run("tools/bench_times.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| model | 1 | 300.0 | 300.0 | 300 |" in done.stdout
    (folder / "command.log").unlink()
    done = run("tools/bench_times.py", tmp_path)
    assert done.returncode == 1
    assert "no command.log" in done.stderr


def test_bench_times_without_runs(tmp_path):
    done = run("tools/bench_times.py", tmp_path)
    assert done.returncode == 1
    assert "no bench runs" in done.stderr


def test_bench_times_run_without_deck(tmp_path):
    make_run(tmp_path / "spec" / "noise" / "tt", 2)
    (tmp_path / "spec" / "noise" / "tt" / "run.sp").unlink()
    done = run("tools/bench_times.py", tmp_path)
    assert done.returncode == 1
    assert "no run.sp" in done.stderr


def results(tmp_path, rows, netlist="rf_core.spice"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n<!-- results table: written by tools/results_table.py -->\n"
                      "<!-- end of results table -->\n\ntail\n")
    # The model's rows, as the pending list holds them while the model is not built
    pending = tmp_path / "pending"
    pending.write_text("hoop:spec:iip3        no model yet\nhoop:spec:model_gain  no model yet\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / netlist).write_text("* rf_core\n")
    done = run("tools/results_table.py", tmp_path, "--run", "test run", "--readme", readme, "--pending", pending)
    return done, readme.read_text()


ALL_ROWS = [f"{name},{corner},{value},dB,schematic"
            for name, value in [("s11", -12), ("s11_stretch", -12), ("gain", 20), ("gain_typical", 20),
                                ("nf", 4), ("nf_stretch", 3.5), ("psr", 40), ("power", 13),
                                ("stability", 3), ("startup", 400), ("headroom", 60), ("headroom_mismatch", 45),
                                ("iip3_twotone", -14),
                                ("iip3_agreement", 0.3)]
            for corner in ["tt"]]


def test_results_table_worst_in_both_orders(tmp_path):
    rows = ALL_ROWS + ["gain,ss_hot flo=3.5e9,15.5,dB,schematic",
                       "gain,ss_hot flo=4.5e9,13.5,dB,schematic",
                       "nf,ff_cold,5.7,dB,schematic", "nf,ff_cold,5.2,dB,schematic"]
    done, text = results(tmp_path, rows)
    assert done.returncode == 0, done.stderr
    assert "| gain | at least 14 dB | 20 | **13.5** (unmet) | - | - | unmet |" in text
    assert "| nf | at most 5.5 dB | 4 | - | - | **5.7** (unmet) | unmet |" in text
    assert "| iip3 | at least -16 dBm | - | - | - | - | open, in signoff/pending |" in text
    assert "| iip3_twotone | at least -16 dBm | -14 | - | - | - | met |" in text
    assert "Figures from the extracted rf_core" in text
    assert text.endswith("tail\n")


def test_results_table_names_the_schematic(tmp_path):
    done, text = results(tmp_path, ALL_ROWS, netlist="rf_core.schematic.spice")
    assert done.returncode == 0, done.stderr
    assert "Figures from the schematic, test run." in text


def test_results_table_without_netlists(tmp_path):
    done, _ = results(tmp_path, ALL_ROWS, netlist="other.spice")
    assert done.returncode == 1
    assert "no netlist of rf_core" in done.stderr


def test_results_table_garbled_value(tmp_path):
    done, _ = results(tmp_path, ALL_ROWS + ["nf,ss_hot,nan-ish,dB,schematic"])
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_results_table_missing_row(tmp_path):
    done, _ = results(tmp_path, [row for row in ALL_ROWS if not row.startswith("psr,")])
    assert done.returncode == 1
    assert "psr" in done.stderr
