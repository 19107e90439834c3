import numpy as np
import pytest

from measure.pulse import pulse_figures
from measure.waves import MeasureError

VDDH, VDDL, IREF = 3.3, 1.2, 8e-6
FULL = 126 / 8 * IREF
RELEASE = 5.005e-6


def synthetic(stim=FULL, rev=FULL, delay=8e-6, widths=(20e-6, 20e-6, 20e-6), gap_leak=0.0, tail=0.0, pd_swing=0.0,
              reversed_phases=False):
    t = np.arange(0, 110e-6, 2e-9)
    on = RELEASE + delay
    edges = np.cumsum([on, *widths])
    current = np.zeros_like(t)
    first, second = (-rev, stim) if reversed_phases else (stim, -rev)
    current[(t >= edges[0]) & (t < edges[1])] = first
    current[(t >= edges[2]) & (t < edges[3])] = second
    current[(t >= edges[1]) & (t < edges[2])] += gap_leak
    if tail:
        after = t - edges[1]
        current += np.where(after >= 0, stim * 0.5 * np.exp(-np.clip(after, 0, None) / tail), 0)
    pd = np.where((t < RELEASE) | (t > 102e-6), VDDL, 0.0)
    we = np.where(t > 103e-6, pd_swing, 0.0)
    ce = np.zeros_like(t)
    supply_high = 60e-6 + np.abs(current)
    supply_low = np.full_like(t, 20e-6)
    return t, current, np.full_like(t, IREF), pd, we, ce, supply_high, supply_low, VDDH, VDDL


def test_ideal_pulse_has_no_error():
    figures = pulse_figures(*synthetic())
    assert figures["pulse_error_pct"] < 0.05
    assert figures["fs_ua"] == pytest.approx(126.0)
    assert figures["delay_us"] == pytest.approx(8.0, abs=0.005)


def test_amplitude_error_reads_in_percent():
    assert pulse_figures(*synthetic(stim=0.97 * FULL))["pulse_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert pulse_figures(*synthetic(stim=0.5 * FULL))["pulse_error_pct"] >= 49


def test_worst_phase_is_taken_in_both_orders():
    one = pulse_figures(*synthetic(stim=0.99 * FULL, rev=1.03 * FULL))["pulse_error_pct"]
    other = pulse_figures(*synthetic(stim=1.03 * FULL, rev=0.99 * FULL))["pulse_error_pct"]
    assert one == pytest.approx(3.0, abs=0.05)
    assert other == pytest.approx(3.0, abs=0.05)


def test_stim_delayed_by_160_ns_reads_two_percent():
    assert pulse_figures(*synthetic(delay=8.16e-6))["pulse_error_pct"] == pytest.approx(2.0, abs=0.03)


def test_width_error():
    assert pulse_figures(*synthetic(widths=(20e-6, 21e-6, 20e-6)))["pulse_error_pct"] == pytest.approx(5.0, abs=0.03)


def test_reversed_phases_read_100():
    assert pulse_figures(*synthetic(reversed_phases=True))["pulse_error_pct"] == 100


def test_missing_reversal_reads_100():
    assert pulse_figures(*synthetic(rev=0.0))["pulse_error_pct"] == 100


def test_short_tail_passes():
    assert pulse_figures(*synthetic(tail=10e-9))["pulse_error_pct"] < 0.1


def test_steady_gap_current_reads_100():
    assert pulse_figures(*synthetic(gap_leak=2e-6))["pulse_error_pct"] == 100


def test_electrode_off_vss_in_power_down_reads_100():
    assert pulse_figures(*synthetic(pd_swing=0.06))["pulse_error_pct"] == 100
    assert pulse_figures(*synthetic(pd_swing=0.02))["pulse_error_pct"] < 0.05


def test_net_charge_of_unequal_phases():
    figures = pulse_figures(*synthetic(rev=0.99 * FULL))
    assert figures["net_charge_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["residual_charge_pct"] == pytest.approx(1.0, abs=0.02)


def test_overhead_excludes_load_power():
    figures = pulse_figures(*synthetic())
    assert figures["overhead_uw"] == pytest.approx(60e-6 * VDDH * 1e6 + 20e-6 * VDDL * 1e6, rel=1e-3)


def test_never_released_fails():
    t, current, iref, pd, *rest = synthetic()
    with pytest.raises(MeasureError):
        pulse_figures(t, current, iref, np.full_like(t, VDDL), *rest)


def test_short_record_fails():
    values = list(synthetic())
    keep = values[0] < 80e-6
    values = [value[keep] if isinstance(value, np.ndarray) else value for value in values]
    with pytest.raises(MeasureError):
        pulse_figures(*values)


def test_edge_transient_does_not_end_the_phase():
    wave = list(synthetic())
    t, current = wave[0], wave[1].copy()
    rev_on = RELEASE + 8e-6 + 40e-6
    dip = (t > rev_on + 2e-9) & (t < rev_on + 4e-9)
    current[dip] = -0.3 * FULL
    wave[1] = current
    figures = pulse_figures(*wave)
    assert figures["reversal_width_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["pulse_error_pct"] < 0.05


def test_opposite_spike_at_the_stim_edge_is_no_reversal():
    wave = list(synthetic())
    t, current = wave[0], wave[1].copy()
    stim_on = RELEASE + 8e-6
    spike = (t > stim_on - 4e-9) & (t < stim_on)
    current[spike] = -0.55 * FULL
    wave[1] = current
    figures = pulse_figures(*wave)
    assert figures["stim_width_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["reversal_width_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["pulse_error_pct"] < 0.05


def test_reversal_cut_short_reads_its_width():
    figures = pulse_figures(*synthetic(widths=(20e-6, 20e-6, 10e-6)))
    assert figures["reversal_width_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["pulse_error_pct"] >= 49


def test_swing_before_release_reads_100_and_power_up_is_printed_apart():
    wave = list(synthetic())
    t = wave[0]
    ce = np.where((t > 3e-6) & (t < 4e-6), 0.06, 0.0)
    ce = ce + np.where(t < 1e-6, 0.2, 0.0)
    wave[5] = ce
    figures = pulse_figures(*wave)
    assert figures["pulse_error_pct"] == 100
    assert figures["power_up_swing_mv"] == pytest.approx(200.0)
    wave[5] = np.where(t < 1e-6, 0.2, 0.0)
    figures = pulse_figures(*wave)
    assert figures["pulse_error_pct"] < 0.05
    assert figures["pd_swing_mv"] < 1
