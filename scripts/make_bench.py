#!/usr/bin/env python3
"""Types out whole-circuit testbenches from a list of access cycles."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from make_sram import CONSUMERS, READ_LINES  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 5e-9
SETUP = 1e-9
EDGE = 100e-12
SOURCE_OHMS = 200
ROWS, COLUMNS, BITS, CRITICAL_COLUMN = 16, 64, 8, 63


def bit_reversed(row):
    return int(f"{row:04b}"[::-1], 2)


def cells_of(address):
    """Physical (row, column) of each bit of a word."""
    row = bit_reversed(address >> 3)
    return [(row, 8 * bit + (address & 7)) for bit in range(BITS)]


def held(address, selected_rows):
    """Which bits of a word sit in cells held as transistors."""
    cells = transistor_cells(selected_rows)
    return [cell in cells for cell in cells_of(address)]


def transistor_cells(selected_rows):
    cells = {(row, column) for row in selected_rows for column in range(COLUMNS)}
    return cells | {(row, CRITICAL_COLUMN) for row in range(ROWS)}


def critical(address):
    """A read whose bit 7 sits in the far cell of the critical column."""
    return cells_of(address)[BITS - 1] == (15, CRITICAL_COLUMN)


def inner(address):
    """A read whose bit 7 sits in the far cell of column 62, which has a neighbour on each side."""
    return cells_of(address)[BITS - 1] == (15, CRITICAL_COLUMN - 1)


def separator(view):
    """Signoff flattens the drawn column's extraction, so a schematic's node x1.n below xcolumn63 is x1_n there."""
    return "_" if view == "extracted" else "."


def cell_node(row, column, name, view):
    if column == CRITICAL_COLUMN:
        return f"xsram.xcolumn{CRITICAL_COLUMN}.xcell{row}{separator(view)}{name}"
    return f"xsram.xcell{row}_{column}.{name}"


def sense_node(bit, name, view):
    if bit == BITS - 1:
        return f"xsram.xcolumn{CRITICAL_COLUMN}.xsense{separator(view)}{name}"
    return f"xsram.xsense{bit}.{name}"


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def seconds(value):
    return f"{value * 1e9:.4g}n"


def waveform(levels, change_after=SETUP):
    """PWL of a digital input that takes levels[k] for cycle k, changing change_after the previous rising edge."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge(cycle - 1) + change_after
            points += [f"{seconds(start)} {{{levels[cycle - 1]}*vdd}}", f"{seconds(start + EDGE)} {{{levels[cycle]}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def deck(title, cycles, selected_rows, initial, dout_initial=0, netlist="spice/sram128x8.spice", view="extracted",
         change_after=SETUP, consumers=False):
    """cycles: list of (op, address, data); op is 'idle', 'write' or 'read'. view: the drawn column's netlist.
    change_after: when the inputs move, after the previous rising edge. consumers: also measure the energy of
    each supply consumer and the swings of the bitlines and read lines, for which netlist must be the metered
    whole circuit."""
    count = len(cycles)
    stop = edge(count - 1) + PERIOD
    lines = [title, f".include $ROOT/{netlist}", ""]
    lines += ["* supplies, one source per group"]
    for group in GROUPS:
        lines.append(f"vdd_{group} vdd_{group} 0 {{vdd}}")
    pins = ["clk", "rst_n", "en", "we"] + [f"a{i}" for i in range(7)] + [f"d{i}" for i in range(8)]
    lines += ["", "xsram " + " ".join(pins + [f"q{i}" for i in range(8)]) + " vdd_array vdd_periph vdd_dec vdd_ctrl 0 sram128x8"]
    lines += [f"cq{i} q{i} 0 20f" for i in range(8)]

    lines += ["", "* clock and inputs through the source impedance"]
    lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {seconds(FIRST_EDGE)} {seconds(EDGE)} {seconds(EDGE)} "
                 f"{seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)})")
    lines.append(f"vrst_n rst_n_source 0 pwl(0 0 2n 0 {seconds(2e-9 + EDGE)} {{vdd}})")
    levels = {"en": [int(op != "idle") for op, _, _ in cycles], "we": [int(op == "write") for op, _, _ in cycles]}
    last_address, last_data = 0, 0
    addresses, datas = [], []
    for op, address, data in cycles:
        last_address = address if op != "idle" else last_address
        last_data = data if op == "write" else last_data
        addresses.append(last_address)
        datas.append(last_data)
    for i in range(7):
        levels[f"a{i}"] = [(a >> i) & 1 for a in addresses]
    for i in range(8):
        levels[f"d{i}"] = [(d >> i) & 1 for d in datas]
    for pin in pins:
        if pin not in ("clk", "rst_n"):
            lines.append(f"v{pin} {pin}_source 0 {waveform(levels[pin], change_after)}")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")

    lines += ["", "* stored data"]
    memory = {cell: initial.get(cell, 0) for cell in transistor_cells(selected_rows)}
    for (row, column), value in sorted(memory.items()):
        high, low = ("q", "qb") if value else ("qb", "q")
        lines.append(f".ic v({cell_node(row, column, high, view)})={{vdd}} v({cell_node(row, column, low, view)})=0")
    latches = ["en_latched", "we_latched"] + [f"addr_latched_{i}" for i in range(7)] + [f"wd{i}_core" for i in range(8)]
    lines.append(".ic " + " ".join(f"v(xsram.xcontrol.{name})=0" for name in latches))
    dout = [(dout_initial >> bit) & 1 for bit in range(BITS)]
    for bit in range(BITS):
        high, low = ("q", "qb") if dout[bit] else ("qb", "q")
        lines.append(f".ic v({sense_node(bit, high, view)})={{vdd}} v({sense_node(bit, low, view)})=0 "
                     f"v(q{bit})={{{dout[bit]}*vdd}}")

    # pulse counters: a smooth threshold of each far-end wordline and of sae, and its rising slope
    rows = sorted(selected_rows)
    far = {row: f"xsram.wl{row}_{CRITICAL_COLUMN}" for row in rows}
    lines += ["", "* observation only: pulse counters and levels gated by sae"]
    for row in rows:
        lines.append(f"bwl_level{row} wl_level{row} 0 v=0.5*(1+tanh((v({far[row]})-{{vdd}}/2)/0.15))")
        lines.append(f"bwl_rise{row} wl_rise{row} 0 v=max(ddt(v(wl_level{row})),0)")
    lines.append("bsae_level sae_level 0 v=0.5*(1+tanh((v(xsram.sae)-{vdd}/2)/0.15))")
    lines.append("bsae_rise sae_rise 0 v=max(ddt(v(sae_level)),0)")
    top = BITS - 1
    lines.append(f"brl_cm rl_cm 0 v=v(xsram.sae)>{{vdd}}/2 ? (v(xsram.rbl{top})+v(xsram.rblb{top}))/2 : {{vdd}}")
    lines.append(f"brl_mean rl_mean 0 v=(v(xsram.rbl{top})+v(xsram.rblb{top}))/2")
    lines.append(f"bbl_high bl_high 0 v=v(xsram.sae)>{{vdd}}/2 ? max(v(xsram.bl{CRITICAL_COLUMN}),v(xsram.blb{CRITICAL_COLUMN})) : {{vdd}}")
    # a StrongARM has decided once either latch output has fallen through half the supply
    for bit in range(BITS):
        lines.append(f"bdecide{bit} decide{bit} 0 v=min(v({sense_node(bit, 'ol', view)}),v({sense_node(bit, 'or', view)}))")
    far_cell = (15, CRITICAL_COLUMN)
    lines.append(f"bflip flip 0 v=v({cell_node(*far_cell, 'q', view)})-v({cell_node(*far_cell, 'qb', view)})")

    observed = [c for c in range(COLUMNS) if c // 8 in (0, BITS - 1)]
    # The meters' 0 V sources carry a few nA between edges, and the default 1 pA tolerance on branch
    # currents took six times as many Newton iterations; 1 nA leaves the figures as they were.
    options = ".option klu abstol=1e-9" if consumers else ".option klu"
    lines += ["", options, f".tran 20p {seconds(stop)}"]
    saved = ["clk", "xsram.sae", "xsram.pre_b", "xsram.xdecoder.rbl_rep", f"xsram.rsel_b{top}", "sae_rise", "rl_cm", "rl_mean", "bl_high"]
    saved += [far[row] for row in rows] + [f"wl_rise{row}" for row in rows] + [f"q{i}" for i in range(8)]
    saved += [f"xsram.rbl{b}" for b in range(BITS)] + [f"xsram.rblb{b}" for b in range(BITS)]
    saved += [f"xsram.bl{c}" for c in observed] + [f"xsram.blb{c}" for c in observed]
    saved += [cell_node(row, column, "q", view) for row, column in sorted(memory)]
    saved += [f"decide{bit}" for bit in range(BITS)] + ["flip"]
    currents = [f"vdd_{group}" for group in GROUPS]
    if consumers:
        currents += [f"v.xsram.vsupply_{consumer}" for group in GROUPS for consumer in CONSUMERS[group]]
        currents += [f"v.xsram.vread_{line}" for line in READ_LINES]
    lines.append(".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(f"i({source})" for source in currents))

    lines += ["", "* checks"]
    errors, holds, accesses, splits, swings, words, drops, kicks, ends = [], [], [], [], [], [], [], [], []
    decisions, sense_margins, write_margins = [], [], []
    energies = {"read": [], "write": []}
    metered = {"half_write": [], "selected_read": [], "selected_write": [], "read_lines_read": [], "read_lines_write": []}
    first_critical = None
    for cycle, (op, address, data) in enumerate(cycles):
        start, end = edge(cycle), edge(cycle) + PERIOD
        window = f"from={seconds(start)} to={seconds(end - 0.2e-9)}"
        tag = f"c{cycle}"
        delay = seconds(start - 0.5e-9)
        row_of_access = bit_reversed(address >> 3)
        for row in rows:
            lines.append(f".meas tran wl_pulses{row}_{tag} integ v(wl_rise{row}) {window}")
            wanted = int(op != "idle" and row_of_access == row)
            lines.append(f".meas tran pulse_errors{row}_{tag} param='abs(wl_pulses{row}_{tag}-{wanted})>0.5 ? 1 : 0'")
            errors.append(f"pulse_errors{row}_{tag}")
        lines.append(f".meas tran sae_pulses_{tag} integ v(sae_rise) {window}")
        lines.append(f".meas tran sae_errors_{tag} param='abs(sae_pulses_{tag}-{int(op == 'read')})>0.5 ? 1 : 0'")
        errors.append(f"sae_errors_{tag}")
        if op in energies:
            for group in GROUPS:
                lines.append(f".meas tran charge_{group}_{tag} integ i(vdd_{group}) from={seconds(start)} to={seconds(end)}")
            energies[op].append(tag)
            if consumers:
                lines += consumer_measures(tag, op, address, start, end, observed, metered)
        if op == "write":
            for (row, column), bit in zip(cells_of(address), range(BITS)):
                if (row, column) not in memory:
                    continue
                value = (data >> bit) & 1
                if (row, column) == far_cell and memory[far_cell] != value:
                    write_margins.append(flip_margin(lines, tag, delay, far[15], value))
                memory[(row, column)] = value
        if op == "read":
            checked = held(address, selected_rows)
            expected = [memory.get(cell, 0) for cell in cells_of(address)]
            for bit in range(BITS):
                if not checked[bit]:
                    continue
                if expected[bit] != dout[bit]:
                    direction = "rise" if expected[bit] else "fall"
                    lines.append(f".meas tran access_{tag}_{bit} trig v(clk) val='vdd/2' td={delay} rise=1 "
                                 f"targ v(q{bit}) val='vdd/2' td={delay} {direction}=1")
                    accesses.append(f"access_{tag}_{bit}")
                dout[bit] = expected[bit]
            lines.append(f".meas tran sae_high_{tag} trig v(xsram.sae) val='vdd/2' td={delay} rise=1 "
                         f"targ v(xsram.sae) val='vdd/2' td={delay} fall=1")
            for bit in range(BITS):
                if checked[bit]:
                    lines.append(f".meas tran decide_{tag}_{bit} trig v(xsram.sae) val='vdd/2' td={delay} rise=1 "
                                 f"targ v(decide{bit}) val='vdd/2' td={delay} fall=1")
                    lines.append(f".meas tran sense_margin_{tag}_{bit} param='sae_high_{tag}-decide_{tag}_{bit}'")
                    decisions.append(f"decide_{tag}_{bit}")
                    sense_margins.append(f"sense_margin_{tag}_{bit}")
            terms = [f"(dout_{tag}_{bit} > vdd/2 ? {2**bit} : 0)" for bit in range(BITS) if checked[bit]]
            words.append((tag, " + ".join(terms)))
            if critical(address) or inner(address):
                sign = 1 if expected[top] else -1
                lines.append(f".meas tran rbl_{tag} find v(xsram.rbl{top}) when v(xsram.sae)='vdd/2' rise=1 {window}")
                lines.append(f".meas tran rblb_{tag} find v(xsram.rblb{top}) when v(xsram.sae)='vdd/2' rise=1 {window}")
                lines.append(f".meas tran split_{tag} param='{sign}*(rbl_{tag}-rblb_{tag})'")
                splits.append(f"split_{tag}")
            if critical(address):
                first_critical = cycle if first_critical is None else first_critical
                lines.append(f".meas tran rl_low_{tag} min v(rl_cm) {window}")
                lines.append(f".meas tran rl_end_{tag} find v(rl_mean) "
                             f"at={seconds(start + PERIOD / 2 - 0.1e-9)}")
                ends.append(f"rl_end_{tag}")
                lines.append(f".meas tran bl_low_{tag} min v(bl_high) {window}")
                drops.append(f"rl_low_{tag}")
                kicks.append(f"bl_low_{tag}")
            half = [c for c in observed if c % 8 != address & 7]
            for column in half:
                for side in ("bl", "blb"):
                    lines.append(f".meas tran low_{side}{column}_{tag} min v(xsram.{side}{column}) {window}")
            terms = "+".join(f"(vdd-min(low_bl{c}_{tag},low_blb{c}_{tag}))" for c in half)
            lines.append(f".meas tran swing_{tag} param='({terms})/{len(half)}'")
            swings.append(f"swing_{tag}")
        # dout must hold its last read value through every cycle, writes too
        for bit in range(BITS):
            if op == "read" and not held(address, selected_rows)[bit]:
                continue
            lines.append(f".meas tran dout_{tag}_{bit} find v(q{bit}) at={seconds(end - 0.3e-9)}")
            check = f"dout_{tag}_{bit} < vdd/2" if dout[bit] else f"dout_{tag}_{bit} > vdd/2"
            lines.append(f".meas tran dout_error_{tag}_{bit} param='{check} ? 1 : 0'")
            errors.append(f"dout_error_{tag}_{bit}")
            if op != "read":
                holds.append(f"dout_error_{tag}_{bit}")

    # every cell held as transistors must end with the data the sequence left in it
    lines += ["", "* cells at the end"]
    for (row, column), value in sorted(memory.items()):
        name = f"cell_{row}_{column}"
        lines.append(f".meas tran {name} find v({cell_node(row, column, 'q', view)}) at={seconds(stop - 0.1e-9)}")
        check = f"{name} < vdd/2" if value else f"{name} > vdd/2"
        lines.append(f".meas tran {name}_error param='{check} ? 1 : 0'")
        errors.append(f"{name}_error")

    lines += ["", "* figures"]
    for tag, terms in words:
        lines.append(f".meas tran word_{tag} param='{terms}'")
    lines.append(f".meas tran bit_errors param='{' + '.join(errors)}'")
    lines.append(f".meas tran hold_errors param='{' + '.join(holds) or '0'}'")
    if accesses:
        lines.append(f".meas tran access_ns param='1e9*{fold('max', accesses)}'")
    if splits:
        lines.append(f".meas tran split_mv param='1e3*{fold('min', splits)}'")
        lines.append(f".meas tran rl_cm_dip_mv param='1e3*(vdd-{fold('min', drops)})'")
        lines.append(f".meas tran rl_cm_drop_mv param='1e3*(vdd-{fold('min', ends)})'")
        lines.append(f".meas tran bl_kick_mv param='1e3*(vdd-{fold('min', kicks)})'")
    if decisions:
        lines.append(f".meas tran sense_decision_ns param='1e9*{fold('max', decisions)}'")
        lines.append(f".meas tran sense_margin_ns param='1e9*{fold('min', sense_margins)}'")
    if write_margins:
        lines.append(f".meas tran write_margin_ns param='1e9*{fold('min', write_margins)}'")
    if swings:
        lines.append(f".meas tran half_swing_mv param='1e3*({' + '.join(swings)})/{len(swings)}'")
    if energies["read"] and energies["write"]:
        for group in GROUPS:
            for op, tags in energies.items():
                total = " + ".join(f"charge_{group}_{tag}" for tag in tags)
                lines.append(f".meas tran energy_{group}_{op}_pj param='-1e12*vdd*({total})/{len(tags)}'")
        for op in energies:
            lines.append(f".meas tran energy_{op}_pj param='{' + '.join(f'energy_{group}_{op}_pj' for group in GROUPS)}'")
        # alternating reads and writes, from the mean energy of each kind of cycle
        lines.append(f".meas tran power_mw param='1e-9*(energy_read_pj+energy_write_pj)/2/{PERIOD:g}'")
        if consumers:
            lines += consumer_figures(energies, metered)
    if first_critical is not None:
        delay = seconds(edge(first_critical) - 0.5e-9)
        clock = f"trig v(clk) val='vdd/2' td={delay} rise=1"
        for name, node, direction in (("wl_far", far[15], "rise"), ("wl_far_fall", far[15], "fall"),
                                      ("pulse_end", "xsram.xdecoder.rbl_rep", "fall"),
                                      ("rsel_off", f"xsram.rsel_b{top}", "rise"), ("sae", "xsram.sae", "rise")):
            lines.append(f".meas tran {name}_s {clock} targ v({node}) val='vdd/2' td={delay} {direction}=1")
            lines.append(f".meas tran {name}_ns param='1e9*{name}_s'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def metered_consumers():
    """Consumers as the macro bench reports them. The bitlines of the eight column addresses and of the drawn
    column are taken together as the selected and the half-selected bitlines of each access, and the read
    lines' share is taken out of the sense amplifiers' supply."""
    array = ["bitlines_selected", "bitlines_half"] + [name for name in CONSUMERS["array"]
                                                       if not name.startswith(("bitlines", f"column{CRITICAL_COLUMN}"))]
    periph = ["write_drivers", "read_lines", "sense_amplifiers"] + [name for name in CONSUMERS["periph"]
                                                                    if name not in ("write_drivers", "sense_amplifiers")]
    return {"array": array, "periph": periph} | {group: CONSUMERS[group] for group in GROUPS if group not in ("array", "periph")}


def consumer_measures(tag, op, address, start, end, observed, metered):
    """Charge of each consumer in one access, and the swings of the observed bitlines and of the read lines."""
    lines = []
    energy_window = f"from={seconds(start)} to={seconds(end)}"
    window = f"from={seconds(start)} to={seconds(end - 0.2e-9)}"
    for group in GROUPS:
        for consumer in CONSUMERS[group]:
            lines.append(f".meas tran charge_{consumer}_{tag} integ i(v.xsram.vsupply_{consumer}) {energy_window}")
    column = address & 7
    selected = [f"charge_bitlines{column}_{tag}"]
    if column == CRITICAL_COLUMN % 8:
        selected.append(f"charge_column{CRITICAL_COLUMN}_array_{tag}")
    others = [f"charge_bitlines{other}_{tag}" for other in range(8) if other != column]
    if column != CRITICAL_COLUMN % 8:
        others.append(f"charge_column{CRITICAL_COLUMN}_array_{tag}")
    lines.append(f".meas tran charge_bitlines_selected_{tag} param='{' + '.join(selected)}'")
    lines.append(f".meas tran charge_bitlines_half_{tag} param='{' + '.join(others)}'")
    for line in READ_LINES:
        lines.append(f".meas tran charge_read_{line}_{tag} integ i(v.xsram.vread_{line}) {energy_window}")
    lines.append(f".meas tran charge_read_lines_{tag} param='{' + '.join(f'charge_read_{line}_{tag}' for line in READ_LINES)}'")

    # the reads' half-selected swing is measured with the checks
    chosen = [c for c in observed if c % 8 == column]
    measured = chosen + ([c for c in observed if c % 8 != column] if op == "write" else [])
    for c in measured:
        for side in ("bl", "blb"):
            lines.append(f".meas tran low_{side}{c}_{tag} min v(xsram.{side}{c}) {window}")
    if op == "write":
        half = [c for c in observed if c % 8 != column]
        terms = "+".join(f"(vdd-min(low_bl{c}_{tag},low_blb{c}_{tag}))" for c in half)
        lines.append(f".meas tran swing_{tag} param='({terms})/{len(half)}'")
        metered["half_write"].append(f"swing_{tag}")
    terms = "+".join(f"(2*vdd-low_bl{c}_{tag}-low_blb{c}_{tag})" for c in chosen)
    lines.append(f".meas tran selected_swing_{tag} param='({terms})/{len(chosen)}'")
    metered[f"selected_{op}"].append(f"selected_swing_{tag}")

    for bit in range(BITS):
        for side in ("rbl", "rblb"):
            lines.append(f".meas tran read_line_low_{side}{bit}_{tag} min v(xsram.{side}{bit}) {window}")
    terms = "+".join(f"(vdd-read_line_low_{side}{bit}_{tag})" for bit in range(BITS) for side in ("rbl", "rblb"))
    lines.append(f".meas tran read_line_swing_{tag} param='({terms})/{2 * BITS}'")
    metered[f"read_lines_{op}"].append(f"read_line_swing_{tag}")
    return lines


def consumer_figures(energies, metered):
    lines = []
    for group, consumers in metered_consumers().items():
        for consumer in consumers:
            for op, tags in energies.items():
                total = " + ".join(f"charge_{consumer}_{tag}" for tag in tags)
                if consumer == "sense_amplifiers":
                    total += " - " + " - ".join(f"charge_read_lines_{tag}" for tag in tags)
                lines.append(f".meas tran energy_{consumer}_{op}_pj param='1e12*vdd*({total})/{len(tags)}'")
    # swings in mV: half-selected bitline that falls, both lines of a selected column together, and a read line
    names = {"half_write": "half_swing_write_mv", "selected_read": "selected_swing_read_mv",
             "selected_write": "selected_swing_write_mv", "read_lines_read": "read_line_swing_read_mv",
             "read_lines_write": "read_line_swing_write_mv"}
    for key, name in names.items():
        lines.append(f".meas tran {name} param='1e3*({' + '.join(metered[key])})/{len(metered[key])}'")
    return lines


def flip_margin(lines, tag, delay, wordline, value):
    """Measures from the far cell's flip to its wordline's fall in one write; returns the margin's name."""
    direction = "rise" if value else "fall"
    lines.append(f".meas tran flip_{tag} trig v(clk) val='vdd/2' td={delay} rise=1 "
                 f"targ v(flip) val=0 td={delay} {direction}=1")
    lines.append(f".meas tran wl_fall_{tag} trig v(clk) val='vdd/2' td={delay} rise=1 "
                 f"targ v({wordline}) val='vdd/2' td={delay} fall=1")
    lines.append(f".meas tran write_margin_{tag} param='wl_fall_{tag}-flip_{tag}'")
    return f"write_margin_{tag}"


def fold(function, names):
    """min or max of several measures as one nested expression."""
    expression = names[0]
    for name in names[1:]:
        expression = f"{function}({expression},{name})"
    return expression


GROUPS = ("array", "periph", "dec", "ctrl")

# 0x7F is the critical word (row 15, its bit 7 in column 63). 0x7E puts column 62 beside it
# in the same state as column 63 for each read, the worst neighbour for a read of 1.
# 0x6A has mixed address bits; 0x7B differs from it in one row bit and one column bit.
MACRO = [("idle", 0x7F, 0), ("write", 0x7F, 0xFF), ("read", 0x7F, 0), ("write", 0x7F, 0x00), ("write", 0x7E, 0x00),
         ("read", 0x7F, 0), ("write", 0x6A, 0xA5), ("write", 0x7B, 0x3C), ("read", 0x6A, 0), ("read", 0x7B, 0),
         ("write", 0x7E, 0xFF), ("read", 0x7E, 0), ("write", 0x7E, 0x00), ("read", 0x7E, 0)]
PATTERN = [("idle", 0x7F, 0), ("write", 0x7F, 0xA5), ("write", 0x7E, 0x3C), ("read", 0x7F, 0), ("write", 0x77, 0x00),
           ("read", 0x7E, 0), ("read", 0x77, 0), ("write", 0x7F, 0x5A), ("read", 0x77, 0), ("read", 0x7F, 0)]
MACRO_ROWS = (15, 11)


def word_initial(cells, address, value):
    for (row, column), bit in zip(cells_of(address), range(BITS)):
        cells[(row, column)] = (value >> bit) & 1


def macro_initial():
    """Every written word starts opposite to its data; the rest of column 63 opposite to the first read.
    Column 62 (0x7E) is read between column 61 (0x7D, holding 1) and column 63 (holding 0 by then), so that
    the line beside its high bitline falls in reads of both polarities."""
    cells = {(row, CRITICAL_COLUMN): 0 for row in range(ROWS)}
    word_initial(cells, 0x7F, 0x00)
    word_initial(cells, 0x7E, 0xFF)
    word_initial(cells, 0x7D, 0xFF)
    word_initial(cells, 0x6A, 0x5A)
    word_initial(cells, 0x7B, 0xC3)
    return cells


def pattern_initial():
    cells = {(row, CRITICAL_COLUMN): 0 for row in range(ROWS)}
    word_initial(cells, 0x77, 0xFF)
    return cells


def read_initial(address, data):
    """The whole row, the target word included, starts at the complement of the data's bits."""
    row = bit_reversed(address >> 3)
    cells = {}
    for column in range(COLUMNS):
        cells[(row, column)] = 1 - ((data >> (column // 8)) & 1)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the whole-circuit benches")
    parser.add_argument("which", choices=["macro", "pattern", "read"])
    parser.add_argument("--address", default="0x7F")
    parser.add_argument("--data", default="0xA5")
    parser.add_argument("--column", choices=["extracted", "schematic"], default="extracted",
                        help="the drawn column as signoff simulates it: extracted, or schematic under signoff sim --schematic")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        address, data = int(args.address, 0), int(args.data, 0)
    except ValueError:
        print(f"make_bench: address {args.address!r} or data {args.data!r} is not a number", file=sys.stderr)
        return 1
    if not 0 <= address <= 0x7F:
        print(f"make_bench: address {args.address} is outside 0x00 to 0x7F", file=sys.stderr)
        return 1
    if not 0 <= data <= 0xFF:
        print(f"make_bench: data {args.data} is outside 0x00 to 0xFF", file=sys.stderr)
        return 1
    if args.which == "macro":
        text = deck("sram128x8 macro: reads and writes of 0x7F, 0x7E, 0x6A and 0x7B at 100 MHz", MACRO, MACRO_ROWS,
                    macro_initial(), netlist="spice/sram128x8_metered.spice", view=args.column, consumers=True)
    elif args.which == "pattern":
        text = deck("sram128x8 pattern: words of row 15 and column 63 at 100 MHz", PATTERN, MACRO_ROWS, pattern_initial(),
                    view=args.column)
    else:
        row = bit_reversed(address >> 3)
        cycles = [("idle", address, 0), ("write", address, data), ("read", address, 0)]
        text = deck(f"sram128x8 read: write {address:#04x} with {data:#04x} and read it back", cycles, (row,),
                    read_initial(address, data), 0xFF & ~data, "build/read/sram128x8.spice", args.column)
    header = "* generated by scripts/make_bench.py; do not edit\n"
    title, rest = text.split("\n", 1)
    output = Path(args.output or ROOT / "benches" / f"{args.which}.sp")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(title + "\n" + header + rest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
