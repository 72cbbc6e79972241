"""Placement check: dies over the map placed from the model's codes, in Icarus."""

import re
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


def main():
    folder = command.top_folder()
    print("place: compiling and running the dies", file=sys.stderr, flush=True)
    rc, stdout = command.icarus(folder, "place_tb", SOURCES, flags=["-Wall"], log="place.log")
    if rc != 0:
        raise MeasureError(f"place_tb failed (exit {rc}); see {folder}/place.log")
    values = figures(stdout)
    return [f"{name} = {values[name]:g}" for name in FIGURES]


if __name__ == "__main__":
    report(main, "place")
