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
    assert fitted["alpha"] == pytest.approx(1.3, rel=0.02)
    assert fitted["vt"] == pytest.approx(0.45, abs=0.01)
    assert fitted["drive"] == pytest.approx(2.0e-4, rel=0.05)


def test_fit_tells_a_doubled_drive_apart():
    vgs, ids = synthetic()
    single = alpha_power.fit_saturation(vgs, ids, 1.8)
    double = alpha_power.fit_saturation(vgs, 2 * ids, 1.8)
    assert double["drive"] / single["drive"] == pytest.approx(2.0, rel=0.02)


def test_saturation_voltage_comes_back():
    params = {"drive": 2.0e-4, "vt": 0.45, "alpha": 1.3, "vd0": 0.6}
    vds = np.linspace(0, 1.8, 91)
    ids = alpha_power.drain_current(1.8, vds, params, 1.8)
    found = alpha_power.fit_saturation_voltage(vds, ids, params, 1.8)
    assert found["vd0"] == pytest.approx(0.6, rel=0.02)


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
    assert netlist.net_load(small, "a", fitted_table()) == pytest.approx(1.7e-15)
    # net b: drain of xn1 (0.5), gate of xp1 (2.0), drain of xn2 (0.9)
    assert netlist.net_load(small, "b", fitted_table()) == pytest.approx(3.4e-15)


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
    assert sizing.bit_line_load(16, 1e-15, 5e-15, 3e-15) == pytest.approx(24e-15)


def test_wordline_load_counts_two_access_gates_per_cell():
    assert sizing.word_line_load(1e-15, 0, 0) == pytest.approx(128e-15)


def test_kit_mismatch_at_minimum_size():
    # the size factor takes a minimum nfet_01v8 to about 55 mV
    assert sizing.sigma_vt("nfet", 0.42, 0.15) == pytest.approx(0.055, rel=0.03)
    assert sizing.sigma_vt("nfet", 0.84, 0.15) < sizing.sigma_vt("nfet", 0.42, 0.15)


def test_read_rise_grows_as_the_driver_weakens():
    strong = sizing.read_rise(1.8, 0.45, 1e-4, 4e-4, 0.5)
    weak = sizing.read_rise(1.8, 0.45, 1e-4, 2e-4, 0.5)
    assert 0 < strong < weak


def test_read_failure_probability_falls_with_split():
    assert sizing.read_fail_probability(0.12, 0.01, 0.001) < sizing.read_fail_probability(0.06, 0.01, 0.001)
    assert sizing.read_fail_probability(0.0, 0.01, 0.0) == pytest.approx(0.5)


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
