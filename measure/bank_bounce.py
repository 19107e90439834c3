import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

COLUMNS = ["time", "ok", "vddh", "bank_in", "high_out", "high_out_b", "low_out", "low_out_b"]
# each holding output and the level it must hold, as a share of VDDH
HELD = {"high_out": 1.0, "high_out_b": 0.0, "low_out": 0.0, "low_out_b": 1.0}
SETTLED = 100e-9
LEVEL_TOLERANCE = 0.1


def bounce_figures(t, signals, vddl):
    """Largest move of the holding shifters' outputs from their settled levels, and the dip of ok, from the first
    edge of the bank to the end of the record, each in percent of VDDH."""
    missing = [name for name in COLUMNS[1:] if name not in signals]
    if missing:
        raise MeasureError(f"no signal {', '.join(missing)}")
    t = np.asarray(t, float)
    edges = np.sort(np.concatenate([crossings(t, signals["bank_in"], vddl / 2, direction) for direction in (+1, -1)]))
    if len(edges) < 2:
        raise MeasureError(f"the bank switches {len(edges)} times, not on both edges")
    first = edges[0]
    if first - SETTLED < t[0]:
        raise MeasureError("the bank switches before the holding shifters have settled")
    after = t >= first
    vddh = mean_between(t, signals["vddh"], first - SETTLED, first)
    moves = {}
    for name, share in HELD.items():
        out = np.asarray(signals[name], float)
        settled = mean_between(t, out, first - SETTLED, first)
        if abs(settled - share * vddh) > LEVEL_TOLERANCE * vddh:
            raise MeasureError(f"{name} sits at {settled:.3g} V before the bank switches, not at its level")
        moves[name] = float(np.max(np.abs(out[after] - settled))) / vddh * 100
    ok = np.asarray(signals["ok"], float)
    figures = {"move_pct": max(moves.values()),
               "ok_dip_pct": float(vddh - np.min(ok[after])) / vddh * 100,
               "ok_peak_pct": float(np.max(ok[after]) - vddh) / vddh * 100}
    figures.update({f"{name}_move_pct": value for name, value in moves.items()})
    return figures


def run():
    wave = read_table(run_folder() / "bounce.txt", COLUMNS)
    return bounce_figures(wave["time"], wave, corner_value("vddl"))


if __name__ == "__main__":
    main(run)
