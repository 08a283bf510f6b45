import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_sram", ROOT / "scripts" / "make_sram.py")
make_sram = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sram)


def test_write_data_lines_carry_wire_to_their_columns(tmp_path):
    output = tmp_path / "sram.spice"
    assert make_sram.main(["--output", str(output)]) == 0
    text = output.read_text()
    pitch = float(re.search(r"periphery_wire_c=([\d.]+)f", (ROOT / "spice" / "wire_loads.spice").read_text()).group(1))
    loads = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^cwd(\d) wd\d vss ([\d.]+)f$", text, re.M)}
    assert sorted(loads) == list(range(8))
    for bit in range(7):
        assert abs(loads[bit] - 8 * (bit + 1) * pitch) < 0.01
    assert abs(loads[7] - 63 * pitch) < 0.01


def whole_circuit(tmp_path):
    output = tmp_path / "sram.spice"
    assert make_sram.main(["--metered", "--output", str(output)]) == 0
    text = output.read_text()
    return text[text.index(".subckt sram128x8 "):]


def test_group_ports_feed_only_their_consumers_sources(tmp_path):
    body = whole_circuit(tmp_path)
    for group, consumers in make_sram.CONSUMERS.items():
        users = [line for line in body.split("\n")[1:] if f"vdd_{group}" in line.split()]
        assert sorted(users) == sorted(f"vsupply_{name} vdd_{group} supply_{name} 0" for name in consumers)
        for name in consumers:
            assert re.search(rf"(?m)^x\S+ .*\bsupply_{name}\b", body), name


def test_metered_copies_leave_nothing_on_vdd(tmp_path):
    output = tmp_path / "sram.spice"
    assert make_sram.main(["--metered", "--output", str(output)]) == 0
    text = output.read_text()
    for block, source in (("controller", ROOT / "spice" / "controller.spice"), ("row_decoder", ROOT / "spice" / "row_decoder.spice")):
        copy = text[text.index(f".subckt {block}_metered "):text.index(f".ends {block}_metered")].strip().split("\n")
        assert not any("vdd" in line.split() for line in copy)
        _, body = make_sram.subcircuit(source.read_text(), block)
        assert len(copy) - 1 == len(body)


def test_card_on_vdd_without_a_consumer_fails():
    text = (ROOT / "spice" / "row_decoder.spice").read_text()
    partial = [(name, pattern) for name, pattern in make_sram.DECODER_CONSUMERS if name != "tap_chain"]
    with pytest.raises(make_sram.netlist.NetlistError, match="xts0"):
        make_sram.metered(text, "row_decoder", make_sram.by_name(partial), make_sram.CONSUMERS["dec"])


def test_controller_cells_take_their_roles():
    consumer_of = make_sram.controller_consumers((ROOT / "spice" / "controller.spice").read_text())
    roles = {"xpre_b_driver": "pre_b", "xen_latch": "latches", "xread_selects_3_read_gate": "read_window",
             "xread_window_inverter": "read_window", "xread_selects_3_rsel_b_driver": "rsel_b",
             "xrow_drivers_2_ra_driver": "ra", "xcolumn_drivers_5_wd_driver": "wd", "xwl_en_driver": "wl_en",
             "xn31": "clock", "xn1": "logic"}
    for name, role in roles.items():
        assert consumer_of([name]) == role, name


def test_plain_circuit_has_no_meters(tmp_path):
    output = tmp_path / "sram.spice"
    assert make_sram.main(["--output", str(output)]) == 0
    text = output.read_text()
    assert "supply_" not in text and "_metered" not in text and "vread_" not in text
    assert re.search(r"(?m)^xdecoder .* vdd_dec vss row_decoder$", text)
    assert re.search(r"(?m)^xcontrol .* vdd_ctrl vss controller$", text)
