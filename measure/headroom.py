import numpy as np

from measure.waves import MeasureError, crossings, main, mean_between, read_table, run_folder

LOW_LOAD = 1.0
COMPLIANCE = 0.6
WINDOW = 100e-9


def droop_figures(t, current, we):
    """Change of the sink current between WE at 1.0 V and WE at 0.6 V, in percent of the first."""
    t = np.asarray(t, float)
    high, low = crossings(t, we, LOW_LOAD, -1), crossings(t, we, COMPLIANCE, -1)
    if not len(high) or not len(low):
        raise MeasureError(f"WE does not fall through {LOW_LOAD} V and {COMPLIANCE} V")
    if not low[0] > high[0]:
        raise MeasureError("WE reaches 0.6 V before 1.0 V")
    reference = mean_between(t, current, high[0] - WINDOW, high[0] + WINDOW)
    loaded = mean_between(t, current, low[0] - WINDOW, low[0] + WINDOW)
    if not reference > 0:
        raise MeasureError("no sink current at the low-load point")
    return {"droop_pct": abs(loaded / reference - 1) * 100, "low_load_ua": reference * 1e6, "loaded_ua": loaded * 1e6}


def run():
    wave = read_table(run_folder() / "headroom.txt", ["time", "iload", "we"])
    return droop_figures(wave["time"], wave["iload"], wave["we"])


if __name__ == "__main__":
    main(run)
