"""Supply coupling at 20 MHz: the paths of the supply-path table, summed, beside the chain's own gain."""

import math
import re

import numpy as np

from hoop import MeasurementError, model, wrdata
from hoop.modelbench import spice
from hoop.psr import PSR_FREQUENCY

STATES = ("lo_high", "lo_low")
LOADS_SUPPLY = "vdd_loads"
BLEED_SUPPLY = "vdd_bleed"
PATHS = ("lna", "bleed", "vbp", "vbm", "loads", "bbamp")
NODES = ("out", "vbp", "vbpc", "vbm", "vblo")

# the paths deck with every supply rippled must match the chain's own deck
SPLIT_TOLERANCE = 1e-3

# a path that is exactly zero (the bbamp without mismatch) prints at this floor
FLOOR_DB = -200.0

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def _show(name, value):
    print(f"{name} = {value:.7g}")


def split_supplies(text, cells=("rf_core", "mixer")):
    """The cells with the mixer's loads on vdd_loads and its bleed on vdd_bleed, and how many of each.

    The loads are every rppd between VDD and IFP or IFN, the bleed every PMOS whose gate is
    VBP or VBPC (M6 and M6C, bulk included). Both nets are global, so that a deck drives them
    without a change to the ports of rf_core.
    """
    lines = text.splitlines()
    inside = None
    loads = bleed = 0
    for number, line in enumerate(lines):
        opening = SUBCIRCUIT.match(line)
        if opening:
            inside = opening.group(1).lower()
            continue
        if ENDS.match(line):
            inside = None
            continue
        fields = line.split()
        if inside not in cells or len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        nodes = [field.upper() for field in fields[1:5]]
        model_name = fields[4].lower() if fields[4].lower() == "rppd" else fields[5].lower()
        if model_name == "rppd" and "VDD" in nodes[:2] and {"IFP", "IFN"} & set(nodes[:2]):
            supply, count = LOADS_SUPPLY, 2
            loads += 1
        elif model_name == "sg13_lv_pmos" and nodes[1] in ("VBP", "VBPC"):
            supply, count = BLEED_SUPPLY, 4
            bleed += 1
        else:
            continue
        fields[1:1 + count] = [supply if field.upper() == "VDD" else field for field in fields[1:1 + count]]
        lines[number] = " ".join(fields)
    if not loads or not bleed:
        raise MeasurementError(
            f"found {loads} load resistors and {bleed} bleed devices in {' or '.join(cells)}, "
            "so the supply paths can't be split")
    return f".global {LOADS_SUPPLY} {BLEED_SUPPLY}\n" + "\n".join(lines) + "\n", loads, bleed


def _phasor(path, names):
    data = wrdata.read(path, require=names)
    freq = wrdata.scale(data)
    if freq.size != 1 or abs(freq[0] - PSR_FREQUENCY) > 1e-6 * PSR_FREQUENCY:
        raise MeasurementError(f"{path}: expected one point at {PSR_FREQUENCY:g} Hz")
    return [complex(wrdata.vector(data, name, path)[0]) for name in names]


def baseband(path):
    bbp, bbn = _phasor(path, ["v(bbp)", "v(bbn)"])
    return bbp - bbn


def path_gains(whole, nodes, transfers, bleed, loads, bbamp):
    """Each path as a complex gain from VDD to BBP-BBN, and the rest that no path holds.

    whole is the baseband and nodes the ripple of OUT, VBP, VBPC, VBM and VBLO with every supply
    rippled, transfers the baseband with one of those nodes driven and the others held. A node
    path is its ripple times its transfer, the PMOS biases taking their error against VDD and
    the NMOS biases their whole ripple. bleed, loads and bbamp are the baseband with only that
    supply rippled and the nodes held (the bleed's gates following it). By superposition the
    paths and the rest add up to whole.
    """
    missing = [name for name in NODES if name not in nodes or name not in transfers]
    if missing:
        raise MeasurementError(f"no ripple or transfer for {', '.join(missing)}")
    paths = {
        "lna": transfers["out"] * nodes["out"],
        "bleed": bleed,
        "vbp": transfers["vbp"] * (nodes["vbp"] - 1) + transfers["vbpc"] * (nodes["vbpc"] - 1),
        "vbm": transfers["vbm"] * nodes["vbm"] + transfers["vblo"] * nodes["vblo"],
        "loads": loads,
        "bbamp": bbamp,
    }
    rest = whole - sum(paths.values())
    return paths, rest


def _db(gain):
    return model.db(abs(gain)) if abs(gain) > 10 ** (FLOOR_DB / 20) else FLOOR_DB


def worst(gains_db):
    """The state with the largest gain in dB."""
    if not gains_db:
        raise MeasurementError("no LO state given")
    return max(gains_db, key=gains_db.get)


def _state_paths(folder, state):
    whole_path = folder / f"supply_{state}_all.txt"
    values = _phasor(whole_path, ["v(bbp)", "v(bbn)"] + [f"v({name})" for name in NODES])
    whole = values[0] - values[1]
    nodes = dict(zip(NODES, values[2:]))
    transfers = {name: baseband(folder / f"supply_{state}_from_{name}.txt") for name in NODES}
    own = {name: baseband(folder / f"supply_{state}_{name}.txt") for name in ("bleed", "loads", "bbamp")}
    return path_gains(whole, nodes, transfers, **own)


def coupling(corner):
    """Supply coupling of the model and of the chain at 20 MHz, LO held in each state."""
    netlist, loads, bleed = split_supplies(corner.netlist.read_text())
    split = corner.folder / "cells_split_supply.spice"
    split.write_text(netlist)
    spice.simulate(corner, "supply_paths", "supply_paths.sp", netlist=split)
    spice.simulate(corner, "supply_chain", "supply_chain.sp", flat=False)

    results = {"states": {}}
    model_db, chain_db = {}, {}
    for state in STATES:
        paths, rest = _state_paths(corner.folder, state)
        chain = baseband(corner.folder / f"supply_{state}_chain.txt")
        whole = rest + sum(paths.values())
        if abs(whole - chain) > SPLIT_TOLERANCE * abs(chain):
            raise MeasurementError(
                f"with {state} the split supplies give {model.db(abs(whole)):.3f} dB and the chain "
                f"{model.db(abs(chain)):.3f} dB, so the split changed the circuit")
        model_db[state] = model.supply_coupling_db(paths.values())
        chain_db[state] = model.db(abs(chain))
        results["states"][state] = {"paths": paths, "rest": rest, "chain": chain,
                                    "model_db": model_db[state], "chain_db": chain_db[state]}

    model_state = worst(model_db)
    chain_state = worst(chain_db)
    chosen = results["states"][model_state]
    results.update(supply_coupling_db=model_db[model_state], supply_gain_db=chain_db[chain_state],
                   model_state=model_state, chain_state=chain_state)
    for name, gain in chosen["paths"].items():
        results[f"supply_{name}_db"] = _db(gain)
        results[f"supply_{name}_deg"] = math.degrees(np.angle(gain))
    results["supply_rest_db"] = _db(chosen["rest"])

    _show("supply_coupling_db", results["supply_coupling_db"])
    _show("supply_gain_db", results["supply_gain_db"])
    print(f"# model worst with {model_state}, chain worst with {chain_state}")
    for name in PATHS:
        _show(f"supply_{name}_db", results[f"supply_{name}_db"])
        _show(f"supply_{name}_deg", results[f"supply_{name}_deg"])
    _show("supply_rest_db", results["supply_rest_db"])
    print(f"# paths with {model_state}, rest is the chain of the same deck less the paths")
    print(f"# {loads} load resistors and {bleed} bleed devices on their own supplies")
    return results
