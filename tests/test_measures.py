import numpy as np
import pytest

from measure.code_path import code_figures
from measure.dnl import dnl_figures
from measure.headroom import droop_figures
from measure.loop_gain import loop_figures, middlebrook, phase_margin
from measure.safe_state import safe_figures
from measure.settle import settle_figures
from measure.startup import startup_figures
from measure.waves import MeasureError, deck_stop_time, read_table, spice_number

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LSB = 2e-6


def ramp(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


# dnl

def test_ideal_dac_has_no_dnl():
    figures = dnl_figures(np.arange(64), np.arange(64) * LSB)
    assert figures["dnl_lsb"] < 1e-9
    assert figures["fs_ua"] == pytest.approx(126.0)


def test_major_carry_step_error():
    current = np.arange(64) * LSB
    current[32:] -= 0.4 * LSB
    assert dnl_figures(np.arange(64), current)["dnl_lsb"] == pytest.approx(1 - 1.2 / (125.2 / 63), rel=1e-6)


def test_worst_step_in_both_orders():
    first, second = np.arange(64) * LSB, np.arange(64) * LSB
    first[10:] += 0.3 * LSB
    first[40:] -= 0.1 * LSB
    second[10:] += 0.1 * LSB
    second[40:] -= 0.3 * LSB
    assert dnl_figures(np.arange(64), first)["dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    assert dnl_figures(np.arange(64), second)["dnl_lsb"] == pytest.approx(0.3, abs=0.01)


def test_code_one_read_before_it_settled():
    current = np.arange(64) * LSB
    current[1] = 0.66e-6
    assert dnl_figures(np.arange(64), current)["dnl_lsb"] == pytest.approx(0.67, abs=1e-6)


def test_reversed_bits_read_large_dnl():
    reversed_code = [int(f"{code:06b}"[::-1], 2) for code in range(64)]
    assert dnl_figures(np.arange(64), np.array(reversed_code) * LSB)["dnl_lsb"] > 10


def test_swapped_sign_fails():
    with pytest.raises(MeasureError):
        dnl_figures(np.arange(64), -np.arange(64) * LSB)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        dnl_figures(np.arange(63), np.arange(63) * LSB)


# settle

def settle_case(tau, overshoot=0.0):
    t = np.arange(0, 30e-6, 5e-9)
    release = 5e-6
    after = np.clip(t - release, 0, None)
    current = np.where(t > release, 126e-6 * (1 - np.exp(-after / tau)) * (1 + overshoot * np.exp(-after / 0.3e-6)), 0)
    pd = np.where(t < release, 1.2, 0.0)
    return t, current, pd


def test_first_order_settling_time():
    t, current, pd = settle_case(0.5e-6)
    assert settle_figures(t, current, pd, 1.2)["settle_us"] == pytest.approx(0.5 * np.log(100), rel=0.02)


def test_settling_is_timed_from_release():
    t, current, pd = settle_case(1e-6)
    assert settle_figures(t, current, pd, 1.2)["settle_us"] == pytest.approx(np.log(100), rel=0.02)


def test_unsettled_current_reads_failing():
    t, current, pd = settle_case(1e-6)
    current = current * (1 + 0.05 * np.sin(2 * np.pi * 1e6 * t))
    assert settle_figures(t, current, pd, 1.2)["settle_us"] >= 99


def test_settle_without_release_fails():
    t, current, pd = settle_case(1e-6)
    with pytest.raises(MeasureError):
        settle_figures(t, current, np.full_like(t, 1.2), 1.2)


# loop gain

def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    margin, crossover = phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    assert crossover == pytest.approx(0.786e6, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_middlebrook_recovers_the_loop_gain():
    frequency = np.logspace(1, 9, 801)
    gain = two_pole(frequency, 1000, 1e3, 1e6) * 2e-6
    driver, load = 1 / 1e6, 1 / (2e6 + 1 / (2j * np.pi * frequency * 1e-12))
    # driver side: -gain * v(load) into admittance driver; load side: admittance load
    voltage_load = driver / (driver + gain + load) * 1.0
    voltage_driver = voltage_load - 1.0
    current_node = 1 / (gain + driver + load)
    load_current = load * current_node
    margin, _ = loop_figures({"frequency": frequency, "driver": voltage_driver, "load": voltage_load},
                             {"frequency": frequency, "load_current": load_current})
    expected, _ = phase_margin(frequency, gain / (driver + load))
    assert margin == pytest.approx(expected, abs=0.01)
    assert middlebrook(3.0, 5.0) == pytest.approx(14 / 10)


def test_coarse_sweep_at_the_crossover_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def test_zero_load_response_fails():
    frequency = np.logspace(1, 9, 801)
    voltage_run = {"frequency": frequency, "driver": -np.ones(801, complex), "load": np.zeros(801, complex)}
    current_run = {"frequency": frequency, "load_current": np.full(801, 0.5 + 0j)}
    with pytest.raises(MeasureError):
        loop_figures(voltage_run, current_run)


# startup

def startup_case(tau, scale=1.0):
    t = np.arange(0, 42e-6, 5e-9)
    vddh = ramp(t, 0, 10e-6, 0, 3.3)
    pd = np.where((t > 22e-6) & (t < 30e-6), 1.2, 0.0)
    after_ramp = np.clip(t - 10e-6, 0, None)
    current = np.where(t > 10e-6, 2e-6 * scale * (1 - np.exp(-after_ramp / tau)), 0)
    current = np.where(pd > 0.6, 0, current)
    after_release = np.clip(t - 30e-6, 0, None)
    current = np.where(t > 30e-6, 2e-6 * scale * (1 - np.exp(-after_release / (2 * tau))), current)
    return t, current, vddh, pd


def test_startup_takes_the_slower_event():
    t, current, vddh, pd = startup_case(0.2e-6)
    figures = startup_figures(t, {"dac_bias": current}, vddh, pd, 3.3, 1.2)
    assert figures["release_start_us"] == pytest.approx(0.4 * np.log(100), rel=0.03)
    assert figures["ramp_start_us"] == pytest.approx(0.2 * np.log(100), rel=0.03)
    assert figures["start_us"] == pytest.approx(figures["release_start_us"])
    assert figures["dac_bias_ua"] == pytest.approx(2.0, rel=1e-3)


def test_startup_takes_the_slower_branch_in_either_order():
    t, fast, vddh, pd = startup_case(0.1e-6)
    slow = startup_case(0.3e-6, scale=7)[1]
    for branches in ({"follower": slow, "ota_tail": fast}, {"ota_tail": fast, "follower": slow}):
        figures = startup_figures(t, branches, vddh, pd, 3.3, 1.2)
        assert figures["release_start_us"] == pytest.approx(0.6 * np.log(100), rel=0.03)
        assert figures["follower_ua"] == pytest.approx(14.0, rel=1e-3)


def test_startup_that_never_starts_fails():
    t, current, vddh, pd = startup_case(0.2e-6)
    with pytest.raises(MeasureError):
        startup_figures(t, {"dac_bias": np.zeros_like(t)}, vddh, pd, 3.3, 1.2)
    with pytest.raises(MeasureError):
        startup_figures(t, {}, vddh, pd, 3.3, 1.2)


def test_startup_with_pd_the_wrong_way_round_fails():
    t, current, vddh, pd = startup_case(0.2e-6)
    with pytest.raises(MeasureError):
        startup_figures(t, {"dac_bias": current}, vddh, 1.2 - pd, 3.3, 1.2)


# headroom

def test_droop_between_the_two_levels():
    t = np.arange(0, 40e-6, 10e-9)
    we = 1.2 - 0.025 * t * 1e6
    current = np.where(we > 0.7, 126e-6, 126e-6 * (1 - 0.03 * (0.7 - we) / 0.1))
    figures = droop_figures(t, current, we)
    assert figures["droop_pct"] == pytest.approx(3.0, abs=0.05)


def test_droop_never_reaching_the_compliance_point_fails():
    t = np.arange(0, 40e-6, 10e-9)
    with pytest.raises(MeasureError):
        droop_figures(t, np.full_like(t, 126e-6), 1.2 - 0.01 * t * 1e6)


# safe state

END = 25e-6
FULL_SCALE = 126e-6


def safe_case(sink_extra=0.0, top_extra=0.0, stim=FULL_SCALE):
    """A stim phase cut by PD at 30 us, with the site's own currents after it set by the extras from 33 us."""
    t = np.arange(0, 60e-6, 10e-9)
    pd = np.where((t < 5e-6) | (t > 30e-6), 1.2, 0.0)
    phase = (t > 13e-6) & (t <= 30e-6)
    sink = np.where(phase, stim, 0.0) + np.where(t > 33e-6, sink_extra, 0.0)
    top = np.where(phase, stim, 0.0) + np.where(t > 33e-6, top_extra, 0.0)
    return t, sink, top, np.full_like(t, 8e-6), pd, np.full_like(t, 1.2)


def test_quiet_switches_after_power_down_read_zero():
    assert safe_figures(*safe_case(), 1.2, "pd-high", END)["outside_pct"] < 1e-9


def test_drive_reads_its_share_either_way():
    assert safe_figures(*safe_case(sink_extra=2.52e-6), 1.2, "pd-high", END)["outside_pct"] == pytest.approx(2.0, rel=0.02)
    assert safe_figures(*safe_case(top_extra=-2.52e-6), 1.2, "pd-high", END)["outside_pct"] == pytest.approx(2.0, rel=0.02)


def test_forty_microamps_in_the_bleed_direction_fail():
    # the discharge direction of a full-scale stim phase, which a bleed correction of the load current would hide
    assert safe_figures(*safe_case(sink_extra=-40e-6), 1.2, "pd-high", END)["outside_pct"] > 30
    assert safe_figures(*safe_case(top_extra=40e-6), 1.2, "pd-high", END)["outside_pct"] > 30


def test_worst_of_sink_and_top_in_both_orders():
    one = safe_figures(*safe_case(sink_extra=2.52e-6, top_extra=5.04e-6), 1.2, "pd-high", END)["outside_pct"]
    other = safe_figures(*safe_case(sink_extra=5.04e-6, top_extra=2.52e-6), 1.2, "pd-high", END)["outside_pct"]
    assert one == pytest.approx(4.0, rel=0.02)
    assert other == pytest.approx(4.0, rel=0.02)


def test_pulse_after_release_counts_with_enable_low():
    assert safe_figures(*safe_case(), 1.2, "after-release", END)["outside_pct"] == pytest.approx(100, rel=1e-3)


def test_record_cut_short_fails():
    t = safe_case()[0]
    assert safe_figures(*safe_case(), 1.2, "pd-high", t[-1])["outside_pct"] < 1e-9
    with pytest.raises(MeasureError):
        safe_figures(*safe_case(), 1.2, "pd-high", t[-1] + 100e-9)


def test_switch_current_that_is_not_a_number_fails():
    t, sink, top, iref, pd, vddl = safe_case()
    sink[100] = np.nan
    with pytest.raises(MeasureError):
        safe_figures(t, sink, top, iref, pd, vddl, 1.2, "pd-high", END)


def test_vddl_rule_needs_a_drop():
    with pytest.raises(MeasureError):
        safe_figures(*safe_case(), 1.2, "vddl-low", END)


def test_vddl_absent_rule_counts_the_whole_run():
    t = np.arange(0, 30e-6, 10e-9)
    zero = np.zeros_like(t)
    quiet = (t, zero, zero, np.full_like(t, 8e-6), zero, zero)
    assert safe_figures(*quiet, 1.2, "vddl-absent", END)["outside_pct"] == 0
    early = np.where((t > 1e-6) & (t < 3e-6), 5.04e-6, 0.0)
    assert safe_figures(t, zero, early, *quiet[3:], 1.2, "vddl-absent", END)["outside_pct"] == pytest.approx(4.0, rel=0.02)


def test_vddl_absent_rule_needs_vddl_absent():
    t = np.arange(0, 30e-6, 10e-9)
    zero = np.zeros_like(t)
    with pytest.raises(MeasureError):
        safe_figures(t, zero, zero, np.full_like(t, 8e-6), zero, np.full_like(t, 1.2), 1.2, "vddl-absent", END)


# waveform files

def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled.txt", ["time", "iload"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "short_header.txt", ["time", "iload", "we"])


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "absent.txt", ["time"])


def test_spice_numbers_with_scale():
    assert spice_number("182u") == pytest.approx(182e-6)
    assert spice_number("5n") == pytest.approx(5e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert spice_number("3m") == pytest.approx(3e-3)


def test_garbled_spice_number_fails():
    with pytest.raises(MeasureError):
        spice_number("18x2u")


def test_stop_time_of_a_resumed_deck():
    assert deck_stop_time(CASES / "decks" / "resumed") == pytest.approx(182e-6)


@pytest.mark.parametrize("deck", ["two_trans", "no_tran", "garbled_stop", "absent"])
def test_deck_without_one_readable_stop_fails(deck):
    with pytest.raises(MeasureError):
        deck_stop_time(CASES / "decks" / deck)


def test_good_table_reads():
    table = read_table(CASES / "short_header.txt", ["time", "iload"])
    assert table["iload"][1] == pytest.approx(1.26e-4)


# code path

def code_case(codes):
    t = np.arange(0, 200e-6, 20e-9)
    releases = [5.505e-6, 100.505e-6]
    pd = np.where((t < releases[0]) | ((t > 95.5e-6) & (t < releases[1])), 1.2, 0.0)
    current = np.zeros_like(t)
    for release, code in zip(releases, codes):
        current[(t >= release + 8e-6) & (t < release + 28e-6)] = 2e-6 * code
        current[(t >= release + 48e-6) & (t < release + 68e-6)] = -2e-6 * code
    return t, current, np.full_like(t, 8e-6), pd


def test_codes_on_their_own_weights():
    assert code_figures(*code_case([1, 11]), 1.2, [1, 11])["code_error_lsb"] < 1e-6


def test_reversed_bit_order_reads_large():
    assert code_figures(*code_case([32, 52]), 1.2, [1, 11])["code_error_lsb"] == pytest.approx(41, abs=1e-6)


def test_one_phase_off_by_half_a_step():
    t, current, iref, pd = code_case([1, 11])
    current[(t > 150e-6) & (t < 168e-6)] *= 11.5 / 11
    assert code_figures(t, current, iref, pd, 1.2, [1, 11])["code_error_lsb"] == pytest.approx(0.5, abs=0.05)


def test_codes_without_their_releases_fail():
    with pytest.raises(MeasureError):
        code_figures(*code_case([1, 11]), 1.2, [1, 11, 63])
