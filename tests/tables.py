"""Helpers of the table tests: a copy of a made-up run, and the one line of a table."""

import shutil


def copy_runs(case, tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(case / "runs", runs)
    return runs


def line_of(text, *words):
    found = [line for line in text.splitlines() if all(word in line for word in words)]
    assert len(found) == 1, f"{words}: {found}"
    return found[0]
