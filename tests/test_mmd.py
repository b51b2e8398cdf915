import numpy as np
import pytest

from lizendo.measure import strict_crossings
from lizendo.mmd import causal_delay, cycles_between, ratios, settled_delay, worst
from waves import square

PERIOD = 196e-12


def divided(time, lengths, period, delay, rise=20e-12, vdd=0.7):
    """Divider output whose rising edges are lengths[k] clock periods apart."""
    starts = delay + period * np.concatenate(([0], np.cumsum(lengths)))
    value = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start + rise / 2) / rise, 0, 1)
        down = np.clip((time - start - 4 * period + rise / 2) / rise, 0, 1)
        value += vdd * (up - down)
    return value


@pytest.fixture
def time():
    return np.arange(0, 60e-9, 1e-12)


def test_cycles_known_count(time):
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    start = 5 * PERIOD + 67e-12
    assert cycles_between(clock, start, start + 10 * PERIOD) == 10
    assert cycles_between(clock, start, start + 15 * PERIOD) == 15


def test_cycles_edge_on_boundary(time):
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    start = clock[20] + 1e-16
    assert cycles_between(clock, start, start + 12 * PERIOD) == 12
    start = clock[20] - 1e-16
    assert cycles_between(clock, start, start + 12 * PERIOD) == 12


def test_cycles_factor_two(time):
    slow = strict_crossings(time, square(time, 2 * PERIOD), 0.35)
    assert cycles_between(slow, 3e-9, 3e-9 + 20 * PERIOD) == 10


def test_cycles_garbled(time):
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    with pytest.raises(ValueError):
        cycles_between(clock, 3e-9, 3e-9 + 10.5 * PERIOD)
    with pytest.raises(ValueError):
        cycles_between(clock, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        cycles_between(clock, 3e-9, 100e-9)
    with pytest.raises(ValueError):
        cycles_between(clock[:2], 0.0, PERIOD)
    with pytest.raises(ValueError):
        cycles_between(np.delete(clock, 30), 3e-9, 3e-9 + 10 * PERIOD)


def test_ratios_known_sequence(time):
    lengths = [10, 10, 8, 15, 9, 14, 11, 13, 12]
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    divider = strict_crossings(time, divided(time, lengths, PERIOD, 1e-9 + 70e-12), 0.35)
    assert ratios(clock, divider)[:len(lengths)] == lengths


def test_ratios_garbled(time):
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    with pytest.raises(ValueError):
        ratios(clock, [1e-9])


def test_causal_delay_longer_than_period(time):
    fast = 120e-12
    clock = strict_crossings(time, square(time, fast), 0.35)
    stage = strict_crossings(time, square(time, 2 * fast, delay=40e-12), 0.35)
    output = strict_crossings(time, divided(time, [8] * 40, fast, 190e-12), 0.35)
    delays = causal_delay([clock, stage, output])
    assert len(delays) == 40
    assert delays == pytest.approx(190e-12, abs=0.5e-12)


def test_causal_delay_swapped_chain(time):
    clock = strict_crossings(time, square(time, PERIOD), 0.35)
    output = strict_crossings(time, divided(time, [10] * 20, PERIOD, 70e-12), 0.35)
    assert causal_delay([clock, output]) == pytest.approx(70e-12, abs=0.5e-12)
    assert np.median(causal_delay([output, clock])) > 2 * PERIOD


def test_causal_delay_garbled():
    with pytest.raises(ValueError):
        causal_delay([[1e-9]])
    with pytest.raises(ValueError):
        causal_delay([[1e-9, 2e-9], []])
    with pytest.raises(ValueError):
        causal_delay([[5e-9], [1e-9, 2e-9]])


def test_worst_both_orders():
    assert worst([3.0, 7.0]) == 7.0
    assert worst([7.0, 3.0]) == 7.0
    assert worst([3.0, 7.0], "min") == 3.0
    assert worst([7.0, 3.0], "min") == 3.0


def test_worst_garbled():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, np.nan])
    with pytest.raises(ValueError):
        worst([1.0], "mean")


def test_settled_delay_takes_the_largest_in_both_orders():
    assert settled_delay([63.80e-12, 63.85e-12, 63.82e-12]) == pytest.approx(63.85e-12)
    assert settled_delay([63.85e-12, 63.80e-12]) == pytest.approx(63.85e-12)


def test_unsettled_or_garbled_delays_fail():
    # a start-up edge 20 ps early
    with pytest.raises(ValueError):
        settled_delay([43.7e-12, 63.8e-12, 63.8e-12])
    with pytest.raises(ValueError):
        settled_delay([63.8e-12, 63.8e-12, 64.4e-12])
    with pytest.raises(ValueError):
        settled_delay([63.8e-12])
    with pytest.raises(ValueError):
        settled_delay([63.8e-12, float("nan")])
