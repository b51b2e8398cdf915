import math

import numpy as np
import pytest

from lizendo.pump import MeasurementError, pulse_widths, settling_time, worst_mismatch, zero_crossing
from waves import trapezoid


# pulse width

def test_pulse_width_known():
    t, v = trapezoid(500e-12, 520e-12)
    widths = pulse_widths(t, v, 0.35)
    assert widths == pytest.approx([20e-12], abs=0.05e-12)


def test_pulse_width_catches_factor_two():
    t, v = trapezoid(500e-12, 540e-12)
    assert pulse_widths(t, v, 0.35)[0] == pytest.approx(40e-12, abs=0.05e-12)


def test_pulse_width_of_inverted_pulse_is_the_gap():
    t, v = trapezoid(500e-12, 520e-12)
    gaps = pulse_widths(t, 0.7 - v, 0.35)
    assert len(gaps) == 0


def test_pulse_width_rejects_garbled_input():
    t, v = trapezoid(500e-12, 520e-12)
    with pytest.raises(MeasurementError):
        pulse_widths(t, v[:-1], 0.35)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        pulse_widths(t, bad, 0.35)
    with pytest.raises(MeasurementError):
        pulse_widths(t[::-1], v, 0.35)


# zero crossing

def test_zero_crossing_both_slopes():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert zero_crossing(x, 2 * (x - 0.25)) == pytest.approx(0.25)
    assert zero_crossing(x, -2 * (x - 0.25)) == pytest.approx(0.25)
    assert zero_crossing(x, 2 * (x + 0.25)) == pytest.approx(-0.25)


def test_zero_crossing_rejects_bad_input():
    with pytest.raises(MeasurementError):
        zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        zero_crossing([0.0, 0.0, 2.0], [-1.0, 1.0, 3.0])
    with pytest.raises(MeasurementError):
        zero_crossing([0.0, 1.0], [-1.0])


# worst mismatch

def test_worst_mismatch_both_orders():
    value, where = worst_mismatch([100.0, 100.0, 95.0], [100.0, 90.0, 95.0])
    assert value == pytest.approx(200 * 10 / 190)
    assert where == 1
    value, where = worst_mismatch([95.0, 100.0, 100.0], [95.0, 90.0, 100.0])
    assert where == 1
    swapped, _ = worst_mismatch([100.0, 90.0, 95.0], [100.0, 100.0, 95.0])
    assert swapped == pytest.approx(value)


def test_worst_mismatch_picks_the_largest():
    value, where = worst_mismatch([100.0, 100.0], [98.0, 104.0])
    assert where == 1
    assert value == pytest.approx(200 * 4 / 204)
    value, where = worst_mismatch([100.0, 100.0], [104.0, 98.0])
    assert where == 0


def test_worst_mismatch_rejects_bad_input():
    with pytest.raises(MeasurementError):
        worst_mismatch([100.0, 100.0], [100.0])
    with pytest.raises(MeasurementError):
        worst_mismatch([100.0], [-100.0])
    with pytest.raises(MeasurementError):
        worst_mismatch([], [])
    with pytest.raises(MeasurementError):
        worst_mismatch([float("nan")], [100.0])


# settling

def test_settling_time_of_exponential():
    tau = 50e-9
    t = np.linspace(0, 2e-6, 20001)
    start = 100e-9
    v = np.where(t < start, 0.0, 25e-6 * (1 - np.exp(-(t - start) / tau)))
    assert settling_time(t, v, start, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_time_rejects_unsettled_record():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(np.arange(t.size) % 2 == 0, 1.0, 2.0)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.1e-6, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(t, np.ones_like(t), 2e-6, 0.01)
