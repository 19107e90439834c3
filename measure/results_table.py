import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from measure.waves import MeasureError

START = "<!-- results table: written by measure/results_table.py from a run's values.csv, do not edit -->"
END = "<!-- end of results table -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_rows(config):
    """Spec rows of a configuration and of the files it includes, included ones first."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += [dict(row, project=False) for row in read_rows(Path(included))]
    rows += [dict(row, project=True) for row in data.get("spec", [])]
    return rows


def read_values(path):
    """Figures of a run's values.csv, by row name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise MeasureError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
        values = {}
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: line {line} has no number in its value column") from None
            if not math.isfinite(value) or record["netlist"] not in ("schematic", "extracted", "model"):
                raise MeasureError(f"{path}: line {line} is not a finite figure of a known netlist")
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def number(value):
    return f"{value:.3g}" if value != 0 else "0"


def table_rows(rows, values):
    """One line for each spec row: its limit, its worst figure over what the run holds, where and on what netlist."""
    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise MeasureError(f"figures of rows the configuration does not hold: {', '.join(unknown)}")
    lines = []
    for row in rows:
        if ("max" in row) == ("min" in row):
            raise MeasureError(f"row {row['name']} has no single limit")
        upper = "max" in row
        limit = row["max"] if upper else row["min"]
        scale, unit = (100.0, "%") if row.get("statistic") == "sigma/mean" and not row.get("unit") else (1.0, row.get("unit", ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row["project"] else "")
        bound = f"{'at most' if upper else 'at least'} {number(limit * scale)} {unit}".strip()
        figures = values.get(row["name"])
        if not figures:
            lines.append((name, bound, "not run", "", ""))
            continue
        value, where, netlist = (max if upper else min)(figures, key=lambda figure: figure[0])
        met = value <= limit if upper else value >= limit
        figure = f"{number(value * scale)} {unit}".strip() + ("" if met else ", missed")
        lines.append((name, bound, figure, where, netlist))
    return lines


def render(lines, run):
    text = [START, "", f"Figures from {run}. Each is the worst over the corners and samples that its row names.", "",
            "| row | limit | worst figure | where | netlist |", "|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text + ["", END])


def write_table(readme, table):
    readme = Path(readme)
    text = readme.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise MeasureError(f"{readme}: no single results table between its markers")
    head, rest = text.split(START)
    readme.write_text(head + table + rest.split(END, 1)[1])


def main():
    parser = argparse.ArgumentParser(description="write the README's results table from a signoff run's values.csv")
    parser.add_argument("values", help="values.csv of a whole signoff run")
    parser.add_argument("run", help="the run that made the figures, as the table should name it")
    parser.add_argument("--config", default="signoff/stim_driver.toml")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()
    try:
        lines = table_rows(read_rows(arguments.config), read_values(arguments.values))
        write_table(arguments.readme, render(lines, arguments.run))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
