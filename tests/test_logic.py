from pathlib import Path

import pytest

from lizendo import logic
from lizendo.spice import SimulationError

CASES = Path(__file__).parent / "cases"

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


def straight(offset, step):
    return lambda code: offset + step * code


def test_fitted_gain_straight_line_is_period_over_m_steps():
    period = 2000.0 / 10.2
    assert logic.fitted_gain(straight(60.0, 1.16), period, 5, 1, 511) == pytest.approx(period / 5 / 1.16, rel=1e-12)
    assert logic.fitted_gain(straight(60.0, 1.16), 2 * period, 5, 2, 511) == pytest.approx(2 * period / 5 / 1.16,
                                                                                         rel=1e-12)


def test_fitted_gain_step_known_answer():
    # targets 20, 40, 60 and 80 ps; an 8 ps step from code 64 moves the last ideal code from 80 to 72
    delays = [code if code < 64 else code + 8 for code in range(512)]
    assert logic.fitted_gain(delays, 100.0, 5, 1, 511) == pytest.approx((20 + 2 * 40 + 3 * 60 + 4 * 72) / 30)


def test_fitted_gain_interpolates_across_a_gap():
    # target 66 ps lies between code 63 (63 ps) and code 64 (72 ps)
    delays = [code if code < 64 else code + 8 for code in range(512)]
    assert logic.fitted_gain(delays, 132.0, 2, 1, 511) == pytest.approx(63 + 3 / 9)


def test_fitted_gain_through_code_zero_not_a_free_line():
    # every code above 0 is 2 ps early, so the ideal codes are 10, 18, 26 and 34: a line with a free
    # intercept would have slope 8, the line through code 0 has 260 / 30
    delays = [0.0] + [code - 2.0 for code in range(1, 512)]
    assert logic.fitted_gain(delays, 40.0, 5, 1, 511) == pytest.approx((10 + 2 * 18 + 3 * 26 + 4 * 34) / 30)


def test_fitted_gain_table_and_function_agree_in_any_unit():
    line = straight(60e-12, 1.16e-12)
    delays = [line(code) + (3e-12 if code >= 128 else 0.0) for code in range(512)]
    table_ps = [value * 1e12 for value in delays]
    in_seconds = logic.fitted_gain(lambda code: delays[code], 1 / 5.1e9, 5, 1, 511)
    assert logic.fitted_gain(delays, 1 / 5.1e9, 5, 1, 511) == pytest.approx(in_seconds, rel=1e-12)
    assert logic.fitted_gain(table_ps, 1e12 / 5.1e9, 5, 1, 511) == pytest.approx(in_seconds, rel=1e-9)


def test_fitted_gain_first_crossing_of_a_falling_step():
    # delay falls by 5 ps at code 64, so the target 62 ps is reached at code 62 and again near 67
    delays = [float(code) if code < 64 else code - 5.0 for code in range(512)]
    assert logic.fitted_gain(delays, 62.0 * 2, 2, 1, 511) == pytest.approx(62.0)


@pytest.mark.parametrize("arguments", [
    (100.0, 5, 0, 511),
    (100.0, 4, 2, 511),
    (100.0, 1, 0, 511),
    (100.0, 17, 1, 511),
    (100.0, 5, 5, 511),
    (100.0, 5, 1, 0),
    (100.0, 5, 1, 512),
    (100.0, 5, 1, 60),
    (0.0, 5, 1, 511),
    (-100.0, 5, 1, 511),
    (float("nan"), 5, 1, 511),
    (100.0, 5.0, 1, 511),
])
def test_fitted_gain_refuses(arguments):
    with pytest.raises(ValueError):
        logic.fitted_gain([float(code) for code in range(512)], *arguments)


@pytest.mark.parametrize("delays", [
    [float(code) for code in range(100)],
    [float(code) if code != 40 else float("nan") for code in range(512)],
    [[float(code)] for code in range(512)],
])
def test_fitted_gain_refuses_a_bad_table(delays):
    with pytest.raises(ValueError):
        logic.fitted_gain(delays, 100.0, 5, 1, 511)


def bench_delay(step, gain=1.0, offset=60.0, bow=0.7, segment=0.7, segments=(0.0,) * 8, bits=(0.0,) * 6):
    """The logic bench's delay line (tb/lz_loop_model.sv, dtc_delay) in ps."""
    def delay(code):
        x = code / 511
        value = offset + gain * step * code + bow * step * 4 * x * (1 - x)
        value += segment * step * (code // 64 - code / 64) + segments[code // 64]
        return value + sum(error for bit, error in enumerate(bits) if (code >> bit) & 1)
    return delay


def test_fitted_gain_matches_the_logic_bench(tmp_path):
    log = logic.simulate([logic.ROOT / "tb" / "lz_loop_model.sv", CASES / "fitted_gain_tb.sv"], tmp_path,
                         "fitted_gain_tb")
    printed = dict(line.split() for line in log.splitlines() if line.split()[:1] in
                   (["straight"], ["step"], ["falling"], ["beyond"]))
    assert set(printed) == {"straight", "step", "falling", "beyond"}
    assert float(printed["beyond"]) == -1.0
    assert float(printed["straight"]) == pytest.approx(
        logic.fitted_gain(bench_delay(1.16, bow=0.0, segment=0.0), 2000 / 10.2, 5, 1, 511), abs=1e-6)
    step = bench_delay(1.16, segments=(0, 0) + (8.0,) * 6, bits=(0, 0, 0, 0.8, 0, -1.5))
    assert float(printed["step"]) == pytest.approx(logic.fitted_gain(step, 2000 / 10.2, 5, 1, 511), abs=1e-6)
    falling = bench_delay(2.1, gain=0.9, segments=(0, -6.0) + (0,) * 6, bits=(0.4,) + (0,) * 5)
    assert float(printed["falling"]) == pytest.approx(
        logic.fitted_gain(falling, 2000 / (10 + 3 / 7), 7, 3, 211), abs=1e-6)


GAIN_LOG = """\
case cold_start_tt_5100: pass lock_us=18.31 band=18 gain_error_pct=-0.14
case cal_fail_sense_stuck: pass lock_us=14.83 status=0549 line_error_pct=-97.04 trim=0
case table_step_tt_5100_high: pass table_cycles=1024 residue_pp_ps=0.81 gain_error_pct=1.37 line_error_pct=-2.52
case pattern_ss_hot_6300_high: pass pattern_residue_ps=0.69 bound_ps=2.50 gain_error_pct=-1.62
case pattern_ff_cold_4100_low: pass pattern_residue_ps=1.29 bound_ps=1.00 gain_error_pct=0.07
"""


def test_gain_figures_known_answer_largest_magnitude():
    assert logic.gain_figures(table_cases(GAIN_LOG)) == {"gain_fit_error_pct": 1.62}


def test_gain_figures_worst_in_either_order():
    lines = GAIN_LOG.splitlines()
    swapped = "\n".join(reversed(lines)) + "\n"
    assert logic.gain_figures(table_cases(swapped)) == {"gain_fit_error_pct": 1.62}
    raised = GAIN_LOG.replace("gain_error_pct=1.37", "gain_error_pct=2.40")
    assert logic.gain_figures(table_cases(raised)) == {"gain_fit_error_pct": 2.40}


def test_pattern_figures_known_answer_and_order():
    assert logic.pattern_figures(table_cases(GAIN_LOG)) == {"pattern_residue_ps": 1.29}
    swapped = "\n".join(reversed(GAIN_LOG.splitlines())) + "\n"
    assert logic.pattern_figures(table_cases(swapped)) == {"pattern_residue_ps": 1.29}


@pytest.mark.parametrize("log", [
    "case registers: pass\n",
    "case cold_start_tt_5100: pass gain_error_pct=x\n",
    "case cold_start_tt_5100: pass gain_error_pct=nan\n",
    "case cold_start_tt_5100: pass gain_error_pct=1.0 gain_error_pct=0.5\n",
])
def test_gain_figures_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        logic.gain_figures(table_cases(log))


@pytest.mark.parametrize("log", [
    "case cold_start_tt_5100: pass gain_error_pct=1.0\n",
    "case pattern_tt_6300_low: pass pattern_residue_ps=\n",
    "case pattern_tt_6300_low: pass pattern_residue_ps=1.2ps\n",
])
def test_pattern_figures_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        logic.pattern_figures(table_cases(log))
