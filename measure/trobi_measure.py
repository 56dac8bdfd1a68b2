# ------------------------------------------------------------------------------------------------
# trobi_measure.py: settling, flag and ratio definitions on arrays
# ------------------------------------------------------------------------------------------------
# Plain numpy arrays in, time in s, currents in A, voltages in V. post.py reads the rawfiles.

import itertools

import numpy as np

OUTPUTS = ("snk1", "snk2", "snk3", "snk4", "src1", "src2")
PAIRS = tuple(itertools.combinations(OUTPUTS, 2))  # snk1_snk2, snk1_snk3, ... src1_src2

SETTLE_TOL = 0.01  # +/-1 % band of settle_us and of the end-state check
LEAD_TOL = 0.05  # +/-5 % band of flag_lead_us
MIN_END_A = 5e-6  # an output ending below 5 uA is a wrong end state
VDD_MIN_V = 0.5  # BGOOD means nothing below this supply
RATIO_WINDOW_S = 0.5e-6  # ratios from the mean over the last 0.5 us
US = 1e6  # s to us


# ---- settling and flag -------------------------------------------------------------------------

def entry_time(t, y, final, tol):
    """Time from which y stays within +/-tol of final.

    The last sample outside the band and the next one bound the entry; the band edge is
    crossed by linear interpolation between them. t[0] if y is never outside, t[-1] if it
    is still outside at the end.
    """
    band = tol * abs(final)
    outside = np.abs(y - final) > band
    if not outside.any():
        return t[0]
    k = np.flatnonzero(outside)[-1]
    if k == len(t) - 1:
        return t[-1]
    edge = final + band if y[k] > final else final - band
    return t[k] + (t[k + 1] - t[k]) * (y[k] - edge) / (y[k] - y[k + 1])


def latest_entry(t, outputs, finals, tol):
    """The time from which every output stays within +/-tol of its final (the latest entry)."""
    return max(entry_time(t, outputs[o], finals[o], tol) for o in outputs)


def end_state_ok(outputs, finals):
    """False when any output's last value is more than 1 % from its final or below 5 uA."""
    for o in outputs:
        last = outputs[o][-1]
        if last < MIN_END_A or abs(last - finals[o]) > SETTLE_TOL * abs(finals[o]):
            return False
    return True


def bgood_margin(vbgood, vdd):
    """Positive exactly where BGOOD is high: v(bgood) > 0.5 v(vddi) and v(vddi) > 0.5 V."""
    return np.minimum(vbgood - 0.5 * vdd, vdd - VDD_MIN_V)


def bgood_rises(t, vbgood, vdd):
    """Times of BGOOD's low-to-high changes, each interpolated linearly between samples."""
    m = bgood_margin(vbgood, vdd)
    k = np.flatnonzero((m[:-1] <= 0) & (m[1:] > 0))
    return t[k] + (t[k + 1] - t[k]) * -m[k] / (m[k + 1] - m[k])


def settle_us(t, outputs, finals, t_final):
    """max(0, last time any output is outside +/-1 % of its final - t_final), in us."""
    return max(0.0, latest_entry(t, outputs, finals, SETTLE_TOL) - t_final) * US


def flag_us(t, vbgood, vdd, t_final):
    """max(0, last rise of BGOOD - t_final), in us; the run's length if BGOOD is not high
    at the end or never rose."""
    rises = bgood_rises(t, vbgood, vdd)
    if bgood_margin(vbgood[-1], vdd[-1]) <= 0 or rises.size == 0:
        return (t[-1] - t_final) * US
    return max(0.0, rises[-1] - t_final) * US


def flag_lead_us(t, outputs, finals, vbgood, vdd, t_begin, t_final):
    """First rise of BGOOD at or after t_begin minus the time from which every output stays
    within +/-5 % of its final, in us, unclipped. BGOOD high throughout from t_begin counts as a
    rise at t_begin, so that outputs outside the band under a high flag give a negative flag
    lead; -(t_end - t_final) if BGOOD is low at t_begin and never rises."""
    after = t >= t_begin
    if (bgood_margin(vbgood[after], vdd[after]) > 0).all():
        return (t_begin - latest_entry(t, outputs, finals, LEAD_TOL)) * US
    rises = bgood_rises(t, vbgood, vdd)
    rises = rises[rises >= t_begin]
    if rises.size == 0:
        return -(t[-1] - t_final) * US
    return (rises[0] - latest_entry(t, outputs, finals, LEAD_TOL)) * US


def overshoot_pct(t, outputs, finals, t_begin):
    """max(0, highest value of any output at or after t_begin over its final - 1), in %."""
    after = t >= t_begin
    return max(0.0, max(100.0 * (outputs[o][after].max() / finals[o] - 1) for o in outputs))


def settle_figures(t, outputs, finals, vbgood, vdd, t_begin, t_final):
    """settle_us, flag_us, flag_lead_us, overshoot_pct of one run; a wrong end state gives the
    run's length for the first three."""
    peak = overshoot_pct(t, outputs, finals, t_begin)
    if not end_state_ok(outputs, finals):
        run = (t[-1] - t_final) * US
        return {"settle_us": run, "flag_us": run, "flag_lead_us": -run, "overshoot_pct": peak}
    return {
        "settle_us": settle_us(t, outputs, finals, t_final),
        "flag_us": flag_us(t, vbgood, vdd, t_final),
        "flag_lead_us": flag_lead_us(t, outputs, finals, vbgood, vdd, t_begin, t_final),
        "overshoot_pct": peak,
    }


# ---- ratios ------------------------------------------------------------------------------------

def window_mean(t, y, width=RATIO_WINDOW_S):
    """Time mean of y over the last `width` seconds (trapezoids, window start interpolated)."""
    t0 = t[-1] - width
    if t0 < t[0]:
        raise ValueError(f"record of {(t[-1] - t[0]) * US:g} us is shorter than the "
                         f"{width * US:g} us window")
    late = t > t0
    tw = np.concatenate(([t0], t[late]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[late]))
    return np.trapezoid(yw, tw) / width


def ratio_pct(i_a, i_b):
    """d_A_B_pct = 100 * (I_A / I_B - 1)."""
    return 100.0 * (i_a / i_b - 1.0)


def ratio_figures(t, outputs):
    """d_A_B_pct for the 15 pairs, in the fixed order of PAIRS."""
    mean = {o: window_mean(t, outputs[o]) for o in OUTPUTS}
    return {f"d_{a}_{b}_pct": ratio_pct(mean[a], mean[b]) for a, b in PAIRS}
