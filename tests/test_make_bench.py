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
