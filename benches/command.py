"""Shared steps of the command benches: decks from the corner's header and cells, ngspice runs."""

import os
import re
import subprocess
import sys

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILED = re.compile(r"^(Error|ERROR)|error:|Timestep too small|simulation\(s\) aborted", re.M)


def read(path, what):
    if not path or not os.path.isfile(path):
        raise MeasureError(f"{what} '{path}' is not a file")
    with open(path) as f:
        return f.read()


def corner_files():
    """(header, netlist) text of this corner, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    return (read(os.environ.get("SIGNOFF_HEADER"), "SIGNOFF_HEADER"),
            read(os.environ.get("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"))


def top_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def replace_once(text, pattern, new, what):
    """text with the one line matching pattern replaced by new; fails on none or several."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if re.search(pattern, line)]
    if len(hits) != 1:
        raise MeasureError(f"header has {len(hits)} {what} lines, need 1")
    lines[hits[0]] = re.sub(pattern, new, lines[hits[0]])
    return "\n".join(lines) + "\n"


def at(header, vdd=None, temp=None):
    """The header moved to another supply and temperature."""
    if vdd is not None:
        header = replace_once(header, r"^\.param vdd=\S+", f".param vdd={vdd}", "supply")
    if temp is not None:
        header = replace_once(header, r"^\.temp \S+", f".temp {temp}", "temperature")
    return header


def mismatch(header, seed):
    """The header with the MOS and rppd models' mismatch switched on, and a fixed seed."""
    header = replace_once(header, r"cornerMOSlv\.lib mos_(tt|ss|ff|sf|fs)$",
                          r"cornerMOSlv.lib mos_\1_mismatch", "low-voltage MOS corner")
    header = replace_once(header, r"cornerRES\.lib res_(typ|bcs|wcs)$",
                          r"cornerRES.lib res_\1_mismatch", "rppd corner")
    return replace_once(header, r"seed=\d+", f"seed={seed}", "seed")


def deck(header, netlist, bench, title):
    """A bench deck on this corner's header and cells: its own .include lines dropped."""
    body = read(os.path.join(ROOT, bench), bench).replace("$ROOT", ROOT).splitlines()
    body = [line for line in body[1:] if not line.lower().startswith(".include")]
    return "\n".join([f"* {title}", header.rstrip("\n"), netlist.rstrip("\n")] + body) + "\n"


def spiceinit(folder):
    """One thread and the kit's compiled device models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/osdi")
    if not os.path.isdir(osdi):
        raise MeasureError(f"no compiled device models under {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in sorted(os.listdir(osdi)):
            if name.endswith(".osdi"):
                f.write(f"osdi {os.path.join(osdi, name)}\n")


def ngspice(folder, text, name):
    """Run one deck in folder; its log text, or MeasureError when the run failed."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    print(f"{name}: running {folder}", file=sys.stderr, flush=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = read(os.path.join(folder, "run.log"), "ngspice log")
    if rc != 0 or FAILED.search(text):
        raise MeasureError(f"ngspice failed in {folder} (exit {rc}); see its run.log")
    return text


def icarus(folder, top, sources, defs=(), flags=(), log=None):
    """Compile top from sources (paths under the project) with Icarus and run it in folder;
    (exit code, standard output), the output also written to log in folder when given."""
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, f"{top}.vvp")
    build = subprocess.run(["iverilog", "-g2012", *flags, "-s", top, "-o", vvp, *defs]
                           + [os.path.join(ROOT, str(s)) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    if log:
        with open(os.path.join(folder, log), "w") as f:
            f.write(run.stdout + run.stderr)
    return run.returncode, run.stdout
