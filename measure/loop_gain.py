import numpy as np

from measure.waves import MeasureError, main, read_table, run_folder

LOOPS = ("cg", "x")
CODES = (1, 8, 63)
PHASES = (0, 1)

# coarsest sweep step at the crossover, in decades
CROSSOVER_STEP = 1 / 50


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover in Hz at the first unity crossing of the loop gain."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above 1")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop feeds back positively at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    if np.log10(frequency[k] / frequency[k - 1]) > CROSSOVER_STEP * 1.001:
        raise MeasureError(f"sweep too coarse at the crossover near {frequency[k]:.3g} Hz")
    phase = np.unwrap(np.angle(gain))
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + np.degrees(angle), crossover


def loop_figures(voltage_run, current_run):
    """voltage_run: frequency, driver-side and load-side voltages with the voltage probe on.
    current_run: frequency, current into the load side through the probe, with 1 A injected on the driver side."""
    frequency = voltage_run["frequency"]
    if len(frequency) != len(current_run["frequency"]) or not np.allclose(frequency, current_run["frequency"]):
        raise MeasureError("the two injection runs have different frequencies")
    for run, name in ((voltage_run, "driver"), (voltage_run, "load"), (current_run, "load_current")):
        if not np.all(np.abs(run[name]) > 0):
            raise MeasureError(f"no {name.replace('_', ' ')} response at some frequencies")
    voltage_ratio = -voltage_run["driver"] / voltage_run["load"]
    load_current = current_run["load_current"]
    current_ratio = (1 - load_current) / load_current
    return phase_margin(frequency, middlebrook(voltage_ratio, current_ratio))


def case_names():
    return [f"loop_{loop}_code{code}_stim{phase}" for loop in LOOPS for code in CODES for phase in PHASES]


def complex_column(table, name):
    return table[f"re_{name}"] + 1j * table[f"im_{name}"]


def case_figures(folder, case):
    voltage = read_table(folder / f"{case}_v.txt", ["frequency", "re_driver", "im_driver", "re_load", "im_load"])
    current = read_table(folder / f"{case}_i.txt", ["frequency", "re_load_current", "im_load_current"])
    return loop_figures(
        {"frequency": voltage["frequency"], "driver": complex_column(voltage, "driver"),
         "load": complex_column(voltage, "load")},
        {"frequency": current["frequency"], "load_current": complex_column(current, "load_current")})


def stability_figures(folder):
    figures = {}
    margins = []
    for case in case_names():
        try:
            margin, crossover = case_figures(folder, case)
        except MeasureError as error:
            raise MeasureError(f"{case}: {error}") from None
        figures[f"{case}_pm_deg"] = margin
        figures[f"{case}_ugf_mhz"] = crossover / 1e6
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    return figures


def run():
    return stability_figures(run_folder())


if __name__ == "__main__":
    main(run)
