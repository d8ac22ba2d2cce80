"""Write the specification table of the datasheet from a sign-off run's spec/values.csv and spec/table.md."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- BEGIN TABLE: written by doc/tables.py; do not edit by hand -->"
END = "<!-- END TABLE -->"
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"logic", "flow"}


class TableError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and of the files it includes, by name, in their order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    rows = {}
    if "include" in data:
        rows |= rows_of(ROOT / data["include"])
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """Values of each row: a list of (corner, sample or None, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path}, line {number}: {len(fields)} fields, 5 expected")
            row, where, value, unit, netlist = fields
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
            if not match:
                raise TableError(f"{path}, line {number}: unreadable place {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}, line {number}: {value!r} is no number") from None
            sample = int(match[2]) if match[2] else None
            values.setdefault(row, []).append((match[1], sample, number_value, unit, netlist))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_status(path):
    """Status of each row of spec/table.md, keyed by its description."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise TableError(f"{path}: no table with a Status column")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unreadable line {line!r}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts)


def source(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    kinds = sorted(set(netlists))
    return ", ".join("extracted layout" if kind.startswith("extract") else kind for kind in kinds)


def table(rows, values, status):
    """Markdown lines of the specification table, one line a row in the configuration's order."""
    lines = ["| parameter | min | typ (tt) | max | unit | limit | worst at | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        about = row.get("about", name)
        found = values.get(name, [])
        state = status.get(about, "not run")
        if row.get("stretch") and "stretch" not in state:
            state += " (stretch)"
        if not found:
            lines.append(f"| {about} | | | | {row.get('unit', '')} | {limit_text(row)} | | | {state} |")
            continue
        numbers = [value for _, _, value, _, _ in found]
        typical = [value for corner, sample, value, _, _ in found if corner == "tt" and sample is None]
        if "max" in row:
            worst = max(found, key=lambda item: item[2])
        else:
            worst = min(found, key=lambda item: item[2])
        place = worst[0] + (f" sample {worst[1]}" if worst[1] is not None else "")
        lines.append(f"| {about} | {number(min(numbers))} | {number(typical[0]) if typical else ''} | {number(max(numbers))}"
                     f" | {found[0][3]} | {limit_text(row)} | {place} | {source(row, [item[4] for item in found])} | {state} |")
    return lines


def write(datasheet, lines, run):
    datasheet = Path(datasheet)
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{datasheet}: needs exactly one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = [BEGIN, f"Figures of {run}.", "", *lines, END]
    datasheet.write_text(head + "\n".join(body) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, with values.csv and table.md")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "foupipe.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args(argv)
    try:
        spec = Path(arguments.spec)
        lines = table(rows_of(arguments.config), read_values(spec / "values.csv"), read_status(spec / "table.md"))
        write(arguments.datasheet, lines, arguments.run)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
