import importlib.util
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_figures_read_measures_and_echoes():
    text = "access_ns           =  1.920370e+00\nsplit_mv = 218.7\naccess_c2_0 = 2.1e-09 targ= 2.7e-08 trig= 2.5e-08\n"
    found = datasheet.figures(text)
    assert found == {"access_ns": pytest.approx(1.92037), "split_mv": pytest.approx(218.7)}


def test_corner_figures_need_every_corner_and_name(tmp_path):
    for corner, access in (("tt", 1.9), ("ss", 2.9)):
        folder = tmp_path / "spec" / "macro" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"access_ns = {access}\n")
    table = datasheet.corner_figures(tmp_path, "macro", ["access_ns"], ["tt", "ss"])
    assert table["ss"]["access_ns"] == pytest.approx(2.9) and table["tt"]["access_ns"] == pytest.approx(1.9)
    with pytest.raises(datasheet.DataError):
        datasheet.corner_figures(tmp_path, "macro", ["access_ns"], ["tt", "ff"])
    with pytest.raises(datasheet.DataError):
        datasheet.corner_figures(tmp_path, "macro", ["split_mv"], ["tt"])


def test_vmin_summary_takes_the_unbroken_run_from_the_top(tmp_path):
    rows = ["# generated", "corner,temp_c,vdd_v,sample,result,kinds,access_ns",
            "ss,-40,1.62,1,pass,,2.9", "ss,-40,1.52,1,pass,,3.1", "ss,-40,1.42,1,fail,read,", "ss,-40,1.32,1,pass,,4.0",
            "ss,-40,1.62,2,fail,write,", "ss,-40,1.52,2,pass,,3.0"]
    path = tmp_path / "vmin.csv"
    path.write_text("\n".join(rows) + "\n")
    assert datasheet.vmin_summary(path)[("ss", -40.0)] == [pytest.approx(1.52), None]
    path.write_text("\n".join(rows[:2] + list(reversed(rows[2:]))) + "\n")
    assert datasheet.vmin_summary(path)[("ss", -40.0)] == [pytest.approx(1.52), None]
    with pytest.raises(datasheet.DataError):
        datasheet.vmin_summary(tmp_path / "none.csv")


def raw_file(path, names, rows):
    header = [f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in rows for value in row)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_known_vectors(tmp_path):
    path = tmp_path / "waves.raw"
    raw_file(path, ["time", "v(clk)", "v(q7)"], [(0.0, 0.0, 1.8), (1e-9, 1.8, 0.2)])
    waves = datasheet.read_raw(path)
    assert list(waves["v(clk)"]) == [0.0, 1.8] and list(waves["v(q7)"]) == [1.8, 0.2]


def test_read_raw_truncated_or_not_raw_fails(tmp_path):
    path = tmp_path / "waves.raw"
    raw_file(path, ["time", "v(clk)"], [(0.0, 0.0), (1e-9, 1.8)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(datasheet.DataError):
        datasheet.read_raw(path)
    path.write_text("title only\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_raw(path)


def test_worst_rows_name_each_row_and_its_source(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "read_access"\nfigure = "macro.access_ns"\nabout = "clock to dout"\n'
                      '[[spec]]\nname = "snm_mean"\nfigure = "snm.read_snm_mv"\n')
    folder = tmp_path / "spec"
    folder.mkdir()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    (folder / "table.md").write_text(header + "| clock to dout | at most 4 | 2.86 | ns | ss | 1.3 | 2.86 | met on the schematic |\n"
                                     "| snm_mean | at least 50 | 328 | mV | fs | 328 | 420 | met on the schematic |\n")
    rows = datasheet.worst_rows(tmp_path, [config])
    assert [row["name"] for row in rows] == ["read_access", "snm_mean"]
    assert rows[0]["source"] == "whole circuit, extracted column" and rows[1]["source"] == "schematic cell"
    assert rows[0]["status"] == "met" and rows[0]["worst"] == "2.86"


def test_worst_rows_fail_on_an_unknown_or_cut_row(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "read_access"\nfigure = "macro.access_ns"\n')
    folder = tmp_path / "spec"
    folder.mkdir()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    (folder / "table.md").write_text(header + "| other_row | at most 4 | 2.86 | ns | ss | 1.3 | 2.86 | met |\n")
    with pytest.raises(datasheet.DataError):
        datasheet.worst_rows(tmp_path, [config])
    (folder / "table.md").write_text(header + "| read_access | at most 4 | 2.86 |\n")
    with pytest.raises(datasheet.DataError):
        datasheet.worst_rows(tmp_path, [config])
