"""Whole-circuit decks from the bench files, and the ngspice runner that the command benches share."""

import re
import subprocess

USAGE = {"Total analysis time (seconds)": "cpu_s", "Transient timepoints": "points",
         "Rejected timepoints": "rejected", "Transient iterations": "iterations"}


def body(bench, root):
    """The bench deck without its title, includes and .end, with its .inc files written out."""
    lines = (root / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    text = []
    for line in lines:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and include[1].endswith(".inc"):
            text += (root / "benches" / include[1]).read_text().splitlines()
        elif include or line.strip().lower() == ".end":
            continue
        else:
            text.append(line)
    return re.sub(r"\$ROOT\b", str(root), "\n".join(text))


def whole_deck(title, root, text, header, netlist):
    """A deck of the whole circuit: the corner's header, the cells, the top netlist and a bench body."""
    top = (root / "cells" / "varpwm.spice").read_text()
    return f"* {title}\n{header}\n.include {netlist}\n{top}\n{text}\n.end\n"


def run_deck(folder, name, text):
    """Write NAME.sp into folder, run it in ngspice and keep its output as NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


def usage(text):
    """CPU seconds, timepoints, rejections and iterations from the output of rusage."""
    values = {}
    for label, name in USAGE.items():
        match = re.search(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)", text)
        if not match:
            raise ValueError(f"no '{label}' in the rusage output")
        values[name] = float(match[1])
    return values


def ran_to_end(done):
    """Whether an ngspice run from run_deck exited cleanly without a stop, which it writes to stderr."""
    return done.returncode == 0 and stopped_at(done.stdout + done.stderr) is None


def stopped_at(text):
    """Time in seconds at which ngspice gave up with 'timestep too small', or None if it did not."""
    halted = re.search(r"(?i)timestep too small; time = (\S+?),", text)
    return float(halted[1]) if halted else None
