#!/usr/bin/env python3
"""Write the generated tables of doc/datasheet.md from signoff out folders and signoff/pending."""

import argparse
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings_table import InputError, read_values  # noqa: E402
from results_table import TableError, bound, limits, source  # noqa: E402

COMMAND = "make datasheet"
NOT_MEASURED = "not measured in this run"
PARAMETERS = {"flo": ("LO", 1e9, "GHz"), "sample": ("draw", 1, "")}

# results_table.source names what a run simulated, and the tables say it in short
SOURCES = {
    "the extraction of rf_core, bbamp and bias (capacitance only)": "extracted chain",
    "the extracted rf_core (capacitance only) with the bbamp and bias schematics": "extracted core",
    "the schematic": "schematic",
}
# signoff names a run "configured" once every listed cell is simulated from its layout
NETLISTS = {"layout": "extracted", "configured": "extracted chain"}

# short names of the sign-off rows; a row missing here is shown by its about text
LABELS = {
    "s11": "S11 at the RF pin, 3.1 to 4.8 GHz",
    "s11_stretch": "S11 at the RF pin, stretch",
    "gain": "conversion gain, LO 3.5, 4 and 4.5 GHz",
    "gain_typical": "conversion gain at tt",
    "nf": "LNA noise figure, 3.1 to 4.8 GHz",
    "nf_stretch": "LNA noise figure at tt, stretch",
    "psr": "supply rejection at 20 MHz, 50 draws",
    "iip3": "IIP3 of the chain, model",
    "power": "supply power, LO running",
    "model_gain": "model conversion gain less the transistors'",
    "stability": "Rollett K of the LNA, 0.1 to 20 GHz",
    "startup": "start-up after EN",
    "iip3_twotone": "IIP3 of the chain, two-tone transient",
}


@dataclass
class Figure:
    figure: str
    what: str
    unit: str
    worse: str = ""
    scale: float = 1.0
    times_vdd: bool = False


# Figures with no row of their own. worse is the direction in which a value is worse
# ("low" or "high"); a figure without one is shown as its range.
FIGURES = [
    Figure("model.gain_db", "conversion gain, model", "dB", "low"),
    Figure("model.layout_loss_db", "conversion gain lost in the drawn core, model", "dB", "high"),
    Figure("model.iip3_lo_dbm", "IIP3 of the chain, model, at each LO frequency", "dBm", "low"),
    Figure("model.lna_iip3_dbm", "IIP3 of the LNA alone, model from its sweep", "dBm", "low"),
    Figure("model.twotone_lna_iip3_dbm", "IIP3 of the LNA at OUT, pin-referred, two-tone transient", "dBm", "low"),
    Figure("model.nf_estimate_db", "noise figure of the chain, estimate from .noise", "dB", "high"),
    Figure("model.supply_coupling_db", "supply coupling to the baseband, model", "dB", "high"),
    Figure("convgain.i_vdd_ma", "supply power at the operating point, LO pins at their bias", "mW", "high",
           times_vdd=True),
    Figure("startup.off_vdd_na", "supply current with EN low", "nA", "high"),
]

# Quantities of the table by corner: a row name or a figure, with its label.
BY_CORNER = [
    ("gain", "conversion gain, worst LO (dB)"),
    ("model.gain_db", "conversion gain, model, worst LO (dB)"),
    ("iip3_twotone", "IIP3, two-tone transient, worst LO (dBm)"),
    ("iip3", "IIP3, model (dBm)"),
    ("nf", "LNA noise figure, worst in band (dB)"),
    ("model.nf_estimate_db", "chain noise figure, estimate (dB)"),
    ("psr", "supply rejection, worst draw (dB)"),
    ("power", "power, LO running (mW)"),
    ("convgain.i_vdd_ma", "power at the operating point (mW)"),
    (Figure("convgain.i_vdd_ma", "", "mA"), "supply current, EN high (mA)"),
    (Figure("convgain.v_blo", "", "V"), "LO pin bias VBLO (V)"),
    (Figure("convgain.v_bb_cm", "", "V"), "baseband common mode (V)"),
    ("startup", "start-up after EN (ns)"),
    (Figure("startup.ramp_settle_ns", "", "ns", "high"), "settling after a 500 ns supply ramp with EN high, from its end (ns)"),
    ("startup.off_vdd_na", "supply current, EN low (nA)"),
    (Figure("startup.off_iref_v", "", "mV", scale=1e3), "IREF pin, EN low (mV)"),
    (Figure("startup.off_lop_v", "", "uV", scale=1e6), "LOP and LON, EN low (uV)"),
    (Figure("startup.off_bbp_v", "", "V"), "BBP and BBN, EN low (V)"),
]

LAYOUT_CHECKS = ["drc", "lvs", "pex", "faults"]

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$", re.MULTILINE)


@dataclass
class Value:
    corner: str
    place: str
    value: float
    source: str


def markers(block):
    return f"<!-- {block}: written by {COMMAND} (tools/datasheet.py) -->", f"<!-- end of {block} -->"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except ValueError as problem:
        raise TableError(f"{path}: {problem}") from None


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return report["verdict"], report["checks"], items, spec.get("notes", []), report.get("figures", {})
    except (ValueError, KeyError, TypeError) as problem:
        raise TableError(f"{path}: not a signoff report ({problem!r})") from None


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        name, _, rest = key.partition(":")
        if rest.startswith("spec:") and fnmatch.fnmatch(config, name) and fnmatch.fnmatch(row, rest[5:]):
            return key, reason
    return None, None


def parameter_words(pairs, where):
    shown = []
    for name, number in pairs:
        label, scale, unit = PARAMETERS.get(name, (name, 1, ""))
        try:
            shown.append(f"{label} {float(number) / scale:g}" + (f" {unit}" if unit else ""))
        except ValueError:
            raise TableError(f"{where}: '{number}' of {name} is not a number") from None
    return ", ".join(shown)


def csv_place(where, corners, path):
    """(corner, 'LO 4.5 GHz, draw 6') from values.csv's 'ss_hot flo=4500000000.0 sample 6'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"{path}: unknown corner in '{where}'")
    pairs, rest = [], words[1:]
    while rest:
        if "=" in rest[0]:
            pairs.append(tuple(rest.pop(0).split("=", 1)))
        elif len(rest) > 1:
            pairs.append((rest.pop(0), rest.pop(0)))
        else:
            raise TableError(f"{path}: cannot read '{where}'")
    return words[0], parameter_words(pairs, path)


def folder_place(name, corners, path):
    """(corner, words) from a run folder such as ss_hot_flo_4500000000.0_sample_6."""
    corner = next((corner for corner in sorted(corners, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise TableError(f"{path}: run folder {name} is at no known corner")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise TableError(f"{path}: cannot read run folder {name}")
    return corner, parameter_words(list(zip(words[::2], words[1::2])), path)


def printed_figures(folder):
    """{name: text} of the `name = value` lines of a run, the post script's over the deck's.

    A command bench (the model) prints into command.log.
    """
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            found |= {name: (text, folder / log) for name, text in PRINTED.findall((folder / log).read_text())}
    return found


# The model bench runs the whole chain's transients beside the model, so these figures of
# it come from the transistors.
TRANSISTOR_FIGURES = {"model.twotone_iip3_dbm", "model.twotone_lna_iip3_dbm",
                      "model.transistor_gain_db", "model.supply_gain_db"}


def origin(figure, simulated):
    """model, or what the run simulated, for one figure."""
    if figure.startswith("model.") and figure not in TRANSISTOR_FIGURES:
        return "model"
    return simulated


class Run:
    """One signoff out folder with its configuration."""

    def __init__(self, out, limits_file, config_file):
        self.rows = limits(limits_file, config_file)
        self.name = read_toml(config_file).get("name", Path(config_file).stem)
        self.vdd = {corner["name"]: corner["vdd"] for corner in read_toml(limits_file).get("corner", [])}
        if not self.vdd:
            raise TableError(f"{limits_file}: no corners")
        self.out = out
        self.records = {}
        if out is None:
            return
        if not out.is_dir():
            raise TableError(f"{out}: folder not found")
        self.verdict, self.checks, self.items, self.notes, self.figures = read_report(self.out / "report.json")
        self.simulated = source(self.out)
        if self.simulated not in SOURCES:
            raise TableError(f"{self.out}: no short name for a run of {self.simulated}")
        self.short = SOURCES[self.simulated]
        self.records = self._records()

    def _records(self):
        path = self.out / "spec" / "values.csv"
        records = {}
        for record in read_values(path):
            if record["row"] not in self.rows:
                raise TableError(f"{path}: row {record['row']} is not in the limits")
            corner, place = csv_place(record["where"], self.vdd, path)
            made_by = origin(self.rows[record["row"]]["figure"], NETLISTS.get(record["netlist"], self.short))
            records.setdefault(record["row"], []).append(Value(corner, place, record["value"], made_by))
        return records

    def row_values(self, name):
        return self.records.get(name, [])

    def figure_values(self, figure):
        """Values of a figure, from a row that takes it or else from the runs' printed lines."""
        for name, row in self.rows.items():
            if row["figure"] == figure.figure and name in self.records:
                return [scaled(value, figure, self.vdd) for value in self.records[name]]
        bench, _, printed = figure.figure.partition(".")
        values = []
        for folder in sorted((self.out / "spec" / bench).glob("*")):
            if not folder.is_dir():
                continue
            found = printed_figures(folder).get(printed)
            if found is None:
                continue
            text, log = found
            try:
                number = float(text)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise TableError(f"{log}: {printed} is '{text}', not a number")
            corner, place = folder_place(folder.name, self.vdd, folder)
            made_by = origin(figure.figure, self.short)
            values.append(scaled(Value(corner, place, number, made_by), figure, self.vdd))
        return values

    def status(self, name):
        """signoff's own word for a row, from report.json."""
        if self.out is None:
            return f"no {self.name} out folder given"
        row = self.rows[name]
        values = self.row_values(name)
        if values:
            self._check_figure(name, values)
        if row.get("stretch"):
            said = [note for note in self.notes if note.startswith(f"stretch row {name},")]
            if said:
                return "stretch, " + said[0].split(",")[1].split()[0].rstrip(":")
            if values:
                raise TableError(f"{self.out / 'report.json'}: no word on stretch row {name}")
            return "stretch, not measured"
        item = self.items.get(name)
        if item is None:
            raise TableError(f"{self.out / 'report.json'}: no item for row {name}")
        if item["status"] == "pass":
            return "met"
        # signoff judges the values of a row that it cannot count under the item ROW/schematic
        stand_in = self.items.get(f"{name}/schematic")
        if not values:
            word = "not measured"
        elif stand_in is not None:
            word = f"item {name}/schematic " + ("met" if stand_in["status"] == "pass" else "missed")
        else:
            word = "missed"
        if item.get("pending"):
            return f"{word}, open (pending)"
        return f"**{word}**"

    def _check_figure(self, name, values):
        figure = self.figures.get(f"spec.{name}", self.figures.get(f"spec.{name}.schematic"))
        if figure is None:
            raise TableError(f"{self.out / 'report.json'}: no figure of row {name}, which values.csv holds")
        worst = pick(values, worse_of(self.rows[name])).value
        reported = figure["value"] if isinstance(figure, dict) else figure
        if not math.isclose(worst, reported, rel_tol=1e-6, abs_tol=1e-9):
            raise TableError(f"{self.out}: row {name} is {worst:g} in values.csv and {reported:g} in "
                             "report.json, so they are not from one run")


def scaled(value, figure, vdd):
    factor = figure.scale * (vdd[value.corner] if figure.times_vdd else 1)
    return Value(value.corner, value.place, value.value * factor, value.source)


def worse_of(row):
    return "low" if "min" in row else "high"


def pick(values, worse):
    """The worst of values; the first of equals."""
    if worse == "low":
        return min(values, key=lambda value: value.value)
    if worse == "high":
        return max(values, key=lambda value: value.value)
    raise TableError(f"no worst direction '{worse}'")


def number(value, unit=""):
    return f"{value:.4g}" + (f" {unit}" if unit else "")


def where(value):
    return value.corner + (f", {value.place}" if value.place else "")


def sources(values):
    return ", ".join(sorted({value.source for value in values}))


def characteristic(label, name, limit, values, unit, worse, bench, status):
    if not values:
        return f"| {label} | {name} | {limit} | {NOT_MEASURED} | {NOT_MEASURED} | - | - | {bench} | {status} |"
    typical = [value for value in values if value.corner == "tt"]
    worst = pick(values, worse)
    typical_text = number(pick(typical, worse).value, unit) if typical else "-"
    return (f"| {label} | {name} | {limit} | {typical_text} | {number(worst.value, unit)} | {where(worst)} | "
            f"{sources(values)} | {bench} | {status} |")


def characteristics(run, core, words, pending):
    lines = [
        f"Figures from {words} (signoff verdict {run.verdict}). In the from column, {run.short} means "
        f"{run.simulated}, and model means the model bench. The typical column is the worst over the LO "
        "frequencies and draws at tt. The worst column is the worst over every corner, and the next one "
        "names its run.",
        "",
        "| parameter | row | limit | typical (tt) | worst | worst at | from | bench | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    open_rows = []
    for owner in (run, core):
        for name, row in owner.rows.items():
            label = LABELS.get(name, row.get("about", name))
            bench = row["figure"].partition(".")[0]
            shown = name
            if owner is not run:
                label, shown = f"{label}, {owner.name} sign-off", f"{owner.name}: {name}"
            status = owner.status(name)
            lines.append(characteristic(label, shown, bound(row), owner.row_values(name), row.get("unit", ""),
                                        worse_of(row), bench, status))
            key, reason = pending_reason(pending, owner.name, name)
            if key:
                open_rows.append(f"- `{key}`: {reason}")
    for figure in FIGURES:
        values = run.figure_values(figure)
        lines.append(characteristic(figure.what, f"`{figure.figure}`", "none", values, figure.unit, figure.worse,
                                    figure.figure.partition(".")[0], "no limit"))
    lines += ["", "Rows on the pending list, each with its reason:", ""]
    lines += open_rows or ["- none"]
    return lines


def corner_cell(values, corner, worse):
    here = [value for value in values if value.corner == corner]
    if not here:
        return "-"
    if worse:
        return number(pick(here, worse).value)
    least, greatest = min(value.value for value in here), max(value.value for value in here)
    if number(least) == number(greatest):
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def by_corner(run, words):
    corners = list(run.vdd)
    lines = [
        f"Each cell is the worst over the LO frequencies and draws of that corner, from {words}. "
        "A dash is a corner at which the figure was not run.",
        "",
        "| quantity | " + " | ".join(corners) + " | from | bench |",
        "|---|" + "---|" * len(corners) + "---|---|",
        "| VDD (V) | " + " | ".join(f"{run.vdd[corner]:g}" for corner in corners) + " | corner | - |",
    ]
    figures = {figure.figure: figure for figure in FIGURES}
    for key, label in BY_CORNER:
        if isinstance(key, Figure):
            figure, values, worse = key, run.figure_values(key), key.worse
        elif key in run.rows:
            figure, values, worse = None, run.row_values(key), worse_of(run.rows[key])
        elif key in figures:
            figure = figures[key]
            values, worse = run.figure_values(figure), figure.worse
        else:
            continue
        bench = (figure.figure if figure else run.rows[key]["figure"]).partition(".")[0]
        if values:
            cells = [corner_cell(values, corner, worse) for corner in corners]
            made_by = sources(values)
        else:
            cells = ["not measured"] * len(corners)
            made_by = "-"
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {made_by} | {bench} |")
    return lines


def layout(core, words):
    if core.out is None:
        return [f"No {core.name} out folder was given, so the drawn core's checks are {NOT_MEASURED}."]
    lines = [f"From {words}, the sign-off of the drawn core (signoff verdict {core.verdict}).", "",
             "| check | status | signoff reports |", "|---|---|---|"]
    for check in LAYOUT_CHECKS:
        items = core.checks.get(check, {}).get("items", [])
        if not items:
            lines.append(f"| {check} | {NOT_MEASURED} | - |")
        for item in items:
            text = item.get("text", "").replace("|", "/")
            lines.append(f"| {check} {item['name']} | {item['status']} | {text} |")
    areas = {name: figure for name, figure in core.figures.items() if name.endswith(".area_um2")}
    for name, figure in areas.items():
        value = figure["value"] if isinstance(figure, dict) else figure
        lines.append(f"| area of {name.partition('.')[0]} | figure {name} | {value:.0f} um2 |")
    return lines


def open_items(run, core, pending):
    shown = {pending_reason(pending, owner.name, name)[0]
             for owner in (run, core) for name in owner.rows}
    lines = [f"- `{key}`: {reason}" for key, reason in pending.items() if key not in shown]
    return lines or ["- none"]


def replace(text, block, lines, path):
    start, end = markers(block)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise TableError(f"{path}: needs one pair of {block} markers")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + "\n".join([start, "", *lines, "", end]) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="signoff out folder of hoop, e.g. build/signoff/hoop")
    parser.add_argument("--run", required=True, help="words naming the run, for the captions")
    parser.add_argument("--core", type=Path, help="signoff out folder of rf_core, e.g. build/signoff/rf_core")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/hoop.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/hoop.toml"))
    parser.add_argument("--core-limits", type=Path, default=Path("signoff/rf_core.limits.toml"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/rf_core.toml"))
    args = parser.parse_args(argv)

    try:
        run = Run(args.out, args.limits, args.config)
        core = Run(args.core, args.core_limits, args.core_config)
        pending = read_pending(args.pending)
        if not args.datasheet.is_file():
            raise TableError(f"{args.datasheet}: file not found")
        text = args.datasheet.read_text()
        text = replace(text, "characteristics", characteristics(run, core, args.run, pending), args.datasheet)
        text = replace(text, "corners", by_corner(run, args.run), args.datasheet)
        text = replace(text, "layout", layout(core, args.run), args.datasheet)
        text = replace(text, "open items", open_items(run, core, pending), args.datasheet)
    except (TableError, InputError, OSError, KeyError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
