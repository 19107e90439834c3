import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

BAND = 0.01
FINAL = (8e-6, 10e-6)
BRANCHES = ["dac_bias", "ota_bias", "ota_tail"]


def settle_after(t, current, event, name):
    """Time from event until current stays within 1% of its mean over the final window."""
    final = mean_between(t, current, event + FINAL[0], event + FINAL[1])
    if not final > 0:
        raise MeasureError(f"no {name} current after the event at {event:g} s")
    window = (t >= event) & (t <= event + FINAL[1])
    outside = np.nonzero(window & (np.abs(current - final) > BAND * final))[0]
    if not len(outside):
        return 0.0
    if t[outside[-1]] >= event + FINAL[0]:
        raise MeasureError(f"the {name} current is not steady {FINAL[0] * 1e6:g} us after the event at {event:g} s")
    return t[outside[-1] + 1] - event


def startup_figures(t, branches, vddh, pd, vdd, vddl):
    """Slowest of the bias branches to reach 1% of its final current, after the VDDH ramp and after the release."""
    t = np.asarray(t, float)
    if not branches:
        raise MeasureError("no bias branch to time")
    ramp = crossings(t, vddh, 0.999 * vdd, +1)
    release = crossings(t, pd, vddl / 2, -1)
    if not len(ramp):
        raise MeasureError("VDDH never reaches its final value")
    if not len(release):
        raise MeasureError("PD is never released")
    if not release[0] > ramp[0] + FINAL[1]:
        raise MeasureError("PD is released before the ramp's final window ends")
    figures = {}
    for event_name, event in (("ramp", ramp[0]), ("release", release[0])):
        times = {name: settle_after(t, np.asarray(current, float), event, name) for name, current in branches.items()}
        figures[f"{event_name}_start_us"] = max(times.values()) * 1e6
    figures["start_us"] = max(figures["ramp_start_us"], figures["release_start_us"])
    for name, current in branches.items():
        figures[f"{name}_ua"] = mean_between(t, np.asarray(current, float), release[0] + FINAL[0], release[0] + FINAL[1]) * 1e6
    return figures


def run():
    wave = read_table(run_folder() / "startup.txt", ["time", "vddh", "pd"] + BRANCHES)
    return startup_figures(wave["time"], {name: wave[name] for name in BRANCHES}, wave["vddh"], wave["pd"],
                           corner_value("vdd"), corner_value("vddl"))


if __name__ == "__main__":
    main(run)
