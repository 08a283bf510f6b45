#!/usr/bin/env python3
"""Types out whole-circuit testbenches from a list of access cycles."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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


def held(address, selected_row):
    """Which bits of a word sit in cells held as transistors."""
    cells = transistor_cells(selected_row)
    return [cell in cells for cell in cells_of(address)]


def transistor_cells(selected_row):
    return {(selected_row, c) for c in range(COLUMNS)} | {(r, CRITICAL_COLUMN) for r in range(ROWS)}


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def seconds(value):
    return f"{value * 1e9:.4g}n"


def waveform(levels):
    """PWL of a digital input that takes levels[k] for cycle k, changing SETUP after the previous rising edge."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge(cycle - 1) + SETUP
            points += [f"{seconds(start)} {{{levels[cycle - 1]}*vdd}}", f"{seconds(start + EDGE)} {{{levels[cycle]}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def deck(title, cycles, selected_row, initial, measure_power=True, netlist="spice/sram128x8.spice"):
    """cycles: list of (op, address, data); op is 'idle', 'write' or 'read'."""
    count = len(cycles)
    stop = edge(count - 1) + PERIOD
    lines = [title, f".include $ROOT/{netlist}", ""]
    lines += ["* supplies, one source per group"]
    for group in ("array", "periph", "dec", "ctrl"):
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
            lines.append(f"v{pin} {pin}_source 0 {waveform(levels[pin])}")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")

    lines += ["", "* stored data"]
    memory = dict(initial)
    for (row, column), value in sorted(memory.items()):
        high, low = ("q", "qb") if value else ("qb", "q")
        lines.append(f".ic v(xsram.xcell{row}_{column}.{high})={{vdd}} v(xsram.xcell{row}_{column}.{low})=0")
    latches = ["en_latched", "we_latched"] + [f"addr_latched_{i}" for i in range(7)] + [f"wd{i}_core" for i in range(8)]
    lines.append(".ic " + " ".join(f"v(xsram.xcontrol.{name})=0" for name in latches))
    for bit in range(BITS):
        lines.append(f".ic v(xsram.xsense{bit}.q)=0 v(xsram.xsense{bit}.qb)={{vdd}} v(q{bit})=0")

    # pulse counters: a smooth threshold of the far-end wordline and of sae, and its rising slope
    far = f"xsram.wl{selected_row}_{CRITICAL_COLUMN}"
    lines += ["", "* pulse counters, observation only"]
    lines.append(f"bwl_level wl_level 0 v=0.5*(1+tanh((v({far})-{{vdd}}/2)/0.02))")
    lines.append("bwl_rise wl_rise 0 v=max(ddt(v(wl_level)),0)")
    lines.append("bsae_level sae_level 0 v=0.5*(1+tanh((v(xsram.sae)-{vdd}/2)/0.02))")
    lines.append("bsae_rise sae_rise 0 v=max(ddt(v(sae_level)),0)")

    lines += ["", f".tran 20p {seconds(stop)}"]
    saved = ["clk", "xsram.sae", far, "wl_rise", "sae_rise"] + [f"q{i}" for i in range(8)]
    saved += [f"xsram.rbl{b}" for b in range(BITS)] + [f"xsram.rblb{b}" for b in range(BITS)]
    saved += [f"xsram.bl{c}" for c in range(COLUMNS)] + [f"xsram.blb{c}" for c in range(COLUMNS)]
    lines.append(".save " + " ".join(f"v({node})" for node in saved)
                 + " i(vdd_array) i(vdd_periph) i(vdd_dec) i(vdd_ctrl)")

    lines += ["", "* checks"]
    errors, holds, accesses, splits, swings, words = [], [], [], [], [], []
    dout = [0] * BITS
    for cycle, (op, address, data) in enumerate(cycles):
        start, end = edge(cycle), edge(cycle) + PERIOD
        window = f"from={seconds(start)} to={seconds(end - 0.2e-9)}"
        tag = f"c{cycle}"
        delay = seconds(start - 0.5e-9)
        lines.append(f".meas tran wl_pulses_{tag} integ v(wl_rise) {window}")
        lines.append(f".meas tran sae_pulses_{tag} integ v(sae_rise) {window}")
        wanted_wl = int(op != "idle" and bit_reversed(address >> 3) == selected_row)
        wanted_sae = int(op == "read")
        lines.append(f".meas tran pulse_errors_{tag} param='abs(wl_pulses_{tag}-{wanted_wl})>0.5 ? 1 : 0' ")
        lines.append(f".meas tran sae_errors_{tag} param='abs(sae_pulses_{tag}-{wanted_sae})>0.5 ? 1 : 0'")
        errors += [f"pulse_errors_{tag}", f"sae_errors_{tag}"]
        if op == "write":
            for (row, column), bit in zip(cells_of(address), range(BITS)):
                memory[(row, column)] = (data >> bit) & 1
        if op == "read":
            checked = held(address, selected_row)
            expected = [memory.get(cell, 0) for cell in cells_of(address)]
            lines.append(f".meas tran sae_{tag} when v(xsram.sae)='vdd/2' rise=1 {window}")
            for bit in range(BITS):
                if not checked[bit]:
                    continue
                if expected[bit] != dout[bit]:
                    direction = "rise" if expected[bit] else "fall"
                    lines.append(f".meas tran access_{tag}_{bit} trig v(clk) val='vdd/2' td={delay} rise=1 "
                                 f"targ v(q{bit}) val='vdd/2' td={delay} {direction}=1")
                    accesses.append(f"access_{tag}_{bit}")
                dout[bit] = expected[bit]
            terms = [f"(dout_{tag}_{bit} > vdd/2 ? {2**bit} : 0)" for bit in range(BITS) if checked[bit]]
            words.append((tag, " + ".join(terms)))
            bit = BITS - 1 if checked[BITS - 1] else checked.index(True)
            lines.append(f".meas tran rbl_{tag} find v(xsram.rbl{bit}) when v(xsram.sae)='vdd/2' rise=1 {window}")
            lines.append(f".meas tran rblb_{tag} find v(xsram.rblb{bit}) when v(xsram.sae)='vdd/2' rise=1 {window}")
            lines.append(f".meas tran split_{tag} param='abs(rbl_{tag}-rblb_{tag})'")
            splits.append(f"split_{tag}")
            for column in range(COLUMNS):
                if column % 8 != address & 7:
                    for side in ("bl", "blb"):
                        lines.append(f".meas tran low_{side}{column}_{tag} min v(xsram.{side}{column}) {window}")
            half = [f"low_bl{c}_{tag}" for c in range(COLUMNS) if c % 8 != address & 7]
            halfb = [f"low_blb{c}_{tag}" for c in range(COLUMNS) if c % 8 != address & 7]
            terms = "+".join(f"(vdd-min({a},{b}))" for a, b in zip(half, halfb))
            lines.append(f".meas tran swing_{tag} param='({terms})/{len(half)}'")
            swings.append(f"swing_{tag}")
        # dout must hold its last read value through every cycle, writes too
        for bit in range(BITS):
            if op == "read" and not held(address, selected_row)[bit]:
                continue
            lines.append(f".meas tran dout_{tag}_{bit} find v(q{bit}) at={seconds(end - 0.3e-9)}")
            wanted = dout[bit]
            check = f"dout_{tag}_{bit} < vdd/2" if wanted else f"dout_{tag}_{bit} > vdd/2"
            lines.append(f".meas tran dout_error_{tag}_{bit} param='{check} ? 1 : 0'")
            errors.append(f"dout_error_{tag}_{bit}")
            if op != "read":
                holds.append(f"dout_error_{tag}_{bit}")

    lines += ["", "* figures"]
    for tag, terms in words:
        lines.append(f".meas tran word_{tag} param='{terms}'")
    lines.append(f".meas tran bit_errors param='{' + '.join(errors)}'")
    lines.append(f".meas tran hold_errors param='{' + '.join(holds)}'")
    if accesses:
        worst = accesses[0]
        for name in accesses[1:]:
            worst = f"max({worst},{name})"
        lines.append(f".meas tran access_ns param='1e9*{worst}'")
    if splits:
        low = splits[0]
        for name in splits[1:]:
            low = f"min({low},{name})"
        lines.append(f".meas tran split_mv param='1e3*{low}'")
        lines.append(f".meas tran half_swing_mv param='1e3*({' + '.join(swings)})/{len(swings)}'")
    first = [cycle for cycle, (op, _, _) in enumerate(cycles) if op != "idle"][0]
    window = f"from={seconds(edge(first))} to={seconds(edge(count - 1) + PERIOD)}"
    if measure_power:
        for group in ("array", "periph", "dec", "ctrl"):
            lines.append(f".meas tran current_{group} avg i(vdd_{group}) {window}")
            lines.append(f".meas tran power_{group}_mw param='-1e3*vdd*current_{group}'")
        lines.append(".meas tran power_mw param='power_array_mw+power_periph_mw+power_dec_mw+power_ctrl_mw'")
    read_cycles = [cycle for cycle, (op, _, _) in enumerate(cycles) if op == "read"]
    if read_cycles:
        delay = seconds(edge(read_cycles[0]) - 0.5e-9)
        lines.append(f".meas tran wl_far_s trig v(clk) val='vdd/2' td={delay} rise=1 targ v({far}) val='vdd/2' td={delay} rise=1")
        lines.append(f".meas tran wl_far_fall_s trig v(clk) val='vdd/2' td={delay} rise=1 targ v({far}) val='vdd/2' td={delay} fall=1")
        lines.append(f".meas tran sae_s trig v(clk) val='vdd/2' td={delay} rise=1 targ v(xsram.sae) val='vdd/2' td={delay} rise=1")
        lines.append(".meas tran wl_far_ns param='1e9*wl_far_s'")
        lines.append(".meas tran wl_far_fall_ns param='1e9*wl_far_fall_s'")
        lines.append(".meas tran sae_ns param='1e9*sae_s'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


MACRO = [("idle", 0x7F, 0), ("write", 0x7F, 0xFF), ("read", 0x7F, 0), ("write", 0x7F, 0x00), ("read", 0x7F, 0)]
PATTERN = [("idle", 0x7F, 0), ("write", 0x7F, 0xA5), ("write", 0x7E, 0x3C), ("read", 0x7F, 0), ("write", 0x77, 0x00),
           ("read", 0x7E, 0), ("read", 0x77, 0), ("write", 0x7F, 0x5A), ("read", 0x77, 0), ("read", 0x7F, 0)]


def column_initial(selected_row, opposite_of=1):
    """The other cells of the critical column hold the opposite of what the critical cell will read first."""
    cells = {cell: 0 for cell in transistor_cells(selected_row)}
    for row in range(ROWS):
        if row != selected_row:
            cells[(row, CRITICAL_COLUMN)] = 1 - opposite_of
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the whole-circuit benches")
    parser.add_argument("which", choices=["macro", "pattern", "read"])
    parser.add_argument("--address", default="0x7F")
    parser.add_argument("--data", default="0xA5")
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
        text = deck("sram128x8 macro: write and read 0x7F in both polarities at 100 MHz", MACRO, 15, column_initial(15))
    elif args.which == "pattern":
        text = deck("sram128x8 pattern: words of row 15 and column 63 at 100 MHz", PATTERN, 15, column_initial(15), False)
    else:
        row = bit_reversed(address >> 3)
        cycles = [("idle", address, 0), ("write", address, data), ("read", address, 0)]
        text = deck(f"sram128x8 read: write {address:#04x} with {data:#04x} and read it back", cycles, row,
                    {cell: 0 for cell in transistor_cells(row)}, False, "build/read/sram128x8.spice")
    header = "* generated by scripts/make_bench.py; do not edit\n"
    title, rest = text.split("\n", 1)
    output = Path(args.output or ROOT / "benches" / f"{args.which}.sp")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(title + "\n" + header + rest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
