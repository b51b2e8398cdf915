import numpy as np
import pytest

from lizendo.measure import MeasurementError, charge, crossings, pwl, strict_crossings
from waves import ramp_edges, square, trapezoid

CLOCK_PERIOD = 196e-12


@pytest.fixture
def grid():
    return np.linspace(0, 6e-9, 6001)


@pytest.fixture
def time():
    return np.arange(0, 60e-9, 1e-12)


# crossings

def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 10001)
    v = np.cos(2 * np.pi * 1e9 * t)
    rising = crossings(t, v, 0.0, rising=True)
    falling = crossings(t, v, 0.0, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, rtol=1e-6)
    assert rising[0] == pytest.approx(0.75e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.25e-9, abs=1e-13)


def test_rising_and_falling_crossings_differ():
    t, v = trapezoid(500e-12, 700e-12)
    assert crossings(t, v, 0.35, rising=True) == pytest.approx([500e-12], abs=0.05e-12)
    assert crossings(t, v, 0.35, rising=False) == pytest.approx([700e-12], abs=0.05e-12)


def test_crossings_accept_a_repeated_time_point():
    t = [0.0, 1.0, 1.0, 2.0]
    v = [0.0, 0.2, 0.2, 1.0]
    assert crossings(t, v, 0.6) == pytest.approx([1.5])
    with pytest.raises(MeasurementError):
        strict_crossings(t, v, 0.6)


# strict crossings

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.2, 0.6])
    assert strict_crossings(time, values, 0.35)[0] == pytest.approx(1.375e-9)
    assert strict_crossings(time, values, 0.35, rising=False).size == 0


def test_crossing_direction(grid):
    wave = ramp_edges(grid, [1e-9], 2e-9)
    assert strict_crossings(grid, wave, 0.35) == pytest.approx([1e-9], abs=1e-13)
    assert strict_crossings(grid, wave, 0.35, rising=False) == pytest.approx([3e-9], abs=1e-13)


def test_edges_known_times(time):
    rising = strict_crossings(time, square(time, CLOCK_PERIOD, delay=30e-12), 0.35)
    assert rising[:3] == pytest.approx([30e-12, 226e-12, 422e-12], abs=0.2e-12)
    assert np.diff(rising) == pytest.approx(CLOCK_PERIOD, abs=0.2e-12)


def test_edges_direction(time):
    wave = square(time, CLOCK_PERIOD, delay=30e-12)
    falling = strict_crossings(time, wave, 0.35, rising=False)
    assert falling[0] == pytest.approx(30e-12 + CLOCK_PERIOD / 2, abs=0.2e-12)
    assert strict_crossings(time, -wave, -0.35)[0] == pytest.approx(falling[0], abs=0.2e-12)


def test_a_touch_of_the_level_counts_only_when_strict():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 0.5, 0.0]
    assert strict_crossings(t, v, 0.5) == pytest.approx([1.0])
    assert strict_crossings(t, v, 0.5, rising=False) == pytest.approx([1.0])
    assert crossings(t, v, 0.5).size == 0
    assert crossings(t, v, 0.5, rising=False).size == 0


@pytest.mark.parametrize("find", [crossings, strict_crossings])
@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_crossings_reject_garbled_input(find, time, values):
    with pytest.raises(MeasurementError):
        find(time, values, 0.5)


def test_strict_crossings_reject_a_repeated_time_point():
    with pytest.raises(MeasurementError):
        strict_crossings([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], 0.5)


# charge

def test_charge_of_a_constant_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.full_like(time, 1e-3)
    assert charge(time, current, 1e-9, 3e-9) == pytest.approx(2e-12)
    t = np.linspace(0, 2e-9, 201)
    i = np.full_like(t, 100e-6)
    assert charge(t, i, 0.5e-9, 1.5e-9) == pytest.approx(100e-15, rel=1e-9)


def test_charge_of_a_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 1.5e-9), 2e-3, 0.0)
    assert charge(time, current, 0.5e-9, 3e-9) == pytest.approx(1e-12, rel=0.01)


def test_charge_keeps_sign_and_window():
    t = np.linspace(0, 2e-9, 201)
    i = np.where(t < 1e-9, 100e-6, -50e-6)
    assert charge(t, i, 0.2e-9, 0.8e-9) == pytest.approx(60e-15, rel=1e-6)
    assert charge(t, i, 1.2e-9, 1.8e-9) == pytest.approx(-30e-15, rel=1e-6)


def test_charge_of_a_step_at_a_repeated_time_point():
    t = [0.0, 1.0, 1.0, 2.0]
    assert charge(t, [0.0, 0.0, 1.0, 1.0], 0.0, 2.0) == pytest.approx(1.0)
    assert charge(t, [1.0, 1.0, 0.0, 0.0], 0.0, 2.0) == pytest.approx(1.0)


def test_charge_of_a_garbled_record_fails():
    time = np.linspace(0, 4e-9, 401)
    current = np.ones_like(time)
    current[10] = np.nan
    with pytest.raises(ValueError):
        charge(time, current, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        charge(time[::-1], np.ones_like(time), 1e-9, 3e-9)


def test_charge_outside_the_record_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        charge(time, np.zeros_like(time), 3e-9, 5e-9)


def test_charge_rejects_window_outside_record():
    t = np.linspace(0, 2e-9, 201)
    i = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        charge(t, i, 1e-9, 3e-9)
    with pytest.raises(MeasurementError):
        charge(t, i, 1.5e-9, 1e-9)


# pwl sources

def test_pwl_writes_each_pair_in_its_format():
    assert pwl([(0.0, "0"), (2.4e-9, "{vdd}")]) == "0.000000e+00 0 2.400000e-09 {vdd}"
    assert pwl([(20.0, 0.7), (40.5, 0.0)], time="{:.3f}p", value="{:.4f}") == "20.000p 0.7000 40.500p 0.0000"
