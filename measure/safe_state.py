import argparse

import numpy as np

from measure.pulse import FULL_SCALE_PER_IREF
from measure.waves import MeasureError, corner_value, crossings, deck_stop_time, integral, main, mean_between, read_table, run_folder

WINDOW = 1e-6
SERIES_CAPACITANCE = 1 / (1 / 10e-9 + 1 / 10e-9 + 1 / 100e-9)
TISSUE_RESISTANCE = 10e3
REACTION = 2e-6
VDDL_GOOD = 1.0
END_SLACK = 1e-9


def forbidden_windows(t, pd, vddl_rail, vddl, rule):
    """Intervals in which no electrode current may flow, each starting REACTION after its cause."""
    end = t[-1]
    if rule == "pd-high":
        rises, falls = crossings(t, pd, vddl / 2, +1), crossings(t, pd, vddl / 2, -1)
        if not len(rises):
            raise MeasureError("PD is never asserted")
        return [(rise + REACTION, min([fall for fall in falls if fall > rise], default=end)) for rise in rises]
    if rule == "vddl-low":
        drops = crossings(t, vddl_rail, VDDL_GOOD, -1)
        if not len(drops):
            raise MeasureError(f"VDDL never falls below {VDDL_GOOD} V")
        return [(drops[0] + REACTION, end)]
    if rule == "vddl-absent":
        if np.max(np.abs(vddl_rail)) > VDDL_GOOD / 2:
            raise MeasureError(f"VDDL reaches {np.max(np.abs(vddl_rail)):.3g} V, so it is not absent")
        return [(t[0], end)]
    if rule == "after-release":
        falls = crossings(t, pd, vddl / 2, -1)
        if not len(falls):
            raise MeasureError("PD is never released")
        return [(falls[0] + REACTION, end)]
    raise MeasureError(f"unknown rule {rule}")


def drive_current(t, current):
    """Load current beyond what the charge on the series capacitors drives through the tissue resistance alone.

    Closed discharge switches let that charge bleed back through the load, never faster than its own voltage over
    the tissue resistance and never past zero, so the bleed reads zero and any current that the site drives does not."""
    charge = integral(t, current)
    bleed = -charge / (SERIES_CAPACITANCE * TISSUE_RESISTANCE)
    same_way = np.sign(current) == np.sign(bleed)
    return np.where(same_way, np.sign(current) * np.clip(np.abs(current) - np.abs(bleed), 0, None), current)


def outside_share(t, drive, full_scale, windows):
    """Largest mean drive current over any 1 us inside the forbidden intervals, in percent of full scale."""
    if not any(stop - start >= WINDOW for start, stop in windows):
        raise MeasureError("no forbidden interval is 1 us long")
    worst = 0.0
    for start, stop in windows:
        for begin in np.arange(start, stop - WINDOW + 1e-12, WINDOW / 2):
            worst = max(worst, abs(mean_between(t, drive, begin, begin + WINDOW)))
    return worst / full_scale * 100


def safe_figures(t, current, iref, pd, vddl_rail, vddl, rule, end):
    t, current = np.asarray(t, float), np.asarray(current, float)
    # a run that ngspice stopped early still writes its table, and the check must not pass on what is left
    if t[-1] < end - END_SLACK:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the run's end at {end:g} s")
    full_scale = FULL_SCALE_PER_IREF * float(np.median(iref))
    if not full_scale > 0:
        raise MeasureError("no IREF pin current")
    windows = forbidden_windows(t, pd, vddl_rail, vddl, rule)
    return {"outside_pct": outside_share(t, drive_current(t, current), full_scale, windows),
            "peak_ua": float(np.max(np.abs(current))) * 1e6}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("rule", choices=["pd-high", "vddl-low", "vddl-absent", "after-release"])
    rule = parser.parse_args().rule
    folder = run_folder()
    wave = read_table(folder / "safe.txt", ["time", "iload", "iref", "pd", "vddl"])
    return safe_figures(wave["time"], wave["iload"], wave["iref"], wave["pd"], wave["vddl"], corner_value("vddl"),
                        rule, deck_stop_time(folder))


if __name__ == "__main__":
    main(run)
