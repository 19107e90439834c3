import numpy as np
import pytest

from measure.loop_gain import case_names, phase_margin, stability_figures
from measure.waves import MeasureError

FREQUENCY = np.logspace(2, 9, 701)


def two_pole(dc_gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write_case(folder, case, loop_gain):
    # a transconductance gm from the load side into the driver side, with one admittance on each side
    driver = 1e-6
    load = 1 / (2e6 + 1 / (2j * np.pi * FREQUENCY * 1e-12))
    gm = loop_gain * (driver + load)
    voltage_load = driver / (driver + gm + load)
    voltage_driver = voltage_load - 1
    load_current = load / (driver + gm + load)
    columns = [FREQUENCY, voltage_driver.real, voltage_driver.imag, voltage_load.real, voltage_load.imag]
    np.savetxt(folder / f"{case}_v.txt", np.column_stack(columns),
               header="frequency re_driver im_driver re_load im_load", comments="")
    np.savetxt(folder / f"{case}_i.txt", np.column_stack([FREQUENCY, load_current.real, load_current.imag]),
               header="frequency re_load_current im_load_current", comments="")


def write_cases(folder, worst_case):
    for case in case_names():
        second = 0.5e6 if case == worst_case else 20e6
        write_case(folder, case, two_pole(1000, 1e3, second))


@pytest.mark.parametrize("position", [0, -1])
def test_worst_case_sets_the_margin(tmp_path, position):
    worst_case = case_names()[position]
    write_cases(tmp_path, worst_case)
    figures = stability_figures(tmp_path)
    worst, crossover = phase_margin(FREQUENCY, two_pole(1000, 1e3, 0.5e6))
    assert worst == pytest.approx(38.7, abs=1)
    assert figures["phase_margin_deg"] == pytest.approx(worst, abs=0.01)
    assert figures[f"{worst_case}_pm_deg"] == pytest.approx(worst, abs=0.01)
    assert figures[f"{worst_case}_ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    other = case_names()[1 + position]
    assert figures[f"{other}_pm_deg"] == pytest.approx(87.1, abs=0.5)


def test_every_case_is_read():
    names = case_names()
    assert len(names) == 12
    assert "loop_cg_code63_stim1" in names
    assert "loop_x_code1_stim0" in names


@pytest.mark.parametrize("suffix", ["_v.txt", "_i.txt"])
def test_missing_case_file_fails(tmp_path, suffix):
    write_cases(tmp_path, None)
    (tmp_path / f"loop_x_code8_stim1{suffix}").unlink()
    with pytest.raises(MeasureError, match="loop_x_code8_stim1"):
        stability_figures(tmp_path)


def test_zero_response_fails(tmp_path):
    write_cases(tmp_path, None)
    zeros = np.column_stack([FREQUENCY] + [np.zeros(len(FREQUENCY))] * 4)
    np.savetxt(tmp_path / "loop_cg_code63_stim0_v.txt", zeros,
               header="frequency re_driver im_driver re_load im_load", comments="")
    with pytest.raises(MeasureError, match="loop_cg_code63_stim0"):
        stability_figures(tmp_path)


def test_loop_that_never_crosses_fails(tmp_path):
    write_cases(tmp_path, None)
    write_case(tmp_path, "loop_cg_code1_stim1", np.full(len(FREQUENCY), 1e3 + 0j))
    with pytest.raises(MeasureError, match="loop_cg_code1_stim1"):
        stability_figures(tmp_path)
