import numpy as np
import pytest

from lizendo import dtc
from lizendo.spice import ROOT, Corner
from waves import ramp_edges


@pytest.fixture
def grid():
    return np.linspace(0, 6e-9, 6001)


# edge delays

def test_delays_of_known_edges(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.2e-9, 3.45e-9], 1e-9)
    assert dtc.edge_delays(grid, vin, vout, 0.35) == pytest.approx([200e-12, 450e-12], abs=0.5e-12)


def test_delays_ignore_the_falling_edge(grid):
    vin = ramp_edges(grid, [1e-9], 0.3e-9)
    vout = ramp_edges(grid, [1.6e-9], 0.3e-9)
    assert dtc.edge_delays(grid, vin, vout, 0.35) == pytest.approx([600e-12], abs=0.5e-12)


def test_swapped_signals_do_not_give_the_delay(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.2e-9, 3.2e-9], 1e-9)
    with pytest.raises(ValueError):
        dtc.edge_delays(grid, vout, vin, 0.35)


def test_lost_output_edge_fails(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.2e-9], 1e-9)
    with pytest.raises(ValueError):
        dtc.edge_delays(grid, vin, vout, 0.35)


def test_no_input_edge_fails(grid):
    with pytest.raises(ValueError):
        dtc.edge_delays(grid, np.zeros_like(grid), ramp_edges(grid, [1e-9], 1e-9), 0.35)


# false edges

def test_clean_output_has_no_false_edge(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.3e-9, 3.3e-9], 0.9e-9)
    assert dtc.false_edges(grid, vin, vout, 0.35) == (0, 0)


def test_pulse_after_the_falling_edge_is_two_false_edges(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.3e-9, 2.4e-9, 3.3e-9], 0.9e-9)
    vout = np.minimum(vout, 0.7) - ramp_edges(grid, [2.4e-9], 0.9e-9) + ramp_edges(grid, [2.4e-9], 26e-12)
    assert dtc.false_edges(grid, vin, vout, 0.35) == (2, 0)


def test_output_edge_ahead_of_the_input_is_false(grid):
    vin = ramp_edges(grid, [2e-9], 1e-9)
    vout = ramp_edges(grid, [0.3e-9, 2.3e-9], 0.9e-9)
    assert dtc.false_edges(grid, vin, vout, 0.35) == (2, 0)


def test_pulse_lost_in_the_chain_is_counted(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    vout = ramp_edges(grid, [1.3e-9], 0.9e-9)
    assert dtc.false_edges(grid, vin, vout, 0.35) == (0, 2)


def test_false_edges_need_an_input(grid):
    with pytest.raises(ValueError):
        dtc.false_edges(grid, np.zeros_like(grid), ramp_edges(grid, [1e-9], 1e-9), 0.35)


def test_false_edges_reject_a_garbled_record(grid):
    vin = ramp_edges(grid, [1e-9], 1e-9)
    vin[100] = np.nan
    with pytest.raises(ValueError):
        dtc.false_edges(grid, vin, ramp_edges(grid, [1.3e-9], 1e-9), 0.35)
    with pytest.raises(ValueError):
        dtc.false_edges(grid[::-1], vin, vin, 0.35)


# latch checks

def test_switching_on_a_high_node_is_counted(grid):
    node = ramp_edges(grid, [1e-9], 1e-9)
    gate = ramp_edges(grid, [1.5e-9], 2e-9)
    assert dtc.hot_switching(grid, gate, [node], 0.35, 0.175) == 1
    assert dtc.hot_switching(grid, gate, [np.zeros_like(grid), node], 0.35, 0.175) == 1
    assert dtc.hot_switching(grid, gate, [np.zeros_like(grid)], 0.35, 0.175) == 0


def test_switching_on_a_low_node_is_not_counted(grid):
    node = ramp_edges(grid, [1e-9], 1e-9)
    gate = ramp_edges(grid, [2.5e-9], 1e-9)
    assert dtc.hot_switching(grid, gate, [node], 0.35, 0.175) == 0


def test_hot_switching_needs_a_node(grid):
    with pytest.raises(ValueError):
        dtc.hot_switching(grid, ramp_edges(grid, [1e-9], 1e-9), [], 0.35, 0.175)


def test_closing_margin_of_known_edges(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    gate = 0.7 - ramp_edges(grid, [1.005e-9, 3.008e-9], 1e-9)
    node = ramp_edges(grid, [1.02e-9, 3.015e-9], 1e-9)
    assert dtc.closing_margin(grid, vin, gate, node, 0.35) == pytest.approx([15e-12, 7e-12], abs=0.1e-12)
    late = 0.7 - ramp_edges(grid, [1.03e-9, 3.03e-9], 1e-9)
    assert np.all(dtc.closing_margin(grid, vin, late, node, 0.35) < 0)


def test_closing_margin_needs_a_closing(grid):
    vin = ramp_edges(grid, [1e-9], 1e-9)
    with pytest.raises(ValueError):
        dtc.closing_margin(grid, vin, np.zeros_like(grid), ramp_edges(grid, [1.02e-9], 1e-9), 0.35)


def test_code_lag_of_known_changes(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    up = ramp_edges(grid, [2.025e-9], 5e-9)
    down = 0.7 - ramp_edges(grid, [4.03e-9], 5e-9)
    lags = dtc.code_lags(grid, vin, [up, down], 0.35)
    assert sorted(lags) == pytest.approx([25e-12, 30e-12], abs=0.1e-12)


def test_code_change_ahead_of_the_input_fails(grid):
    vin = ramp_edges(grid, [3e-9], 1e-9)
    with pytest.raises(ValueError):
        dtc.code_lags(grid, vin, [ramp_edges(grid, [1e-9], 5e-9)], 0.35)
    with pytest.raises(ValueError):
        dtc.code_lags(grid, vin, [np.zeros_like(grid)], 0.35)


# transfer figures

LINE_CODES = [0, 64, 100, 255, 300, 511]


def line(codes, step=0.6, offset=90.0):
    return [offset + step * code for code in codes]


def test_range_of_a_line():
    assert dtc.full_range(LINE_CODES, line(LINE_CODES)) == pytest.approx(0.6 * 511)
    assert dtc.full_range(LINE_CODES[::-1], line(LINE_CODES[::-1])) == pytest.approx(0.6 * 511)


def test_range_up_to_a_clamped_code():
    assert dtc.full_range(LINE_CODES, line(LINE_CODES), top=300) == pytest.approx(0.6 * 300)
    with pytest.raises(ValueError):
        dtc.full_range(LINE_CODES, line(LINE_CODES), top=299)


def test_range_needs_both_ends():
    with pytest.raises(ValueError):
        dtc.full_range([0, 255, 510], [0.0, 150.0, 300.0])


def test_inl_of_a_line_is_zero():
    assert dtc.integral_nonlinearity(LINE_CODES, line(LINE_CODES)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bumps, worst", [({100: 1.0, 300: -2.0}, 2.0), ({100: 2.0, 300: -1.0}, 2.0)])
def test_inl_picks_the_largest_bump_in_both_orders(bumps, worst):
    delays = line(LINE_CODES)
    for code, bump in bumps.items():
        delays[LINE_CODES.index(code)] += bump
    assert dtc.integral_nonlinearity(LINE_CODES, delays) == pytest.approx(worst)
    assert dtc.integral_nonlinearity(LINE_CODES[::-1], delays[::-1]) == pytest.approx(worst)


def test_inl_of_a_falling_transfer_fails():
    with pytest.raises(ValueError):
        dtc.integral_nonlinearity(LINE_CODES, line(LINE_CODES, step=-0.6))


@pytest.mark.parametrize("codes, delays", [
    ([0, 511], [0.0, 300.0]),
    ([0, 0, 511], [0.0, 0.0, 300.0]),
    ([0, 100, 511], [0.0, float("nan"), 300.0]),
    ([0, 100, 511], [0.0, 60.0]),
])
def test_transfer_rejects_garbled_input(codes, delays):
    with pytest.raises(ValueError):
        dtc.integral_nonlinearity(codes, delays)


def test_dnl_of_known_steps():
    codes = [0, 63, 64, 255, 256, 511]
    delays = line(codes)
    delays[2] += 0.9
    delays[4] -= 0.3
    worst = dtc.differential_nonlinearity(codes, delays)
    assert worst == pytest.approx(0.9, abs=1e-3)
    assert dtc.differential_nonlinearity(codes[::-1], delays[::-1]) == pytest.approx(worst)


def test_dnl_needs_neighbours():
    with pytest.raises(ValueError):
        dtc.differential_nonlinearity(LINE_CODES, line(LINE_CODES))


# false-edge bench plan

def changes(codes):
    return list(zip([0] + codes, codes))


def test_edge_plan_jumps_both_ways_at_both_lags():
    codes, lags = dtc.edge_plan(511)
    assert codes[:2] == [63, 64]
    for jump in ((0, 511), (511, 0)):
        assert {lag for change, lag in zip(changes(codes), lags) if change == jump} == set(dtc.EDGE_LAGS)


def test_edge_plan_crosses_every_boundary_both_ways():
    codes, _ = dtc.edge_plan(511)
    steps = changes(codes)
    for boundary in range(64, 512, 64):
        assert (boundary - 1, boundary) in steps and (boundary, boundary - 1) in steps
    assert all(before != after for before, after in steps)
    assert codes[-1] == 511


def test_edge_plan_stops_at_the_top_code():
    codes, lags = dtc.edge_plan(212)
    assert max(codes) == 212 and len(lags) == len(codes)
    assert (191, 192) in changes(codes) and (192, 191) in changes(codes)
    assert (255, 256) not in changes(codes)


def test_edge_plan_crosses_upward_before_the_first_jump():
    codes, _ = dtc.edge_plan(511)
    first_jump = changes(codes).index((0, 511))
    for boundary in range(64, 512, 64):
        assert changes(codes).index((boundary - 1, boundary)) < first_jump


@pytest.mark.parametrize("top", [0, 1, 512, 100.5])
def test_edge_plan_rejects_a_bad_top(top):
    with pytest.raises(ValueError):
        dtc.edge_plan(top)




# stage delays and the code table

def test_stage_delays_of_known_edges(grid):
    vin = ramp_edges(grid, [1e-9, 3e-9], 1e-9)
    nodes = [ramp_edges(grid, [1e-9 + k * 20e-12, 3e-9 + k * 30e-12], 1e-9) for k in (1, 2, 3)]
    rows = dtc.stage_delays(grid, vin, nodes, 0.35)
    assert np.asarray(rows) == pytest.approx(np.array([[20e-12] * 3, [30e-12] * 3]), abs=0.5e-12)


def test_stage_delays_need_every_node_in_order(grid):
    vin = ramp_edges(grid, [1e-9], 1e-9)
    early = ramp_edges(grid, [1.05e-9], 1e-9)
    late = ramp_edges(grid, [1.02e-9], 1e-9)
    with pytest.raises(ValueError):
        dtc.stage_delays(grid, vin, [early, late], 0.35)
    with pytest.raises(ValueError):
        dtc.stage_delays(grid, vin, [np.zeros_like(grid)], 0.35)


def test_stage_keys_follow_the_loaded_nodes():
    plain, segment = dtc.stage_keys(0), dtc.stage_keys(64)
    assert len(plain) == dtc.STAGES == 13
    differ = [stage for (stage, *_), a, b in zip(plain, plain, segment) if a != b]
    assert differ == [6, 7]
    assert dtc.stage_keys(2)[0] == (1, None, (0, 1))
    assert dtc.stage_keys(256)[8:12] == [(9, 0, 1), (10, 1, 1), (11, 1, 1), (12, 1, 1)]
    with pytest.raises(ValueError):
        dtc.stage_keys(512)


def additive(code):
    """A line whose stage delays depend on the loads of their two nodes only, in ps."""
    return [stage + 3.0 * bool(output) + 0.7 * bool(before) + 0.2 * bool(before) * bool(output)
            for stage, before, output in dtc.stage_keys(code)]


def test_cover_sees_every_key_of_the_targets():
    patterns, missing = dtc.cover(range(128), range(128))
    assert not missing and len(patterns) == 8
    seen = set().union(*(dtc.stage_keys(code) for code in patterns))
    assert all(set(dtc.stage_keys(code)) <= seen for code in range(128))


def test_cover_skips_known_keys_and_reports_missing_ones():
    first, _ = dtc.cover(range(128), range(128))
    known = set().union(*(dtc.stage_keys(code) for code in first))
    more, missing = dtc.cover(range(256), range(256), known)
    assert not missing and 0 < len(more) <= 3
    _, missing = dtc.cover([255], range(128))
    assert (7, 1, 1) in missing


def test_table_rebuilds_codes_it_did_not_run():
    patterns, _ = dtc.cover(range(512), range(512))
    table = dtc.StageTable(patterns, [np.array(additive(code)) * 1e-12 for code in patterns])
    for code in (5, 77, 200, 383, 511):
        assert table.delay(code) == pytest.approx(sum(additive(code)) * 1e-12)
    assert len(table.codes()) == 512


def test_table_stops_at_the_first_code_it_cannot_give():
    patterns, _ = dtc.cover(range(128), range(128))
    table = dtc.StageTable(patterns, [np.array(additive(code)) * 1e-12 for code in patterns])
    assert max(table.codes()) == 127
    with pytest.raises(KeyError):
        table.delay(128)


@pytest.mark.parametrize("rows", [np.ones((2, 12)), np.full((2, 13), np.nan)])
def test_table_rejects_garbled_rows(rows):
    with pytest.raises(ValueError):
        dtc.StageTable([0, 1], rows)


def test_exit_code_of_a_line():
    table = {code: 201e-12 + 2e-12 * code for code in range(512)}
    assert dtc.exit_code(table, 850e-12) == (324, True)
    assert dtc.exit_code(table, 1.3e-9) == (511, True)


def test_exit_code_stops_below_a_bump():
    table = {code: 200e-12 + 1e-12 * code for code in range(512)}
    table[300] = 860e-12
    assert dtc.exit_code(table, 850e-12) == (299, True)


def test_exit_code_of_a_table_that_ends_early():
    table = {code: 200e-12 + 1e-12 * code for code in range(200)}
    assert dtc.exit_code(table, 850e-12) == (199, False)


@pytest.mark.parametrize("table", [{0: 900e-12, 1: 901e-12}, {0: 1e-10, 2: 2e-10}, {}])
def test_exit_code_rejects_a_bad_table(table):
    with pytest.raises(ValueError):
        dtc.exit_code(table, 850e-12)


def test_prediction_adds_a_weight_for_each_coarse_stage():
    low = {code: 240e-12 + code * 1e-12 for code in range(128)}
    weight = dtc.segment_weight(low)
    assert weight == pytest.approx(64e-12)
    assert dtc.predict(low, weight, 128 + 5) == pytest.approx(low[5] + 2 * weight)
    assert dtc.predict(low, weight, 256 + 64) == pytest.approx(low[64] + 4 * weight)
    with pytest.raises(ValueError):
        dtc.segment_weight({0: 300e-12, 64: 200e-12})


# stimulus and run timing

def pwl_points(source):
    values = source.split("pwl(")[1].split(")")[0].split()
    return [float(t) for t in values[0::2]], values[1::2]


def test_code_bits_are_inverted_for_the_kit_inverter():
    lines = dtc.code_sources([4, 0], 30e-12).splitlines()
    _, levels = pwl_points(lines[2])
    assert levels[0] == "0" and levels[-1] == "{vdd}"
    _, levels = pwl_points(lines[1])
    assert set(levels) == {"{vdd}"}


def test_code_sources_take_one_lead_per_change():
    times, _ = pwl_points(dtc.code_sources([0, 1, 0], [20e-12, 40e-12]).splitlines()[0])
    first = dtc.FIRST_EDGE + dtc.HIGH
    assert times[1:] == pytest.approx([first + 20e-12, first + 20e-12 + dtc.CODE_EDGE,
                                       first + dtc.PERIOD + 40e-12, first + dtc.PERIOD + 40e-12 + dtc.CODE_EDGE])
    with pytest.raises(ValueError):
        dtc.code_sources([0, 1, 0], [20e-12])
    with pytest.raises(ValueError):
        dtc.code_sources([0, 512], 20e-12)


def test_skew_moves_only_the_bits_a_change_sets():
    lines = dtc.code_sources([1, 2], 20e-12, skew=3e-12).splitlines()
    cleared, _ = pwl_points(lines[0])
    set_bit, _ = pwl_points(lines[1])
    assert set_bit[1] - cleared[1] == pytest.approx(3e-12)


def test_lag_timing_from_both_directions():
    record = dtc.Record(rise_offsets=[-10e-12, -12e-12], fall_offsets=[-14e-12])
    offset, skew = dtc.lag_timing(record)
    assert offset == pytest.approx(-14e-12) and skew == pytest.approx(-3e-12)
    with pytest.raises(dtc.SimulationError):
        dtc.lag_timing(dtc.Record(rise_offsets=[-10e-12]))


def test_edge_guard_follows_the_corner_speed():
    slow = dtc.edge_guard(dtc.EDGES, 2 * dtc.REFERENCE_DELAY)
    assert slow.guard == pytest.approx(dtc.EDGES.guard / 2)
    assert slow.guard_rise == pytest.approx(dtc.EDGES.guard_rise / 2)
    assert dtc.edge_guard(dtc.EDGES, dtc.REFERENCE_DELAY / 2) == dtc.EDGES
    with pytest.raises(ValueError):
        dtc.edge_guard(dtc.EDGES, 0.0)


def test_detector_input_holds_the_devices_on_ref_d_and_refn():
    text = (ROOT / "tests" / "cases" / "detector_input.sp").read_text()
    load = dtc.detector_input(text)
    names = [line.split()[0] for line in load.splitlines()[1:-1]]
    assert names == ["Nri1", "Nri2", "Nrd1", "Nri3", "Nri4", "Cw_refn", "Cw_refb"]
    assert load.startswith(".subckt lz_pfd_input vdd vss ref_d")


def test_detector_input_of_the_project_detector():
    load = dtc.detector_input((ROOT / "spice" / "lz_pfd.sp").read_text())
    assert "Nri1 refn ref_d" in load and "Nrd2 vss refn" in load and "Nua1" not in load


@pytest.mark.parametrize("text", ["", ".subckt lz_pfd vdd vss div ref_d\n.ends lz_pfd\n",
                                  ".subckt lz_pfd vdd vss ref_d\nNx a b vss vss nmos_rvt\n.ends lz_pfd\n"])
def test_detector_input_rejects_a_garbled_detector(text):
    with pytest.raises(dtc.SimulationError):
        dtc.detector_input(text)


# history of the loop's code sequence

def test_loop_codes_of_one_fractional_period():
    assert dtc.loop_codes(511, 5, 1) == [(0, 511), (1, 383), (2, 256), (3, 128), (4, 0)]
    assert [code for _, code in dtc.loop_codes(211, 5, 2)] == [211, 106, 0, 158, 53]
    for bad in ((511, 5, 0), (511, 5, 5), (512, 5, 1), (511, 1, 1)):
        with pytest.raises(ValueError):
            dtc.loop_codes(*bad)


def history_run(offsets, noise=None):
    """Delays of a history plan for a line of 1 ps a code, with an offset a (step, acc) and optional noise."""
    sequence, labels = dtc.history_plan(511, periods=3)
    delays = []
    for k, (code, label) in enumerate(zip(sequence, labels)):
        extra = 0.0 if label[0] == "static" else offsets.get((label[0], label[2]), 0.0)
        delays.append((240 + code + extra + (noise or {}).get(k, 0.0)) * 1e-12)
    code_of = {(step, acc): code for step in range(1, 5) for acc, code in dtc.loop_codes(511, 5, step)}
    return labels, delays, code_of


def test_history_of_a_periodic_offset():
    figures = dtc.history_figures(*history_run({(2, 3): -0.8}))
    assert figures["periodic_spread"] == pytest.approx(0, abs=1e-18)
    assert figures["history"] == pytest.approx(-0.8e-12)
    assert (figures["step"], figures["acc"], figures["code"]) == (2, 3, 128)


@pytest.mark.parametrize("offsets", [{(1, 1): 0.5, (3, 2): -0.9}, {(1, 1): -0.9, (3, 2): 0.5}])
def test_history_picks_the_largest_in_both_orders(offsets):
    figures = dtc.history_figures(*history_run(offsets))
    assert figures["history"] == pytest.approx(-0.9e-12)


def test_history_sees_a_period_that_differs():
    labels, delays, code_of = history_run({})
    third = next(k for k, label in enumerate(labels) if label == (1, 2, 0))
    delays[third] += 0.4e-12
    assert dtc.history_figures(labels, delays, code_of)["periodic_spread"] == pytest.approx(0.4e-12)


def test_history_rejects_a_garbled_run():
    labels, delays, code_of = history_run({})
    delays[3] = float("nan")
    with pytest.raises(ValueError):
        dtc.history_figures(labels, delays, code_of)
    labels, delays, code_of = history_run({})
    with pytest.raises(ValueError):
        dtc.history_figures(labels[:-1], delays, code_of)
    short = [label for label in labels if label[0] == "static" or label[1] == 0]
    with pytest.raises(ValueError):
        dtc.history_figures(short, [1e-10] * len(short), code_of)


# reruns after a timestep too small

def fake_ngspice(monkeypatch, stops, message="doAnalyses: TRAN:  Timestep too small; time = 1.265e-09"):
    guards = []

    def run_template(template, directory, name, params):
        guards.append(params["guard"])
        if len(guards) <= stops:
            (directory / f"{name}.log").write_text(message + "\n")
            raise dtc.SimulationError(f"{name}: ngspice exit 1")
        return {"run_done": 1.0}, "", 0.0

    monkeypatch.setattr(dtc.spice, "run_template", run_template)
    monkeypatch.setattr(dtc.spice, "kit_cells", lambda names, directory: None)
    monkeypatch.setattr(dtc.spice, "read_wrdata",
                        lambda path, columns: (np.linspace(0, 5e-9, 50), [np.zeros(50)] * columns))
    return guards


def test_timestep_stop_reruns_with_the_next_steps(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    guards = fake_ngspice(monkeypatch, stops=1)
    dtc.run_sequence(corner, tmp_path / "run", [0, 1], 37e-12, steps=(dtc.MEASURE, dtc.retry(dtc.MEASURE)))
    assert guards == pytest.approx([dtc.MEASURE.guard, 2 * dtc.MEASURE.guard])


def test_timestep_stop_at_every_step_fails(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    guards = fake_ngspice(monkeypatch, stops=2)
    with pytest.raises(dtc.SimulationError):
        dtc.run_sequence(corner, tmp_path / "run", [0, 1], 37e-12, steps=(dtc.MEASURE, dtc.retry(dtc.MEASURE)))
    assert len(guards) == 2


def test_other_errors_are_not_rerun(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    guards = fake_ngspice(monkeypatch, stops=1, message="Error: unknown subckt: lz_dtc")
    with pytest.raises(dtc.SimulationError):
        dtc.run_sequence(corner, tmp_path / "run", [0, 1], 37e-12, steps=(dtc.MEASURE, dtc.retry(dtc.MEASURE)))
    assert len(guards) == 1
