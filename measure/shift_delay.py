import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, read_table, run_folder

SHIFTERS = ["sw0", "sw1", "sw2", "sw3", "sw4", "sw5", "park", "stim", "rev", "lift", "run"]
COLUMNS = ["ok"] + [f"{name}_{side}" for name in SHIFTERS for side in ("in", "out")]
RELEASED = 0.9


def input_edges(t, into, low_swing):
    """Times where the input crosses half its swing, rising and falling."""
    return {direction: crossings(t, into, low_swing / 2, direction) for direction in (+1, -1)}


def edge_delays(t, into, out, low_swing, high_swing):
    """Delays from each input edge at half its swing to the same edge of the output at half its own.

    The output edge must come before the next input edge, so an inverted or lagging output is no edge.
    """
    t = np.asarray(t, float)
    edges = input_edges(t, into, low_swing)
    for direction, starts in edges.items():
        if not len(starts):
            raise MeasureError(f"the input never {'rises' if direction > 0 else 'falls'}")
    every_edge = np.sort(np.concatenate(list(edges.values())))
    delays = []
    for direction, starts in edges.items():
        outputs = crossings(t, out, high_swing / 2, direction)
        for start in starts:
            later_edges = every_edge[every_edge > start]
            end = later_edges[0] if len(later_edges) else t[-1]
            within = outputs[(outputs > start) & (outputs < end)]
            if not len(within):
                raise MeasureError(f"no output edge follows the input edge at {start:g} s")
            delays.append(within[0] - start)
    return delays


def check_released(t, ok, starts, vddh):
    """Fail if ok is below 90% of VDDH at any input edge, where the clamp still holds the bank."""
    level = np.interp(starts, t, ok)
    held = np.nonzero(level < RELEASED * vddh)[0]
    if len(held):
        first = held[0]
        raise MeasureError(f"ok is {level[first]:.3g} V at the input edge at {starts[first]:g} s, so the clamp still holds the bank")


def delay_figures(t, signals, vddl, vddh):
    missing = [name for name in COLUMNS if name not in signals]
    if missing:
        raise MeasureError(f"no signal {', '.join(missing)}")
    t = np.asarray(t, float)
    starts = [np.concatenate(list(input_edges(t, signals[f"{name}_in"], vddl).values())) for name in SHIFTERS]
    check_released(t, signals["ok"], np.sort(np.concatenate(starts)), vddh)
    worst = {name: max(edge_delays(t, signals[f"{name}_in"], signals[f"{name}_out"], vddl, vddh)) for name in SHIFTERS}
    figures = {"delay_ns": max(worst.values()) * 1e9}
    figures.update({f"{name}_ns": value * 1e9 for name, value in worst.items()})
    return figures


def run():
    wave = read_table(run_folder() / "shift.txt", ["time"] + COLUMNS)
    return delay_figures(wave["time"], wave, corner_value("vddl"), corner_value("vdd"))


if __name__ == "__main__":
    main(run)
