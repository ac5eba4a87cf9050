#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "holdtune_cal.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
CORNERS = ("slow", "fast")
DERATE_LATE = 1.05
DERATE_EARLY = 0.95

TIMING_SCRIPT = """\
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4
"""


class FlowError(Exception):
    pass


# report parsing

def make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not give {', '.join(missing)}")
    return values


def route_violations(report):
    count = 0
    boxes = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line.lstrip().startswith("srcs:"):
            continue
        elif line.lstrip().startswith("bbox ="):
            boxes += 1
        else:
            raise FlowError(f"unexpected line in the route DRC report: {line.strip()!r}")
    if boxes != count:
        raise FlowError(f"route DRC report has {count} violations but {boxes} boxes")
    return count


def route_metric(text):
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no detailed-route violation count in the route metrics ({error})")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics give {value!r} violations")
    return value


def worst_slacks(log):
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", log, re.MULTILINE):
        if kind in slacks:
            raise FlowError(f"two {kind} slacks in the timing log")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack {value!r} is not a number")
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"{kind} slack is {value}, so nothing was timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no {kind} slack in the timing log")
    return slacks["max"], slacks["min"]


def check_annotation(log):
    for what in ("unannotated", "partially unannotated"):
        found = re.search(rf"^Found (\d+) {what} drivers\.", log, re.MULTILINE)
        if not found:
            raise FlowError(f"the timing log does not count {what} drivers")
        if int(found.group(1)):
            raise FlowError(f"{found.group(1)} drivers are {what} by the routed parasitics")


def check_messages(log):
    for line in log.splitlines():
        if line.startswith("[ERROR") or line.startswith("[WARNING STA"):
            raise FlowError(f"timing: {line.strip()}")


def worst_slack(setup, hold):
    return min(setup, hold)


# steps

def run(command, log, what):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={out}", "NUM_CORES=1"]

    # start from an empty work area, because make skips steps whose files exist
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    run(make + ["-s"] + [f"print-{name}" for name in names], out / "variables.log", "make print")
    variables = make_variables(read(out / "variables.log", "the flow's variables"), names)
    results = Path(variables["RESULTS_DIR"])

    run(make, out / "flow.log", "the flow")

    # routing
    violations = route_violations(
        read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt", "the route DRC report"))
    counted = route_metric(read(Path(variables["LOG_DIR"]) / "5_2_route.json", "the route metrics"))
    if counted != violations:
        raise FlowError(f"route metrics count {counted} violations, the DRC report {violations}")

    # timing, one corner a session
    # the platform's extraction rules have one corner, so the same SPEF serves both
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path, what in ((odb, "the final database"), (spef, "the routed parasitics")):
        if not path.is_file():
            raise FlowError(f"{what} is missing: {path}")
    slack = {}
    for corner in CORNERS:
        liberty = "\n".join(f"read_liberty {path}"
                             for path in variables[f"{corner.upper()}_LIB_FILES"].split())
        script = out / f"timing_{corner}.tcl"
        script.write_text(TIMING_SCRIPT.format(
            liberty=liberty, odb=odb, sdc=SDC, spef=spef,
            early=DERATE_EARLY, late=DERATE_LATE))
        log = out / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            log, f"timing at the {corner} corner")
        text = read(log, f"the {corner} timing log")
        check_messages(text)
        check_annotation(text)
        slack[corner] = worst_slack(*worst_slacks(text))

    print(f"route_violations = {violations}")
    print(f"slow_slack_ns = {slack['slow']:.4f}")
    print(f"fast_slack_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
