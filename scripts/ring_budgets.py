#!/usr/bin/env python3
"""Ring budget attempts on copies of the cells"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OUT = ROOT / "build/budgets"

# The drawn core's extracted wiring (make layout, then signoff extract signoff/ro_pair.toml
# ro_pair). Each ring copy gets its own nets' capacitors, couplings between them included;
# a capacitor to the other ring's nets goes to vss, since that ring is off while this one runs,
# and the rppd bodies' floating nets are left out.
EXTRACTED = ROOT / "build/extracted/ro_pair.spice"
PREFIX = {"ro_n": ("xn_", "_n"), "ro_p": ("xp_", "_p")}


def wires(ring, extracted=EXTRACTED):
    """The capacitor lines of one ring's wiring, in the ring cell's own net names."""
    if not Path(extracted).is_file():
        raise SystemExit(f"no extracted core at {extracted}")
    inner, port = PREFIX[ring]

    def local(net):
        if net.startswith(inner):
            return net[len(inner):]
        if net in (f"en{port}", f"out{port}"):
            return net[:-2]
        if net in ("vdd", "vss"):
            return net
        return None if net.startswith("net_") else "vss"

    lines = []
    for line in Path(extracted).read_text().splitlines():
        parts = line.split()
        if len(parts) != 4 or not parts[0].upper().startswith("C"):
            continue
        a, b = local(parts[1]), local(parts[2])
        if a is None or b is None or a == b or {a, b} <= {"vdd", "vss"}:
            continue
        lines.append(f"C{parts[0]} {a} {b} {parts[3]}")
    return lines


# Device lines of the cells before the change taken (doc/ring_budgets.md)
N_STAGE = "XM1B out in vgn vss sg13_lv_nmos w=0.3u l=0.13u ng=1"
P_STAGE = "XM1B out in vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1"
N_LOAD = "XR1 vdd out vss rppd w=0.5u l=38u b=0"
P_LOAD = "XR1 out vss vss rppd w=0.5u l=40u b=0"
N_INV_P = "XMIP b a5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4"
N_INV_N = "XMIN b a5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1"
P_INV_P = "XMIP b a5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1"
P_INV_N = "XMIN b a5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2"
N_NAND_P = "XMNP1 a0 b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"
N_NAND_N = "XMNN1 a0 b nx vss sg13_lv_nmos w=2u l=0.13u ng=1"
P_NAND_N = "XMNN1 a0 b nx vss sg13_lv_nmos w=4u l=0.13u ng=2"
P_NAND_EN = "XMNN2 nx en vss vss sg13_lv_nmos w=4u l=0.13u ng=2"


def n_stage_width(w):
    """Both pull-down instances of ratioed_n at width w, and weak_stage.sh's copies with them."""
    return {"cells": [("ratioed_n.sp", N_STAGE.replace("XM1B", "XM1A"), N_STAGE.replace("XM1B", "XM1A").replace("w=0.3u", f"w={w}u")),
                      ("ratioed_n.sp", N_STAGE, N_STAGE.replace("w=0.3u", f"w={w}u"))],
            "weak": [("w=0.3u", f"w={w}u"), ("0.3 * (1", f"{w} * (1")]}


# Attempts: cell edits (file, old line, new line); weak_stage.sh edits that keep its copies of
# the stage and reshaper devices equal to the cells'; edges: 1 when the loop has one
# other-polarity edge (no reshaper inverter).
VARIANTS = {
    "drawn": {},
    # P ring frequency
    "p_rppd38": {"cells": [("ratioed_p.sp", P_LOAD, P_LOAD.replace("l=40u", "l=38u"))]},
    "p_three": {"cells": [("ratioed_p.sp", P_STAGE, P_STAGE + "\n" + P_STAGE.replace("XM1B", "XM1C"))],
                "weak": [('echo "XPB$k dp$k 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"',
                          'echo "XPB$k dp$k 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"\n'
                          '    echo "XPC$k dp$k 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"')]},
    # weak-stage level
    "n_wide": n_stage_width(0.4),
    "n_rppd44": {"cells": [("ratioed_n.sp", N_LOAD, N_LOAD.replace("l=38u", "l=44u"))]},
    "n_inv_half": {"cells": [("ro_n.sp", N_INV_P, N_INV_P.replace("w=12u", "w=6u").replace("ng=4", "ng=2")),
                             ("ro_n.sp", N_INV_N, N_INV_N.replace("w=2u", "w=1u"))],
                   "weak": [("XRNP rn vin vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4",
                             "XRNP rn vin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2"),
                            ("XRNN rn vin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
                             "XRNN rn vin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")]},
    # rppd share
    "n_narrow": n_stage_width(0.22),
    "n_load": {"cells": [("ratioed_n.sp", N_LOAD, N_LOAD + "\nXM2 vdd vdd out vss sg13_lv_nmos w=0.15u l=0.5u ng=1")]},
    # other-device delay
    "nand_skew": {"cells": [("ro_n.sp", N_NAND_P, N_NAND_P.replace("w=4u", "w=8u").replace("ng=2", "ng=4")),
                            ("ro_p.sp", P_NAND_N, P_NAND_N.replace("w=4u", "w=8u").replace("ng=2", "ng=4")),
                            ("ro_p.sp", P_NAND_EN, P_NAND_EN.replace("w=4u", "w=8u").replace("ng=2", "ng=4"))]},
    "n_six": {"cells": [("ro_n.sp", "X5 a4 a5 vdd vgn vss ratioed_n",
                         "X5A a4 a45 vdd vgn vss ratioed_n\nX5 a45 a5 vdd vgn vss ratioed_n"),
                        ("ro_n.sp", N_INV_P, "* no reshaper inverter: the NAND reads a5"),
                        ("ro_n.sp", N_INV_N, ""),
                        ("ro_n.sp", N_NAND_P, N_NAND_P.replace(" b ", " a5 ")),
                        ("ro_n.sp", N_NAND_N, N_NAND_N.replace(" b ", " a5 "))],
              "weak": [("X5 a4 a5 vdd", "X5 a45* a5 vdd"),
                       ("XRNP rn vin vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4",
                        "XRNP rn vin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"),
                       ("XRNN rn vin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
                        "XRNN rn vin rx 0 sg13_lv_nmos w=2u l=0.13u ng=1\n"
                        "XRNN2 rx vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1")],
              "drop": {"ro_n": ["b"]}, "edges": {"ro_n": 1}},
    "p_six": {"cells": [("ro_p.sp", "X5 a4 a5 vdd vgp vss ratioed_p",
                         "X5A a4 a45 vdd vgp vss ratioed_p\nX5 a45 a5 vdd vgp vss ratioed_p"),
                        ("ro_p.sp", P_INV_P, "* no reshaper inverter: the NAND reads a5"),
                        ("ro_p.sp", P_INV_N, ""),
                        ("ro_p.sp", "XMNP1 a0 b vdd", "XMNP1 a0 a5 vdd"),
                        ("ro_p.sp", P_NAND_N, P_NAND_N.replace(" b ", " a5 "))],
              "weak": [("X5 a4 a5 vdd", "X5 a45* a5 vdd"),
                       ("XRPN rp vin 0 0 sg13_lv_nmos w=6u l=0.13u ng=2",
                        "XRPN rp vin rpx 0 sg13_lv_nmos w=4u l=0.13u ng=2\n"
                        "XRPN2 rpx vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2")],
              "drop": {"ro_p": ["b"]}, "edges": {"ro_p": 1}},
}
VARIANTS["n_six_rppd44"] = {**VARIANTS["n_six"],
                            "cells": VARIANTS["n_six"]["cells"] + VARIANTS["n_rppd44"]["cells"]}

# The own-device pull-up with a wider pull-down for the level, on 44 um strips for the power
VARIANTS["n_load_wide"] = {"cells": [("ratioed_n.sp", N_LOAD, N_LOAD.replace("l=38u", "l=44u")
                                      + "\nXM2 vdd vdd out vss sg13_lv_nmos w=0.15u l=0.5u ng=1")]
                           + n_stage_width(0.4)["cells"],
                           "weak": n_stage_width(0.4)["weak"]}

# The two changes that meet their budgets, together
VARIANTS["n_wide_p_rppd38"] = {"cells": VARIANTS["n_wide"]["cells"] + VARIANTS["p_rppd38"]["cells"],
                               "weak": VARIANTS["n_wide"]["weak"]}

# Both rings on six stages, N strips 44 um, P strips 38 um. The new stage's node gets 3.2 fF
# to vss, the mean of the inner nodes' extracted wiring (2.9 to 3.6 fF).
VARIANTS["six"] = {"cells": VARIANTS["n_six_rppd44"]["cells"] + VARIANTS["p_six"]["cells"]
                   + VARIANTS["p_rppd38"]["cells"],
                   "weak": VARIANTS["n_six"]["weak"] + VARIANTS["p_six"]["weak"][1:],
                   "drop": {"ro_n": ["b"], "ro_p": ["b"]}, "edges": {"ro_n": 1, "ro_p": 1},
                   "extra": {"ro_n": ["CWa45 a45 vss 3.2f"], "ro_p": ["CWa45 a45 vss 3.2f"]}}


def edit(text, old, new, where):
    """text with exactly one occurrence of old replaced; fails on none or several."""
    count = text.count(old)
    if count != 1:
        raise SystemExit(f"{where}: '{old}' found {count} times, need 1")
    return text.replace(old, new)


def with_wires(text, ring, drop=()):
    """A ring cell with the drawn core's wire capacitors added before its .ends; nets in drop
    are gone from the cell, so their wires are left out."""
    lines = [line for line in wires(ring) if not set(line.split()[1:3]) & set(drop)]
    if len(lines) < 10:
        raise SystemExit(f"{EXTRACTED}: only {len(lines)} wiring capacitors for {ring}")
    return edit(text, f".ends {ring}", "* extracted wiring\n" + "\n".join(lines) + f"\n.ends {ring}", ring)


def post_layout(text):
    """Every MOS line with pre_layout=0, as the extractor writes it: the kit's default (1) adds
    its own allowance for wiring to the device capacitances, and the wiring is added here."""
    return re.sub(r"(?m)^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 pre_layout=0", text)


def make_copy(name):
    """build/budgets/NAME: the cells with the variant's edits and the wire loads, and the
    scripts and bench the figures come from."""
    if name not in VARIANTS:
        raise SystemExit(f"no variant {name}; known: {' '.join(VARIANTS)}")
    variant = VARIANTS[name]
    cell_edits, weak_edits = variant.get("cells", []), variant.get("weak", [])
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    for sub in ("cells", "scripts", "benches"):
        (folder / sub).mkdir(parents=True)
    for path in (ROOT / "cells").glob("*.sp"):
        (folder / "cells" / path.name).write_text(path.read_text())
    for cell, old, new in cell_edits:
        target = folder / "cells" / cell
        target.write_text(edit(target.read_text(), old, new, f"{name}/{cell}"))
    for cell in ("ratioed_n", "ratioed_p", "ro_n", "ro_p"):
        target = folder / "cells" / f"{cell}.sp"
        target.write_text(post_layout(target.read_text()))
    for ring in PREFIX:
        target = folder / "cells" / f"{ring}.sp"
        text = with_wires(target.read_text(), ring, variant.get("drop", {}).get(ring, []))
        for line in variant.get("extra", {}).get(ring, []):
            text = edit(text, f".ends {ring}", f"{line}\n.ends {ring}", f"{name}/{ring}")
        target.write_text(text)
    for script in ("ring_analysis.py", "weak_stage.sh", "run_block.sh"):
        shutil.copy2(ROOT / "scripts" / script, folder / "scripts" / script)
    weak = folder / "scripts/weak_stage.sh"
    text = weak.read_text()
    for old, new in weak_edits:
        if old not in text:
            raise SystemExit(f"{name}/weak_stage.sh: '{old}' not found")
        text = text.replace(old, new)
    weak.write_text(text)
    shutil.copy2(ROOT / "benches/startup.sp", folder / "benches/startup.sp")
    return folder


def edge_lines(ring, edges=2, probe=""):
    """Measures of the loop's other-polarity and own-polarity edges between 50 % points, each
    from one edge of its input after 20 ns to the next edge of its output."""
    down, up = ("fall", "rise") if ring == "ro_n" else ("rise", "fall")
    other = [("a5", down, "b", up), ("b", down, "a0", up)] if edges == 2 else [("a5", down, "a0", up)]
    own = [("a5", up, "b", down), ("b", up, "a0", down)] if edges == 2 else [("a5", up, "a0", down)]
    lines = []
    for kind, pairs in (("other", other), ("own", own)):
        terms = []
        for k, (node_in, dir_in, node_out, dir_out) in enumerate(pairs):
            name = f"{kind}{k}"
            lines += [f"meas tran {name}_in when v(xdut.{probe}{node_in})=0.6 {dir_in}=1 td=20n",
                      f"meas tran {name}_out when v(xdut.{probe}{node_out})=0.6 {dir_out}=1 td=$&{name}_in"]
            terms.append(f"({name}_out - {name}_in)")
        lines.append(f"let {kind}_edge_ps = ({' + '.join(terms)})*1e12")
    lines.append("print other_edge_ps own_edge_ps")
    return "\n".join(lines)


def ring_deck(folder, ring, corner, sheet, seed=None, edges=2, core=EXTRACTED):
    """One ring alone at 27 C, 1.2 V: frequency over 10 periods, the supply's power and the
    loop's edges. folder None: the ring of the extracted core, the other ring held off."""
    mos = f"mos_{corner}" + ("_mismatch" if seed is not None else "")
    res = f"res_{sheet}" + ("_mismatch" if seed is not None else "")
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    if folder is None:
        side = ring[-1]
        ports = "en en_p out out_p" if side == "n" else "en_n en out_n out"
        held = "en_p" if side == "n" else "en_n"
        dut = f".include {core}\nvheld {held} 0 0\nXdut {ports} vdd 0 ro_pair"
        probe = f"x{side}_"
    else:
        dut = f".include {folder}/cells/{ring}.sp\nXdut en out vdd 0 {ring}"
        probe = ""
    return f"""* {ring} {corner} {sheet} {seed}
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib cap_typ
{seed_line}.temp 27
{dut}
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 1.2
ven en 0 pwl(0 0 1n 0 1.2n 1.2)
Xld y out vdd 0 sg13g2_inv_1
.tran 2p 40n
.control
run
meas tran t1 when v(out)=0.6 rise=10
meas tran t2 when v(out)=0.6 rise=20
meas tran iavg avg i(vdd) from=t1 to=t2
let f = 10/(t2-t1)
let p_uw = -iavg*1.2e6
print f p_uw
{edge_lines(ring, edges, probe)}
.endc
.end
"""


def values(text, names, where):
    """The named figures printed as 'name = value'; fails if one is missing."""
    found = dict(re.findall(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+\d.eE]+)(?:\s|$)", text))
    missing = [n for n in names if n not in found]
    if missing:
        raise SystemExit(f"{where}: no {' '.join(missing)} printed")
    return {n: float(found[n]) for n in names}


def run_ring(folder, ring, corner, sheet, seed=None, edges=2, work=None, core=EXTRACTED):
    name = f"{ring}_{corner}_{sheet}_{seed}"
    work = (work or folder) / "runs" / name
    work.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                     + "".join(f"osdi {p}\n" for p in osdi))
    (work / "deck.sp").write_text(ring_deck(folder, ring, corner, sheet, seed, edges, core))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    return (ring, sheet, seed), values(done.stdout, ["f", "p_uw", "other_edge_ps", "own_edge_ps"], str(work))


def run_script(folder, log, command):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{log}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{folder.name}: {' '.join(command)} failed:\n{done.stderr[-2000:]}")
    return done.stdout


def analysis_figures(text):
    """Per ring: f at each corner (GHz), edge_ps and r_share at tt, r_share range, S/F, sel, sep."""
    out = {}
    for ring in ("ro_n", "ro_p"):
        rows = re.findall(rf"(?m)^{ring}  (\w+)\s+([\d.]+)\s+\d+\s+([-\d.na]+)\s+([-\d.]+)$", text)
        if len(rows) != 5:
            raise SystemExit(f"analysis: {len(rows)} corner rows for {ring}, need 5")
        summary = re.search(rf"(?m)^{ring}: S/F ([-\d.]+), other_ps ([-+\d.]+) .* sel ([-\d.]+), sep_pct ([-\d.]+)$", text)
        if not summary:
            raise SystemExit(f"analysis: no summary line for {ring}")
        f = {c: float(v) for c, v, _, _ in rows}
        shares = [float(r) for _, _, _, r in rows]
        out[ring] = {"f": f, "edge_ps": float(rows[0][2]), "r_tt": shares[0], "r_min": min(shares),
                     "r_max": max(shares), "s_over_f": float(summary[1]), "other_ps": float(summary[2]),
                     "sel": float(summary[3]), "sep_pct": float(summary[4])}
    return out


def spread(samples):
    """sigma/mean of a list of values, percent (sample sigma, n - 1)."""
    if len(samples) < 2:
        raise SystemExit("mismatch: fewer than two samples")
    mean = sum(samples) / len(samples)
    var = sum((s - mean) ** 2 for s in samples) / (len(samples) - 1)
    return 100 * var ** 0.5 / mean


def resolution(f, sigma_pct):
    """Smallest distance of a skewed corner's frequency from tt's, in mismatch sigmas."""
    return min(abs(f[c] - f["tt"]) for c in ("ss", "ff", "sf", "fs")) / (sigma_pct / 100 * f["tt"])


def measure(name, jobs, samples):
    folder = make_copy(name)
    print(f"{name}: analysis (34 ring runs, {jobs} at once)", flush=True)
    fig = analysis_figures(run_script(folder, "analysis", ["python3", "scripts/ring_analysis.py", "--jobs", str(jobs)]))
    print(f"{name}: weak stage, level crossing, rppd and power runs", flush=True)
    work = [(r, "tt", s, None) for r in ("ro_n", "ro_p") for s in ("typ", "bcs", "wcs")]
    work += [(r, "tt", "typ", k) for r in ("ro_n", "ro_p") for k in range(1, samples + 1)]
    with cf.ThreadPoolExecutor(jobs) as pool:
        weak = pool.submit(run_script, folder, "weak", ["bash", "scripts/weak_stage.sh"])
        level = pool.submit(run_script, folder, "level", ["bash", "scripts/run_block.sh", "benches/startup.sp",
                                                 "ss", "1.08", "125", "bcs"])
        edges = VARIANTS[name].get("edges", {})
        rings = dict(pool.map(lambda w: run_ring(folder, *w, edges=edges.get(w[0], 2)), work))
        weak, level = weak.result(), level.result()
    weak_v = values(weak, ["vol_a5_n", "voh_a5_p", "vm_n", "vm_p", "vol_n"], "weak_stage")
    level_v = values(level, ["vol_n", "vdd_minus_voh_p", "vol_a5_n", "voh_a5_p"], "level crossing")
    lines = [f"variant {name}"]
    for ring, side in (("ro_n", "n"), ("ro_p", "p")):
        a = fig[ring]
        typ = rings[(ring, "typ", None)]["f"]
        shifts = [100 * (rings[(ring, s, None)]["f"] / typ - 1) for s in ("bcs", "wcs")]
        lines += [f"{side}_f_ghz = {a['f']['tt']:.4f}",
                  f"{side}_code = {a['f']['tt'] * 640:.0f}",
                  f"{side}_s_over_f = {a['s_over_f']:.2f}",
                  f"{side}_sel = {a['sel']:.2f}",
                  f"{side}_sep_pct = {a['sep_pct']:.2f}",
                  f"{side}_edge_ps = {a['edge_ps']:.1f}",
                  f"{side}_other_ps = {a['other_ps']:.1f}",
                  f"{side}_r_tt = {a['r_tt']:.2f}",
                  f"{side}_r_min = {a['r_min']:.2f}",
                  f"{side}_r_max = {a['r_max']:.2f}",
                  f"{side}_rppd_bcs_pct = {shifts[0]:+.2f}",
                  f"{side}_rppd_wcs_pct = {shifts[1]:+.2f}",
                  f"{side}_power_uw = {rings[(ring, 'typ', None)]['p_uw']:.1f}",
                  f"{side}_other_edges_ps = {rings[(ring, 'typ', None)]['other_edge_ps']:.1f}",
                  f"{side}_own_edges_ps = {rings[(ring, 'typ', None)]['own_edge_ps']:.1f}"]
        if samples:
            sigma = spread([rings[(ring, "typ", k)]["f"] for k in range(1, samples + 1)])
            lines += [f"{side}_sigma_pct = {sigma:.3f}",
                      f"{side}_resolution = {resolution(a['f'], sigma):.2f}"]
    lines += [f"weak_vol_a5_n = {weak_v['vol_a5_n']:.3f}",
              f"weak_vdd_minus_voh_a5_p = {1.08 - weak_v['voh_a5_p']:.3f}",
              f"weak_margin_n = {weak_v['vm_n'] - weak_v['vol_a5_n']:.3f}",
              f"weak_margin_p = {weak_v['voh_a5_p'] - weak_v['vm_p']:.3f}",
              f"level_vol_n = {level_v['vol_n']:.3f}",
              f"level_vdd_minus_voh_p = {level_v['vdd_minus_voh_p']:.3f}",
              f"level_vol_a5_n = {level_v['vol_a5_n']:.3f}",
              f"level_vdd_minus_voh_a5_p = {1.08 - level_v['voh_a5_p']:.3f}"]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)


def p_strips_38(text):
    """The extracted core with the P ring's five load strips 38 um long instead of 40 um."""
    out, count = re.subn(r"(?m)^(X\S+ xp_a\d vss vss rppd l=)40u", r"\g<1>38u", text)
    if count != 5:
        raise SystemExit(f"extracted core: {count} P load strips, need 5")
    return out


def reference(jobs):
    """Both rings of the extracted core at tt, the figures the copies are compared with, and
    the P ring with its strips shortened in the extracted netlist (wiring unchanged)."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"no extracted core at {EXTRACTED}")
    folder = OUT / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    short = folder / "ro_pair_p38.spice"
    short.write_text(p_strips_38(EXTRACTED.read_text()))
    print("extracted: both rings at tt, and the P ring on 38 um strips", flush=True)
    work = [("ro_n", EXTRACTED, folder), ("ro_p", EXTRACTED, folder), ("ro_p", short, folder / "p38")]
    with cf.ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(lambda w: run_ring(None, w[0], "tt", "typ", work=w[2], core=w[1])[1], work))
    lines = ["variant extracted"]
    for (ring, _, where), r in zip(work, runs):
        side = ring[-1] + ("_p38" if where.name == "p38" else "")
        lines += [f"{side}_f_ghz = {r['f'] / 1e9:.4f}", f"{side}_power_uw = {r['p_uw']:.1f}",
                  f"{side}_other_edges_ps = {r['other_edge_ps']:.1f}",
                  f"{side}_own_edges_ps = {r['own_edge_ps']:.1f}"]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--extracted", action="store_true",
                        help="first run both rings of the extracted core at tt in the same deck")
    parser.add_argument("variants", nargs="*")
    args = parser.parse_args()
    if args.extracted:
        reference(args.jobs)
    for name in args.variants:
        measure(name, args.jobs, args.samples)


if __name__ == "__main__":
    sys.exit(main())
