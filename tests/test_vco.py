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


# even measurement window

def alternating(first, second, cycles, rise=5e-12, step=0.1e-12):
    """Clock whose periods alternate between first and second, as lz_mmd loads the ring."""
    spans = np.resize([first, second], cycles)
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    time = np.arange(0, edges[-1] + first / 2, step)
    wave = np.zeros_like(time)
    for begin, span in zip(edges[:-1], spans):
        inside = (time >= begin) & (time < begin + span)
        wave = np.where(inside & (time < begin + rise), 0.7 * (time - begin) / rise, wave)
        wave = np.where(inside & (time >= begin + rise) & (time < begin + span / 2), 0.7, wave)
        fall = begin + span / 2
        wave = np.where(inside & (time >= fall) & (time < fall + rise), 0.7 * (1 - (time - fall) / rise), wave)
    return time, wave


@pytest.mark.parametrize("cycles", [12, 13])
def test_frequency_spans_whole_pairs_of_alternating_periods(cycles):
    first, second = 110.72e-12, 110.45e-12
    time, wave = alternating(first, second, cycles)
    assert vco.frequency(time, wave, 0.35, 0.3e-9) == pytest.approx(2 / (first + second), rel=2e-5)


def test_settling_check_covers_periods_before_the_window():
    time, wave = square(5e9, stop=3e-9)
    # the third period from the end is 5 % long, the last two are clean
    late = square(5e9, stop=3e-9, delay=10e-12)[1]
    wave = np.where(time > 2.3e-9, late, wave)
    edges = vco._periods(time, wave, 0.35, 0.5e-9, 2, check=2)
    assert 2 / (edges[-1] - edges[0]) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(ValueError):
        vco.frequency(time, wave, 0.35, 0.5e-9)


# run sizing

def result(period):
    return {"freq": 1 / period}


@pytest.mark.parametrize("order", [1, -1])
def test_bound_takes_the_shortest_period_of_slower_points(order):
    measured = [((20, 0.20, 0.0), result(300e-12)),
                ((19, 0.30, 0.0), result(250e-12)),
                ((21, 0.25, 0.0), result(280e-12)),
                ((18, 0.20, 0.0), result(200e-12)),
                ((20, 0.40, 0.0), result(150e-12)),
                ((25, 0.20, 0.01), result(100e-12))]
    # only (20, 0.20) and (21, 0.25) are as slow as (19, 0.25) for certain
    assert vco.bound((19, 0.25, 0.0), dict(measured[::order])) == pytest.approx(280e-12)


def test_bound_without_a_slower_point_is_none():
    assert vco.bound((20, 0.3, 0.0), {}) is None
    assert vco.bound((20, 0.3, 0.0), {(19, 0.3, 0.0): result(100e-12),
                                      (20, 0.4, 0.0): result(90e-12)}) is None


def test_band_step_known_answers():
    assert vco.band_step(100e-12) == pytest.approx(100e-12 / 1.4 / 50)
    assert vco.band_step(500e-12) == vco.STEP_MAX


def test_pilot_stop_grows_with_the_code():
    assert vco.pilot_stop(0) == vco.PILOT_FAST
    assert vco.pilot_stop(vco.BANDS - 1) == vco.PILOT_SLOW
    assert vco.pilot_stop(10) < vco.pilot_stop(40)


def fake_runs(monkeypatch, period_of):
    """Pilot and point runs replaced by known periods, a pilot 0.1 % longer because its step is coarser."""
    pilots, points = [], []

    def pilot(corner, key, wire, workdir, periods):
        pilots.append(key)
        return result(1.001 * period_of(key))

    def point(corner, key, wire, workdir, period, step, periods):
        points.append((key, period, step))
        return result(period_of(key))

    monkeypatch.setattr(vco, "_pilot", pilot)
    monkeypatch.setattr(vco, "_point", point)
    return pilots, points


def test_runs_are_sized_from_the_tightest_finished_bound(monkeypatch):
    # slower with the code, faster with vtune
    def period_of(key):
        band, vtune, offset = key
        return (60 + 100 * band - 100 * vtune) * 1e-12

    pilots, points = fake_runs(monkeypatch, period_of)
    results = vco._simulate(None, [(b, v, 0.0) for b in (0, 1, 2) for v in (0.2, 0.5)], 1, "unused")
    assert sorted(results) == sorted((b, v, 0.0) for b in (0, 1, 2) for v in (0.2, 0.5))
    assert sorted(pilots) == [(0, 0.2, 0.0), (2, 0.2, 0.0)]
    sizing = {key: (period, step) for key, period, step in points}
    # the slow pilot runs at STEP_MAX already and stands, the fast one is run again
    assert (2, 0.2, 0.0) not in sizing
    assert results[(2, 0.2, 0.0)]["freq"] == pytest.approx(1 / (1.001 * 240e-12))
    assert sizing[(0, 0.2, 0.0)][0] == pytest.approx(1.001 * 40e-12)
    assert sizing[(1, 0.2, 0.0)][0] == pytest.approx(1.001 * 240e-12)
    assert sizing[(1, 0.5, 0.0)][0] == pytest.approx(140e-12)
    # the rerun of the fast pilot replaces its coarse period as a bound
    assert sizing[(0, 0.5, 0.0)][0] == pytest.approx(40e-12)
    # band 1 keeps one step, from the period halfway between the pilots
    middle = vco.band_step(1.001 * 140e-12)
    assert sizing[(1, 0.2, 0.0)][1] == pytest.approx(middle)
    assert sizing[(1, 0.5, 0.0)][1] == pytest.approx(middle)
    assert sizing[(0, 0.5, 0.0)][1] == pytest.approx(1.001 * 40e-12 / 1.4 / 50)


def test_known_results_replace_the_pilot(monkeypatch):
    pilots, points = fake_runs(monkeypatch, lambda key: 200e-12)
    known = {(18, 0.35, 0.0): result(210e-12)}
    vco._simulate(None, [(18, 0.35, 0.01), (18, 0.35, -0.01)], 1, "unused", known)
    assert pilots == []
    assert [(period, step) for _, period, step in points] == [(pytest.approx(210e-12), vco.STEP_MAX)] * 2


def test_logic_slope_sign_and_scale(monkeypatch):
    def simulate(corner, keys, wire, workdir, known, periods):
        return {key: {"freq": 5.1e9 + key[2] * 2e9} for key in keys}

    monkeypatch.setattr(vco, "_simulate", simulate)
    assert vco.logic_slope(None, 18, 0.35, {}, "unused") == pytest.approx(2e9)


@pytest.mark.parametrize("bands, vtunes", [([], [0.3]), ([64], [0.3]), ([-1], [0.3]), ([3], [])])
def test_simulate_garbled_request_raises(bands, vtunes):
    with pytest.raises(ValueError):
        vco.simulate(None, bands, vtunes, workdir="unused")


def test_enable_driver_has_its_own_supply(tmp_path):
    from lizendo.spice import Corner
    corner = Corner.local("tt", tmp_path)
    text = vco.deck(corner, [(5, 0.3, 1e-9, 2e-12, 0.71), (6, 0.3, 1e-9, 2e-12, 0.69)])
    assert "Xen 0 vlogic enable_b enable_d" in text
    assert text.index("alter Vlogic dc=0.710000") < text.index("alter Vlogic dc=0.690000")
