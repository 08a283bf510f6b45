import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_write_bench", ROOT / "scripts" / "make_write_bench.py")
make_write_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_write_bench)
BenchError = make_write_bench.BenchError

KIT_PINS = {
    "sky130_fd_sc_hd__dlrtn_1": ["D", "GATE_N", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__and2_0": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__and2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__nand2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__nor2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__buf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def liberty_pin(name, direction, capacitance=None):
    lines = [f'        pin ("{name}") {{']
    if capacitance is not None:
        lines.append(f"            capacitance : {capacitance:.10f};")
    lines += [f'            direction : "{direction}";', "            timing () {", "            }", "        }"]
    return "\n".join(lines)


def liberty_cell(name, pins):
    body = "\n".join(liberty_pin(*pin) for pin in pins)
    return f'    cell ("{name}") {{\n        area : 1.0;\n{body}\n    }}'


LIBERTY = "library (test) {\n" + "\n".join([
    liberty_cell("sky130_fd_sc_hd__dlrtn_1", [("D", "input", 0.0017), ("GATE_N", "input", 0.00175),
                                              ("RESET_B", "input", 0.0015), ("Q", "output")]),
    liberty_cell("sky130_fd_sc_hd__and2_0", [("A", "input", 0.0015), ("B", "input", 0.0015), ("X", "output")]),
    liberty_cell("sky130_fd_sc_hd__and2_2", [("A", "input", 0.0014), ("B", "input", 0.0016), ("X", "output")]),
    liberty_cell("sky130_fd_sc_hd__nand2_2", [("A", "input", 0.0044), ("B", "input", 0.0045), ("Y", "output")]),
    liberty_cell("sky130_fd_sc_hd__nor2_1", [("A", "input", 0.0023), ("B", "input", 0.0023), ("Y", "output")]),
    liberty_cell("sky130_fd_sc_hd__inv_1", [("A", "input", 0.0023), ("Y", "output")]),
    liberty_cell("sky130_fd_sc_hd__buf_8", [("A", "input", 0.0024), ("X", "output")]),
]) + "\n}\n"

CONTROLLER = """* test controller
.subckt controller clk rst_n en we wl_en wen
+ other vdd vss
xen_latch en clk rst_n vss vss vdd vdd en_latched sky130_fd_sc_hd__dlrtn_1
xwe_latch we clk rst_n vss vss vdd vdd we_latched sky130_fd_sc_hd__dlrtn_1
xn1 en_latched clk vss vss vdd vdd wl_en_core sky130_fd_sc_hd__and2_0
xn2 clk vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xn3 we_latched en_latched vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_2
xn4 n1 n2 vss vss vdd vdd wen_core sky130_fd_sc_hd__nor2_1
xn5 clk n1 vss vss vdd vdd other sky130_fd_sc_hd__and2_2
xwl_en_driver wl_en_core vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_8
xwen_driver wen_core vss vss vdd vdd wen sky130_fd_sc_hd__buf_8
.ends controller
"""

OUTPUTS = ["wl_en", "wen"]


def sliced(levels=None, controller=CONTROLLER, liberty=LIBERTY, outputs=OUTPUTS):
    levels = levels or {"en": 1, "we": 1, "rst_n": 1}
    return make_write_bench.controller_slice(controller, KIT_PINS, liberty, levels, outputs)


def test_slice_keeps_the_clocked_paths_and_holds_the_latches():
    text, kept, left_out = sliced()
    assert kept == ["xn1", "xn2", "xn3", "xn4", "xwl_en_driver", "xwen_driver"]
    assert "xn1 vdd clk vss vss vdd vdd wl_en_core sky130_fd_sc_hd__and2_0" in text
    assert "xn3 vdd vdd vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_2" in text
    assert "latch" not in text and "xn5" not in text
    assert text.startswith(".subckt write_controller clk wl_en wen vdd vss")


def test_pins_left_out_on_clocked_nets_are_their_liberty_capacitance():
    text, _, left_out = sliced()
    # two latch gates and the and2_2 A pin on clk; the and2_2 B pin on n1
    assert re.search(r"^cclk_pins clk vss 4\.9f$", text, re.M)
    assert re.search(r"^cn1_pins n1 vss 1\.6f$", text, re.M)
    assert left_out == {"clk": 3, "n1": 1}
    # held nets carry no added load
    assert "en_latched_pins" not in text and "n2_pins" not in text


@pytest.mark.parametrize("we, en", [(1, 0), (0, 1)])
def test_each_latch_holds_its_own_input_level(we, en):
    text, _, _ = sliced({"en": en, "we": we, "rst_n": 1})
    level = {1: "vdd", 0: "vss"}
    assert f"xn3 {level[we]} {level[en]} vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_2" in text
    assert f"xn1 {level[en]} clk vss" in text


def test_output_without_a_driver_fails():
    with pytest.raises(BenchError, match="no driver"):
        sliced(controller=CONTROLLER.replace("xwen_driver wen_core vss vss vdd vdd wen sky130_fd_sc_hd__buf_8\n", ""))


def test_missing_output_port_fails():
    with pytest.raises(BenchError, match="no port pre_b"):
        sliced(outputs=["wl_en", "pre_b"])


def test_net_with_two_drivers_fails():
    doubled = CONTROLLER.replace(".ends", "xn6 clk vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1\n.ends")
    with pytest.raises(BenchError, match="driven by"):
        sliced(controller=doubled)


def test_latch_fed_from_inside_fails():
    inner = CONTROLLER.replace("xwe_latch we clk", "xwe_latch n1 clk")
    with pytest.raises(BenchError, match="latch input n1"):
        sliced(controller=inner)


def test_output_straight_from_a_latch_fails():
    straight = CONTROLLER.replace("wl_en wen\n", "wl_en wen en_latched\n")
    with pytest.raises(BenchError, match="en_latched comes straight from a latch"):
        sliced(controller=straight, outputs=["wl_en", "en_latched"])


# the first pin B only; every other edit applies wherever the text stands
@pytest.mark.parametrize("file, old, new, count, match", [
    ("liberty", 'pin ("B") {\n            capacitance : 0.0015000000;', 'pin ("C") {\n            capacitance : 0.0015000000;', 1,
     "and2_0.B is not in the Liberty file"),
    ("controller", "xn2 clk vss vss", "xn2 clk clk vss", -1, "VGND is not on vss"),
    ("controller", "xn2 clk vss", "xn2 clk clk vss", -1, "nets for the"),
    ("controller", ".ends controller", "", -1, "no complete subcircuit"),
    ("liberty", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_4", -1, "nor2_1 is not in the Liberty file"),
    ("liberty", "capacitance : 0.0017500000;", "", -1, "GATE_N"),
])
def test_garbled_input_fails(file, old, new, count, match):
    text = {"controller": CONTROLLER, "liberty": LIBERTY}[file]
    assert old in text
    with pytest.raises(BenchError, match=match):
        sliced(**{file: text.replace(old, new, count)})


def test_committed_bench_is_the_generator_output():
    fitted = json.loads((ROOT / "model" / "params" / "tt.json").read_text())["devices"]
    text = make_write_bench.deck((ROOT / "spice" / "controller.spice").read_text(),
                                 make_write_bench.read_cell_pins(make_write_bench.KIT_SPICE.read_text()),
                                 make_write_bench.KIT_LIBERTY.read_text(), make_write_bench.fitted_loads(fitted))
    assert text == (ROOT / "benches" / "write.sp").read_text()
    assert text.count("wordline_section\n") == make_write_bench.SECTIONS - 1
    for name in ("t_wl_rise", "t_wl_fall", "t_flip", "pulse_ps", "flip_margin_ps", "flipped"):
        assert len(re.findall(rf"^\.meas tran {name} ", text, re.M)) == 1
