"""Model bench: the ring fit at one corner, and the model table against the transistors."""

import os
import re
import sys

import numpy as np

from measure import MeasureError, load, report
import code_post
import command

V0, T0 = 1.2, 27.0
# Fit grid over the whole range, and checks that the fit never sees (1.14 V, 85 C lies in the
# DVS region)
GRID = [(v, t) for v in (1.08, 1.2, 1.32) for t in (-40, 27, 125)]
CHECKS = [(1.14, 85), (1.26, -7)]
# Mismatch samples: 30 at tt, 8 elsewhere (scaled to tt's 30 in the model's table). They feed
# only the model table, so they run when MODEL_MISMATCH = 1 (make model-table); no row reads them.
SAMPLES = {"tt": 30}
SAMPLES_ELSEWHERE = 8
COEFS = ["f", "k_v", "k_t", "k_vv", "k_tt", "k_vt"]
TABLE = "model/codmon_table.sv"
MODEL_SOURCES = ["model/codmon_model.sv", "rtl/codmon_ctrl.sv", "benches/model_tb.sv"]


def ring_frequencies(log, names=("f_n", "f_p")):
    """The frequencies in Hz printed by benches/model_ring.sp under names: the rings' (f_n,
    f_p) or their first counter stages' (f_q0_n, f_q0_p)."""
    out = []
    for name in names:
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


def fit(points, grid=GRID):
    """(F, K_V, K_T, K_VV, K_TT, K_VT) of f = F (1 + K_V dV + K_T dT + K_VV dV^2 + K_TT dT^2
    + K_VT dV dT) by least squares through (vdd, temp, f) points, one at each grid point,
    dV = vdd - 1.2 V and dT = temp - 27 C."""
    seen = [(v, t) for v, t, _ in points]
    for p in set(seen) | set(grid):
        if seen.count(p) != 1 or p not in grid:
            raise MeasureError(f"{seen.count(p)} fit points at {p[0]} V, {p[1]} C, need "
                               f"{1 if p in grid else 0}")
    f = np.array([float(x) for _, _, x in points])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("a fit point's frequency is not a positive number")
    dv = np.array([v - V0 for v, _ in seen])
    dt = np.array([t - T0 for _, t in seen])
    a = np.column_stack([np.ones_like(dv), dv, dt, dv * dv, dt * dt, dv * dt])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise MeasureError("fit points do not span supply and temperature")
    c = np.linalg.lstsq(a, f, rcond=None)[0]
    return tuple([c[0]] + list(c[1:] / c[0]))


def surface(coef, vdd, temp):
    """The fitted frequency at vdd and temp."""
    f, k_v, k_t, k_vv, k_tt, k_vt = coef
    dv, dt = vdd - V0, temp - T0
    return f * (1 + k_v * dv + k_t * dt + k_vv * dv * dv + k_tt * dt * dt + k_vt * dv * dt)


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


def reference_codes(path, vdd):
    """(code_n, code_p) of the code bench's run: falling edges at each clock gate's output
    from the gate's rise on, minus one, as the code bench counts them."""
    lo, hi = 0.3 * vdd, 0.7 * vdd
    w = load(path, ["v(gate)", "v(gclk_n)", "v(gclk_p)", "v(ring_n)", "v(ring_p)"])
    return tuple(code_post.ring(w, lo, hi, ring)[0] for ring in "np")


def model_run(folder, corner, vdd=V0, temp=T0, seed=0, table=TABLE, rppd="typ"):
    """{'code_n', 'code_p', 'f_n', 'f_p'}: the codes that the controller reads from the model
    in Icarus, and the model's ring frequencies, at corner, vdd and temp."""
    defs = [f'-Pmodel_tb.CORNER="{corner}"', f'-Pmodel_tb.RPPD="{rppd}"',
            f"-Pmodel_tb.VDD={float(vdd)!r}", f"-Pmodel_tb.TEMP={float(temp)!r}",
            f"-Pmodel_tb.SEED={seed}"]
    rc, stdout = command.icarus(folder, "model_tb", [table] + MODEL_SOURCES, defs,
                                log="model.log")
    out = {}
    for name in ("code_n", "code_p", "f_n", "f_p"):
        hits = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
        if rc != 0 or len(hits) != 1:
            raise MeasureError(f"model run failed (exit {rc}, {len(hits)} '{name}' "
                               f"lines); see {folder}/model.log")
        out[name] = float(hits[0])
    return out


def main():
    flag = os.environ.get("MODEL_MISMATCH", "0")
    if flag not in ("0", "1"):
        raise MeasureError(f"MODEL_MISMATCH is '{flag}', neither 0 nor 1")
    mismatch = flag == "1"
    header, netlist = command.corner_files()
    top = command.top_folder()
    corner = os.environ.get("SIGNOFF_PROCESS", "")
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasureError(f"SIGNOFF_PROCESS is '{corner}', not a MOS corner of the model")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None

    def ring_run(name, text):
        log = command.ngspice(os.path.join(top, name), text, "model")
        return ring_frequencies(log) + ring_frequencies(log, ("f_q0_n", "f_q0_p"))

    # Grid and check points
    points = {"n": [], "p": []}
    checks = []
    for v, t in GRID + CHECKS:
        text = command.deck(command.at(header, v, t), netlist, "benches/model_ring.sp",
                            f"model ring run, {v} V, {t} C")
        f = ring_run(f"ring_{v}_{t}", text)
        if (v, t) in GRID:
            points["n"].append((v, t, f[0]))
            points["p"].append((v, t, f[1]))
        else:
            checks.append((v, t, f))

    # Mismatch samples at 1.2 V, 27 C, for the table
    samples = {"n": [], "p": []}
    count = SAMPLES.get(corner, SAMPLES_ELSEWHERE) if mismatch else 0
    for seed in range(1, count + 1):
        text = command.deck(command.mismatch(command.at(header, V0, T0), seed), netlist,
                            "benches/model_ring.sp", f"model mismatch sample {seed}")
        f = ring_run(f"sample_{seed}", text)
        samples["n"].append(f[0])
        samples["p"].append(f[1])

    # Fit, written before any comparison so that the table generator can read it
    lines = []
    for ring in "np":
        coef = fit(points[ring])
        lines += [f"{name}_{ring} = {value:.9e}" for name, value in zip(COEFS, coef)]
        if samples[ring]:
            lines.append(f"sigma_{ring}_pct = {100 * sigma_rel(samples[ring]):.5f}")
        if len(samples[ring]) > SAMPLES_ELSEWHERE:
            lines.append(f"sigma8_{ring}_pct = "
                         f"{100 * sigma_rel(samples[ring][:SAMPLES_ELSEWHERE]):.5f}")
        resid = max(abs(surface(coef, v, t) / f - 1) for v, t, f in points[ring])
        lines.append(f"fit_resid_{ring}_pct = {100 * resid:.4f}")
    with open(os.path.join(top, "fit.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")

    # The table's model in Icarus at this corner's own supply and temperature
    model = model_run(os.path.join(top, "icarus"), corner, vdd, temp)

    # Transistor reference: the code bench on this corner's header
    folder = os.path.join(top, "reference")
    command.ngspice(folder, command.deck(header, netlist, "benches/code.sp",
                                         f"model reference, code bench at {vdd} V, {temp} C"),
                    "model")
    reference = reference_codes(os.path.join(folder, "waves.txt"), vdd)
    for k, ring in enumerate("np"):
        m = model[f"code_{ring}"]
        lines += [f"code_{ring}_model = {m:.0f}", f"code_{ring}_ref = {reference[k]}",
                  f"code_{ring}_err_pct = {err_pct(m, reference[k]):.3f}",
                  f"err_pct = {err_pct(m, reference[k]):.3f}"]

    # The table's frequencies at the check points against the ring runs, and its first
    # counter stage (half the ring's frequency) against the transistors' first stage
    for v, t, f in checks:
        model = model_run(os.path.join(top, f"icarus_{v}_{t}"), corner, v, t)
        for k, ring in enumerate("np"):
            e = err_pct(model[f"f_{ring}"], f[k])
            s = err_pct(model[f"f_{ring}"] / 2, f[2 + k])
            lines += [f"f_{ring}_model_{tag(v, t)} = {model[f'f_{ring}']:.6e}",
                      f"f_{ring}_ring_{tag(v, t)} = {f[k]:.6e}",
                      f"f_{ring}_err_pct_{tag(v, t)} = {e:.3f}", f"err_pct = {e:.3f}",
                      f"stage_{ring}_err_pct_{tag(v, t)} = {s:.3f}", f"err_pct = {s:.3f}"]
    return lines


def tag(vdd, temp):
    """A figure name's suffix for a supply and temperature: 1v14_85c, 1v26_m7c."""
    return f"{vdd:.2f}".replace(".", "v") + "_" + (f"m{-temp}" if temp < 0 else f"{temp}") + "c"


if __name__ == "__main__":
    print("model: grid and check runs, mismatch samples, model, transistor reference",
          file=sys.stderr)
    report(main, "model")
