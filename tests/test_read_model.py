import math

import numpy as np
import pytest
from scipy.stats import norm

from model import bench, netlist, read, timing


def device(drive=1e-4, vt=0.5, alpha=1.0, vd0=0.5, k=1e-3, clm=0.0, kind="nfet", width=1.0, length=0.15,
           cgate=1e-15, cdrain=0.5e-15):
    return {"drive": drive, "vt": vt, "alpha": alpha, "vd0": vd0, "k": k, "clm": clm, "type": kind, "w": width,
            "l": length, "cgate": cgate, "cdrain": cdrain}


# drain current and its regions

def test_drain_current_in_saturation_linear_region_and_cutoff():
    params = device()
    assert read.drain_current(params, 1.8, 1.0, 1.8) == pytest.approx(130e-6, rel=1e-6, abs=0)
    # half the knee of 0.5 V: (2 - 0.5) 0.5 of the saturation current
    assert read.drain_current(params, 1.8, 0.25, 1.8) == pytest.approx(97.5e-6, rel=1e-6, abs=0)
    assert read.drain_current(params, 0.4, 1.0, 1.8) == 0.0
    assert read.drain_current(params, 1.8, -0.1, 1.8) == 0.0


def test_channel_length_modulation_lowers_saturation_by_its_slope():
    params = device(clm=0.1)
    assert read.drain_current(params, 1.8, 0.8, 1.8) == pytest.approx(130e-6 * 0.9, rel=1e-6, abs=0)
    assert read.drain_current(params, 1.8, 1.8, 1.8) == pytest.approx(130e-6, rel=1e-6, abs=0)
    # continuous at the knee
    below, above = read.drain_current(params, 1.8, 0.5 - 1e-9, 1.8), read.drain_current(params, 1.8, 0.5 + 1e-9, 1.8)
    assert below == pytest.approx(above, rel=1e-6, abs=0)


def test_channel_length_modulation_is_read_from_a_drain_sweep():
    vds = np.linspace(0, 1.8, 91)
    ids = np.where(vds > 0.5, 1e-4 * (1 + 0.08 * (vds - 1.8)), 1e-4 * vds / 0.5)
    assert read.channel_length_modulation(vds, ids, 1.8) == pytest.approx(0.08, rel=1e-3, abs=0)


@pytest.mark.parametrize("damage", ["short", "nan"])
def test_garbled_drain_sweep_fails(damage):
    vds = np.linspace(0, 1.8, 91)
    ids = 1e-4 * np.ones_like(vds)
    if damage == "short":
        vds, ids = vds[:10], ids[:10]
    else:
        ids[-2] = np.nan
    with pytest.raises(read.ModelError):
        read.channel_length_modulation(vds, ids, 1.8)


def test_pass_current_has_its_sign_in_both_orders():
    params = device(k=1e-3, vt=0.5)
    # source at 1.8 V, gate at 0: overdrive 1.3 V, 0.1 V across, square law 1e-3 (1.3 - 0.05) 0.1
    forward = read.pass_current(params, 0.0, 1.8, 1.7, 1.8)
    backward = read.pass_current(params, 0.0, 1.7, 1.8, 1.8)
    assert forward == pytest.approx(125e-6, rel=1e-6, abs=0)
    assert backward == pytest.approx(-125e-6, rel=1e-6, abs=0)
    assert read.pass_current(params, 1.8, 1.8, 1.7, 1.8) == 0.0


def test_pass_current_is_capped_by_saturation():
    params = device(k=1e-2, vt=0.5, drive=1e-4)
    assert read.pass_current(params, 0.0, 1.8, 0.6, 1.8) == pytest.approx(130e-6, rel=1e-6, abs=0)


# cell current, equations (4) and (5)

def test_cell_current_against_a_strong_driver_is_the_access_current():
    access = device(drive=1e-4, vt=0.5, alpha=1.0, vd0=0.5)
    driver = device(drive=1.0, vt=0.5, alpha=1.0, vd0=0.5)
    # the 0 node stays near 0 V, so the access device sees the whole wordline
    assert read.cell_current(access, driver, 1.5, 1.8, 1.8) == pytest.approx(100e-6, rel=0.01, abs=0)
    assert read.cell_current(access, driver, 1.0, 1.8, 1.8) == pytest.approx(50e-6, rel=0.01, abs=0)


def test_cell_current_falls_with_a_weaker_driver_and_stops_without_a_wordline():
    access = device(drive=1e-4)
    strong, weak = device(drive=1e-2), device(drive=2e-4)
    assert read.cell_current(access, weak, 1.5, 1.8, 1.8) < read.cell_current(access, strong, 1.5, 1.8, 1.8)
    assert read.cell_current(access, strong, 0.3, 1.8, 1.8) == 0.0


def test_bitline_load_and_equation5_known_answers():
    assert read.bit_line_load(16, 0.3e-15, 9e-15, 1.5e-15) == pytest.approx(15.3e-15, rel=1e-6, abs=0)
    assert read.split_equation5(100e-6, 100e-12, 50e-15) == pytest.approx(0.2, rel=1e-6, abs=0)
    assert read.split_equation5(100e-6, 200e-12, 50e-15) == pytest.approx(0.4, rel=1e-6, abs=0)


@pytest.mark.parametrize("i_cell, window, c_path", [(float("nan"), 1e-10, 5e-14), (1e-4, -1e-10, 5e-14),
                                                    (1e-4, 1e-10, 0.0), ("100u", 1e-10, 5e-14)])
def test_equation5_refuses_garbled_inputs(i_cell, window, c_path):
    with pytest.raises(read.ModelError):
        read.split_equation5(i_cell, window, c_path)


# the read path stepped in time

def flat(volts):
    return read.Waveform([0.0, 1e-9], [volts, volts])


def test_settle_with_a_constant_cell_current_is_equation5():
    # a strong driver and a bitline that stays in saturation: 100 uA for 0.2 ns out of 20 fF is 1 V
    access, driver = device(drive=1e-4, vt=0.5, vd0=0.2), device(drive=1.0, vd0=0.2)
    path = read.Path(["bl"], np.array([[20e-15]]), cells=[(access, driver, "wordline", 0)])
    times, history = read.settle(path, {"wordline": flat(1.5)}, 1.8, 0.0, 0.2e-9)
    assert 1.8 - history[-1, 0] == pytest.approx(1.0, rel=0.01, abs=0)


def test_settle_couples_an_aggressor_by_the_capacitive_divider():
    # 1 fF to a net that rises 1.8 V, out of 10 fF in all: 0.18 V
    ramp = read.Waveform([0.0, 0.1e-9, 0.2e-9, 1e-9], [0.0, 0.0, 1.8, 1.8])
    path = read.Path(["bl"], np.array([[10e-15]]), aggressors=[(0, 1e-15, "pre_b")])
    _, history = read.settle(path, {"pre_b": ramp}, 1.8, 0.0, 0.5e-9)
    assert history[-1, 0] - 1.8 == pytest.approx(0.18, rel=0.02, abs=0)


def test_settle_shares_charge_through_a_pass_device():
    # bl pulled 0.6 V down for a moment, then shared with a read line twice its size: 0.2 V each at the end
    leg = device(k=1e-3, vt=0.5, kind="pfet")
    sink = read.Waveform([0.0, 0.01e-9, 0.11e-9, 0.12e-9, 3e-9], [0.0, 0.0, -0.6, -0.6, -0.6])
    path = read.Path(["bl", "rbl"], np.array([[10e-15, 0.0], [0.0, 20e-15]]),
                     aggressors=[(0, 10e-15, "sink")], passes=[(leg, "rsel_b", 0, 1)])
    _, history = read.settle(path, {"sink": sink, "rsel_b": flat(0.0)}, 1.8, 0.0, 2e-9)
    assert history[-1, 0] == pytest.approx(1.6, rel=1e-6, abs=0.005)
    assert history[-1, 1] == pytest.approx(1.6, rel=1e-6, abs=0.005)


def test_settle_needs_every_waveform():
    path = read.Path(["bl"], np.array([[10e-15]]), aggressors=[(0, 1e-15, "pre_b")])
    with pytest.raises(read.ModelError, match="pre_b"):
        read.settle(path, {}, 1.8, 0.0, 1e-9)


def test_waveform_crossings_both_ways():
    wave = read.Waveform([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0])
    assert wave.crossing(0.5, rising=True) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert wave.crossing(0.5, rising=False) == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    with pytest.raises(read.ModelError):
        wave.crossing(2.0)


@pytest.mark.parametrize("times, volts", [([0, 1e-9, 1e-9], [0, 1, 2]), ([0, 1e-9], [0, float("nan")]), ([0], [0])])
def test_garbled_waveform_fails(times, volts):
    with pytest.raises(read.ModelError):
        read.Waveform(times, volts)


# read-failure probability

NO_SPREAD = {0: 0.0, 1: 0.0}


def test_read_fail_known_answer():
    assert read.read_fail_probability({0: 0.1, 1: 0.1}, NO_SPREAD, 0.0, 0.02, 0.0) == pytest.approx(norm.sf(5.0), rel=1e-6, abs=0)
    # noise adds to the offset in quadrature: 0.03 and 0.04 make 0.05
    assert read.read_fail_probability({0: 0.1, 1: 0.1}, NO_SPREAD, 0.0, 0.03, 0.04) == pytest.approx(norm.sf(2.0), rel=1e-6, abs=0)


def test_read_fail_adds_the_cells_spread_in_quadrature():
    # 0.02 of offset, 0.01 of noise and 0.02 of split make 0.03
    spread = {0: 0.02, 1: 0.02}
    assert read.read_fail_probability({0: 0.15, 1: 0.15}, spread, 0.0, 0.02, 0.01) == pytest.approx(norm.sf(5.0), rel=1e-6, abs=0)
    # the spread of each read goes with its own split
    first = read.read_fail_probability({0: 0.1, 1: 0.1}, {0: 0.0, 1: 0.0283}, 0.0, 0.02, 0.0)
    second = read.read_fail_probability({0: 0.1, 1: 0.1}, {0: 0.0283, 1: 0.0}, 0.0, 0.02, 0.0)
    assert first == pytest.approx(norm.sf(0.1 / math.hypot(0.02, 0.0283)), rel=1e-6, abs=0)
    assert second == pytest.approx(first, rel=1e-9, abs=0)
    assert first > read.read_fail_probability({0: 0.1, 1: 0.1}, NO_SPREAD, 0.0, 0.02, 0.0)


def test_read_fail_takes_the_worse_read_in_both_orders():
    # a positive offset mean favours the read of 0 and costs the read of 1
    first = read.read_fail_probability({0: 0.10, 1: 0.12}, NO_SPREAD, 0.005, 0.02, 0.0)
    second = read.read_fail_probability({0: 0.12, 1: 0.10}, NO_SPREAD, 0.005, 0.02, 0.0)
    assert first == pytest.approx(norm.sf(0.105 / 0.02), rel=1e-6, abs=0)
    assert second == pytest.approx(norm.sf(0.095 / 0.02), rel=1e-6, abs=0)
    assert second > first
    flipped = read.read_fail_probability({0: 0.10, 1: 0.12}, NO_SPREAD, -0.005, 0.02, 0.0)
    assert flipped == pytest.approx(norm.sf(0.095 / 0.02), rel=1e-6, abs=0)


@pytest.mark.parametrize("splits, spread, mean, sigma, noise", [
    ({1: 0.1}, NO_SPREAD, 0.0, 0.01, 0.001), ({0: 0.1, 1: 0.1}, NO_SPREAD, 0.0, -0.01, 0.001),
    ({0: 0.1, 1: float("nan")}, NO_SPREAD, 0.0, 0.01, 0.001), ({0: 0.1, 1: 0.1}, NO_SPREAD, 0.0, 0.0, 0.0),
    ({0: 0.1, 1: 0.1}, NO_SPREAD, None, 0.01, 0.001), ({0: 0.1, 1: 0.1}, {0: 0.01}, 0.0, 0.01, 0.001),
    ({0: 0.1, 1: 0.1}, {0: 0.01, 1: -0.01}, 0.0, 0.01, 0.001), ({0: 0.1, 1: 0.1}, None, 0.0, 0.01, 0.001)])
def test_read_fail_refuses_garbled_inputs(splits, spread, mean, sigma, noise):
    with pytest.raises(read.ModelError):
        read.read_fail_probability(splits, spread, mean, sigma, noise)


def test_cell_current_sigma_known_answer():
    # a strong driver leaves the access device in saturation with alpha 1, so dI/dVt is its drive
    # and the relative sigma is sigma Vt over the overdrive of 1.3 V
    access = device(drive=1e-4, vt=0.5, alpha=1.0, vd0=0.5)
    driver = device(drive=1.0, vt=0.5, alpha=1.0, vd0=0.5)
    assert read.cell_current_sigma(access, driver, 0.013, 0.0, 1.8) == pytest.approx(0.01, rel=0.02, abs=0)
    assert read.cell_current_sigma(access, driver, 0.026, 0.0, 1.8) == pytest.approx(0.02, rel=0.02, abs=0)


def test_cell_current_sigma_counts_the_driver_in_quadrature():
    access, driver = device(drive=1e-4), device(drive=2e-4)
    alone = read.cell_current_sigma(access, driver, 0.01, 0.0, 1.8)
    other = read.cell_current_sigma(access, driver, 0.0, 0.01, 1.8)
    assert alone > 0 and other > 0
    assert read.cell_current_sigma(access, driver, 0.01, 0.01, 1.8) == pytest.approx(math.hypot(alone, other), rel=1e-9, abs=0)
    # a weak driver takes a share of the current's spread
    assert other > read.cell_current_sigma(access, device(drive=1.0), 0.0, 0.01, 1.8)


def test_cell_split_sigma_and_garbled_inputs():
    assert read.cell_split_sigma(0.2, 0.05) == pytest.approx(0.01, rel=1e-9, abs=0)
    assert read.cell_split_sigma(-0.2, 0.05) == pytest.approx(0.01, rel=1e-9, abs=0)
    with pytest.raises(read.ModelError):
        read.cell_split_sigma(0.2, -0.05)
    with pytest.raises(read.ModelError):
        read.cell_current_sigma(device(), device(), float("nan"), 0.0, 1.8)
    with pytest.raises(read.ModelError):
        read.cell_current_sigma(device(), device(), 0.01, 0.0, 0.3)


# loads of the read path from an extracted column

def small_column():
    d = lambda name, drain, gate, source, kind, w, l: netlist.Device(name, drain, gate, source, "vss", kind, w, l)
    devices = [d("x1", "bl", "wl15", "q", "nfet", 0.42, 0.3), d("x2", "blb", "wl15", "qb", "nfet", 0.42, 0.3),
               d("x3", "bl", "pre_b", "vdd_array", "pfet", 0.42, 0.15), d("x4", "blb", "pre_b", "vdd_array", "pfet", 0.42, 0.15),
               d("x5", "bl", "rsel_b", "rbl", "pfet", 1.26, 0.15), d("x6", "blb", "rsel_b", "rblb", "pfet", 1.26, 0.15),
               d("x7", "xsense_dl", "rbl", "xsense_tail", "nfet", 6.0, 0.5)]
    capacitors = [("bl", "vss", 5e-15), ("blb", "vss", 6e-15), ("bl", "blb", 1e-15), ("rbl", "pre_b", 0.5e-15)]
    return netlist.Subcircuit("column", [], devices), capacitors


def small_blocks():
    d = lambda name, drain, gate, source, kind, w, l: netlist.Device(name, drain, gate, source, "vss", kind, w, l)
    bitcell = netlist.Subcircuit("bitcell", [], [d("xpgl", "bl", "wl", "q", "nfet", 0.42, 0.3), d("xpgr", "blb", "wl", "qb", "nfet", 0.42, 0.3),
                                                 d("xpdl", "q", "qb", "vss", "nfet", 0.84, 0.15), d("xpdr", "qb", "q", "vss", "nfet", 0.84, 0.15),
                                                 d("xpul", "q", "qb", "vdd", "pfet", 0.42, 0.3), d("xpur", "qb", "q", "vdd", "pfet", 0.42, 0.3)])
    precharge = netlist.Subcircuit("precharge", [], [d("xpbl", "bl", "pre_b", "vdd", "pfet", 0.42, 0.15),
                                                     d("xpblb", "blb", "pre_b", "vdd", "pfet", 0.42, 0.15)])
    mux = netlist.Subcircuit("column_mux", [], [d("xrl", "bl", "rsel_b", "rbl", "pfet", 1.26, 0.15),
                                                d("xrr", "blb", "rsel_b", "rblb", "pfet", 1.26, 0.15)])
    return {"bitcell": bitcell, "precharge": precharge, "column_mux": mux}


def small_fits():
    return {"nfet_0p42_0p3": device(width=0.42, length=0.3, cdrain=0.3e-15), "nfet_0p84_0p15": device(width=0.84),
            "pfet_0p42_0p15": device(kind="pfet", width=0.42, cdrain=0.2e-15, cgate=0.4e-15),
            "pfet_1p26_0p15": device(kind="pfet", width=1.26, cdrain=0.5e-15, cgate=1.2e-15),
            "nfet_6_0p5": device(width=6.0, length=0.5, cgate=18e-15)}


WIRES = {"periphery_wire_c": 1e-15, "bl_wire_c": 0.5e-15, "bl_couple_c": 0.0, "bl_neighbour_c": 0.1e-15}


def test_column_path_counts_wire_devices_and_read_line():
    column, capacitors = small_column()
    path, loads = read.column_path(column, capacitors, small_fits(), small_blocks(), WIRES, 6e-15, 1.8, "bl", False)
    bl, rbl = path.index("bl"), path.index("rbl")
    # bl: 5 + 1 fF of wire, 1.6 fF from the neighbour, drains 0.3 + 0.2 + 0.5, half the leg's and precharge's gates 0.6 + 0.2
    assert path.capacitance[bl, bl] == pytest.approx((5 + 1 + 1.6 + 0.3 + 0.2 + 0.5 + 0.6 + 0.2) * 1e-15, rel=1e-6, abs=0)
    assert path.capacitance[bl, path.index("blb")] == pytest.approx(-1e-15, rel=1e-6, abs=0)
    # rbl: 0.5 fF to pre_b, the leg's drain and half its gate, the sense amplifier, seven idle legs and their wire
    assert path.capacitance[rbl, rbl] == pytest.approx((0.5 + 0.5 + 0.6 + 6 + 7 * (0.5 + 1)) * 1e-15, rel=1e-6, abs=0)
    assert (rbl, 0.5e-15, "pre_b") in path.aggressors
    assert [cell[3] for cell in path.cells] == [bl]
    # equation (4): one cell's drain, the wire with the neighbour's coupling, and the periphery
    assert loads.bitline_cells == pytest.approx(0.3e-15, rel=1e-6, abs=0)
    assert loads.bitline_wire == pytest.approx(7.6e-15, rel=1e-6, abs=0)
    assert loads.bitline_periphery == pytest.approx((0.2 + 0.5 + 0.6 + 0.2) * 1e-15, rel=1e-6, abs=0)
    assert loads.bitline == pytest.approx(path.capacitance[bl, bl], rel=1e-9, abs=0)


def test_column_path_pulls_the_named_side_and_the_neighbour_only_when_asked():
    column, capacitors = small_column()
    path, _ = read.column_path(column, capacitors, small_fits(), small_blocks(), WIRES, 6e-15, 1.8, "blb", True)
    assert sorted(cell[3] for cell in path.cells) == sorted([path.index("blb"), path.index("neighbour")])
    with pytest.raises(read.ModelError):
        read.column_path(column, capacitors, small_fits(), small_blocks(), WIRES, 6e-15, 1.8, "rbl", False)
    with pytest.raises(read.ModelError):
        read.column_path(column, capacitors, small_fits(), small_blocks(), WIRES, float("nan"), 1.8, "bl", False)


def test_column_path_needs_every_device_fitted():
    column, capacitors = small_column()
    fits = small_fits()
    del fits["pfet_1p26_0p15"]
    fits["pfet_0p42_0p3"] = device(kind="pfet", width=0.42, length=0.3)
    with pytest.raises(read.ModelError):
        read.column_path(column, capacitors, {k: v for k, v in fits.items() if v["type"] == "nfet"}, small_blocks(),
                         WIRES, 6e-15, 1.8, "bl", False)


# simulator output as the bench reads it

def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    output = "split_c0            =  2.27871e-01\nsplit_mv = 2.2787e+02 at= 1e-9\nnoise = nan\n"
    found = bench.figures(output, ["split_c0", "split_mv"], "deck")
    assert found == {"split_c0": pytest.approx(0.227871, rel=1e-6, abs=0), "split_mv": pytest.approx(227.87, rel=1e-6, abs=0)}
    with pytest.raises(bench.BenchError, match="split_c3"):
        bench.figures(output, ["split_c0", "split_c3"], "deck")
    with pytest.raises(bench.BenchError, match="noise"):
        bench.figures(output, ["noise"], "deck")
    with pytest.raises(bench.BenchError):
        bench.figures("split_c0 = failed\n", ["split_c0"], "deck")


def test_wave_table_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{i * 1e-11} {i * 0.01} {i * 1e-11} {1.8 - i * 0.01}" for i in range(20)) + "\n")
    waves = bench.wave_table(good, ["wordline", "sae"])
    assert waves["sae"].at(1e-10) == pytest.approx(1.7, rel=1e-6, abs=0)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{i * 1e-11} {i * 0.01}" for i in range(20)) + "\n")
    with pytest.raises(bench.BenchError):
        bench.wave_table(short, ["wordline", "sae"])
    text = tmp_path / "text.txt"
    text.write_text("time wordline\n0 x\n")
    with pytest.raises(bench.BenchError):
        bench.wave_table(text, ["wordline"])


def test_integrated_noise_known_answer_and_band():
    frequency = np.geomspace(1e6, 1e11, 101)
    spectrum = np.column_stack([frequency, np.full_like(frequency, 10e-9)])
    assert bench.integrated_noise(spectrum, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-3, abs=0)
    assert bench.integrated_noise(spectrum, 4e9) == pytest.approx(2 * bench.integrated_noise(spectrum, 1e9), rel=2e-3, abs=0)
    with pytest.raises(bench.BenchError):
        bench.integrated_noise(spectrum, 1e12)


def test_offset_deck_is_the_signoff_deck_on_the_netlist(tmp_path):
    ctx = {"netlist": tmp_path / "cells.spice"}
    text = bench.offset_deck(ctx, 7)
    lines = text.split("\n")
    assert lines[0] == bench.OFFSET_DECK.read_text().split("\n")[0]
    assert lines[1] == ".include header_seed7.spice" and lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "column_mux.spice" not in text and "$ROOT" not in text and "xcol.xsense." not in text
    assert "v(xcol.xsense_ol)" in text and "offset_mv" in text
    assert bench.offset_deck(ctx, 7).count("\n") == bench.offset_deck(ctx, 8).count("\n")


def test_offset_deck_and_common_mode_refuse_another_deck(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text("title\n.include $ROOT/spice/wire_loads.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.offset_deck({"netlist": tmp_path / "cells.spice"}, 1, other)
    with pytest.raises(bench.BenchError):
        bench.common_mode_drop(other)
    other.write_text("title\n.param vcm_drop=0.12\n.end\n")
    assert bench.common_mode_drop(other) == pytest.approx(0.12, rel=1e-9, abs=0)
    assert 0.02 < bench.common_mode_drop() < 0.4


def test_bench_without_signoff_settings_fails(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError):
        bench.settings()


# access time for the behavioural array

def test_access_time_is_seconds_and_slowest_at_ss():
    tt, ss, ff = (timing.access_time(name) for name in ("tt", "ss", "ff"))
    assert 0.5e-9 < tt < 5e-9
    assert ff < tt < ss


def test_access_time_of_an_unknown_corner_fails():
    with pytest.raises(FileNotFoundError):
        timing.access_time("nokit")


def test_read_fail_stays_finite_far_under_the_smallest_double():
    # 50 sigma: the probability underflows, its logarithm does not
    log10 = read.read_fail_log10({0: 0.2, 1: 0.2}, NO_SPREAD, 0.0, 0.004, 0.0)
    assert log10 == pytest.approx(norm.logsf(50.0) / math.log(10), rel=1e-6, abs=0)
    assert -560 < log10 < -530


def test_a_fit_without_a_parameter_fails():
    params = device()
    del params["vd0"]
    with pytest.raises(KeyError):
        read.drain_current(params, 1.8, 1.0, 1.8)
    with pytest.raises(KeyError):
        read.cell_current(params, device(), 1.5, 1.8, 1.8)


def test_sweep_takes_the_signoff_header_and_its_supply(tmp_path):
    from model import sweep

    header = tmp_path / "header.spice"
    text = sweep.deck([("nfet", 0.42, 0.15)], "tt", header=header, vdd=1.62)
    assert f".include {header}" in text and ".lib" not in text
    assert "vgn gn 0 1.62" in text
