"""Test-mode bench figures"""

import numpy as np

from measure import report, MeasureError, edges, frequency, supply, waves

# Skipped after each phase starts. The controller presets the counter (which raises q5, no
# counted edge) within 5 clk_ref cycles of test_mode or sel moving at the pin, and opens the gate
# on the 9th edge (at least 160 ns), so every test_out rise after 150 ns comes from counting.
T_SETTLE = 150e-9
DIVIDE = 64         # ring periods per test_out period


def per_period(times, r):
    """How many of times fall in each pin period, its bounds r_k moved by one common shift to
    lie half-way between the counted edges.

    The pin follows the counted edges after a fixed delay; where that delay is close to a whole
    number of edge periods, every bound sits on an edge and the step's jitter moves single
    edges across it (63 and 65). A lost edge still shows, since it moves the bounds after it
    by a whole period."""
    inside = times[(times >= r[0]) & (times < r[-1])]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} edges inside the pin periods, need at least 2")
    period = float(np.median(np.diff(inside)))
    nearest = np.abs(times[None, :] - r[:, None]).argmin(axis=1)
    angle = 2 * np.pi * (r - times[nearest]) / period
    phase = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    bounds = r + (0.5 - phase % 1.0) * period
    return [int(np.count_nonzero((times >= a) & (times < b)))
            for a, b in zip(bounds[:-1], bounds[1:])]


def phase(w, lo, hi, t0, t1, name):
    """err_pct, and the falling edges at the clock gate's output (gclk) and at the
    selector's output (ring) in each of four test_out periods of phase [t0, t1)."""
    t = w["time"]
    r = edges(t, w["v(test_out)"], "rise", lo, hi, t0 + T_SETTLE, t1)
    r = r[r < t1][:5]
    if len(r) < 5:
        raise MeasureError(f"{name} phase has {len(r)} rising edges of test_out, need 5")
    f_pin = 4 / (r[4] - r[0])
    f_osc = frequency(t, w["ring"], lo, hi, r[0], r[4])
    gated = per_period(edges(t, w["gclk"], "fall", lo, hi), r)
    ring = per_period(edges(t, w["ring"], "fall", lo, hi), r)
    return ([f"err_pct = {100 * abs(DIVIDE * f_pin - f_osc) / f_osc:.4f}"]
            + [f"edges_per_period = {n}" for n in gated]
            + [f"ring_edges_per_period = {n}" for n in ring])


def main():
    vdd = supply()
    lo, hi = 0.3 * vdd, 0.7 * vdd
    w = waves(["v(test_out)", "gclk", "ring", "v(sel)", "v(test_mode)"])
    t = w["time"]
    entry = edges(t, w["v(test_mode)"], "rise", lo, hi)
    if len(entry) == 0:
        raise MeasureError("test_mode never rises: no test mode")
    moves = np.sort(np.concatenate([edges(t, w["v(sel)"], kind, lo, hi, entry[0])
                                    for kind in ("rise", "fall")]))
    if len(moves) == 0:
        raise MeasureError("sel never moves in test mode: no second phase")
    return (phase(w, lo, hi, entry[0], moves[0], "first")
            + phase(w, lo, hi, moves[0], np.inf, "second"))


if __name__ == "__main__":
    report(main, "testmode_post")
