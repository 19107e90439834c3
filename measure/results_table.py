import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from measure.waves import MeasureError

START = "<!-- results table: written by measure/results_table.py from a run's values.csv, do not edit -->"
END = "<!-- end of results table -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CPU_START = "<!-- cpu table: written by measure/results_table.py from a run's folders, do not edit -->"
CPU_END = "<!-- end of cpu table -->"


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
            if not math.isfinite(value) or record["netlist"] not in ("schematic", "extracted", "model", "configured"):
                raise MeasureError(f"{path}: line {line} is not a finite figure of a known netlist")
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def number(value):
    return f"{value:.3g}" if value != 0 else "0"


STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def stop_reason(runs, bench):
    """What a bench that ran without giving a figure says about it: None when it has no run folders in the run."""
    folder = Path(runs) / bench
    logs = sorted(folder.glob("*/run.log")) if folder.is_dir() else []
    if not logs:
        return None
    for log in logs:
        found = STOP.search(log.read_text(errors="replace"))
        if found:
            return f"no value, ngspice stopped on a timestep at {float(found.group(1)) * 1e6:.3g} us in {log.parent.name}"
    return "no value"


def table_rows(rows, values, runs=None):
    """One line for each spec row: its limit, its worst figure over what the run holds, where and on what netlist.

    A row without figures reads "no value" where its bench has run folders in runs, and "not run" elsewhere."""
    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise MeasureError(f"figures of rows the configuration does not hold: {', '.join(unknown)}")
    lines = []
    for row in rows:
        if "max" not in row and "min" not in row:
            raise MeasureError(f"row {row['name']} has no limit")
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        scale, unit = (100.0, "%") if row.get("statistic") == "sigma/mean" and not row.get("unit") else (1.0, row.get("unit", ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row["project"] else "")
        if "max" in row and "min" in row:
            bound = f"{number(low * scale)} to {number(high * scale)} {unit}".strip()
        elif "max" in row:
            bound = f"at most {number(high * scale)} {unit}".strip()
        else:
            bound = f"at least {number(low * scale)} {unit}".strip()
        figures = values.get(row["name"])
        if not figures:
            reason = stop_reason(runs, row["figure"].split(".")[0]) if runs else None
            lines.append((name, bound, reason or "not run", "", ""))
            continue
        # the worst figure is the one with the least room to its nearer limit, negative when outside
        value, where, netlist = min(figures, key=lambda figure: min(figure[0] - low, high - figure[0]))
        met = low <= value <= high
        figure = f"{number(value * scale)} {unit}".strip() + ("" if met else ", missed")
        lines.append((name, bound, figure, where, netlist))
    return lines


def render(lines, run):
    text = [START, "", f"Figures from {run}. Each is the worst over the corners and samples that its row names.", "",
            "| row | limit | worst figure | where | netlist |", "|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text + ["", END])


def run_seconds(folder):
    """Time of one run: from its deck, or a command bench's command line, to the last file written there."""
    deck = folder / "run.sp"
    if not deck.is_file():
        deck = folder / "command.log.cmd"
    if not deck.is_file():
        raise MeasureError(f"{folder}: neither run.sp nor command.log.cmd")
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return last - deck.stat().st_mtime


def duration(seconds):
    whole = round(seconds)
    return f"{whole} s" if whole < 60 else f"{whole // 60} min {whole % 60} s"


def cpu_lines(spec):
    """Runs, time a run at tt (or at the one corner where the bench runs) and CPU minutes of each bench."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasureError(f"{spec}: no such folder")
    lines, total, count = [], 0.0, 0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {folder.name: run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()}
        if not runs:
            raise MeasureError(f"{bench}: no run folders")
        typical = [seconds for name, seconds in runs.items() if name == "tt" or name.startswith("tt_sample")]
        chosen = typical or list(runs.values())
        each = duration(sum(chosen) / len(chosen)) + (" a sample" if len(chosen) > 1 else "")
        if not typical:
            corner = next(iter(sorted(runs))).split("_sample")[0].split("_vdd")[0]
            each += f" at {corner} (not run at tt)"
        lines.append((bench.name, str(len(runs)), each, f"{sum(runs.values()) / 60:.1f}"))
        total += sum(runs.values())
        count += len(runs)
    if not lines:
        raise MeasureError(f"{spec}: no bench folders")
    lines.append(("whole run", str(count), "", f"{total / 60:.1f}"))
    return lines


def render_cpu(lines):
    text = [CPU_START, "", "| bench | runs | CPU time a run | CPU minutes in all |", "|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text + ["", CPU_END])


RST_START = ".. results table: written by measure/results_table.py from a run's values.csv, do not edit"
RST_END = ".. end of results table"


def render_rst(lines, run):
    """The same table as a reStructuredText list table, for the datasheet."""
    text = [RST_START, "", f"Figures from {run}. Each is the worst over the corners and samples that its row names.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - row", "     - limit", "     - worst figure", "     - where", "     - netlist"]
    for line in lines:
        text += [f"   * - {line[0]}"] + [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text + ["", RST_END])


def write_table(readme, table, start=START, end=END):
    readme = Path(readme)
    text = readme.read_text()
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise MeasureError(f"{readme}: no single table between the markers {start}")
    head, rest = text.split(start)
    readme.write_text(head + table + rest.split(end, 1)[1])


def main():
    parser = argparse.ArgumentParser(description="write the README's results table from a signoff run's values.csv")
    parser.add_argument("values", help="values.csv of a whole signoff run")
    parser.add_argument("run", help="the run that made the figures, as the table should name it")
    parser.add_argument("--config", default="signoff/stim_driver.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--runs", help="the run's spec folder, whose run folders give the CPU table")
    parser.add_argument("--datasheet", help="also the datasheet's table, in reStructuredText")
    arguments = parser.parse_args()
    try:
        if not arguments.run.strip():
            raise MeasureError("the run that made the figures is not named")
        lines = table_rows(read_rows(arguments.config), read_values(arguments.values), arguments.runs)
        write_table(arguments.readme, render(lines, arguments.run))
        if arguments.datasheet:
            write_table(arguments.datasheet, render_rst(lines, arguments.run), RST_START, RST_END)
        if arguments.runs:
            write_table(arguments.readme, render_cpu(cpu_lines(arguments.runs)), CPU_START, CPU_END)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
