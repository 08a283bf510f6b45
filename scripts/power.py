#!/usr/bin/env python3
"""Writes the energy table of the whole circuit from a run of the macro bench: each supply consumer's
energy per read and per write beside its switched capacitance times swing times vdd."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_bench  # noqa: E402
import make_sram  # noqa: E402
from make_write_bench import BenchError, read_liberty  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import netlist, read, timing  # noqa: E402

KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT_PREFIX = "sky130_fd_sc_hd__"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I)
HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", re.M)
GROUPS = {"array": "vdd_array", "periph": "vdd_periph", "dec": "vdd_dec", "ctrl": "vdd_ctrl"}
CRITICAL = make_sram.CRITICAL_COLUMN
TOP_BIT = make_sram.BITS - 1
SCHEMATIC_BITS = [bit for bit in range(make_sram.BITS) if bit != TOP_BIT]

# each consumer's name in the tables and what it holds
NAMES = {
    "bitlines_selected": ("Selected bitlines", "precharge, equaliser and mux leg of the 8 columns that an access selects"),
    "bitlines_half": ("Half-selected bitlines", "the same of the other 56 columns"),
    "cells": ("Cells of rows 11 and 15", "the cells held as transistors outside the drawn column"),
    "write_drivers": ("Write drivers of bits 0 to 6", "write drivers with their write lines"),
    "read_lines": ("Read lines of bits 0 to 6", "charge that the read-line precharge puts back on rbl and rblb"),
    "sense_amplifiers": ("Sense amplifiers of bits 0 to 6", "StrongARM, output latch and dout driver, less the read lines"),
    f"column{CRITICAL}_periphery": ("Bit 7 in the drawn column",
                                    "write driver, read-line precharge, sense amplifier and dout driver of bit 7"),
    "predecoders": ("Predecoders", "address complements, pulse enable and the pa and pb predecoders"),
    "wordlines": ("Wordlines and row drivers", "row nands and wordline drivers with the wordlines they charge"),
    "replica_row": ("Replica row", "replica wordline driver and its 8 sections"),
    "replica_column": ("Replica column", "replica bitline precharge and replica cells"),
    "tap_chain": ("Tap chain", "read_b, end, the sense-enable taps and the read-leg release delay"),
    "rsel_off": ("rsel_off and its driver", "rsel_off nand and inverter"),
    "sae": ("sae and its driver", "sae nand and inverter"),
    "latches": ("Controller latches", "input latches of address, en, we and din"),
    "clock": ("Controller clock gates", "gates on clk or its complement (wl_en and wen gating, din latch gate)"),
    "logic": ("Controller logic", "column decode and the remaining gates"),
    "ra": ("ra lines and drivers", "row address drivers and the decoder inputs they charge"),
    "wl_en": ("wl_en and its driver", "wl_en driver"),
    "rd": ("rd and its driver", "rd inverter"),
    "pre_b": ("pre_b and its clock buffer", "pre_b clock buffer with the precharge gates it charges"),
    "wsel": ("wsel lines and drivers", "write-select drivers"),
    "rsel_b": ("rsel_b lines and drivers", "read-select drivers"),
    "read_window": ("Read-window gates", "read clock gates and the inverter on rsel_off"),
    "wen": ("wen and its driver", "write-enable driver"),
    "wd": ("wd lines and drivers", "write-data drivers"),
}

# swings from the bench, in mV: the half-selected line that falls, both lines of a selected column, a read line
SWINGS = {("half", "read"): "half_swing_mv", ("half", "write"): "half_swing_write_mv",
          ("selected", "read"): "selected_swing_read_mv", ("selected", "write"): "selected_swing_write_mv",
          ("read_line", "read"): "read_line_swing_read_mv", ("read_line", "write"): "read_line_swing_write_mv"}


class PowerError(Exception):
    pass


def read_figures(log_text):
    figures = {}
    for line in log_text.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def wanted_figures(consumers):
    names = ["power_mw"] + [f"energy_{op}_pj" for op in ("read", "write")]
    names += [f"energy_{group}_{op}_pj" for group in GROUPS for op in ("read", "write")]
    names += [f"energy_{name}_{op}_pj" for group in consumers for name in consumers[group] for op in ("read", "write")]
    return names + list(SWINGS.values())


def check_sums(figures, consumers, tolerance=0.01):
    """Every group's consumers must add up to the group's own energy, within tolerance pJ."""
    for group, names in consumers.items():
        for op in ("read", "write"):
            total = sum(figures[f"energy_{name}_{op}_pj"] for name in names)
            group_total = figures[f"energy_{group}_{op}_pj"]
            if abs(total - group_total) > tolerance:
                raise PowerError(f"the consumers of {GROUPS[group]} add up to {total:.4f} pJ per {op} "
                                 f"against the group's {group_total:.4f} pJ")


def run_conditions(deck_text):
    match = HEADER.search(deck_text)
    if not match:
        raise PowerError("the run's deck does not name its corner, supply and temperature")
    return match[1], float(match[2]), float(match[3])


def bench_cycles(deck_text, cycles):
    """The bench's cycles, held to the cycles whose energy the run's deck integrates."""
    measured = sorted({int(number) for number in re.findall(r"\bcharge_array_c(\d+)\b", deck_text)})
    expected = [cycle for cycle, (op, _, _) in enumerate(cycles) if op in ("read", "write")]
    if measured != expected:
        raise PowerError("the run's deck integrates other cycles than the macro bench's")
    return cycles


# switched capacitance from the netlist

class Loads:
    """Capacitance of the nets of the whole circuit as simulated: gate and junction capacitance of the
    devices from the fitted table, capacitors, and the Liberty input capacitance of kit-cell pins."""

    def __init__(self, paths, scope, fitted, liberty_text):
        kit = {name.lower() for path in paths
               for name in re.findall(rf"(?im)^\.subckt\s+({KIT_PREFIX}\S+)", Path(path).read_text())}
        self.flat = netlist.flatten(paths, "sram128x8", scope, leaves=kit)
        # the drawn column's devices are split into fingers, which take the fitted device of their length
        # nearest in width, scaled, as the model does
        self.fitted = dict(fitted)
        for device in self.flat.devices:
            if netlist.key(device) not in self.fitted:
                self.fitted[netlist.key(device)] = read.fitted_device(fitted, device.kind, device.width, device.length)
        cells = sorted({cell for _, cell, _ in self.flat.leaves})
        pins = read_liberty(liberty_text, cells) if cells else {}
        self.pins = {}
        for _, cell, mapping in self.flat.leaves:
            for pin, net in mapping.items():
                direction, capacitance = pins[cell].get(pin.upper(), ("", 0.0))
                if direction == "input":
                    self.pins[net] = self.pins.get(net, 0.0) + capacitance

    def __call__(self, *nets):
        total = 0.0
        for net in nets:
            root = self.flat.net(net)
            if not any(root in (d.drain, d.gate, d.source) for d in self.flat.devices) and root not in self.pins \
                    and not any(root in (a, b) for a, b, _ in self.flat.capacitors):
                raise PowerError(f"no net {net} in the whole circuit")
            total += netlist.flat_load(self.flat, root, self.fitted) + self.pins.get(root, 0.0)
        return total


def rises(before, after):
    return int(bool(after) and not bool(before))


def tap_nets():
    """Outputs of the row decoder's gates that the metered circuit feeds from the tap chain's supply."""
    pattern = dict(make_sram.DECODER_CONSUMERS)["tap_chain"]
    _, _, decoder = timing.circuit()
    nets = [gate.output for gate in decoder.gates if re.fullmatch(pattern, gate.name)]
    if not nets:
        raise ValueError("row_decoder: no tap-chain gate")
    return nets


def switched(cycles, loads, swings, vdd):
    """Charge moved per read and per write by each consumer's lines, as C times swing, in coulombs.

    A line is counted in the cycle in which the supply charges it. Lines set up in the low phase
    (ra, rd, wsel, wd, the pb predecoders) count in the cycle before their access, as the bench's
    windows take them."""
    accesses = list(cycles)
    addresses, written, last_address, last_data = [], [], accesses[0][1], 0
    for op, address, data in accesses:
        last_address = address if op != "idle" else last_address
        last_data = data if op == "write" else last_data
        addresses.append(last_address)
        written.append(last_data)
    row = [make_sram.bit_reversed(address >> 3) for address in addresses]
    column = [address & 7 for address in addresses]

    def bitline(c):
        return (loads(f"bl{c}") + loads(f"blb{c}")) / 2

    def read_line(bit):
        # bits 0 to 6 reach their sense amplifiers through the read-line sources, on nets LINE_sense
        return sum(loads(*[f"{side}{bit}"] + [f"{side}{bit}_sense"] * (bit in SCHEMATIC_BITS)) for side in ("rbl", "rblb"))

    def sense(prefix):
        return loads(f"{prefix}dl", f"{prefix}dr") + (loads(f"{prefix}ol") + loads(f"{prefix}or")) / 2

    # the chain moves in reads only: end rises as the replica bitline falls in a read's high phase
    tap = tap_nets()
    sums = {}

    def add(name, op, charge):
        sums.setdefault(name, {"read": [], "write": []})[op].append(charge)

    for k, (op, _, _) in enumerate(accesses):
        if op not in ("read", "write"):
            continue
        following = accesses[k + 1][0] if k + 1 < len(accesses) else None
        reads, writes = op == "read", op == "write"
        selected = [8 * bit + column[k] for bit in range(make_sram.BITS)]
        half = [c for c in range(make_sram.COLUMNS) if c not in selected]

        add("bitlines_selected", op, sum(map(bitline, selected)) * swings[("selected", op)])
        add("bitlines_half", op, sum(map(bitline, half)) * swings[("half", op)])
        add("cells", op, None)
        add("write_drivers", op, writes * sum((loads(f"wbl{bit}") + loads(f"wblb{bit}")) / 2 for bit in SCHEMATIC_BITS) * vdd)
        add("read_lines", op, sum(map(read_line, SCHEMATIC_BITS)) * swings[("read_line", op)])
        add("sense_amplifiers", op, reads * sum(sense(f"xsense{bit}.") for bit in SCHEMATIC_BITS) * vdd)
        add(f"column{CRITICAL}_periphery", op, read_line(TOP_BIT) * swings[("read_line", op)]
            + (reads * sense(f"xcolumn{CRITICAL}.xsense_")
               + writes * (loads(f"wbl{TOP_BIT}") + loads(f"wblb{TOP_BIT}")) / 2) * vdd)

        # decoder: the accessed row's pulse, and the static predecode of the next access set up in the low phase
        pulse, block = row[k] % 4, row[k] // 4
        charge = loads("xdecoder.pe_b", "xdecoder.pe", f"xdecoder.pa{pulse}_b", f"xdecoder.pa{pulse}")
        if following is not None:
            now, then = row[k], row[k + 1]
            charge += sum(loads(f"xdecoder.ra{i}_b") for i in range(4) if (now >> i) & 1 and not (then >> i) & 1)
            if then // 4 != block:
                charge += loads(f"xdecoder.pb{then // 4}", f"xdecoder.pb{block}_b")
            elif reads:
                # end takes the accessed pb line down in a read, and it rises again as wl_en falls
                charge += loads(f"xdecoder.pb{block}")
        add("predecoders", op, charge * vdd)
        add("wordlines", op, loads(f"wl{row[k]}", f"xdecoder.xrow{row[k]}.sel_b") * vdd)
        add("replica_row", op, loads("xdecoder.rep_b", "xdecoder.rwl0") * vdd)
        add("replica_column", op, loads("xdecoder.rbl_rep") * vdd)
        add("tap_chain", op, reads * loads(*[f"xdecoder.{net}" for net in tap]) * vdd)
        add("rsel_off", op, reads * loads("rsel_off", "xdecoder.rsel_off_b") * vdd)
        add("sae", op, reads * loads("sae", "xdecoder.sae_b") * vdd)

        # controller
        for name in ("latches", "clock", "logic"):
            add(name, op, None)
        charge = 0.0
        if following is not None:
            charge += sum(loads(f"ra{i}") * rises((addresses[k] >> (3 + i)) & 1, (addresses[k + 1] >> (3 + i)) & 1)
                          for i in range(4))
        add("ra", op, charge * vdd)
        add("wl_en", op, loads("wl_en") * vdd)
        add("rd", op, (following is not None) * loads("rd") * rises(reads, following == "read") * vdd)
        add("pre_b", op, loads("pre_b") * vdd)
        charge = 0.0
        if following is not None:
            for address in range(8):
                charge += loads(f"wsel{address}") * rises(writes and column[k] == address,
                                                          following == "write" and column[k + 1] == address)
        add("wsel", op, charge * vdd)
        add("rsel_b", op, reads * loads(f"rsel_b{column[k]}") * vdd)
        add("read_window", op, reads * loads("xcontrol.read_window", f"xcontrol.read_clock_{column[k]}") * vdd)
        add("wen", op, writes * loads("wen") * vdd)
        charge = 0.0
        if following == "write":
            charge = sum(loads(f"wd{bit}") * rises((written[k] >> bit) & 1, (accesses[k + 1][2] >> bit) & 1)
                         for bit in range(make_sram.BITS))
        add("wd", op, charge * vdd)

    means = {}
    for name, by_op in sums.items():
        means[name] = {op: None if any(value is None for value in values) else sum(values) / len(values)
                       for op, values in by_op.items()}
    return means


# the document

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/power.md"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PowerError(f"cannot name the commit: {error}") from None
    return f"{head} with uncommitted changes" if changes else head


def picojoules(value):
    if value is None:
        return "not estimated"
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def document(figures, estimates, consumers, conditions, run, folder, revision, limit):
    corner, vdd, temp = conditions
    read_total, write_total = figures["energy_read_pj"], figures["energy_write_pj"]
    lines = ["# Energy by consumer", "",
             f"Generated by `scripts/power.py` (`make power`) from the macro bench's run at {corner}; do not edit.", "",
             "The macro bench simulates the metered whole circuit (`spice/sram128x8_metered.spice`), in which each "
             "consumer is fed from its supply group through its own 0 V source, and integrates each source's current "
             "over every read and write cycle of its pattern. The energies are means over the bench's reads and "
             "writes at 100 MHz, with the extracted column 63 and every other block from its schematic. The read "
             "lines of bits 0 to 6 are told from their sense amplifiers by the charge that passes where the sense "
             "amplifiers join the lines. Column 63's bitlines count among the selected bitlines when column "
             "address 7 is accessed and among the half-selected ones otherwise, together with its 16 cells.", "",
             "Beside each simulated figure stands C times swing times vdd from the netlist, for the lines that the "
             "consumer charges in that kind of cycle. C is the gate and junction capacitance of the devices on the "
             "line from the alpha-power model's fitted table, the wire loads of `spice/wire_loads.spice` and the "
             "extracted column's own capacitance, and the Liberty input capacitance of the controller's kit cells on "
             "it. The swing is vdd for logic lines and the simulated swing for bitlines and read lines. A line set up "
             "in the low phase for the next access is counted in the cycle that charges it, as the bench's windows "
             "count it.", "",
             "## Run", "",
             "| Item | Value |", "|---|---|",
             f"| Command | `{run}` |", f"| Folder | `{folder}` |",
             f"| Corner | {corner}, {vdd:g} V, {temp:g} C |", f"| Commit | {revision} |",
             "| Source | extracted column 63 in the whole circuit, the rest from schematics |", "",
             "## Consumers", "",
             "| Consumer | Supply | Holds |", "|---|---|---|",
             *[f"| {NAMES[name][0]} | {GROUPS[group]} | {NAMES[name][1]} |" for group, names in consumers.items()
               for name in names], "",
             "## Energy per cycle", "",
             "| Consumer | Supply | Read (pJ) | Write (pJ) | Read, C·swing·vdd (pJ) | Write, C·swing·vdd (pJ) |",
             "|---|---|---:|---:|---:|---:|"]
    for group, names in consumers.items():
        for name in names:
            estimate = estimates[name]
            lines.append(f"| {NAMES[name][0]} | {GROUPS[group]} | {picojoules(figures[f'energy_{name}_read_pj'])} | "
                         f"{picojoules(figures[f'energy_{name}_write_pj'])} | {picojoules(estimate['read'])} | "
                         f"{picojoules(estimate['write'])} |")
        lines.append(f"| **{GROUPS[group]}** | | **{figures[f'energy_{group}_read_pj']:.3f}** | "
                     f"**{figures[f'energy_{group}_write_pj']:.3f}** | | |")
    lines.append(f"| **Total** | | **{read_total:.3f}** | **{write_total:.3f}** | | |")
    lines += ["", f"Read and write alternating at 100 MHz draw {figures['power_mw']:.3f} mW "
                  f"(`power_mw` of the same run), against at most {limit:g} mW in the specification.", "",
              "The read lines' figure is the net charge that their precharge draws over a cycle. By charge balance it "
              "equals what the lines pass to the bitlines through the read legs, because the charge that the input "
              "pair's kickback takes from a line comes back to it when the sense amplifier resets. The lines' dip "
              "therefore costs its energy in the sense amplifiers' row and the bitlines' rows, and a small negative "
              "figure means that the bitlines gave the read lines charge.", "",
              "The controller's latches, clock gates and logic and the cells have no estimate, because the kit cells' "
              "inner nodes and the cells' flips are outside the fitted table. The sense amplifiers' estimate counts "
              "the StrongARM's inner nodes (dl, dr and the latch output that falls), not the output latch or dout, "
              "and the controller's drivers are counted without their own diffusion.", "",
              "## Simulated swings", "",
              "| Lines | Read (mV) | Write (mV) |", "|---|---:|---:|",
              f"| Half-selected bitline that falls | {figures['half_swing_mv']:.0f} | {figures['half_swing_write_mv']:.0f} |",
              f"| Both bitlines of a selected column together | {figures['selected_swing_read_mv']:.0f} | "
              f"{figures['selected_swing_write_mv']:.0f} |",
              f"| Read line | {figures['read_line_swing_read_mv']:.0f} | {figures['read_line_swing_write_mv']:.0f} |",
              "", "## Where the next picojoule is", "", *next_picojoule(figures, estimates, consumers, limit)]
    return "\n".join(lines) + "\n"


def next_picojoule(figures, estimates, consumers, limit):
    pair = figures["energy_read_pj"] + figures["energy_write_pj"]
    allowed = 2 * limit * 1e-3 * make_bench.PERIOD * 1e12
    both = {name: figures[f"energy_{name}_read_pj"] + figures[f"energy_{name}_write_pj"]
            for names in consumers.values() for name in names}
    ranked = sorted(both, key=both.get, reverse=True)
    first, second, third = ranked[:3]
    label = lambda name: NAMES[name][0][0].lower() + NAMES[name][0][1:]
    text = [f"A read and a write together take {pair:.2f} pJ. At most {limit:g} mW allows {allowed:.2f} pJ, so "
            f"{pair - allowed:.2f} pJ must go."
            if pair > allowed else f"A read and a write together take {pair:.2f} pJ, within the {allowed:.2f} pJ "
            f"that {limit:g} mW allows."]
    text.append(f"The largest consumer is the {label(first)}, with {both[first]:.2f} pJ of a read and a write together "
                f"({100 * both[first] / pair:.0f} % of the total), followed by the {label(second)} ({both[second]:.2f} pJ) "
                f"and the {label(third)} ({both[third]:.2f} pJ).")
    text.append(f"Of those {both[first]:.2f} pJ, {figures[f'energy_{first}_read_pj']:.2f} pJ fall in the read and "
                f"{figures[f'energy_{first}_write_pj']:.2f} pJ in the write.")
    if "bitlines_half" in (first, second, third):
        text.append(f"A half-selected column's falling bitline swings {figures['half_swing_write_mv']:.0f} mV in a write "
                    f"against {figures['half_swing_mv']:.0f} mV in a read, so the length of the wordline pulse sets "
                    f"most of that energy.")
    for name in (first, second):
        estimate = estimates[name]
        if estimate["read"] is None or estimate["write"] is None:
            continue
        ratio = (estimate["read"] + estimate["write"]) / both[name]
        if ratio > 1.25:
            text.append(f"C·swing·vdd comes to {100 * ratio:.0f} % of the simulated energy of the {label(name)}, so the "
                        f"estimate counts more charge than their supply gives and the simulated figure is the one to go by.")
        elif ratio >= 0.8:
            text.append(f"C·swing·vdd accounts for {100 * ratio:.0f} % of the {label(name)}, so their energy is the "
                        f"charge of the lines themselves and only less capacitance or less swing will lower it.")
        else:
            text.append(f"C·swing·vdd accounts for only {100 * ratio:.0f} % of the {label(name)}, so most of their "
                        f"energy goes into crossover current and nodes that the estimate leaves out.")
    controller = sum(both[name] for name in ("latches", "clock", "logic"))
    text.append(f"The controller's latches, clock gates and logic take {controller:.2f} pJ together.")
    return [" ".join(text)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the energy table of the whole circuit from a macro bench run")
    parser.add_argument("folder", help="the run's folder, holding run.log, run.sp and cells.spice")
    parser.add_argument("--run", required=True, help="the command that made the run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "power.md"))
    parser.add_argument("--liberty", default=str(KIT_LIBERTY))
    parser.add_argument("--params", help="the fitted device table; model/params/CORNER.json by default")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "sram128x8.limits.toml"))
    parser.add_argument("--commit", help="the commit to name, in place of asking git")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        log = (folder / "run.log").read_text()
        deck = (folder / "run.sp").read_text()
        conditions = run_conditions(deck)
        consumers = make_bench.metered_consumers()
        missing = [name for names in consumers.values() for name in names if name not in NAMES]
        if missing:
            raise PowerError(f"no name for the consumer {missing[0]}")
        figures = read_figures(log)
        absent = [name for name in wanted_figures(consumers) if name not in figures or not math.isfinite(figures[name])]
        if absent:
            raise PowerError(f"{folder / 'run.log'} has no figure {absent[0]}")
        check_sums(figures, consumers)
        cycles = bench_cycles(deck, make_bench.MACRO)
        limit = next(row["max"] for row in tomllib.loads(Path(args.limits).read_text()).get("spec", [])
                     if row.get("name") == "average_power")
        fitted = json.loads(Path(args.params or ROOT / "model" / "params" / f"{conditions[0]}.json").read_text())["devices"]
        scope = netlist.parameters(folder / "run.sp")
        loads = Loads([folder / "run.sp", folder / "cells.spice"], scope, fitted, Path(args.liberty).read_text())
        vdd = conditions[1]
        swings = {key: figures[name] * 1e-3 for key, name in SWINGS.items()}
        charges = switched(cycles, loads, swings, vdd)
        estimates = {name: {op: None if charge is None else 1e12 * vdd * charge for op, charge in by_op.items()}
                     for name, by_op in charges.items()}
        revision = args.commit or commit()
    except (OSError, KeyError, StopIteration, ValueError, PowerError, BenchError, netlist.NetlistError,
            read.ModelError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    text = document(figures, estimates, consumers, conditions, args.run, folder, revision, limit)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
