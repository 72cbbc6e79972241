"""Model bench: fit the real-number model at this corner and compare its codes with the transistors'."""

import os
import re
import subprocess
import sys

import numpy as np

from measure import MeasureError, edges, load, pulses, report
import command

V0, T0 = 1.2, 27.0
# Fit points: the corners of an inner supply and temperature box around 1.2 V and 27 C. A
# bilinear fit there is within 0.5 % at the box's centre and 2 % over 1.08 to 1.32 V and
# -40 to 125 C at tt; the outer corners of the range would leave 2.4 % at the centre.
FIT_POINTS = [(1.14, -7), (1.26, -7), (1.14, 61), (1.26, 61)]
SEEDS = range(1, 9)
MODEL_SOURCES = ["benches/model_tb.sv", "model/codmon_model.sv", "rtl/codmon_ctrl.sv"]


def ring_frequencies(log):
    """(f_n, f_p) in Hz printed by benches/model_ring.sp."""
    out = []
    for name in ("f_n", "f_p"):
        hits = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{len(hits)} '{name} =' lines in the ring run's log, need 1")
        try:
            f = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} is '{hits[0]}', not a number") from None
        if not 1e7 < f < 1e11:
            raise MeasureError(f"{name} = {f:g} Hz is no ring frequency")
        out.append(f)
    return tuple(out)


def fit(points):
    """(F, K_V, K_T, K_VT) of f = F (1 + K_V dV + K_T dT + K_VT dV dT) through four
    (vdd, temp, f) points, dV = vdd - 1.2 V and dT = temp - 27 C."""
    if len(points) != 4:
        raise MeasureError(f"{len(points)} fit points, need 4")
    a = np.array([[1.0, v - V0, t - T0, (v - V0) * (t - T0)] for v, t, _ in points])
    if abs(np.linalg.det(a)) < 1e-9:
        raise MeasureError("fit points do not span supply and temperature")
    c = np.linalg.solve(a, np.array([f for _, _, f in points]))
    return c[0], c[1] / c[0], c[2] / c[0], c[3] / c[0]


def sigma_rel(values):
    """Sample sigma over mean."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} mismatch samples, need 2 or more")
    return float(np.std(values, ddof=1) / np.mean(values))


def err_pct(model, reference):
    """|model - reference| / reference in percent."""
    if reference <= 0:
        raise MeasureError(f"reference code {reference} is not positive")
    return 100.0 * abs(model - reference) / reference


def counter_codes(path, vdd):
    """(code_n, code_p) of the code bench's first counter stages: every transition of q0
    from the gate's rise to the end of the run is one counted edge, and code = edges - 1."""
    lo, hi = 0.3 * vdd, 0.7 * vdd
    w = load(path, ["v(gate)", "v(q0_n)", "v(q0_p)"])
    t = w["time"]
    gate = pulses(t, w["v(gate)"], lo, hi)
    if len(gate) != 1:
        raise MeasureError(f"{len(gate)} gate pulses, need 1")
    out = []
    for ring in ("n", "p"):
        q0 = w[f"v(q0_{ring})"]
        n = len(edges(t, q0, "fall", lo, hi, gate[0][0])) + len(edges(t, q0, "rise", lo, hi,
                                                                       gate[0][0]))
        if n == 0:
            raise MeasureError(f"q0_{ring} never moves in the gate")
        out.append(n - 1)
    return tuple(out)


def model_codes(folder, params, vdd=V0, temp=T0, seed=0):
    """(code_n, code_p) that the controller reads from the model in Icarus."""
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "model_tb.vvp")
    defs = [f"-Pmodel_tb.{k}={float(v)!r}" for k, v in params.items()]
    defs += [f"-Pmodel_tb.VDD={float(vdd)!r}", f"-Pmodel_tb.TEMP={float(temp)!r}", f"-Pmodel_tb.SEED={seed}"]
    sources = [os.path.join(command.ROOT, s) for s in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", vvp] + defs + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    codes = dict(re.findall(r"^code_([np]) = (\d+)$", run.stdout, re.M))
    if run.returncode != 0 or sorted(codes) != ["n", "p"]:
        raise MeasureError(f"model run failed (exit {run.returncode}); see {folder}/model.log")
    return int(codes["n"]), int(codes["p"])


def main():
    header, netlist = command.corner_files()
    top = command.top_folder()

    # Fit points
    points = {"n": [], "p": []}
    for v, t in FIT_POINTS:
        text = command.deck(command.at(header, v, t), netlist, "benches/model_ring.sp",
                            f"model fit point, {v} V, {t} C")
        f_n, f_p = ring_frequencies(command.ngspice(os.path.join(top, f"fit_{v}_{t}"), text,
                                                    "model"))
        points["n"].append((v, t, f_n))
        points["p"].append((v, t, f_p))

    # Mismatch samples at 1.2 V, 27 C
    samples = {"n": [], "p": []}
    for seed in SEEDS:
        text = command.deck(command.mismatch(command.at(header, V0, T0), seed), netlist,
                            "benches/model_ring.sp", f"model mismatch sample {seed}")
        f_n, f_p = ring_frequencies(command.ngspice(os.path.join(top, f"sample_{seed}"), text,
                                                    "model"))
        samples["n"].append(f_n)
        samples["p"].append(f_p)

    params, lines = {}, []
    for ring in ("n", "p"):
        f, k_v, k_t, k_vt = fit(points[ring])
        s = sigma_rel(samples[ring])
        params.update({f"F_{ring.upper()}": f, f"K_V_{ring.upper()}": k_v,
                       f"K_T_{ring.upper()}": k_t, f"K_VT_{ring.upper()}": k_vt,
                       f"SIGMA_{ring.upper()}": s})
        lines += [f"f_{ring}_hz = {f:.6e}", f"k_v_{ring} = {k_v:.5e}", f"k_t_{ring} = {k_t:.5e}",
                  f"k_vt_{ring} = {k_vt:.5e}", f"sigma_{ring}_pct = {100 * s:.4f}"]

    # The model in Icarus at 1.2 V, 27 C
    model = model_codes(os.path.join(top, "icarus"), params)

    # Transistor reference: the code bench at 1.2 V, 27 C, read at its first counter stages
    folder = os.path.join(top, "reference")
    command.ngspice(folder, command.deck(command.at(header, V0, T0), netlist, "benches/code.sp",
                                         "model reference, code bench at 1.2 V, 27 C"), "model")
    reference = counter_codes(os.path.join(folder, "waves.txt"), V0)

    for k, ring in enumerate("np"):
        lines += [f"code_{ring}_model = {model[k]}", f"code_{ring}_ref = {reference[k]}"]
    lines += [f"err_pct = {err_pct(model[k], reference[k]):.3f}" for k in range(2)]
    return lines


if __name__ == "__main__":
    print("model: fit points, mismatch samples, transistor reference, model", file=sys.stderr)
    report(main, "model")
