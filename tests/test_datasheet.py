import importlib.util
import json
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


def test_figures_take_timed_measures_only_when_asked():
    text = "decide_c2_7 = 3.1e-10 targ= 2.53e-08 trig= 2.5e-08\nsae_high_c2 = failed\nbit_errors = 0\n"
    assert datasheet.figures(text) == {"bit_errors": 0.0}
    assert datasheet.figures(text, timed=True) == {"decide_c2_7": pytest.approx(3.1e-10), "bit_errors": 0.0}


def timing_log(errors=0, holds=0):
    return f"access_ns = 2.4\nbit_errors = {errors:e}\nhold_errors = {holds:e}\n"


def test_step_outcome():
    assert datasheet.step_outcome(timing_log()) == "pass"
    assert datasheet.step_outcome(timing_log(errors=3)) == "fail"
    assert datasheet.step_outcome(timing_log(holds=1)) == "fail"
    assert datasheet.step_outcome("bit_errors = failed\nhold_errors = 0\n") == "no result"
    assert datasheet.step_outcome("") == "no result"


def threshold_runner(setup_ns, hold_ns, calls, garbled=()):
    def run(kind, corner, index, value):
        calls.append((kind, corner, index, value))
        if value in garbled:
            return "ngspice: timestep too small\n"
        return timing_log(errors=0 if value >= (setup_ns if kind == "setup" else hold_ns) else 2)
    return run


def test_bisection_closes_on_the_threshold():
    calls = []
    run = threshold_runner(0.37, -0.2, calls)
    tried = datasheet.bisect("setup", "ff", run)
    assert [value for value, _ in tried] == pytest.approx([1.0, 0.0, 0.5, 0.25, 0.375, 0.3125])
    found = datasheet.needed("setup", tried)
    assert found["needed_ns"] == pytest.approx(0.375) and found["failed_ns"] == pytest.approx(0.3125)
    assert [call[2] for call in calls] == list(range(datasheet.SEARCH_STEPS))
    found = datasheet.needed("hold", datasheet.bisect("hold", "ss", run))
    assert found["failed_ns"] < -0.2 <= found["needed_ns"] and found["needed_ns"] - found["failed_ns"] < 0.07


def test_bisection_takes_no_result_as_a_failure():
    tried = datasheet.bisect("setup", "ss", threshold_runner(0.37, 0, [], garbled=(0.5,)))
    assert (0.5, "no result") in tried
    found = datasheet.needed("setup", tried)
    assert found["no_result"] == 1 and found["needed_ns"] > 0.5


def test_search_that_never_passes_or_never_fails():
    never = datasheet.needed("setup", datasheet.bisect("setup", "ss", threshold_runner(5.0, 5.0, [])))
    assert never["needed_ns"] is None and never["failed_ns"] == pytest.approx(2.9375)
    always = datasheet.needed("hold", datasheet.bisect("hold", "ss", threshold_runner(-5.0, -5.0, [])))
    assert always["failed_ns"] is None and always["needed_ns"] == pytest.approx(-0.9375)
    assert datasheet.shown_search(never)[0] == "none passed up to 3"
    assert datasheet.shown_search(always)[1] == "none down to -0.94"


def write_search(work, outcomes):
    steps = []
    for (kind, corner), tried in outcomes.items():
        for index, (value, passed) in enumerate(tried):
            folder = work / "search" / f"{kind}_{corner}_{index}" / "spec" / "search" / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(timing_log(errors=0 if passed else 1))
            steps.append({"kind": kind, "corner": corner, "index": index, "ns": value,
                          "outcome": "pass" if passed else "fail"})
    (work / "search.json").write_text(json.dumps({"commit": "commit 1234567", "date": "2026-01-01",
                                                   "command": "make datasheet", "steps": steps}))


def test_read_search_judges_every_step_again(tmp_path):
    outcomes = {(kind, corner): [(1.0, True), (0.0, corner == "ff"), (0.5, True)]
                for kind in ("setup", "hold") for corner in ("ss", "ff")}
    write_search(tmp_path, outcomes)
    search = datasheet.read_search(tmp_path)
    assert search["found"][("setup", "ss")]["needed_ns"] == pytest.approx(0.5)
    assert search["found"][("setup", "ss")]["failed_ns"] == pytest.approx(0.0)
    assert search["found"][("hold", "ff")]["needed_ns"] == pytest.approx(0.0)
    assert search["found"][("hold", "ff")]["failed_ns"] is None
    assert search["commit"] == "commit 1234567" and search["steps"][("hold", "ss")] == 3
    assert "| ss | 0.50 | 0.00 | 0.50 | 0.00 |" in "\n".join(datasheet.search_text(search))


def test_read_search_fails_on_a_lost_or_changed_log(tmp_path):
    outcomes = {(kind, corner): [(1.0, True)] for kind in ("setup", "hold") for corner in ("ss", "ff")}
    write_search(tmp_path, outcomes)
    log = tmp_path / "search" / "hold_ff_0" / "spec" / "search" / "ff" / "run.log"
    log.write_text(timing_log(errors=2))
    with pytest.raises(datasheet.DataError):
        datasheet.read_search(tmp_path)
    log.unlink()
    with pytest.raises(datasheet.DataError):
        datasheet.read_search(tmp_path)
    with pytest.raises(datasheet.DataError):
        datasheet.read_search(tmp_path / "none")


def test_search_deck_moves_the_inputs_at_the_arrival():
    setup = datasheet.timing_deck("setup", "n.spice", 0.3, datasheet.SEARCH_CYCLES)
    hold = datasheet.timing_deck("hold", "n.spice", -0.25, datasheet.SEARCH_CYCLES)
    assert "ven en_source 0 pwl(0 {0*vdd} 14.7n {0*vdd} 14.8n {1*vdd})" in setup
    assert "ven en_source 0 pwl(0 {0*vdd} 4.75n {0*vdd} 4.85n {1*vdd})" in hold
    assert "vwe we_source 0 pwl(0 {0*vdd} 14.7n {0*vdd} 14.8n {1*vdd} 34.7n {1*vdd} 34.8n {0*vdd})" in setup
    # 0x7E (column 6 of each bit) starts opposite to the 0x5A written into it, 0x7F opposite to 0xA5
    assert ".ic v(xsram.xcell15_6.q)={vdd}" in setup and ".ic v(xsram.xcell15_7.qb)={vdd}" in setup
    assert "v(q0)={0*vdd}" in setup and "v(q1)={1*vdd}" in setup
