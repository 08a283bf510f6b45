import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_slack"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def openroad(script, folder, environment=None):
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          env=environment, cwd=folder)


# one net, no resistance or capacitance, so the slack is the cells' alone
PARASITICS = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "0"
*VENDOR "0"
*PROGRAM "0"
*VERSION "0"
*DESIGN_FLOW "0"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
*D_NET d 0
*CONN
*P d I
*I hold_latch:D I
*END
"""


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """The feedthrough and latch of the cases folder as a final layout database, no parasitics."""
    folder = tmp_path_factory.mktemp("results")
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    script = folder / "database.tcl"
    script.write_text(f"read_lef {platform / 'sky130_fd_sc_hd.tlef'}\n"
                      f"read_lef {platform / 'sky130_fd_sc_hd_merged.lef'}\n"
                      f"read_liberty {LIBERTY}\nread_verilog {CASES / 'top.v'}\nlink_design top\n"
                      f"write_db {folder / '6_final.odb'}\n")
    assert openroad(script, folder).returncode == 0
    (folder / "6_final.spef").write_text(PARASITICS)
    return folder


def slack(results, sdc):
    environment = dict(os.environ, CONTROLLER_LIBERTY=str(LIBERTY), CONTROLLER_RESULTS=str(results),
                       CONTROLLER_SDC=str(CASES / sdc))
    return openroad(ROOT / "flow" / "slack.tcl", results, environment)


def figures(output):
    lines = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_borrowing_latch_is_not_the_worst(results):
    run = slack(results, "borrow.sdc")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout) == {"setup_slack": pytest.approx(0.5, abs=1e-4),
                                   "hold_slack": pytest.approx(0.2, abs=1e-4)}


def test_latch_closed_before_its_data_counts(results):
    run = slack(results, "late.sdc")
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run.stdout)
    assert -1.5 < found["setup_slack"] < -1.0
    assert found["hold_slack"] == pytest.approx(0.2, abs=1e-4)


def test_missing_database_fails(tmp_path):
    run = slack(tmp_path, "borrow.sdc")
    assert run.returncode != 0
    assert "setup_slack" not in run.stdout
