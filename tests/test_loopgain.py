import math

import numpy as np
import pytest

from lizendo.loopgain import Filter, Loop, LoopError, choose_filter, nominal_filter

FC = 5e6
RATIO = 30.0


def analytic_loop(icp=100e-6, delay=0.0):
    """Second-order filter without R3, sized so that the crossover sits at FC exactly.

    Open loop K (1 + s/wz) / (s^2 (1 + s/wp)) with wp/wz = 1 + C2/C1 crosses
    unity at sqrt(wz wp) when K = wc^2 / sqrt(1 + C2/C1), with a margin of
    atan(sqrt(1 + C2/C1)) - atan(1/sqrt(1 + C2/C1)).
    """
    wc = 2 * math.pi * FC
    r2 = 5e3
    c2 = math.sqrt(1 + RATIO) / (wc * r2)
    c1 = c2 / RATIO
    gain = wc ** 2 / math.sqrt(1 + RATIO)
    kvco = gain * 10 * (c1 + c2) / 100e-6
    return Loop(icp, kvco, 10, Filter(c1=c1, r2=r2, c2=c2), delay)


def analytic_margin():
    root = math.sqrt(1 + RATIO)
    return math.degrees(math.atan(root) - math.atan(1 / root))


def test_known_crossover_and_margin():
    loop = analytic_loop()
    assert loop.crossover() == pytest.approx(FC, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(analytic_margin(), abs=0.01)


def test_delay_costs_its_phase_at_crossover():
    loop = analytic_loop(delay=1e-9)
    assert loop.crossover() == pytest.approx(FC, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(analytic_margin() - 360 * FC * 1e-9, abs=0.01)


def test_closed_loop_is_one_at_low_frequency_and_falls_above():
    loop = analytic_loop()
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1, abs=1e-6)
    assert abs(loop.closed_loop(1e9)) < 0.01
    assert abs(loop.vco_transfer(1e3)) < 1e-3


def test_bandwidth_of_known_loop():
    # the closed loop written out from its poles and zero, on a dense grid
    wc = 2 * math.pi * FC
    wz, wp = wc / math.sqrt(1 + RATIO), wc * math.sqrt(1 + RATIO)
    gain = wc ** 2 / math.sqrt(1 + RATIO)
    freq = np.linspace(1e6, 30e6, 290001)
    s = 2j * np.pi * freq
    open_loop = gain * (1 + s / wz) / (s ** 2 * (1 + s / wp))
    closed = np.abs(open_loop / (1 + open_loop))
    expected = freq[np.nonzero(closed >= 1 / math.sqrt(2))[0][-1]]
    assert analytic_loop().bandwidth() == pytest.approx(expected, rel=1e-4)


def test_double_pump_current_moves_the_loop():
    single, double = analytic_loop(100e-6), analytic_loop(200e-6)
    assert double.crossover() / single.crossover() > 1.5
    assert double.bandwidth() / single.bandwidth() > 1.5
    half = analytic_loop(50e-6)
    assert half.crossover() / single.crossover() < 0.7


def test_chosen_filter_meets_its_targets():
    filt = choose_filter(100e-6, 0.6e9, 10.2)
    loop = Loop(100e-6, 0.6e9, 10.2, filt, 1e-9)
    assert loop.crossover() == pytest.approx(5e6, rel=1e-3)
    assert filt.c2 / filt.c1 == pytest.approx(30, rel=1e-9)
    assert 1 / (2 * math.pi * filt.r3 * filt.c3) == pytest.approx(22 * 5e6, rel=1e-9)
    assert loop.phase_margin() > 55
    assert 7e6 < loop.bandwidth() < 9e6


def test_nominal_filter_is_near_the_chosen_one():
    chosen = choose_filter(1.22 * 50e-6, 2.09e9, 10.2, crossover=6e6)
    nominal = nominal_filter()
    for name in ("c1", "r2", "c2", "r3", "c3"):
        assert getattr(nominal, name) == pytest.approx(getattr(chosen, name), rel=0.05)


def test_scaled_filter_moves_time_constants():
    filt = nominal_filter().scaled(1.2, 1.2)
    assert filt.r2 * filt.c2 == pytest.approx(1.44 * 3.1e3 * 47e-12)


@pytest.mark.parametrize("icp, kvco, ratio", [(-1e-4, 0.6e9, 10), (1e-4, float("nan"), 10),
                                              (1e-4, 0.6e9, 0), ("a", 0.6e9, 10)])
def test_garbled_loop_raises(icp, kvco, ratio):
    with pytest.raises(LoopError):
        Loop(icp, kvco, ratio, nominal_filter())


def test_garbled_filter_raises():
    with pytest.raises(LoopError):
        Filter(c1=1e-12, r2=5e3, c2=30e-12, r3=5e3, c3=0)
    with pytest.raises(LoopError):
        Filter(c1=0, r2=5e3, c2=30e-12)
    with pytest.raises(LoopError):
        Loop(1e-4, 0.6e9, 10, {"c1": 1e-12})
    with pytest.raises(LoopError):
        analytic_loop().open_loop(np.array([1e6, -1e6]))


def test_loop_without_gain_has_no_crossover():
    with pytest.raises(LoopError):
        Loop(1e-12, 1.0, 1000, nominal_filter()).crossover()


def test_poles_close_the_loop():
    loop = Loop(100e-6, 0.6e9, 10.2, nominal_filter(), 0.0)
    poles = loop.poles()
    assert poles.size == 4
    for pole in poles:
        gain = loop.icp * loop.kvco * loop.filter.impedance(pole) / (loop.ratio * pole)
        assert abs(1 + gain) < 1e-6
    assert np.all(poles.real < 0)


def test_slow_time_constant_follows_the_zero():
    # a larger C2 moves the zero, and the tail with it, to longer times
    nominal = nominal_filter()
    loop = Loop(50e-6, 1.8e9, 10.2, nominal, 0.0)
    slow = loop.slow_time_constant()
    assert 0.5 * nominal.r2 * nominal.c2 < slow < nominal.r2 * nominal.c2
    bigger = Filter(c1=nominal.c1, r2=nominal.r2, c2=2 * nominal.c2, r3=nominal.r3, c3=nominal.c3)
    assert Loop(50e-6, 1.8e9, 10.2, bigger, 0.0).slow_time_constant() > 1.5 * slow
