#!/usr/bin/env python3
"""Run the controller's cocotb bench on its gate-level netlist in Icarus and print its figures."""

import argparse
import json
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RESET_TEST = "reset_leaves_no_unknown_output"
TESTS = [
    "random_seed_1",
    "random_seed_2",
    "reset_in_mid_run",
    "back_to_back_writes_one_row",
    "write_then_read_other_row_same_column",
    "inputs_just_after_the_edge",
    "idle_cycles",
    RESET_TEST,
]


class BenchError(Exception):
    pass


def results(path):
    """Pass or fail of each test case in cocotb's results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from None
    passed = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in passed:
            raise BenchError(f"{name} appears twice in {path}")
        passed[name] = case.find("failure") is None and case.find("error") is None
    return passed


def summaries(path):
    found = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no summary: {error}") from None
    for line in lines:
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"unreadable summary line {line!r}") from None
        found[entry["test"]] = entry
    return found


def figures(passed, summary):
    """failures and reset_unknowns from the test results and their summaries."""
    missing = [name for name in TESTS if name not in passed]
    if missing:
        raise BenchError(f"{missing[0]} did not run")
    if RESET_TEST not in summary:
        raise BenchError("the reset test ended before counting unknown outputs")
    for name in TESTS:
        if name != RESET_TEST and passed[name] and summary.get(name, {}).get("reads", 0) == 0:
            raise BenchError(f"{name} passed without a read")
    failures = sum(not passed[name] for name in TESTS if name != RESET_TEST)
    return failures, summary[RESET_TEST]["reset_unknowns"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/rtl/controller.v", help="gate-level netlist from make rtl")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--corner", default="ss", help="model corner that times the array")
    arguments = parser.parse_args(argv)

    work = pathlib.Path(arguments.work).resolve()
    netlist = pathlib.Path(arguments.netlist).resolve()
    try:
        from cocotb_tools.runner import get_runner

        for path in (netlist, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        if shutil.which("iverilog") is None:
            raise BenchError("iverilog is not on PATH")

        work.mkdir(parents=True, exist_ok=True)
        summary = work / "summary.jsonl"
        summary.unlink(missing_ok=True)
        results_xml = work / "results.xml"
        results_xml.unlink(missing_ok=True)

        # the kit's functional models put a unit delay on latches and flip-flops only
        runner = get_runner("icarus")
        runner.build(
            sources=[CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", netlist],
            hdl_toplevel="controller",
            defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"},
            timescale=("1ns", "1ps"),
            build_dir=work / "build",
            always=True,
            log_file=work / "build.log",
        )
        # the runner hands its own sys.path and environment to the simulator's Python
        sys.path[:0] = [str(ROOT / "logic"), str(ROOT)]
        os.environ["BENCH_SUMMARY"] = str(summary)
        os.environ["ARRAY_CORNER"] = arguments.corner
        runner.test(
            test_module="test_controller",
            hdl_toplevel="controller",
            build_dir=work / "build",
            test_dir=work,
            results_xml=str(results_xml),
            seed=1,
            log_file=work / "sim.log",
        )
        passed = results(results_xml)
        found = summaries(summary)
        failures, unknowns = figures(passed, found)
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"ctrl_bench: the simulation did not run: {error}", file=sys.stderr)
        return 1

    for name in TESTS:
        entry = found.get(name, {})
        detail = ", ".join(f"{key} {value}" for key, value in entry.items() if key != "test")
        print(f"{name}: {'passed' if passed[name] else 'FAILED'}" + (f" ({detail})" if detail else ""))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
