#!/usr/bin/env python3
"""Write the README's results table from a signoff run's spec/values.csv and signoff/pending."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
START = "<!-- results table: written by tools/results_table.py -->"
END = "<!-- end of results table -->"


class TableError(Exception):
    pass


def limits(*paths):
    """Rows of the locked limits and the project's own, by name."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in rows:
                raise TableError(f"{path}: row {row['name']} appears twice")
            rows[row["name"]] = row
    if not rows:
        raise TableError(f"no rows in {', '.join(map(str, paths))}")
    return rows


def source(out):
    """What the run simulated: the drawn core's extraction or its schematic."""
    netlists = Path(out) / "netlists"
    if all((netlists / f"{cell}.spice").is_file() for cell in ("rf_core", "bbamp", "bias")):
        return "the extraction of rf_core, bbamp and bias (capacitance only)"
    if (netlists / "rf_core.spice").is_file():
        return "the extracted rf_core (capacitance only) with the bbamp and bias schematics"
    if (netlists / "rf_core.schematic.spice").is_file():
        return "the schematic"
    raise TableError(f"{netlists}: no netlist of rf_core")


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst_by_corner(values_csv, rows):
    """The worst value of each row at each corner, over LO frequencies and samples."""
    path = Path(values_csv)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    worst = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            name, where = record["row"], record["where"]
            if name not in rows:
                raise TableError(f"{path}: row {name} is not in the limits")
            corner = where.split()[0]
            if corner not in CORNERS:
                raise TableError(f"{path}: unknown corner in '{where}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: value '{record['value']}' of {name} is not a number") from None
            pick = min if "min" in rows[name] else max
            key = (name, corner)
            worst[key] = pick(worst.get(key, value), value)
            # signoff names the netlists "schematic" while a listed cell is undrawn and
            # "configured" once every cell has its layout; the caption says which from netlists/
            if record["netlist"] not in ("schematic", "configured"):
                raise TableError(f"{path}: {name} at {where} is from '{record['netlist']}'")
    if not worst:
        raise TableError(f"{path}: no values")
    return worst


def pending_rows(path):
    open_rows = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"hoop:spec:(\S+)\s+(.*)", line)
        if match:
            open_rows[match[1]] = match[2]
    return open_rows


def table(rows, worst, open_rows, run, simulated):
    lines = [START, "",
             f"Figures from {simulated}, {run}. Each cell is the worst over the LO frequencies "
             "and mismatch draws of that corner. A dash is a corner where the row does not apply.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        cells = []
        missed = False
        for corner in CORNERS:
            value = worst.get((name, corner))
            if value is None:
                cells.append("-")
                continue
            fails = value < row["min"] if "min" in row else value > row["max"]
            missed |= fails
            cells.append(f"**{value:.4g}** (unmet)" if fails else f"{value:.4g}")
        if name in open_rows:
            status = "open, in signoff/pending"
        elif not any(cell != "-" for cell in cells):
            raise TableError(f"row {name} has no value and is not pending")
        elif row.get("stretch"):
            status = "stretch, unmet" if missed else "stretch, met"
        else:
            status = "unmet" if missed else "met"
        lines.append(f"| {name} | {bound(row)} | " + " | ".join(cells) + f" | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="signoff out folder, e.g. build/signoff/hoop")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's caption")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/hoop.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/hoop.toml"))
    args = parser.parse_args(argv)

    try:
        rows = limits(args.limits, args.config)
        worst = worst_by_corner(args.out / "spec" / "values.csv", rows)
        text = table(rows, worst, pending_rows(args.pending), args.run, source(args.out))
        readme = args.readme.read_text()
        if readme.count(START) != 1 or readme.count(END) != 1:
            raise TableError(f"{args.readme}: needs one pair of results-table markers")
        head, rest = readme.split(START)
        _, tail = rest.split(END)
        args.readme.write_text(head + text + tail)
    except (TableError, OSError, KeyError) as problem:
        print(f"results_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
