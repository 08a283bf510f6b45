import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import alpha_power, netlist, sizing
from model.corners import CornerError, corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def synthetic(drive=2.0e-4, vt=0.45, alpha=1.3, vdd=1.8):
    vgs = np.linspace(0, vdd, 91)
    return vgs, alpha_power.saturation_current(vgs, drive, vt, alpha)


def test_fit_recovers_a_known_curve():
    vgs, ids = synthetic()
    fitted = alpha_power.fit_saturation(vgs, ids, 1.8)
    assert fitted["alpha"] == pytest.approx(1.3, rel=0.02, abs=0)
    assert fitted["vt"] == pytest.approx(0.45, abs=0.01)
    assert fitted["drive"] == pytest.approx(2.0e-4, rel=0.05, abs=0)


def test_fit_tells_a_doubled_drive_apart():
    vgs, ids = synthetic()
    single = alpha_power.fit_saturation(vgs, ids, 1.8)
    double = alpha_power.fit_saturation(vgs, 2 * ids, 1.8)
    assert double["drive"] / single["drive"] == pytest.approx(2.0, rel=0.02, abs=0)


def test_saturation_voltage_comes_back():
    params = {"drive": 2.0e-4, "vt": 0.45, "alpha": 1.3, "vd0": 0.6}
    vds = np.linspace(0, 1.8, 91)
    ids = alpha_power.drain_current(1.8, vds, params, 1.8)
    found = alpha_power.fit_saturation_voltage(vds, ids, params, 1.8)
    assert found["vd0"] == pytest.approx(0.6, rel=0.02, abs=0)


@pytest.mark.parametrize("damage", ["short", "nan", "falling", "dead"])
def test_garbled_sweep_fails(damage):
    vgs, ids = synthetic()
    if damage == "short":
        vgs, ids = vgs[:5], ids[:5]
    elif damage == "nan":
        ids = ids.copy()
        ids[40] = np.nan
    elif damage == "falling":
        vgs = vgs[::-1]
    else:
        ids = np.zeros_like(ids)
    with pytest.raises(alpha_power.FitError):
        alpha_power.fit_saturation(vgs, ids, 1.8)


def test_unknown_corner_is_refused():
    with pytest.raises(CornerError):
        corner("nokit")


def fitted_table():
    cap = lambda gate, drain: {"cgate": gate, "cdrain": drain}
    return {"nfet_0p42_0p15": cap(1e-15, 0.5e-15), "pfet_0p84_0p15": cap(2e-15, 0.7e-15), "nfet_0p84_0p15": cap(3e-15, 0.9e-15)}


def test_net_load_known_answer():
    small = netlist.read(CASES / "load_small.spice")
    # net a: gate of xn1 (1 fF) and drain of xp1 (0.7 fF); xn2 is not on it
    assert netlist.net_load(small, "a", fitted_table()) == pytest.approx(1.7e-15, rel=1e-6, abs=0)
    # net b: drain of xn1 (0.5), gate of xp1 (2.0), drain of xn2 (0.9)
    assert netlist.net_load(small, "b", fitted_table()) == pytest.approx(3.4e-15, rel=1e-6, abs=0)


def test_net_load_needs_every_device_fitted():
    table = fitted_table()
    del table["pfet_0p84_0p15"]
    with pytest.raises(netlist.NetlistError):
        netlist.net_load(netlist.read(CASES / "load_small.spice"), "a", table)


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("xn1 a b c d sky130_fd_pr__nfet_01v8 w=0.42\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(broken)


def test_bitline_counts_the_rows():
    # 16 cells of 1 fF, 5 fF of wire and 3 fF of periphery
    assert sizing.bit_line_load(16, 1e-15, 5e-15, 3e-15) == pytest.approx(24e-15, rel=1e-6, abs=0)


def test_wordline_load_counts_two_access_gates_per_cell():
    assert sizing.word_line_load(1e-15, 0, 0) == pytest.approx(128e-15, rel=1e-6, abs=0)


def test_kit_mismatch_at_minimum_size():
    # the size factor takes a minimum nfet_01v8 to about 55 mV
    assert sizing.sigma_vt("nfet", 0.42, 0.15) == pytest.approx(0.055, rel=0.03, abs=0)
    assert sizing.sigma_vt("nfet", 0.84, 0.15) < sizing.sigma_vt("nfet", 0.42, 0.15)


def test_read_rise_grows_as_the_driver_weakens():
    strong = sizing.read_rise(1.8, 0.45, 1e-4, 4e-4, 0.5)
    weak = sizing.read_rise(1.8, 0.45, 1e-4, 2e-4, 0.5)
    assert 0 < strong < weak


def test_read_failure_probability_falls_with_split():
    assert sizing.read_fail_probability(0.12, 0.01, 0.001) < sizing.read_fail_probability(0.06, 0.01, 0.001)
    assert sizing.read_fail_probability(0.0, 0.01, 0.0) == pytest.approx(0.5, rel=1e-6, abs=0)


def drive_at(corner_name, device, vgs=1.62):
    params = json.loads((ROOT / "model" / "params" / f"{corner_name}.json").read_text())["devices"][device]
    return float(alpha_power.saturation_current(vgs, params["drive"], params["vt"], params["alpha"]))


@pytest.mark.parametrize("kind, slowest", [("nfet", {"ss", "sf"}), ("pfet", {"ss", "fs"})])
def test_skew_corners_load_the_right_kit_sections(kind, slowest):
    # drives are compared at one gate voltage, the lowest supply, so that the supply of each corner does not mask its process
    names = ["tt", "ss", "sf", "ff", "fs"]
    drives = {name: drive_at(name, f"{kind}_0p42_0p15") for name in names}
    assert set(sorted(drives, key=drives.get)[:2]) == slowest


def test_device_sizes_resolve_parameters():
    sizes = netlist.device_sizes([CASES / "sizes_small.spice"])
    assert sizes == [("nfet", 0.42, 0.15), ("nfet", 0.5, 0.5), ("nfet", 1.0, 0.3), ("pfet", 0.84, 0.15), ("pfet", 2.0, 0.3)]


def test_device_sizes_refuse_an_unknown_parameter(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "sizes_small.spice").read_text().replace("w={wn} l={l}", "w={width} l={l}"))
    with pytest.raises(netlist.NetlistError):
        netlist.device_sizes([broken])


# sizing of the wordline driver, pulse and sense window

from model import size  # noqa: E402

LIBERTY_INV_1_FALL = 35.2e-12
LIBERTY_INPUT_TRANSITION = 0.0531329e-9
LIBERTY_INV_1_INPUT = 2.302e-15


def device_params(current=1e-4, vt=0.9, alpha=1.0, vd0=0.2, vdd=1.8, cgate=1e-15, cdrain=1e-15, width=1.0):
    drive = current / (vdd - vt) ** alpha
    return {"drive": drive, "vt": vt, "alpha": alpha, "vd0": vd0, "k": 1e-4, "cgate": cgate, "cdrain": cdrain, "w": width}


def test_driver_stages_from_the_load_ratio():
    assert sizing.driver_stages(64e-15, 1e-15, 4.0) == 3
    assert sizing.driver_stages(256e-15, 1e-15, 4.0) == 4
    assert sizing.driver_stages(1e-15, 64e-15, 4.0) == 1


def test_wordline_stages_come_from_the_wordline_not_the_last_driver():
    # 119 fF of wordline from a 1.21 fF chain input at a fanout of 3.19: four stages, three after the nand
    assert sizing.driver_stages(119e-15, 1.21e-15, 3.19) == 4
    assert sizing.driver_stages(119e-15 / 2, 1.21e-15, 3.19) == 3


@pytest.mark.parametrize("c_load, c_input, fanout", [(float("nan"), 1e-15, 4.0), (64e-15, 0.0, 4.0), (64e-15, 1e-15, 1.0),
                                                      (-1e-15, 1e-15, 4.0), (None, 1e-15, 4.0)])
def test_driver_stages_refuse_garbled_loads(c_load, c_input, fanout):
    with pytest.raises(ValueError):
        sizing.driver_stages(c_load, c_input, fanout)


def test_optimum_fanout_known_answers():
    assert sizing.optimum_fanout(0.0) == pytest.approx(math.e, rel=1e-6, abs=0)
    assert sizing.optimum_fanout(1.0) == pytest.approx(3.591, abs=0.002)
    with pytest.raises(ValueError):
        sizing.optimum_fanout(float("nan"))


def test_ratio_limit_widens_to_a_crossing_outside_its_range():
    assert sizing.ratio_limit(lambda s: 1 / s, 0.01) == pytest.approx(100.0, rel=1e-6, abs=0)
    assert sizing.ratio_limit(lambda s: s, 0.05) == pytest.approx(0.05, rel=1e-6, abs=0)
    assert sizing.ratio_limit(lambda s: -s, -3.0) == pytest.approx(3.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("function", [lambda s: 1.0, lambda s: float("nan")])
def test_ratio_limit_without_a_crossing_fails(function):
    with pytest.raises(sizing.BracketError):
        sizing.ratio_limit(function, 0.0)


def test_read_rise_without_a_root_is_an_upset():
    assert sizing.read_rise(1.8, 0.45, 1e-2, 1e-6, 0.5) == 1.8
    assert sizing.write_level(1.8, 0.45, 1e-2, 1e-6, 0.5, 0.45) == 1.8


@pytest.mark.parametrize("corner_name", ["tt", "ss", "sf", "ff", "fs"])
def test_cell_ratio_limit_is_found_at_every_corner(corner_name):
    data = json.loads((ROOT / "model" / "params" / f"{corner_name}.json").read_text())
    access, driver, _, r1, _ = sizing.cell_ratios(netlist.read(ROOT / "spice" / "bitcell.spice"))
    _, _, trip = sizing.read_stability(data["devices"], access, driver, data["vdd"])
    scale = sizing.ratio_limit(lambda s: sizing.read_stability(data["devices"], access, driver, data["vdd"], s)[1], trip)
    assert 0 < r1 * scale < r1


def test_half_selected_swing_known_answer():
    assert sizing.half_selected_swing(100e-6, 50e-12, 10e-15) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert sizing.half_selected_swing(100e-6, 100e-12, 10e-15) == pytest.approx(1.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        sizing.half_selected_swing(100e-6, float("nan"), 10e-15)


def test_replica_trip_known_answer_both_ways():
    assert sizing.replica_trip_time(16e-15, 4, 100e-6, 1.8, 0.9) == pytest.approx(36e-12, rel=1e-6, abs=0)
    assert sizing.replica_trip_time(16e-15, 4, 100e-6, 1.8, 1.2) == pytest.approx(24e-12, rel=1e-6, abs=0)
    assert sizing.replica_cells(16e-15, 100e-6, 1.8, 0.9, 36e-12) == pytest.approx(4.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        sizing.replica_trip_time(16e-15, 0, 100e-6, 1.8, 0.9)


def test_swing_time_in_saturation_and_linear_region():
    params = device_params()
    assert sizing.swing_time(params, 10e-15, 1.8, 1.8, 0.9) == pytest.approx(90e-12, rel=1e-6, abs=0)
    assert sizing.swing_time(params, 10e-15, 1.8, 0.2, 0.1) == pytest.approx(10e-12 * math.log(3), rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        sizing.swing_time(params, 10e-15, 1.8, 0.1, 0.2)


def test_stage_delay_counts_load_and_input_slope():
    # 10 fF at 100 uA and 1.8 V is 90 ps; the slope term is (1/2 - (1 - 0.5) / 2) = 0.25 of the edge
    params = device_params()
    assert sizing.stage_delay(params, 10e-15, 1.8, 0.0) == pytest.approx(90e-12, rel=1e-6, abs=0)
    assert sizing.stage_delay(params, 10e-15, 1.8, 40e-12) == pytest.approx(100e-12, rel=1e-6, abs=0)


def test_inverter_delays_take_own_load_and_the_right_edges():
    n = device_params(current=200e-6, cdrain=1e-15)
    p = device_params(current=100e-6, cdrain=1e-15)
    fall, rise = sizing.inverter_delays(n, p, 8e-15, 1.8)
    assert fall == pytest.approx(sizing.stage_delay(n, 10e-15, 1.8, sizing.edge_time(p, 10e-15, 1.8)), rel=1e-6, abs=0)
    assert rise == pytest.approx(sizing.stage_delay(p, 10e-15, 1.8, sizing.edge_time(n, 10e-15, 1.8)), rel=1e-6, abs=0)
    assert rise > fall


def test_chain_inverter_against_the_kit_liberty():
    # sky130_fd_sc_hd__inv_1 (nfet 0.65/0.15) falling into 2.302 fF with a 53.1 ps (20 to 80 %) input transition:
    # 35.2 ps in the kit's tt Liberty at 1.8 V, 25 C. Only the fall is compared: the cell's pull-up is the
    # high-threshold PMOS, which the fits do not hold. The Liberty is from the drawn cell, so the model may
    # sit up to 20 % under it.
    fitted = json.loads((ROOT / "model" / "params" / "tt.json").read_text())["devices"]
    nearest = min((name for name in fitted if name.startswith("nfet_") and name.endswith("_0p15")),
                  key=lambda name: abs(float(name.split("_")[1].replace("p", ".")) - 0.65))
    n = sizing.scaled(fitted[nearest], 0.65)
    p = sizing.scaled(fitted["pfet_0p84_0p15"], 1.0)
    fall, _ = sizing.inverter_delays(n, p, LIBERTY_INV_1_INPUT, 1.8, LIBERTY_INPUT_TRANSITION / 0.6)
    assert fall == pytest.approx(LIBERTY_INV_1_FALL, rel=0.2, abs=0)


def test_scaled_device_doubles_drive_and_load():
    params = device_params(width=0.42)
    double = sizing.scaled(params, 0.84)
    assert double["drive"] == pytest.approx(2 * params["drive"], rel=1e-6, abs=0)
    assert double["cgate"] == pytest.approx(2 * params["cgate"], rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        sizing.scaled(params, 0.0)


def test_switching_threshold_moves_with_the_stack():
    n = device_params(current=100e-6, vt=0.5, alpha=1.0)
    p = device_params(current=100e-6, vt=0.5, alpha=1.0)
    assert sizing.switching_threshold(n, p, 1.8) == pytest.approx(0.9, abs=1e-6)
    assert sizing.switching_threshold(n, p, 1.8, stack=2) > 0.95


def test_read_leg_and_precharge_known_answers():
    # sqrt(ln 20 * 3.6 kohm um * 10 fF * 100 uA / (9 * 0.4 fF / um * 0.18 V)) = 4.08 um
    width = sizing.read_leg_width(3.6e3, 0.4e-15, 9, 20e-15, 20e-15, 100e-6, 0.18, 0.05)
    assert width == pytest.approx(math.sqrt(math.log(20) * 3.6e3 * 10e-15 * 100e-6 / (9 * 0.4e-15 * 0.18)), rel=1e-6, abs=0)
    assert width == pytest.approx(4.08, rel=0.01, abs=0)
    # saturation all the way: 20 fF over 1.7 V at 100 uA is 340 ps, in a 680 ps window half the width
    params = device_params(vd0=0.05, width=1.0)
    assert sizing.precharge_width(params, 20e-15, 1.8, 680e-12, 0.1) == pytest.approx(0.5, rel=1e-6, abs=0)


def test_pair_width_inverts_the_kit_formula():
    assert sizing.pair_width(0.5, sizing.sigma_vt("nfet", 2.0, 0.5)) == pytest.approx(2.0, rel=1e-4, abs=0)
    assert sizing.pair_width(0.5, sizing.sigma_vt("nfet", 4.0, 0.5)) > sizing.pair_width(0.5, sizing.sigma_vt("nfet", 2.0, 0.5))


def small_decoder(text=None, tmp_path=None):
    path = CASES / "decoder_small.spice"
    if text is not None:
        path = tmp_path / "decoder.spice"
        path.write_text(text)
    wires = {"bl_wire_c": 0.4e-15}
    return netlist.flatten(path, "row_decoder", wires), netlist.flatten(path, "row_decoder_row", wires)


def test_built_replica_column_and_taps_are_read():
    decoder, row = small_decoder()
    replica = size.replica_column(decoder)
    assert replica["cells"] == 2
    assert replica["bitline"] == "rbl"
    assert replica["tap"] == 2
    assert replica["gates_to_wordline"] == 4
    assert replica["gates_beside_tap"] == 3
    assert replica["pulse_gates"] == 2
    assert replica["pulse_gate"].name == "xpe_b"
    assert netlist.gate_count(row, size.row_nand(row).output, "wl") == 3


def test_replica_load_counts_cells_wire_and_periphery():
    decoder, _ = small_decoder()
    cap = lambda gate, drain: {"cgate": gate, "cdrain": drain}
    fitted = {"nfet_0p42_0p3": cap(0.8e-15, 0.3e-15), "pfet_0p42_0p15": cap(0.4e-15, 0.2e-15),
              "nfet_2_0p15": cap(2e-15, 1e-15), "pfet_2_0p15": cap(2e-15, 1e-15),
              "nfet_0p42_0p15": cap(0.4e-15, 0.3e-15), "pfet_0p84_0p15": cap(0.8e-15, 0.4e-15)}
    total, cells, wire = size.replica_load(decoder, size.replica_column(decoder), fitted)
    assert cells == pytest.approx(4 * 0.3e-15, rel=1e-6, abs=0)
    assert wire == pytest.approx(1.6e-15, rel=1e-6, abs=0)
    # periphery: precharge drain 0.2, pulse nand gates 2 + 2, end tap gates 0.4 + 0.8
    assert total - cells - wire == pytest.approx(5.4e-15, rel=1e-6, abs=0)


def test_decoder_without_replica_cells_is_not_built(tmp_path):
    text = "\n".join(line for line in (CASES / "decoder_small.spice").read_text().split("\n")
                     if not line.startswith(("xrc0", "xrc1")))
    decoder, _ = small_decoder(text, tmp_path)
    assert size.replica_column(decoder) is None


def test_replica_cells_off_the_bitline_fail(tmp_path):
    text = (CASES / "decoder_small.spice").read_text().replace("xrc1 rbl rwl_far", "xrc1 other rwl_far")
    decoder, _ = small_decoder(text, tmp_path)
    with pytest.raises(size.BuildError):
        size.replica_column(decoder)


def test_missing_precharge_device_fails(tmp_path):
    broken = tmp_path / "precharge.spice"
    broken.write_text((ROOT / "spice" / "precharge.spice").read_text().replace("xpbl ", "xpbx "))
    with pytest.raises(size.BuildError, match="xpbl"):
        size.device(netlist.read(broken), "xpbl")


def test_table_says_not_built():
    figures = {name: 1.0 for name, *_ in size.ROWS} | {name: 1.0 for name, *_ in size.SIZES} | {"corner": "tt"}
    built = {"cells": size.NOT_BUILT, "c_replica": size.NOT_BUILT, "tap": size.NOT_BUILT, "wl_stages": 3,
             "precharge_w": 0.42, "read_leg_w": 1.26, "pair_w": 6.0}
    text = size.table([figures], built)
    assert "| pulse-end replica cells | 1.0 | not built |" in text
    assert "| wordline driver stages after the NAND2 | 1 | 3 |" in text


def test_offset_limit_is_read_and_a_missing_row_fails(tmp_path):
    assert size.offset_limit() == pytest.approx(0.010, rel=1e-6, abs=0)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(size.BuildError):
        size.offset_limit(broken)
