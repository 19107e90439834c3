import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, read_table

BEYOND_V = 0.1
CORNER_VDDH = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}


def excursion(t, v, rail, direction):
    """Peak beyond a rail (+1 above, -1 below) and the time spent more than 0.1 V beyond it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v):
        raise MeasureError("a waveform needs at least two samples of time and voltage")
    beyond = direction * (v - rail)
    outside = beyond > BEYOND_V
    widths = np.diff(t)
    # a step counts when either end lies outside, half when only one does
    share = 0.5 * (outside[:-1].astype(float) + outside[1:].astype(float))
    return float(np.max(beyond)), float(np.sum(widths * share))


def pin_table(runs):
    """Excursions of WE and CE beyond VDDH and VSS in each corner's pulse, and the IREF pin in settle."""
    rows = []
    for corner, vddh in CORNER_VDDH.items():
        pulse = Path(runs) / "pulse" / corner / "pulse.txt"
        wave = read_table(pulse, ["time", "we", "ce", "iref"])
        up = wave["time"] > wave["time"][-1] * 0.05
        row = {"corner": corner}
        for pin in ("we", "ce"):
            high, high_time = excursion(wave["time"][up], wave[pin][up], vddh, +1)
            low, low_time = excursion(wave["time"][up], wave[pin][up], 0.0, -1)
            row[f"{pin}_above_vddh_v"], row[f"{pin}_above_ns"] = high, high_time * 1e9
            row[f"{pin}_below_vss_v"], row[f"{pin}_below_ns"] = low, low_time * 1e9
        settle = read_table(Path(runs) / "settle" / corner / "settle.txt", ["time", "pd", "x"])
        released = settle["pd"] < 0.5 * np.max(settle["pd"])
        if not np.any(released):
            raise MeasureError(f"settle at {corner}: PD is never released")
        row["x_min_v"] = float(np.min(settle["x"][released]))
        row["x_max_v"] = float(np.max(settle["x"][released]))
        row["iref_ua"] = float(np.median(wave["iref"])) * 1e6
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a whole run")
    try:
        rows = pin_table(parser.parse_args().runs)
    except MeasureError as error:
        print(f"pins: {error}", file=sys.stderr)
        sys.exit(1)
    for row in rows:
        print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}" for key, value in row.items()))


if __name__ == "__main__":
    main()
