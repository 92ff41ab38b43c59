import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
DESIGN = "wt_decoder"
PLATFORM = "ihp-sg13g2"
THREADS = 2
DERATE = 0.05

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early -cell_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -net_delay {late}
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay min_max -group_path_count 10 -digits 4 > {paths}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta finished"
"""

STA_LINES = {
    "unannotated": re.compile(r"Found (\d+) unannotated drivers\."),
    "partial": re.compile(r"Found (\d+) partially unannotated drivers\."),
    "setup": re.compile(r"worst slack max (\S+)"),
    "hold": re.compile(r"worst slack min (\S+)"),
    "finished": re.compile(r"sta finished"),
}

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"violation type: \S.*")
DRC_DETAIL = re.compile(r"\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)")


class FlowError(RuntimeError):
    pass


def route_violations(log_text, report_text):
    """Violations after the last detailed-route iteration, which the log and the DRC report must agree on."""
    counts = [int(match.group(1)) for match in ROUTE_COUNT.finditer(log_text)]
    if not counts:
        raise FlowError("the detailed-route log has no violation count")

    entries = 0
    for number, line in enumerate(report_text.splitlines(), start=1):
        if DRC_ENTRY.fullmatch(line):
            entries += 1
        elif not (entries and DRC_DETAIL.fullmatch(line)):
            raise FlowError(f"DRC report line {number} not understood: {line!r}")

    if entries != counts[-1]:
        raise FlowError(f"the detailed-route log counts {counts[-1]} violations, its DRC report {entries}")
    return entries


def read_sta_log(text):
    """Setup and hold slack in ns from the log of one corner's timing run."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        for key, pattern in STA_LINES.items():
            match = pattern.fullmatch(line.strip())
            if match:
                if key in found:
                    raise FlowError(f"timing log line {number} repeats {key}: {line!r}")
                found[key] = match.group(1) if match.groups() else None
                break
        else:
            raise FlowError(f"timing log line {number} not understood: {line!r}")

    missing = [key for key in STA_LINES if key not in found]
    if missing:
        raise FlowError(f"timing log lacks {', '.join(missing)}")
    for key in ("unannotated", "partial"):
        if int(found[key]) != 0:
            raise FlowError(f"{found[key]} drivers lack parasitics ({key})")

    slack = {}
    for key in ("setup", "hold"):
        try:
            value = float(found[key])
        except ValueError:
            raise FlowError(f"{key} slack is not a number: {found[key]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{key} slack is {found[key]}: no constrained path")
        slack[key] = value
    return slack


def worst_slack(corners):
    """Smallest setup and hold slack over the corners, from {corner: {setup, hold}}."""
    if not corners:
        raise FlowError("no corner was timed")
    return {key: min(slack[key] for slack in corners.values()) for key in ("setup", "hold")}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, cwd):
    # a calling make's jobserver and flags must not reach the flow's own make
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def tool_errors(folder):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise FlowError(f"{folder} holds no logs")
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            if line.startswith(("[ERROR", "ERROR:", "Error:")):
                raise FlowError(f"{log}:{number}: {line.strip()}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def main():
    flow_home = environment("FLOW_HOME")
    kit_libs = environment("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for tool in ("make", "openroad", "yosys", "sta", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build") / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # place and route
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={LOGIC / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"], work / "make.log", ROOT)
    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    tool_errors(work / "logs" / tail)

    violations = route_violations(read(work / "logs" / tail / "5_2_route.log"),
                                  read(work / "reports" / tail / "5_route_drc.rpt"))

    # static timing on the routed netlist and its extraction
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    read(netlist)
    read(spef)
    corners = {}
    for corner, liberty in LIBERTY.items():
        if not (kit_libs / liberty).is_file():
            raise FlowError(f"{kit_libs / liberty} not found")
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(
            liberty=kit_libs / liberty, netlist=netlist, design=DESIGN, sdc=LOGIC / f"{DESIGN}.sdc",
            spef=spef, early=1 - DERATE, late=1 + DERATE, paths=work / f"sta_{corner}_paths.rpt"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, work)
        corners[corner] = read_sta_log(read(log))
    worst = worst_slack(corners)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
