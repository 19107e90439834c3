import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.dnl import code_table
from measure.model_records import linearity
from measure.waves import MeasureError, read_table

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLORS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}


def corner_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def sample_currents(runs, corner):
    """Sink current at every code, one row a mismatch sample, from the dnl runs of a corner."""
    folders = sorted((Path(runs) / "dnl").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"no dnl samples of {corner} under {runs}")
    rows = []
    for folder in folders:
        table = read_table(folder / "dnl.txt", ["code", "isink", "offset"])
        rows.append(code_table(table["code"], table["isink"], table["offset"])[1])
    return np.array(rows)


def save(figure, target, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_pulses(runs, target, label):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        wave = read_table(corner_folder(runs, "pulse", corner) / "pulse.txt", ["time", "iload"])
        axis.plot(wave["time"] * 1e6, wave["iload"] * 1e6, color=COLORS[corner], label=corner, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("electrode current (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, target, f"full-scale pulse at three corners, {label}")


def plot_linearity(runs, target, label):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        dnl, inl = linearity(sample_currents(runs, corner))
        dnl_axis.plot(np.arange(1, 64), np.max(np.abs(dnl), axis=0), color=COLORS[corner], label=corner)
        inl_axis.plot(np.arange(64), np.max(np.abs(inl), axis=0), color=COLORS[corner], label=corner)
    dnl_axis.set_ylabel("worst |DNL| (LSB)")
    inl_axis.set_ylabel("worst |INL| (LSB)")
    inl_axis.set_xlabel("code")
    dnl_axis.legend(fontsize=8)
    for axis in (dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    save(figure, target, f"DNL and INL against code, worst over the mismatch samples, {label}")


def plot_full_scale(runs, target, label):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        full = sample_currents(runs, corner)[:, -1] * 1e6
        axis.hist(full, bins=12, alpha=0.5, color=COLORS[corner],
                  label=f"{corner}: sigma/mean {100 * np.std(full, ddof=1) / np.mean(full):.2f} %")
    axis.set_xlabel("full-scale current (uA)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, target, f"full-scale current over the mismatch samples, {label}")


def plot_headroom(runs, target, label):
    wave = read_table(corner_folder(runs, "headroom", "slow_cold") / "headroom.txt", ["time", "iload", "we"])
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(wave["we"], wave["iload"] * 1e6, color=COLORS["slow_cold"])
    axis.axvline(0.6, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("WE voltage (V)")
    axis.set_ylabel("electrode current (uA)")
    axis.grid(alpha=0.3)
    save(figure, target, f"full-scale current against headroom, slow_cold, {label}")


def plot_settle(runs, target, label):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        wave = read_table(corner_folder(runs, "settle", corner) / "settle.txt", ["time", "iload", "pd"])
        falls = np.flatnonzero((wave["pd"][:-1] > 0.5 * wave["pd"].max()) & (wave["pd"][1:] <= 0.5 * wave["pd"].max()))
        if len(falls) == 0:
            raise MeasureError(f"settle at {corner}: PD is never released")
        release = wave["time"][falls[0]]
        axis.plot((wave["time"] - release) * 1e6, wave["iload"] * 1e6, color=COLORS[corner], label=corner)
    axis.set_xlim(-0.5, None)
    axis.set_xlabel("time after PD release (us)")
    axis.set_ylabel("electrode current (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, target, f"settling after power-down release, {label}")


PLOTS = {
    "pulse_corners.png": plot_pulses,
    "dnl_inl.png": plot_linearity,
    "fs_histogram.png": plot_full_scale,
    "headroom.png": plot_headroom,
    "settle.png": plot_settle,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a whole run")
    parser.add_argument("label", help="the run, as the plots name it")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name, plot in PLOTS.items():
            plot(arguments.runs, out / name, arguments.label)
    except MeasureError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
