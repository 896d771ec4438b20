"""CPU seconds, timepoints and Newton iterations per simulated microsecond of the whole circuit after settling."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .deck import body, run_deck, stopped_at, usage, whole_deck
from .post import MEASURE

SPAN = 20e-6                       # measured after settling

# LANDED SETTINGS
# The benches as they stood before the step hint: digital probes on the comparator output and the
# legs put a timepoint on every edge, and as XSPICE devices they cut trtol to 1. The whole-circuit
# solver option that came after the hint (KLU) goes too.
PROBES = """abridge_guard [xdut.cmp outp outn] [guard_cmp guard_outp guard_outn] guard_bridge
.model guard_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)"""


def landed(text):
    text = re.sub(r"(?im)^[bc]hint\w*\s.*\n(\+.*\n)*", "", text)
    text = re.sub(r"(?im)^\.options?\s+klu\s*\n", "", text)
    return text + "\n" + PROBES + "\n.option xtrtol=1\n"


RUNS = {"idle_landed": ("idle", landed), "idle": ("idle", None), "count": ("count", None)}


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
    halted = stopped_at(log)
    if halted is not None:
        raise ValueError(f"the run stopped at {halted * 1e6:.3f} us")
    parts = re.split(r"(?m)^== (settled|end)\s*$", log)
    if len(parts) != 5:
        raise ValueError("the run did not reach both pauses")
    settled, end = usage(parts[2]), usage(parts[4])
    return {name: (settled[name], end[name]) for name in settled}


def per_us(figures):
    """Cost a simulated microsecond between the two pauses."""
    span_us = SPAN * 1e6
    cpu, points, rejected, iterations = (after - before for before, after in
                                         (figures[name] for name in ("cpu_s", "points", "rejected", "iterations")))
    return {"s_per_us": cpu / span_us, "points_per_us": points / span_us, "rejected_per_us": rejected / span_us,
            "iterations_per_us": iterations / span_us, "iterations_per_point": iterations / max(points, 1),
            "settling_cpu_s": figures["cpu_s"][0]}


def figures_of(result):
    """Cost a simulated microsecond from a finished ngspice run; ngspice writes a stop to stderr."""
    return per_us(parse(result.stdout + result.stderr))


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    def start(name):
        bench, change = RUNS[name]
        text = body(bench, root)
        text = paused(change(text) if change else text, MEASURE + SPAN)
        return run_deck(folder, f"speed_{name}", whole_deck(f"speed of {name}", root, text, header, netlist))

    with ThreadPoolExecutor(len(RUNS)) as pool:
        done = dict(zip(RUNS, pool.map(start, RUNS)))
    failed = False
    for name, result in done.items():
        try:
            figures = figures_of(result)
        except ValueError as error:
            print(f"speed: {name}: {error}; see {folder / f'speed_{name}.log'}", file=sys.stderr)
            failed = True
            continue
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.4g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
