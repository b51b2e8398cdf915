import math
import re

import numpy as np
import pytest

from lizendo import drift, model, spice
from lizendo.lock import MeasurementError
from lizendo.loopgain import Loop, nominal_filter

NOMINAL = (4.4e9, 5.0e9, 6.2e9)


def sets(cold=1.02, hot=0.97, low=0.96, high=1.03):
    return {"nominal": NOMINAL, "cold": tuple(cold * f for f in NOMINAL), "hot": tuple(hot * f for f in NOMINAL),
            "supply_low": tuple(low * f for f in NOMINAL), "supply_high": tuple(high * f for f in NOMINAL)}


def slow_input():
    return drift.SlowInput(0.35, 0.25, sets())


# slow input and drift sets

def test_shift_is_zero_at_nominal_and_the_set_middles_at_the_ends():
    slow = slow_input()
    assert slow.shift(0, 0) == 0
    assert slow.shift(-1, 0) == pytest.approx(0.02 * 5.0e9)
    assert slow.shift(1, 0) == pytest.approx(-0.03 * 5.0e9)
    assert slow.shift(0, -1) == pytest.approx(-0.04 * 5.0e9)
    assert slow.shift(0, 1) == pytest.approx(0.03 * 5.0e9)
    assert slow.shift(-0.5, 0) == pytest.approx(0.01 * 5.0e9)


def test_shift_passes_through_the_slow_levels_and_holds_past_them():
    slow = slow_input()
    assert slow.shift(0, 0, 0.10) == pytest.approx(4.4e9 - 5.0e9)
    assert slow.shift(0, 0, 0.60) == pytest.approx(6.2e9 - 5.0e9)
    assert slow.shift(0, 0, 0.70) == pytest.approx(6.2e9 - 5.0e9)
    assert slow.shift(-1, 1, 0.60) == pytest.approx(6.2e9 * (1 + 0.02 + 0.03) - 5.0e9)


def test_gain_known_answer():
    # quadratic through 4.4, 5.0 and 6.2 GHz at -0.25, 0 and +0.25 V: slope (6.2 - 4.4)/0.5 at the middle
    slow = slow_input()
    assert slow.gain() == pytest.approx(3.6e9)
    assert slow.gain(0.60) == pytest.approx((0.9e9 + 0.6e9) / 0.25)


@pytest.mark.parametrize("broken", [
    {"cold": (5e9, 5.1e9)},
    {"hot": (5e9, 4.9e9, 5.2e9)},
    {"supply_low": (5e9, float("nan"), 5.2e9)},
])
def test_garbled_sets_raise(broken):
    with pytest.raises(ValueError):
        drift.SlowInput(0.35, 0.25, {**sets(), **broken})


def test_missing_set_raises():
    values = sets()
    del values["hot"]
    with pytest.raises(ValueError):
        drift.SlowInput(0.35, 0.25, values)


def test_model_line_names_every_set():
    line = drift.slow_input({name: (0.7, np.array(NOMINAL) / 1e9) for name in drift.CONDITIONS}, 0.7).model_line()
    assert "slow_mid=0.350000" in line and "slow_half=0.250000" in line
    for prefix in drift.CONDITIONS.values():
        assert f"fs_{prefix}2=6.2" in line


# slow path in the loop equations

def test_slow_zero_known_answer():
    integrator = drift.Integrator(gm=1.5e-6, gout=1e-7, offset=0.0, ch=13e-12)
    zero = drift.slow_zero(integrator, 3.6e9, 1.8e9, cap_scale=1.0)
    assert zero == pytest.approx(2 * 1.5e-6 / (2 * math.pi * 13e-12))
    assert drift.slow_zero(integrator, 3.6e9, 1.8e9, cap_scale=2.0) == pytest.approx(zero / 2)


def test_margin_cost_grows_with_the_slow_zero():
    loop = Loop(61e-6, 2.1e9, 10.2, nominal_filter(), 1e-9)
    crossover, small = drift.margin_cost(loop, 20e3)
    _, large = drift.margin_cost(loop, 40e3)
    assert 5e6 < crossover < 7e6
    # the slow factor lags by atan(fz/fc), about fz/fc in radians
    assert small == pytest.approx(math.degrees(20e3 / crossover), rel=0.2)
    assert large == pytest.approx(2 * small, rel=0.05)


def test_margin_at_crossover_matches_the_unwrapped_margin():
    loop = Loop(61e-6, 2.1e9, 10.2, nominal_filter(), 1e-9)
    assert drift.margin_at_crossover(loop) == pytest.approx(loop.phase_margin(), abs=1e-6)


# lock events

def test_lock_events_counts_each_exit_from_locked():
    states = [(None, None), (0.0, 0), (1e-6, 2), (2e-6, 5), (3e-6, 2), (4e-6, 3), (5e-6, 5), (6e-6, 2), (7e-6, 5)]
    assert drift.lock_events(states, 10e-6) == (2e-6, 2)
    assert drift.lock_events(states[:5], 10e-6) == (2e-6, 1)
    assert drift.lock_events(states[:4], 10e-6) == (2e-6, 0)


@pytest.mark.parametrize("states", [
    [],
    [(0.0, 0), (1e-6, 2)],
    [(0.0, 0), (1e-6, 5), (2e-6, None)],
    [(0.0, 0), (2e-6, 5), (1e-6, 2)],
])
def test_lock_events_garbled_raise(states):
    with pytest.raises(MeasurementError):
        drift.lock_events(states, 10e-6)


# ramps

def test_drift_rates_known_answer():
    slow = slow_input()
    points = ((0.0, 0.0, 0.0), (10e-6, -1.0, 0.0), (30e-6, 1.0, 0.0))
    temp, freq = drift.drift_rates(slow, points)
    assert temp == pytest.approx(165 / 20)
    assert freq == pytest.approx(0.05 * 5.0e9 / 1e6 / 20)
    temp, freq = drift.drift_rates(slow, points[::-1][:1] + ((40e-6, 0.0, 0.0),))
    assert temp == pytest.approx(100 / 10)


def test_schedules_swing_between_the_ends():
    points, window, length = drift.schedule(True)
    assert [point[1:] for point in points[2:]] == [(-1.0, 1.0), (1.0, -1.0), (-1.0, 1.0)]
    assert window[0] == drift.RAMP_START and length > points[-1][0]
    points, window, length = drift.schedule(False)
    assert points[0][1:] == (-1.0, 1.0) and points[-1][1:] == (1.0, -1.0)


def test_drift_rejects_bad_ramps():
    integrator = drift.Integrator(1e-6, 0.0, 0.0, 1e-11)
    with pytest.raises(ValueError):
        drift.Drift(integrator, ((1e-6, 0, 0), (2e-6, 1, 0)), (0, 1e-6))
    with pytest.raises(ValueError):
        drift.Drift(integrator, ((0.0, 0, 0), (0.0, 1, 0)), (0, 1e-6))
    with pytest.raises(ValueError):
        drift.Drift(integrator, ((0.0, 0, 0), (1e-6, 1, 0)), (1e-6, 1e-6))


def test_untracked_deck_holds_the_integrator_off():
    integrator = drift.Integrator(1.4e-6, 1.3e-7, 1e-3, 13e-12)
    params = model.ModelParameters()
    off = drift.Drift(integrator, ((0.0, -1.0, 1.0), (2e-6, 1.0, -1.0)), (0, 2e-6), tracking=False).netlist(params, 3e-6)
    on = drift.Drift(integrator, ((0.0, -1.0, 1.0), (2e-6, 1.0, -1.0)), (0, 2e-6)).netlist(params, 3e-6)
    assert "vtracka tracka 0 0" in off and "track_dig" not in off
    assert "atracka [track_dig] [tracka] daclevel" in on
    assert f"pwl({model.T_START:.6e} -1.0000 {model.T_START + 2e-6:.6e} 1.0000)" in on


def test_integrator_resets_while_enable_is_low_alone():
    integrator = drift.Integrator(1.4e-6, 1.3e-7, 1e-3, 13e-12)
    text = drift.Drift(integrator, ((0.0, 0.0, 0.0), (2e-6, 1.0, -1.0)), (0, 2e-6)).netlist(model.ModelParameters(),
                                                                                            3e-6)
    assert "aslowreset [enable] [slowreset] dacinvert" in text
    switch = next(line for line in text.splitlines() if line.startswith("Sslow "))
    assert switch.split()[1:5] == ["vslow", "slowmid", "slowreset", "0"]
    assert "preset" not in text


def test_locked_band_reaches_the_channel_under_the_drift():
    params = model.ModelParameters()
    slow = slow_input()
    band, vtune = drift.locked_band(params, slow, 5.1e9, -1.0, 1.0)
    assert params.band_frequency(band, vtune) + slow.shift(-1, 1) == pytest.approx(5.1e9, rel=1e-6)
    centre = params.band_frequency(band, params.vdd / 2) + slow.shift(-1, 1)
    for other in (band - 1, band + 1):
        assert abs(centre - 5.1e9) <= abs(params.band_frequency(other, params.vdd / 2) + slow.shift(-1, 1) - 5.1e9)


def test_track_capacitance_read_from_the_cell(tmp_path):
    corner = spice.Corner.local("tt", tmp_path)
    assert drift.track_capacitance(corner) == pytest.approx(13e-12)
    corner.netlist.write_text(".subckt lz_track vdd vss\nCx a b 1p\n.ends lz_track\n")
    with pytest.raises(spice.SimulationError):
        drift.track_capacitance(corner)


# the oscillator under drift in the deck

@pytest.mark.parametrize("tdrift, sdrift", [(-1.0, 0.0), (0.0, 1.0), (0.5, -1.0)])
def test_deck_oscillator_moves_with_the_drift(tmp_path, tdrift, sdrift):
    model.build()
    slow = slow_input()
    params = model.ModelParameters(slow=slow)
    integrator = drift.Integrator(1.4e-6, 1.3e-7, 0.0, 13e-12)
    ramp = drift.Drift(integrator, ((0.0, tdrift, sdrift), (1e-6, tdrift, sdrift)), (0, 60e-9), tracking=False)
    run = model.Run(length=60e-9, drift=ramp)
    figures, _, _ = spice.run(model.deck(params, run, tmp_path), tmp_path, "drift",
                              expect=["freq_end", "vtune_end", "vslow_max"], extra_osdi=[model.OSDI])
    expected = (params.band_frequency(params.band, figures["vtune_end"]) + slow.shift(tdrift, sdrift)) / 1e9
    assert figures["freq_end"] == pytest.approx(expected, rel=1e-5)
    assert figures["vslow_max"] == pytest.approx(params.vdd / 2, abs=1e-6)


def test_deck_integrator_returns_to_vmid_while_enable_is_low(tmp_path):
    model.build()
    params = model.ModelParameters(slow=slow_input())
    integrator = drift.Integrator(1.4e-6, 1.3e-7, 0.0, 13e-12)
    ramp = drift.Drift(integrator, ((0.0, 0.0, 0.0), (1e-6, 0.0, 0.0)), (0, 60e-9), tracking=False)
    deck = model.deck(params, model.Run(length=60e-9, drift=ramp), tmp_path)
    start = f".ic v(vslow)={params.vdd / 2:.6f}"
    assert start in deck
    # lz_ctrl holds enable low in reset until the control write just before the first reference edge
    deck = deck.replace(start, ".ic v(vslow)=0.2").replace(
        "print points\n", "print points\nmeas tran vslow_reset find v(vslow) at=20n\n")
    figures, _, _ = spice.run(deck, tmp_path, "drift", expect=["vslow_reset", "vslow_start"], extra_osdi=[model.OSDI])
    assert figures["vslow_reset"] == pytest.approx(params.vdd / 2, abs=1e-4)
    assert figures["vslow_start"] == pytest.approx(params.vdd / 2, abs=1e-4)


def test_outside_window_in_either_direction():
    assert drift.outside_window({"vctrl_max": 0.45, "vctrl_min": 0.25}, 0.2, 0.5) == 0
    assert drift.outside_window({"vctrl_max": 0.63, "vctrl_min": 0.37}, 0.2, 0.5) == pytest.approx(0.13)
    assert drift.outside_window({"vctrl_max": 0.40, "vctrl_min": 0.05}, 0.2, 0.5) == pytest.approx(0.15)


def test_transistor_deck_drives_track_low_and_starts_vslow_at_vmid(tmp_path):
    from lizendo import transistor
    corner = spice.Corner.local("tt", tmp_path / "tt")
    start = transistor.Start(band=30, nint=10, frac=1, modulus=5, acc0=0, gain_word=1500, code_limit=511,
                             icp_code=0, vctrl=0.36, vn2=0.36, vtune=0.36, step_ps=20.0, length=100e-9)
    text = transistor.deck(corner, start, 30e-9, 100e-9, "lz_cosim.so", tmp_path / "deck")
    assert "vtrack_n track_n 0 {vdd}" in text
    assert f"xd_track 0 vdd_logic track_n track {transistor.LOGIC_CELL}" in text
    core = next(line for line in text.splitlines() if line.startswith("xcore "))
    assert core.split()[-3:-1] == ["track", "lz_core"]
    assert "v(xcore.vslow)=0.350000" in text
    ports = re.search(r"^\.subckt lz_core (.*?) wire=1$", (spice.ROOT / "spice/lz_core.sp").read_text(),
                      re.M | re.S).group(1).replace("+", " ").split()
    assert len(core.split()) - 3 == len(ports)
