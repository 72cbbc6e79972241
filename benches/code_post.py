"""Code bench figures: code and ring frequency of the N window, then of the P window.

Reads $SIGNOFF_DIR/waves.txt (time, v(gclk), v(ring_n), v(ring_p), v(gate), v(sel)).
The N phase is the record before the first rising edge of sel, the P phase the rest.
"""

import numpy as np

from measure import report, MeasureError, edges, frequency, pulses, supply, waves


def phase(w, lo, hi, ring, t0, t1, name):
    """(code, f) of one phase [t0, t1): code = falling edges at gclk - 1 (the counter
    starts at all ones, so its first edge gives 0); f = ring frequency over whole
    periods inside the phase's one gate pulse."""
    t = w["time"]
    gate = [p for p in pulses(t, w["v(gate)"], lo, hi) if t0 <= p[0] < t1]
    if len(gate) != 1:
        raise MeasureError(f"{name} phase has {len(gate)} gate pulses, need 1")
    rise, fall = gate[0]
    if not fall < t1:
        raise MeasureError(f"{name} phase gate pulse still high at the phase's end")
    g = edges(t, w["v(gclk)"], "fall", lo, hi)
    n = int(np.count_nonzero((g >= t0) & (g < t1)))
    if n == 0:
        raise MeasureError(f"{name} phase has no falling edge at gclk")
    return n - 1, frequency(t, w[ring], lo, hi, rise, fall)


def main():
    vdd = supply()
    lo, hi = 0.3 * vdd, 0.7 * vdd
    w = waves(["v(gclk)", "v(ring_n)", "v(ring_p)", "v(gate)", "v(sel)"])
    t = w["time"]
    sel = edges(t, w["v(sel)"], "rise", lo, hi)
    if len(sel) == 0:
        raise MeasureError("no rising edge of sel: no P phase")
    code_n, f_n = phase(w, lo, hi, "v(ring_n)", t[0], sel[0], "N")
    code_p, f_p = phase(w, lo, hi, "v(ring_p)", sel[0], np.inf, "P")
    return [f"code_n = {code_n}", f"code_p = {code_p}",
            f"f_n = {f_n:.6e}", f"f_p = {f_p:.6e}"]


if __name__ == "__main__":
    report(main, "code_post")
