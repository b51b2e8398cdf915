import re

import numpy as np
import pytest

from lizendo import vco
from lizendo.spice import ROOT, Corner, SimulationError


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


# frequency and duty cycle

def test_frequency_known_answer():
    time, wave = square(5.1e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(5.1e9, rel=1e-3)


def test_frequency_is_not_fooled_by_half_or_double_rate():
    time, wave = square(2.55e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(2.55e9, rel=1e-3)
    time, wave = square(10.2e9)
    assert vco.frequency(time, wave, 0.35, 0.5e-9) == pytest.approx(10.2e9, rel=1e-3)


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


@pytest.mark.parametrize("duty", [0.35, 0.5, 0.62])
def test_duty_cycle_known_answer(duty):
    time, wave = square(5e9, duty=duty)
    assert vco.duty_cycle(time, wave, 0.35, 0.5e-9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_tells_high_from_low():
    time, wave = square(5e9, duty=0.4)
    assert vco.duty_cycle(time, 0.7 - wave, 0.35, 0.5e-9) == pytest.approx(60, abs=0.2)


def test_window_duty_takes_the_cycles_after_its_start():
    time, wave = square(5e9, duty=0.4, stop=5e-9)
    late = square(5e9, duty=0.6, stop=5e-9)[1]
    wave = np.where(time > 3e-9, late, wave)
    assert vco.window_duty(time, wave, 0.35, 0.5e-9, 8) == pytest.approx(40, abs=0.2)
    assert vco.window_duty(time, wave, 0.35, 3.05e-9, 8) == pytest.approx(60, abs=0.2)
    with pytest.raises(ValueError):
        vco.window_duty(time, wave, 0.35, 4.0e-9, 8)


def test_duty_cycle_missing_fall_raises():
    time, wave = square(5e9, duty=0.5)
    wave = np.where((time > 2.3e-9) & (time < 2.5e-9), 0.7, wave)
    with pytest.raises(ValueError):
        vco.duty_cycle(time, wave, 0.35, 0.5e-9)


# stepped runs

def alternating(spans, rise=5e-12, step=0.1e-12):
    """Clock with the given periods, as lz_mmd loads the ring."""
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    time = np.arange(0, edges[-1] + spans[-1] / 2, step)
    wave = np.zeros_like(time)
    for begin, span in zip(edges[:-1], spans):
        inside = (time >= begin) & (time < begin + span)
        wave = np.where(inside & (time < begin + rise), 0.7 * (time - begin) / rise, wave)
        wave = np.where(inside & (time >= begin + rise) & (time < begin + span / 2), 0.7, wave)
        fall = begin + span / 2
        wave = np.where(inside & (time >= fall) & (time < fall + rise), 0.7 * (1 - (time - fall) / rise), wave)
    return time, wave


def stepped_record(periods, dwell=3, start=8):
    """Ring edges of a stepped run: start-up edges, then dwell edges a step at the given periods."""
    spans = [periods[0]] * (start + dwell)
    for period in periods[1:]:
        spans += [period] * dwell
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    steps = np.concatenate([np.zeros(start + 1, dtype=int)]
                           + [np.full(dwell, index) for index in range(len(periods))])
    return edges, steps


def test_step_codes_reads_the_band_pins_bit_0_first():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([0.7, 0.7, 0.0]), np.array([0.0, 0.7, 0.7]), np.zeros(3)]
    assert list(vco.step_codes(time, bits, 0.35, [0.0, 1.0, 2.0])) == [1, 3, 2]


def test_step_groups_and_frequencies_known_answer():
    periods = [100e-12, 110e-12, 130e-12, 125e-12]
    edges, steps = stepped_record(periods)
    groups = vco.step_groups(edges, steps, len(periods))
    freqs = [vco.step_frequency(group) for group in groups]
    assert freqs == pytest.approx([1 / period for period in periods], rel=1e-9)


def test_step_frequency_spans_a_pair_of_alternating_periods():
    edges = np.cumsum([0.0, 110.72e-12, 110.45e-12])
    assert vco.step_frequency(edges) == pytest.approx(2 / (110.72e-12 + 110.45e-12))


def test_step_frequency_unsettled_raises():
    with pytest.raises(ValueError):
        vco.step_frequency(np.cumsum([0.0, 100e-12, 103e-12]))


@pytest.mark.parametrize("fault", ["skip", "repeat", "lost edge", "false edge", "short run"])
def test_step_groups_failed_step_or_edge_raises(fault):
    edges, steps = stepped_record([100e-12, 110e-12, 130e-12, 125e-12])
    if fault == "skip":
        steps = np.where(steps == 2, 3, steps)
        steps[-3:] = 4
    elif fault == "repeat":
        steps = np.where(steps == 2, 1, steps)
    elif fault == "lost edge":
        edges, steps = np.delete(edges, -2), np.delete(steps, -2)
    elif fault == "false edge":
        edges = np.insert(edges, -2, edges[-2] - 1e-12)
        steps = np.insert(steps, -2, steps[-2])
    else:
        edges, steps = edges[:-3], steps[:-3]
    with pytest.raises(ValueError):
        vco.step_groups(edges, steps, 4)


def test_step_groups_garbled_input_raises():
    with pytest.raises(ValueError):
        vco.step_groups([1.0, 2.0], [0], 1)
    with pytest.raises(ValueError):
        vco.step_groups([], [], 1)


# band table figures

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


# tuning gain

def test_local_gain_of_a_cubic():
    vtunes = np.linspace(0.2, 0.5, 11)
    freqs = 5.0 + 2.0 * (vtunes - 0.35) - 8.0 * (vtunes - 0.35) ** 3
    middles, gains = vco.local_gain(vtunes, freqs)
    exact = 2.0 - 24.0 * (middles - 0.35) ** 2
    assert gains == pytest.approx(exact, abs=0.03 * 2.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_extremes_find_a_peak_inside_the_window(sign):
    vtunes = np.linspace(0.2, 0.5, 11)
    # gain 2 + 6 sign (v - 0.35) - 40 (v - 0.35)^2 peaks at 0.35 + 0.075 sign, and the end
    # away from the peak is the lower one
    freqs = 2.0 * vtunes + sign * 3.0 * (vtunes - 0.35) ** 2 - 40.0 / 3 * (vtunes - 0.35) ** 3
    low, where_low, high, where_high = vco.gain_extremes(vtunes, freqs)
    assert where_high == pytest.approx(0.35 + 0.075 * sign, abs=0.016)
    assert high == pytest.approx(2.225, rel=0.01)
    assert where_low == pytest.approx(0.215 if sign == 1 else 0.485)
    assert low == pytest.approx(2.0 - 0.81 - 40 * 0.135 ** 2, rel=0.03)


@pytest.mark.parametrize("vtunes, freqs", [
    ([0.2], [5.0]),
    ([0.2, 0.3, 0.3], [5.0, 5.1, 5.2]),
    ([0.2, 0.3], [5.0, np.nan]),
    ([0.2, 0.3, 0.4], [5.0, 5.1]),
])
def test_local_gain_garbled_input_raises(vtunes, freqs):
    with pytest.raises(ValueError):
        vco.local_gain(vtunes, freqs)


def test_gain_extremes_falling_frequency_raises():
    with pytest.raises(ValueError):
        vco.gain_extremes([0.2, 0.3, 0.4], [5.0, 5.1, 5.05])


# supply paths and power

def test_supply_slope_sign_and_scale():
    assert vco.supply_slope(5.1e9 + 20e6, 5.1e9 - 20e6, 0.010) == pytest.approx(2e9)
    assert vco.supply_slope(5.1e9 - 20e6, 5.1e9 + 20e6, 0.010) == pytest.approx(-2e9)
    with pytest.raises(ValueError):
        vco.supply_slope(np.nan, 5e9)


def test_mean_power_known_answer():
    time = np.linspace(0, 1e-9, 101)
    current = -3e-3 * (1 + np.sin(2 * np.pi * 5e9 * time))
    assert vco.mean_power(time, current, 0.0, 1e-9, 0.7) == pytest.approx(2.1e-3, rel=1e-3)
    with pytest.raises(ValueError):
        vco.mean_power(time, current, 0.5e-9, 0.5e-9, 0.7)


# run set-up

@pytest.mark.parametrize("points, expected", [
    (3, [0.2, 0.35, 0.5]),
    (1, [0.35]),
    ([0.25, 0.3, 0.35], [0.25, 0.3, 0.35]),
])
def test_points_of_a_tuning_curve(tmp_path, points, expected):
    corner = Corner.local("tt", tmp_path)
    assert vco._points(corner, points) == pytest.approx(expected)


@pytest.mark.parametrize("points", [0, [], [0.2, 0.3, 0.45], [0.3, 0.2], [0.2, np.nan]])
def test_points_garbled_request_raises(tmp_path, points):
    corner = Corner.local("tt", tmp_path)
    with pytest.raises(ValueError):
        vco._points(corner, points)


@pytest.mark.parametrize("bands", [[], [64], [-1]])
def test_tuning_curves_garbled_request_raises(tmp_path, bands):
    corner = Corner.local("tt", tmp_path)
    with pytest.raises(ValueError):
        vco.tuning_curves(corner, bands, tmp_path)


def test_band_inputs_invert_for_the_drivers():
    inputs = vco._band_inputs(5, 0.7)
    assert [inputs[f"band{bit}_in"] for bit in range(6)] == [0.0, 0.7, 0.0, 0.7, 0.7, 0.7]
    with pytest.raises(ValueError):
        vco._band_inputs(64, 0.7)


def test_decks_give_the_drivers_their_own_supplies():
    table = (vco.spice.BENCH / "vco.sp").read_text()
    supply = (vco.spice.BENCH / "vco_supply.sp").read_text()
    assert "Xen 0 vlogic enable_b enable_d" in table and "Xband0 0 vband band0_b band0" in table
    assert "Blogic vlogic 0" in supply and "Bband vband 0" in supply


def fake_ngspice(monkeypatch, log, returncode=0):
    """ngspice replaced by a process that prints log and exits with returncode."""
    real = vco.subprocess.Popen

    def popen(arguments, cwd, stdout, stderr):
        script = f"import sys; sys.stdout.write({log!r}); sys.exit({returncode})"
        return real(["python3", "-c", script], cwd=cwd, stdout=stdout, stderr=stderr)

    monkeypatch.setattr(vco.subprocess, "Popen", popen)


def test_run_accepts_its_own_stop(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(done) > 0.5\nrun simulation interrupted\nrun_done = 1\n")
    values, _, _ = vco._run("vco.sp", tmp_path, "deck", {"stop": 1e-9})
    assert values["run_done"] == 1


@pytest.mark.parametrize("log", [
    "run_done = 1\n",
    "run simulation interrupted\nrun_done = 1\n",
    "1 : condition met: stop  when v(done) > 0.5\nrun simulation interrupted\n",
    "1 : condition met: stop  when v(done) > 0.5\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nrun_done = 1\n",
])
def test_run_without_its_stop_or_with_a_fault_fails(monkeypatch, tmp_path, log):
    fake_ngspice(monkeypatch, log)
    with pytest.raises(SimulationError):
        vco._run("vco.sp", tmp_path, "deck", {"stop": 1e-9})


def test_run_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(done) > 0.5\nrun_done = 1\n", returncode=1)
    with pytest.raises(SimulationError):
        vco._run("vco.sp", tmp_path, "deck", {"stop": 1e-9})


# the input cell's load in the vco decks

def _subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S):
        words = match.group(2).split()
        ports = [word for word in words if "=" not in word]
        defaults = dict(word.split("=") for word in words if "=" in word)
        blocks[match.group(1)] = (ports, defaults, match.group(3).splitlines())
    return blocks


def _gate_fins(blocks, name, port, params):
    """nmos and pmos fins whose gates hang on port of subcircuit name, through every level."""
    ports, defaults, lines = blocks[name]
    values = {**defaults, **params}
    fins = {"nmos": 0, "pmos": 0}
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0][0] in "Nn" and words[2] == port:
            count = re.search(r"nfin=\{?(\w+)\}?", line).group(1)
            fins[words[5][:4]] += int(values.get(count, count))
        elif words[0][0] in "Xx" and port in words[1:]:
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes[-1]
            inner = dict(word.split("=") for word in words[1:] if "=" in word)
            for node, child_port in zip(nodes[:-1], blocks[child][0]):
                if node == port:
                    for kind, value in _gate_fins(blocks, child, child_port, inner).items():
                        fins[kind] += value
    return fins


def test_vco_decks_carry_the_gates_that_the_input_cell_drives_in_lz_mmd():
    blocks = _subcircuits((ROOT / "spice" / "lz_mmd.sp").read_text())
    ports, _, lines = blocks["lz_mmd"]
    assert any(line.split()[-1] == "lz_mmd_input" for line in lines if line.strip())
    # q1_0 gates of lz_mmd outside its input cell
    inside = {"X0"}
    others = "\n".join(line for line in lines if line.split()[:1] and line.split()[0] not in inside)
    blocks["rest"] = (["q1_0"], {}, others.splitlines())
    expected = _gate_fins(blocks, "rest", "q1_0", {})
    assert expected["nmos"] > 0 and expected["pmos"] > 0
    for deck in ("vco.sp", "vco_tuning.sp", "vco_supply.sp"):
        text = (ROOT / "bench" / deck).read_text()
        assert re.search(r"^Xdiv \S+ 0 out s0 q1_0 lz_mmd_input$", text, re.M), deck
        loads = {"nmos": 0, "pmos": 0}
        for line in text.splitlines():
            words = line.split()
            if words[:1] and words[0].startswith("N") and words[2] == "q1_0":
                loads[words[5][:4]] += int(re.search(r"nfin=(\d+)", line).group(1))
        assert loads == expected, deck


# slow input and drift

def test_slow_levels_span_the_output_with_vdd_half_in_the_middle():
    levels = vco.slow_levels(0.7)
    assert levels == pytest.approx([0.10, 0.35, 0.60])
    assert vco.slow_levels(0.665, 5)[2] == pytest.approx(0.3325)
    with pytest.raises(ValueError):
        vco.slow_levels(0.7, 1)


def test_slow_reach_known_answer():
    assert vco.slow_reach([4.5, 5.0, 6.0]) == pytest.approx(30.0)
    assert vco.slow_reach([4.0, 4.5, 5.0, 5.5, 7.0]) == pytest.approx(60.0)


@pytest.mark.parametrize("freqs", [[6.0, 5.0, 4.5], [4.5, 5.0], [4.5, 5.0, 5.5, 6.0], [4.5, np.nan, 6.0], []])
def test_slow_reach_garbled_raises(freqs):
    with pytest.raises(ValueError):
        vco.slow_reach(freqs)


def test_drift_span_picks_both_extremes_in_either_order():
    runs = {"nominal": (0.7, [4.0, 5.0, 6.0]), "cold": (0.7, [4.1, 5.2, 6.3]), "hot": (0.7, [3.9, 4.8, 5.7])}
    low, low_name, high, high_name = vco.drift_span(runs)
    assert (low, low_name, high, high_name) == (pytest.approx(-0.04), "hot", pytest.approx(0.04), "cold")
    swapped = {"nominal": runs["nominal"], "cold": runs["hot"], "hot": runs["cold"]}
    assert vco.drift_span(swapped)[1::2] == ("cold", "hot")
    with pytest.raises(ValueError):
        vco.drift_span({"cold": runs["cold"]})


def track_currents(gm=1.4e-6, gout=1.3e-7, offset=2e-3, step=0.01, low=0.1, high=0.6, hold=5e-11):
    mid = 0.35
    currents = {}
    for level, slow in (("low", low), ("mid", mid), ("high", high)):
        for name, delta in (("minus", -step), ("zero", 0.0), ("plus", step)):
            currents[f"{level}_{name}"] = gm * (delta - offset) - gout * (slow - mid)
    currents["hold_low"], currents["hold_high"] = hold, -2 * hold
    return currents


def test_track_figures_known_answer():
    figures = vco.track_figures(track_currents(), 0.01, 0.1, 0.6)
    assert figures["gm"] == pytest.approx(1.4e-6)
    assert figures["gm_low"] == pytest.approx(1.4e-6) and figures["gm_high"] == pytest.approx(1.4e-6)
    assert figures["gout"] == pytest.approx(1.3e-7)
    assert figures["offset"] == pytest.approx(2e-3)
    assert figures["hold"] == pytest.approx(1e-10)


def test_track_figures_sign_and_garbled_input():
    with pytest.raises(ValueError):
        vco.track_figures(track_currents(gm=-1.4e-6), 0.01, 0.1, 0.6)
    currents = track_currents()
    del currents["mid_zero"]
    with pytest.raises(ValueError):
        vco.track_figures(currents, 0.01, 0.1, 0.6)
    with pytest.raises(ValueError):
        vco.track_figures({**track_currents(), "hold_low": float("nan")}, 0.01, 0.1, 0.6)
    with pytest.raises(ValueError):
        vco.track_figures(track_currents(), 0.01, 0.6, 0.1)


def test_shifted_corner_replaces_temperature_and_supply(tmp_path):
    corner = Corner.local("tt", tmp_path / "tt")
    moved = vco.shifted(corner, tmp_path / "hot_low", temp=125, vdd=0.665)
    header = moved.header.read_text()
    assert ".temp 125\n" in header and ".param vdd=0.665\n" in header and "7nm_TT.pm" in header
    assert (moved.temp, moved.vdd, moved.process) == (125, 0.665, "tt")
    assert corner.header.read_text().count(".temp 25") == 1
    corner.header.write_text(corner.header.read_text() + ".temp 30\n")
    with pytest.raises(SimulationError):
        vco.shifted(corner, tmp_path / "twice", temp=-40)


def track_step_values():
    integrator = {"gm": 1.4e-6, "gout": 1.3e-7, "offset": 2e-3}
    span = vco.TRACK_TIMES["t_hold"] - vco.TRACK_TIMES["t_first"]
    # vslow centred 5 mV above vmid over the tracked span
    slope = (1.4e-6 * (0.040 - 2e-3) - 1.3e-7 * 0.005) / 13e-12
    start = vco.TRACK_TIMES["t_off"]
    values = {"reset_high": start + 0.6e-6, "reset_low": start + 0.9e-6,
              "slow_start": 0.355 - slope * span / 2, "slow_tracked": 0.355 + slope * span / 2,
              "vmid_tracked": 0.35, "slow_reset": 0.3506, "vmid_reset": 0.3501}
    values["slow_held"] = values["slow_tracked"] - 1e-6
    return integrator, values


def test_track_step_figures_known_answer():
    integrator, values = track_step_values()
    figures = vco.track_step_figures(values, integrator, 13e-12)
    assert figures["rate_ratio"] == pytest.approx(1.0)
    assert figures["hold_drift"] == pytest.approx(-1e-6)
    assert figures["reset_residue"] == pytest.approx(0.5e-3)
    assert vco.track_step_figures(values, integrator, 26e-12)["rate_ratio"] == pytest.approx(2.0)


def test_track_step_reset_time_is_the_slower_end():
    integrator, values = track_step_values()
    assert vco.track_step_figures(values, integrator, 13e-12)["reset_time"] == pytest.approx(0.9e-6)
    values["reset_high"], values["reset_low"] = values["reset_low"], values["reset_high"]
    figures = vco.track_step_figures(values, integrator, 13e-12)
    assert figures["reset_time"] == pytest.approx(0.9e-6)
    assert figures["reset_time_high"] == pytest.approx(0.9e-6) and figures["reset_time_low"] == pytest.approx(0.6e-6)


@pytest.mark.parametrize("name, value", [("slow_held", None), ("reset_low", None),
                                         ("reset_high", vco.TRACK_TIMES["t_release"] + 1e-9),
                                         ("reset_low", vco.TRACK_TIMES["t_off"])])
def test_track_step_figures_missing_or_late_reset_raise(name, value):
    integrator, values = track_step_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ValueError):
        vco.track_step_figures(values, integrator, 13e-12)
