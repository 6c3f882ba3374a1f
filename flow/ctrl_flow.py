#!/usr/bin/env python3
# ============================================================================
# ctrl_flow.py              remlim_ctrl place, route and corner timing
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "remlim_ctrl.sdc"
DESIGN   = "remlim_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
THREADS  = 2
DERATE   = 0.05
TOOLS    = ["make", "yosys", "openroad", "klayout"]

# Each corner is timed in an openroad run of its own, with one Liberty loaded. Both
# read the flow's own SPEF, which OpenRCX extracts at nominal RC.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}

set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]

set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay
set_timing_derate -late  {late} -cell_delay
set_timing_derate -late  {late} -net_delay

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay {side} -group_path_count 5 -digits 4 -fields {{slew cap fanout}}
report_worst_slack -{side} -digits 4
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, side):
    """Worst slack in ns from an OpenSTA report, side being max or min."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst {side} slack '{found[0]}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"worst {side} slack is {found[0]}, so no path was timed")
    return value


def setup_warnings(text):
    """Lines that check_setup printed between its markers."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("the check_setup section is missing")
    return [line for line in match.group(1).splitlines() if line.strip()]


def route_violations(log, drc_report):
    """Violations left by the detailed router, from its log and DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (.*)$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the router log gives no violation count")
    last = counts[-1].strip().rstrip(".")
    if not last.isdigit():
        raise FlowError(f"the router's last violation count '{counts[-1]}' is not a number")
    count = int(last)
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router log gives {count} violations and its DRC report lists {listed}")
    return count


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return Path(home)


def signoff_sdc():
    """signoff's SDC helpers (at_mean_arrival), beside the folder of its command."""
    command = shutil.which("signoff")
    if command is None:
        raise FlowError("signoff is not installed")
    path = Path(command).resolve().parents[1] / "sdc.tcl"
    if not path.is_file():
        raise FlowError(f"signoff has no {path.name} in {path.parent}")
    return path


def make_command(home, work, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", *targets]


def library(home, work, corner):
    """The Liberty files that the flow itself reads at a corner."""
    name = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(make_command(home, work, f"print-{name}"), cwd=work,
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not name its {corner} Liberty")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    return files


def time_corner(work, results, corner, liberty, side):
    script = work / f"sta_{corner}.tcl"
    report = work / f"sta_{corner}.rpt"
    script.write_text(STA_SCRIPT.format(
        liberty=" ".join(liberty), odb=results / "6_final.odb", spef=results / "6_final.spef",
        sdc=SDC, early=1 - DERATE, late=1 + DERATE, side=side))
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)],
        report, work)

    text = read_report(report)
    warnings = setup_warnings(text)
    if warnings:
        raise FlowError(f"check_setup at the {corner} corner:\n" + "\n".join(warnings))
    return worst_slack(text, side)


def main():
    parser = argparse.ArgumentParser(description="Place and route remlim_ctrl and time it at two corners.")
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("folder", nargs="?", default=default, help="work folder of the run")
    arguments = parser.parse_args()

    try:
        home = flow_home()
        # remlim_ctrl.sdc sources it through this variable, in the flow and in the timing runs
        os.environ["SIGNOFF_SDC_TCL"] = str(signoff_sdc())
        work = Path(arguments.folder).resolve()
        work.mkdir(parents=True, exist_ok=True)

        # A run always starts from synthesis, so old results never count.
        for kind in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

        run(make_command(home, work, "finish"), work / "flow.log", work)

        results = work / "results" / PLATFORM / DESIGN / VARIANT
        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        logs    = work / "logs" / PLATFORM / DESIGN / VARIANT

        setup = time_corner(work, results, "slow", library(home, work, "slow"), "max")
        hold  = time_corner(work, results, "fast", library(home, work, "fast"), "min")
        violations = route_violations(read_report(logs / "5_2_route.log"),
                                      read_report(reports / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
