"""Counter core's count: the code against the input pulses rising inside the gate"""

from measure import MeasureError, bit_at, code_at, edges, report, single_pulse, supply, waves

# code read this long after the gate closes, once the ripple has settled
T_READ = 2e-9


def count_figures(w, vdd):
    """(code, pulses, count_err, gate phase) of one gated window. Pulses are the rising edges
    of rclk, the clock gate's input, between the gate's rise and fall; the gate must open
    while rclk is high, so that only the clock gate's latch keeps the cut pulse out."""
    t = w["time"]
    lo, hi = 0.3 * vdd, 0.7 * vdd
    rise, fall = single_pulse(t, w["v(gate)"], lo, hi, "gate")
    if bit_at(t, w["rclk"], rise, vdd, "rclk at the gate's rise") != 1:
        raise MeasureError(f"gate opens at {rise:.4e} s with rclk low, not in its high half")
    before = edges(t, w["rclk"], "rise", lo, hi, None, rise)
    if not len(before):
        raise MeasureError("no rclk rise before the gate opens")
    after = edges(t, w["rclk"], "rise", lo, hi, rise, None)
    if len(after) < 2:
        raise MeasureError("rclk stops inside the gate")
    phase = (rise - before[-1]) / (after[1] - after[0])
    inside = len(edges(t, w["rclk"], "rise", lo, hi, rise, fall))
    code = code_at(t, [w[f"v(q{k})"] for k in range(12)], fall + T_READ, vdd)
    return code, inside, abs(code + 1 - inside), phase


def main():
    w = waves(["rclk", "gclk", "v(gate)"] + [f"v(q{k})" for k in range(12)])
    code, inside, err, phase = count_figures(w, supply())
    return [f"code = {code}", f"pulses = {inside}", f"count_err = {err}",
            f"gate_phase = {phase:.3f}"]


if __name__ == "__main__":
    report(main, "tdc_count_post")
