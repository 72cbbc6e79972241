#!/usr/bin/env python3
"""Design analysis of the two rings"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
OUT = ROOT / "build/analysis"


def section(name):
    """The .param lines of one section of the kit's cornerMOSlv.lib."""
    text = (MODELS / "cornerMOSlv.lib").read_text()
    body = re.search(rf"(?ims)^\.lib {name}\s*$(.*?)^\.endl", text)[1]
    return [line.strip() for line in body.splitlines() if line.strip().startswith(".param")]


def mixed_header(n_corner, p_corner):
    """Model lines with NMOS parameters of n_corner and PMOS (and varicap) of p_corner."""
    lines = [l for l in section(f"mos_{n_corner}") if "lv_nmos" in l]
    lines += [l for l in section(f"mos_{p_corner}") if "lv_nmos" not in l]
    lines.append(f".include {MODELS}/sg13g2_moslv_mod.lib")
    lines.append(f".lib {MODELS}/cornerRES.lib res_typ")
    lines.append(f".lib {MODELS}/cornerCAP.lib cap_typ")
    return "\n".join(lines)


def cells_copy(scale):
    """A copy of cells/ with every ratioed stage's rppd length scaled (1.0: unchanged)."""
    folder = OUT / f"cells_{scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "cells").glob("*.sp"):
        text = path.read_text()
        if path.name in ("ratioed_n.sp", "ratioed_p.sp"):
            text = re.sub(r"(rppd w=\S+ l=)([\d.]+)u", lambda m: f"{m[1]}{float(m[2]) * scale:.4f}u", text)
        (folder / path.name).write_text(text)
    return folder


def run(ring, n_corner, p_corner, scale=1.0):
    name = f"{ring}_n{n_corner}_p{p_corner}_r{scale:g}"
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       + "".join(f"osdi {p}\n" for p in sorted(OSDI.glob("*.osdi"))))
    cells = cells_copy(scale)
    # other-polarity reshaper edges: ro_n: b rises after a5 falls, a0 rises after b falls;
    # ro_p: b falls after a5 rises, a0 falls after b rises.
    e1, e2 = ("fall", "rise") if ring == "ro_n" else ("rise", "fall")
    deck = f"""* {name}
{mixed_header(n_corner, p_corner)}
.temp 27
.include {cells}/{ring}.sp
vdd vdd 0 1.2
ven en 0 pwl(0 0 1n 0 1.2n 1.2)
Xdut en out vdd 0 {ring}
Xld y out vdd 0 sg13g2_inv_1
.include {MODELS.parent.parent.parent}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.tran 2p 40n
.control
run
meas tran t1 when v(out)=0.6 rise=10
meas tran t2 when v(out)=0.6 rise=20
let f = 10/(t2-t1)
print f
meas tran d1 trig v(xdut.a5) val=0.6 {e1}=15 targ v(xdut.b) val=0.6 {e2}=15
meas tran d2 trig v(xdut.b) val=0.6 {e2}=15 targ v(xdut.a0) val=0.6 {e1}=15
let edge_ps = (d1+d2)*1e12
print edge_ps
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"(?m)^(f|edge_ps) = ([-+\d.eE]+)", done.stdout))
    if "f" not in values:
        raise SystemExit(f"{name}: no frequency; see {folder}")
    return name, {k: float(v) for k, v in values.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    jobs = parser.parse_args().jobs
    work = []
    for ring in ("ro_n", "ro_p"):
        for c in ("tt", "ss", "ff", "sf", "fs"):
            work.append((ring, c, c))
        own_n = ring == "ro_n"
        for c in ("ss", "ff"):
            work.append((ring, c, "tt") if own_n else (ring, "tt", c))   # own device alone
            work.append((ring, "tt", c) if own_n else (ring, c, "tt"))   # other device alone
        for c in ("tt", "ss", "ff", "sf", "fs"):
            work.append((ring, c, c, 1.05))                                # rppd 5 % longer
    # code*: f x 640 ns, whole periods; the code bench counts the real gate's edges.
    with cf.ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(lambda w: run(*w), work))
    print("ring  corner  f_GHz    code*  edge_ps  r_share")
    for ring in ("ro_n", "ro_p"):
        f = {c: results[f"{ring}_n{c}_p{c}_r1"]["f"] for c in ("tt", "ss", "ff", "sf", "fs")}
        for c in f:
            r = results[f"{ring}_n{c}_p{c}_r1"]
            share = -(results[f"{ring}_n{c}_p{c}_r1.05"]["f"] / f[c] - 1) / 0.05
            print(f"{ring}  {c:6s}  {f[c] / 1e9:.4f}  {int(f[c] * 640e-9):5d}  {r.get('edge_ps', float('nan')):7.1f}  {share:.2f}")
        own = "n" if ring == "ro_n" else "p"
        oth = "p" if own == "n" else "n"
        key = lambda side, c: f"{ring}_n{c if side == 'n' else 'tt'}_p{c if side == 'p' else 'tt'}_r1"
        f_own_ss, f_own_ff = results[key(own, "ss")]["f"], results[key(own, "ff")]["f"]
        f_oth_ss, f_oth_ff = results[key(oth, "ss")]["f"], results[key(oth, "ff")]["f"]
        s_over_f = (f["tt"] - f_own_ss) / (f_own_ff - f["tt"])
        other_ps = (1 / f_oth_ss - 1 / f_oth_ff) * 1e12
        if ring == "ro_n":
            sel = (f["ff"] - f["sf"]) / abs(f["ff"] - f["fs"])
        else:
            sel = (f["ff"] - f["fs"]) / abs(f["ff"] - f["sf"])
        sep = 100 * min(abs(f[c] - f["tt"]) for c in ("ss", "ff", "sf", "fs")) / f["tt"]
        print(f"{ring}: S/F {s_over_f:.2f}, other_ps {other_ps:+.1f} "
              f"(other ss {100 * (f_oth_ss / f['tt'] - 1):+.2f} %, ff {100 * (f_oth_ff / f['tt'] - 1):+.2f} %), "
              f"own ss {100 * (f_own_ss / f['tt'] - 1):+.2f} %, ff {100 * (f_own_ff / f['tt'] - 1):+.2f} %, "
              f"sel {sel:.2f}, sep_pct {sep:.2f}")


if __name__ == "__main__":
    sys.exit(main())
