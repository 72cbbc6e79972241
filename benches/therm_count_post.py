"""Thermometer mode's counted window: the code against the gate's edges and the ring"""

from measure import report, supply, waves
from thermometer import VDD_RING, code, count_figures


def main():
    w = waves(["ring", "gclk", "v(gate)"] + [f"v(q{k})" for k in range(12)])
    value, err, f = count_figures(w, supply(), VDD_RING)
    return [f"count_code = {value}", f"count_err = {err}",
            f"count_tie = {abs(value - code(f)):.3f}", f"f_count = {f:.6e}"]


if __name__ == "__main__":
    report(main, "therm_count_post")
