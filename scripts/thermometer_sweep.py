"""Thermometer sweep: both rings' codes against temperature and supply at every corner."""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError  # noqa: E402
import thermometer  # noqa: E402

OUT = os.path.join(ROOT, "build", "thermometer")
PLOT = os.path.join(ROOT, "doc", "thermometer.png")
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [0.75, 0.80, 0.85, 0.90, 0.95, 1.00]
TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]
T_TRIM = 27
# Supply step of the sensitivity runs at 27 C, either side of each supply
DV = 0.010
STOP_NS = 80
STEP_PS = 10

# The mode's window: 64 cycles of the 50 MHz clk_ref, and the 128-cycle one for comparison
CLK_REF = 50e6
CYCLES = 64
LONG_CYCLES = 128

# Error bar and code range of the mode (thermometer_lin_err, thermometer_code_range)
MAX_ERR_C = 5.0
MIN_RANGE = 82.5
# Supply accuracy that the placement assumes, for the compensated reading's check
V_ACCURACY_MV = 10.0
# A lost edge is a whole period in about 30, so 0.5 % tells a lost edge from the step's error.
MAX_CHAIN_PCT = 0.5
COLUMNS = ["vdd", "temp", "f_hz", "code", "chain_err_pct", "failure"]


def window(cycles=CYCLES):
    return cycles / CLK_REF


def code(f, cycles=CYCLES):
    """Mean code of a ring at f in a window of cycles periods of clk_ref: f x window - 1."""
    return f * window(cycles) - 1


# ---------------------------------------------------------------- runs

def plan(rings=("p", "n"), corners=CORNERS, supplies=SUPPLIES):
    """(name, corner, ring, supplies, temperatures) of every table: the grid of each ring at
    each corner, and the sensitivity runs at 27 C, DV either side of each supply."""
    dv = sorted({round(v + s * DV, 3) for v in supplies for s in (-1, 1)})
    out = []
    for corner in corners:
        for ring in rings:
            out.append((f"{ring}_{corner}", corner, ring, list(supplies), list(TEMPS)))
            out.append((f"{ring}_{corner}_dv", corner, ring, dv, [T_TRIM]))
    return out


def run_all(tables, reuse, jobs):
    """Every table of a plan, jobs signoff runs at a time: {name: table}."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {t[0]: pool.submit(run_table, *t, reuse) for t in tables}
        return {name: run.result() for name, run in runs.items()}


def read_table(path, supplies, temps):
    """Rows of one table keyed by (vdd, temp); a missing, repeated or garbled row fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != COLUMNS:
            raise MeasureError(f"{path}: columns {reader.fieldnames}, need {COLUMNS}")
        rows = list(reader)
    out = {}
    for n, r in enumerate(rows, 2):
        try:
            key = (round(float(r["vdd"]), 3), float(r["temp"]))
            f, chain = float(r["f_hz"]), float(r["chain_err_pct"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{n}: garbled row") from None
        if key in out:
            raise MeasureError(f"{path}:{n}: {key[0]} V, {key[1]:g} C appears twice")
        if not math.isfinite(f) and not r["failure"]:
            raise MeasureError(f"{path}:{n}: no frequency and no reason")
        out[key] = {"f": f, "chain": chain, "failure": r["failure"]}
    need = {(round(v, 3), float(t)) for v in supplies for t in temps}
    if set(out) != need:
        missing = sorted(need - set(out))
        extra = sorted(set(out) - need)
        raise MeasureError(f"{path}: {len(missing)} points missing {missing[:3]}, "
                           f"{len(extra)} not asked for {extra[:3]}")
    return out


def run_table(name, corner, ring, supplies, temps, reuse):
    """One signoff run of the thermometer bench's sweep: the table of its points."""
    table = os.path.join(OUT, f"{name}.csv")
    if reuse and os.path.isfile(table):
        print(f"thermometer_sweep: {name} from {table}", flush=True)
        return read_table(table, supplies, temps)
    part = table + ".part"
    for path in (table, part):
        if os.path.exists(path):
            os.remove(path)
    env = dict(os.environ, THERMOMETER_TABLE=part, THERMOMETER_RING=ring,
               THERMOMETER_SUPPLIES=" ".join(str(v) for v in supplies),
               THERMOMETER_TEMPS=" ".join(str(t) for t in temps),
               THERMOMETER_STOP_NS=str(STOP_NS), THERMOMETER_STEP_PS=str(STEP_PS),
               THERMOMETER_JOBS="1")
    print(f"thermometer_sweep: {name}, {ring.upper()} ring at {corner}, {len(supplies)} "
          f"supplies by {len(temps)} temperatures", flush=True)
    with open(os.path.join(OUT, f"{name}.log"), "w") as log:
        rc = subprocess.run(["signoff", "sim", "signoff/codmon.toml", "thermometer",
                             "--corner", corner, "--out", os.path.join(OUT, "runs", name)],
                            cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT).returncode

    # Judge the run by its table: signoff exits 1 here because the mode's rows get no figure
    if not os.path.isfile(part):
        raise MeasureError(f"signoff sim wrote no table for {name} (exit {rc}); see {log.name}")
    os.replace(part, table)
    print(f"thermometer_sweep: {name} done", flush=True)
    return read_table(table, supplies, temps)


# ---------------------------------------------------------------- figures

def counts(point):
    """True when the ring ran and the selector, clock gate and first flip-flop kept its edges."""
    return math.isfinite(point["f"]) and point["chain"] <= MAX_CHAIN_PCT


def curve(grid, vdd, temps=TEMPS, cycles=CYCLES):
    """One ring's figures at one supply over temperature, from its grid table."""
    points = [grid[(round(vdd, 3), float(t))] for t in temps]
    out = {"vdd": vdd, "counts": all(counts(p) for p in points),
           "silent": [t for t, p in zip(temps, points) if not math.isfinite(p["f"])],
           "lost": [t for t, p in zip(temps, points) if math.isfinite(p["f"]) and not counts(p)],
           "f": [p["f"] for p in points]}
    if not out["counts"]:
        return out
    codes = [code(f, cycles) for f in out["f"]]
    slope, offset = thermometer.line(temps, codes)
    at = temps.index(T_TRIM)
    out.update(codes=codes, slope=slope, offset=offset, code_27=codes[at],
               residual_27=codes[at] - (slope * T_TRIM + offset),
               range=codes[-1] - codes[0], low=min(codes), high=max(codes), f_low=min(out["f"]),
               dev_c=thermometer.line_deviation_c(temps, codes),
               trim_c=thermometer.trim_error_c(temps, codes, slope, T_TRIM),
               quad_c=quadratic_deviation_c(temps, codes, slope),
               count_c=0.5 / abs(slope))
    return out


def quadratic_deviation_c(temps, codes, slope):
    """Worst distance of a code from its own best quadratic, in C at the line's slope."""
    temps, codes = np.asarray(temps, dtype=float), np.asarray(codes, dtype=float)
    fit = np.polyval(np.polyfit(temps, codes, 2), temps)
    return float(np.max(np.abs(codes - fit)) / abs(slope))


def supply_c_per_mv(dv_table, vdd, slope, cycles=CYCLES):
    """Reading's move in C per mV of supply at 27 C, from the runs DV either side of vdd."""
    low = dv_table[(round(vdd - DV, 3), float(T_TRIM))]
    high = dv_table[(round(vdd + DV, 3), float(T_TRIM))]
    if not (counts(low) and counts(high)):
        return float("nan")
    per_mv = (code(high["f"], cycles) - code(low["f"], cycles)) / (2e3 * DV)
    return per_mv / slope


def accuracy_mv(error_c, c_per_mv, bar=MAX_ERR_C):
    """Supply accuracy in mV that keeps error_c plus the supply's share within bar."""
    if not math.isfinite(c_per_mv) or error_c >= bar:
        return 0.0
    if c_per_mv == 0:
        return math.inf
    return (bar - error_c) / abs(c_per_mv)


def worst(values, key):
    """The entry of values with the largest key: the corner that sets a figure."""
    values = list(values)
    if not values:
        raise MeasureError("no corner to take the worst of")
    return max(values, key=key)


def compensated(p, n, p_dv, n_dv, vdd, k=None, cycles=CYCLES):
    """code_p - k code_n over temperature at one corner and supply, with k the ratio of the two
    codes' supply slopes at 27 C (the corner's own unless given), so that d/dV is nulled there."""
    if not (p["counts"] and n["counts"]):
        return {"vdd": vdd, "counts": False}
    def slope_v(dv):
        low = dv[(round(vdd - DV, 3), float(T_TRIM))]
        high = dv[(round(vdd + DV, 3), float(T_TRIM))]
        return (code(high["f"], cycles) - code(low["f"], cycles)) / (2e3 * DV)
    dp, dn = slope_v(p_dv), slope_v(n_dv)
    own_k = dp / dn
    k = own_k if k is None else k
    reading = [cp - k * cn for cp, cn in zip(p["codes"], n["codes"])]
    slope, _ = thermometer.line(TEMPS, reading)
    return {"vdd": vdd, "counts": True, "k": k, "own_k": own_k, "reading": reading,
            "slope": slope, "dev_c": thermometer.line_deviation_c(TEMPS, reading),
            "quad_c": quadratic_deviation_c(TEMPS, reading, slope),
            "trim_c": thermometer.trim_error_c(TEMPS, reading, slope, T_TRIM),
            "count_c": 0.5 * (1 + abs(k)) / abs(slope),
            "c_per_mv": (dp - k * dn) / slope}


def secant_c_per_mv(p_grid, n_grid, vdd, k, slope, supplies=SUPPLIES, cycles=CYCLES):
    """code_p - k code_n's move in C per mV at every temperature, from the neighbouring supplies
    that both grids hold (either side of vdd, or one side at the ends)."""
    supplies = [v for v in supplies if all((round(v, 3), float(T_TRIM)) in g
                                           for g in (p_grid, n_grid))]
    at = supplies.index(vdd)
    low, high = supplies[max(at - 1, 0)], supplies[min(at + 1, len(supplies) - 1)]
    if low == high:
        return [float("nan")] * len(TEMPS)
    out = []
    for t in TEMPS:
        ends = []
        for v in (low, high):
            p, n = p_grid[(round(v, 3), float(t))], n_grid[(round(v, 3), float(t))]
            if not (counts(p) and counts(n)):
                return [float("nan")] * len(TEMPS)
            ends.append(code(p["f"], cycles) - k * code(n["f"], cycles))
        out.append((ends[1] - ends[0]) / (1e3 * (high - low)) / slope)
    return out


def budget(reading, v_accuracy_mv=V_ACCURACY_MV, bar=MAX_ERR_C):
    """A reading's own-line deviation and half count, its supply accuracy within bar, and its
    error with the supply v_accuracy_mv off."""
    if not reading["counts"]:
        return reading
    reading["total_c"] = reading["dev_c"] + reading["count_c"]
    reading["accuracy_mv"] = accuracy_mv(reading["total_c"], reading["c_per_mv"], bar)
    reading["at_accuracy_c"] = reading["total_c"] + v_accuracy_mv * abs(reading["c_per_mv"])
    reading["quad_total_c"] = reading["quad_c"] + reading["count_c"]
    reading["quad_accuracy_mv"] = accuracy_mv(reading["quad_total_c"], reading["c_per_mv"], bar)
    return reading


def ratio(p, n, p_dv, n_dv, vdd, cycles=CYCLES):
    """code_p / code_n over temperature at one corner and supply."""
    if not (p["counts"] and n["counts"]):
        return {"vdd": vdd, "counts": False}
    reading = [cp / cn for cp, cn in zip(p["codes"], n["codes"])]
    slope, _ = thermometer.line(TEMPS, reading)
    at = TEMPS.index(T_TRIM)
    def value(v):
        return (code(p_dv[(round(v, 3), float(T_TRIM))]["f"], cycles)
                / code(n_dv[(round(v, 3), float(T_TRIM))]["f"], cycles))
    per_mv = (value(vdd + DV) - value(vdd - DV)) / (2e3 * DV)
    rel = 0.5 / p["codes"][at] + 0.5 / n["codes"][at]
    return {"vdd": vdd, "counts": True, "reading": reading, "slope": slope,
            "dev_c": thermometer.line_deviation_c(TEMPS, reading),
            "quad_c": quadratic_deviation_c(TEMPS, reading, slope),
            "trim_c": thermometer.trim_error_c(TEMPS, reading, slope, T_TRIM),
            "count_c": reading[at] * rel / abs(slope), "c_per_mv": per_mv / slope}


def assess(tables, supplies=SUPPLIES, corners=CORNERS, cycles=CYCLES):
    """Every corner's P curve, N curve and readings at every supply, and each supply's budget
    over the corners: {vdd: {"corners": {corner: ...}, ...}}."""
    out = {}
    for vdd in supplies:
        per = {}
        for corner in corners:
            p = curve(tables[f"p_{corner}"], vdd, cycles=cycles)
            n = (curve(tables[f"n_{corner}"], vdd, cycles=cycles)
                 if (round(vdd, 3), float(T_TRIM)) in tables[f"n_{corner}"]
                 else {"vdd": vdd, "counts": False, "silent": [], "lost": [], "run": False})
            p_dv, n_dv = tables[f"p_{corner}_dv"], tables[f"n_{corner}_dv"]
            if p["counts"]:
                p["c_per_mv"] = supply_c_per_mv(p_dv, vdd, p["slope"], cycles)
                budget(p)
            difference = budget(compensated(p, n, p_dv, n_dv, vdd, cycles=cycles))
            if difference["counts"]:
                difference["secant"] = secant_c_per_mv(
                    tables[f"p_{corner}"], tables[f"n_{corner}"], vdd, difference["k"],
                    difference["slope"], supplies, cycles)
            per[corner] = {"p": p, "n": n, "difference": difference,
                           "ratio": budget(ratio(p, n, p_dv, n_dv, vdd, cycles))}
        # Read every corner with tt's k too, as one design k would
        tt = per.get("tt")
        for c in per.values():
            c["difference_tt"] = {"vdd": vdd, "counts": False}
        if tt and tt["difference"]["counts"]:
            k_tt = tt["difference"]["k"]
            for corner, c in per.items():
                c["difference_tt"] = budget(compensated(
                    c["p"], c["n"], tables[f"p_{corner}_dv"], tables[f"n_{corner}_dv"], vdd,
                    k_tt, cycles))
                if c["difference_tt"]["counts"]:
                    c["difference_tt"]["secant"] = secant_c_per_mv(
                        tables[f"p_{corner}"], tables[f"n_{corner}"], vdd, k_tt,
                        c["difference_tt"]["slope"], supplies, cycles)
        s = {"vdd": vdd, "corners": per,
             "counts": all(c["p"]["counts"] for c in per.values()),
             "silent": {k: c["p"] for k, c in per.items() if not c["p"]["counts"]}}
        if s["counts"]:
            ps = [(k, c["p"]) for k, c in per.items()]
            s["accuracy_mv"] = min(p["accuracy_mv"] for _, p in ps)
            s["accuracy_corner"] = worst(ps, key=lambda kp: -kp[1]["accuracy_mv"])[0]
            s["quad_accuracy_mv"] = min(p["quad_accuracy_mv"] for _, p in ps)
            s["quad_corner"] = worst(ps, key=lambda kp: -kp[1]["quad_accuracy_mv"])[0]
            s["range"] = min(p["range"] for _, p in ps)
            s["range_corner"] = worst(ps, key=lambda kp: -kp[1]["range"])[0]
            s["f_low"] = min(p["f_low"] for _, p in ps)
            s["low"] = min(p["low"] for _, p in ps)
            s["high"] = max(p["high"] for _, p in ps)
        readings = [(k, c["difference"]) for k, c in per.items()]
        s["compensated"] = all(r["counts"] for _, r in readings)
        if s["compensated"]:
            s["comp_accuracy_mv"] = min(r["accuracy_mv"] for _, r in readings)
            s["comp_at_accuracy_c"] = max(r["at_accuracy_c"] for _, r in readings)
            s["comp_corner"] = worst(readings, key=lambda kr: kr[1]["at_accuracy_c"])[0]
            s["n_f_low"] = min(c["n"]["f_low"] for c in per.values())
        out[vdd] = s
    return out


def choose(assessed, min_range=MIN_RANGE):
    """The supply at which every corner counts, every corner's range is at least min_range,
    and the worst corner's supply accuracy is loosest."""
    usable = [s for s in assessed if s["counts"] and s["range"] >= min_range
              and s["accuracy_mv"] > 0]
    if not usable:
        raise MeasureError(f"no supply counts at every corner with a range of {min_range} "
                           f"and room for supply error")
    return worst(usable, key=lambda s: s["accuracy_mv"])


# ---------------------------------------------------------------- tables and figure

def silent(c):
    """Where a ring does not count: its tap silent, or its edges lost after the tap."""
    out = []
    for what, temps in (("tap silent", c["silent"]), ("edges lost", c["lost"])):
        if temps:
            out.append(f"{what} at " + ", ".join(f"{t:g}" for t in temps) + " C")
    return "; ".join(out)


def write_tables(assessed, best, path, cycles):
    with open(path, "w") as f:
        f.write(f"# Thermometer sweep, {cycles}-cycle window (scripts/thermometer_sweep.py)\n\n"
                "## P ring per corner and supply\n\n"
                "| vdd (V) | corner | lowest f (MHz) | code at 27 C | code range | slope (code/C) "
                "| residual at 27 C (code) | own-line deviation (C) | line through code_27 (C) "
                "| own quadratic (C) | half count (C) | C/mV | supply accuracy, line (mV) "
                "| supply accuracy, quadratic (mV) |\n"
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n")
        for s in assessed:
            for corner, c in s["corners"].items():
                p = c["p"]
                mark = " (chosen)" if s is best else ""
                if not p["counts"]:
                    f.write(f"| {s['vdd']:.2f}{mark} | {corner} | {silent(p)} "
                            "| | | | | | | | | | | |\n")
                    continue
                f.write(f"| {s['vdd']:.2f}{mark} | {corner} | {p['f_low'] / 1e6:.1f} "
                        f"| {p['code_27']:.1f} | {p['range']:.1f} | {p['slope']:.4f} "
                        f"| {p['residual_27']:.2f} | {p['dev_c']:.2f} | {p['trim_c']:.2f} "
                        f"| {p['quad_c']:.2f} | {p['count_c']:.2f} | {p['c_per_mv']:.3f} "
                        f"| {p['accuracy_mv']:.2f} | {p['quad_accuracy_mv']:.2f} |\n")
        f.write("\n## Supplies over the corners\n\n"
                "| vdd (V) | supply accuracy, line (mV) | set by | supply accuracy, quadratic (mV) "
                "| set by | least range | set by | lowest f (MHz) | codes |\n"
                "|---|---|---|---|---|---|---|---|---|\n")
        for s in assessed:
            if not s["counts"]:
                why = "; ".join(f"{k} {silent(c)}" for k, c in s["silent"].items())
                f.write(f"| {s['vdd']:.2f} | {why} | | | | | | | |\n")
                continue
            f.write(f"| {s['vdd']:.2f} | {s['accuracy_mv']:.2f} | {s['accuracy_corner']} "
                    f"| {s['quad_accuracy_mv']:.2f} | {s['quad_corner']} "
                    f"| {s['range']:.1f} | {s['range_corner']} | {s['f_low'] / 1e6:.1f} "
                    f"| {s['low']:.0f} to {s['high']:.0f} |\n")
        f.write("\n## Compensated readings\n\n"
                "| vdd (V) | corner | reading | k | slope (1/C) | own-line deviation (C) "
                "| own quadratic (C) | half count (C) | C/mV at 27 C | C/mV over T (grid) "
                "| error at 10 mV, line (C) | supply accuracy, line (mV) "
                "| supply accuracy, quadratic (mV) |\n"
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n")
        for s in assessed:
            if not s["counts"]:
                continue
            for corner, c in s["corners"].items():
                if c["n"].get("run") is False:
                    continue
                if not c["n"]["counts"]:
                    f.write(f"| {s['vdd']:.2f} | {corner} | N ring {silent(c['n'])} "
                            "| | | | | | | | | | |\n")
                    continue
                for name, r in (("p - k n", c["difference"]), ("p - k_tt n", c["difference_tt"]),
                                ("p / n", c["ratio"])):
                    if not r["counts"]:
                        continue
                    secant = r.get("secant")
                    over = (f"{min(secant):.3f} to {max(secant):.3f}"
                            if secant and all(map(math.isfinite, secant)) else "")
                    k = f"{r['k']:.3f}" if "k" in r else ""
                    f.write(f"| {s['vdd']:.2f} | {corner} | {name} | {k} | {r['slope']:.5f} "
                            f"| {r['dev_c']:.2f} | {r['quad_c']:.2f} | {r['count_c']:.2f} "
                            f"| {r['c_per_mv']:.4f} | {over} | {r['at_accuracy_c']:.2f} "
                            f"| {r['accuracy_mv']:.1f} | {r['quad_accuracy_mv']:.1f} |\n")


def plot(assessed, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)

    # Draw every corner's P code at the chosen supply
    for corner, c in best["corners"].items():
        p = c["p"]
        left.plot(TEMPS, p["codes"], "o-", markersize=3,
                  label=f"{corner}, {p['slope']:.3f} code/C")
    left.set_xlabel("temperature (C)")
    left.set_ylabel(f"P code, {CYCLES}-cycle window")
    left.set_title(f"P ring at {best['vdd']:.2f} V", fontsize=9)
    left.legend(fontsize=7)

    # Draw each corner's distance from its own line in C
    for corner, c in best["corners"].items():
        p = c["p"]
        residual = [(x - p["slope"] * t - p["offset"]) / p["slope"]
                    for t, x in zip(TEMPS, p["codes"])]
        right.plot(TEMPS, residual, "o-", markersize=3, label=corner)
    right.axhline(0, color="grey", linewidth=0.8)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("code less own line (C)")
    right.legend(fontsize=7)
    figure.suptitle("Thermometer, extracted ring pair (make thermometer-sweep)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def report_lines(assessed, best):
    for s in assessed:
        if not s["counts"]:
            why = ", ".join(f"{k} {silent(t)}" for k, t in s["silent"].items())
            print(f"thermometer_sweep: {s['vdd']:.2f} V, P ring {why}", flush=True)
            continue
        print(f"thermometer_sweep: {s['vdd']:.2f} V, supply accuracy {s['accuracy_mv']:.2f} mV "
              f"({s['accuracy_corner']}), least range {s['range']:.1f} ({s['range_corner']}), "
              f"lowest f {s['f_low'] / 1e6:.1f} MHz", flush=True)
        if s["compensated"]:
            print(f"thermometer_sweep: {s['vdd']:.2f} V, code_p - k code_n: "
                  f"{s['comp_at_accuracy_c']:.2f} C at {V_ACCURACY_MV:g} mV ({s['comp_corner']}), "
                  f"supply accuracy {s['comp_accuracy_mv']:.1f} mV", flush=True)
    print(f"thermometer_sweep: chosen {best['vdd']:.2f} V, supply accuracy "
          f"{best['accuracy_mv']:.2f} mV", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="read the tables already in build/thermometer")
    args = parser.parse_args()
    jobs = int(os.environ.get("JOBS", "1"))
    os.makedirs(OUT, exist_ok=True)

    # Run the P ring, then the N ring at the supplies where every corner's P ring counts
    tables = run_all(plan(rings=("p",)), args.reuse, jobs)
    supplies = [v for v in SUPPLIES
                if all(curve(tables[f"p_{corner}"], v)["counts"] for corner in CORNERS)]
    if not supplies:
        raise MeasureError("no supply at which the P ring counts at every corner")
    print(f"thermometer_sweep: P ring counts at every corner at "
          f"{', '.join(f'{v:.2f}' for v in supplies)} V", flush=True)
    tables.update(run_all(plan(rings=("n",), supplies=supplies), args.reuse, jobs))

    # Assess both windows and write the tables and the figure
    for cycles in (CYCLES, LONG_CYCLES):
        assessed = assess(tables, cycles=cycles)
        ordered = list(assessed.values())
        best = choose(ordered)
        print(f"thermometer_sweep: {cycles}-cycle window", flush=True)
        report_lines(ordered, best)
        write_tables(ordered, best, os.path.join(OUT, f"sweep_{cycles}.md"), cycles)
        if cycles == CYCLES:
            plot(ordered, best, PLOT)
    print(f"thermometer_sweep: tables in {OUT}/sweep_{CYCLES}.md and sweep_{LONG_CYCLES}.md, "
          f"figure in {PLOT}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        sys.exit(f"thermometer_sweep: {e}")
