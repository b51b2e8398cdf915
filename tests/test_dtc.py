import numpy as np
import pytest

from lizendo import dtc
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


# transfer figures

LINE_CODES = [0, 64, 100, 255, 300, 511]


def line(codes, step=0.6, offset=90.0):
    return [offset + step * code for code in codes]


def test_range_of_a_line():
    assert dtc.full_range(LINE_CODES, line(LINE_CODES)) == pytest.approx(0.6 * 511)
    assert dtc.full_range(LINE_CODES[::-1], line(LINE_CODES[::-1])) == pytest.approx(0.6 * 511)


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


# stimulus

def test_code_bits_are_inverted_for_the_kit_inverter():
    source = dtc._code_source(2, [4, 0])
    levels = source.split("pwl(")[1].split(")")[0].split()[1::2]
    assert levels[0] == "0"
    assert levels[-1] == "{vdd}"


def test_sample_codes_hold_the_ends_and_segment_boundaries():
    assert dtc.SAMPLE_CODES[0] == 0 and dtc.SAMPLE_CODES[-1] == dtc.FULL_SCALE
    for boundary in (64, 128, 256, 448):
        assert boundary - 1 in dtc.SAMPLE_CODES and boundary in dtc.SAMPLE_CODES
