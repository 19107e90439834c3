import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too few for a waveform")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of its header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, header.index(name.lower())] for name in names}


def crossings(t, y, level, direction):
    """Times where y crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    above = y > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + share * (t[index + 1] - t[index])


def mean_between(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return np.trapezoid(np.interp(grid, t, y), grid) / (stop - start)


def integral(t, y):
    """Running integral of y from the first sample."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    return np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A number as a deck writes it, with ngspice's scale suffixes (182u, 5n, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_stop_time(folder):
    """Stop time of the transient of the run's deck, run.sp, which must hold exactly one tran line."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    trans = [words for words in lines if words and words[0].lower() in ("tran", ".tran")]
    if len(trans) != 1:
        raise MeasureError(f"{path}: {len(trans)} tran lines, where one was expected")
    if len(trans[0]) < 3:
        raise MeasureError(f"{path}: the tran line has no stop time")
    return spice_number(trans[0][2])


def corner_value(name):
    """A corner parameter that signoff passes in the environment (SIGNOFF_VDD, SIGNOFF_VDDL)."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()}={text!r} is not a number") from None


def report(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no value")
        print(f"{name} = {value:.6g}")


def main(run):
    """Run a post script's body, and turn any measurement fault into a failing exit."""
    try:
        report(run())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
