#!/usr/bin/env python3
"""Write doc/crossings.md from the signoff sim runs that `make crossings` leaves in build/crossings."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

COMMAND = "make crossings"
# signoff names a run "configured" once every listed cell is simulated from its layout
SOURCES = {"schematic": "schematic", "layout": "extraction", "configured": "extraction of rf_core, bbamp and bias"}
PARAMETERS = {"flo": ("LO", 1e9, "GHz")}


class InputError(Exception):
    pass


def read_config(path, seen=()):
    """Corners and rows of a configuration and its includes, which signoff takes from the project root."""
    path = Path(path)
    if path.resolve() in seen:
        return [], []
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise InputError(f"{path}: {problem}") from None
    corners, rows = [], []
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(other, (*seen, path.resolve()))
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def own_corners(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, ValueError) as problem:
        raise InputError(f"{path}: {problem}") from None


def passives(corner):
    kinds = [corner.get(part, "typical") for part in ("res", "cap", "hbt")]
    if len(set(kinds)) == 1:
        return kinds[0]
    return ", ".join(f"{part} {kind}" for part, kind in zip(("res", "cap", "hbt"), kinds))


def conditions(corner):
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives(corner)}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return " and ".join(bounds)


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def condition_words(where, corner, source):
    words = where.split()
    if not words or words[0] != corner:
        raise InputError(f"{source}: '{where}' is not a run at {corner}")
    shown = []
    for word in words[1:]:
        name, _, number = word.partition("=")
        if name in PARAMETERS:
            label, scale, unit = PARAMETERS[name]
            try:
                shown.append(f"{label} {float(number) / scale:g} {unit}")
            except ValueError:
                raise InputError(f"{source}: '{word}' is not a number") from None
        else:
            shown.append(word)
    return ", ".join(shown)


def read_log(path):
    """signoff's own words for each row, and its exit status, from the log that the Makefile keeps."""
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    last = lines[-1] if lines else ""
    match = re.fullmatch(r"exit (\d+)", last)
    if not match:
        raise InputError(f"{path}: the last line is '{last}', not the exit status")
    said = {}
    for line in lines:
        found = re.match(r"row (\S+), (.*?): (.*)", line)
        if found:
            said[found[1]] = (found[2], found[3])
    refusal = next((line for line in lines if line.startswith("SIGNOFF ERROR")), lines[-2] if len(lines) > 1 else "no output")
    return int(match[1]), said, refusal


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
        records = list(reader)
    for number, record in enumerate(records, start=2):
        if None in record.values() or None in record:
            raise InputError(f"{path}, line {number}: not five fields")
        try:
            value = float(record["value"])
        except ValueError:
            raise InputError(f"{path}, line {number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}, line {number}: value '{record['value']}' is not finite")
        if record["netlist"] not in SOURCES:
            raise InputError(f"{path}, line {number}: unknown netlist '{record['netlist']}'")
        record["value"] = value
    return records


def read_statuses(path):
    """{row text: status} from signoff's table.md, whose first column is the row's about text."""
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |"):
        raise InputError(f"{path}: not a signoff spec table")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise InputError(f"{path}: cannot read '{line}'")
        statuses[cells[0]] = cells[7]
    return statuses


def bench_results(folder, corner, bench, rows):
    """(lines, failures) of one run: a line for each value and a line for each row that has none."""
    exit_status, said, refusal = read_log(folder / f"{bench}.log")
    if exit_status > 1:
        return [], [(bench, "every row", refusal)]

    spec = folder / bench / "spec"
    if not (folder / bench).is_dir():
        raise InputError(f"{folder / bench}: run folder not found")
    records = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md")
    lines, failures = [], []
    for row in rows:
        if row.get("corners") and corner not in row["corners"]:
            continue
        text = row.get("about") or row["name"]
        status = statuses.get(text)
        if status is None:
            raise InputError(f"{spec / 'table.md'}: no line for row {row['name']}")
        found = [record for record in records if record["row"] == row["name"]]
        if not found:
            if not status.startswith("not measured"):
                raise InputError(f"{spec / 'values.csv'}: no value of row {row['name']}, which table.md calls '{status}'")
            word, reason = said.get(row["name"], ("", ""))
            if word != "not measured":
                raise InputError(f"{folder / (bench + '.log')}: no reason given for row {row['name']}")
            failures.append((bench, row["name"], reason))
            continue
        met = all(within(row, record["value"]) for record in found)
        if status.split()[0] != ("met" if met else "missed"):
            raise InputError(f"{spec / 'table.md'}: row {row['name']} is '{status}', and its values say otherwise")
        for record in found:
            source = SOURCES[record["netlist"]]
            if ("on the schematic" in status) != (source == "schematic"):
                raise InputError(f"{spec}: row {row['name']} is from the {source} in values.csv and '{status}' in table.md")
            if source == "schematic":
                source = core_source(spec.parent / "netlists")
            lines.append({
                "bench": bench, "row": row, "record": record, "source": source,
                "condition": condition_words(record["where"], corner, spec / "values.csv"),
                "met": within(row, record["value"]),
            })
    return lines, failures


def core_source(netlists):
    """signoff calls a run "schematic" while any cell is; the drawn core may still be extracted."""
    if all((netlists / f"{cell}.spice").is_file() for cell in ("rf_core", "bbamp", "bias")):
        return "extraction of rf_core, bbamp and bias"
    if (netlists / "rf_core.spice").is_file():
        return "extracted rf_core with the bbamp and bias schematics"
    if (netlists / "rf_core.schematic.spice").is_file():
        return "schematic"
    raise InputError(f"{netlists}: no netlist of rf_core")


def read_commit(runs):
    """The commit that the make target wrote beside its runs."""
    path = runs / "commit"
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    commit = path.read_text().strip()
    if not commit:
        raise InputError(f"{path}: empty")
    return commit


def status_words(line):
    stretch = line["row"].get("stretch")
    if line["met"]:
        return "met (stretch)" if stretch else "met"
    return "missed (stretch, gates nothing)" if stretch else "**MISSED**"


def document(runs, config, benches, commit):
    corners, rows = read_config(config)
    crossings = own_corners(config)
    if not crossings:
        raise InputError(f"{config}: no corner of its own")
    locked = [corner for corner in corners if corner not in crossings]

    table, failures = [], []
    for corner in crossings:
        folder = runs / corner["name"]
        if not folder.is_dir():
            raise InputError(f"{folder}: corner folder not found")
        for bench in benches:
            bench_rows = [row for row in rows if row.get("figure", "").startswith(bench + ".")]
            if not bench_rows:
                raise InputError(f"{config}: no row takes its figure from bench {bench}")
            lines, failed = bench_results(folder, corner["name"], bench, bench_rows)
            table += [line | {"corner": corner} for line in lines]
            failures += [(corner, *failure) for failure in failed]

    sources = sorted({line["source"] for line in table})
    missed = [line for line in table if not line["met"] and not line["row"].get("stretch")]
    names = [corner["name"] for corner in crossings]
    elsewhere = sorted({row["name"] for row in rows if row.get("corners") and not set(names) & set(row["corners"])
                        and row.get("figure", "").partition(".")[0] in benches})
    text = [
        f"Generated by `{COMMAND}` (tools/crossings_table.py) from commit {commit}; do not edit by hand.",
        "",
        "# HOOP at the crossings of its supply and temperature ranges",
        "",
        "The sign-off holds every row at the locked corners (" + ", ".join(corner["name"] for corner in locked) + "). "
        "The specification allows 1.08 to 1.32 V and -40 to 105 C, so each block's shortest bench and the supply "
        "bench are also run once, without mismatch draws, at the crossings of those ranges that the locked "
        "corners leave out: slow and cold at both supply ends, fast and hot at 1.08 V, and slow devices with "
        "best-case passives or fast devices with worst-case ones. The runs are made outside CI, one "
        "`signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0` for each corner and bench.",
        "",
        "| corner | process | supply | temperature | passives (res, cap, hbt) |",
        "|---|---|---|---|---|",
    ]
    text += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives(corner)} |"
             for corner in crossings]
    binding = [line for line in table if not line["row"].get("stretch")]
    stretch_missed = [line for line in table if not line["met"] and line["row"].get("stretch")]
    if not binding:
        summary = "No value of a binding row was measured."
    elif missed:
        summary = f"{len(missed)} of {len(binding)} values of binding rows miss their limits, marked MISSED below."
    else:
        summary = f"All {len(binding)} values of binding rows meet their limits."
    if stretch_missed:
        summary += f" {len(stretch_missed)} values miss a stretch row."
    text += [
        "",
        "## Results",
        "",
        f"Every figure below comes from the {' and the '.join(sources) or 'schematic'}, as the table of each run says. "
        "Each value is judged against the limit of the sign-off row it belongs to, and a stretch row gates nothing. "
        + (f"Rows that the sign-off holds at other corners alone ({', '.join(elsewhere)}) are left out. " if elsewhere else "")
        + summary,
        "",
        "| corner | conditions | bench | figure | at | value | row | limit | status | from |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for line in table:
        row, record = line["row"], line["record"]
        value = f"{record['value']:.4g}" + (f" {record['unit']}" if record["unit"] else "")
        figure = row["figure"].partition(".")[2]
        text.append(f"| {line['corner']['name']} | {conditions(line['corner'])} | {line['bench']} | {figure} | "
                    f"{line['condition'] or '-'} | {value} | {row['name']} | {limit(row)} | {status_words(line)} | {line['source']} |")
    text += ["", "## Benches that could not run", ""]
    if failures:
        text += ["| corner | conditions | bench | row | what signoff said |", "|---|---|---|---|---|"]
        text += [f"| {corner['name']} | {conditions(corner)} | {bench} | {row} | **could not run**: {reason.replace('|', '/')} |"
                 for corner, bench, row, reason in failures]
    else:
        text.append("Every bench ran at every crossing corner.")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the runs, e.g. build/crossings")
    parser.add_argument("--config", type=Path, default=Path("crossings/crossings.toml"))
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.md"))
    args = parser.parse_args(argv)

    try:
        text = document(args.runs, args.config, args.benches, read_commit(args.runs))
    except InputError as problem:
        print(f"crossings_table: {problem}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
