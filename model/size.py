import argparse
import json
import sys
from pathlib import Path

from model import netlist, sizing
from model.corners import ROOT, corners

TABLE = ROOT / "doc" / "sizing.md"
FREQUENCY = 100e6
SPLIT_TARGET = 0.180
WORDLINE_TARGET = 0.4e-9


def load(corner_name):
    path = ROOT / "model" / "params" / f"{corner_name}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing; run make fit CORNER={corner_name}")
    return json.loads(path.read_text())


def corner_figures(corner_name, blocks, wires):
    data = load(corner_name)
    fitted, vdd = data["devices"], data["vdd"]
    cell = blocks["bitcell"]
    access, driver, pullup, r1, r2 = sizing.cell_ratios(cell)
    figures = {"corner": corner_name, "vdd": vdd, "temp": data["temp"], "r1": r1, "r2": r2}

    # read and write conditions, equations (9) and (10)
    mean, worst, trip = sizing.read_stability(fitted, access, driver, vdd)
    scale = sizing.ratio_limit(lambda s: sizing.read_stability(fitted, access, driver, vdd, s)[1], trip)
    figures |= {"read_rise_mean": mean, "read_rise_3sigma": worst, "read_trip": trip, "r1_min": r1 * scale}
    mean, worst, trip = sizing.write_ability(fitted, access, pullup, vdd)
    scale = sizing.ratio_limit(lambda s: sizing.write_ability(fitted, access, pullup, vdd, s)[1], trip)
    figures |= {"write_level_mean": mean, "write_level_3sigma": worst, "write_trip": trip, "r2_max": r2 * scale}

    # loads, equations (1) and (4)
    cells = sizing.CELLS_PER_BITLINE
    c_wl_cells = sizing.CELLS_PER_WORDLINE * netlist.net_load(cell, "wl", fitted)
    c_wl_wire = sizing.CELLS_PER_WORDLINE * wires["wl_wire_c"]
    c_bl_cell = netlist.net_load(cell, "bl", fitted)
    c_periphery = netlist.net_load(blocks["precharge"], "bl", fitted) + netlist.net_load(blocks["column_mux"], "bl", fitted)
    c_bl = sizing.bit_line_load(cells, c_bl_cell, cells * (wires["bl_wire_c"] + wires["bl_couple_c"]), c_periphery)
    c_read_line = (8 * netlist.net_load(blocks["column_mux"], "rbl", fitted) + netlist.net_load(blocks["sense_amp"], "rbl", fitted)
                   + 8 * wires["wl_wire_c"])
    c_path = c_bl + c_read_line
    figures |= {"c_wordline": c_wl_cells + c_wl_wire, "c_bitline": c_bl, "c_read_path": c_path}

    # wordline driver from equation (2): the last inverter that meets the wordline target
    metal1 = 0.125
    r_wire = metal1 * sizing.CELLS_PER_WORDLINE * wires["wl_strap_l"] / wires["wl_strap_w"]
    p_unit = fitted["pfet_0p42_0p15"]
    i_unit = float(sizing.alpha_power.saturation_current(vdd, p_unit["drive"], p_unit["vt"], p_unit["alpha"]))
    c_unit = p_unit["cdrain"]
    width = 0.42
    while width < 40:
        units = width / 0.42
        delay = sizing.word_line_delay(r_wire, c_wl_wire, c_wl_cells, units * c_unit, units * i_unit, vdd,
                                       p_unit["vt"], p_unit["alpha"], 50e-12)
        if delay <= WORDLINE_TARGET:
            break
        width += 0.42
    c_driver_in = (width / 0.42) * (p_unit["cgate"] + fitted["nfet_0p42_0p15"]["cgate"] / 2)
    figures |= {"wl_driver_pfet_w": width, "wl_delay": delay, "r_wordline": r_wire,
                "wl_stages": sizing.stages(c_driver_in, fitted["nfet_0p42_0p15"]["cgate"] * 2)}

    # bitline, equation (5), and the sense window in chain inverters
    i_cell = sizing.cell_current(fitted, access, driver, vdd)
    t_split = sizing.bit_line_delay(c_path, SPLIT_TARGET, i_cell)
    n_inv, p_inv = fitted["nfet_0p42_0p15"], fitted["pfet_0p42_0p15"]
    c_inv = n_inv["cgate"] + p_inv["cgate"] + n_inv["cdrain"] + p_inv["cdrain"]
    t_inv = sizing.inverter_delay(n_inv, p_inv, c_inv, vdd)
    figures |= {"i_cell": i_cell, "t_split_180": t_split, "t_split_120": sizing.bit_line_delay(c_path, 0.120, i_cell),
                "t_inverter": t_inv, "sense_window_inverters": t_split / t_inv}

    # power, equations (3) and (6), with the half-selected swing that the window allows
    swing = min(vdd, i_cell * (t_split + delay) / c_bl)
    figures |= {"half_swing": swing,
                "p_wordline": sizing.word_line_power(c_driver_in, c_wl_cells + c_wl_wire, FREQUENCY, vdd, vdd),
                "p_bitline": sizing.bit_line_power(c_bl, FREQUENCY, vdd, 7, swing) / 2}
    return figures


ROWS = [
    ("r1", "R1 of the cell, (W/L) driver over (W/L) access", 1, "{:.2f}"),
    ("r1_min", "R1 needed at 3 sigma, equation (9)", 1, "{:.2f}"),
    ("read_rise_mean", "0-node rise in a read, mean (mV)", 1e3, "{:.0f}"),
    ("read_rise_3sigma", "0-node rise in a read, 3 sigma (mV)", 1e3, "{:.0f}"),
    ("read_trip", "threshold it must stay under, -3 sigma (mV)", 1e3, "{:.0f}"),
    ("r2", "R2 of the cell, (W/L) load over (W/L) access", 1, "{:.2f}"),
    ("r2_max", "R2 allowed at 3 sigma, equation (10)", 1, "{:.2f}"),
    ("write_level_mean", "1-node level in a write, mean (mV)", 1e3, "{:.0f}"),
    ("write_level_3sigma", "1-node level in a write, 3 sigma (mV)", 1e3, "{:.0f}"),
    ("write_trip", "threshold it must fall under, -3 sigma (mV)", 1e3, "{:.0f}"),
    ("c_wordline", "wordline load, equation (1) plus wire (fF)", 1e15, "{:.0f}"),
    ("r_wordline", "wordline strap resistance (ohm)", 1, "{:.0f}"),
    ("wl_driver_pfet_w", "last driver PMOS width for 0.4 ns, equation (2) (um)", 1, "{:.2f}"),
    ("wl_stages", "wordline driver stages after the NAND2", 1, "{:.0f}"),
    ("c_bitline", "bitline load, equation (4) with 16 cells and periphery (fF)", 1e15, "{:.1f}"),
    ("c_read_path", "selected read path, bitline and read line (fF)", 1e15, "{:.1f}"),
    ("i_cell", "cell read current (uA)", 1e6, "{:.0f}"),
    ("t_split_120", "time to a 120 mV split, equation (5) (ps)", 1e12, "{:.0f}"),
    ("t_split_180", "time to a 180 mV split, equation (5) (ps)", 1e12, "{:.0f}"),
    ("t_inverter", "chain inverter delay, equation (2) (ps)", 1e12, "{:.0f}"),
    ("sense_window_inverters", "180 mV window in chain inverters", 1, "{:.1f}"),
    ("half_swing", "half-selected bitline swing (mV)", 1e3, "{:.0f}"),
    ("p_wordline", "wordline power, equation (3) (uW)", 1e6, "{:.1f}"),
    ("p_bitline", "bitline power, equation (6) at one access in two (uW)", 1e6, "{:.0f}"),
]


def table(results):
    names = [figures["corner"] for figures in results]
    lines = ["# Sizing table", "",
             "Written by `make size` (model/size.py) from the alpha-power fits in model/params. Every figure here is from the model.", "",
             "| figure | " + " | ".join(names) + " |", "|---|" + "---:|" * len(names)]
    for name, label, scale, form in ROWS:
        lines.append(f"| {label} | " + " | ".join(form.format(figures[name] * scale) for figures in results) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="apply the cell, wordline and bitline equations to the fitted devices")
    parser.add_argument("--output", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        blocks = {name: netlist.read(ROOT / "spice" / f"{name}.spice")
                  for name in ("bitcell", "precharge", "column_mux", "sense_amp")}
        wires = netlist.parameters(ROOT / "spice" / "wire_loads.spice")
        results = [corner_figures(name, blocks, wires) for name in corners()]
    except (FileNotFoundError, netlist.NetlistError, ValueError, KeyError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(table(results))
    print(f"{args.output}: {len(results)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
