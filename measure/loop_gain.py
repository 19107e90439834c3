import numpy as np

from measure.waves import MeasureError, main, read_table, run_folder


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above 1")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop feeds back positively at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + np.degrees(angle), crossover


def loop_figures(voltage_run, current_run):
    """voltage_run: frequency, driver-side and load-side voltages with the voltage probe on.
    current_run: frequency, current into the load side through the probe, with 1 A injected on the driver side."""
    frequency = voltage_run["frequency"]
    if not np.allclose(frequency, current_run["frequency"]):
        raise MeasureError("the two injection runs have different frequencies")
    voltage_ratio = -voltage_run["driver"] / voltage_run["load"]
    load_current = current_run["load_current"]
    current_ratio = (1 - load_current) / load_current
    return phase_margin(frequency, middlebrook(voltage_ratio, current_ratio))


def complex_column(table, name):
    return table[f"re_{name}"] + 1j * table[f"im_{name}"]


def run():
    folder = run_folder()
    cases = sorted(path.name[:-len("_v.txt")] for path in folder.glob("loop_*_v.txt"))
    if not cases:
        raise MeasureError(f"no loop_*_v.txt in {folder}")
    figures = {}
    for case in cases:
        names = ["frequency", "re_driver", "im_driver", "re_load", "im_load"]
        voltage = read_table(folder / f"{case}_v.txt", names)
        current = read_table(folder / f"{case}_i.txt", ["frequency", "re_load_current", "im_load_current"])
        margin, crossover = loop_figures(
            {"frequency": voltage["frequency"], "driver": complex_column(voltage, "driver"), "load": complex_column(voltage, "load")},
            {"frequency": current["frequency"], "load_current": complex_column(current, "load_current")})
        figures[f"{case}_pm_deg"] = margin
        figures[f"{case}_ugf_mhz"] = crossover / 1e6
    figures["phase_margin_deg"] = min(value for name, value in figures.items() if name.endswith("_pm_deg"))
    return figures


if __name__ == "__main__":
    main(run)
