from pathlib import Path

import numpy as np
import pytest

from measure import clamp
from measure.clamp import release_figures, shifter_floor, trip_figures
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
VDDH, HOLD = 3.3, 1.2
RISE, FALL, FLOOR = 0.95, 0.85, 0.70


def trip_wave(rise=RISE, fall=FALL, floor=FLOOR, current=10e-9, inverted=False):
    """VDDL from 0.5 V up to 1.32 V, held at 1.2 V, down to 0.5 V, with ok and one shifter that fails below floor."""
    t = np.arange(0, 90e-6, 10e-9)
    vddl = np.interp(t, [0, 2e-6, 43e-6, 44e-6, 50e-6, 85e-6, 90e-6], [0, 0.5, 1.32, HOLD, HOLD, 0.5, 0.5])
    peak = np.argmax(vddl)
    good = np.concatenate((vddl[:peak] > rise, vddl[peak:] > fall))
    ok = np.where(good != inverted, VDDH, 0.0)
    clock = (np.floor(t / 200e-9) % 2 == 1) & (t > 50e-6)
    into = vddl * clock
    delayed = (np.floor((t - 20e-9) / 200e-9) % 2 == 1) & (t > 50e-6 + 20e-9)
    out = np.where((vddl > floor) & delayed, VDDH, 0.0)
    return {"time": t, "vddh": np.full_like(t, VDDH), "vddl": vddl, "ok": ok, "shifter_in": into,
            "shifter_out": out, "detector": np.full_like(t, current), "detector_vddl": np.full_like(t, 3 * current)}


# trip points

def test_known_trips():
    figures = trip_figures(trip_wave(), HOLD)
    assert figures["rise_trip_v"] == pytest.approx(RISE, abs=2e-3)
    assert figures["fall_trip_v"] == pytest.approx(FALL, abs=2e-3)
    assert figures["rise_margin_mv"] == pytest.approx(130, abs=2)
    assert figures["floor_v"] == pytest.approx(FLOOR, abs=0.01)
    assert figures["fall_margin_mv"] == pytest.approx(150, abs=10)


def test_current_keeps_its_scale_and_sign():
    assert trip_figures(trip_wave(current=10e-9), HOLD)["detector_vddh_na"] == pytest.approx(10, rel=1e-3)
    assert trip_figures(trip_wave(current=20e-9), HOLD)["detector_vddh_na"] == pytest.approx(20, rel=1e-3)
    assert trip_figures(trip_wave(current=-10e-9), HOLD)["detector_vddh_na"] == pytest.approx(-10, rel=1e-3)
    assert trip_figures(trip_wave(), HOLD)["detector_vddl_na"] == pytest.approx(30, rel=1e-3)


def test_current_counts_both_rails():
    assert trip_figures(trip_wave(current=10e-9), HOLD)["detector_na"] == pytest.approx(40, rel=1e-3)
    assert trip_figures(trip_wave(current=20e-9), HOLD)["detector_na"] == pytest.approx(80, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(1.00, 0.80), (0.90, 0.88)])
def test_trips_are_not_swapped(rise, fall):
    figures = trip_figures(trip_wave(rise=rise, fall=fall), HOLD)
    assert figures["rise_trip_v"] == pytest.approx(rise, abs=2e-3)
    assert figures["fall_trip_v"] == pytest.approx(fall, abs=2e-3)


def test_chattering_ok_reads_its_worst():
    wave = trip_wave()
    vddl, ok = wave["vddl"], wave["ok"].copy()
    peak = np.argmax(vddl)
    early = np.nonzero((np.arange(len(vddl)) < peak) & (vddl > 0.97) & (vddl < 1.0))[0]
    ok[early] = 0.0
    late = np.nonzero((np.arange(len(vddl)) > peak) & (vddl > 0.80) & (vddl < 0.82))[0]
    ok[late] = VDDH
    wave["ok"] = ok
    figures = trip_figures(wave, HOLD)
    assert figures["rise_trip_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["fall_trip_v"] == pytest.approx(0.80, abs=2e-3)


def test_inverted_ok_fails():
    with pytest.raises(MeasureError):
        trip_figures(trip_wave(inverted=True), HOLD)


def test_ok_that_never_rises_fails():
    wave = trip_wave()
    wave["ok"] = np.zeros_like(wave["ok"])
    with pytest.raises(MeasureError, match="never rises"):
        trip_figures(wave, HOLD)


# shifter floor

@pytest.mark.parametrize("first, second", [(0.75, 0.65), (0.65, 0.75)])
def test_floor_is_the_highest_missed_edge_in_both_orders(first, second):
    t = np.arange(0, 8e-6, 5e-9)
    vddl = np.where(t < 4e-6, first, second)
    clock = np.floor(t / 200e-9) % 2 == 1
    delayed = np.floor((t - 20e-9) / 200e-9) % 2 == 1
    into = vddl * clock
    out = np.where(delayed & (t > 1e-6) & (t < 3e-6) | delayed & (t > 5e-6) & (t < 7e-6), VDDH, 0.0)
    assert shifter_floor(t, np.full_like(t, VDDH), vddl, into, out) == pytest.approx(max(first, second))


def test_shifter_that_follows_every_edge_fails():
    wave = trip_wave(floor=0.0)
    with pytest.raises(MeasureError, match="floor"):
        trip_figures(wave, HOLD)


def test_shifter_that_follows_no_edge_fails():
    wave = trip_wave()
    wave["shifter_out"] = np.zeros_like(wave["shifter_out"])
    with pytest.raises(MeasureError, match="no input edge"):
        trip_figures(wave, HOLD)


# current window

def test_vddl_never_held_fails():
    with pytest.raises(MeasureError):
        trip_figures(trip_wave(), 1.1)


# reset release

def release_wave(ok_at=4.5e-6, reset_at=6.5e-6):
    t = np.arange(0, 15e-6, 5e-9)
    vddh = np.interp(t, [0, 1e-6], [0, VDDH])
    vddl = np.interp(t, [0, 3e-6, 5e-6], [0, 0, HOLD])
    ok = np.where(t > ok_at, vddh, 0.0)
    reset = np.where(t > reset_at, vddl, 0.0)
    return {"time": t, "vddh": vddh, "vddl": vddl, "ok": ok, "rst_b": reset}


def test_hold_counts_from_vddl_good():
    figures = release_figures(release_wave())
    good = 3e-6 + 2e-6 * 0.99
    assert figures["reset_hold_us"] == pytest.approx((6.5e-6 - good) * 1e6, abs=0.01)
    assert figures["ok_after_good_us"] == pytest.approx((4.5e-6 - good) * 1e6, abs=0.01)


def test_hold_counts_from_a_late_ok():
    figures = release_figures(release_wave(ok_at=6e-6, reset_at=8e-6))
    assert figures["reset_hold_us"] == pytest.approx(2.0, abs=0.01)


def test_reset_released_before_ok_reads_negative():
    assert release_figures(release_wave(ok_at=6e-6, reset_at=5.5e-6))["reset_hold_us"] == pytest.approx(-0.5, abs=0.01)


def test_reset_that_never_rises_fails():
    with pytest.raises(MeasureError, match="rst_b"):
        release_figures(release_wave(reset_at=20e-6))


def test_ok_that_falls_again_fails():
    wave = release_wave()
    wave["ok"][wave["time"] > 10e-6] = 0.0
    with pytest.raises(MeasureError, match="falls again"):
        release_figures(wave)


# inputs

def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setattr("sys.argv", ["clamp", "trip"])
    with pytest.raises(MeasureError, match="no such file"):
        clamp.run()


def test_garbled_table_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "clamp_garbled"))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setattr("sys.argv", ["clamp", "trip"])
    with pytest.raises(MeasureError, match="unparsed"):
        clamp.run()
