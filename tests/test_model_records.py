import numpy as np
import pytest

from measure.model_records import draw_bits, fit_bits, linearity, pulse_charges, read_ascii_raw
from measure.waves import MeasureError

CODES = np.arange(64)
TIMING = {"wake_cycles": 8, "stim_cycles": 20, "gap_cycles": 20, "reversal_cycles": 20, "discharge_cycles": 20}


def test_fit_bits_of_a_known_dac():
    bits = np.array([2e-6, 4e-6, 8e-6, 16e-6, 32e-6, 66e-6])
    current = 3e-9 + ((CODES[:, None] >> np.arange(6)) & 1) @ bits
    solution = fit_bits(CODES[::-1], current[::-1])
    assert solution[0] == pytest.approx(3e-9, rel=1e-6)
    assert solution[1:] == pytest.approx(bits, rel=1e-9)


def test_fit_bits_without_every_code_fails():
    with pytest.raises(MeasureError, match="once each"):
        fit_bits(CODES[:-1], CODES[:-1] * 2e-6)


def test_draws_repeat_with_their_seed_and_follow_the_samples():
    rng = np.random.default_rng(5)
    samples = 2e-6 * 2 ** np.arange(6) * (1 + 0.01 * rng.standard_normal((40, 6)))
    first, second = draw_bits(samples, draws=2000), draw_bits(samples, draws=2000)
    assert np.array_equal(first, second)
    assert first.mean(axis=0) == pytest.approx(samples.mean(axis=0), rel=2e-3)
    assert first.std(axis=0) == pytest.approx(samples.std(axis=0, ddof=1), rel=0.1)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError, match="too few"):
        draw_bits(np.ones((5, 6)))


def test_linearity_of_a_dac_with_one_long_step():
    current = CODES * 2e-6
    current[32:] += 2e-6
    dnl, inl = linearity(current)
    lsb = 128e-6 / 63
    assert dnl[31] == pytest.approx(4e-6 / lsb - 1)
    assert dnl[0] == pytest.approx(2e-6 / lsb - 1)
    assert inl[0] == 0 and inl[63] == pytest.approx(0, abs=1e-12)
    assert inl[31] == pytest.approx(31 * (2e-6 / lsb - 1))


def test_linearity_of_a_falling_dac_fails():
    with pytest.raises(MeasureError, match="not above"):
        linearity(CODES[::-1] * 2e-6)


def test_ascii_raw_values(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
                    "\t1\ti(v1)\tcurrent\nValues:\n 0\t1.5\n\t-2e-06\n")
    assert read_ascii_raw(path) == {"v(a)": 1.5, "i(v1)": -2e-6}


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: t\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\nValues:\n 0\t1.5\n")
    with pytest.raises(MeasureError, match="values for 2"):
        read_ascii_raw(path)
    path.write_text("nothing here\n")
    with pytest.raises(MeasureError, match="not an ascii raw"):
        read_ascii_raw(path)


def biphasic(reversal_share, pulses=2, period=200e-6, release=10e-6):
    time = np.arange(0, release + pulses * period, 0.1e-6)
    current = np.zeros_like(time)
    for pulse in range(pulses):
        since = time - release - pulse * period
        current[(since >= 8e-6) & (since < 28e-6)] = 126e-6
        current[(since >= 48e-6) & (since < 68e-6)] = -126e-6 * reversal_share
    return time, current, period, release


def test_balanced_pulses_leave_no_charge():
    time, current, period, release = biphasic(1.0)
    rows, phase = pulse_charges(time, current, TIMING, release, period, 2)
    assert phase == pytest.approx(2.52e-9, rel=0.01)
    assert [row["net_charge_pct"] for row in rows] == pytest.approx([0, 0], abs=0.6)


def test_a_weak_reversal_leaves_its_share_and_sign():
    time, current, period, release = biphasic(0.9)
    rows, _ = pulse_charges(time, current, TIMING, release, period, 2)
    assert rows[1]["net_charge_pct"] == pytest.approx(10, abs=0.6)
    time, current, period, release = biphasic(1.1)
    rows, _ = pulse_charges(time, current, TIMING, release, period, 2)
    assert rows[0]["net_charge_pct"] == pytest.approx(-10, abs=0.6)


def test_an_incomplete_train_fails():
    time, current, period, release = biphasic(1.0)
    with pytest.raises(MeasureError, match="not complete"):
        pulse_charges(time, current, TIMING, release, period, 3)
