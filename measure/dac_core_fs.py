import numpy as np

from measure.waves import MeasureError, main, read_table, run_folder

IREF = 8e-6
FULL_SCALE_UNITS = 63
REPLICA_UNITS = 4
REGULATED_V = 0.02  # the ideal loop holds n within a few mV of r


def fs_figures(iref, isink, offset):
    """Full-scale sink current at the 8 uA point of an IREF sweep, against 63/4 of IREF."""
    iref, isink, offset = (np.asarray(column, float) for column in (iref, isink, offset))
    nearest = int(np.argmin(np.abs(iref - IREF)))
    if abs(iref[nearest] / IREF - 1) > 1e-3:
        raise MeasureError(f"no point at IREF = {IREF * 1e6:g} uA, nearest {iref[nearest] * 1e6:.4g} uA")
    if abs(offset[nearest]) > REGULATED_V:
        raise MeasureError(f"n is {offset[nearest] * 1e3:.3g} mV from r, so the point is not regulated")
    if not isink[nearest] > 0:
        raise MeasureError(f"sink current {isink[nearest]:g} A is not positive")
    ratio = isink[nearest] / (iref[nearest] * FULL_SCALE_UNITS / REPLICA_UNITS)
    return {"fs_ratio": ratio, "fs_ua": isink[nearest] * 1e6}


def run():
    table = read_table(run_folder() / "dac_core_fs.txt", ["i-sweep", "isink", "offset"])
    return fs_figures(table["i-sweep"], table["isink"], table["offset"])


if __name__ == "__main__":
    main(run)
