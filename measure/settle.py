import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

BAND = 0.01
FINAL = (10e-6, 15e-6)
UNSETTLED_US = 100.0


def settle_figures(t, current, pd, vddl):
    """Time from the PD release until the electrode current stays within 1% of its final value."""
    t = np.asarray(t, float)
    falls = crossings(t, pd, vddl / 2, -1)
    if not len(falls):
        raise MeasureError("PD is never released")
    release = falls[0]
    final = mean_between(t, current, release + FINAL[0], release + FINAL[1])
    if not abs(final) > 0:
        raise MeasureError("no current after the release")
    window = (t >= release) & (t <= release + FINAL[1])
    outside = np.nonzero(window & (np.abs(current - final) > BAND * abs(final)))[0]
    if not len(outside):
        settle = 0.0
    elif t[outside[-1]] > release + FINAL[1] - 1e-6:
        settle = UNSETTLED_US * 1e-6
    else:
        settle = t[outside[-1] + 1] - release
    return {"settle_us": settle * 1e6, "fs_ua": abs(final) * 1e6}


def run():
    wave = read_table(run_folder() / "settle.txt", ["time", "iload", "pd", "x", "g", "cg"])
    figures = settle_figures(wave["time"], wave["iload"], wave["pd"], corner_value("vddl"))
    figures.update(x_peak_v=float(np.max(wave["x"])), g_peak_v=float(np.max(wave["g"])), cg_peak_v=float(np.max(wave["cg"])))
    figures["x_headroom_v"] = corner_value("vdd") - figures["x_peak_v"]
    return figures


if __name__ == "__main__":
    main(run)
