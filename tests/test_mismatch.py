import numpy as np
import pytest

from model import mismatch


def test_sample_sigma_known_answer():
    assert mismatch.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))


def test_sample_sigma_refuses_bad_input():
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_sigma([1.0, float("nan"), 2.0])
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_sigma([1.0, 2.0])


def printed(values):
    return "\n".join(f"@m.x{device}_{sample}.msky130_fd_pr__nfet_01v8[vth] = {value:e}"
                     for device, row in enumerate(values) for sample, value in enumerate(row))


def test_thresholds_come_back_in_device_order():
    values = [[0.5, 0.6, 0.7], [0.4, 0.41, 0.42]]
    table = mismatch.thresholds(printed(values), ["first", "second"], samples=3)
    assert table[0].tolist() == values[0] and table[1].tolist() == values[1]


def test_a_missing_threshold_fails():
    text = printed([[0.5, 0.6, 0.7]]).rsplit("\n", 1)[0]
    with pytest.raises(mismatch.MismatchError):
        mismatch.thresholds(text, ["only"], samples=3)
