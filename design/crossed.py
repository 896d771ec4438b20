#!/usr/bin/env python3

import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/crossed.toml"
SPEC_FILES = ["signoff/varpwm.toml", "signoff/varpwm.limits.toml"]
LOCKED = "signoff/varpwm.limits.toml"
OUT = Path("build/signoff/crossed")
NOTE = Path("doc/crossed_corners.rst")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")


@dataclass
class Limit:
    low: float = -math.inf
    high: float = math.inf
    unit: str = ""

    def words(self):
        if self.low == self.high:
            return f"exactly {self.low:g}"
        if self.low > -math.inf and self.high < math.inf:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low > -math.inf else f"at most {self.high:g}"


@dataclass
class Run:
    bench: str
    corner: str
    started: datetime
    finished: datetime
    cpu_s: float
    fault: str = ""
    values: dict = field(default_factory=dict)
    version: str = ""


# CONFIGURATION

def load(path):
    return tomllib.loads((ROOT / path).read_text())


def limits(benches):
    table = {}
    for path in SPEC_FILES:
        for row in load(path).get("spec", []):
            bench = row["figure"].partition(".")[0]
            # A stretch row gates nothing, and a row with its own corners is stated at those alone.
            if bench not in benches or row.get("stretch") or "corners" in row:
                continue
            limit = table.setdefault(row["figure"], Limit(unit=row.get("unit", "")))
            limit.low = max(limit.low, row.get("min", -math.inf))
            limit.high = min(limit.high, row.get("max", math.inf))
    return dict(sorted(table.items(), key=lambda item: benches.index(item[0].partition(".")[0])))


# SIMULATION

def printed(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := PRINTED.match(line):
            number = re.fullmatch(rf"({NUMBER})(?:,-?0\.0*e\+00)?", match[2])
            found.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return {name: None if any(map(math.isnan, numbers)) else (min(numbers), max(numbers))
            for name, numbers in found.items()}


def simulate(bench, corner):
    folder = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    started = datetime.now()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()

    # Reap the child here to get its own CPU time, which includes ngspice under it.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run = Run(bench, corner, started, datetime.now(), usage.ru_utime + usage.ru_stime)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(output)
    run.version = version(ROOT / folder / "spec" / bench / corner)

    summary = next((line.split(": ", 1)[1] for line in output.splitlines()
                    if line.startswith(f"{bench} {corner}: ")), "")
    if process.returncode != 0 or not summary:
        last = [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
        run.fault = summary or last[0]
        return run
    if summary.startswith("no line"):
        run.fault = summary
        return run

    # The summary line stops after 30 names, so read every figure from the run's log as signoff does.
    run.values = printed(ROOT / folder / "spec" / bench / corner / "run.log")
    return run


def version(folder):
    # The deck repeats the corner's .param lines after its body, so drop every line of the header.
    try:
        deck = (folder / "run.sp").read_text().splitlines()
        netlist = (folder / "cells.spice").read_bytes()
    except FileNotFoundError:
        return ""
    split = deck.index(".include cells.spice") + 1 if ".include cells.spice" in deck else 0
    body = [line for line in deck[split:] if line not in deck[:split]]
    return hashlib.sha1(netlist + "\n".join(body).encode()).hexdigest()[:8]


def reread():
    runs = {}
    with open(ROOT / OUT / "runs.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            bench, corner = line["bench"], line["corner"]
            folder = ROOT / OUT / f"{bench}.{corner}" / "spec" / bench / corner
            run = Run(bench, corner, datetime.fromisoformat(line["started"]), datetime.fromisoformat(line["finished"]),
                      float(line["cpu_s"]), line["fault"], version=version(folder))
            if not run.fault:
                run.values = printed(folder / "run.log")
            runs[bench, corner] = run
    return runs


# JUDGEMENT

def judge(value, limit):
    if value is None:
        return False
    low, high = value
    if low < limit.low or high > limit.high:
        return False
    # Signoff fails a lone maximum that is met only by a negative value.
    return not (limit.low == -math.inf and low < 0)


def shown(value, limit):
    low, high = value
    if low == high:
        return f"{low:.4g}"
    if limit.low == -math.inf:
        return f"{high:.4g}"
    if limit.high == math.inf:
        return f"{low:.4g}"
    return f"{low:.4g}..{high:.4g}"


def cells(runs, table, corners):
    grid, misses = {}, []
    for figure, limit in table.items():
        bench, _, name = figure.partition(".")
        for corner in corners:
            run = runs[bench, corner]
            if run.fault:
                text, miss = "failed", "the run failed"
            elif run.values.get(name) is None:
                text, miss = "none", "no value was printed"
            else:
                text = shown(run.values[name], limit)
                miss = "" if judge(run.values[name], limit) else f"{text} {limit.unit}".strip()
            grid[figure, corner] = f"**{text}**" if miss else text
            if miss:
                misses.append((figure, corner, miss, limit))
    return grid, misses


# NOTE

def wrap(line):
    if line.startswith("=") or not line or "\n" in line:
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, 100, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def simple_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = lambda line: " ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *map(text, rows), rule])


def corner_words(corner):
    passives = [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    typical = "res, cap and hbt typical" if not passives else ", ".join(passives) + ", the rest typical"
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, {typical}"


def tree():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches"], cwd=ROOT,
                             capture_output=True, text=True)
    paths = sorted(line[3:] for line in changed.stdout.splitlines())
    return commit.stdout.strip() or "an unknown commit", paths


def changes(runs, corners):
    lines = []
    for bench in dict.fromkeys(bench for bench, _ in runs):
        ordered = sorted((run for run in runs.values() if run.bench == bench), key=lambda run: run.started)
        groups = {}
        for run in ordered:
            groups.setdefault(run.version, []).append(run.corner)
        if len(groups) > 1:
            words = [", ".join(names) for names in groups.values()]
            lines += [f"The {bench} netlist or testbench changed while its runs went on, so the runs fall into "
                      f"{len(groups)} versions, in this order: " + "; ".join(f"({number}) {names}" for number, names
                                                                          in enumerate(words, 1)) + ".", ""]
    return lines


def write_note(config, table, runs, grid, misses, checkout):
    corners = [corner["name"] for corner in config["corner"]]
    locked = ", ".join(corner["name"] for corner in load(LOCKED)["corner"])
    commit, changed = checkout
    started = min(run.started for run in runs.values())
    finished = max(run.finished for run in runs.values())
    cpu_minutes = sum(run.cpu_s for run in runs.values()) / 60
    failed = [run for run in runs.values() if run.fault]

    lines = ["Crossed corners", "===============", "",
             f"The locked corners ({locked}) move process, supply and temperature together. We also run "
             f"every block testbench once at {len(corners)} crossed corners, where they move apart, to see "
             "how much margin each block keeps there. These corners are not sign-off corners and are not "
             "run in CI. Every run is on the schematic, and the PVDD parameter always equals VDD.", ""]
    lines += [f"- {corner['name']}: {corner_words(corner)}" for corner in config["corner"]]
    lines += ["",
              "The limits are those of the rows in ``signoff/varpwm.toml`` and ``signoff/varpwm.limits.toml`` "
              "whose figure the bench prints. Where a bench prints a figure more than once, the table gives "
              "the value nearest its limit. Values in bold miss the limit.", "",
              f"``make crossed`` runs ``design/crossed.py`` with ``{CONFIG}``. The runs below took "
              f"{cpu_minutes:.0f} CPU minutes from {started:%Y-%m-%d %H:%M} to {finished:%H:%M}, on commit "
              f"{commit}" + (f" with local changes in {', '.join(f'``{path}``' for path in changed)}." if changed
                             else "."), ""]

    header = ["Figure", "Limit", "Unit", *corners]
    rows = [[f"``{figure}``", limit.words(), limit.unit, *(grid[figure, corner] for corner in corners)]
            for figure, limit in table.items()]
    lines += changes(runs, corners)
    lines += [simple_table(header, rows), "", "Misses", "------", ""]
    if misses:
        lines += [f"- ``{figure}`` at {corner}: {miss}, limit {limit.words()} {limit.unit}".rstrip()
                  for figure, corner, miss, limit in misses]
    else:
        lines += ["Every figure met its limit at every crossed corner."]
    lines += ["", "Failed runs", "-----------", ""]
    if failed:
        lines += [f"- {run.bench} at {run.corner}: {run.fault}" for run in failed]
    else:
        lines += ["Every run printed its figures."]
    (ROOT / NOTE).write_text("\n".join(map(wrap, lines)) + "\n")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossed corners.")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time (default 2)")
    parser.add_argument("--note-only", action="store_true", help="rewrite the note from the last runs")
    parser.add_argument("--bench", action="append", default=[], help="rerun only this bench, keep the last runs of the others")
    args = parser.parse_args()

    config = load(CONFIG)
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]
    table = limits(benches)
    record = ROOT / OUT / "checkout.txt"
    if args.note_only:
        commit, *changed = record.read_text().splitlines()
        checkout = commit, changed
    else:
        checkout = tree()
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text("\n".join([checkout[0], *checkout[1]]) + "\n")

    runs = reread() if args.note_only or args.bench else {}
    chosen = [] if args.note_only else args.bench or benches
    with ThreadPoolExecutor(args.jobs) as pool:
        pending = [pool.submit(simulate, bench, corner) for bench in chosen for corner in corners]
        for future in pending:
            run = future.result()
            runs[run.bench, run.corner] = run
            state = f"failed: {run.fault}" if run.fault else "done"
            print(f"{run.bench} {run.corner}: {run.started:%H:%M:%S} to {run.finished:%H:%M:%S}, "
                  f"{run.cpu_s:.0f} s CPU, {state}", flush=True)

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / OUT / "runs.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "started", "finished", "cpu_s", "version", "fault"])
        for run in runs.values():
            writer.writerow([run.bench, run.corner, f"{run.started:%Y-%m-%d %H:%M:%S}",
                             f"{run.finished:%Y-%m-%d %H:%M:%S}", f"{run.cpu_s:.1f}", run.version, run.fault])

    grid, misses = cells(runs, table, corners)
    write_note(config, table, runs, grid, misses, checkout)

    print(f"{sum(run.cpu_s for run in runs.values()) / 60:.1f} CPU minutes over {len(runs)} runs; "
          f"note in {NOTE}")
    for figure, corner, miss, limit in misses:
        print(f"miss: {figure} at {corner}: {miss}, limit {limit.words()} {limit.unit}".rstrip())
    failed = [run for run in runs.values() if run.fault]
    for run in failed:
        print(f"failed: {run.bench} at {run.corner}: {run.fault}; see {OUT / f'{run.bench}.{run.corner}'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
