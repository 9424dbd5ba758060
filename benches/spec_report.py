"""The spec rows of one cell, at every corner where signoff measured them, as a report.

Reads a signoff configuration (its benches, spec rows, corners and faults) and the
values.csv that `signoff run CONFIG` leaves in build/signoff/NAME/spec/, and writes a
Markdown table of every row of the cell with its limit and the value at each place
where it was measured. A row of the cell that lacks a value at a corner it runs at
(its `corners`, else every corner of the configuration), a value at a place that is
not a corner of the configuration, or a line of values.csv that cannot be read is
an error, and nothing is written.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ReportError(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"configuration {path}: {error}") from None


def read_values(path):
    """[(row, where, value, unit, netlist)] in the file's order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ReportError(f"values {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise ReportError(f"values {path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ReportError(f"values {path}, line {number}: {len(line)} fields, not "
                              f"{len(COLUMNS)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"values {path}, line {number}: '{text}' is not a number")
        values.append((row, where, value, unit, netlist))
    return values


def limit_text(row):
    if row.get("stretch"):
        return "none (recorded)"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise ReportError(f"row {row['name']} has no limit and is not a stretch row")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def collect(config, values, cell):
    """(rows of the cell, places in order, {(row, place): value}, netlists)."""
    rows = [row for row in config.get("spec", []) if row.get("cell") == cell]
    if not rows:
        raise ReportError(f"the configuration has no spec row for {cell}")
    corners = [corner["name"] for corner in config.get("corner", [])]
    names = {row["name"] for row in rows}
    places, found, netlists = [], {}, set()
    for name, where, value, _, netlist in values:
        if name not in names:
            continue
        if where.split()[0] not in corners:
            raise ReportError(f"row {name} was measured at '{where}', which is not a corner "
                              "of the configuration")
        if (name, where) in found:
            raise ReportError(f"row {name} has two values at {where}")
        if where not in places:
            places.append(where)
        found[(name, where)] = value
        netlists.add(netlist)
    for row in rows:
        measured = {where.split()[0] for name, where in found if name == row["name"]}
        if not measured:
            raise ReportError(f"row {row['name']} has no value")
        absent = [corner for corner in row.get("corners", corners) if corner not in measured]
        if absent:
            raise ReportError(f"row {row['name']} has no value at {', '.join(absent)}")
    return rows, places, found, netlists


def report(config, values, cell, config_path, values_path, command):
    rows, places, found, netlists = collect(config, values, cell)
    benches = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            benches.append(bench)
    defined = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [bench for bench in benches if bench not in defined]
    if missing:
        raise ReportError(f"no [[bench]] named {', '.join(missing)}")
    failing = [(row["name"], where) for row in rows for where in places
               if (row["name"], where) in found and not row.get("stretch")
               and not met(row, found[(row["name"], where)])]

    corners = [corner["name"] for corner in config.get("corner", [])]
    where = (f"the {len(places)} corners of the configuration" if places == corners
             else f"{len(places)} places")
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             f"# Sign-off rows of {cell}", "",
             f"`signoff run {config_path}` judged {len(rows)} rows of `{cell}` from "
             f"{len(benches)} benches at {where}, on the netlists that its "
             f"`{values_path}` names {', '.join(sorted(netlists))}. "
             + ("Every row was met at every place." if not failing
                else f"{len(failing)} values were outside their limits."), "",
             "| bench | runs |", "|---|---|"]
    for bench in benches:
        entry = defined[bench]
        runs = entry.get("deck") or entry.get("command")
        lines.append(f"| `{bench}` | `{runs}` |")
    lines += ["", "| row | limit | " + " | ".join(places) + " |",
              "|---|---|" + "---|" * len(places)]
    for row in rows:
        cells = []
        for where in places:
            value = found.get((row["name"], where))
            cells.append("not measured" if value is None else f"{value:.4g}"
                         + ("" if row.get("stretch") or met(row, value) else " (outside)"))
        lines.append(f"| `{row['name']}` | {limit_text(row)} | " + " | ".join(cells) + " |")
    names = {row["name"] for row in rows}
    faults = [fault for fault in config.get("fault", [])
              if fault.get("fails", "").removeprefix("spec:") in names]
    if faults:
        lines += ["", "Planted faults that the faults check runs against these rows:", ""]
        for fault in faults:
            lines.append(f"- `{fault['name']}` (`{fault['patch']}`) must fail "
                         f"`{fault['fails'].removeprefix('spec:')}`.")
    return "\n".join(lines) + "\n", failing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/spec_report.py")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--values", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--report", type=Path, required=True)
    arguments = parser.parse_args(argv)
    command = (f"python3 benches/spec_report.py --config {arguments.config} --values "
               f"{arguments.values} --cell {arguments.cell} --report {arguments.report}")
    try:
        config = read_config(arguments.config)
        values = read_values(arguments.values)
        text, failing = report(config, values, arguments.cell, arguments.config,
                               arguments.values, command)
    except ReportError as error:
        print(f"spec_report: {error}", file=sys.stderr)
        return 1
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    print(f"spec_report: wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
