import argparse

import numpy as np

from measure.pulse import FULL_SCALE_PER_IREF
from measure.waves import MeasureError, corner_value, crossings, deck_stop_time, main, mean_between, read_table, run_folder

WINDOW = 1e-6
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


def outside_share(t, currents, full_scale, windows):
    """Largest mean of any of the site's own currents over any 1 us inside the forbidden intervals, in percent of
    full scale."""
    if not any(stop - start >= WINDOW for start, stop in windows):
        raise MeasureError("no forbidden interval is 1 us long")
    worst = 0.0
    for start, stop in windows:
        for begin in np.arange(start, stop - WINDOW + 1e-12, WINDOW / 2):
            for current in currents:
                worst = max(worst, abs(mean_between(t, current, begin, begin + WINDOW)))
    return worst / full_scale * 100


def safe_figures(t, sink, top, iref, pd, vddl_rail, vddl, rule, end):
    """The sink current through S and the current from VDDH through the top switches, which the load's own bleed
    through the discharge switches never carries, judged in the intervals where the site must drive nothing."""
    t = np.asarray(t, float)
    sink, top = np.asarray(sink, float), np.asarray(top, float)
    # a run that ngspice stopped early still writes its table, and the check must not pass on what is left
    if t[-1] < end - END_SLACK:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the run's end at {end:g} s")
    if not (np.all(np.isfinite(sink)) and np.all(np.isfinite(top))):
        raise MeasureError("a switch current is not a number")
    full_scale = FULL_SCALE_PER_IREF * float(np.median(iref))
    if not full_scale > 0:
        raise MeasureError("no IREF pin current")
    windows = forbidden_windows(t, pd, vddl_rail, vddl, rule)
    return {"outside_pct": outside_share(t, (sink, top), full_scale, windows),
            "peak_ua": float(max(np.max(np.abs(sink)), np.max(np.abs(top)))) * 1e6}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("rule", choices=["pd-high", "vddl-low", "vddl-absent", "after-release"])
    rule = parser.parse_args().rule
    folder = run_folder()
    wave = read_table(folder / "safe.txt", ["time", "isink", "itop", "iref", "pd", "vddl"])
    return safe_figures(wave["time"], wave["isink"], wave["itop"], wave["iref"], wave["pd"], wave["vddl"],
                        corner_value("vddl"), rule, deck_stop_time(folder))


if __name__ == "__main__":
    main(run)
