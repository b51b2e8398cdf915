import re

import numpy as np
import pytest

from lizendo import dtc
from lizendo.spice import Corner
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


# exit limit

def test_bracket_of_a_line():
    codes = [0, 100, 200, 300, 400, 511]
    delays = [200.0 + 2.0 * code for code in codes]
    assert dtc.code_bracket(codes, delays, 850.0) == (300, 400)
    assert dtc.code_bracket(codes[::-1], delays[::-1], 850.0) == (300, 400)


def test_bracket_when_every_code_is_within():
    assert dtc.code_bracket(LINE_CODES, line(LINE_CODES), 850.0) == (511, None)


def test_bracket_fails_when_code_zero_is_late():
    with pytest.raises(ValueError):
        dtc.code_bracket(LINE_CODES, line(LINE_CODES, offset=900.0), 850.0)


def test_bracket_fails_on_a_transfer_that_comes_back():
    with pytest.raises(ValueError):
        dtc.code_bracket([0, 100, 200, 300], [100.0, 900.0, 800.0, 1000.0], 850.0)


def test_safe_codes_follow_the_fitted_line():
    measured = [0, 64, 128]
    delays = [200.0 + 2.0 * code for code in measured]
    candidates = [192, 256, 320, 384, 511]
    assert dtc.safe_codes(measured, delays, candidates, 920.0) == [192, 256, 320]
    assert dtc.safe_codes(measured[::-1], delays[::-1], candidates[::-1], 920.0) == [192, 256, 320]


def test_safe_codes_of_a_falling_transfer_fail():
    with pytest.raises(ValueError):
        dtc.safe_codes([0, 64], [300.0, 200.0], [128], 920.0)


# stimulus

def test_code_bits_are_inverted_for_the_kit_inverter():
    source = dtc._code_source(2, [4, 0], 30e-12)
    levels = source.split("pwl(")[1].split(")")[0].split()[1::2]
    assert levels[0] == "0"
    assert levels[-1] == "{vdd}"


def test_sample_codes_hold_the_ends_and_segment_boundaries():
    assert dtc.SAMPLE_CODES[0] == 0 and dtc.SAMPLE_CODES[-1] == dtc.FULL_SCALE
    for boundary in (64, 128, 256, 448):
        assert boundary - 1 in dtc.SAMPLE_CODES and boundary in dtc.SAMPLE_CODES


def test_code_source_takes_one_lead_per_change():
    source = dtc._code_source(0, [0, 1, 0], [20e-12, 40e-12])
    times = [float(t) for t in source.split("pwl(")[1].split(")")[0].split()[0::2]]
    first = dtc.FIRST_EDGE + dtc.HIGH
    assert times[1:] == pytest.approx([first + 20e-12, first + 20e-12 + dtc.CODE_EDGE,
                                       first + dtc.PERIOD + 40e-12, first + dtc.PERIOD + 40e-12 + dtc.CODE_EDGE])
    with pytest.raises(ValueError):
        dtc._code_source(0, [0, 1, 0], [20e-12])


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
    assert codes[-1] == 0


def test_edge_plan_stops_at_the_top_code():
    codes, lags = dtc.edge_plan(212)
    assert max(codes) == 212 and len(lags) == len(codes)
    assert (191, 192) in changes(codes) and (255, 256) not in changes(codes)
    assert (212, 211) in changes(codes) and (211, 212) in changes(codes)


@pytest.mark.parametrize("top", [0, 1, 512, 100.5])
def test_edge_plan_rejects_a_bad_top(top):
    with pytest.raises(ValueError):
        dtc.edge_plan(top)


def test_history_spread_of_known_visits():
    visits = [(511, 835e-12), (0, 240e-12), (511, 833e-12), (0, 240.5e-12)]
    assert dtc.history_spread(visits) == (pytest.approx(2e-12), 511)


@pytest.mark.parametrize("first, second", [((0, 3e-12), (511, 1e-12)), ((511, 1e-12), (0, 3e-12))])
def test_history_spread_picks_the_worst_code_in_both_orders(first, second):
    visits = []
    for code, spread in (first, second):
        visits += [(code, 500e-12), (code, 500e-12 + spread)]
    assert dtc.history_spread(visits) == (pytest.approx(3e-12), 0)
    assert dtc.history_spread(visits[::-1]) == (pytest.approx(3e-12), 0)


@pytest.mark.parametrize("visits", [
    [(0, 240e-12), (1, 241e-12)],
    [],
    [(0, 240e-12), (0, float("nan"))],
    [(0.5, 240e-12), (0.5, 241e-12)],
])
def test_history_spread_rejects_garbled_visits(visits):
    with pytest.raises(ValueError):
        dtc.history_spread(visits)


def fake_ngspice(monkeypatch, stops, message="doAnalyses: TRAN:  Timestep too small; time = 1.265e-09"):
    steps = []

    def run(deck, directory, name, expect=()):
        steps.append(float(re.search(r"^tran (\S+)", deck, re.M).group(1)))
        if len(steps) <= stops:
            (directory / f"{name}.log").write_text(message + "\n")
            raise dtc.SimulationError(f"{name}: ngspice exit 1")
        return {"dtc_done": 1.0}, "", 0.0

    monkeypatch.setattr(dtc.spice, "run", run)
    monkeypatch.setattr(dtc.spice, "kit_cells", lambda names, directory: None)
    monkeypatch.setattr(dtc.spice, "read_wrdata",
                        lambda path, columns: (np.linspace(0, 5e-9, 50), [np.zeros(50)] * columns))
    return steps


def test_timestep_stop_reruns_at_the_next_step(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    steps = fake_ngspice(monkeypatch, stops=1)
    dtc._simulate(corner, [1], 37e-12, 1, tmp_path, "run", initial=0, steps=(2.9e-12, 2.3e-12, 1.9e-12))
    assert steps == pytest.approx([2.9e-12, 2.3e-12])


def test_timestep_stop_at_every_step_fails(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    steps = fake_ngspice(monkeypatch, stops=2)
    with pytest.raises(dtc.SimulationError):
        dtc._simulate(corner, [1], 37e-12, 1, tmp_path, "run", initial=0, steps=(0.9e-12, 0.7e-12))
    assert len(steps) == 2


def test_other_errors_are_not_rerun(tmp_path, monkeypatch):
    corner = Corner.local("tt", tmp_path / "corner")
    steps = fake_ngspice(monkeypatch, stops=1, message="Error: unknown subckt: lz_dtc")
    with pytest.raises(dtc.SimulationError):
        dtc._simulate(corner, [1], 37e-12, 1, tmp_path, "run", initial=0, steps=(0.9e-12, 0.7e-12))
    assert len(steps) == 1
