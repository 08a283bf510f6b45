import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("read_result", ROOT / "scripts" / "read_result.py")
read_result = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_result)

LOG = """
word_c2             =  1.65000e+02
bit_errors          =  0.00000e+00
"""


def test_known_word():
    line, good = read_result.summary(LOG, 0x2D, 0xA5, "sf")
    assert good and "0xa5" in line


def test_wrong_word_is_a_mismatch():
    line, good = read_result.summary(LOG.replace("1.65000e+02", "9.00000e+01"), 0x2D, 0xA5, "sf")
    assert not good and "0x5a" in line


def test_bit_errors_make_a_mismatch():
    _, good = read_result.summary(LOG.replace("bit_errors          =  0.00000e+00", "bit_errors = 2"), 0x2D, 0xA5, "sf")
    assert not good


@pytest.mark.parametrize("log", ["", "word_c2 = 1.6e+02\n", "word_c2 = 300\nbit_errors = 0\n", "word_c2 = 12.5\nbit_errors = 0\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(read_result.ResultError):
        read_result.summary(log, 0x2D, 0xA5, "sf")
