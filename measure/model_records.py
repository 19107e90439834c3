import argparse
import csv
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from measure.model_bench import CODES, PERIOD, code_bits, model_line
from measure.waves import MeasureError, integral, read_table

DRAWS = 1000
SEED = 1
CHUNK = 100
TRAIN_PULSES = 10
TRAIN_PERIOD = 2e-3
TRAIN_RELEASE = 10e-6
PHASE_CHARGE_CYCLES = 20
DNL_LIMIT = 0.5


def fit_bits(codes, current):
    """Offset and one current a bit, least squares over the 64 codes of one sample."""
    codes = np.rint(np.asarray(codes, float)).astype(int)
    if not np.array_equal(np.sort(codes), np.arange(CODES)):
        raise MeasureError(f"expected codes 0 to {CODES - 1} once each, got {len(codes)} points")
    design = np.column_stack([np.ones(CODES), code_bits(codes)])
    solution, *_ = np.linalg.lstsq(design, np.asarray(current, float), rcond=None)
    return solution


def draw_bits(samples, draws=DRAWS, seed=SEED):
    """Bit currents drawn from the mean and covariance of the fitted samples, with a fixed seed."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[0] < samples.shape[1] + 1:
        raise MeasureError(f"{samples.shape[0]} samples are too few to fit a covariance of {samples.shape[1]} bits")
    rng = np.random.default_rng(seed)
    return rng.multivariate_normal(samples.mean(axis=0), np.cov(samples, rowvar=False), size=draws)


def linearity(current):
    """DNL and INL at every code, end-point fit, from the current at each code in order."""
    current = np.asarray(current, float)
    if current.shape[-1] != CODES:
        raise MeasureError(f"expected {CODES} codes, got {current.shape[-1]}")
    lsb = (current[..., -1] - current[..., 0]) / (CODES - 1)
    if not np.all(lsb > 0):
        raise MeasureError("full scale is not above zero scale")
    dnl = np.diff(current, axis=-1) / lsb[..., None] - 1
    inl = (current - current[..., :1]) / lsb[..., None] - np.arange(CODES)
    return dnl, inl


def linearity_deck(osdi, bits, vfit, timing):
    """One operating point holding every draw at every code, each sink at vfit on its own meter."""
    release = -(timing["wake_cycles"] + 1) * PERIOD
    lines = ["* model sink current at every code for each draw of the bit weights", f"vhigh vddh 0 3.3"]
    for draw, currents in enumerate(bits):
        parameters = {"iref": 8e-6, "ratio": 8e-6 / currents[0],
                      "weights": list(currents / currents[0]), "lambda": 0.0, "vknee": 0.1,
                      "vfit": vfit, "timing": timing}
        lines.append(model_line(parameters, release=release).replace(".model site ", f".model site{draw} "))
        for code in range(CODES):
            lines.append(f"v{draw}_{code} s{draw}_{code} 0 {vfit:.6g}")
            lines.append(f"n{draw}_{code} s{draw}_{code} vddh vddh 0 site{draw} code={code}")
    lines += [".control", f"pre_osdi {osdi}", "set filetype=ascii", "op", "write linearity.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ascii_raw(path):
    """Names and values of an ngspice ascii raw file of one operating point."""
    text = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    names = [line.split()[1] for line in text[start:start + count]]
    words = " ".join(text[values_at:]).split()
    if len(words) != count + 1:
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} variables")
    return dict(zip(names, (float(word) for word in words[1:])))


def model_currents(osdi, bits, vfit, timing):
    """Sink current of the Verilog-A model at every code, for each draw."""
    currents = np.empty((len(bits), CODES))
    with tempfile.TemporaryDirectory() as folder:
        for first in range(0, len(bits), CHUNK):
            chunk = bits[first:first + CHUNK]
            deck = Path(folder) / "linearity.sp"
            deck.write_text(linearity_deck(osdi, chunk, vfit, timing))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            if result.returncode != 0 or not (Path(folder) / "linearity.raw").is_file():
                raise MeasureError(f"ngspice failed on draws {first} on: {result.stdout[-500:]}")
            values = read_ascii_raw(Path(folder) / "linearity.raw")
            for draw in range(len(chunk)):
                for code in range(CODES):
                    name = f"i(v{draw}_{code})"
                    if name not in values:
                        raise MeasureError(f"no {name} in the operating point")
                    currents[first + draw, code] = -values[name]
            (Path(folder) / "linearity.raw").unlink()
    return currents


def sample_tables(runs, corner):
    folders = sorted((Path(runs) / "dnl").glob(f"{corner}_sample_*"))
    if not folders:
        raise MeasureError(f"no dnl samples of {corner} under {runs}")
    tables = []
    for folder in folders:
        table = read_table(folder / "dnl.txt", ["code", "isink"])
        tables.append(fit_bits(table["code"], table["isink"]))
    return np.array(tables)


def record_linearity(runs, osdi, timing, corners, out, label):
    rows, envelope = [], []
    for corner in corners:
        fitted = sample_tables(runs, corner)
        bits = draw_bits(fitted[:, 1:])
        currents = model_currents(osdi, bits, 1.2, timing)
        direct = bits @ code_bits(np.arange(CODES)).T
        if np.max(np.abs(currents - direct)) > 1e-3 * np.min(bits[:, 0]):
            raise MeasureError(f"{corner}: the model's currents depart from the drawn weights")
        dnl, inl = linearity(currents)
        worst_dnl, worst_inl = np.max(np.abs(dnl), axis=1), np.max(np.abs(inl), axis=1)
        rows.append({"corner": corner, "samples": len(fitted), "draws": len(bits),
                     "dnl_worst_lsb": f"{worst_dnl.max():.4f}",
                     "dnl_999_lsb": f"{np.quantile(worst_dnl, 0.999):.4f}",
                     "inl_worst_lsb": f"{worst_inl.max():.4f}",
                     "inl_999_lsb": f"{np.quantile(worst_inl, 0.999):.4f}",
                     "dnl_yield_pct": f"{100 * np.mean(worst_dnl <= DNL_LIMIT):.1f}"})
        for code in range(CODES):
            envelope.append({"corner": corner, "code": code,
                             "dnl_max_lsb": f"{np.max(np.abs(dnl[:, code - 1])) if code else 0:.4f}",
                             "inl_max_lsb": f"{np.max(np.abs(inl[:, code])):.4f}"})
    write_csv(out / "model_linearity.csv", rows, label)
    write_csv(out / "model_linearity_codes.csv", envelope, label)
    return rows


def train_deck(osdi, parameters, stop):
    line = model_line(parameters, release=TRAIN_RELEASE) + f" pulse_period={TRAIN_PERIOD:g}"
    parts = Path(__file__).resolve().parents[1] / "benches" / "parts.sp"
    return f"""* model pulse train at full scale into the standard load
.include {parts}
{line}
vhigh vddh 0 3.3
nsite we_pin ce vddh 0 site
vload we we_pin 0
xload we ce electrode_load
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 20n {stop:g} 0 1u
let iload = i(vload)
let vblock = v(xload.l3) - v(ce)
wrdata train.txt iload vblock
.endc
.end
"""


def pulse_charges(time, current, timing, release, period, pulses):
    """Net charge at the end of each reversal and at the end of each discharge, over the phase charge."""
    charge = integral(time, current)
    stim = timing["wake_cycles"] * PERIOD
    reversal_end = stim + (timing["stim_cycles"] + timing["gap_cycles"] + timing["reversal_cycles"]) * PERIOD
    discharge_end = reversal_end + timing["discharge_cycles"] * PERIOD
    phase = np.interp(release + stim + timing["stim_cycles"] * PERIOD, time, charge) - np.interp(release + stim, time, charge)
    if not phase > 0:
        raise MeasureError("the first stim phase carries no charge")
    rows = []
    for pulse in range(pulses):
        start = release + pulse * period
        if start + discharge_end > time[-1]:
            raise MeasureError(f"pulse {pulse + 1} is not complete in the record")
        before = np.interp(start, time, charge)
        rows.append({"pulse": pulse + 1,
                     "net_charge_pct": 100 * (np.interp(start + reversal_end, time, charge) - before) / phase,
                     "residual_charge_pct": 100 * (np.interp(start + discharge_end, time, charge) - before) / phase})
    return rows, phase


def record_train(parameters_path, osdi, out, label):
    parameters = json.loads(Path(parameters_path).read_text())
    stop = TRAIN_RELEASE + TRAIN_PULSES * TRAIN_PERIOD
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "train.sp"
        deck.write_text(train_deck(osdi, parameters, stop))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on the pulse train: {result.stdout[-500:]}")
        table = read_table(Path(folder) / "train.txt", ["time", "iload", "vblock"])
    rows, phase = pulse_charges(table["time"], table["iload"], parameters["timing"], TRAIN_RELEASE,
                                TRAIN_PERIOD, TRAIN_PULSES)
    for row in rows:
        start = TRAIN_RELEASE + (row["pulse"] - 1) * TRAIN_PERIOD
        row["vblock_before_mv"] = f"{1e3 * np.interp(start, table['time'], table['vblock']):.4f}"
        row["net_charge_pct"] = f"{row['net_charge_pct']:.4f}"
        row["residual_charge_pct"] = f"{row['residual_charge_pct']:.4f}"
    write_csv(out / "model_pulse_train.csv", rows, label + f", phase charge {phase * 1e9:.4f} nC")
    return rows


def write_csv(path, rows, label):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by measure/model_records.py from {label}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "train"])
    parser.add_argument("--runs", required=True, help="the spec folder of a whole run")
    parser.add_argument("--osdi", default="build/model/stim_driver.osdi")
    parser.add_argument("--out", default="doc/records")
    parser.add_argument("--label", required=True, help="the run that the records come from")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    arguments = parser.parse_args()
    runs, out = Path(arguments.runs), Path(arguments.out)
    try:
        parameters = runs / "model" / "tt" / "model_parameters.json"
        if not parameters.is_file():
            raise MeasureError(f"{parameters}: no such file")
        osdi = Path(arguments.osdi).resolve()
        if not osdi.is_file():
            raise MeasureError(f"{osdi}: no such file")
        if arguments.record == "linearity":
            timing = json.loads(parameters.read_text())["timing"]
            rows = record_linearity(runs, osdi, timing, arguments.corners.split(","), out, arguments.label)
        else:
            rows = record_train(parameters, osdi, out, arguments.label)
    except MeasureError as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))


if __name__ == "__main__":
    main()
