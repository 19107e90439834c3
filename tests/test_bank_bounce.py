import numpy as np
import pytest

from measure.bank_bounce import bounce_figures
from measure.waves import MeasureError

VDDH = 3.6
VDDL = 1.08


def bounce_case(high_glitch=0.0, low_glitch=0.0, ok_dip=0.0):
    """Bank edges at 3.0 and 3.04 us; a glitch of the given volts on the holding outputs 1 ns after the first."""
    t = np.arange(2.5e-6, 3.08e-6, 0.1e-9)
    bank = np.where((t > 3.0e-6) & (t < 3.04e-6), VDDL, 0.0)
    pulse = np.where((t > 3.001e-6) & (t < 3.003e-6), 1.0, 0.0)
    return t, {
        "ok": VDDH - ok_dip * pulse,
        "vddh": np.full_like(t, VDDH),
        "bank_in": bank,
        "high_out": VDDH - high_glitch * pulse,
        "high_out_b": np.zeros_like(t),
        "low_out": low_glitch * pulse,
        "low_out_b": np.full_like(t, VDDH),
    }


def test_still_outputs_read_zero():
    figures = bounce_figures(*bounce_case(), VDDL)
    assert figures["move_pct"] == pytest.approx(0, abs=1e-9)


def test_glitch_reads_its_share_of_vddh():
    figures = bounce_figures(*bounce_case(high_glitch=0.36, ok_dip=0.9), VDDL)
    assert figures["move_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ok_dip_pct"] == pytest.approx(25.0, rel=1e-3)


def test_worst_of_the_outputs_in_both_orders():
    one = bounce_figures(*bounce_case(high_glitch=0.18, low_glitch=0.36), VDDL)["move_pct"]
    other = bounce_figures(*bounce_case(high_glitch=0.36, low_glitch=0.18), VDDL)["move_pct"]
    assert one == pytest.approx(10.0, rel=1e-3)
    assert other == pytest.approx(10.0, rel=1e-3)


def test_output_away_from_its_level_fails():
    t, signals = bounce_case()
    signals["high_out"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        bounce_figures(t, signals, VDDL)


def test_bank_that_never_switches_fails():
    t, signals = bounce_case()
    signals["bank_in"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        bounce_figures(t, signals, VDDL)


def test_missing_signal_fails():
    t, signals = bounce_case()
    del signals["low_out_b"]
    with pytest.raises(MeasureError):
        bounce_figures(t, signals, VDDL)
