#!/usr/bin/env python3
# =============================================================================
# run.py               stock ORFS flow on hodec_ctrl
# =============================================================================
"""Runs the kit's stock ORFS flow for sky130hd on the control logic, times the
routed design at its slow and fast corners, and prints violations,
setup_slack_ns, hold_slack_ns and the flow's power estimate."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

FLOW    = Path(__file__).resolve().parent
ROOT    = FLOW.parent
CONFIG  = FLOW / "config.mk"
SDC     = FLOW / "constraint.sdc"
CORNERS = ("slow", "fast")
DESIGN  = "sky130hd/hodec_ctrl/base"

# Pin access and detailed routing hold most of the run. Pin access alone took
# 1.7 times as long on one thread for 15% less processor time, so use two.
THREADS = 2


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsers
# -----------------------------------------------------------------------------
def drc_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with
    the count of its last iteration in the log. An empty report is clean."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    counted = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counted:
        raise FlowError("the routing log holds no violation count")
    if int(counted[-1]) != listed:
        raise FlowError(f"the DRC report lists {listed} violations, the router counted {counted[-1]}")
    return listed


def antenna_violations(text):
    """Net and pin violations of the last check_antennas in a log."""
    last = {}
    for number, kind in re.findall(r"(?m)^\[INFO ANT-\d+\] Found (\d+) (net|pin) violations", text):
        last[kind] = int(number)
    if set(last) != {"net", "pin"}:
        raise FlowError("antenna check without its net and pin counts")
    return last["net"] + last["pin"]


def corner_slacks(text):
    """{(corner, 'setup' or 'hold'): ns} from the timing session's output."""
    slacks = {}
    for corner, side, value in re.findall(r"(?m)^slack (\w+) (setup|hold) (\S+)$", text):
        try:
            slacks[(corner, side)] = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack {value} at {corner}") from None
    missing = [(corner, side) for corner in CORNERS for side in ("setup", "hold") if (corner, side) not in slacks]
    if missing:
        raise FlowError(f"no slack for {missing}")
    return slacks


def worst(slacks, side):
    return min(value for (corner, kind), value in slacks.items() if kind == side)


def corner_power(text):
    """{corner: W} from the report_power sections of the flow's final report."""
    power = {}
    section = text.split("report_power", 1)
    if len(section) != 2:
        raise FlowError("no report_power section")
    for corner, table in re.findall(r"(?ms)^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", section[1]):
        total = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", table)
        if not total:
            raise FlowError(f"no total power at {corner}")
        power[corner] = float(total.group(1))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"no power report at {missing}")
    return power


# -----------------------------------------------------------------------------
# Timing of the routed design, one corner at a time
# -----------------------------------------------------------------------------
# Each corner is loaded alone, so that no generated clock mixes the latency of
# the two corners.
TIMING = """
read_db $::env(HODEC_ODB)
read_liberty $::env(HODEC_LIBS)
read_sdc $::env(HODEC_SDC)
read_spef $::env(HODEC_SPEF)
set_propagated_clock [all_clocks]
check_setup -verbose
puts "slack $::env(HODEC_CORNER) setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack $::env(HODEC_CORNER) hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_check_types -violators
"""


def read_report(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def flow_variable(flow_home, name, work):
    done = subprocess.run(["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={work}", f"print-{name}"], capture_output=True, text=True)
    found = re.search(rf"(?m)^{name}: (.+)$", done.stdout)
    if done.returncode != 0 or not found:
        raise FlowError(f"ORFS does not give {name}")
    return found.group(1).split()


def time_corners(work, results, flow_home):
    output = ""
    for corner in CORNERS:
        libraries = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES", work)
        if len(libraries) != 1:
            raise FlowError(f"expected one Liberty file at {corner}, got {libraries}")
        environment = dict(os.environ, HODEC_ODB=str(results / "6_final.odb"), HODEC_SDC=str(SDC),
                           HODEC_SPEF=str(results / "6_final.spef"), HODEC_LIBS=libraries[0],
                           HODEC_CORNER=corner)
        script = work / "timing.tcl"
        script.write_text(TIMING)
        done = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1", str(script)],
                              capture_output=True, text=True, env=environment)
        log = done.stdout + done.stderr
        (work / f"timing_{corner}.log").write_text(log)
        if done.returncode != 0 or "[ERROR" in log:
            raise FlowError(f"timing at {corner} failed:\n{log[-2000:]}")
        if re.search(r"(?m)^Warning: There (is|are) \d+ (unconstrained|unclocked)", log):
            raise FlowError(f"unconstrained or unclocked paths at {corner}, see timing_{corner}.log")
        output += log
    return corner_slacks(output)


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        print("flow: FLOW_HOME does not hold ORFS", file=sys.stderr)
        return 1
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Stop at the final report, which writes the routed database, its parasitics
    # and the power report. Nothing here reads the merged GDS that KLayout
    # streams after it.
    target = work / "logs" / DESIGN / "6_report.log"

    try:
        with open(work / "flow.log", "w") as log:
            done = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                                   f"NUM_CORES={THREADS}", str(target)], stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            tail = (work / "flow.log").read_text()[-3000:]
            raise FlowError(f"ORFS stopped (exit {done.returncode}):\n{tail}")

        reports = work / "reports" / DESIGN
        results = work / "results" / DESIGN
        route_log = read_report(work / "logs" / DESIGN / "5_2_route.log")
        drc = drc_violations(read_report(reports / "5_route_drc.rpt"), route_log)
        antenna = antenna_violations(route_log)
        power = corner_power(read_report(reports / "6_finish.rpt"))
        slacks = time_corners(work, results, flow_home)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, side), value in sorted(slacks.items()):
        print(f"{side} slack at {corner}: {value:.3f} ns")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.3f}")
    for corner in CORNERS:
        print(f"flow_power_{corner}_uw = {power[corner] * 1e6:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
