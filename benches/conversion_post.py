"""Conversion bench figures"""

from measure import (report, MeasureError, average_power, bit_at, code_at, edges, frequency,
                     pulses, supply, waves)

T_ENABLE = 640e-9   # gate length: 32 cycles of the 20 ns reference (specification)
T_READ = 5e-9       # capture register read this long after done rises
T_LEAD = 50e-9      # gclk edges counted from this long before the gate opens


def ring_measured(w, vdd, gate):
    """0 when the N ring ran through the gate pulse, 1 for the P ring; read at its middle."""
    t = w["time"]
    middle = 0.5 * (gate[0] + gate[1])
    on = tuple(bit_at(t, w[f"v({name})"], middle, vdd, name) for name in ("en_n", "en_p"))
    if on == (1, 0):
        return 0
    if on == (0, 1):
        return 1
    raise MeasureError(f"en_n = {on[0]} and en_p = {on[1]} in the gate at {middle:.4e} s: "
                       "no single ring measured")


def measurement(w, vdd, gate, t_next):
    """Figures of one measurement whose gate pulse is gate = (rise, fall)."""
    lo, hi = 0.3 * vdd, 0.7 * vdd
    t = w["time"]
    rise, fall = gate
    done = edges(t, w["v(done)"], "rise", lo, hi, fall)
    if len(done) == 0 or not done[0] < t_next:
        raise MeasureError(f"no rising edge of done after the gate pulse at {rise:.4e} s")
    read = done[0] + T_READ
    code = code_at(t, [w[f"v(code{k})"] for k in range(12)], read, vdd)
    code_sel = bit_at(t, w["v(code_sel)"], read, vdd, "code_sel")
    valid = bit_at(t, w["v(valid)"], read, vdd, "valid")
    ring = ring_measured(w, vdd, gate)

    # every falling edge at gclk that the counter saw: code + 1 of them (DR5)
    n_edges = len(edges(t, w["gclk"], "fall", lo, hi, rise - T_LEAD, done[0]))
    f_osc = frequency(t, w["ring"], lo, hi, rise, fall)   # ring, whole periods
    f_code = (code + 1) / T_ENABLE                             # frequency the code stands for
    return [f"code = {code}",
            f"err_pct = {100 * abs(f_osc - f_code) / f_osc:.4f}",
            f"p_active_uw = {1e6 * average_power(t, w['i(vana)'], vdd, rise, fall):.2f}",
            f"count_err = {abs(code + 1 - n_edges)}",
            f"valid = {valid}",
            f"code_sel = {code_sel}",
            f"sel_err = {abs(code_sel - ring)}",
            f"f_osc = {f_osc:.6e}",
            f"f_code = {f_code:.6e}"]


def main():
    vdd = supply()
    w = waves(["gclk", "ring", "v(gate)", "v(done)"]
              + [f"v(code{k})" for k in range(12)]
              + ["v(code_sel)", "v(valid)", "v(en_n)", "v(en_p)", "i(vana)"])
    gates = pulses(w["time"], w["v(gate)"], 0.3 * vdd, 0.7 * vdd)
    if len(gates) != 2:
        raise MeasureError(f"{len(gates)} gate pulses, need 2 (N, then P)")
    t_next = [gates[1][0], float("inf")]
    return [line for k in range(2) for line in measurement(w, vdd, gates[k], t_next[k])]


if __name__ == "__main__":
    report(main, "conversion_post")
