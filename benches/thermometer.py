"""Thermometer mode: the P ring's code against temperature at the mode's ring supply."""

import csv
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import command
import model
from measure import (MeasureError, code_at, edges, frequency, load, report, single_pulse,
                     supply)

# Ring supply of the mode, chosen over the five corners (make thermometer-sweep,
# doc/thermometer.md); the counter core stays on the corner's vdd
VDD_RING = 0.85
# Design slope in codes per C: the best line over 8 temperatures at 0.85 V, tt, 64 cycles,
# in the run of make thermometer-sweep recorded in doc/thermometer.md
SLOPE_TT = 0.7633
TEMPS = [-40, 0, 27, 85, 125]
T_TRIM = 27
# The mode's window: 64 cycles of clk_ref; the normal window, 32 cycles, places the die
WINDOW = 1280e-9
NORMAL_WINDOW = 640e-9
# The counted window (benches/therm_count.sp): gclk edges counted from this long before the gate
# opens, and the counter read this long after it closes
T_LEAD = 10e-9
T_READ = 8e-9
# Supply step either side of the mode's supply for the code per mV at the trim temperature
DV_RING = 0.010
PLACE_SOURCES = ["model/codmon_table.sv", "model/codmon_place.sv", "model/codmon_model.sv",
                 "rtl/codmon_ctrl.sv", "benches/therm_tb.sv"]

# Leave out the first three rising edges at the tap, so that only settled periods count. At a
# 20 ps step the figures stay within 0.05 C of a 5 ps run at tt.
SKIP_EDGES = 3
MIN_PERIODS = 6
T_STOP_NS = 50
STEP_PS = 20

BENCH = """\
vdd vdd 0 {{vdd}}
vring vdd_ring 0 {vdd_ring}
ven_p en_p_s 0 {en_p}
ren_p en_p_s en_p 100
ven_n en_n_s 0 {en_n}
ren_n en_n_s en_n 100
vsel sel_s 0 {sel}
rsel sel_s sel 100
vgate gate_s 0 {{vdd}}
rgate gate_s gate 100
vrst rst_s 0 pwl(0 {{vdd}} 1n {{vdd}} 1.2n 0)
rrst rst_s rst 100
Xdut en_n en_p ring_n ring_p vdd_ring 0 ro_pair
Xls_n ring_n tap_n vdd_ring vdd 0 lvl_shift
Xls_p ring_p tap_p vdd_ring vdd 0 lvl_shift
Xsel tap_n tap_p sel rclk vdd 0 ro_sel
Xicg rclk gate gclk vdd 0 icg
Xff gclk rst q0 q0b vdd 0 tff
.save v(ring_{ring}) v(gclk) v(q0)
.option method=trap klu
.tran {step}p {stop}n
.control
set numdgt=12
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(ring_{ring}) v(gclk) v(q0)
.endc
.end
"""
START = "pwl(0 0 1n 0 1.2n {vdd})"


def deck(header, netlist, vdd_ring, temp, stop_ns=T_STOP_NS, step_ps=STEP_PS, ring="p"):
    """One ring (the P ring unless ring is "n") at vdd_ring and temp, with its level shifter,
    the selector and the counter stage on this corner's process and vdd."""
    if ring not in ("n", "p"):
        raise MeasureError(f"ring '{ring}' is neither n nor p")
    body = BENCH.format(step=step_ps, stop=stop_ns, ring=ring, vdd_ring=vdd_ring,
                        en_p=START if ring == "p" else "0", en_n=START if ring == "n" else "0",
                        sel="{vdd}" if ring == "p" else "0")
    return "\n".join([f"* thermometer, {ring.upper()} ring at {vdd_ring} V, {temp} C",
                      command.at(header, temp=temp).rstrip("\n"), netlist, body])


def simulate(folder, text):
    """Run one deck in folder; a failed run raises."""
    command.ngspice(folder, text, "thermometer")


def ring_frequency(t, v, vdd):
    """The ring's frequency over whole settled periods at its tap."""
    lo, hi = 0.3 * vdd, 0.7 * vdd
    rise = edges(t, v, "rise", lo, hi)
    if len(rise) < SKIP_EDGES + MIN_PERIODS + 1:
        raise MeasureError(f"{len(rise)} rising edges at the tap, need "
                           f"{SKIP_EDGES + MIN_PERIODS + 1}: the ring did not run")
    return frequency(t, v, lo, hi, rise[SKIP_EDGES], t[-1])


def chain_error_pct(t, w, vdd, f_ring, tap="v(ring_p)", vdd_ring=None):
    """Worst of |f_gclk - f| and |2 f_q0 - f| over f, in percent: an edge lost by the level
    shifter, selector, clock gate or first flip-flop shows as a whole period missing. The tap
    swings to vdd_ring, the counter core to vdd."""
    lo, hi = 0.3 * vdd, 0.7 * vdd
    ring = vdd if vdd_ring is None else vdd_ring
    start = edges(t, w[tap], "rise", 0.3 * ring, 0.7 * ring)[SKIP_EDGES]
    f_gclk = frequency(t, w["v(gclk)"], lo, hi, start, t[-1])
    f_q0 = frequency(t, w["v(q0)"], lo, hi, start, t[-1])
    return 100.0 * max(abs(f_gclk - f_ring), abs(2 * f_q0 - f_ring)) / f_ring


def point(header, netlist, folder, vdd_ring, temp):
    """(f, chain error in percent) of the P ring at one ring supply and temperature."""
    simulate(folder, deck(header, netlist, vdd_ring, temp))
    w = load(os.path.join(folder, "waves.txt"), ["v(ring_p)", "v(gclk)", "v(q0)"])
    f = ring_frequency(w["time"], w["v(ring_p)"], vdd_ring)
    return f, chain_error_pct(w["time"], w, supply(), f, vdd_ring=vdd_ring)


def code(f):
    """The ring's mean code in the mode's window: f x 1280 ns - 1."""
    return f * WINDOW - 1


def count_figures(w, vdd, vdd_ring):
    """(code, count_err, f) of a counted window: the counter's code read after the gate closes,
    |code + 1 - falling edges at gclk| (DR5), and the ring's frequency over the gate."""
    t = w["time"]
    lo, hi = 0.3 * vdd, 0.7 * vdd
    rise, fall = single_pulse(t, w["v(gate)"], lo, hi, "gate")
    if abs(fall - rise - WINDOW) > 1e-9:
        raise MeasureError(f"gate open {1e9 * (fall - rise):.3f} ns, not the mode's "
                           f"{1e9 * WINDOW:.0f} ns")
    read = fall + T_READ
    code = code_at(t, [w[f"v(q{k})"] for k in range(12)], read, vdd)
    falls = len(edges(t, w["gclk"], "fall", lo, hi, rise - T_LEAD, read))
    f = frequency(t, w["ring"], 0.3 * vdd_ring, 0.7 * vdd_ring, rise, fall)
    return code, abs(code + 1 - falls), f


def code_per_mv(low, high, dv=DV_RING):
    """Code per mV of vdd_ring from the codes dv below and dv above the mode's supply; the code
    must rise with the supply."""
    if not (np.isfinite(low) and np.isfinite(high)) or not high > low:
        raise MeasureError(f"code {high} at the higher supply is not above {low} at the lower")
    return (high - low) / (2e3 * dv)


def line(temps, codes):
    """Least-squares line of code against temperature: (slope in codes per C, code at 0 C)."""
    temps, codes = check(temps, codes)
    slope, offset = np.polyfit(temps, codes, 1)
    if abs(slope) < 1e-9:
        raise MeasureError("code does not move with temperature")
    return float(slope), float(offset)


def line_deviation_c(temps, codes):
    """Worst distance of a code from its own best line, in C (code error over the slope)."""
    temps, codes = check(temps, codes)
    slope, offset = line(temps, codes)
    return float(np.max(np.abs(codes - (slope * temps + offset))) / abs(slope))


def trim_error_c(temps, codes, slope, t_trim=T_TRIM, r27=0.0):
    """Worst error of T_est = t_trim + (code - code(t_trim) + r27)/slope against T, in C;
    r27 is the line's residual at the trim temperature, in codes."""
    temps, codes = check(temps, codes)
    if not slope:
        raise MeasureError("design slope is zero")
    at = np.flatnonzero(temps == t_trim)
    if len(at) != 1:
        raise MeasureError(f"no code at the trim temperature {t_trim} C")
    estimate = t_trim + (codes - codes[at[0]] + r27) / slope
    return float(np.max(np.abs(estimate - temps)))


def check(temps, codes):
    temps = np.asarray(temps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.shape != codes.shape or temps.ndim != 1:
        raise MeasureError(f"{temps.shape} temperatures against {codes.shape} codes")
    if len(temps) < 3:
        raise MeasureError(f"{len(temps)} temperatures, need at least 3")
    if not np.all(np.isfinite(temps)) or not np.all(np.isfinite(codes)):
        raise MeasureError("a temperature or code is not a finite number")
    if len(set(temps)) != len(temps):
        raise MeasureError("a temperature appears twice")
    return temps, codes


def residual_27(temps, codes):
    """The code at the trim temperature less its own best line there, in codes."""
    temps, codes = check(temps, codes)
    slope, offset = line(temps, codes)
    at = np.flatnonzero(temps == T_TRIM)
    if len(at) != 1:
        raise MeasureError(f"no code at the trim temperature {T_TRIM} C")
    return float(codes[at[0]] - (slope * T_TRIM + offset))


def figures(temps, codes, slope_die=SLOPE_TT, r27_die=0.0):
    """The bench's figures from the codes at its temperatures; the error after the trim uses
    the die's slope and residual at 27 C."""
    temps, codes = check(temps, codes)
    slope, offset = line(temps, codes)
    code_27 = codes[np.flatnonzero(temps == T_TRIM)]
    if len(code_27) != 1:
        raise MeasureError(f"no code at {T_TRIM} C")
    return [f"code_27 = {code_27[0]:.2f}",
            f"code_range = {abs(codes[np.argmax(temps)] - codes[np.argmin(temps)]):.2f}",
            f"lin_err_c = {trim_error_c(temps, codes, slope_die, r27=r27_die):.3f}",
            f"dev_line_c = {line_deviation_c(temps, codes):.3f}",
            f"slope = {slope:.4f}", f"slope_die = {slope_die:.4f}", f"r27_die = {r27_die:.3f}"]


def die_line(top, header, netlist):
    """(slope, r27, model codes) of the die: its line from the placement (both rings' codes
    in the normal window at the corner's own supply and temperature, placed in Icarus), and
    {temperature: code} of the model and controller at this corner in the mode
    (benches/therm_tb.sv)."""
    vdd = supply()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temp):
        raise MeasureError("SIGNOFF_TEMP is not a temperature")
    corner = os.environ.get("SIGNOFF_PROCESS", "")
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasureError(f"SIGNOFF_PROCESS is '{corner}', not a MOS corner of the model")
    text = command.deck(header, netlist, "benches/model_ring.sp", "thermometer, die placement")
    f_n, f_p = model.ring_frequencies(command.ngspice(os.path.join(top, "placement"), text,
                                                      "thermometer"))
    defs = [f'-Ptherm_tb.CORNER="{corner}"',
            f"-Ptherm_tb.CODE_N={int(f_n * NORMAL_WINDOW) - 1}",
            f"-Ptherm_tb.CODE_P={int(f_p * NORMAL_WINDOW) - 1}",
            f"-Ptherm_tb.VDD={vdd!r}", f"-Ptherm_tb.TEMP={temp!r}"]
    rc, stdout = command.icarus(os.path.join(top, "icarus"), "therm_tb", PLACE_SOURCES, defs,
                                log="therm_tb.log")
    if rc != 0:
        raise MeasureError(f"therm_tb failed (exit {rc}); see its therm_tb.log")
    return die_figures(stdout)


def die_figures(stdout):
    """(slope, r27, {temperature: model code}) from therm_tb's output."""
    out = []
    for name in ("slope", "r27"):
        hits = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{len(hits)} '{name}' lines from the die placement, need 1")
        try:
            out.append(float(hits[0]))
        except ValueError:
            raise MeasureError(f"{name} is '{hits[0]}', not a number") from None
    if not out[0] > 0:
        raise MeasureError(f"the die's slope is {out[0]}, not positive")
    codes = {}
    for t, c in re.findall(r"^model_code (-?\d+) (\d+)$", stdout, re.M):
        if int(t) in codes:
            raise MeasureError(f"two model codes at {t} C")
        codes[int(t)] = int(c)
    return out[0], out[1], codes


def model_error_pct(codes, model_codes, temps=TEMPS):
    """Worst |model code - code| over code at the bench's temperatures, in percent."""
    if sorted(model_codes) != sorted(temps):
        raise MeasureError(f"model codes at {sorted(model_codes)} C, need {sorted(temps)} C")
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (len(temps),) or not np.all(codes > 0):
        raise MeasureError("the codes are not one positive code a temperature")
    model_codes = np.array([model_codes[t] for t in temps], dtype=float)
    return float(np.max(np.abs(model_codes - codes) / codes) * 100)


def sweep(header, netlist, top, table):
    """Every point of THERMOMETER_SUPPLIES by THERMOMETER_TEMPS into the CSV file table
    (make thermometer-sweep), each supply on vdd_ring; a point that fails is written with its
    reason. The run's length
    and step come from THERMOMETER_STOP_NS and THERMOMETER_STEP_PS, and THERMOMETER_RING = n
    runs the N ring through the selector in place of the P ring."""
    try:
        supplies = [float(x) for x in os.environ.get("THERMOMETER_SUPPLIES", "").split()]
        temps = [float(x) for x in os.environ.get("THERMOMETER_TEMPS", "").split()]
        stop_ns = float(os.environ.get("THERMOMETER_STOP_NS", T_STOP_NS))
        step_ps = float(os.environ.get("THERMOMETER_STEP_PS", STEP_PS))
        jobs = int(os.environ.get("THERMOMETER_JOBS", "1"))
        ring = os.environ.get("THERMOMETER_RING", "p")
    except ValueError as e:
        raise MeasureError(f"sweep setting: {e}") from None
    if not supplies or not temps:
        raise MeasureError("THERMOMETER_SUPPLIES or THERMOMETER_TEMPS is empty")
    if ring not in ("n", "p"):
        raise MeasureError(f"THERMOMETER_RING is '{ring}', neither n nor p")
    tap = f"v(ring_{ring})"

    def one(case):
        vdd, temp = case
        name = "sweep" if ring == "p" else "sweep_n"
        folder = os.path.join(top, f"{name}_{vdd:.3f}V_{temp:g}C")
        f_ring = chain = float("nan")
        try:
            simulate(folder, deck(header, netlist, vdd, temp, stop_ns, step_ps, ring))
            w = load(os.path.join(folder, "waves.txt"), [tap, "v(gclk)", "v(q0)"])
            f_ring = ring_frequency(w["time"], w[tap], vdd)
            chain = chain_error_pct(w["time"], w, supply(), f_ring, tap, vdd_ring=vdd)
        except MeasureError as e:
            return case, (f_ring, chain), str(e)
        return case, (f_ring, chain), ""

    # Run the grid two or more at a time
    cases = [(v, t) for v in supplies for t in temps]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, cases))

    # Write every point, the failed ones too
    with open(table, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["vdd", "temp", "f_hz", "code", "chain_err_pct", "failure"])
        for (vdd, temp), (f_ring, chain), why in results:
            out.writerow([vdd, temp, f"{f_ring:.6e}", f"{code(f_ring):.3f}", f"{chain:.4f}", why])
    return [f"points = {len(results)}", f"failed_points = {sum(1 for r in results if r[2])}"]


def main():
    header, netlist = command.corner_files()
    top = command.top_folder()
    table = os.environ.get("THERMOMETER_TABLE")
    if table:
        return sweep(header, netlist, top, table)

    # Run the mode's five temperatures at its own supply, and the trim temperature 10 mV either
    # side of it
    codes, chain = [], []
    for temp in TEMPS:
        f_ring, err = point(header, netlist, os.path.join(top, f"thermometer_{temp}C"),
                            VDD_RING, temp)
        codes.append(code(f_ring))
        chain.append(err)
    step = []
    for dv in (-DV_RING, DV_RING):
        f_ring, err = point(header, netlist,
                            os.path.join(top, f"thermometer_{T_TRIM}C_{dv:+.3f}V"),
                            VDD_RING + dv, T_TRIM)
        step.append(code(f_ring))
        chain.append(err)
    per_mv = code_per_mv(*step)
    lines = [f"code_at_{'m' if t < 0 else ''}{abs(t)} = {c:.2f}" for t, c in zip(TEMPS, codes)]

    # Corner's own line, written before the table is read so that make model-table can use it
    slope, offset = line(TEMPS, codes)
    with open(os.path.join(top, "line.txt"), "w") as f:
        f.write(f"slope = {slope:.6f}\nr27 = {residual_27(TEMPS, codes):.6f}\n"
                f"line27 = {offset + slope * T_TRIM:.6f}\nper_mv = {per_mv:.6f}\n"
                f"vdd_ring = {VDD_RING}\nwindow_ns = {1e9 * WINDOW:.1f}\n")

    # The die's line from its placement, and the model's codes in the mode
    slope_die, r27_die, model_codes = die_line(top, header, netlist)
    return (lines + figures(TEMPS, codes, slope_die, r27_die)
            + [f"per_mv = {per_mv:.4f}", f"c_per_mv = {per_mv / slope_die:.4f}",
               f"model_err_pct = {model_error_pct(codes, model_codes):.4f}",
               f"chain_err_pct = {max(chain):.4f}"])


if __name__ == "__main__":
    report(main, "thermometer")
