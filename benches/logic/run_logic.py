"""Logic bench: the controller's self-checking bench and reset test in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CTRL = "rtl/codmon_ctrl.sv"
MODEL = ["model/codmon_table.sv", "model/codmon_model.sv"]

# Top module, sources and the count that it prints
BENCHES = [
    ("ctrl_tb", [CTRL] + MODEL + ["benches/logic/ctrl_tb.sv"], "failures"),
    ("reset_tb", [CTRL, "benches/logic/reset_tb.sv"], "reset_unknowns"),
]


class LogicError(Exception):
    pass


def count(text, name):
    """The one count that a simulation printed as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"{name}\b", line.strip())]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} '{name}' lines in the output, need 1")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def simulate(folder, top, sources, name, root=ROOT):
    """Compile and run one bench; its count, or LogicError when either step fails."""
    vvp = os.path.join(folder, f"{top}.vvp")
    paths = [os.path.join(root, s) for s in sources]
    print(f"logic: compiling {top}", file=sys.stderr, flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", vvp] + paths,
                           capture_output=True, text=True)
    sys.stderr.write(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicError(f"{top} did not compile (iverilog exit {built.returncode})")

    print(f"logic: running {top}", file=sys.stderr, flush=True)
    output = []
    with subprocess.Popen(["vvp", "-n", vvp], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as run:
        for line in run.stdout:
            sys.stderr.write(line)
            output.append(line)
    text = "".join(output)
    with open(os.path.join(folder, f"{top}.log"), "w") as f:
        f.write(text)
    if run.returncode != 0:
        raise LogicError(f"{top} stopped with exit {run.returncode}")
    return count(text, name)


def main(benches=BENCHES, root=ROOT):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    return [f"{name} = {simulate(folder, top, sources, name, root)}"
            for top, sources, name in benches]


def run(benches=BENCHES, root=ROOT):
    """Print every figure and return 0, or print none and return 1 when any bench failed."""
    try:
        figures = main(benches, root)
    except (LogicError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(run())
