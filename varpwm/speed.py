"""CPU seconds per simulated microsecond of the whole circuit, idle and with the test counter, after settling."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .post import MEASURE

SPAN = 20e-6                       # measured after settling
BENCHES = ("idle", "count")
FIGURES = {"Total analysis time (seconds)": "cpu_s", "Transient timepoints": "points",
           "Rejected timepoints": "rejected", "Transient iterations": "iterations"}


def body(bench, root):
    """The bench deck without its title, includes and .end, with board.inc written out."""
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


def paused(text, stop):
    """The deck's control section replaced by a run that pauses at the end of settling and again at stop."""
    text = re.sub(r"(?ims)^\.control.*?^\.endc", "", text)
    text = re.sub(r"(?im)^\.tran\s+(\S+)\s+\S+", lambda match: f".tran {match[1]} {stop:.6g}", text)
    return text + f"""
.control
stop when time > {MEASURE:.6g}
run
echo "== settled"
rusage time tranpoints rejected traniter
delete all
resume
echo "== end"
rusage time tranpoints rejected traniter
.endc
"""


def parse(log):
    """Figures at the two pauses, as {figure: (at settling, at the end)}."""
    parts = re.split(r"(?m)^== (settled|end)\s*$", log)
    if len(parts) != 5:
        raise ValueError("the run did not reach both pauses")
    found = []
    for part in (parts[2], parts[4]):
        values = {}
        for label, name in FIGURES.items():
            match = re.search(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)", part)
            if not match:
                raise ValueError(f"no '{label}' in the rusage output")
            values[name] = float(match[1])
        found.append(values)
    return {name: (found[0][name], found[1][name]) for name in FIGURES.values()}


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    failed = False
    for bench in BENCHES:
        done = run_deck(folder, f"speed_{bench}",
                        whole_deck(f"speed of {bench}", root, paused(body(bench, root), MEASURE + SPAN), header, netlist))
        try:
            figures = parse(done.stdout)
        except ValueError as error:
            print(f"speed: {bench}: {error}; see {folder / f'speed_{bench}.log'}", file=sys.stderr)
            failed = True
            continue
        span_us = SPAN * 1e6
        cpu, points, rejected, iterations = (after - before for before, after in
                                             (figures[name] for name in ("cpu_s", "points", "rejected", "iterations")))
        print(f"{bench}_s_per_us = {cpu / span_us:.4g}")
        print(f"{bench}_points_per_us = {points / span_us:.4g}")
        print(f"{bench}_rejected_per_us = {rejected / span_us:.4g}")
        print(f"{bench}_iterations_per_point = {iterations / max(points, 1):.4g}")
        print(f"{bench}_settling_cpu_s = {figures['cpu_s'][0]:.4g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
