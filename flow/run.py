#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
NETLIST = ROOT / "build" / "rtl" / "controller.v"
SLACKS = ("setup_slack", "hold_slack")


class FlowError(Exception):
    pass


def printed_variables(text, names):
    """Values of the flow's print-NAME targets, which print 'NAME: value'."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


def slack_figures(text):
    """setup_slack and hold_slack in ns from the output of slack.tcl."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup_slack|hold_slack) = (.*)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {value}")
    missing = [name for name in SLACKS if name not in figures]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the timing output")
    return figures


def worst_slacks(corners):
    """The smallest setup and hold slack over {corner: figures}."""
    if not corners:
        raise FlowError("no corner timed")
    return {name: min(figures[name] for figures in corners.values()) for name in SLACKS}


def routing_violations(report, log):
    """Violations in the detailed router's final report, which its log must confirm."""
    if not report.is_file():
        raise FlowError(f"no detailed routing report {report}")
    if not log.is_file():
        raise FlowError(f"no detailed routing log {log}")
    text = report.read_text(errors="replace")
    counted = len(re.findall(r"(?m)^violation type:", text))
    if text.strip() and not counted:
        raise FlowError(f"{report} holds no violation that can be read")
    stated = re.findall(r"Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not stated:
        raise FlowError(f"{log} states no violation count")
    if int(stated[-1]) != counted:
        raise FlowError(f"{report} holds {counted} violations, {log} states {stated[-1]}")
    return counted


def run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}\n{tail}")
    return log.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="Place and route the controller with the kit's OpenROAD flow.")
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow" / "orfs"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--cores", type=int, default=os.environ.get("NUM_CORES") or None,
                        help="threads for OpenROAD, all of them when not given")
    arguments = parser.parse_args()

    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not NETLIST.is_file():
        raise FlowError(f"no {NETLIST}, run make rtl first")

    # the project's own make variables must not reach the flow's make
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    work = arguments.work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    if arguments.cores:
        make.append(f"NUM_CORES={arguments.cores}")

    run(make + ["finish"], work / "flow.log", environment)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS"]
    places = printed_variables(run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log",
                                   environment), names)
    corners = places["CORNERS"].split()
    libraries = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    libraries = printed_variables(run(make + ["-s"] + [f"print-{name}" for name in libraries],
                                      work / "libraries.log", environment), libraries)

    # each corner's Liberty alone on the final layout and its extraction
    timed = {}
    for corner in corners:
        session = dict(environment, CONTROLLER_LIBERTY=libraries[f"{corner.upper()}_LIB_FILES"],
                       CONTROLLER_RESULTS=places["RESULTS_DIR"], CONTROLLER_SDC=str(FLOW / "controller.sdc"))
        text = run(["openroad", "-no_init", "-exit", str(FLOW / "slack.tcl")], work / f"slack_{corner}.log", session)
        timed[corner] = slack_figures(text)

    violations = routing_violations(Path(places["REPORTS_DIR"]) / "5_route_drc.rpt",
                                    Path(places["LOG_DIR"]) / "5_2_route.log")

    for corner, figures in timed.items():
        for name in SLACKS:
            print(f"{name}_{corner}_ns = {figures[name]:.4f}")
    worst = worst_slacks(timed)
    print(f"setup_slack_ns = {worst['setup_slack']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack']:.4f}")
    print(f"routing_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
