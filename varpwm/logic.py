import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCHES = {"failures": ("tcount_tb", ["rtl/tcount.sv", "rtl/tcount_tb.sv"]),
           "unknown_outputs": ("tcount_reset_tb", ["rtl/tcount.sv", "rtl/tcount_reset_tb.sv"])}


class LogicError(Exception):
    pass


def figure(log, name):
    lines = re.findall(rf"(?m)^{name}[ \t]*=(.*)$", log)
    if not lines:
        raise LogicError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name} =' lines in the log")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"garbled figure '{name} ={lines[0]}'")
    return int(value)


def run(folder, name):
    top, sources = BENCHES[name]
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top, *sources],
                           capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {top}; see {log}")

    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr + done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp failed on {top} with code {done.returncode}; see {log}")
    try:
        return figure(done.stdout, name)
    except LogicError as error:
        raise LogicError(f"{top}: {error}; see {log}") from None


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("logic: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        sys.exit(f"logic: {' and '.join(missing)} not on PATH")
    try:
        figures = {name: run(folder, name) for name in BENCHES}
    except LogicError as error:
        sys.exit(f"logic: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
