"""The committed leaf schematics are exactly what design/cells.py writes."""

import importlib.util
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parent.parent / "design"


def load_cells():
    spec = importlib.util.spec_from_file_location("cells", DESIGN / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["lna", "mixer", "bbamp", "bias"])
def test_schematic_is_generated(tmp_path, name):
    cells = load_cells()
    ports, devices = cells.CELLS[name]()
    cells.write(tmp_path / f"{name}.sch", ports, devices)
    assert (tmp_path / f"{name}.sch").read_text() == (DESIGN / f"{name}.sch").read_text(), \
        f"design/{name}.sch differs from design/cells.py; run make schematics"
