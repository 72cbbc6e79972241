"""Thermometer sweep: the P ring's code against temperature at each supply, tt."""

import csv
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError  # noqa: E402
import thermometer  # noqa: E402

OUT = os.path.join(ROOT, "build", "thermometer")
PLOT = os.path.join(ROOT, "doc", "thermometer.png")
SUPPLIES = [round(0.60 + 0.05 * k, 2) for k in range(15)] + [1.32]
TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]
CORNERS = ["ss", "ff", "sf", "fs"]
CORNER_SUPPLIES = [0.75, 0.80, 0.85, 0.90]

# A slope of one code per 2 C keeps the counter's one-count reading step at 2 C, under half
# of the 5 C error that the mode is held to.
MIN_SLOPE = 0.5
# A lost edge is a whole period in about 30, so 0.5 % tells a lost edge from the step's error.
MAX_CHAIN_PCT = 0.5
STOP_NS = 80
STEP_PS = 10


def run_points(corner, supplies, temps, jobs, name):
    """Every supply and temperature through signoff's netlist of one corner: rows of the table."""
    table = os.path.join(OUT, f"{name}.csv")
    if os.path.exists(table):
        os.remove(table)
    env = dict(os.environ, THERMOMETER_TABLE=table,
               THERMOMETER_SUPPLIES=" ".join(str(v) for v in supplies),
               THERMOMETER_TEMPS=" ".join(str(t) for t in temps),
               THERMOMETER_STOP_NS=str(STOP_NS), THERMOMETER_STEP_PS=str(STEP_PS),
               THERMOMETER_JOBS=str(jobs))
    print(f"thermometer_sweep: {corner}, {' '.join(f'{v:.2f}' for v in supplies)} V, "
          f"{len(temps)} temperatures", flush=True)
    with open(os.path.join(OUT, f"{name}.log"), "w") as log:
        rc = subprocess.run(["signoff", "sim", "signoff/codmon.toml", "thermometer",
                             "--corner", corner], cwd=ROOT, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    # Judge the run by its table: signoff exits 1 here because the mode's rows get no figure
    if not os.path.isfile(table):
        raise MeasureError(f"signoff sim wrote no table at {corner} (exit {rc}); see {log.name}")
    with open(table) as f:
        rows = list(csv.DictReader(f))
    if len(rows) != len(supplies) * len(temps):
        raise MeasureError(f"{table}: {len(rows)} points, need {len(supplies) * len(temps)}")
    return rows


def summary(vdd, rows, slope_tt=None):
    """One supply's line, worst deviation and state; with slope_tt, also the error after a
    one-point trim at 27 C with that slope."""
    out = {"vdd": vdd, "runs": all(math.isfinite(float(r["f_hz"])) for r in rows),
           "silent": [float(r["temp"]) for r in rows if not math.isfinite(float(r["f_hz"]))]}
    out["chain"] = all(float(r["chain_err_pct"]) <= MAX_CHAIN_PCT for r in rows)
    if not out["runs"]:
        return out
    temps = [float(r["temp"]) for r in rows]
    codes = [float(r["code"]) for r in rows]
    slope, offset = thermometer.line(temps, codes)
    out.update(temps=temps, codes=codes, slope=slope, code_27=codes[temps.index(27)],
               range=codes[-1] - codes[0], dev_c=thermometer.line_deviation_c(temps, codes),
               f_27=float(rows[temps.index(27)]["f_hz"]))
    if slope_tt is not None:
        out["trim_c"] = thermometer.trim_error_c(temps, codes, slope_tt)
    return out


def choose(summaries, min_slope=MIN_SLOPE):
    """The running supply of least worst deviation whose slope is at least min_slope."""
    usable = [s for s in summaries if s["runs"] and s["slope"] >= min_slope]
    if not usable:
        raise MeasureError(f"no supply runs at every temperature with a slope of {min_slope}")
    return min(usable, key=lambda s: s["dev_c"])


def silent(s):
    return "ring silent at " + ", ".join(f"{t:g}" for t in s["silent"]) + " C"


def write_table(summaries, best, path):
    with open(path, "w") as f:
        f.write("| vdd (V) | f at 27 C (MHz) | code at 27 C | code range | slope (code/C) "
                "| worst deviation (C) | counter stage |\n|---|---|---|---|---|---|---|\n")
        for s in summaries:
            mark = " (chosen)" if s is best else ""
            if not s["runs"]:
                f.write(f"| {s['vdd']:.2f}{mark} | {silent(s)} | | | | | |\n")
                continue
            f.write(f"| {s['vdd']:.2f}{mark} | {s['f_27'] / 1e6:.1f} | {s['code_27']:.1f} "
                    f"| {s['range']:.1f} | {s['slope']:.4f} | {s['dev_c']:.2f} "
                    f"| {'counts' if s['chain'] else 'loses edges'} |\n")


def write_corners(corners, path):
    with open(path, "w") as f:
        f.write("| corner | vdd (V) | code at 27 C | code range | slope (code/C) "
                "| error after trim (C) | worst deviation (C) |\n"
                "|---|---|---|---|---|---|---|\n")
        for corner, s in corners:
            if not s["runs"]:
                f.write(f"| {corner} | {s['vdd']:.2f} | {silent(s)} | | | | |\n")
                continue
            f.write(f"| {corner} | {s['vdd']:.2f} | {s['code_27']:.1f} | {s['range']:.1f} "
                    f"| {s['slope']:.4f} | {s['trim_c']:.2f} | {s['dev_c']:.2f} |\n")


def plot(summaries, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    running = [s for s in summaries if s["runs"]]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)

    # Draw slope and worst deviation against supply
    left.plot([s["vdd"] for s in running], [s["slope"] for s in running], "o-", color="C0")
    left.axhline(MIN_SLOPE, color="C0", linestyle=":")
    left.set_xlabel("supply (V)")
    left.set_ylabel("slope (code/C)", color="C0")
    twin = left.twinx()
    twin.plot([s["vdd"] for s in running], [s["dev_c"] for s in running], "s-", color="C3")
    twin.set_ylabel("worst deviation from line (C)", color="C3")
    left.axvline(best["vdd"], color="grey", linewidth=0.8)

    # Draw each chosen and reference supply's residuals in C
    for s in running:
        if s is best or s["vdd"] in (1.2,) or abs(s["vdd"] - best["vdd"]) < 0.051:
            slope, offset = thermometer.line(s["temps"], s["codes"])
            residual = [(c - slope * t - offset) / slope for t, c in zip(s["temps"], s["codes"])]
            right.plot(s["temps"], residual, "o-", label=f"{s['vdd']:.2f} V")
    right.axhline(0, color="grey", linewidth=0.8)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("code less best line (C)")
    right.legend(fontsize=8)
    figure.suptitle("P ring, extracted pair, tt (make thermometer-sweep)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    os.makedirs(OUT, exist_ok=True)
    summaries, points = [], []

    # Run each supply in turn at tt
    for vdd in SUPPLIES:
        rows = run_points("tt", [vdd], TEMPS, jobs, f"tt_{vdd:.2f}")
        points += [dict(r, corner="tt") for r in rows]
        s = summary(vdd, rows)
        summaries.append(s)
        if s["runs"]:
            print(f"thermometer_sweep: {vdd:.2f} V slope {s['slope']:.4f} code/C, "
                  f"worst deviation {s['dev_c']:.2f} C", flush=True)
        else:
            print(f"thermometer_sweep: {vdd:.2f} V, {silent(s)}", flush=True)
    best = choose(summaries)
    print(f"thermometer_sweep: chosen {best['vdd']:.2f} V, slope {best['slope']:.4f} code/C, "
          f"code at 27 C {best['code_27']:.2f}, worst deviation {best['dev_c']:.2f} C", flush=True)

    # Run the bench's temperatures near the chosen supply at the skewed corners
    corners = []
    slopes = {s["vdd"]: s.get("slope") for s in summaries}
    for corner in CORNERS:
        rows = run_points(corner, CORNER_SUPPLIES, thermometer.TEMPS, jobs, corner)
        points += [dict(r, corner=corner) for r in rows]
        for vdd in CORNER_SUPPLIES:
            s = summary(vdd, [r for r in rows if float(r["vdd"]) == vdd], slopes[vdd])
            corners.append((corner, s))
            state = (f"error after trim {s['trim_c']:.2f} C, worst deviation {s['dev_c']:.2f} C"
                     if s["runs"] else silent(s))
            print(f"thermometer_sweep: {corner} {vdd:.2f} V, {state}", flush=True)

    # Write the points, the tables and the figure
    with open(os.path.join(OUT, "sweep.csv"), "w", newline="") as f:
        out = csv.DictWriter(f, fieldnames=["corner"] + [k for k in points[0] if k != "corner"])
        out.writeheader()
        out.writerows(points)
    write_table(summaries, best, os.path.join(OUT, "sweep.md"))
    write_corners(corners, os.path.join(OUT, "corners.md"))
    plot(summaries, best, PLOT)
    print(f"thermometer_sweep: tables in {OUT}/sweep.md and corners.md, figure in {PLOT}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        sys.exit(f"thermometer_sweep: {e}")
