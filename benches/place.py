"""Placement check: dies over the map placed from the model's codes, in Icarus."""

import os
import re
import subprocess
import sys

from measure import MeasureError, report
import command

SOURCES = ["model/codmon_table.sv", "model/codmon_model.sv", "model/codmon_place.sv",
           "rtl/codmon_ctrl.sv", "benches/place_tb.sv"]
# 17 dies, 3 supplies, 3 temperatures, 3 rppd corners, 30 draws, 4 sensor errors
PLACEMENTS = 17 * 3 * 3 * 3 * 30 * 4
FIGURES = ["placements", "placed_fast", "speed_err_pct", "skew_err_pct", "band_min_pct",
           "band_max_pct"]


def figures(text):
    """{name: value} of the check's figure lines; each exactly once, and every placement run."""
    out = {}
    for name in FIGURES:
        hits = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{len(hits)} '{name}' lines in the check's output, need 1")
        try:
            out[name] = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} is '{hits[0]}', not a number") from None
    if out["placements"] != PLACEMENTS:
        raise MeasureError(f"{out['placements']:.0f} placements, need {PLACEMENTS}")
    return out


def main(root=command.ROOT):
    folder = command.top_folder()
    vvp = os.path.join(folder, "place_tb.vvp")
    print("place: compiling place_tb", file=sys.stderr, flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "place_tb", "-o", vvp]
                           + [os.path.join(root, s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    print("place: running the dies", file=sys.stderr, flush=True)
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "place.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"place_tb failed (exit {run.returncode}); see {folder}/place.log")
    values = figures(run.stdout)
    return [f"{name} = {values[name]:g}" for name in FIGURES]


if __name__ == "__main__":
    report(main, "place")
