import argparse

import numpy as np

from measure.pulse import FULL_SCALE_PER_IREF
from measure.waves import MeasureError, main, read_table, run_folder

CODES = 64
REGULATED_V = 0.02  # n stays within the OTA offset, a few mV, of r while the loop holds


def dnl_figures(codes, current):
    """Worst |DNL| over all codes and the full-scale current, from the sink current at each code."""
    codes = np.asarray(codes, float)
    order = np.argsort(codes)
    codes, current = codes[order], np.asarray(current, float)[order]
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"expected codes 0 to {CODES - 1} once each, got {len(codes)} points")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {current[-1]:g} A is not above zero scale {current[0]:g} A")
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - codes
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "fs_ua": current[-1] * 1e6, "lsb_ua": lsb * 1e6, "zero_na": current[0] * 1e9}


def code_table(code, current, offset):
    """Codes in order and their sink currents, from a table that must hold each code once, regulated."""
    code, current, offset = (np.asarray(column, float) for column in (code, current, offset))
    level = np.rint(code)
    if np.any(np.abs(code - level) > 0.05):
        raise MeasureError(f"code {code[np.argmax(np.abs(code - level))]:g} is not whole, a switch gate is off its rail")
    level = level.astype(int)
    values, counts = np.unique(level, return_counts=True)
    if np.any(counts > 1):
        raise MeasureError(f"code {values[counts > 1][0]} appears {counts[counts > 1][0]} times")
    missing = sorted(set(range(CODES)) - set(values.tolist()))
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, first {missing[0]}")
    loose = np.abs(offset) > REGULATED_V
    if np.any(loose):
        first = np.flatnonzero(loose)[0]
        raise MeasureError(f"code {level[first]} is not regulated: n is {offset[first] * 1e3:.3g} mV from r")
    order = np.argsort(level)
    return level[order], current[order]


def fs_error(full_scale, iref):
    """Full-scale current against 126/8 of the IREF pin current, in percent."""
    if not iref > 0:
        raise MeasureError(f"IREF pin current {iref:g} A is not positive")
    return abs(full_scale / (FULL_SCALE_PER_IREF * iref) - 1) * 100


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--iref", action="store_true", help="also the full-scale error against the iref column")
    with_iref = parser.parse_args().iref
    table = read_table(run_folder() / "dnl.txt", ["code", "isink", "offset"] + ["iref"] * with_iref)
    figures = dnl_figures(*code_table(table["code"], table["isink"], table["offset"]))
    if with_iref:
        full = np.rint(table["code"]) == CODES - 1
        figures["fs_error_pct"] = fs_error(table["isink"][full][0], table["iref"][full][0])
    return figures


if __name__ == "__main__":
    main(run)
