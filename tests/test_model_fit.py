import numpy as np
import pytest

from measure.model_bench import fit_compliance, fit_weights, fs_error_pct
from measure.waves import MeasureError

CODES = np.arange(64)
IREF = 8e-6


def bit_currents(errors):
    return np.array([IREF / 4 * 2 ** bit * (1 + error) for bit, error in enumerate(errors)])


def sink_current(codes, bits, offset=0.0):
    matrix = (np.asarray(codes)[:, None] >> np.arange(6)[None, :]) & 1
    return offset + matrix @ bits


def test_ideal_dac_gives_ratio_four_and_binary_weights():
    fit = fit_weights(CODES, sink_current(CODES, bit_currents([0] * 6), 1e-9), IREF)
    assert fit["ratio"] == pytest.approx(4.0, rel=1e-9)
    assert fit["weights"] == pytest.approx([1, 2, 4, 8, 16, 32], rel=1e-9)
    assert fit["offset_a"] == pytest.approx(1e-9, rel=1e-6)


def test_a_bit_twice_as_strong_is_seen_in_its_weight_alone():
    bits = bit_currents([0] * 6)
    bits[3] *= 2
    fit = fit_weights(CODES, sink_current(CODES, bits), IREF)
    assert fit["weights"][3] == pytest.approx(16, rel=1e-9)
    assert fit["weights"][2] == pytest.approx(4, rel=1e-9)


def test_a_weak_least_bit_raises_the_ratio():
    bits = bit_currents([-0.5, 0, 0, 0, 0, 0])
    fit = fit_weights(CODES, sink_current(CODES, bits), IREF)
    assert fit["ratio"] == pytest.approx(8.0, rel=1e-9)
    assert fit["weights"][1] == pytest.approx(4.0, rel=1e-9)


def test_codes_in_any_order():
    order = CODES[::-1]
    fit = fit_weights(order, sink_current(order, bit_currents([0.01, 0, 0, 0, 0, -0.01])), IREF)
    assert fit["ratio"] == pytest.approx(4 / 1.01, rel=1e-9)


def test_missing_code_fails():
    kept = np.delete(CODES, 9)
    with pytest.raises(MeasureError, match="once each"):
        fit_weights(kept, sink_current(kept, bit_currents([0] * 6)), IREF)


def test_dead_bit_fails():
    bits = bit_currents([0] * 6)
    bits[4] = 0
    with pytest.raises(MeasureError, match="no current"):
        fit_weights(CODES, sink_current(CODES, bits), IREF)


def test_missing_reference_fails():
    with pytest.raises(MeasureError, match="not positive"):
        fit_weights(CODES, sink_current(CODES, bit_currents([0] * 6)), 0.0)


def knee_curve(voltage, vknee, slope, vfit=1.2, current=126e-6):
    return current * np.tanh(voltage / vknee) / np.tanh(vfit / vknee) * (1 + slope * (voltage - vfit))


def test_compliance_of_a_known_sink():
    voltage = np.linspace(0.05, 2.5, 99)
    fit = fit_compliance(voltage, knee_curve(voltage, 0.24, 0.02), 1.2)
    assert fit["vknee"] == pytest.approx(0.24, rel=0.03)
    assert fit["lambda"] == pytest.approx(0.02, rel=0.05)


def test_compliance_sweep_in_either_direction():
    voltage = np.linspace(2.5, 0.05, 99)
    down = fit_compliance(voltage, knee_curve(voltage, 0.12, 0.01), 1.2)
    up = fit_compliance(voltage[::-1], knee_curve(voltage[::-1], 0.12, 0.01), 1.2)
    assert down == pytest.approx(up)
    assert down["vknee"] == pytest.approx(0.12, rel=0.03)


def test_falling_current_with_voltage_gives_negative_lambda():
    voltage = np.linspace(0.05, 2.5, 99)
    assert fit_compliance(voltage, knee_curve(voltage, 0.24, -0.02), 1.2)["lambda"] < 0


def test_sweep_that_stops_above_the_knee_fails():
    voltage = np.linspace(0.9, 2.5, 40)
    with pytest.raises(MeasureError, match="knee|outside"):
        fit_compliance(voltage, knee_curve(voltage, 0.24, 0.0), 1.2)


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="too few"):
        fit_compliance([0.1, 1.0, 2.0], [1e-6, 1e-4, 1e-4], 1.2)


def test_error_is_taken_against_the_transistors():
    assert fs_error_pct(127e-6, 126e-6) == pytest.approx(100 / 126)
    assert fs_error_pct(126e-6, 127e-6) == pytest.approx(100 / 127)
    assert fs_error_pct(63e-6, 126e-6) == pytest.approx(50)


def test_missing_current_fails():
    with pytest.raises(MeasureError):
        fs_error_pct(126e-6, 0.0)
    with pytest.raises(MeasureError):
        fs_error_pct(-126e-6, 126e-6)
