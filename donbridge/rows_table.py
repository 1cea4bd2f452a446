import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")


class RowsError(Exception):
    pass


def read_rows(paths):
    """Every [[spec]] row of the limits file and the project's configuration, in order."""
    rows = []
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path}: {error}") from None
        for row in table.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise RowsError(f"{path}: a [[spec]] row has no name or figure")
            rows.append(row)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RowsError("a row name appears twice")
    return rows


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise RowsError(f"{path}: {error}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RowsError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise RowsError(f"{path}: {line['row']} at {line['where']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def read_statuses(path):
    """{row: (status, text, pending)} from signoff's report.json, stretch rows from its notes."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RowsError(f"{path} has no spec check: {error}") from None
    statuses = {}
    for item in items:
        if item.get("status") not in ("pass", "fail"):
            raise RowsError(f"{path}: {item.get('name')} has status {item.get('status')!r}")
        statuses[item["name"]] = (item["status"], item.get("text", ""), bool(item.get("pending")))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match[1]] = ("pass" if match[2] == "met" else "fail", note, False)
    return statuses


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise RowsError(f"{row['name']} has neither min nor max")


def number(value):
    return f"{value:.4g}"


def status_text(row, status):
    passed, _, pending = status
    word = "met" if passed == "pass" else "missed"
    if row.get("stretch"):
        return f"{word} (stretch)"
    if passed == "fail" and pending:
        return "missed, pending"
    return word


def table(rows, values, statuses):
    known = {row["name"] for row in rows}
    strays = sorted(set(values) - known)
    if strays:
        raise RowsError(f"values for rows that no file defines: {', '.join(strays)}")
    lines = ["| Row | Limit | Unit | tt | ss | ff | Other points | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if name not in statuses:
            raise RowsError(f"{name} has no status in the report")
        cells = {corner: "" for corner in CORNERS}
        others = []
        for where, value in values.get(name, []):
            if where in cells:
                cells[where] = number(value)
            else:
                others.append(f"{where}: {number(value)}")
        if not values.get(name):
            if row.get("at"):
                others.append("not measured")
            for corner in row.get("corners", CORNERS):
                cells[corner] = "not measured"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {cells['tt']} | {cells['ss']} | "
                     f"{cells['ff']} | {'; '.join(others)} | {status_text(row, statuses[name])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every sign-off row with its figure at each point.")
    parser.add_argument("--run", required=True, help="folder of a whole signoff run (build/signoff/tx)")
    parser.add_argument("--label", required=True, help="the run's name and commit, printed in the text")
    parser.add_argument("--output", required=True)
    parser.add_argument("--limits", nargs="+", default=["signoff/tx.limits.toml", "signoff/tx.toml"])
    args = parser.parse_args(argv)
    run = Path(args.run)
    rows = read_rows(args.limits)
    body = table(rows, read_values(run / "spec" / "values.csv"), read_statuses(run / "report.json"))
    text = ("# Sign-off rows\n\n"
            f"Generated by `make rows` (donbridge/rows_table.py) from {args.label}. Each row is a "
            "[[spec]] row of signoff/tx.limits.toml or signoff/tx.toml, with its figure at every point that "
            "the run measured and the status that signoff gave it. Figures come from the schematic, the link "
            "model or the logic's own benches, as the row's bench says in the datasheet. The flow's rows come from "
            "the routed logic with its extracted parasitics, and nothing analog is drawn.\n\n" + body)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RowsError as error:
        print(f"rows: {error}", file=sys.stderr)
        sys.exit(1)
