import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_bench", ROOT / "scripts" / "make_bench.py")
make_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_bench)


@pytest.mark.parametrize("view, separator", [("extracted", "_"), ("schematic", ".")])
def test_column_nodes_follow_the_view(view, separator):
    text = make_bench.deck("t", make_bench.MACRO, make_bench.MACRO_ROWS, make_bench.macro_initial(), view=view)
    initial = "\n".join(line for line in text.split("\n") if line.startswith(".ic"))
    for row in range(make_bench.ROWS):
        assert f"v(xsram.xcolumn63.xcell{row}{separator}q)" in initial
    assert f"v(xsram.xcolumn63.xsense{separator}q)" in initial
    assert not re.search(r"xcell\d+_63\.|xsense7\.", text)
    assert "v(xsram.xcell15_62.q)" in initial and "v(xsram.xsense6.q)" in initial


def test_margins_measured_in_every_read_and_far_cell_write():
    text = make_bench.deck("t", make_bench.MACRO, make_bench.MACRO_ROWS, make_bench.macro_initial())
    reads = [cycle for cycle, (op, _, _) in enumerate(make_bench.MACRO) if op == "read"]
    for cycle in reads:
        assert f".meas tran sae_high_c{cycle} " in text
        assert f".meas tran sense_margin_c{cycle}_7 param='sae_high_c{cycle}-decide_c{cycle}_7'" in text
    # 0x7F bit 7 goes 0 -> 1 in cycle 1 and 1 -> 0 in cycle 3; no other write moves the far cell
    assert "targ v(flip) val=0 td=14.5n rise=1" in text
    assert "targ v(flip) val=0 td=34.5n fall=1" in text
    assert text.count("targ v(flip)") == 2
    assert "bdecide7 decide7 0 v=min(v(xsram.xcolumn63.xsense_ol),v(xsram.xcolumn63.xsense_or))" in text
    assert re.search(r"sense_margin_ns param='1e9\*min\(", text)
    assert re.search(r"write_margin_ns param='1e9\*min\(write_margin_c1,write_margin_c3\)'", text)


def test_macro_bench_measures_every_consumer_in_every_access():
    text = make_bench.deck("t", make_bench.MACRO, make_bench.MACRO_ROWS, make_bench.macro_initial(), consumers=True)
    accesses = [cycle for cycle, (op, _, _) in enumerate(make_bench.MACRO) if op != "idle"]
    sources = [f"vsupply_{name}" for names in make_bench.CONSUMERS.values() for name in names]
    sources += [f"vread_{line}" for line in make_bench.READ_LINES]
    saved = next(line for line in text.split("\n") if line.startswith(".save "))
    for source in sources:
        assert f"i(v.xsram.{source})" in saved
        assert len(re.findall(rf"(?m)^\.meas tran charge_\w+ integ i\(v\.xsram\.{source}\) ", text)) == len(accesses)
    # column 63 is selected with column address 7, as 0x7F is, and half-selected with 0x7E
    assert ".meas tran charge_bitlines_selected_c2 param='charge_bitlines7_c2 + charge_column63_array_c2'" in text
    assert re.search(r"(?m)^\.meas tran charge_bitlines_half_c11 param='.*\+ charge_column63_array_c11'$", text)
    # the groups' own measures are those of a bench without consumers
    plain = make_bench.deck("t", make_bench.MACRO, make_bench.MACRO_ROWS, make_bench.macro_initial())
    for name in ("energy_array_read_pj", "energy_ctrl_write_pj", "energy_read_pj", "power_mw"):
        line = next(line for line in plain.split("\n") if line.startswith(f".meas tran {name} "))
        assert line in text.split("\n")
    assert "vsupply" not in plain


def test_consumer_energies_add_up_to_their_groups():
    text = make_bench.deck("t", make_bench.MACRO, make_bench.MACRO_ROWS, make_bench.macro_initial(), consumers=True)
    reported = {name for names in make_bench.metered_consumers().values() for name in names}
    assert {f"energy_{name}_read_pj" for name in reported} <= set(re.findall(r"\.meas tran (energy_\w+_read_pj) ", text))
    sense = next(line for line in text.split("\n") if line.startswith(".meas tran energy_sense_amplifiers_read_pj "))
    assert "- charge_read_lines_c2" in sense


def test_only_the_macro_bench_takes_the_metered_circuit(tmp_path):
    for which, netlist, options in (("macro", "sram128x8_metered", ".option klu abstol=1e-9"), ("pattern", "sram128x8", ".option klu")):
        output = tmp_path / f"{which}.sp"
        assert make_bench.main([which, "--output", str(output)]) == 0
        lines = output.read_text().split("\n")
        assert f".include $ROOT/spice/{netlist}.spice" in lines
        assert options in lines
