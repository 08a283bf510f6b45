import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("vmin", ROOT / "scripts" / "vmin.py")
vmin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vmin)

VDD = 1.2


def log(word=0xA5, written=0xA5, bit_errors=0.0, pulse_errors=0.0, flipped=(), hold=False, access=2.5):
    lines = [f"pulse_errors15_c1   =  {pulse_errors:e}", f"sae_errors_c2       =  0.000000e+00"]
    for bit in range(8):
        lines.append(f"written_{bit}           =  {VDD if (written >> bit) & 1 else 0.0:e}")
        wrong = ((word >> bit) & 1) != ((0xA5 >> bit) & 1)
        lines.append(f"dout_error_c2_{bit}     =  {float(wrong):e}")
        lines.append(f"dout_error_c1_{bit}     =  {float(hold and bit == 0):e}")
    for name in ("cell_15_7", "cell_3_63"):
        lines.append(f"{name}_error   =  {float(name in flipped):e}")
    lines += [f"word_c2             =  {float(word):e}", f"bit_errors          =  {bit_errors:e}",
              f"access_ns           =  {access:e}"]
    return "\n".join(lines) + "\n"


def test_clean_run_passes():
    kinds, _, access = vmin.classify(log(), VDD)
    assert kinds == [] and access == pytest.approx(2.5)


def test_failed_write():
    kinds, detail, _ = vmin.classify(log(word=0xA4, written=0xA4, bit_errors=2, flipped=("cell_15_7",)), VDD)
    assert kinds[0] == "write" and "bits 0 " in detail + " "
    assert "disturb" not in kinds


def test_failed_read_with_good_write():
    kinds, detail, _ = vmin.classify(log(word=0x25, bit_errors=1), VDD)
    assert kinds == ["read"] and "0x25" in detail


def test_disturbed_cell_elsewhere():
    kinds, _, _ = vmin.classify(log(bit_errors=1, flipped=("cell_3_63",)), VDD)
    assert kinds == ["disturb"]


def test_control_and_hold():
    kinds, _, _ = vmin.classify(log(bit_errors=2, pulse_errors=1, hold=True), VDD)
    assert kinds == ["control", "hold"]


def test_written_level_is_judged_against_half_the_supply():
    # 0.7 V is a 1 at 1.2 V but a 0 at 1.62 V
    text = log().replace(f"written_0           =  {VDD:e}", "written_0           =  7.000000e-01")
    assert vmin.classify(text, 1.2)[0] == []
    assert vmin.classify(text, 1.62)[0] == ["write"]


def test_missing_or_garbled_log_fails():
    with pytest.raises(vmin.LogError):
        vmin.classify("", VDD)
    with pytest.raises(vmin.LogError):
        vmin.classify(log().replace("word_c2             =  1.650000e+02", "word_c2 = nan"), VDD)


def test_lowest_passing_stops_at_first_failure():
    def sample(vdd, passed):
        return vmin.Sample("ss", -40, vdd, 1, [] if passed else ["read"], "")
    results = [sample(1.62, True), sample(1.52, True), sample(1.42, False), sample(1.32, True)]
    assert vmin.lowest_passing(results, "ss", -40, 1) == pytest.approx(1.52)
    assert vmin.lowest_passing(list(reversed(results)), "ss", -40, 1) == pytest.approx(1.52)
    assert vmin.lowest_passing([sample(1.62, False)], "ss", -40, 1) is None


def test_supply_steps():
    assert vmin.supplies(1.62, 1.02, 0.1) == pytest.approx([1.62, 1.52, 1.42, 1.32, 1.22, 1.12, 1.02])
