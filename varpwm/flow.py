import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
STAGE = "ihp-sg13g2/tcount/base"
CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
NUMBER = r"-?\d+(?:\.\d+)?"

TIMING = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

puts "== check_setup"
check_setup -verbose
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== unconnected"
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] eq "output" && [$pin net] eq "NULL"}} {{
    puts [get_full_name $pin]
  }}
}}
puts "== slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "== paths"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
"""


class FlowError(Exception):
    pass


def section(log, name):
    match = re.search(rf"(?ms)^== {name}\n(.*?)(?=^== |\Z)", log)
    if not match:
        raise FlowError(f"no '{name}' section in the timing log")
    return match[1]


def slacks(log):
    """Worst setup and hold slack in ns, as {"setup": x, "hold": y}."""
    if section(log, "check_setup").strip():
        raise FlowError("check_setup reports unconstrained or unclocked logic")
    annotation = section(log, "annotation")
    if not re.search(r"(?m)^Found 0 partially unannotated drivers\.$", annotation):
        raise FlowError("the parasitics leave drivers partly unannotated")
    # The tree builder's dummy loads drive no net, so they are the only drivers allowed to lack parasitics.
    unannotated = re.search(r"(?ms)^Found \d+ unannotated drivers\.\n(.*?)^Found", annotation)
    if not unannotated:
        raise FlowError("no unannotated driver count in the timing log")
    floating = set(section(log, "unconnected").split())
    if not set(unannotated[1].split()) <= floating:
        raise FlowError("the parasitics leave connected drivers unannotated")
    text = section(log, "slack")
    found = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"(?m)^worst slack {kind}\b(.*)$", text)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} 'worst slack {kind}' lines in the timing log")
        if not re.fullmatch(rf"\s*{NUMBER}\s*", lines[0]):
            raise FlowError(f"garbled {check} slack '{lines[0].strip()}'")
        found[check] = float(lines[0])
    return found


def route_violations(log):
    """The detailed router's violation count after its last iteration."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    match = re.fullmatch(r"(\d+)\.?\s*", counts[-1])
    if not match:
        raise FlowError(f"garbled violation count '{counts[-1].strip()}'")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    return int(match[1])


def run_flow(logs):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = logs / "flow.log"
    # The Makefile is run from the project root, not with -C, so that every path stays relative.
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2"]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if logs.resolve() != WORK.resolve() and (WORK / "logs" / STAGE).is_dir():
        shutil.copytree(WORK / "logs" / STAGE, logs / "steps", dirs_exist_ok=True)
    if done.returncode != 0:
        raise FlowError(f"the flow failed with code {done.returncode}; see {log}")


def time_corner(corner, logs):
    results = WORK / "results" / STAGE
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "liberty": Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / LIBERTY[corner]}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    script = WORK / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(sdc=SDC, **files))
    log = logs / f"timing_{corner}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(script)],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner with code {done.returncode}; see {log}")
    try:
        return slacks(done.stdout)
    except FlowError as error:
        raise FlowError(f"{corner}: {error}; see {log}") from None


def main():
    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")
    missing = [tool for tool in ("make", "openroad", "yosys") if shutil.which(tool) is None]
    if missing:
        sys.exit(f"flow: {' and '.join(missing)} not on PATH")
    logs = Path(os.environ.get("SIGNOFF_DIR", WORK))
    logs.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(logs)
        figures = {}
        for corner in LIBERTY:
            found = time_corner(corner, logs)
            figures[f"setup_slack_{corner}_ns"] = f"{found['setup']:.3f}"
            figures[f"hold_slack_{corner}_ns"] = f"{found['hold']:.3f}"
        route_log = WORK / "logs" / STAGE / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        figures["route_violations"] = route_violations(route_log.read_text())
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
