"""Robustness sweep: long idle and bridge runs with the benches' own solver settings, and the table of every run."""

import json
import os
import re
import sys
from pathlib import Path

from .deck import body, run_deck, stopped_at, usage, whole_deck

STOP = {"idle": 41e-6, "bridge": 100e-6}
TRAN = {"idle": ".tran 1n {stop} 0 5n", "bridge": ".tran 20p {stop} 0 1n"}


class SweepError(Exception):
    pass


def long_deck(bench, root, header, netlist):
    """The bench deck run once to STOP, with the run's cost printed at its end or at its stop."""
    text = re.sub(r"(?ims)^\.control.*?^\.endc", "", body(bench, root))
    text = re.sub(r"(?im)^\.tran\s.*$", "", text)
    text += "\n" + TRAN[bench].format(stop=f"{STOP[bench]:.6g}")
    text += "\n.control\nrun\nrusage time tranpoints rejected traniter\n.endc\n"
    title = f"robustness sweep, {bench}"
    if bench == "bridge":
        return f"* {title}\n{header}\n.include {netlist}\n{text}\n.end\n"
    return whole_deck(title, root, text, header, netlist)


def setting(deck):
    """The solver setting that a deck runs with, read from the deck itself."""
    options = " ".join(re.findall(r"(?im)^\.options?\s+(.*)$", deck))
    options = re.sub(r"\bseed=\S+\s*", "", options).strip()
    marks = (("step hint", r"(?im)^bhint\s"), ("cosine hint", r"(?im)^bhint_cos\s"),
             ("edge probes", r"(?im)^abridge_guard\s"))
    aids = [name for name, pattern in marks if re.search(pattern, deck)]
    return ", ".join([options or "defaults", *aids])


def core(netlist):
    """How the netlist holds pwm_core: 'extracted', 'schematic', or '-' where it holds none."""
    match = re.search(r"(?im)^(.*)\n\.subckt\s+pwm_core\b", netlist)
    if not match:
        return "-"
    return "extracted" if "extracted" in match[1].lower() else "schematic"


def parse(log, stop):
    """End time, whether the run stopped, and its cost, from an ngspice log."""
    try:
        cost = usage(log)
    except ValueError as error:
        raise SweepError(str(error)) from None
    halted = stopped_at(log)
    if halted is not None:
        end, stopped = halted, True
    elif re.search(r"(?im)^\s*(error|fatal)", log):
        raise SweepError("ngspice reported an error other than a stop")
    else:
        end, stopped = stop, False
    span_us = end * 1e6
    return {"end_us": span_us, "stopped": stopped, "points_per_us": cost["points"] / span_us,
            "iterations_per_us": cost["iterations"] / span_us, "rejected_per_us": cost["rejected"] / span_us,
            "cpu_s_per_us": cost["cpu_s"] / span_us}


def run(bench):
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = long_deck(bench, root, header, netlist)
    done = run_deck(folder, f"sweep_{bench}", deck)
    try:
        figures = parse(done.stdout + done.stderr, STOP[bench])
    except SweepError as error:
        sys.exit(f"sweep: {bench}: {error}; see {folder / f'sweep_{bench}.log'}")
    record = {"bench": bench, "setting": setting(deck), "corner": os.environ.get("SIGNOFF_CORNER", "?"),
              "core": core(Path(netlist).read_text()),
              "sample": os.environ.get("SIGNOFF_SEED", "") if "_mismatch" in header else "", **figures}
    (folder / "sweep.json").write_text(json.dumps(record, indent=1))
    for name in ("end_us", "points_per_us", "iterations_per_us", "rejected_per_us", "cpu_s_per_us"):
        print(f"{name} = {figures[name]:.5g}")
    if figures["stopped"]:
        sys.exit(f"sweep: {bench} stopped at {figures['end_us']:.3f} us")


# TABLE

def row(record):
    outcome = f"stop at {record['end_us']:.2f}" if record["stopped"] else f"end at {record['end_us']:.0f}"
    return [record["bench"], record["corner"], record["sample"] or "-", record["core"], outcome, f"{record['points_per_us']:.0f}",
            f"{record['iterations_per_us']:.0f}", f"{record['cpu_s_per_us']:.1f}"]


def table(records):
    """An RST grid table of the runs, a section for each setting."""
    head = ["bench", "corner", "sample", "pwm_core", "us", "points/us", "iterations/us", "CPU s/us"]
    sections = {}
    for record in records:
        sections.setdefault(record["setting"], []).append(row(record))
    text = []
    for name, rows in sections.items():
        rows.sort(key=lambda cells: (cells[0], cells[1], int(cells[2]) if cells[2].isdigit() else 0))
        widths = [max(len(cells[n]) for cells in [head, *rows]) for n in range(len(head))]
        rule = "  ".join("=" * width for width in widths)
        lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in rows]
        stops = sum(cells[4].startswith("stop") for cells in rows)
        text += [name, "-" * len(name), "", f"{len(rows)} runs, {stops} stopped.", "", rule, *lines[1:], rule, ""]
    return "\n".join(text)


def write_table(folders, target):
    records = [json.loads(path.read_text()) for folder in folders for path in sorted(Path(folder).rglob("sweep.json"))]
    expected = [path for folder in folders for path in Path(folder).rglob("command.log")]
    if not records or len(records) < len(expected):
        missing = len(expected) - len(records)
        sys.exit(f"sweep: {missing} of {len(expected)} runs left no record; read their command.log")
    intro = ("Long runs of the whole circuit (idle deck, 41 us with EN at 1 us) and of the bridge bench (100 us), "
             "one ngspice thread each, with pwm_core extracted from its layout or as its schematic as the table "
             "says. This file is generated by `make sweep` (varpwm/sweep.py) from "
             "its runs, and every run is listed, stopped ones too. Points, iterations and CPU seconds are counted a "
             "simulated microsecond over the whole run. The CPU seconds depend on the machine's load and the "
             "points and iterations do not.")
    title = "Robustness sweep"
    Path(target).write_text(f"{title}\n{'=' * len(title)}\n\n{intro}\n\n{table(records)}")


def main(argv):
    if len(argv) == 1 and argv[0] in STOP:
        run(argv[0])
    elif len(argv) >= 3 and argv[0] == "table":
        write_table(argv[1:-1], argv[-1])
    else:
        sys.exit("usage: python3 -m varpwm.sweep {idle|bridge} | table FOLDER... TARGET")


if __name__ == "__main__":
    main(sys.argv[1:])
