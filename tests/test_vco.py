import numpy as np
import pytest

from lizendo import vco


def square(freq, duty=0.5, stop=3e-9, step=0.2e-12, rise=10e-12, delay=0.0):
    """Trapezoidal clock from 0 to 0.7 V with linear edges."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    period = 1 / freq
    high = duty * period
    position = phase * period
    wave = np.where(position < high, 0.7, 0.0)
    rising = position < rise
    wave = np.where(rising, 0.7 * position / rise, wave)
    falling = (position >= high) & (position < high + rise)
    wave = np.where(falling, 0.7 * (1 - (position - high) / rise), wave)
    return time, wave


# crossings

def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(vco.crossings(time, values, 0.25), [0.25, 2.25])
    assert np.allclose(vco.crossings(time, values, 0.25, rising=False), [1.75])


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_crossings_garbled_input_raises(time, values):
    with pytest.raises(ValueError):
        vco.crossings(time, values, 0.35)


# frequency

def test_frequency_known_answer():
    time, wave = square(5.1e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(5.1e9, rel=1e-3)


def test_frequency_is_not_fooled_by_half_or_double_rate():
    time, wave = square(2.55e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(2.55e9, rel=1e-3)
    time, wave = square(10.2e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(10.2e9, rel=1e-3)


def test_frequency_ignores_start_up():
    time, wave = square(5.1e9)
    slow = time < 0.4e-9
    wave = np.where(slow, square(2e9, stop=3e-9)[1], wave)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(5.1e9, rel=1e-3)


def test_frequency_unsettled_raises():
    time, fast = square(6e9)
    _, slow = square(4e9)
    wave = np.where(time < 2.5e-9, slow, fast)
    with pytest.raises(ValueError):
        vco.frequency(time, wave, 0.35, 0.5e-9)


def test_frequency_too_few_edges_raises():
    time, wave = square(1e9, stop=2e-9)
    with pytest.raises(ValueError):
        vco.frequency(time, wave, 0.35, 0.5e-9)
    with pytest.raises(ValueError):
        vco.frequency(time, np.zeros_like(time), 0.35, 0.5e-9)


# duty cycle

@pytest.mark.parametrize("duty", [0.35, 0.5, 0.62])
def test_duty_cycle_known_answer(duty):
    time, wave = square(5e9, duty=duty)
    assert vco.duty_cycle(time, wave, 0.35, 0.5e-9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_tells_high_from_low():
    time, wave = square(5e9, duty=0.4)
    assert vco.duty_cycle(time, 0.7 - wave, 0.35, 0.5e-9) == pytest.approx(60, abs=0.2)


def test_duty_cycle_missing_fall_raises():
    time, wave = square(5e9, duty=0.5)
    wave = np.where((time > 2.3e-9) & (time < 2.5e-9), 0.7, wave)
    with pytest.raises(ValueError):
        vco.duty_cycle(time, wave, 0.35, 0.5e-9)


# band overlap

def test_overlap_known_answer():
    low = np.array([6.0, 5.8])
    high = np.array([6.6, 6.3])
    # centres 6.3 and 6.05, overlap from 6.0 to 6.3
    percent, pair = vco.band_overlap(low, high)
    assert percent == pytest.approx(100 * 0.3 / 0.25)
    assert pair == 0


def test_overlap_gap_is_negative():
    percent, _ = vco.band_overlap([6.0, 5.0], [6.4, 5.8])
    assert percent == pytest.approx(100 * (5.8 - 6.0) / (6.2 - 5.4))


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_picks_worst_in_either_order(order):
    low = np.array([7.0, 6.5, 6.2, 5.9])
    high = np.array([7.6, 7.1, 6.7, 6.3])
    percent, pair = vco.band_overlap(low[::order], high[::order])
    worst_forward = min(100 * (7.1 - 7.0) / 0.5, 100 * (6.7 - 6.5) / 0.35, 100 * (6.3 - 6.2) / 0.35)
    assert percent == pytest.approx(worst_forward)
    assert pair == (0 if order == 1 else 2)


def test_overlap_is_not_fooled_by_swapped_ends():
    with pytest.raises(ValueError):
        vco.band_overlap([6.6, 6.3], [6.0, 5.8])


@pytest.mark.parametrize("low, high", [
    ([6.0], [6.5]),
    ([6.0, 5.5], [6.5]),
    ([6.0, np.nan], [6.5, 6.0]),
    ([6.0, 6.0], [6.5, 6.5]),
])
def test_overlap_garbled_input_raises(low, high):
    with pytest.raises(ValueError):
        vco.band_overlap(low, high)


# tuning range in band spacings

@pytest.mark.parametrize("order", [1, -1])
def test_tuning_spacings_takes_the_wider_neighbour(order):
    low = np.array([7.0, 6.6, 6.4])
    high = np.array([7.6, 7.1, 6.8])
    # centres 7.3, 6.85, 6.6; band 1 tunes 0.5 against a spacing of 0.45
    ratio = vco.tuning_spacings(low[::order], high[::order])
    assert ratio == pytest.approx(min(0.6 / 0.45, 0.5 / 0.45, 0.4 / 0.25))


def test_nearest_band():
    low = np.array([6.0, 5.0, 4.0])
    high = np.array([6.6, 5.5, 4.4])
    assert vco.nearest_band(low, high, 5.1) == 1
    assert vco.nearest_band(low, high, 6.2) == 0
