"""Code bench figures"""

import numpy as np

from measure import report, MeasureError, edges, frequency, pulses, supply, waves


def ring(w, lo, hi, name):
    """(code, f) of one ring: code = falling edges at its clock gate's output from the
    gate's rise on, minus 1 (the counter starts at all ones, so its first edge gives 0);
    f = the ring's frequency over whole periods inside the gate."""
    t = w["time"]
    gate = pulses(t, w["v(gate)"], lo, hi)
    if len(gate) != 1:
        raise MeasureError(f"{len(gate)} gate pulses, need 1")
    rise, fall = gate[0]
    n = len(edges(t, w[f"v(gclk_{name})"], "fall", lo, hi, rise))
    if n == 0:
        raise MeasureError(f"no falling edge at gclk_{name}")
    return n - 1, frequency(t, w[f"v(ring_{name})"], lo, hi, rise, fall)


def main():
    vdd = supply()
    lo, hi = 0.3 * vdd, 0.7 * vdd
    w = waves(["v(gclk_n)", "v(gclk_p)", "v(ring_n)", "v(ring_p)", "v(gate)"])
    code_n, f_n = ring(w, lo, hi, "n")
    code_p, f_p = ring(w, lo, hi, "p")
    return [f"code_n = {code_n}", f"code_p = {code_p}",
            f"f_n = {f_n:.6e}", f"f_p = {f_p:.6e}"]


if __name__ == "__main__":
    report(main, "code_post")
