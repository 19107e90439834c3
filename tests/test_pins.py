import numpy as np
import pytest

from measure.pins import excursion
from measure.waves import MeasureError


def spike(height, width, rail=3.3):
    t = np.linspace(0, 100e-9, 10001)
    v = np.full_like(t, rail - 0.5)
    v[(t > 50e-9) & (t < 50e-9 + width)] = rail + height
    return t, v


def test_a_spike_above_the_rail():
    peak, time = excursion(*spike(0.48, 0.5e-9), 3.3, +1)
    assert peak == pytest.approx(0.48)
    assert time == pytest.approx(0.5e-9, rel=0.05)


def test_twice_as_long_reads_twice_as_long():
    assert excursion(*spike(0.48, 1e-9), 3.3, +1)[1] == pytest.approx(1e-9, rel=0.05)


def test_a_dip_below_vss_is_seen_only_below():
    t, v = spike(-3.5, 2e-9)
    low, low_time = excursion(t, v, 0.0, -1)
    assert low == pytest.approx(0.2)
    assert low_time == pytest.approx(2e-9, rel=0.05)
    high, high_time = excursion(t, v, 3.3, +1)
    assert high < 0 and high_time == 0


def test_a_short_or_mismatched_waveform_fails():
    with pytest.raises(MeasureError):
        excursion([0.0], [1.0], 3.3, +1)
    with pytest.raises(MeasureError):
        excursion([0.0, 1.0, 2.0], [1.0, 2.0], 3.3, +1)
