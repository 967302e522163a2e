"""Decks of the model bench, written from signoff's header and cells and run by ngspice."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hoop import MeasurementError, wrdata

ROOT = Path(__file__).resolve().parents[2]
TOP_LEVEL = ROOT / "design" / "hoop_rx.spice"
DECKS = ROOT / "benches" / "model"
SCHEMATIC_CORE = [ROOT / "design" / "rf_core.spice",
                  ROOT / "build" / "xschem" / "lna.spice",
                  ROOT / "build" / "xschem" / "mixer.spice"]

# ngspice prints these where a run went wrong but still exits 0
LOG_ERRORS = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"can't find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
]


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    flo: float | None


def _setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the model bench runs under signoff")
    return value


def corner_from_environment():
    header = Path(_setting("SIGNOFF_HEADER"))
    netlist = Path(_setting("SIGNOFF_NETLIST"))
    folder = Path(_setting("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
    try:
        vdd = float(_setting("SIGNOFF_VDD"))
        flo = float(os.environ["SIGNOFF_FLO"]) if os.environ.get("SIGNOFF_FLO") else None
    except ValueError as problem:
        raise MeasurementError(f"a SIGNOFF setting is not a number: {problem}") from None
    return Corner(_setting("SIGNOFF_CORNER"), vdd, header, netlist, folder, flo)


def _without_includes(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().lstrip().startswith(".include"))


def _subcircuit(text, name):
    """Lines of one .subckt block, and the text without it."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.search(text)
    if not found:
        raise MeasurementError(f"no .subckt {name} in the netlist")
    return found.group(0), text[:found.start()] + text[found.end():]


def top_level():
    """design/hoop_rx.spice without its includes, since the cells come from signoff."""
    if not TOP_LEVEL.is_file():
        raise MeasurementError(f"{TOP_LEVEL}: file not found")
    return _without_includes(TOP_LEVEL.read_text())


def flattened():
    """The body of hoop_rx at the top level, VSS on ground, so that a bench reaches OUT and the IF nets."""
    block, _ = _subcircuit(top_level(), "hoop_rx")
    lines = []
    for line in block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        lines.append(" ".join("0" if field.upper() == "VSS" else field for field in fields))
    if not lines:
        raise MeasurementError(f"{TOP_LEVEL}: hoop_rx places no instance")
    return "\n".join(lines)


def _as_subcircuit(text):
    """xschem writes a leaf netlisted on its own as a top level, with its .subckt lines commented."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\*\*\.(subckt|ends)\b", line, re.IGNORECASE):
            line = line[2:]
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def schematic_netlist(netlist, folder):
    """signoff's cells with rf_core swapped for its schematic, for the layout's gain loss."""
    missing = [str(path) for path in SCHEMATIC_CORE if not path.is_file()]
    if missing:
        raise MeasurementError(f"schematic netlists not found (run make): {', '.join(missing)}")
    _, others = _subcircuit(netlist.read_text(), "rf_core")
    parts = [others] + [_as_subcircuit(_without_includes(path.read_text())) for path in SCHEMATIC_CORE]
    path = folder / "cells_schematic.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def body(deck):
    """A deck of benches/model (or a path) without its title line or its includes."""
    path = DECKS / deck
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{path}: no title line")
    return _without_includes("\n".join(lines[1:]))


def with_parameters(deck_text, params):
    """The deck with the values of its own .param lines replaced."""
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(key)}=\S+", re.IGNORECASE | re.MULTILINE)
        deck_text, count = pattern.subn(lambda found: f"{found.group(1)}{key}={value:.9g}", deck_text)
        if count != 1:
            raise MeasurementError(f"deck has {count} .param lines setting {key}, not one")
    return deck_text


def write(corner, name, deck_text, params=None, flat=True, netlist=None, header=None):
    """Write NAME.sp in the run folder: header, cells, top level, parameters, then the deck."""
    parts = [f"* HOOP model bench, {name} at {corner.name}",
             f".include {header or corner.header}",
             f".include {netlist or corner.netlist}",
             top_level()]
    if flat:
        parts.append(flattened())
    parts.append(with_parameters(deck_text, params or {}))
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def run(path):
    """Run one deck in batch mode in its folder; its log is NAME.log."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise MeasurementError(f"{path.name}: ngspice exited {done.returncode}, see {log}")
    for pattern in LOG_ERRORS:
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            raise MeasurementError(f"{path.name}: {line.strip()} (see {log})")
    return log


def simulate(corner, name, deck, params=None, flat=True, netlist=None, header=None,
             record=None, scalars=()):
    """Write, run and read one deck: its wrdata record and its printed scalars."""
    log = run(write(corner, name, body(deck), params, flat, netlist, header))
    data = None
    if record:
        # each run keeps its own record, since the decks write under one name
        kept = corner.folder / f"{name}.txt"
        (corner.folder / record).replace(kept)
        data = wrdata.read(kept)
    values = wrdata.read_scalars(log, list(scalars)) if scalars else {}
    return data, values
