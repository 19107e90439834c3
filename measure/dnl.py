import numpy as np

from measure.waves import MeasureError, main, read_table, run_folder

CODES = 64
SETTLED_SHARE = 0.2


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


def settled_codes(t, code, current):
    """Each code of a staircase and its mean current over the last fifth of its step."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    level = np.rint(np.asarray(code, float)).astype(int)
    steps = np.flatnonzero(np.diff(level)) + 1
    starts, stops = np.r_[0, steps], np.r_[steps, len(t)]
    codes, means = [], []
    for start, stop in zip(starts, stops):
        begin, end = t[start], t[stop - 1]
        window = (t >= end - SETTLED_SHARE * (end - begin)) & (t <= end)
        if window.sum() < 2:
            continue
        codes.append(level[start])
        means.append(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))
    return np.array(codes), np.array(means)


def run():
    table = read_table(run_folder() / "dnl.txt", ["time", "code", "isink"])
    codes, current = settled_codes(table["time"], table["code"], table["isink"])
    return dnl_figures(codes, current)


if __name__ == "__main__":
    main(run)
