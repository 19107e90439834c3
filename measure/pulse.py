import numpy as np

from measure.waves import MeasureError, corner_value, crossings, integral, main, mean_between, read_table, run_folder

FULL_SCALE_PER_IREF = 126 / 8
WAKE = 8e-6
PHASE = 20e-6
CENTRAL = 18e-6
GUARD = 500e-9
TAIL = 200e-9
EDGE_WINDOW = 100e-9
OUTSIDE_SHARE = 0.01
PD_SWING = 50e-3
MISSED = 100.0
SUPPLIES_UP = 2e-6


def phase_edges(t, current, full_scale, release):
    """Stim and reversal edges at half of full scale, after the release."""
    late = t >= release
    t, current = t[late], current[late]
    half = 0.5 * full_scale
    stim_on, stim_off = crossings(t, current, half, +1), crossings(t, current, half, -1)
    rev_on, rev_off = crossings(t, current, -half, -1), crossings(t, current, -half, +1)
    if not (len(stim_on) and len(stim_off) and len(rev_on) and len(rev_off)):
        return None
    if rev_on[0] < stim_on[0] - GUARD:
        return None
    # a switching transient can cross half scale either way just after an edge, so a phase ends,
    # and the reversal begins, only outside the guard interval that the outside-current check also leaves out
    stim_end = stim_off[stim_off > stim_on[0] + GUARD]
    if not len(stim_end):
        return None
    rev_start = rev_on[rev_on > stim_end[0]]
    if not len(rev_start):
        return None
    rev_end = rev_off[rev_off > rev_start[0] + GUARD]
    if not len(rev_end):
        return None
    return [stim_on[0], stim_end[0], rev_start[0], rev_end[0]]


def pulse_figures(t, current, iref, pd, we, ce, supply_high, supply_low, vddh, vddl):
    """Figures of one biphasic pulse. current flows from CE through the load into WE in the stim phase."""
    t = np.asarray(t, float)
    falls, rises = crossings(t, pd, vddl / 2, -1), crossings(t, pd, vddl / 2, +1)
    if not len(falls):
        raise MeasureError("PD is never released")
    release = falls[0]
    after = rises[rises > release]
    asserted = after[0] if len(after) else None

    iref_mean = mean_between(t, iref, release + WAKE, release + WAKE + PHASE)
    full_scale = FULL_SCALE_PER_IREF * iref_mean
    if not full_scale > 0:
        raise MeasureError(f"IREF pin current {iref_mean:g} A is not positive")
    figures = {"fs_ua": full_scale * 1e6, "iref_ua": iref_mean * 1e6}

    errors = []
    edges = phase_edges(t, current, full_scale, release)
    if edges is None:
        errors.append(MISSED)
        figures.update(pulse_error_pct=MISSED, net_charge_pct=MISSED, residual_charge_pct=MISSED)
        figures["overhead_uw"] = overhead(t, current, supply_high, supply_low, vddh, vddl, release, release + WAKE + 4 * PHASE)
        return figures
    stim_on, stim_off, rev_on, rev_off = edges
    end = rev_off + PHASE
    if end > t[-1]:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the discharge phase ends at {end:g} s")

    stim = mean_between(t, current, stim_on + (PHASE - CENTRAL) / 2, stim_on + (PHASE + CENTRAL) / 2)
    rev = -mean_between(t, current, rev_on + (PHASE - CENTRAL) / 2, rev_on + (PHASE + CENTRAL) / 2)
    widths = {"stim": stim_off - stim_on, "gap": rev_on - stim_off, "reversal": rev_off - rev_on}
    delay = stim_on - release
    errors += [abs(stim / full_scale - 1) * 100, abs(rev / full_scale - 1) * 100]
    errors += [abs(width / PHASE - 1) * 100 for width in widths.values()]
    errors.append(abs(delay / WAKE - 1) * 100)

    stop = asserted if asserted is not None else t[-1]
    outside = [(release + GUARD, stim_on), (stim_off + GUARD, rev_on), (rev_off + GUARD, stop)]
    leak = max(abs(mean_between(t, current, start, stop_at)) for start, stop_at in outside if stop_at > start)
    if leak > OUTSIDE_SHARE * full_scale:
        errors.append(MISSED)

    # the bench ramps both supplies from zero in its first 2 us, and that power-up is printed apart
    quiet = (t >= SUPPLIES_UP) & (t < release)
    if asserted is not None:
        quiet |= t > asserted + GUARD
    if not quiet.any():
        raise MeasureError("no power-down interval after the supplies are up")
    swing = max(np.max(np.abs(we[quiet])), np.max(np.abs(ce[quiet])))
    if swing > PD_SWING:
        errors.append(MISSED)
    power_up = t < SUPPLIES_UP
    power_up_swing = max(np.max(np.abs(we[power_up])), np.max(np.abs(ce[power_up]))) if power_up.any() else 0.0

    charge = integral(t, current)
    phase_charge = np.interp(0.5 * (stim_off + rev_on), t, charge)
    net = np.interp(rev_off + TAIL, t, charge)
    residual = np.interp(end, t, charge)

    peaks = []
    for edge in edges:
        window = (t >= edge - EDGE_WINDOW) & (t <= edge + EDGE_WINDOW)
        peaks.append(np.max(supply_high[window]))

    figures.update(
        pulse_error_pct=max(errors),
        net_charge_pct=abs(net / phase_charge) * 100,
        residual_charge_pct=abs(residual / phase_charge) * 100,
        overhead_uw=overhead(t, current, supply_high, supply_low, vddh, vddl, release, end),
        stim_ua=stim * 1e6,
        reversal_ua=rev * 1e6,
        delay_us=delay * 1e6,
        stim_width_us=widths["stim"] * 1e6,
        gap_width_us=widths["gap"] * 1e6,
        reversal_width_us=widths["reversal"] * 1e6,
        outside_pct=leak / full_scale * 100,
        pd_swing_mv=swing * 1e3,
        power_up_swing_mv=power_up_swing * 1e3,
        edge_peak_ua=max(peaks) * 1e6,
    )
    return figures


def overhead(t, current, supply_high, supply_low, vddh, vddl, start, stop):
    """Mean supply power less VDDH times the electrode current, in uW."""
    power = vddh * np.asarray(supply_high) + vddl * np.asarray(supply_low)
    return (mean_between(t, power, start, stop) - vddh * mean_between(t, np.abs(current), start, stop)) * 1e6


COLUMNS = ["time", "iload", "iref", "pd", "we", "ce", "ihigh", "ilow"]


def run():
    wave = read_table(run_folder() / "pulse.txt", COLUMNS)
    return pulse_figures(*(wave[name] for name in COLUMNS), corner_value("vdd"), corner_value("vddl"))


if __name__ == "__main__":
    main(run)
