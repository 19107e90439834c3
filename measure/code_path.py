import argparse

import numpy as np

from measure.pulse import PHASE, WAKE
from measure.waves import MeasureError, corner_value, crossings, main, mean_between, read_table, run_folder

UNITS_PER_IREF = 4
MARGIN = 1e-6


def code_figures(t, current, iref, pd, vddl, codes):
    """Stim and reversal currents of one pulse for each release, in LSB of IREF/4, against the codes applied."""
    t = np.asarray(t, float)
    releases = crossings(t, pd, vddl / 2, -1)
    if len(releases) != len(codes):
        raise MeasureError(f"{len(releases)} releases for {len(codes)} codes")
    figures, worst = {}, 0.0
    for release, code in zip(releases, codes):
        stim_on = release + WAKE
        rev_on = stim_on + 2 * PHASE
        lsb = mean_between(t, iref, stim_on, rev_on + PHASE) / UNITS_PER_IREF
        if not lsb > 0:
            raise MeasureError("no IREF pin current")
        stim = mean_between(t, current, stim_on + MARGIN, stim_on + PHASE - MARGIN) / lsb
        rev = -mean_between(t, current, rev_on + MARGIN, rev_on + PHASE - MARGIN) / lsb
        figures[f"code{code}_stim_lsb"], figures[f"code{code}_reversal_lsb"] = stim, rev
        worst = max(worst, abs(stim - code), abs(rev - code))
    figures["code_error_lsb"] = worst
    return figures


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("codes", type=int, nargs="+")
    codes = parser.parse_args().codes
    wave = read_table(run_folder() / "code_path.txt", ["time", "iload", "iref", "pd"])
    return code_figures(wave["time"], wave["iload"], wave["iref"], wave["pd"], corner_value("vddl"), codes)


if __name__ == "__main__":
    main(run)
