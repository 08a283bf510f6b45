import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("margin", ROOT / "scripts" / "margin.py")
margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margin)

VDD = 1.62


def log(decide=None, sae_high=None, flip=None, wl_fall=None, words=(0xA5, 0x5A), drop=()):
    """An ngspice log of the margin deck; decide[(tag, bit)], flip[tag] and wl_fall[tag] in seconds."""
    decide = decide or {}
    sae_high = sae_high or {"c2": 1.0e-9, "c4": 1.0e-9}
    flip = flip or {"c1": 0.5e-9, "c3": 0.6e-9}
    wl_fall = wl_fall or {"c1": 1.5e-9, "c3": 1.5e-9}
    lines = ["pulse_errors15_c1   =  0.000000e+00", "sae_errors_c2       =  0.000000e+00"]
    for tag, data in (("c1", 0xA5), ("c3", 0x5A)):
        for bit in range(8):
            lines.append(f"written_{tag}_{bit}        =  {VDD if (data >> bit) & 1 else 0.0:e}")
        lines.append(f"flip_{tag}              =  {flip[tag]:e} targ=  {flip[tag] + 1e-8:e} trig=  1.500000e-08")
        lines.append(f"wl_fall_{tag}           =  {wl_fall[tag]:e} targ=  {wl_fall[tag] + 1e-8:e} trig=  1.500000e-08")
        lines.append(f"write_margin_{tag}      =  {wl_fall[tag] - flip[tag]:e}")
    for tag, word, want in (("c2", words[0], 0xA5), ("c4", words[1], 0x5A)):
        lines.append(f"sae_high_{tag}          =  {sae_high[tag]:e} targ=  3.6e-08 trig=  3.5e-08")
        for bit in range(8):
            time = decide.get((tag, bit), 0.3e-9)
            lines.append(f"decide_{tag}_{bit}          =  {time:e} targ=  3.53e-08 trig=  3.5e-08")
            lines.append(f"sense_margin_{tag}_{bit}    =  {sae_high[tag] - time:e}")
            lines.append(f"dout_error_{tag}_{bit}      =  {float(((word ^ want) >> bit) & 1):e}")
        lines.append(f"word_{tag}              =  {float(word):e}")
    for tag in ("c0", "c1", "c3"):
        for bit in range(8):
            lines.append(f"dout_error_{tag}_{bit}      =  0.000000e+00")
    lines.append(f"bit_errors          =  {float(words != (0xA5, 0x5A)):e}")
    lines.append("access_ns           =  2.500000e+00")
    return "\n".join(line for line in lines if not any(line.startswith(name) for name in drop)) + "\n"


def test_deck_starts_opposite_to_what_it_writes_and_reads():
    deck = margin.margin_deck("build/margin/sram128x8.spice")
    for bit, (row, column) in enumerate(margin.make_bench.cells_of(0x7F)):
        high = "q" if (0x5A >> bit) & 1 else "qb"
        node = margin.make_bench.cell_node(row, column, high, "extracted")
        assert f".ic v({node})={{vdd}}" in deck
    assert ".ic v(xsram.xcolumn63.xcell15_qb)={vdd} v(xsram.xcolumn63.xcell15_q)=0" in deck
    assert all(f"v(q{bit})={{{(0x5A >> bit) & 1}*vdd}}" in deck for bit in range(8))
    assert re.search(r"(?m)^\.meas tran flip_c1 .* targ v\(flip\) val=0 .* rise=1$", deck)
    assert re.search(r"(?m)^\.meas tran flip_c3 .* targ v\(flip\) val=0 .* fall=1$", deck)
    assert all(f".meas tran decide_{tag}_{bit} " in deck for tag in ("c2", "c4") for bit in range(8))
    assert ".meas tran written_c3_7 find v(xsram.xcolumn63.xcell15_q) at=44.7n" in deck


def test_clean_run_gives_its_margins():
    times = {("c2", 3): 0.41e-9, ("c4", 6): 0.62e-9}
    kinds, detail, access, decision, sense, write = margin.judge(log(times, sae_high={"c2": 1.1e-9, "c4": 1.2e-9}), VDD)
    assert kinds == [] and detail == "" and access == pytest.approx(2.5)
    assert decision == pytest.approx(0.62) and sense == pytest.approx(0.58)
    assert write == pytest.approx(0.9)


def test_worst_margins_in_either_order():
    first = margin.judge(log({("c2", 0): 0.7e-9}, flip={"c1": 1.2e-9, "c3": 0.2e-9}), VDD)
    second = margin.judge(log({("c4", 7): 0.7e-9}, flip={"c1": 0.2e-9, "c3": 1.2e-9}), VDD)
    for found in (first, second):
        assert found[3] == pytest.approx(0.7) and found[4] == pytest.approx(0.3) and found[5] == pytest.approx(0.3)


def test_no_decision_fails_without_a_margin():
    kinds, detail, _, decision, sense, write = margin.judge(log(drop=("decide_c4_7 ",)), VDD)
    assert kinds == ["decision"] and "bit 7 in cycle 4" in detail
    assert decision is None and sense is None and write == pytest.approx(0.9)


def test_late_decision_is_a_failure():
    kinds, _, _, _, sense, _ = margin.judge(log({("c2", 1): 1.2e-9}), VDD)
    assert kinds == ["decision"] and sense is None


def test_no_flip_or_a_late_flip_fails():
    kinds, detail, _, _, sense, write = margin.judge(log(drop=("flip_c3 ",)), VDD)
    assert kinds == ["flip"] and "cycle 3" in detail and write is None and sense == pytest.approx(0.7)
    kinds, detail, _, _, _, write = margin.judge(log(flip={"c1": 1.6e-9, "c3": 0.5e-9}), VDD)
    assert kinds == ["flip"] and "cycle 1" in detail and write is None


def test_wrong_second_read_is_a_read_failure():
    kinds, detail, _, _, _, _ = margin.judge(log(words=(0xA5, 0xDA)), VDD)
    assert kinds == ["read"] and "0xda in cycle 4" in detail


def test_missing_or_garbled_log_fails():
    with pytest.raises(margin.vmin.LogError):
        margin.judge("", VDD)
    with pytest.raises(margin.vmin.LogError):
        margin.judge(log(drop=("written_c3_2",)), VDD)
    with pytest.raises(margin.vmin.LogError):
        margin.judge(log().replace("word_c4              =  9.000000e+01", "word_c4 = nan"), VDD)


def sample(vdd, index, kinds=()):
    return margin.Sample("ss", -40, vdd, index, list(kinds), "", 2.5, 0.3, 0.6, 0.9)


def test_summary_says_plainly_where_samples_fail():
    results = [sample(1.62, 1), sample(1.62, 2), sample(1.52, 1), sample(1.52, 2, ["write", "flip"])]
    assert margin.summary(results, 1.62) == "Every one of the 2 runs at 1.62 V passes."
    text = margin.summary(results, 1.52)
    assert text.startswith("At 1.52 V, 1 of the 2 runs fail") and "samples 2 at ss -40 C (flip, write)" in text
    assert "not met" not in text
    assert "requirement is not met" in margin.summary([sample(1.62, 1, ["read"])], 1.62)


def test_report_keeps_failures_and_none_margins():
    failed = margin.Sample("sf", 105, 1.52, 3, ["decision"], "no decision while sae is high for bit 7 in cycle 2")
    text = margin.report([sample(1.62, 1), failed], [("ss", -40, 1.62), ("sf", 105, 1.52)], 2, "2026-01-01", 3.0, 2,
                         "scripts/margin.py")
    assert "| sf | 105 | 1.52 | 3 | decision | no decision" in text
    assert "| sf | 105 | 1.52 | 0 of 1 | none | none | none |" in text
    assert "| ss | -40 | 1.62 | 1 of 1 | 0.300 | 0.600 | 0.900 |" in text


def test_bench_lets_exactly_the_timing_measures_fail():
    bench = tomllib.loads((ROOT / "benches/margin.toml").read_text())["bench"][0]
    deck = margin.margin_deck("build/margin/sram128x8.spice")
    timed = set(re.findall(r"(?m)^\.meas tran ((?:sae_high|decide|flip|wl_fall)_\w+) ", deck))
    timed |= set(re.findall(r"(?m)^\.meas tran ((?:sense|write)_margin_c\w+) ", deck))
    assert set(bench["may_fail"]) == timed and bench["deck"] == "build/margin/margin.sp"
