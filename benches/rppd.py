"""rppd spread: the rings at this corner with rppd at typical, best and worst sheet resistance."""

import os

from measure import report
import command
import model

SHEETS = ["typ", "bcs", "wcs"]


def deck(header, netlist, sheet):
    """The model's ring run on this corner's header and cells, rppd at one sheet corner."""
    header = command.replace_once(header, r"cornerRES\.lib res_\w+",
                                  f"cornerRES.lib res_{sheet}", "rppd corner")
    return command.deck(header, netlist, "benches/model_ring.sp", f"ring run, rppd {sheet}")


def codes(folder, text):
    """(code_n, code_p) that the rings' frequencies give in the 640 ns window, f x 640 ns - 1.
    The shift of a code is the shift of its ring's frequency; the window is not simulated."""
    f_n, f_p = model.ring_frequencies(command.ngspice(folder, text, "rppd"))
    return f_n * 640e-9 - 1, f_p * 640e-9 - 1


def shifts(results):
    """Signed shift in percent of each ring's code from its typical-sheet code."""
    out = {}
    for ring, k in (("n", 0), ("p", 1)):
        typ = results["typ"][k]
        for sheet in ("bcs", "wcs"):
            out[f"{ring}_{sheet}"] = 100.0 * (results[sheet][k] - typ) / typ
    return out


def main():
    header, netlist = command.corner_files()
    top = command.top_folder()
    results = {s: codes(os.path.join(top, f"rppd_{s}"), deck(header, netlist, s)) for s in SHEETS}
    lines = [f"code_{r}_{s} = {results[s][k]:.1f}" for s in SHEETS for k, r in enumerate("np")]
    for name, pct in shifts(results).items():
        lines += [f"shift_{name}_pct = {pct:.3f}", f"shift_pct = {abs(pct):.3f}"]
    return lines


if __name__ == "__main__":
    report(main, "rppd")
