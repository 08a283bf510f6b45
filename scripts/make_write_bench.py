#!/usr/bin/env python3
"""Types out the write testbench: one write of the far cell of the drawn column, as the whole circuit makes it."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_bench  # noqa: E402
from gates_to_spice import read_cell_pins  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import netlist  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = PDK / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIBERTY = PDK / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

ADDRESS = 0x7F
DATA = 0xFF
BIT = 7
OUTPUTS = ["ra0", "ra1", "ra2", "ra3", "wl_en", "rd", "pre_b", f"wsel{BIT}", "wen", f"wd{BIT}"]
SECTIONS = 64
START = 0.1e-9
STOP = 2.5e-9


class BenchError(ValueError):
    pass


def input_levels(address=ADDRESS, data=DATA):
    """Controller input levels through a write cycle."""
    levels = {"rst_n": 1, "en": 1, "we": 1}
    levels.update({f"a{i}": (address >> i) & 1 for i in range(7)})
    levels.update({f"d{i}": (data >> i) & 1 for i in range(8)})
    return levels


def read_subckt(text, name):
    """Ports and instances (name, nets, cell) of one subcircuit; continuation lines are joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    ports, instances, inside = None, [], False
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends") and inside:
            return ports, instances
        elif inside:
            if not words[0].lower().startswith("x") or len(words) < 3:
                raise BenchError(f"{name}: cannot read '{card[:60]}'")
            instances.append((words[0], words[1:-1], words[-1]))
    raise BenchError(f"no complete subcircuit {name}")


def read_liberty(text, cells):
    """Direction and capacitance (F) of every signal pin of the cells named."""
    found = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise BenchError(f"{cell} is not in the Liberty file")
        body = text[start:block_end(text, text.index("{", start))]
        pins = {}
        for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{', body):
            pin_body = body[match.end() - 1:block_end(body, match.end() - 1)]
            direction = re.search(r'\n\s*direction : "?(\w+)"?;', pin_body)
            capacitance = re.search(r"\n\s*capacitance : ([\d.eE+-]+);", pin_body)
            if not direction or (direction[1] == "input" and not capacitance):
                raise BenchError(f"{cell}.{match[1]}: no direction or capacitance in the Liberty file")
            pins[match[1]] = (direction[1], float(capacitance[1]) * 1e-12 if capacitance else 0.0)
        if not pins:
            raise BenchError(f"{cell}: no pins in the Liberty file")
        found[cell] = pins
    return found


def block_end(text, opening):
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise BenchError("unbalanced braces in the Liberty file")


def is_latch(cell):
    return re.match(r"sky130_fd_sc_hd__dl", cell) is not None


def controller_slice(controller_text, kit_pins, liberty_text, levels, outputs=OUTPUTS, top="controller"):
    """The controller's cells that the given outputs pass through in a write, as a subcircuit.

    Latches are transparent in the low phase and hold in the high phase, so each is
    replaced by the level of its D input. Cells outside the slice that read a net which
    moves with the clock stay on it as their Liberty input capacitance."""
    ports, instances = read_subckt(controller_text, top)
    missing = [output for output in outputs if output not in ports]
    if missing:
        raise BenchError(f"{top} has no port {missing[0]}")
    liberty = read_liberty(liberty_text, sorted({cell for _, _, cell in instances}))

    # signal pins of every instance, by direction
    cells, inputs_of, outputs_of = {}, {}, {}
    for name, nets, cell in instances:
        if cell not in kit_pins:
            raise BenchError(f"{name}: {cell} is not in the kit's SPICE library")
        if len(nets) != len(kit_pins[cell]):
            raise BenchError(f"{name}: {len(nets)} nets for the {len(kit_pins[cell])} pins of {cell}")
        pins = dict(zip(kit_pins[cell], nets))
        for pin, supply in POWER_PINS.items():
            if pins.get(pin) != supply:
                raise BenchError(f"{name}: {pin} is not on {supply}")
        signal = {pin: net for pin, net in pins.items() if pin not in POWER_PINS}
        unknown = [pin for pin in signal if pin not in liberty[cell]]
        if unknown:
            raise BenchError(f"{name}: {cell}.{unknown[0]} is not in the Liberty file")
        cells[name] = cell
        inputs_of[name] = {pin: net for pin, net in signal.items() if liberty[cell][pin][0] == "input"}
        outputs_of[name] = [net for pin, net in signal.items() if liberty[cell][pin][0] == "output"]

    driver = {}
    for name, nets in outputs_of.items():
        for net in nets:
            if net in driver:
                raise BenchError(f"net {net} is driven by {driver[net]} and {name}")
            driver[net] = name

    # latch outputs at the level of their inputs
    held = {}
    for name, cell in cells.items():
        if is_latch(cell):
            source = inputs_of[name].get("D")
            if source not in levels:
                raise BenchError(f"{name}: latch input {source} is not a controller input with a level")
            held.update({net: levels[source] for net in outputs_of[name]})
    straight = [output for output in outputs if output in held]
    if straight:
        raise BenchError(f"output {straight[0]} comes straight from a latch")

    # cells behind the outputs, back to the ports and the held latch outputs
    kept, queue, seen = set(), list(outputs), set()
    while queue:
        net = queue.pop()
        if net in seen or net in held or (net in ports and net not in outputs):
            continue
        seen.add(net)
        if net not in driver:
            raise BenchError(f"net {net} has no driver")
        kept.add(driver[net])
        queue += inputs_of[driver[net]].values()
    kept = [name for name, _, _ in instances if name in kept]
    read = sorted({net for name in kept for net in inputs_of[name].values() if net in ports}, key=ports.index)
    if read != ["clk"]:
        raise BenchError("the slice reads controller inputs other than clk: " + " ".join(read))

    # nets that move with the clock, and the pins that the slice leaves out on them
    moving, grown = {"clk"}, True
    while grown:
        grown = False
        for name in kept:
            if moving & set(inputs_of[name].values()) and not moving >= set(outputs_of[name]):
                moving |= set(outputs_of[name])
                grown = True
    left_out = {}
    for name in cells:
        if name not in kept:
            for pin, net in inputs_of[name].items():
                if net in moving:
                    left_out.setdefault(net, []).append(liberty[cells[name]][pin][1])

    lines = [f".subckt write_controller clk {' '.join(outputs)} vdd vss"]
    for name in kept:
        pins = dict(zip(kit_pins[cells[name]], next(nets for n, nets, _ in instances if n == name)))
        nets = [("vdd" if held[net] else "vss") if net in held else net for net in pins.values()]
        lines.append(f"{name} {' '.join(nets)} {cells[name]}")
    for net in sorted(left_out, key=lambda net: (net != "clk", net)):
        lines.append(f"c{net}_pins {net} vss {femto(sum(left_out[net]))}")
    lines.append(".ends write_controller")
    return "\n".join(lines), kept, {net: len(pins) for net, pins in left_out.items()}


def femto(value):
    return f"{value * 1e15:.4g}f"


def seconds(value):
    return f"{value * 1e9:.4g}n"


def fitted_loads(fitted):
    """Loads that the whole circuit puts on pre_b, a lumped column's bitline and an idle wordline, from the fitted table."""
    def load(block, net):
        return netlist.net_load(netlist.read(ROOT / "spice" / f"{block}.spice"), net, fitted)
    rows = make_bench.ROWS
    return {"pre_b": (make_bench.COLUMNS - 1) * load("precharge", "pre_b") + BIT * load("sense_amp", "pre_b"),
            "bitline": (rows - 1) * load("bitcell", "bl") + load("precharge", "bl") + load("column_mux", "bl"),
            "wordline": load("bitcell", "wl")}


def deck(controller_text, kit_pins, liberty_text, loads):
    slice_text, _, left_out = controller_slice(controller_text, kit_pins, liberty_text, input_levels())
    edge = make_bench.EDGE
    left_pins = ", ".join(f"{count} on {net}" for net, count in sorted(left_out.items()))
    lines = [
        "write of a 1 into the far cell of the drawn column, one write cycle of the whole circuit",
        "* generated by scripts/make_write_bench.py; do not edit",
        ".include $ROOT/spice/wire_loads.spice",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* clock as the whole circuit's testbenches drive it. The operating point is the settled low",
        "* phase before the write, as after an idle cycle, with the latches open on the write's inputs.",
        f"vclock clock_source 0 pwl(0 0 {seconds(START)} 0 {seconds(START + edge)} {{vdd}})",
        f"rclock clock_source clk {make_bench.SOURCE_OHMS}",
        "",
        f"* controller cells that a write of {DATA:#04x} to {ADDRESS:#04x} passes through. The input latches",
        "* hold through the high phase and are replaced by their levels; the input pins left out",
        f"* on the nets that move with the clock ({left_pins}) are their tt Liberty capacitance.",
        slice_text,
        "xctrl clk " + " ".join(OUTPUTS) + " vdd 0 write_controller",
        "",
        "* lines across the 64 columns; pre_b also takes the precharge gates of the other 63 columns",
        "* and the reset gates of seven sense amplifiers, from the fitted tt device table",
        f"cpre_b pre_b 0 {{63*periphery_wire_c + {femto(loads['pre_b'])}}}",
        f"cwsel wsel{BIT} 0 {{63*periphery_wire_c}}",
        "cwen wen 0 {63*periphery_wire_c}",
        "crsel_off rsel_off 0 {16*periphery_wire_c}",
        "",
        "* the seven other write drivers on wen, their data high",
    ]
    for bit in range(BIT):
        lines.append(f"xwrite{bit} vdd wen wbl{bit} wblb{bit} vdd 0 write_driver")
        lines.append(f"cwbl{bit} wbl{bit} 0 {{8*periphery_wire_c}}")
        lines.append(f"cwblb{bit} wblb{bit} 0 {{8*periphery_wire_c}}")
    rows = [f"wl{row}" for row in range(15)] + ["wl15"]
    lines += [
        "",
        "* row decoder on row 15",
        "xdec ra3 ra2 ra1 ra0 wl_en rd " + " ".join(rows) + " sae rsel_off vdd 0 row_decoder",
        "",
        "* idle wordlines, the wire and pass gates of 63 cells lumped",
    ]
    for row in range(15):
        lines.append(f"cwl{row} wl{row} 0 {{63*wl_wire_c + {femto(63 * loads['wordline'])}}}")
    lines += ["", "* selected wordline: the strap and a cell holding 0 at every pitch, its bitlines left at vdd",
              "* by the precharge. Only the half on the low node draws current, so the other half is",
              "* its pass gate alone; the bitline carries the wire, 15 cells and the precharge and mux",
              "* junctions.",
              ".subckt wordline_section a b vdd vss",
              "rstrap a b sky130_fd_pr__res_generic_m1 w={wl_strap_w} l={wl_strap_l}",
              "cwire b vss {wl_wire_c}",
              "xpass bl b q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42",
              "xdown q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
              "xpass_high vdd b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42",
              f"cbl bl vss {{16*bl_wire_c + {femto(loads['bitline'])}}}",
              ".ic v(bl)={vdd} v(q)=0",
              ".ends"]
    previous = "wl15"
    for section in range(1, SECTIONS):
        lines.append(f"xwl{section} {previous} wl15_{section} vdd 0 wordline_section")
        previous = f"wl15_{section}"
    lines.append(f"rwl{SECTIONS} {previous} wl_far sky130_fd_pr__res_generic_m1 w={{wl_strap_w}} l={{wl_strap_l}}")

    idle = " ".join(f"wl{row}" for row in range(15))
    lines += [
        "",
        "* drawn column: the far cell of row 15 on bit 7's write driver",
        f"xcol {idle} wl_far bl blb pre_b wsel{BIT} vdd wbl wblb rbl rblb wd{BIT} wen 0 dout vdd vdd 0 column",
        "cdout dout 0 20f",
        "crbl rbl 0 {7*periphery_wire_c}",
        "crblb rblb 0 {7*periphery_wire_c}",
        "",
        "* the seven other columns of bit 7, legs shut",
    ]
    for column in range(1, 8):
        lines.append(f"xidle{column} vdd vdd 0 vdd wbl wblb rbl rblb vdd 0 column_mux")
    lines += ["cwbl wbl 0 {7*periphery_wire_c}", "cwblb wblb 0 {7*periphery_wire_c}", ""]

    lines.append("* the drawn column holds 0 in every row")
    lines.append(".ic " + " ".join(f"v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}" for row in range(16)))

    end = STOP - 10e-12
    lines += [
        "",
        "* measurement aid only: the forced step at the end makes the crossing always",
        f"* exist, so a cell that never flips reads as a crossing at {end * 1e9:g} ns",
        f"bflip flip_sense 0 v = v(xcol.xcell15.q) - v(xcol.xcell15.qb) + (time > {seconds(end)} ? 5 : 0)",
        "",
        ".save v(clk) v(wl_en) v(wen) v(wl15) v(wl_far) v(xcol.xcell15.q) v(xcol.xcell15.qb) v(flip_sense) v(bl) v(blb)",
        ".option klu",
        f".tran 20p {seconds(STOP)}",
        ".meas tran t_wl_rise when v(wl_far)={vdd/2} rise=1",
        ".meas tran t_wl_fall when v(wl_far)={vdd/2} fall=1",
        ".meas tran t_flip when v(flip_sense)=0 rise=1",
        f".meas tran q_end find v(xcol.xcell15.q) at={seconds(end - 40e-12)}",
        f".meas tran qb_end find v(xcol.xcell15.qb) at={seconds(end - 40e-12)}",
        ".meas tran pulse_ps param='(t_wl_fall - t_wl_rise)*1e12'",
        ".meas tran flip_margin_ps param='(t_wl_fall - t_flip)*1e12'",
        ".meas tran flipped param='(flip_margin_ps > 0) && (q_end > qb_end) ? 1 : 0'",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", default=str(ROOT / "spice" / "controller.spice"))
    parser.add_argument("--cells", default=str(KIT_SPICE), help="the kit's cell SPICE library")
    parser.add_argument("--liberty", default=str(KIT_LIBERTY), help="the kit's tt Liberty file")
    parser.add_argument("--output", default=str(ROOT / "benches" / "write.sp"))
    args = parser.parse_args(argv)
    try:
        fitted = json.loads((ROOT / "model" / "params" / "tt.json").read_text())["devices"]
        text = deck(Path(args.controller).read_text(), read_cell_pins(Path(args.cells).read_text()),
                    Path(args.liberty).read_text(), fitted_loads(fitted))
    except (OSError, KeyError, BenchError, netlist.NetlistError) as error:
        print(f"make_write_bench: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
