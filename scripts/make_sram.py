#!/usr/bin/env python3
"""Types out the whole-circuit netlist of sram128x8 from the block files."""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import netlist  # noqa: E402

ROWS, COLUMNS, BITS = 16, 64, 8
CRITICAL_COLUMN = 63

# consumers of each supply group; in the metered whole circuit each is fed from its group's port
# through its own 0 V source, vsupply_NAME, whose current the macro bench integrates
CONSUMERS = {
    "array": [f"bitlines{address}" for address in range(8)] + [f"column{CRITICAL_COLUMN}_array", "cells"],
    "periph": ["write_drivers", "sense_amplifiers", f"column{CRITICAL_COLUMN}_periphery"],
    "dec": ["predecoders", "wordlines", "replica_row", "replica_column", "tap_chain", "rsel_off", "sae"],
    "ctrl": ["latches", "clock", "logic", "ra", "wl_en", "rd", "pre_b", "wsel", "rsel_b", "read_window", "wen", "wd"],
}

# the sense amplifiers of bits 0 to 6 reach their read lines through 0 V sources, vread_LINE, so that the
# charge their precharge puts back on the lines can be told from the rest of their supply
READ_LINES = [f"{side}{bit}" for bit in range(BITS) if bit != CRITICAL_COLUMN // 8 for side in ("rbl", "rblb")]

# cards of the row decoder on vdd, by consumer
DECODER_CONSUMERS = [
    ("predecoders", r"xra\d|xpe_b|xpe|xp[ab]\d_b|xp[ab]\d"),
    ("wordlines", r"xrow\d+"),
    ("replica_row", r"xrep_b|xrep|xrs\d+"),
    ("replica_column", r"xrpre|xrc\d+"),
    ("tap_chain", r"xend|xts\d+|xtp\d+"),
    ("rsel_off", r"xro_b|xro"),
    ("sae", r"xsae_b|xsae"),
]


def bit_reversed(row):
    return int(f"{row:04b}"[::-1], 2)


def physical_column(bit, column_address):
    return 8 * bit + column_address


def instance(name, nets, cell):
    return f"{name} {' '.join(nets)} {cell}"


def ladder(name, start, nodes, resistor, capacitance):
    """A resistor from each node to the next, starting at start, and a capacitor to vss at each node."""
    lines, previous = [], start
    for index, node in enumerate(nodes):
        lines.append(f"r{name}_{index} {previous} {node} {resistor}")
        lines.append(f"c{name}_{index} {node} vss {capacitance}")
        previous = node
    return lines


def subcircuit(text, name):
    """Head words and body cards of one subcircuit of a netlist."""
    head, body = None, []
    for card in netlist.cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            head = words
        elif head is not None and words[0].lower().startswith(".ends"):
            return head, body
        elif head is not None:
            body.append(card)
    raise netlist.NetlistError(f"no complete subcircuit {name}")


def node_positions(words):
    """Positions of the nets of an instance, resistor or capacitor card."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind in "rc":
        return [1, 2]
    raise netlist.NetlistError(f"cannot meter the card {words[0]}")


def metered(text, name, consumer_of, consumers):
    """A copy of subcircuit name whose vdd is split by consumer: each card on vdd takes the supply
    vdd_CONSUMER, and these supplies stand in the port list where vdd stood."""
    head, body = subcircuit(text, name)
    copied, found = [], set()
    for card in body:
        words = card.split()
        positions = [index for index in node_positions(words) if words[index].lower() == "vdd"]
        if positions:
            consumer = consumer_of(words)
            if consumer not in consumers:
                raise netlist.NetlistError(f"{name}: {words[0]} is on vdd but belongs to no consumer")
            found.add(consumer)
            for index in positions:
                words[index] = f"vdd_{consumer}"
        copied.append(" ".join(words))
    missing = [consumer for consumer in consumers if consumer not in found]
    if missing:
        raise netlist.NetlistError(f"{name}: no card feeds the consumer {missing[0]}")
    ports = [word for word in head[2:] if "=" not in word]
    if [port.lower() for port in ports].count("vdd") != 1:
        raise netlist.NetlistError(f"{name}: no single vdd port")
    supplies = [f"vdd_{consumer}" for consumer in consumers]
    split = [word for port in head[2:] for word in (supplies if port.lower() == "vdd" else [port])]
    return [f".subckt {name}_metered {' '.join(split)}"] + copied + [f".ends {name}_metered"]


def by_name(table):
    def consumer_of(words):
        for consumer, pattern in table:
            if re.fullmatch(pattern, words[0], re.I):
                return consumer
        return None
    return consumer_of


def controller_consumers(text):
    """Consumer of each kit cell of the controller: the line it drives out of the controller, or else
    latches, read-window gates, clock gates (on clk or a copy of it) or logic."""
    head, body = subcircuit(text, "controller")
    ports = {word for word in head[2:] if "=" not in word}
    cells = []
    for card in body:
        words = card.split()
        nets = [words[index] for index in node_positions(words)]
        # the kit lists a cell's output pin last
        signals = [net for net in nets if net not in ("vdd", "vss")]
        if not signals:
            raise netlist.NetlistError(f"controller: {words[0]} has no signal pin")
        cells.append((words[0], signals[:-1], signals[-1], [word for word in words if "=" not in word][-1]))
    clocks = {"clk"} | {output for _, inputs, output, _ in cells if inputs == ["clk"]}
    consumers = {}
    for name, inputs, output, cell in cells:
        if output in ports:
            consumers[name] = re.sub(r"\d+$", "", output)
        elif re.match(r"sky130_fd_sc_hd__dl", cell):
            consumers[name] = "latches"
        elif output.startswith("read_"):
            # read_window and read_clock, named so in the RTL
            consumers[name] = "read_window"
        elif clocks & set(inputs):
            consumers[name] = "clock"
        else:
            consumers[name] = "logic"
    return lambda words: consumers.get(words[0])


def generate(selected_rows, fitted, wires, blocks=None):
    """blocks: the text of the controller and row decoder netlists. With them the whole circuit is metered:
    each consumer of a supply group takes its own supply through a 0 V source, and the controller and the
    row decoder's top level are typed as copies whose cards on vdd are moved to their consumers' supplies."""
    cell = netlist.read(ROOT / "spice" / "bitcell.spice")
    c_cell_wl = netlist.net_load(cell, "wl", fitted)
    c_cell_bl = netlist.net_load(cell, "bl", fitted)
    wl_c, bl_c, bl_couple, wl_couple = wires["wl_wire_c"], wires["bl_wire_c"], wires["bl_couple_c"], wires["wl_couple_c"]
    neighbour, line_c = wires["bl_neighbour_c"], wires["periphery_wire_c"]
    strap = f"w={wires['wl_strap_w']:g} l={wires['wl_strap_l']:g}"
    femto = lambda value: f"{value * 1e15:.4g}f"
    critical_bit, critical_address = divmod(CRITICAL_COLUMN, 8)

    ports = (["clk", "rst_n", "en", "we"] + [f"a{i}" for i in range(7)] + [f"d{i}" for i in range(8)]
             + [f"q{i}" for i in range(8)] + ["vdd_array", "vdd_periph", "vdd_dec", "vdd_ctrl", "vss"])
    rows = " and ".join(str(row) for row in sorted(selected_rows))
    group_of = {consumer: group for group, consumers in CONSUMERS.items() for consumer in consumers}
    if blocks is None:
        supply = lambda consumer: f"vdd_{group_of[consumer]}"
        out = [f"* sram128x8 whole circuit, transistor rows {rows} and the drawn column {CRITICAL_COLUMN}",
               "* generated by scripts/make_sram.py from the block files; do not edit",
               ".include $ROOT/spice/controller.spice",
               ".include $ROOT/spice/wire_loads.spice",
               f".subckt sram128x8 {' '.join(ports)}"]
    else:
        supply = lambda consumer: f"supply_{consumer}"
        out = [f"* sram128x8 whole circuit, transistor rows {rows} and the drawn column {CRITICAL_COLUMN}, "
               "each supply consumer metered",
               "* generated by scripts/make_sram.py --metered from the block files; do not edit",
               ".include $ROOT/spice/row_decoder.spice",
               ".include $ROOT/spice/wire_loads.spice",
               "* the controller and the row decoder's top level with each card on vdd moved to its consumer's supply;",
               "* the decoder's inner subcircuits are those of its block file"]
        out += metered(blocks["controller"], "controller", controller_consumers(blocks["controller"]), CONSUMERS["ctrl"])
        out += metered(blocks["row_decoder"], "row_decoder", by_name(DECODER_CONSUMERS), CONSUMERS["dec"])
        out.append(f".subckt sram128x8 {' '.join(ports)}")

        # supply of each consumer through a 0 V source
        for group, consumers in CONSUMERS.items():
            for consumer in consumers:
                out.append(f"vsupply_{consumer} vdd_{group} supply_{consumer} 0")

    # controller
    control = ([f"ra{i}" for i in range(4)] + ["wl_en", "rd", "pre_b"] + [f"wsel{i}" for i in range(8)]
               + [f"rsel_b{i}" for i in range(8)] + ["wen"] + [f"wd{i}" for i in range(8)])
    feeds = ["vdd_ctrl"] if blocks is None else [supply(consumer) for consumer in CONSUMERS["ctrl"]]
    out.append(instance("xcontrol", ["clk", "rst_n", "en", "we"] + [f"a{i}" for i in range(7)]
                        + [f"d{i}" for i in range(8)] + ["rsel_off"] + control + feeds + ["vss"],
                        "controller" if blocks is None else "controller_metered"))

    # row decoder; the logical row is bit-reversed onto the physical wordlines
    physical = [f"ra{3 - i}" for i in range(4)]
    feeds = ["vdd_dec"] if blocks is None else [supply(consumer) for consumer in CONSUMERS["dec"]]
    out.append(instance("xdecoder", physical + ["wl_en", "rd"] + [f"wl{r}" for r in range(ROWS)] + ["sae", "rsel_off"] + feeds
                        + ["vss"], "row_decoder" if blocks is None else "row_decoder_metered"))

    # wordlines: the transistor rows as 64-section ladders, the others lumped up to the column at the far end.
    # Column 63's share of each wordline's capacitance is in its extraction, so only its strap resistance is added.
    for row in range(ROWS):
        if row in selected_rows:
            out += ladder(f"wl{row}", f"wl{row}", [f"wl{row}_{column}" for column in range(CRITICAL_COLUMN)],
                          f"sky130_fd_pr__res_generic_m1 {strap}", femto(wl_c))
            out.append(f"rwl{row}_{CRITICAL_COLUMN} wl{row}_{CRITICAL_COLUMN - 1} wl{row}_{CRITICAL_COLUMN} "
                       f"sky130_fd_pr__res_generic_m1 {strap}")
        else:
            load = (COLUMNS - 1) * (c_cell_wl + wl_c)
            out.append(f"cwl{row}_near {f'wl{row}'} vss {femto(load / 2)}")
            out.append(f"rwl{row} wl{row} wl{row}_{CRITICAL_COLUMN} sky130_fd_pr__res_generic_m1 "
                       f"w={wires['wl_strap_w']:g} l={wires['wl_strap_l'] * COLUMNS:g}")
            out.append(f"cwl{row}_far wl{row}_{CRITICAL_COLUMN} vss {femto(load / 2)}")
        if row + 1 < ROWS:
            out.append(f"cwlc{row} wl{row} wl{row + 1} {femto((COLUMNS - 1) * wl_couple)}")

    # bitlines of the lumped columns; column 63 keeps only its coupling to column 62
    for column in range(COLUMNS):
        if column != CRITICAL_COLUMN:
            load = (ROWS - 1) * c_cell_bl + ROWS * bl_c
            out.append(f"cbl{column} bl{column} vss {femto(load)}")
            out.append(f"cblb{column} blb{column} vss {femto(load)}")
            out.append(f"cbc{column} bl{column} blb{column} {femto(ROWS * bl_couple)}")
        if column > 0:
            out.append(f"cbn{column} bl{column} blb{column - 1} {femto(ROWS * neighbour)}")

    # cells held as transistors outside the drawn column
    for row in sorted(selected_rows):
        for column in range(COLUMNS):
            if column != CRITICAL_COLUMN:
                out.append(instance(f"xcell{row}_{column}", [f"bl{column}", f"blb{column}", f"wl{row}_{column}",
                                                             supply("cells"), "vss"], "bitcell"))

    # column periphery
    for column in range(COLUMNS):
        if column == CRITICAL_COLUMN:
            continue
        bit, address = divmod(column, 8)
        out.append(instance(f"xprecharge{column}", [f"bl{column}", f"blb{column}", "pre_b", supply(f"bitlines{address}")],
                            "precharge"))
        out.append(instance(f"xmux{column}", [f"bl{column}", f"blb{column}", f"wsel{address}", f"rsel_b{address}",
                                              f"wbl{bit}", f"wblb{bit}", f"rbl{bit}", f"rblb{bit}", supply(f"bitlines{address}"),
                                              "vss"], "column_mux"))
    for bit in range(BITS):
        if bit != critical_bit:
            out.append(instance(f"xwrite{bit}", [f"wd{bit}", "wen", f"wbl{bit}", f"wblb{bit}", supply("write_drivers"), "vss"],
                                "write_driver"))
            lines = [f"rbl{bit}", f"rblb{bit}"] if blocks is None else [f"rbl{bit}_sense", f"rblb{bit}_sense"]
            out.append(instance(f"xsense{bit}", lines + ["sae", "pre_b", f"q{bit}", supply("sense_amplifiers"), "vss"], "sense_amp"))
            if blocks is not None:
                out += [f"vread_{line} {line}_sense {line} 0" for line in (f"rbl{bit}", f"rblb{bit}")]
        pitches = 7 if bit == critical_bit else 8
        for line in ("wbl", "wblb", "rbl", "rblb"):
            out.append(f"c{line}{bit} {line}{bit} vss {femto(pitches * line_c)}")

    # the drawn column: its 16 cells, precharge, mux leg, and bit 7's write driver and sense amplifier
    out.append(instance(f"xcolumn{CRITICAL_COLUMN}",
                        [f"wl{row}_{CRITICAL_COLUMN}" for row in range(ROWS)]
                        + [f"bl{CRITICAL_COLUMN}", f"blb{CRITICAL_COLUMN}", "pre_b", f"wsel{critical_address}",
                           f"rsel_b{critical_address}", f"wbl{critical_bit}", f"wblb{critical_bit}", f"rbl{critical_bit}",
                           f"rblb{critical_bit}", f"wd{critical_bit}", "wen", "sae", f"q{critical_bit}",
                           supply(f"column{CRITICAL_COLUMN}_array"), supply(f"column{CRITICAL_COLUMN}_periphery"), "vss"],
                        "column"))

    # select, precharge, enable and sense-enable lines across the array; column 63's pitch is in its extraction
    for line in ["pre_b", "wen", "sae"] + [f"wsel{i}" for i in range(8)] + [f"rsel_b{i}" for i in range(8)]:
        out.append(f"c{line} {line} vss {femto((COLUMNS - 1) * line_c)}")
    out.append(f"crsel_off rsel_off vss {femto(ROWS * line_c)}")

    # write data from the controller at the array's left edge to the far end of each bit's eight columns;
    # bit 7 stops at column 63's pitch, which its extraction holds
    for bit in range(BITS):
        pitches = CRITICAL_COLUMN if bit == critical_bit else 8 * (bit + 1)
        out.append(f"cwd{bit} wd{bit} vss {femto(pitches * line_c)}")
    out.append(".ends sram128x8")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the whole-circuit netlist")
    parser.add_argument("--address", nargs="+", default=["0x7F", "0x6A"], help="the words whose rows are held as transistors")
    parser.add_argument("--metered", action="store_true", help="feed each supply consumer through its own 0 V source")
    parser.add_argument("--controller", default=str(ROOT / "spice" / "controller.spice"),
                        help="the controller's kit-cell netlist, of which the metered circuit types a copy")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    rows = set()
    for text in args.address:
        try:
            address = int(text, 0)
        except ValueError:
            address = -1
        if not 0 <= address <= 0x7F:
            print(f"make_sram: address {text} is not one of 0x00 to 0x7F", file=sys.stderr)
            return 1
        rows.add(bit_reversed(address >> 3))
    params = ROOT / "model" / "params" / "tt.json"
    try:
        fitted = json.loads(params.read_text())["devices"]
        wires = netlist.parameters(ROOT / "spice" / "wire_loads.spice")
        blocks = None
        if args.metered:
            blocks = {"controller": Path(args.controller).read_text(),
                      "row_decoder": (ROOT / "spice" / "row_decoder.spice").read_text()}
        text = generate(rows, fitted, wires, blocks)
    except (OSError, KeyError, netlist.NetlistError) as error:
        print(f"make_sram: {error}", file=sys.stderr)
        return 1
    output = Path(args.output or ROOT / "spice" / ("sram128x8_metered.spice" if args.metered else "sram128x8.spice"))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
