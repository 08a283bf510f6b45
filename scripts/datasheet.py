#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last signoff run, the model bench in it, make vmin and a few own runs."""
import argparse
import csv
import datetime
import json
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
import make_bench  # noqa: E402
from crossings import revision  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "sf", "ff", "fs"]
CONFIG = "benches/datasheet.toml"
SETUP_NS = 1.0
HOLD_NS = 0.5
TIMING_CYCLES = [("idle", 0x7F, 0), ("write", 0x7F, 0xA5), ("write", 0x7E, 0x3C), ("read", 0x7F, 0), ("read", 0x7E, 0)]
# every input pin moves at some edge: all of them into the first write, a0 and d into the second, we and a0 into the read
SEARCH_CYCLES = [("idle", 0x7F, 0), ("write", 0x7F, 0xA5), ("write", 0x7E, 0x5A), ("read", 0x7F, 0)]
SEARCH_CORNERS = ("ss", "ff")
SEARCH_STEPS = 6
# ns before the edge (setup) or after it (hold); the low end is taken to fail and the high end to pass
SEARCH_RANGE = {"setup": (-1.0, 3.0), "hold": (-1.0, 3.0)}
WAVES = [("clk", "v(clk)"), ("far wordline, row 15", "v(xsram.wl15_63)"), ("bl63", "v(xsram.bl63)"),
         ("blb63", "v(xsram.blb63)"), ("rbl7", "v(xsram.rbl7)"), ("rblb7", "v(xsram.rblb7)"), ("sae", "v(xsram.sae)"),
         ("dout[7]", "v(q7)")]


class DataError(ValueError):
    pass


def figures(text, timed=False):
    """Every 'name = number' line of an ngspice log; timed also takes a trig/targ measure's 'targ= ... trig= ...' tail."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    tail = rf"(?:\s+targ=\s*{number}\s+trig=\s*{number})?" if timed else ""
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({number}){tail}\s*$", text):
        found[match[1]] = float(match[2])
    return found


def run_logs(run, bench):
    """run.log (a deck's) or command.log (a command bench's) of each run folder of a bench, by folder name."""
    folder = Path(run) / "spec" / bench
    logs = {}
    for name in ("run.log", "command.log"):
        for path in sorted(folder.glob(f"*/{name}")):
            logs[path.parent.name] = path.read_text(errors="replace")
    if not logs:
        raise DataError(f"{folder} holds no run.log")
    return logs


def corner_figures(run, bench, names, corners=CORNERS, suffix=""):
    """names of a bench at each corner's nominal run (or the run named corner + suffix)."""
    logs = run_logs(run, bench)
    table = {}
    for corner in corners:
        key = corner + suffix
        if key not in logs:
            raise DataError(f"{bench} has no run {key} in {run}")
        values = figures(logs[key])
        missing = [name for name in names if name not in values]
        if missing:
            raise DataError(f"{bench} at {key} printed no {', '.join(missing)}")
        table[corner] = {name: values[name] for name in names}
    return table


def sample_values(run, bench, name, corner):
    logs = run_logs(run, bench)
    values = []
    for folder, text in logs.items():
        if re.fullmatch(rf"{corner}(_\w+)?_sample_\d+", folder):
            found = figures(text)
            if name not in found:
                raise DataError(f"{bench} run {folder} printed no {name}")
            values.append(found[name])
    if not values:
        raise DataError(f"{bench} has no samples at {corner}")
    return values


SOURCES = {
    "macro": "whole circuit, extracted column",
    "pattern": "whole circuit, extracted column",
    "offset": "extracted column",
    "write": "extracted column",
    "disturb": "extracted column",
    "column": "extracted column",
    "snm": "schematic cell",
    "decoder": "schematic",
    "ctrl": "schematic of the controller's cells",
    "model": "model, against the whole circuit with the extracted column",
    "ctrl_bench": "gate-level netlist in Icarus",
    "ctrl_flow": "OpenROAD flow, slow and fast Liberty",
}


def row_names(paths):
    """Row name and figure by the label that spec/table.md gives it (its about, else its name)."""
    found = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[row.get("about", row["name"])] = (row["name"], row["figure"])
    return found


def worst_rows(run, config_paths):
    """Each row of spec/table.md with its name, worst figure, where, source and status."""
    path = Path(run) / "spec" / "table.md"
    if not path.exists():
        raise DataError(f"{path} is missing")
    names = row_names(config_paths)
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DataError(f"{path}: a line has {len(cells)} cells, not 8")
        if cells[0] not in names:
            raise DataError(f"{path}: row {cells[0]!r} is in neither configuration")
        name, figure = names[cells[0]]
        bench = figure.split(".")[0]
        status = cells[7].replace(" on the schematic", "")
        rows.append({"name": name, "limit": cells[1], "worst": cells[2], "unit": cells[3], "where": cells[4],
                     "source": SOURCES.get(bench, bench), "status": status})
    return rows


def verdict(report):
    path = Path(report)
    if not path.exists():
        raise DataError(f"{path} is missing")
    data = json.loads(path.read_text())
    return data.get("verdict", "unknown")


def timing_deck(kind, netlist, moment_ns=None, cycles=TIMING_CYCLES):
    """The cycles with every input moving moment_ns before an edge (setup) or after one (hold). Each written word
    starts at the complement of its first data, and dout at the complement of the first word read."""
    if moment_ns is None:
        moment_ns = SETUP_NS if kind == "setup" else HOLD_NS
    change = make_bench.PERIOD - moment_ns * 1e-9 if kind == "setup" else moment_ns * 1e-9
    firsts, memory, first_read = {}, {}, None
    for op, address, data in cycles:
        if op == "write":
            firsts.setdefault(address, data)
            memory[address] = data
        elif op == "read" and first_read is None:
            first_read = memory[address]
    row = make_bench.bit_reversed(0x7F >> 3)
    initial = make_bench.read_initial(0x7F, firsts[0x7F])
    for address, data in firsts.items():
        if address != 0x7F:
            make_bench.word_initial(initial, address, 0xFF & ~data)
    moment = f"{moment_ns:g} ns before" if kind == "setup" else f"{moment_ns:g} ns after"
    text = make_bench.deck(f"sram128x8 {kind}: inputs move {moment} the rising edge", cycles, (row,), initial,
                           0xFF & ~first_read, netlist, "extracted", change_after=change)
    title, rest = text.split("\n", 1)
    return title + "\n* generated by scripts/datasheet.py; do not edit\n" + rest


def timing_netlist():
    netlist = "build/datasheet/sram128x8.spice"
    done = subprocess.run([sys.executable, "scripts/make_sram.py", "--address", "0x7F", "--output", netlist], cwd=ROOT)
    if done.returncode != 0:
        raise DataError("make_sram.py failed")
    return netlist


def simulate_timing(work):
    netlist = timing_netlist()
    for kind in ("setup", "hold"):
        (ROOT / "build/datasheet" / f"{kind}.sp").write_text(timing_deck(kind, netlist))

    def one(kind):
        out = work / kind
        command = ["signoff", "sim", CONFIG, kind, "--corner", ",".join(CORNERS), "--samples", "0", "-j", "2",
                   "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (work / f"{kind}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        return out

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(one, ("setup", "hold")))
    return read_timing(work)


def read_timing(work):
    return {kind: corner_figures(work / kind, kind, ["bit_errors", "hold_errors", "access_ns"]) for kind in ("setup", "hold")}


def step_outcome(text):
    """pass, fail, or no result (a run that printed no error count, which a search takes as a failure)."""
    values = figures(text)
    if "bit_errors" not in values or "hold_errors" not in values:
        return "no result"
    return "pass" if values["bit_errors"] < 0.5 and values["hold_errors"] < 0.5 else "fail"


def bisect(kind, corner, run, steps=SEARCH_STEPS):
    """Bounded bisection of the inputs' arrival; run(kind, corner, index, ns) gives a step's ngspice log.
    Returns each step's arrival (ns) and outcome."""
    low, high = SEARCH_RANGE[kind]
    tried = []
    for index in range(steps):
        value = round((low + high) / 2, 4)
        outcome = step_outcome(run(kind, corner, index, value))
        tried.append((value, outcome))
        if outcome == "pass":
            high = value
        else:
            low = value
    return tried


def needed(kind, tried):
    """The time a search found: its last passing arrival, the last failing one below it, and whether each end was met."""
    passes = [value for value, outcome in tried if outcome == "pass"]
    failures = [value for value, outcome in tried if outcome != "pass"]
    return {"needed_ns": min(passes) if passes else None, "failed_ns": max(failures) if failures else None,
            "no_result": sum(outcome == "no result" for _, outcome in tried), "range": SEARCH_RANGE[kind]}


def search_step(work, netlist):
    """A function that runs one step of a search in work/search and gives its ngspice log."""
    def run(kind, corner, index, value):
        name = f"{kind}_{corner}_{index}"
        deck = work / "search" / f"{name}.sp"
        deck.write_text(timing_deck(kind, netlist, value, SEARCH_CYCLES))
        out = work / "search" / name
        command = ["signoff", "sim", CONFIG, "search", "-D", f"step_deck={os.path.relpath(deck, ROOT)}", "--corner", corner,
                   "--samples", "0", "-j", "1", "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (work / "search" / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        log = out / "spec" / "search" / corner / "run.log"
        return log.read_text(errors="replace") if log.exists() else ""
    return run


def simulate_search(work, command):
    """Four searches, two at a time, each a whole-circuit run a step; the record names the commit and command."""
    netlist = timing_netlist()
    (work / "search").mkdir(parents=True, exist_ok=True)
    run = search_step(work, netlist)
    searches = [(kind, corner) for corner in SEARCH_CORNERS for kind in ("setup", "hold")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda search: bisect(*search, run), searches))
    record = {"commit": revision(), "date": datetime.date.today().isoformat(), "command": command,
              "steps": [{"kind": kind, "corner": corner, "index": index, "ns": value, "outcome": outcome}
                        for (kind, corner), tried in zip(searches, found) for index, (value, outcome) in enumerate(tried)]}
    (work / "search.json").write_text(json.dumps(record, indent=1) + "\n")
    return read_search(work)


def read_search(work):
    """The searches' results, judged again from each step's log; a missing log or a changed outcome fails."""
    path = Path(work) / "search.json"
    if not path.exists():
        raise DataError(f"{path} is missing; run the searches first")
    record = json.loads(path.read_text())
    results = {}
    for step in record["steps"]:
        log = Path(work) / "search" / f"{step['kind']}_{step['corner']}_{step['index']}" / "spec" / "search" / step["corner"] / "run.log"
        outcome = step_outcome(log.read_text(errors="replace")) if log.exists() else "no result"
        if outcome != step["outcome"]:
            raise DataError(f"{log} now reads {outcome}, where the search recorded {step['outcome']}")
        results.setdefault((step["kind"], step["corner"]), []).append((step["ns"], outcome))
    missing = [f"{kind} at {corner}" for corner in SEARCH_CORNERS for kind in ("setup", "hold") if (kind, corner) not in results]
    if missing:
        raise DataError(f"{path} holds no search for {', '.join(missing)}")
    return {"commit": record["commit"], "date": record["date"], "command": record["command"],
            "found": {key: needed(key[0], tried) for key, tried in results.items()},
            "steps": {key: len(tried) for key, tried in results.items()}}


def read_raw(path):
    """Vectors of a binary ngspice raw file of real values, by name."""
    import numpy as np

    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path} is not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise DataError(f"{path} has no variable or point count") from error
    if "complex" in " ".join(lines).lower():
        raise DataError(f"{path} holds complex values")
    names = [lines[start + index].split()[1] for index in range(count)]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != points * count:
        raise DataError(f"{path} holds {values.size} values where {points * count} were expected")
    table = values.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def rerun_for_waves(run_folder, spiceinit):
    """Runs a signoff run's deck again, unchanged and with signoff's ngspice settings, so that the
    mismatch draw is the same, and reads back the vectors that the deck saves."""
    folder = Path(run_folder)
    environment = dict(os.environ, SPICE_SCRIPTS=str(Path(spiceinit).resolve().parent))
    done = subprocess.run(["ngspice", "-b", "-r", "waves.raw", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    (folder / "waves.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "waves.raw").exists():
        raise DataError(f"ngspice could not rerun {folder}/run.sp for its waveforms")
    return read_raw(folder / "waves.raw")


def butterfly(corner, work):
    from model.corners import model_lines
    import numpy as np

    folder = work / f"butterfly_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"read butterfly of the bitcell at {corner}, 1.62 V", *model_lines(corner),
             f".include {ROOT}/spice/bitcell.spice", "vdd vdd 0 1.62", "vq vq 0 0",
             "xforced vdd vdd vdd vdd 0 bitcell", "rq vq xforced.q 1m",
             ".control", "dc vq 0 1.62 0.01", "set wr_singlescale", "wrdata curve.txt v(xforced.qb)", ".endc", ".end"]
    (folder / "butterfly.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "butterfly.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "butterfly.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "curve.txt").exists():
        raise DataError(f"the butterfly sweep at {corner} failed; see {folder / 'butterfly.log'}")
    data = np.loadtxt(folder / "curve.txt")
    return data[:, 0], data[:, 1]


def plots(run, work, timing_out, vmin_rows, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    # read at ss
    folder = Path(timing_out) / "spec" / "hold" / "ss"
    waves = rerun_for_waves(folder, Path(timing_out) / "spice" / ".spiceinit")
    missing = [vector for _, vector in WAVES if vector not in waves]
    if missing or "time" not in waves:
        raise DataError(f"the rerun at ss saved no {', '.join(missing) or 'time'}")
    time_ns = waves["time"] * 1e9
    start = make_bench.edge(3) * 1e9 - 0.5
    keep = (time_ns >= start) & (time_ns <= start + 6)
    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    groups = [[0, 1], [2, 3], [4, 5, 6], [7]]
    for axis, group in zip(axes, groups):
        for index in group:
            axis.plot(time_ns[keep], waves[WAVES[index][1]][keep], label=WAVES[index][0])
        axis.legend(loc="right", fontsize=7)
        axis.set_ylabel("V")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("read of 0x7F at ss, 1.62 V, 105 C (whole circuit, extracted column)", fontsize=9)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_read_ss.png", dpi=80)
    plt.close(figure)

    # butterfly
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    for corner in ("tt", "fs"):
        q, qb = butterfly(corner, work)
        line, = axis.plot(q, qb, label=f"{corner}")
        axis.plot(qb, q, color=line.get_color())
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_title("read butterfly at 1.62 V (schematic cell)", fontsize=9)
    axis.legend()
    figure.tight_layout()
    figure.savefig(doc / "datasheet_butterfly.png", dpi=80)
    plt.close(figure)

    # offset histogram
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        axis.hist(sample_values(run, "offset", "offset_mv", corner), bins=12, histtype="step", label=corner)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("sense amplifier offset, 40 seeds per corner (extracted column)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_offset.png", dpi=80)
    plt.close(figure)

    # vmin
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for position, (chain, lows) in enumerate(sorted(vmin_rows.items())):
        shown = [low for low in lows if low is not None]
        axis.scatter([position] * len(shown), shown, marker="_", s=300)
    axis.set_xticks(range(len(vmin_rows)), [f"{c} {t:g} C" for c, t in sorted(vmin_rows)])
    axis.set_ylabel("lowest passing supply (V)")
    axis.set_title("minimum supply of each mismatch sample (whole circuit, extracted column)", fontsize=9)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_vmin.png", dpi=80)
    plt.close(figure)


def vmin_summary(path):
    """Lowest passing supply of each sample, by (corner, temperature), from make vmin's table."""
    if not Path(path).exists():
        raise DataError(f"{path} is missing; run make vmin first")
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    runs = {}
    for row in csv.DictReader(lines):
        key = (row["corner"], float(row["temp_c"]))
        runs.setdefault(key, {}).setdefault(int(row["sample"]), []).append((float(row["vdd_v"]), row["result"] == "pass"))
    found = {}
    for key, samples in runs.items():
        lows = []
        for index in sorted(samples):
            steps = samples[index]
            low = None
            for vdd, passed in sorted(steps, reverse=True):
                if not passed:
                    break
                low = vdd
            lows.append(low)
        found[key] = lows
    if not found:
        raise DataError(f"{path} holds no runs")
    return found


def commit_of(run):
    log = Path(run).parent / "commit.txt"
    return log.read_text().strip() if log.exists() else None


def number(value, digits=3):
    return f"{value:.{digits}g}"


def shown_search(found):
    """A search's time, and the failure below it, as table cells."""
    high = found["range"][1]
    needed = f"{found['needed_ns']:.2f}" if found["needed_ns"] is not None else f"none passed up to {high:g}"
    failed = f"{found['failed_ns']:.2f}" if found["failed_ns"] is not None else f"none down to {found['needed_ns']:.2f}"
    return needed, failed


def search_text(search):
    ranges = {f"{low:g} to {high:g} ns" for low, high in SEARCH_RANGE.values()}
    steps = max(search["steps"].values())
    lines = [f"Setup and hold are the arrival of the inputs that the whole circuit needs, found at ss and ff by a bisection "
             f"of {steps} steps over {' and '.join(sorted(ranges))}. Every step is a run of the whole circuit with the "
             "extracted column 63, without mismatch, in which every input (en, we, a, d) moves that long before each "
             "rising edge of clk for setup, or after it for hold, through a write of 0xA5 to 0x7F, a write of 0x5A to 0x7E "
             "and a read of 0x7F. The time is taken where the input's 100 ps ramp starts at its source, which drives the pin "
             f"through {make_bench.SOURCE_OHMS} ohm. A step passes when no check of the bench fails. A negative setup lets the inputs arrive "
             "after the edge, and a negative hold lets them leave before it. The table gives the last passing arrival of "
             "each search and the failing one below it, so the true time lies between the two.", "",
             "| Corner | Setup (ns) | Setup fails at (ns) | Hold (ns) | Hold fails at (ns) |", "|---|---:|---:|---:|---:|"]
    for corner in SEARCH_CORNERS:
        setup, hold = shown_search(search["found"][("setup", corner)]), shown_search(search["found"][("hold", corner)])
        lines.append(f"| {corner} | {setup[0]} | {setup[1]} | {hold[0]} | {hold[1]} |")
    empty = sum(found["no_result"] for found in search["found"].values())
    if empty:
        lines += ["", f"{empty} steps gave no result and were taken as failures."]
    return lines


def write(run, column_run, model_corners, timing, search, vmin_rows, run_name, doc):
    rows = worst_rows(run, [ROOT / "signoff/sram128x8.limits.toml", ROOT / "signoff/sram128x8.toml"])
    macro = corner_figures(run, "macro", ["access_ns", "split_mv", "wl_far_ns", "sae_ns", "bit_errors", "hold_errors"])
    power = corner_figures(run, "macro", ["power_mw", "energy_read_pj", "energy_write_pj"], ["tt"])["tt"]
    model = corner_figures(run, "model", ["split_mv", "transistor_split_mv", "split_error_pct", "offset_mean_mv",
                                          "offset_sigma_mv", "split_sigma_read0_mv", "split_sigma_read1_mv", "noise_mv",
                                          "read_fail_log10"], model_corners)

    lines = ["# sram128x8 datasheet", "",
             "sram128x8 is a single-port 128 x 8 bit SRAM hard macro on the sky130A PDK. It holds 16 rows of 64 of its own 6T "
             "cells behind an 8:1 column mux, with a pulsed predecoded row decoder, PMOS precharge, NMOS write and PMOS read "
             "legs, cross-coupled write drivers and StrongARM sense amplifiers. A controller on sky130_fd_sc_hd latches the "
             "inputs while clk is low, precharges in the low phase and asserts the wordline and write enable on the rising "
             "edge. A replica column times the wordline pulse, and a tapped inverter chain fires sense enable.", "",
             f"Every figure names its source. Rows and corner figures are from {run_name}.", "",
             "## Pins", "",
             "| Pin | Direction | Function |", "|---|---|---|",
             "| clk | input | clock, 100 MHz; precharge while low, access from the rising edge |",
             "| rst_n | input | asynchronous reset of the input latches, active low |",
             "| en | input | access enable, latched while clk is low |",
             "| we | input | write enable (1 write, 0 read), latched while clk is low |",
             "| a[6:0] | input | word address; a[6:3] select the row, a[2:0] the column of each bit |",
             "| d[7:0] | input | write data, latched while clk is low in a write |",
             "| q[7:0] | output | read data, held until the next read |",
             "| vdd_array, vdd_periph, vdd_dec, vdd_ctrl | supply | cells, column periphery, decoder, controller; 1.62 to 1.98 V |",
             "| vss | ground | |", "",
             "## Operating conditions", "",
             "| Corner | Process (NMOS, PMOS) | Supply (V) | Temperature (C) |", "|---|---|---:|---:|"]
    limits = tomllib.loads((ROOT / "signoff/sram128x8.limits.toml").read_text())
    for corner in limits["corner"]:
        name = corner["name"]
        process = {"tt": "typical", "ss": "slow, slow", "sf": "slow, fast", "ff": "fast, fast", "fs": "fast, slow"}[name]
        lines.append(f"| {name} | {process} | {corner['vdd']:g} | {corner['temp']:g} |")

    lines += ["", "## Timing", "",
              "Times are from the rising edge of clk at the pin, on the whole circuit with the extracted column 63 "
              f"(macro bench of {run_name}). Access is to the last dout bit to cross half the supply, into 20 fF.", "",
              "| Corner | Access (ns) | Far wordline rise (ns) | sae (ns) | Bitline split at sae (mV) |",
              "|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        values = macro[corner]
        lines.append(f"| {corner} | {values['access_ns']:.2f} | {values['wl_far_ns']:.2f} | {values['sae_ns']:.2f} | "
                     f"{values['split_mv']:.0f} |")
    lines += ["", "### Setup and hold", "", *search_text(search), "",
              f"One run of the whole circuit at each corner moves every input {SETUP_NS:g} ns before each rising edge, "
              f"and another {HOLD_NS:g} ns after it, through two writes and two reads of 0x7F and 0x7E (`make datasheet`, "
              "extracted column, no mismatch).", "",
              f"| Corner | Setup of {SETUP_NS:g} ns: errors | Hold of {HOLD_NS:g} ns: errors | Access in these runs (ns) |",
              "|---|---:|---:|---:|"]
    for corner in CORNERS:
        setup, hold = timing["setup"][corner], timing["hold"][corner]
        lines.append(f"| {corner} | {setup['bit_errors']:g} | {hold['bit_errors']:g} | "
                     f"{max(setup['access_ns'], hold['access_ns']):.2f} |")

    lines += ["", "## Power", "",
              f"Alternating reads and writes at 100 MHz draw {power['power_mw']:.3f} mW at tt (read {power['energy_read_pj']:.2f} pJ, "
              f"write {power['energy_write_pj']:.2f} pJ a cycle), from the macro bench of {run_name} on the whole circuit "
              "with the extracted column. The specification asks for at most 0.6 mW, so this row is missed; the design notes "
              "give the cause and the five attempts.", "",
              "## Figures against the specification", "",
              f"Each row's worst figure over its corners, from `spec/table.md` of {run_name}. `signoff` runs this "
              "configuration as kind models and labels its netlists schematic, but column 63 is its extraction wherever "
              "the source below says so.", "",
              "| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---:|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['limit']} | {row['worst']} | {row['unit']} | {row['where']} | "
                     f"{row['source']} | {row['status']} |")

    lines += ["", "## Model", "",
              "The model (model/read.py) predicts the split at sense enable from the alpha-power fits, the loads of the "
              "whole circuit with the extracted column and the timing of the tapped chain, all simulated at the same corner "
              "in the same run, and the read-failure probability from that split, the sense amplifier's offset sigma and its "
              "noise. The noise is an estimate from `.noise` on the sense amplifier at its decision point, since ngspice has "
              "no periodic noise analysis and its devices are silent in a transient run.", "",
              "The read-failure probability is the chance that a read resolves the wrong way. Three spreads are added in "
              "quadrature and set against the nominal split at sense enable: the read cell's split, the sense amplifier's offset "
              "(with its mean) and its input noise. The cell's spread comes from the threshold mismatch of its access and driver "
              "devices, by the PDK's formula, with the split taken as proportional to the cell current. The offset is that of "
              "the offset bench's own deck, 20 seeds on the extracted column in a read's conditions. The figure does not cover "
              "a read still undecided when sae falls with the clock, which the macro bench's sense margin bounds.", "",
              "The failure probability is far below what a double can hold, so the bench prints it as 0 beside its "
              "base-10 logarithm, which the table gives at each corner's own supply. The specification states it at 1.62 V, "
              "the supply of ss and sf.", "",
              "| Corner | Model split (mV) | Transistor split (mV) | Error (%) | Offset mean / sigma (mV) | "
              "Cell split sigma, read of 0 / 1 (mV) | Noise (mV rms) | log10 of read failures per access |",
              "|---|---:|---:|---:|---|---|---:|---:|"]
    for corner in model_corners:
        values = model[corner]
        lines.append(f"| {corner} | {values['split_mv']:.0f} | {values['transistor_split_mv']:.0f} | "
                     f"{values['split_error_pct']:.1f} | {values['offset_mean_mv']:.2f} / {values['offset_sigma_mv']:.2f} | "
                     f"{values['split_sigma_read0_mv']:.1f} / {values['split_sigma_read1_mv']:.1f} | "
                     f"{values['noise_mv']:.2f} | {values['read_fail_log10']:.0f} |")

    lines += ["", "## Minimum supply", "",
              "From `make vmin` (doc/vmin.md names its run, which may be of an earlier circuit): each fixed-seed mismatch "
              "sample of the whole circuit, with the extracted column, writes and reads a word at falling supplies. The sense "
              "and write margins of each mismatch sample at ss and sf, -40 and 105 C, 1.62 and 1.52 V are in doc/margin.md "
              "(`make margin`).", "",
              "| Corner | Temperature (C) | Lowest passing supply of the worst sample (V) | Of the best sample (V) |",
              "|---|---:|---:|---:|"]
    for (corner, temp), lows in sorted(vmin_rows.items()):
        shown = [low for low in lows if low is not None]
        worst = "a sample never passed" if None in lows else f"{max(shown):.2f}"
        best = f"{min(shown):.2f}" if shown else "none"
        lines.append(f"| {corner} | {temp:g} | {worst} | {best} |")

    lines += ["", "## Plots", "",
              "![read at ss](datasheet_read_ss.png)", "",
              "A read of 0x7F at ss after the writes of 0xA5 and 0x3C (hold run above, extracted column): clock, the far end of "
              "wordline 15, the bitlines of column 63, the read lines of bit 7, sae and dout[7].", "",
              "![butterfly](datasheet_butterfly.png)", "",
              "Read butterfly of the schematic cell at tt and fs, 1.62 V, without mismatch (`make datasheet`).", "",
              "![offset](datasheet_offset.png)", "",
              f"Offset of the sense amplifier on the extracted column, 40 seeds at each corner (offset bench of {run_name}).", "",
              "![minimum supply](datasheet_vmin.png)", "",
              "Lowest passing supply of each sample (`make vmin`).", "",
              "![column layout](column_layout.png)", "",
              "The drawn column 63: 16 cells, precharge, mux legs, write driver and sense amplifier (`make layout_png`).", "",
              "## Changes from the reference design", "",
              "The reference is the 128-byte, 8-bit embedded SRAM at 100 MHz of \"Optimization of SRAM Memory Cell Based on "
              "Physical Alpha-Power Law MOSFET Model\" (section 5), in a 0.18 um process with 0.4 V thresholds.", "",
              "- The cell is our own 6T cell drawn under the kit's logic rules, 7.43 by 1.96 um, with a 0.42/0.30 access "
              "device, a 0.84/0.15 driver and a 0.42/0.30 load. The kit's SRAM cells and their tighter rules are not used.",
              "- Its wire loads come from the extracted column. Every line across the 64 columns carries about 91 fF of wire, "
              "which the reference's array did not have and which costs the power row.",
              "- R1 and R2 were re-derived with equations (9) and (10) refitted to nfet_01v8 and pfet_01v8 at each corner, with "
              "3 sigma of threshold mismatch on each device (doc/sizing.md). R1 is 4 and R2 is 1, against the reference's "
              "limits of R1 above 1.1 and R2 below 2.2 at nominal threshold.",
              "- The column mux reads through PMOS legs, which pass the bitline's level near vdd without a threshold drop, "
              "and writes through NMOS legs.",
              "- 100 MHz is held at this kit's slow corner (ss, 1.62 V, 105 C) and at the crossings of doc/crossings.md, "
              "where the reference quotes a typical access.", "",
              "The macro has no feedback amplifier and no self-biased block. The sense amplifier is a clocked latch, the "
              "write driver a cross-coupled pair that is driven, and the decoder and controller are logic, so no stability "
              "or start-up analysis applies.", "",
              "## Run", "",
              f"Written by scripts/datasheet.py, the script of `make datasheet`, on {datetime.date.today().isoformat()} from {run_name}. "
              f"The drawn column's own sign-off ended {verdict(Path(column_run) / 'report.json')}, and the "
              f"macro's ended {verdict(Path(run) / 'report.json')}. The setup and hold searches ran with "
              f"`{search['command']}` at {search['commit']} on {search['date']}.", ""]
    (doc / "datasheet.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/sram128x8", help="folder of the last signoff run of the macro")
    parser.add_argument("--column-run", default="build/signoff/column")
    parser.add_argument("--name", required=True, help="words that name the run, such as the commit and command")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--vmin", default="doc/vmin.csv")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--reuse-timing", action="store_true", help="read the setup and hold runs already in --work")
    parser.add_argument("--reuse-search", action="store_true", help="read the setup and hold searches already in --work")
    args = parser.parse_args(argv)
    work = ROOT / args.work
    work.mkdir(parents=True, exist_ok=True)
    try:
        vmin_rows = vmin_summary(ROOT / args.vmin)
        model_corners = CORNERS
        timing = read_timing(work) if args.reuse_timing else simulate_timing(work)
        command = "make datasheet" if os.environ.get("MAKELEVEL") else "scripts/datasheet.py"
        search = read_search(work) if args.reuse_search else simulate_search(work, command)
        plots(args.run, work, work / "hold", vmin_rows, ROOT / args.doc)
        write(args.run, args.column_run, model_corners, timing, search, vmin_rows, args.name, ROOT / args.doc)
    except (DataError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc}/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
