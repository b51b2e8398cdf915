import pytest

from lizendo import logic
from lizendo.spice import SimulationError

BENCH_LOG = """\
divider edges = 1287
checks = 3951
failures = 7
/work/main/tb/lz_ctrl_tb.sv:343: $finish called at 3124001000 (1fs)
"""


def test_summary_known_answer():
    counts = logic.parse_summary(BENCH_LOG, ("checks", "failures"))
    assert counts == {"checks": 3951, "failures": 7}


def test_summary_ignores_other_lines():
    log = "FAIL at 12.0 ps: dtc 3, expected 4\nreset_samples = 26\n  reset_unknown = 9\n"
    assert logic.parse_summary(log, ("reset_unknown",)) == {"reset_unknown": 9}


@pytest.mark.parametrize("log", [
    "",
    "checks = 3951\n",
    "checks = 3951\nfailures =\n",
    "checks = 3951\nfailures = x\n",
    "checks = 3951\nfailures = -1\n",
    "checks = 3951\nfailures = 2.5\n",
    "checks = 3951\nfailures = 0 0\n",
    "checks = 3951\nfailures = 0\nfailures = 0\n",
    "checks = 39\x0051\nfailures = 0\n",
])
def test_summary_garbled_raises(log):
    with pytest.raises(SimulationError):
        logic.parse_summary(log, ("checks", "failures"))


def test_compile_error_raises(tmp_path):
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n  initial begin\n    $finish\n  end\nendmodule\n")
    with pytest.raises(SimulationError, match="iverilog"):
        logic.simulate(testbench, tmp_path, "broken_tb")


def test_missing_finish_raises(tmp_path):
    testbench = tmp_path / "stalled_tb.sv"
    testbench.write_text('module stalled_tb;\n  initial $display("checks = 300");\nendmodule\n')
    with pytest.raises(SimulationError, match="finish"):
        logic.simulate(testbench, tmp_path, "stalled_tb")


def test_fatal_raises(tmp_path):
    testbench = tmp_path / "fatal_tb.sv"
    testbench.write_text('module fatal_tb;\n  initial $fatal(1, "stop");\nendmodule\n')
    with pytest.raises(SimulationError):
        logic.simulate(testbench, tmp_path, "fatal_tb")
