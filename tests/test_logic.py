import pytest

from lizendo import logic
from lizendo.spice import SimulationError

BENCH_LOG = """\
divider edges = 1287
checks = 3951
failures = 7
/work/main/tb/lz_ctrl_tb.sv:343: $finish called at 3124001000 (1fs)
"""

CASE_LOG = """\
case registers: pass
FAIL at 418071201.0 ps in cold_start_ss_hot_5100: trim 5 (register 5), rest point wants 8
case cold_start_ss_hot_5100: MISS trim 5 (register 5), rest point wants 8 (1 failed checks) lock_us=18.69
case cold_start_tt_5100: pass lock_us=14.60 band=18 gain_error_pct=-0.33
misses = 1
"""

FILTER = ".subckt lz_lf vdd vss vctrl vtune preset vmid r2=2k c2=90p c1=3p r3=1.5k c3=0.2p\n.ends lz_lf\n"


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


def test_cases_known_answer():
    cases = logic.parse_cases(CASE_LOG, 1)
    assert list(cases) == ["registers", "cold_start_ss_hot_5100", "cold_start_tt_5100"]
    assert [passed for passed, _ in cases.values()] == [True, False, True]
    assert cases["cold_start_tt_5100"][1] == "lock_us=14.60 band=18 gain_error_pct=-0.33"


@pytest.mark.parametrize("misses", [0, 2])
def test_cases_miss_count_must_match(misses):
    with pytest.raises(SimulationError):
        logic.parse_cases(CASE_LOG, misses)


@pytest.mark.parametrize("log", [
    "",
    "misses = 0\n",
    "case registers pass\n",
    "case registers: passed\n",
    "case registers: ok\n",
    "case : pass\n",
    "case registers: pass\ncase registers: pass\n",
])
def test_cases_garbled_raises(log):
    with pytest.raises(SimulationError):
        logic.parse_cases(log, 0)


def test_loop_plusargs_known_answer(tmp_path):
    netlist = tmp_path / "lz_lf.sp"
    netlist.write_text(FILTER)
    arguments = logic.loop_plusargs(netlist, logic.BANDS)
    assert arguments[:5] == ["+r2=2000", "+c1=3e-12", "+c2=9e-11", "+r3=1500", "+c3=2e-13"]
    assert "+vdd_ss_hot=0.665" in arguments and "+cap_scale_ff_cold=0.8" in arguments
    assert arguments[-1] == f"+bands={logic.BANDS}"


def test_loop_plusargs_missing_filter_value_raises(tmp_path):
    netlist = tmp_path / "lz_lf.sp"
    netlist.write_text(FILTER.replace(" c3=0.2p", ""))
    with pytest.raises(SimulationError, match="c3"):
        logic.loop_plusargs(netlist, logic.BANDS)
    with pytest.raises(SimulationError):
        logic.loop_plusargs(tmp_path / "absent.sp", logic.BANDS)


def test_loop_plusargs_missing_band_table_raises(tmp_path):
    netlist = tmp_path / "lz_lf.sp"
    netlist.write_text(FILTER)
    (tmp_path / "vco_bands_tt.txt").write_text((logic.BANDS / "vco_bands_tt.txt").read_text())
    with pytest.raises(SimulationError, match="ss_hot"):
        logic.loop_plusargs(netlist, tmp_path)


TABLE_LOG = """\
case table_step_tt_5100: pass lock_us=17.80 table_cycles=768 residue_pp_ps=1.38 trim_zone=6+4 offsets=1,7,4,4,0
case table_anchor: pass anchor_cycles=3319
case table_step_ss_hot_5100: pass lock_us=17.80 table_cycles=2560 residue_pp_ps=0.63
case cold_start_tt_5100: pass lock_us=17.80 band=18 residue_pp_ps=9.50
"""


def table_cases(text):
    return logic.parse_cases(text, 0)


def test_table_figures_known_answer():
    figures = logic.table_figures(table_cases(TABLE_LOG))
    assert figures == {"table_residue_ps": 1.38, "table_cycles": 2560}


def test_table_figures_worst_in_either_order():
    lines = TABLE_LOG.splitlines()
    swapped = "\n".join([lines[2], lines[1], lines[0], lines[3]]) + "\n"
    assert logic.table_figures(table_cases(swapped)) == {"table_residue_ps": 1.38, "table_cycles": 2560}
    raised = TABLE_LOG.replace("residue_pp_ps=0.63", "residue_pp_ps=1.94")
    assert logic.table_figures(table_cases(raised))["table_residue_ps"] == 1.94


def test_case_figures_known_answer():
    figures = logic.case_figures("lock_us=17.80 trim_zone=6+4 offsets=1,7 and words")
    assert figures == {"lock_us": "17.80", "trim_zone": "6+4", "offsets": "1,7"}


@pytest.mark.parametrize("log", [
    "case cold_start_tt_5100: pass lock_us=17.80 residue_pp_ps=1.2\n",
    "case table_step_tt_5100: pass table_cycles=768\n",
    "case table_step_tt_5100: pass table_cycles=768 residue_pp_ps=x\n",
    "case table_step_tt_5100: pass table_cycles=768 residue_pp_ps=nan\n",
    "case table_step_tt_5100: pass table_cycles=7.5 residue_pp_ps=1.0\n",
    "case table_step_tt_5100: pass table_cycles=768 residue_pp_ps=1.0 residue_pp_ps=0.5\n",
])
def test_table_figures_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        logic.table_figures(table_cases(log))
