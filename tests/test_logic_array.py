import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


memory_array = load("memory_array", "logic/memory_array.py")
run = load("logic_run", "logic/run.py")

IDLE = {"wl_en": "0", "rd": "0", "pre_b": "0", "wen": "0", "ra": "0000",
        "wsel": "00000000", "rsel_b": "11111111", "wd": "00000000"}


def state(**changes):
    snapshot = dict(IDLE)
    snapshot.update(changes)
    return snapshot


def write(array, start, row, column, data):
    array.update(start - 3, state(ra=f"{row:04b}", wsel=f"{1 << column:08b}", wd=f"{data:08b}"))
    array.update(start, state(wl_en="1", pre_b="1", wen="1", ra=f"{row:04b}", wsel=f"{1 << column:08b}",
                              wd=f"{data:08b}"))
    array.update(start + 5, state(ra=f"{row:04b}", wd=f"{data:08b}"))


def read(array, start, row, column):
    array.update(start, state(wl_en="1", pre_b="1", rd="1", ra=f"{row:04b}", rsel_b=f"{0xFF ^ (1 << column):08b}"))
    array.sense(start + array.rsel_off_ns)
    array.update(start + array.rsel_off_ns, state(wl_en="1", pre_b="1", rd="1", ra=f"{row:04b}"))
    array.update(start + 5, state(ra=f"{row:04b}"))
    array.release()


def messages(array):
    return [message for _, message in array.violations]


def test_vectors_read_least_significant_bit_first():
    assert memory_array.bits("0110") == [0, 1, 1, 0][::-1]
    assert memory_array.number("00000101") == 5
    assert memory_array.number("10100000") == 0xA0
    assert memory_array.number("01x1") is None
    assert memory_array.number("z") is None


def test_write_lands_on_row_and_column():
    array = memory_array.Array(2.0)
    write(array, 10, row=5, column=3, data=0xA5)
    assert array.words == {(5, 3): 0xA5}
    assert array.word(0x2B) == 0xA5
    assert array.word(0x1D) is None
    assert array.writes == 1
    assert array.violations == []


def test_read_appears_after_the_access_time():
    array = memory_array.Array(2.0)
    write(array, 10, row=5, column=3, data=0xA5)
    write(array, 20, row=3, column=5, data=0x5A)
    read(array, 30, row=5, column=3)
    assert array.rsel_off_ns == pytest.approx(1.2)
    assert array.dout_at(31.99) is None
    assert array.dout_at(32.0) == 0xA5
    read(array, 40, row=3, column=5)
    assert array.dout_at(41.99) == 0xA5
    assert array.dout_at(42.0) == 0x5A
    assert array.reads == 2
    assert array.violations == []


def test_unwritten_word_reads_unknown():
    array = memory_array.Array(2.0)
    write(array, 10, row=5, column=3, data=0xA5)
    read(array, 20, row=5, column=4)
    assert array.dout_at(25) is None


def test_open_write_leg_in_the_low_phase_is_allowed():
    array = memory_array.Array(2.0)
    array.update(3, state(ra="0101", wsel="00001000"))
    array.update(5, state(ra="0101", wsel="00001000", wd="11111111"))
    assert array.violations == []
    assert array.words == {}


@pytest.mark.parametrize(
    "snapshot, message",
    [
        (state(wl_en="1", pre_b="1", ra="01x0"), "wordline without a row"),
        (state(wl_en="1", pre_b="0", ra="0001"), "precharge during the pulse"),
        (state(wl_en="1", pre_b="1", rd="1", wen="1", wsel="00000001", rsel_b="11111110"), "read and write at once"),
        (state(wl_en="1", pre_b="1", rd="1", wsel="00000010", rsel_b="11111110"), "read and write at once"),
        (state(wen="1", wsel="00000100"), "write select outside the wordline pulse"),
        (state(wl_en="1", pre_b="1", wen="1", wsel="00000110"), "two write columns"),
        (state(wl_en="1", pre_b="1", rd="1", rsel_b="01111110"), "two read columns"),
        (state(rsel_b="11101111"), "read select outside the wordline pulse"),
        (state(wl_en="1", pre_b="1", wen="1", wsel="00000001", wd="0000000x"), "write of unknown data"),
        (state(wl_en="x"), "wl_en unknown"),
        (state(rsel_b="1111z111"), "rsel_b unknown"),
    ],
)
def test_violation_is_flagged(snapshot, message):
    array = memory_array.Array(2.0)
    array.update(1, IDLE)
    array.update(2, snapshot)
    assert message in messages(array)


def test_row_moving_in_the_pulse_is_flagged():
    array = memory_array.Array(2.0)
    array.update(1, state(wl_en="1", pre_b="1", ra="0011"))
    assert array.violations == []
    array.update(2, state(wl_en="1", pre_b="1", ra="0111"))
    assert messages(array) == ["row moved during the pulse"]


def test_read_leg_open_after_rsel_off_is_flagged():
    array = memory_array.Array(2.0)
    snapshot = state(wl_en="1", pre_b="1", rd="1", ra="0001", rsel_b="11111110")
    array.update(10, snapshot)
    array.sense(11.2)
    array.update(11.2, snapshot)
    assert messages(array) == ["read leg open after rsel_off"]


def test_read_without_a_column_is_flagged():
    array = memory_array.Array(2.0)
    array.update(10, state(wl_en="1", pre_b="1", rd="1", ra="0001"))
    array.sense(11.2)
    assert messages(array) == ["read without a column"]
    assert array.dout_at(12) is None


def test_a_lasting_condition_counts_once_each_time_it_sets_in():
    array = memory_array.Array(2.0)
    bad = state(wl_en="1", pre_b="0", ra="0001")
    for time_ns in (1, 2, 3):
        array.update(time_ns, bad)
    array.update(4, IDLE)
    array.update(5, bad)
    assert messages(array) == ["precharge during the pulse"] * 2


def test_missing_signal_fails():
    array = memory_array.Array(2.0)
    snapshot = dict(IDLE)
    del snapshot["wen"]
    with pytest.raises(memory_array.ArrayError, match="no value for wen"):
        array.update(1, snapshot)


def test_wrong_width_fails():
    array = memory_array.Array(2.0)
    with pytest.raises(memory_array.ArrayError, match="ra has 3 bits"):
        array.update(1, state(ra="000"))


@pytest.mark.parametrize("access_ns", [0.0, -1.0, 5.0, 12.0])
def test_access_time_outside_the_high_phase_fails(access_ns):
    with pytest.raises(memory_array.ArrayError):
        memory_array.Array(access_ns)


RESULTS = """<testsuites><testsuite name="all">
{cases}
</testsuite></testsuites>"""


def results_file(tmp_path, failed=(), missing=()):
    cases = []
    for name in run.TESTS:
        if name in missing:
            continue
        body = '<failure message="x"/>' if name in failed else ""
        cases.append(f'<testcase classname="test_controller" name="{name}">{body}</testcase>')
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.format(cases="\n".join(cases)))
    return path


def summary(reset_unknowns=0, reads=10):
    found = {name: {"test": name, "reads": reads, "errors": 0} for name in run.TESTS if name != run.RESET_TEST}
    found[run.RESET_TEST] = {"test": run.RESET_TEST, "reset_unknowns": reset_unknowns}
    return found


def test_figures_count_failed_tests_and_unknowns(tmp_path):
    passed = run.results(results_file(tmp_path, failed=["idle_cycles", "random_seed_2"]))
    assert run.figures(passed, summary(reset_unknowns=3)) == (2, 3)


def test_reset_test_failure_is_not_a_failure_of_the_sequences(tmp_path):
    passed = run.results(results_file(tmp_path, failed=[run.RESET_TEST]))
    assert run.figures(passed, summary(reset_unknowns=5)) == (0, 5)


def test_missing_test_fails(tmp_path):
    passed = run.results(results_file(tmp_path, missing=["reset_in_mid_run"]))
    with pytest.raises(run.BenchError, match="reset_in_mid_run did not run"):
        run.figures(passed, summary())


def test_reset_test_without_a_count_fails(tmp_path):
    passed = run.results(results_file(tmp_path))
    found = summary()
    del found[run.RESET_TEST]
    with pytest.raises(run.BenchError, match="reset test"):
        run.figures(passed, found)


def test_passing_sequence_without_reads_fails(tmp_path):
    passed = run.results(results_file(tmp_path))
    with pytest.raises(run.BenchError, match="without a read"):
        run.figures(passed, summary(reads=0))


def test_garbled_results_fail(tmp_path):
    path = results_file(tmp_path)
    path.write_text(path.read_text()[:40])
    with pytest.raises(run.BenchError, match="no readable results"):
        run.results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(run.BenchError, match="no readable results"):
        run.results(tmp_path / "results.xml")


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary.jsonl"
    path.write_text('{"test": "idle_cycles", "reads": 3}\n{"test": \n')
    with pytest.raises(run.BenchError, match="unreadable summary line"):
        run.summaries(path)


def test_command_fails_without_a_netlist(tmp_path, capsys):
    status = run.main(["--netlist", str(tmp_path / "absent.v"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "absent.v is missing" in capsys.readouterr().err
