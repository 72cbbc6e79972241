"""Datasheet plots from one signoff run of signoff/codmon.toml (its build/signoff/codmon folder)."""

import csv
import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [("m40", -40), ("27", 27), ("125", 125)]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


class PlotError(Exception):
    """A run folder that cannot give a plot."""


def values(run):
    """{row: value} of the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    out = {}
    for r in rows:
        try:
            out[r["row"]] = float(r["value"])
        except (KeyError, ValueError):
            raise PlotError(f"{path}: row {r.get('row')} has no numeric value") from None
    return out


def figures(path):
    """{name: value} of 'name = number' lines in a post or command log."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as f:
        return {m.group(1): float(m.group(2))
                for m in re.finditer(r"^(\w+) = (\S+)$", f.read(), re.M)}


def samples(run):
    """[(code_n, code_p)] of the mismatch samples of the code bench."""
    out = []
    for path in sorted(glob.glob(os.path.join(run, "spec", "code", "tt_sample_*", "post.log"))):
        fig = figures(path)
        out.append((fig["code_n"], fig["code_p"]))
    if len(out) < 2:
        raise PlotError(f"{len(out)} mismatch samples under {run}/spec/code")
    return out


def pyplot():
    """matplotlib's pyplot on a file backend; only the plots need it, not the readers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_map(vals, cloud, key, temp, path):
    """N code against P code at one temperature, a point a corner."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(4.2, 3.6), dpi=110)
    for c in CORNERS:
        n, p = vals[f"code_n_{c}_{key}"], vals[f"code_p_{c}_{key}"]
        ax.plot(p, n, "o", color=COLOURS[c], ms=7)
        ax.annotate(c, (p, n), textcoords="offset points", xytext=(6, 4))
    if cloud:
        arr = np.array(cloud)
        ax.plot(arr[:, 1], arr[:, 0], ".", color="grey", ms=3, label="tt mismatch, 30 samples")
        ax.legend(loc="lower right", fontsize=7)
    ax.set_xlabel("P code")
    ax.set_ylabel("N code")
    ax.set_title(f"Corner map at {temp} C, 1.2 V (extracted pair)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def supply_curves(run, path):
    """The model's codes against supply at 27 C at every corner, from the model bench's fits,
    with the ring runs on the fit's grid at 27 C."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.6), dpi=110)
    vdd = np.linspace(1.08, 1.32, 25)
    for c in CORNERS:
        folders = glob.glob(os.path.join(run, "**", "spec", "model", c), recursive=True)
        if len(folders) != 1:
            raise PlotError(f"{len(folders)} model bench folders for {c} under {run}, need 1")
        fit = figures(os.path.join(folders[0], "fit.txt"))
        for k, ring in enumerate("np"):
            coef = [fit[f"{name}_{ring}"] for name in model.COEFS]
            code = model.surface(coef, vdd, 27.0) * 640e-9 - 1
            ax.plot(vdd, code, "-" if ring == "n" else "--", color=COLOURS[c],
                    label=f"{c} {ring.upper()}")
            for v in (1.08, 1.2, 1.32):
                log = open(os.path.join(folders[0], f"ring_{v}_27", "run.log")).read()
                ax.plot(v, model.ring_frequencies(log)[k] * 640e-9 - 1, "x", color=COLOURS[c])
    ax.set_xlabel("supply (V)")
    ax.set_ylabel("code")
    ax.set_title("Code against supply at 27 C: model table per corner;\n"
                 "x: ring runs of the extracted pair", fontsize=9)
    ax.legend(fontsize=6, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(run, out):
    vals = values(run)
    cloud = samples(run)
    for key, temp in TEMPS:
        corner_map(vals, cloud if key == "27" else None, key, temp,
                   os.path.join(out, f"datasheet_map_{key}.png"))
        print(f"datasheet_plots: corner map at {temp} C", file=sys.stderr)
    supply_curves(run, os.path.join(out, "datasheet_supply.png"))
    print("datasheet_plots: code against supply", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except (PlotError, model.MeasureError, KeyError) as e:
        raise SystemExit(f"datasheet_plots: {e}")
