import pytest

from lizendo.crossings import STEPS, CrossingError, judge, load_rows, parse_figures, read_step, summarise

LIMITS = """
[[spec]]
name = "range_low"
figure = "vco.f_low_ghz"
max = 4.0
unit = "GHz"

[[spec]]
name = "dtc_range"
figure = "dtc.range_ps"
min = 275
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "icp_r2"
figure = "pump.icp_r2_error_pct"
min = -5
max = 5

[[spec]]
name = "icp_r2_vdd_low"
figure = "pump.icp_r2_error_vdd_low_pct"
min = -5
max = 5
corners = ["tt"]

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
"""


@pytest.fixture
def rows(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return load_rows(tmp_path / "config.toml", tmp_path)


def ran(**figures):
    return {"exit_code": 0.0, "step_cpu_s": 10.0, **figures}


def good():
    """Every step run and every answered row met."""
    results = {step.name: ran() for step in STEPS}
    results["vco"] = ran(f_low_ghz=2.5)
    results["dtc"] = ran(range_ps=450.0)
    results["pump"] = ran(icp_r2_error_pct=1.2)
    results["mmd_top"] = ran(all_ok=1.0)
    results["mmd_bottom"] = ran(all_ok=1.0)
    return results


# figures of one step

def test_parse_known_figures():
    values = parse_figures("range_ps = 451.5\nfalse_edges = 0\n\nexit_code = 0\nstep_cpu_s = 35.2\n")
    assert values == {"range_ps": 451.5, "false_edges": 0.0, "exit_code": 0.0, "step_cpu_s": 35.2}


def test_parse_keeps_sign_and_exponent():
    values = parse_figures("icp_r2_error_pct = -1.48\nstartup_ns = 7.7e+01\nexit_code = 0\nstep_cpu_s = 1\n")
    assert values["icp_r2_error_pct"] == -1.48
    assert values["startup_ns"] == 77.0


def test_parse_rejects_garbled_line():
    with pytest.raises(CrossingError, match="line 2"):
        parse_figures("range_ps = 451.5\nrange_ps 451.5\nexit_code = 0\nstep_cpu_s = 1\n")
    with pytest.raises(CrossingError):
        parse_figures("range_ps = 451.5ps\nexit_code = 0\nstep_cpu_s = 1\n")


def test_parse_rejects_repeated_figure():
    with pytest.raises(CrossingError, match="twice"):
        parse_figures("range_ps = 451.5\nrange_ps = 300\nexit_code = 0\nstep_cpu_s = 1\n")


def test_parse_needs_exit_code_and_cpu():
    with pytest.raises(CrossingError, match="exit_code"):
        parse_figures("range_ps = 451.5\nstep_cpu_s = 1\n")
    with pytest.raises(CrossingError, match="step_cpu_s"):
        parse_figures("exit_code = 0\n")


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="not written"):
        read_step(tmp_path / "vco")


# limits

def test_rows_follow_include(rows):
    names = [row.name for row in rows]
    assert names == ["range_low", "dtc_range", "icp_r2", "icp_r2_vdd_low", "jitter"]
    low = rows[0]
    assert (low.bench, low.figure, low.low, low.high) == ("vco", "f_low_ghz", None, 4.0)


def test_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(CrossingError, match="does not exist"):
        load_rows(tmp_path / "config.toml", tmp_path)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.replace("max = 4.0", "max = 4.0 GHz"))
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(CrossingError, match="limits.toml"):
        load_rows(tmp_path / "config.toml", tmp_path)


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "x"\nfigure = "vco.f_low_ghz"\n')
    with pytest.raises(CrossingError, match="neither"):
        load_rows(tmp_path / "config.toml", tmp_path)


def test_row_limits_are_inclusive_and_signed(rows):
    icp = rows[2]
    assert icp.met(5.0) and icp.met(-5.0) and icp.met(0.0)
    assert not icp.met(5.01) and not icp.met(-5.01)
    assert not rows[1].met(137.5)
    assert not rows[1].met(float("nan"))


# judging

def test_known_summary_meets_every_row(rows):
    judgement, answered = judge(rows, {"ss_cold": good(), "ff_hot_low": good()}, ("ss_cold", "ff_hot_low"))
    assert judgement.failures == []
    assert [row.name for row, _ in answered] == ["range_low", "dtc_range", "icp_r2", "icp_r2_vdd_low"]
    assert judgement.cells["dtc_range", "ss_cold"] == "450"
    assert judgement.cells["icp_r2_vdd_low", "ff_hot_low"] == "not held"


def test_missing_figure_fails(rows):
    results = good()
    del results["dtc"]["range_ps"]
    judgement, _ = judge(rows, {"ss_cold": results}, ("ss_cold",))
    assert judgement.cells["dtc_range", "ss_cold"] == "missing"
    assert judgement.failures == ["ss_cold dtc_range: dtc.range_ps was not printed"]


def test_stopped_run_fails(rows):
    results = good()
    results["vco"] = {"exit_code": 1.0, "step_cpu_s": 3.0}
    judgement, _ = judge(rows, {"ss_cold": results}, ("ss_cold",))
    assert judgement.cells["range_low", "ss_cold"] == "stopped"
    assert judgement.failures == ["ss_cold vco: stopped with exit 1"]


def test_stopped_run_names_its_reason(rows):
    results = good()
    results["equations"] = {"exit_code": 1.0, "step_cpu_s": 169.0}
    reasons = {("ff_hot_low", "equations"): "SimulationError: divider gave 4 edges in the delay run"}
    judgement, _ = judge(rows, {"ff_hot_low": results}, ("ff_hot_low",), reasons=reasons)
    assert judgement.failures == ["ff_hot_low equations: stopped with exit 1 "
                                  "(SimulationError: divider gave 4 edges in the delay run)"]


def test_unread_and_unrun_steps_fail(rows):
    results = good()
    results["dtc"] = "figures.txt, line 3: not a figure: garbage"
    del results["equations"]
    judgement, _ = judge(rows, {"ss_cold": results}, ("ss_cold",))
    assert judgement.cells["dtc_range", "ss_cold"] == "not read"
    assert len(judgement.failures) == 2
    assert "ss_cold equations: not run" in judgement.failures


def test_divider_check_fails_on_wrong_ratio(rows):
    results = good()
    results["mmd_bottom"]["all_ok"] = 0.0
    judgement, _ = judge(rows, {"ff_hot_low": results}, ("ff_hot_low",))
    assert judgement.failures == ["ff_hot_low mmd_bottom: all_ok = 0, must be 1"]


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_miss_at_either_crossing_in_either_order(rows, order):
    missed = good()
    missed["dtc"]["range_ps"] = 240.0
    missed["pump"]["icp_r2_error_pct"] = -5.6
    results = {"ss_cold": good(), "ff_hot_low": missed}
    judgement, _ = judge(rows, results, order)
    assert sorted(judgement.failures) == ["ff_hot_low dtc_range: dtc.range_ps = 240, at least 275",
                                          "ff_hot_low icp_r2: pump.icp_r2_error_pct = -5.6, -5 to 5"]
    assert judgement.cells["dtc_range", "ff_hot_low"] == "240 miss"
    assert judgement.worst["dtc_range"] == ("ff_hot_low", 240.0)
    assert judgement.worst["icp_r2"] == ("ff_hot_low", -5.6)


@pytest.mark.parametrize("order", [("tt_rc_low", "tt_rc_high"), ("tt_rc_high", "tt_rc_low")])
def test_worst_of_two_met_crossings(rows, order):
    low, high = good(), good()
    low["vco"]["f_low_ghz"] = 3.9
    high["pump"]["icp_r2_error_pct"] = 4.5
    low["pump"]["icp_r2_error_pct"] = -2.0
    judgement, _ = judge(rows, {"tt_rc_low": low, "tt_rc_high": high}, order)
    assert judgement.failures == []
    assert judgement.worst["range_low"] == ("tt_rc_low", 3.9)
    assert judgement.worst["icp_r2"] == ("tt_rc_high", 4.5)


# the summary from run folders

def test_summary_from_folders(rows, tmp_path):
    output = tmp_path / "crossings"
    for step, figures in good().items():
        folder = output / "ss_cold" / step
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text("".join(f"{key} = {value:g}\n" for key, value in figures.items()))
    (output / "ss_cold" / "dtc" / "figures.txt").write_text("range_ps = 450\nexit_code = 0\nstep_cpu_s = 40\n"
                                                             "ngspice stopped\n")
    judgement = summarise(("ss_cold",), output, tmp_path / "config.toml", tmp_path)
    assert len(judgement.failures) == 1 and "not a figure" in judgement.failures[0]
    text = (output / "summary.md").read_text()
    assert "| range_low | vco.f_low_ghz | at most 4 GHz | 2.5 | 2.5 at ss_cold |" in text
    assert text.rstrip().endswith("result: 1 failed or missed")
