import argparse
import sys
from functools import lru_cache

import numpy as np

from model import netlist, read, size, sizing
from model.corners import ROOT, corners
from model.size import load

OUTPUT_LOAD = 20e-15
METAL1_OHMS_PER_SQUARE = 0.125
REPLICA_SECTIONS = 8
READ_REPLICA_CELLS = 3


class TimingError(ValueError):
    pass


@lru_cache(maxsize=None)
def circuit():
    """The blocks, wire loads and flattened decoder as committed."""
    wires = netlist.parameters(ROOT / "spice" / "wire_loads.spice")
    blocks = {name: netlist.read(ROOT / "spice" / f"{name}.spice")
              for name in ("bitcell", "precharge", "column_mux", "sense_amp")}
    decoder = netlist.flatten(ROOT / "spice" / "row_decoder.spice", "row_decoder", wires)
    return blocks, wires, decoder


def device(fitted, kind, width, length=0.15):
    return read.fitted_device(fitted, kind, width, length)


def input_load(fitted, wn, wp, length=0.15):
    return device(fitted, "nfet", wn, length)["cgate"] + device(fitted, "pfet", wp, length)["cgate"]


def gate_delay(fitted, vdd, wn, wp, c_load, stack=1, length=0.15):
    """Mean of rise and fall of a gate, its nmos stack taken as one device of wn / stack."""
    n = device(fitted, "nfet", wn / stack, length)
    p = device(fitted, "pfet", wp, length)
    return sizing.inverter_delay(n, p, c_load, vdd)


def decoder_gate(decoder, name):
    found = [gate for gate in decoder.gates if gate.name == name]
    if len(found) != 1:
        raise TimingError(f"row_decoder: no gate {name}")
    gate = found[0]
    if gate.kind.endswith("_nor2"):
        # parallel nmos, two pmos in series
        return gate.scope["wn"], gate.scope["wp"] / 2, 1, gate.scope.get("l", 0.15)
    return gate.scope["wn"], gate.scope["wp"], gate.stack, gate.scope.get("l", 0.15)


def decoder_stage(fitted, vdd, decoder, name, c_load=None):
    """Delay of a decoder gate into its own output net as flattened, or into c_load."""
    wn, wp, stack, length = decoder_gate(decoder, name)
    if c_load is None:
        output = next(gate.output for gate in decoder.gates if gate.name == name)
        c_load = netlist.flat_load(decoder, output, fitted) - own_drain(fitted, wn, wp, stack, length)
    return gate_delay(fitted, vdd, wn, wp, c_load, stack, length)


def own_drain(fitted, wn, wp, stack, length):
    # flat_load counts a gate's own drains on its output, which inverter_delay adds again
    return device(fitted, "nfet", wn / stack, length)["cdrain"] + device(fitted, "pfet", wp, length)["cdrain"]


def strap(wires, sections):
    return METAL1_OHMS_PER_SQUARE * sections * wires["wl_strap_l"] / wires["wl_strap_w"]


def clock_to_wordline_enable(fitted, vdd, decoder):
    """clk through the controller's and2_0 and buf_8 onto wl_en.

    The kit cells' pull-ups are high-threshold devices, which the fits do not hold, so their
    rising edges come out somewhat fast."""
    wl_en = netlist.flat_load(decoder, "wl_en", fitted)
    return (gate_delay(fitted, vdd, 0.42, 0.42, input_load(fitted, 0.42, 0.64), stack=2)
            + gate_delay(fitted, vdd, 0.42, 0.64, input_load(fitted, 1.95, 3.0))
            + gate_delay(fitted, vdd, 1.95, 3.0, input_load(fitted, 5.2, 8.0))
            + gate_delay(fitted, vdd, 5.2, 8.0, wl_en))


def wordline_rise(fitted, vdd, decoder, wires, blocks):
    """wl_en to the far end of a row's wordline: pulse enable, predecoder, row nand and driver."""
    t = sum(decoder_stage(fitted, vdd, decoder, name) for name in ("xpe_b", "xpe", "xpa0_b", "xpa0"))
    wn, wp, _, _ = decoder_gate(decoder, "xrow0.xdrv")
    t += decoder_stage(fitted, vdd, decoder, "xrow0.xsel", input_load(fitted, wn, wp))
    c_cells = sizing.CELLS_PER_WORDLINE * netlist.net_load(blocks["bitcell"], "wl", fitted)
    c_wire = sizing.CELLS_PER_WORDLINE * wires["wl_wire_c"]
    pull_up = device(fitted, "pfet", wp)
    return t + sizing.word_line_delay(strap(wires, sizing.CELLS_PER_WORDLINE), c_wire, c_cells, pull_up["cdrain"],
                                      sizing.on_current(pull_up, vdd), vdd, pull_up["vt"], pull_up["alpha"], 0.0)


def replica_wordline_rise(fitted, vdd, decoder, wires):
    t = decoder_stage(fitted, vdd, decoder, "xrep_b")
    wn, wp, _, _ = decoder_gate(decoder, "xrep")
    pass_gate = fitted["nfet_0p42_0p3"]
    c_load = (2 * REPLICA_SECTIONS + READ_REPLICA_CELLS) * pass_gate["cgate"]
    pull_up = device(fitted, "pfet", wp)
    return t + sizing.word_line_delay(strap(wires, REPLICA_SECTIONS), REPLICA_SECTIONS * wires["wl_wire_c"], c_load,
                                      pull_up["cdrain"], sizing.on_current(pull_up, vdd), vdd, pull_up["vt"],
                                      pull_up["alpha"], 0.0)


def replica_trip(fitted, vdd, decoder, blocks):
    """Replica bitline from vdd to the trip level of end's nor, three cells pulling in a read."""
    access, driver, _, _, _ = sizing.cell_ratios(blocks["bitcell"])
    i_cell = sizing.cell_current(fitted, access, driver, vdd)
    wn, wp, stack, length = decoder_gate(decoder, "xend")
    v_trip = sizing.switching_threshold(device(fitted, "nfet", wn, length), device(fitted, "pfet", wp, length), vdd, stack)
    c_replica = netlist.flat_load(decoder, "rbl_rep", fitted)
    return sizing.replica_trip_time(c_replica, READ_REPLICA_CELLS, i_cell, vdd, v_trip)


def chain(fitted, vdd, decoder, start, end):
    """Gate delays along the tap chain from the output of start to the output of end, each into its own net."""
    names, net = [], start
    while True:
        gate = next((gate for gate in decoder.gates if gate.inputs and gate.inputs[0] == net
                     and gate.kind.endswith(("_inv", "_nor2")) and gate.name.startswith(("xend", "xts"))), None)
        if gate is None:
            raise TimingError(f"row_decoder: the tap chain stops at {net}")
        names.append(gate.name)
        if gate.name == end:
            break
        net = gate.output
    return sum(decoder_stage(fitted, vdd, decoder, name) for name in names)


def last_tap(decoder):
    """The chain gate whose output enters the sae nand."""
    sae_input = next(gate.inputs[0] for gate in decoder.gates if gate.name == "xsae_b")
    return next(gate.name for gate in decoder.gates if gate.output == sae_input)


def sae_load(fitted, wires, blocks):
    return (sizing.BYTES * netlist.net_load(blocks["sense_amp"], "sae", fitted)
            + (sizing.CELLS_PER_WORDLINE - 1) * wires["periphery_wire_c"])


def sae_edge(fitted, vdd, decoder, wires, blocks):
    """Rising edge of sae, 0 to 100 %, from its driver's pmos into the sense amplifiers and the wire."""
    _, wp, _, _ = decoder_gate(decoder, "xsae")
    pull_up = device(fitted, "pfet", wp)
    return sizing.edge_time(pull_up, sae_load(fitted, wires, blocks) + pull_up["cdrain"], vdd)


def sense_enable(fitted, vdd, decoder, wires, blocks):
    """wl_en to sae: replica wordline, replica bitline trip, tap chain and sae driver."""
    c_sae = sae_load(fitted, wires, blocks)
    return (replica_wordline_rise(fitted, vdd, decoder, wires) + replica_trip(fitted, vdd, decoder, blocks)
            + chain(fitted, vdd, decoder, "rbl_rep", last_tap(decoder))
            + decoder_stage(fitted, vdd, decoder, "xsae_b") + decoder_stage(fitted, vdd, decoder, "xsae", c_sae))


def transconductance(params, vgs, vds, vdd, step=1e-3):
    return (read.drain_current(params, vgs + step, vds, vdd) - read.drain_current(params, vgs - step, vds, vdd)) / (2 * step)


def sense_resolution(fitted, vdd, sense, c_read_line, split, edge, step=0.5e-12, limit=5e-9):
    """StrongARM decision from sae at vdd / 2 to outputs apart by vdd / 2, sae rising as a ramp of edge.

    The common mode is stepped on one half of the amplifier: the tail pulls the pair's sources down,
    the pair empties its drain and the latch nmos the output, against the latch pmos. The read lines
    float once the legs are closed, so the pair's gate charge, which follows its source in saturation,
    drags its read line down with the tail and takes away its overdrive. Around that common mode the
    difference between the halves is stepped with each device's gm there: the pair drives it from the
    split, and the cross-coupled latch makes it grow until the outputs stand vdd / 2 apart."""
    part = {d.name.lower(): d for d in sense.devices}
    sized = lambda name: read.fitted_device(fitted, part[name].kind, part[name].width, part[name].length)
    tail, pair, latch_n, latch_p, reset = sized("xtail"), sized("xinl"), sized("xlnl"), sized("xlpl"), sized("xrol")
    c_tail = pair["cdrain"] + tail["cdrain"] / 2
    c_inner = pair["cdrain"] + latch_n["cdrain"] + reset["cdrain"]
    c_output = (latch_n["cdrain"] + latch_p["cdrain"] + reset["cdrain"] + latch_n["cgate"] + latch_p["cgate"]
                + sized("xsqp1")["cgate"] + sized("xsqn1")["cgate"])

    # read line and tail share the pair's gate charge: their 2 x 2 capacitance
    inverse = np.linalg.inv(np.array([[c_read_line, -pair["cgate"]], [-pair["cgate"], c_tail + pair["cgate"]]]))
    line, source, inner, output = vdd, vdd - pair["vt"], vdd, vdd
    inner_gap, output_gap = 0.0, 0.0
    t = -edge / 2
    while abs(output_gap) < vdd / 2:
        if t > limit:
            raise TimingError(f"the sense amplifier does not resolve within {limit * 1e9:g} ns")
        pair_on = (line - source, inner - source)
        latch_on = (output - inner, output - inner)
        i_tail = read.drain_current(tail, min(vdd, vdd * (t / edge + 0.5)), source, vdd) / 2
        i_pair = read.drain_current(pair, *pair_on, vdd)
        i_latch = read.drain_current(latch_n, *latch_on, vdd)
        i_load = read.drain_current(latch_p, vdd - output, vdd - output, vdd)

        # difference between the halves, left minus right
        gm_pair = transconductance(pair, *pair_on, vdd)
        gm_latch = transconductance(latch_n, *latch_on, vdd)
        gm_load = transconductance(latch_p, vdd - output, vdd - output, vdd)
        latch_gap = -gm_latch * (output_gap + inner_gap)
        inner_gap += step * (latch_gap - gm_pair * split) / c_inner
        output_gap += step * (gm_load * output_gap - latch_gap) / c_output

        line_slope, source_slope = inverse @ np.array([0.0, i_pair - i_tail])
        line, source = line + step * line_slope, source + step * source_slope
        inner += step * (i_latch - i_pair) / c_inner
        output += step * (i_load - i_latch) / c_output
        t += step
    return t


def output_delay(fitted, vdd, sense):
    """Output latch and dout driver into the bench's 20 fF: the slower side sets the latch through both nands."""
    part = {d.name.lower(): d for d in sense.devices}
    sized = lambda name: fitted[netlist.key(part[name])]
    c_q = sized("xsbp2")["cgate"] + sized("xsbn2")["cgate"]
    c_qb = sized("xsqp2")["cgate"] + sized("xsqn2")["cgate"] + sized("xdon")["cgate"] + sized("xdop")["cgate"]
    nand = lambda width: sizing.inverter_delay(device(fitted, "nfet", width / 2), sized("xsqp1"), c_q, vdd)
    return (nand(part["xsqn1"].width) + sizing.inverter_delay(device(fitted, "nfet", part["xsbn1"].width / 2),
                                                              sized("xsbp1"), c_qb, vdd)
            + sizing.inverter_delay(sized("xdon"), sized("xdop"), OUTPUT_LOAD, vdd))


def stages(corner_name):
    """Clock-to-dout stage delays at a corner from the committed fits and netlists.

    The split for the sense amplifier is that of the sizing table: the charge the cell moves in the
    wordline pulse, shared over the bitline and read line."""
    data = load(corner_name)
    fitted, vdd = data["devices"], data["vdd"]
    blocks, wires, decoder = circuit()
    clock = clock_to_wordline_enable(fitted, vdd, decoder)
    wordline = wordline_rise(fitted, vdd, decoder, wires, blocks)
    sae = sense_enable(fitted, vdd, decoder, wires, blocks)
    row = netlist.flatten(ROOT / "spice" / "row_decoder.spice", "row_decoder_row", wires)
    figures, _ = size.corner_figures(corner_name, blocks, wires, decoder, row, size.offset_limit())
    return {"clock": clock, "decoder_and_wordline": wordline, "window_to_sae": sae - wordline,
            "sense": sense_resolution(fitted, vdd, blocks["sense_amp"], figures["c_read_line"], figures["split_shared"],
                                      sae_edge(fitted, vdd, decoder, wires, blocks)),
            "output": output_delay(fitted, vdd, blocks["sense_amp"])}


def access_time(corner_name):
    """Clock edge to dout at a named corner, in seconds, from the model alone."""
    return sum(stages(corner_name).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's clock-to-dout access time at each corner")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        for name in args.corner or list(corners()):
            parts = stages(name)
            detail = ", ".join(f"{stage} {1e12 * value:.0f} ps" for stage, value in parts.items())
            print(f"{name}: access {1e9 * sum(parts.values()):.2f} ns ({detail})")
    except (FileNotFoundError, KeyError, ValueError, netlist.NetlistError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
