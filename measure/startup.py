import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

BAND = 0.01
FINAL = (8e-6, 10e-6)


def settle_after(t, current, event):
    """Time from event until current stays within 1% of its mean over the final window."""
    final = mean_between(t, current, event + FINAL[0], event + FINAL[1])
    if not final > 0:
        raise MeasureError(f"no supply current after the event at {event:g} s")
    window = (t >= event) & (t <= event + FINAL[1])
    outside = np.nonzero(window & (np.abs(current - final) > BAND * final))[0]
    if not len(outside):
        return 0.0
    if t[outside[-1]] >= event + FINAL[0]:
        raise MeasureError(f"the supply current is not steady {FINAL[0] * 1e6:g} us after the event at {event:g} s")
    return t[outside[-1] + 1] - event


def startup_figures(t, current, vddh, pd, vdd, vddl):
    t = np.asarray(t, float)
    ramp = crossings(t, vddh, 0.999 * vdd, +1)
    release = crossings(t, pd, vddl / 2, -1)
    if not len(ramp):
        raise MeasureError("VDDH never reaches its final value")
    if not len(release):
        raise MeasureError("PD is never released")
    after_ramp = settle_after(t, current, ramp[0])
    after_release = settle_after(t, current, release[0])
    return {"start_us": max(after_ramp, after_release) * 1e6, "ramp_start_us": after_ramp * 1e6,
            "release_start_us": after_release * 1e6, "bias_ua": mean_between(t, current, release[0] + FINAL[0], release[0] + FINAL[1]) * 1e6}


def run():
    wave = read_table(run_folder() / "startup.txt", ["time", "ihigh", "vddh", "pd"])
    return startup_figures(wave["time"], wave["ihigh"], wave["vddh"], wave["pd"], corner_value("vdd"), corner_value("vddl"))


if __name__ == "__main__":
    main(run)
