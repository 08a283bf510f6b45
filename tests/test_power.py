import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power", ROOT / "scripts" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

LINE_C = 100e-15
WINDOW_C = 50e-15
VDD = 1.8
LIBERTY = """library ("made_up") {
    cell ("sky130_fd_sc_hd__inv_8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.05;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
"""


def capacitors(nets):
    return [f"c{index} {net} vss {LINE_C * 1e15:g}f" for index, net in enumerate(nets)]


def made_up_run(folder, figures):
    """A run folder whose every net of the whole circuit carries 100 fF and nothing else, but for
    read_window, which also drives one kit inverter's input of 50 fF."""
    top = ([f"wl{row}" for row in range(16)] + ["pre_b", "sae", "rsel_off", "wen", "wl_en", "rd"]
           + [f"{line}{index}" for line in ("rsel_b", "wsel", "wd", "wbl", "wblb", "rbl", "rblb") for index in range(8)]
           + [f"ra{index}" for index in range(4)] + [f"{side}{column}" for side in ("bl", "blb") for column in range(64)]
           + [f"{side}{bit}_sense" for side in ("rbl", "rblb") for bit in range(7)])
    decoder = (["pe_b", "pe", "rep_b", "rwl0", "rbl_rep", "rsel_off_b", "sae_b"] + power.tap_nets()
               + [f"pa{index}{suffix}" for index in range(4) for suffix in ("", "_b")]
               + [f"pb{index}{suffix}" for index in range(4) for suffix in ("", "_b")]
               + [f"ra{index}_b" for index in range(4)])
    sense = ["dl", "dr", "ol", "or"]
    lines = ["* run at tt, 1.8 V, 27 C", ".param vdd=1.8", ".include cells.spice",
             ".subckt row vss", *capacitors(["sel_b"]), ".ends row",
             ".subckt decoder vss", *capacitors(decoder)] + [f"xrow{row} vss row" for row in range(16)]
    lines += [".ends decoder", ".subckt sense vss", *capacitors(sense), ".ends sense",
              ".subckt control vss", *capacitors(["read_window"] + [f"read_clock_{index}" for index in range(8)]),
              "xwindow read_window vss vss vdd vdd out sky130_fd_sc_hd__inv_8", ".ends control",
              ".subckt column vss", *capacitors([f"xsense_{net}" for net in sense]), ".ends column",
              ".subckt sram128x8 vss", *capacitors(top), "xdecoder vss decoder", "xcontrol vss control",
              "xcolumn63 vss column"] + [f"xsense{bit} vss sense" for bit in range(7)] + [".ends sram128x8"]
    cycles = [cycle for cycle, (op, _, _) in enumerate(power.make_bench.MACRO) if op != "idle"]
    lines += [f".meas tran charge_array_c{cycle} integ i(vdd_array) from=0 to=1n" for cycle in cycles]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n.end\n")
    (folder / "cells.spice").write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n.ends\n")
    (folder / "run.log").write_text("\n".join(f"{name:<20}=  {value:.5e}" for name, value in figures.items()) + "\n")


def made_up_figures():
    """Every consumer takes 0.1 pJ per read and 0.2 pJ per write, and each group the sum of its own."""
    figures = {}
    for group, names in power.make_bench.metered_consumers().items():
        for name in names:
            figures[f"energy_{name}_read_pj"], figures[f"energy_{name}_write_pj"] = 0.1, 0.2
        figures[f"energy_{group}_read_pj"], figures[f"energy_{group}_write_pj"] = 0.1 * len(names), 0.2 * len(names)
    figures["energy_read_pj"] = sum(figures[f"energy_{group}_read_pj"] for group in power.GROUPS)
    figures["energy_write_pj"] = sum(figures[f"energy_{group}_write_pj"] for group in power.GROUPS)
    figures["power_mw"] = 1e-9 * (figures["energy_read_pj"] + figures["energy_write_pj"]) / 2 / 10e-9
    figures |= {"half_swing_mv": 500, "half_swing_write_mv": 700, "selected_swing_read_mv": 400,
                "selected_swing_write_mv": 1800, "read_line_swing_read_mv": 600, "read_line_swing_write_mv": 0}
    return figures


def run(tmp_path, figures):
    folder = tmp_path / "run"
    made_up_run(folder, figures)
    (tmp_path / "params.json").write_text(json.dumps({"devices": {}}))
    (tmp_path / "kit.lib").write_text(LIBERTY)
    output = tmp_path / "power.md"
    code = power.main([str(folder), "--run", "signoff sim made-up", "--output", str(output), "--commit", "abc1234",
                       "--params", str(tmp_path / "params.json"), "--liberty", str(tmp_path / "kit.lib")])
    return code, output


def row(text, name):
    match = re.search(rf"^\| {re.escape(power.NAMES[name][0])} \| (\w+) \| (-?[\d.]+) \| (-?[\d.]+) \| ([\w. ]+) \| ([\w. ]+) \|$",
                      text, re.M)
    assert match, name
    return match.groups()


def picojoules(farads, swing=VDD):
    return f"{1e12 * farads * swing * VDD:.3f}"


def test_known_energies_and_estimates(tmp_path):
    code, output = run(tmp_path, made_up_figures())
    assert code == 0
    text = output.read_text()
    assert text.startswith("# Energy by consumer\n\nGenerated by `scripts/power.py`")
    assert "| Command | `signoff sim made-up` |" in text and "| Commit | abc1234 |" in text
    assert "| Corner | tt, 1.8 V, 27 C |" in text

    # one wordline and its row nand per access, sae and its nand in reads only
    assert row(text, "wordlines") == ("vdd_dec", "0.100", "0.200", picojoules(2 * LINE_C), picojoules(2 * LINE_C))
    assert row(text, "sae")[3:] == (picojoules(2 * LINE_C), "0.000")
    # read_window carries its own 100 fF and the kit inverter's 50 fF, with one read clock
    assert row(text, "read_window")[3:] == (picojoules(2 * LINE_C + WINDOW_C), "0.000")
    # every tap node rises once in a read and stays still in a write
    assert row(text, "tap_chain")[3:] == (picojoules(len(power.tap_nets()) * LINE_C), "0.000")
    # 56 half-selected columns at the simulated swing of the line that falls
    assert row(text, "bitlines_half")[3:] == (picojoules(56 * LINE_C, 0.5), picojoules(56 * LINE_C, 0.7))
    # wd rises before the writes of 0xA5 (4 bits over 0x00), 0x3C (2 over 0xA5) and 0xFF (4 over 0x3C),
    # set up in the windows of a read, a write and a read
    assert row(text, "wd")[3:] == (picojoules(8 / 6 * LINE_C), picojoules(2 / 7 * LINE_C))
    # pe_b, pe and one pa pair an access; rows 15 and 11 differ in decoder input 2, so a change to row 11 raises
    # ra2_b, pb2 and pb3_b and a change back pb3 and pb2_b, in the windows of reads 5 and 8 and writes 6 and 7;
    # end takes the accessed pb line down in a read, and it rises again in the 3 of 6 reads whose next access
    # stays in the same four rows
    assert row(text, "predecoders")[3:] == (picojoules((4 + 5 / 6 + 3 / 6) * LINE_C), picojoules((4 + 5 / 7) * LINE_C))
    # read lines of bits 0 to 6, each line with its sense-amplifier side
    assert row(text, "read_lines")[3:] == (picojoules(7 * 4 * LINE_C, 0.6), "0.000")
    assert row(text, "latches")[3:] == ("not estimated", "not estimated")

    assert "| **vdd_dec** | | **0.700** | **1.400** | | |" in text
    assert "| **Total** | | **2.600** | **5.200** | | |" in text
    assert "A read and a write together take 7.80 pJ, within the 12.00 pJ that 0.6 mW allows." in text


def test_consumers_that_miss_their_group_fail(tmp_path):
    figures = made_up_figures()
    figures["energy_wordlines_read_pj"] += 0.05
    code, output = run(tmp_path, figures)
    assert code == 1 and not output.exists()


def test_missing_figure_fails(tmp_path, capsys):
    figures = made_up_figures()
    del figures["read_line_swing_write_mv"]
    code, output = run(tmp_path, figures)
    assert code == 1 and not output.exists()
    assert "read_line_swing_write_mv" in capsys.readouterr().err


def test_missing_net_fails(tmp_path):
    folder = tmp_path / "run"
    code, _ = run(tmp_path, made_up_figures())
    assert code == 0
    deck = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(re.sub(r"(?m)^c\d+ sae vss .*\n", "", deck))
    with pytest.raises(power.PowerError, match="sae"):
        loads = power.Loads([folder / "run.sp", folder / "cells.spice"], {"vdd": VDD}, {}, LIBERTY)
        loads("sae")
