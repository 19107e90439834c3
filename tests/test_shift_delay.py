from pathlib import Path

import numpy as np
import pytest

from measure import shift_delay
from measure.shift_delay import SHIFTERS, delay_figures, edge_delays
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
VDDL, VDDH = 1.08, 3.6
RISE, FALL = 1000e-9, 1040e-9


def ramp(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


def pulse(t, rise, fall, high):
    return ramp(t, rise, 1e-9, 0, high) - ramp(t, fall, 1e-9, 0, high)


def bank(delays, release=230e-9):
    t = np.concatenate((np.arange(0, RISE - 10e-9, 2e-9), np.arange(RISE - 10e-9, 1080e-9, 0.02e-9)))
    signals = {"ok": ramp(t, release, 2e-9, 0, VDDH)}
    for name in SHIFTERS:
        rise, fall = delays.get(name, (5e-9, 5e-9))
        signals[f"{name}_in"] = pulse(t, RISE, FALL, VDDL)
        signals[f"{name}_out"] = pulse(t, RISE + rise, FALL + fall, VDDH)
    return t, signals


# worst edge

def test_each_shifter_reads_its_slower_edge():
    t, signals = bank({"sw5": (7e-9, 4e-9), "lift": (3e-9, 9e-9)})
    figures = delay_figures(t, signals, VDDL, VDDH)
    assert figures["sw5_ns"] == pytest.approx(7.0, abs=0.02)
    assert figures["lift_ns"] == pytest.approx(9.0, abs=0.02)
    assert figures["run_ns"] == pytest.approx(5.0, abs=0.02)
    assert figures["delay_ns"] == pytest.approx(9.0, abs=0.02)


@pytest.mark.parametrize("delays, worst", [
    ({"sw0": (12e-9, 4e-9), "run": (3e-9, 9e-9)}, ("sw0", 12.0)),
    ({"sw0": (4e-9, 9e-9), "run": (12e-9, 3e-9)}, ("run", 12.0)),
    ({"sw0": (9e-9, 3e-9), "run": (4e-9, 12e-9)}, ("run", 12.0)),
    ({"sw0": (3e-9, 12e-9), "run": (9e-9, 4e-9)}, ("sw0", 12.0)),
])
def test_worst_in_both_orders(delays, worst):
    t, signals = bank(delays)
    figures = delay_figures(t, signals, VDDL, VDDH)
    name, value = worst
    assert figures["delay_ns"] == pytest.approx(value, abs=0.02)
    assert figures[f"{name}_ns"] == pytest.approx(value, abs=0.02)
    assert min(figures[f"{other}_ns"] for other in ("sw0", "run")) == pytest.approx(9.0, abs=0.02)


def test_edges_timed_at_half_swing():
    t = np.arange(0, 100e-9, 0.01e-9)
    into = pulse(t, 10e-9, 50e-9, VDDL)
    out = ramp(t, 14e-9, 4e-9, 0, VDDH) - ramp(t, 54e-9, 2e-9, 0, VDDH)
    rise, fall = edge_delays(t, into, out, VDDL, VDDH)
    assert rise == pytest.approx(5.5e-9, abs=0.02e-9)
    assert fall == pytest.approx(5.5e-9 - 1e-9, abs=0.02e-9)


# outputs that do not follow

def test_stuck_output_fails():
    t, signals = bank({})
    signals["rev_out"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        delay_figures(t, signals, VDDL, VDDH)


def test_inverted_output_is_no_edge():
    t = np.arange(0, 400e-9, 0.1e-9)
    into = ramp(t, 50e-9, 1e-9, 0, 1.2)
    with pytest.raises(MeasureError):
        edge_delays(t, into, 3.3 - ramp(t, 55e-9, 1e-9, 0, 3.3), 1.2, 3.3)


def test_inverted_output_of_a_pulse_is_no_edge():
    t, signals = bank({})
    signals["park_out"] = VDDH - signals["park_out"]
    with pytest.raises(MeasureError):
        delay_figures(t, signals, VDDL, VDDH)


def test_output_later_than_the_next_input_edge_is_no_edge():
    t = np.arange(0, 200e-9, 0.05e-9)
    into = pulse(t, 10e-9, 50e-9, VDDL)
    with pytest.raises(MeasureError):
        edge_delays(t, into, pulse(t, 55e-9, 95e-9, VDDH), VDDL, VDDH)


def test_input_without_a_falling_edge_fails():
    t, signals = bank({})
    signals["stim_in"] = ramp(t, RISE, 1e-9, 0, VDDL)
    signals["stim_out"] = ramp(t, RISE + 5e-9, 1e-9, 0, VDDH)
    with pytest.raises(MeasureError):
        delay_figures(t, signals, VDDL, VDDH)


# clamp release

def test_clamp_not_released_at_the_first_edge_fails():
    t, signals = bank({}, release=RISE + 2e-9)
    with pytest.raises(MeasureError, match="clamp"):
        delay_figures(t, signals, VDDL, VDDH)


def test_ok_short_of_ninety_percent_fails():
    t, signals = bank({})
    signals["ok"] = 0.85 * signals["ok"]
    with pytest.raises(MeasureError, match="clamp"):
        delay_figures(t, signals, VDDL, VDDH)


# inputs

def test_missing_signal_fails():
    t, signals = bank({})
    del signals["ok"]
    with pytest.raises(MeasureError):
        delay_figures(t, signals, VDDL, VDDH)


def test_file_without_the_ok_column_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "shift_without_ok"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    with pytest.raises(MeasureError, match="ok"):
        shift_delay.run()
