import numpy as np

from measure.waves import MeasureError, main, read_table, run_folder

CODES = 64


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


def run():
    table = read_table(run_folder() / "dnl.txt", ["code", "isink"])
    return dnl_figures(table["code"], table["isink"])


if __name__ == "__main__":
    main(run)
