import argparse

import numpy as np

from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

VDDL_MIN = 1.08
HOLD_WINDOW = 2e-6
PLATEAU = 1e-3
VDDL_GOOD = 0.99
TRIP_COLUMNS = ["time", "vddh", "vddl", "ok", "shifter_in", "shifter_out", "detector", "detector_vddl"]
RELEASE_COLUMNS = ["time", "vddh", "vddl", "ok", "rst_b"]


def level_at(t, y, when):
    return float(np.interp(when, t, y))


def ramps(t, vddl, hold):
    """Index ranges of the rising ramp up to the top and of the falling ramp after the hold at the corner's VDDL."""
    top = int(np.argmax(vddl))
    held = np.nonzero(np.abs(vddl[top:] - hold) < PLATEAU)[0]
    if not len(held):
        raise MeasureError(f"VDDL is never held at {hold:g} V after its top")
    start = top + held[-1]
    if start >= len(t) - 2 or not vddl[-1] < hold - 0.1:
        raise MeasureError("VDDL does not fall after the hold")
    return slice(0, top + 1), slice(start, len(t))


def last_crossing(t, y, level, direction, what):
    found = crossings(t, y, level, direction)
    if not len(found):
        raise MeasureError(f"ok never {what}")
    return found[-1]


def trip_points(t, vddh, vddl, ok, hold):
    """VDDL where ok last rises on the rising ramp and where it last falls on the falling ramp.

    The last crossing of each ramp is taken, so that a chattering output reads at its worst."""
    up, down = ramps(t, vddl, hold)
    half = vddh / 2
    rise = last_crossing(t[up], ok[up] - half[up], 0, +1, "rises while VDDL rises")
    fall = last_crossing(t[down], ok[down] - half[down], 0, -1, "falls while VDDL falls")
    return level_at(t, vddl, rise), level_at(t, vddl, fall)


def shifter_floor(t, vddh, vddl, into, out):
    """Highest VDDL at an input edge that the shifter's output does not follow before the next input edge."""
    powered = vddl > 0.3
    ratio = np.where(powered, into / np.maximum(vddl, 1e-3), 0.0)
    edges = {direction: crossings(t, ratio, 0.5, direction) for direction in (+1, -1)}
    every_edge = np.sort(np.concatenate(list(edges.values())))
    if len(every_edge) < 4:
        raise MeasureError(f"{len(every_edge)} input edges, too few to find the shifter's floor")
    missed, followed = [], 0
    for direction, starts in edges.items():
        outputs = crossings(t, out - vddh / 2, 0, direction)
        for start in starts:
            later = every_edge[every_edge > start]
            end = later[0] if len(later) else t[-1]
            if np.any((outputs > start) & (outputs < end)):
                followed += 1
            else:
                missed.append(level_at(t, vddl, start))
    if not followed:
        raise MeasureError("the shifter follows no input edge")
    if not missed:
        raise MeasureError("the shifter follows every input edge, so its floor lies below the ramp")
    return max(missed)


def plateau_current(t, vddl, current, hold):
    """Mean current over the last HOLD_WINDOW of the longest stretch with VDDL at the hold value."""
    held = np.abs(vddl - hold) < PLATEAU
    best, start = (0, 0), None
    for index, flag in enumerate(np.append(held, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if t[index - 1] - t[start] > t[best[1]] - t[best[0]]:
                best = (start, index - 1)
            start = None
    first, last = best
    if t[last] - t[first] < HOLD_WINDOW:
        raise MeasureError(f"VDDL is not held at {hold:g} V for {HOLD_WINDOW * 1e6:g} us")
    return mean_between(t, current, t[last] - HOLD_WINDOW, t[last])


def trip_figures(wave, hold):
    t = np.asarray(wave["time"], float)
    vddh, vddl = np.asarray(wave["vddh"], float), np.asarray(wave["vddl"], float)
    rise, fall = trip_points(t, vddh, vddl, np.asarray(wave["ok"], float), hold)
    floor = shifter_floor(t, vddh, vddl, np.asarray(wave["shifter_in"], float), np.asarray(wave["shifter_out"], float))
    high_current = plateau_current(t, vddl, np.asarray(wave["detector"], float), hold)
    low_current = plateau_current(t, vddl, np.asarray(wave["detector_vddl"], float), hold)
    return {"rise_trip_v": rise, "fall_trip_v": fall, "floor_v": floor,
            "detector_na": (high_current + low_current) * 1e9,
            "detector_vddh_na": high_current * 1e9, "detector_vddl_na": low_current * 1e9,
            "rise_margin_mv": (VDDL_MIN - rise) * 1e3, "fall_margin_mv": (fall - floor) * 1e3}


def first_crossing(t, y, level, what):
    found = crossings(t, y, level, +1)
    if not len(found):
        raise MeasureError(f"{what} never rises")
    return found[0]


def release_figures(wave):
    """Reset hold from the later of VDDL reaching 99% of its final value and ok rising, to rst_b rising."""
    t = np.asarray(wave["time"], float)
    vddh, vddl = np.asarray(wave["vddh"], float), np.asarray(wave["vddl"], float)
    ok, reset = np.asarray(wave["ok"], float), np.asarray(wave["rst_b"], float)
    final = vddl[-1]
    if not final > 0.5:
        raise MeasureError(f"VDDL ends at {final:g} V")
    good = first_crossing(t, vddl, VDDL_GOOD * final, "VDDL")
    ok_rise = first_crossing(t, ok - vddh / 2, 0, "ok")
    reset_level = np.where(vddl > 0.5 * final, reset - vddl / 2, -final)
    reset_rise = first_crossing(t, reset_level, 0, "rst_b")
    if np.any(crossings(t, ok - vddh / 2, 0, -1) > ok_rise):
        raise MeasureError("ok falls again after its release")
    if np.any(crossings(t, reset_level, 0, -1) > reset_rise):
        raise MeasureError("rst_b falls again after its release")
    absent = vddl < 0.1
    if not np.any(absent & (vddh > 0.9 * vddh.max())):
        raise MeasureError("VDDH is never up while VDDL is absent")
    return {"reset_hold_us": (reset_rise - max(good, ok_rise)) * 1e6,
            "ok_after_good_us": (ok_rise - good) * 1e6,
            "ok_release_vddl_v": level_at(t, vddl, ok_rise),
            "ok_absent_v": float(np.max(ok[absent]))}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["trip", "release"])
    bench = parser.parse_args().bench
    if bench == "trip":
        return trip_figures(read_table(run_folder() / "trip.txt", TRIP_COLUMNS), corner_value("vddl"))
    return release_figures(read_table(run_folder() / "release.txt", RELEASE_COLUMNS))


if __name__ == "__main__":
    main(run)
