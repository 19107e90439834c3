import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, read_table, run_folder

SHIFTERS = ["sw0", "sw1", "sw2", "sw3", "sw4", "sw5", "park", "stim", "rev", "lift", "run"]


def edge_delays(t, into, out, low_swing, high_swing):
    """Delays from each input edge at half its swing to the same edge of the output at half its own."""
    delays = []
    for direction in (+1, -1):
        outputs = crossings(t, out, high_swing / 2, direction)
        for start in crossings(t, into, low_swing / 2, direction):
            later = outputs[outputs > start]
            if not len(later):
                raise MeasureError(f"no output edge follows the input edge at {start:g} s")
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError("the input never switches")
    return delays


def delay_figures(t, signals, vddl, vddh):
    worst = {}
    for name in SHIFTERS:
        worst[name] = max(edge_delays(t, signals[f"{name}_in"], signals[f"{name}_out"], vddl, vddh))
    figures = {"delay_ns": max(worst.values()) * 1e9}
    figures.update({f"{name}_ns": value * 1e9 for name, value in worst.items()})
    return figures


def run():
    names = ["time"] + [f"{name}_{side}" for name in SHIFTERS for side in ("in", "out")]
    wave = read_table(run_folder() / "shift.txt", names)
    return delay_figures(wave["time"], wave, corner_value("vddl"), corner_value("vdd"))


if __name__ == "__main__":
    main(run)
