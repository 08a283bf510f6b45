import re

from model import bench


def deck(tmp_path):
    return bench.transistor_deck({"folder": tmp_path, "header": tmp_path / "header.spice",
                                  "netlist": tmp_path / "netlist.spice"})


def test_transistor_deck_reads_a_0_then_a_1_and_measures_both_splits(tmp_path):
    text = deck(tmp_path)
    # read 0: the high line is rblb, so the split is taken with the sign turned
    assert ".meas tran split_c0 param='-1*(rbl_c0-rblb_c0)'" in text
    assert ".meas tran split_c1 param='rbl_c1-rblb_c1'" in text
    assert len(re.findall(r"(?m)^\.meas tran split_c\d ", text)) == 2
    assert re.search(r"(?m)^\.meas tran rbl_c1 find v\(xsram\.rbl7\) when v\(xsram\.sae\)='vdd/2' rise=1 from=15n to=19\.5n$",
                     text)
    assert re.search(r"(?m)^\.tran 20p 19\.5n$", text)


def test_transistor_deck_starts_each_read_opposite_to_dout_and_the_one_cell_at_1(tmp_path):
    text = deck(tmp_path)
    # far cell of column 63 at 0, row 11 of column 63 and of column 62 beside it at 1
    assert ".ic v(xsram.xcolumn63.xcell15_qb)={vdd} v(xsram.xcolumn63.xcell15_q)=0" in text
    assert ".ic v(xsram.xcolumn63.xcell11_q)={vdd} v(xsram.xcolumn63.xcell11_qb)=0" in text
    assert ".ic v(xsram.xcell11_62.q)={vdd} v(xsram.xcell11_62.qb)=0" in text
    assert ".ic v(xsram.xcell15_62.qb)={vdd} v(xsram.xcell15_62.q)=0" in text
    # dout starts at 0xFF, so the read of 0 must pull bit 7 down and the read of 1 pull it up again
    assert re.search(r"(?m)^\.meas tran access_c0_7 .* fall=1$", text)
    assert re.search(r"(?m)^\.meas tran access_c1_7 .* rise=1$", text)


def test_split_measures_are_not_added_twice(tmp_path):
    text = deck(tmp_path)
    assert bench.split_measures(text) == []


def test_operating_point_solved_by_stepping_is_no_trouble():
    solved = ("Warning: singular matrix:  check node xsram.rblb7\n\nNote: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\nsplit_c1 = 2.54e-01\n")
    assert bench.log_trouble(solved) is None
    unsolved = "Warning: singular matrix:  check node xsram.rblb7\n\nNote: Starting dynamic gmin stepping\n"
    assert bench.log_trouble(unsolved) == "Warning: singular matrix:  check node xsram.rblb7"
    # stepping that solved an earlier operating point does not cover a later singular matrix
    later = solved + "Warning: singular matrix:  check node x1\n"
    assert bench.log_trouble(later) == "Warning: singular matrix:  check node x1"
    assert bench.log_trouble(solved + "Error: no convergence in transient\n") == "Error: no convergence in transient"
    assert bench.log_trouble("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").startswith("doAnalyses")
