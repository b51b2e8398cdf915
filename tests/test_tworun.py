import numpy as np
import pytest

from lizendo import lock, loop, spice, transistor
from lizendo.lock import MeasurementError

VDD = 0.7


def square(time, edges, width):
    """0 to VDD pulses of width starting at each edge, with 2 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.interp(time, [edge, edge + 2e-12, edge + width, edge + width + 2e-12], [0, VDD, VDD, 0],
                          left=0, right=0)
    return wave


def start(**changes):
    values = dict(band=30, nint=10, frac=1, modulus=5, acc0=0, gain_word=256 * 12, code_limit=400,
                  icp_code=0, vctrl=0.35, vn2=0.35, vtune=0.35, step_ps=20.0, length=150e-9)
    values.update(changes)
    return transistor.Start(**values)


def test_state_file_round_trip(tmp_path):
    nodes = {"xcore.xlf.n2": 0.3367123, "vdd": 0.7, "xcore.xvco.n1": -0.0012}
    transistor.write_state(tmp_path / "state.ic", nodes)
    assert transistor.read_state(tmp_path / "state.ic") == pytest.approx(nodes, abs=1e-7)


def test_state_file_reads_what_wrnodev_writes(tmp_path):
    (tmp_path / "state.ic").write_text("* Intermediate Transient Solution\n* Circuit: loop\n"
                                       ".ic v(vdd) = 0.735\n.ic v(XCORE.XLF.N2) = 0.34112\n")
    assert transistor.read_state(tmp_path / "state.ic") == {"vdd": 0.735, "xcore.xlf.n2": 0.34112}


def test_state_file_missing_garbled_or_empty_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        transistor.read_state(tmp_path / "none.ic")
    (tmp_path / "bad.ic").write_text(".ic v(vdd) = 0.7\n.ic v(div) = nan\n")
    with pytest.raises(spice.SimulationError):
        transistor.read_state(tmp_path / "bad.ic")
    (tmp_path / "garbled.ic").write_text(".ic v(vdd) 0.7\n")
    with pytest.raises(spice.SimulationError):
        transistor.read_state(tmp_path / "garbled.ic")
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(spice.SimulationError):
        transistor.read_state(tmp_path / "empty.ic")


def test_resumed_nodes_take_the_ring_from_the_free_run():
    settled = {"vdd": 0.7, "xcore.xlf.n2": 0.34, "xcore.vctrl": 0.35, "div": 0.0, "xcore.ring": 0.7, "boot_rst_n": 1.0,
               "xcore.theta": 12.5, "xcore.freq": 5.1, "xcore.divb": 0.7, "clk_out": 0.0}
    free = {"vdd": 0.69, "div": 0.7, "xcore.ring": 0.1, "clk_out": 0.6, "xcore.xvco.n1": 0.2,
            "xcore.xmmd.q1b2": 0.5, "xcore.xpfd.a": 0.3, "xcore.vtune": 0.2}
    nodes = transistor.resumed_nodes(settled, free)
    assert nodes == {"vdd": 0.7, "xcore.xlf.n2": 0.34, "xcore.vctrl": 0.35, "div": 0.7, "xcore.ring": 0.1,
                     "clk_out": 0.6, "xcore.xvco.n1": 0.2, "xcore.xmmd.q1b2": 0.5}


def test_resumed_nodes_without_ring_or_filter_fail():
    settled = {"xcore.xlf.n2": 0.34}
    with pytest.raises(spice.SimulationError):
        transistor.resumed_nodes(settled, {"div": 0.7, "xcore.ring": 0.1, "clk_out": 0.6})
    with pytest.raises(spice.SimulationError):
        transistor.resumed_nodes({"vdd": 0.7}, {"div": 0.7, "xcore.ring": 0.1, "clk_out": 0.6,
                                                "xcore.xvco.n1": 0.2, "xcore.xmmd.a": 0.1})


def test_held_driver_forces_its_level():
    assert transistor.held_driver("enable", 1)[0] == "ah_enable [enable_d hold] enable_h hold_or"
    assert transistor.held_driver("preset", 0)[0] == "ah_preset [preset_d hold_n] preset_h hold_and"
    with pytest.raises(spice.SimulationError):
        transistor.held_driver("dtc0", None)


def test_state_at_interpolates():
    time = np.array([0.0, 1e-12, 2e-12])
    assert transistor.state_at(time, {"a": np.array([0.0, 0.7, 0.7])}, 0.5e-12) == {"a": pytest.approx(0.35)}
    with pytest.raises(spice.SimulationError):
        transistor.state_at(time, {"a": np.zeros(3)}, 3e-12)


def test_read_transient(tmp_path):
    text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(div)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n"
            " 0\t0.0\n\t0.1\n\t1e-3\n 1\t1e-12\n\t0.6\n\t2e-3\n")
    (tmp_path / "free.raw").write_text(text)
    time, nodes = transistor.read_transient(tmp_path / "free.raw")
    assert time.tolist() == [0.0, 1e-12]
    assert list(nodes) == ["div"] and nodes["div"].tolist() == [0.1, 0.6]
    (tmp_path / "short.raw").write_text(text.replace("\t2e-3\n", ""))
    with pytest.raises(spice.SimulationError):
        transistor.read_transient(tmp_path / "short.raw")
    with pytest.raises(spice.SimulationError):
        transistor.read_transient(tmp_path / "missing.raw")


def free_wave(ring_period, ratios, start=0.3e-9):
    """Ring and divider edges of a free run: div rises on every ratio-th ring edge."""
    ring_edges = start + ring_period * np.arange(sum(ratios) + 1)
    div_edges = ring_edges[np.cumsum([0] + list(ratios))] + 30e-12
    time = np.arange(0, ring_edges[-1] + 0.2e-9, 0.5e-12)
    return time, {"xcore.ring": square(time, ring_edges, ring_period / 2),
                  "div": square(time, div_edges, 4 * ring_period)}, div_edges


def test_matching_instant_lies_ahead_of_a_settled_edge_by_the_remaining_time():
    period = 1 / 5.1e9
    time, nodes, div_edges = free_wave(period, [8, 10, 10, 10, 10])
    instant, frequency, counts = transistor.matching_instant(time, nodes, VDD, 0.7e-9, 10)
    assert counts.tolist() == [8, 10, 10, 10, 10]
    assert instant == pytest.approx(div_edges[-1] + 1e-12 - 0.7e-9, abs=0.05e-12)
    assert frequency == pytest.approx(5.1e9, rel=1e-4)


def test_matching_instant_needs_two_periods_at_the_ratio():
    period = 1 / 5.1e9
    time, nodes, _ = free_wave(period, [8, 10, 11, 10, 11])
    with pytest.raises(MeasurementError):
        transistor.matching_instant(time, nodes, VDD, 0.7e-9, 10)


def test_next_edge_of_the_behavioural_divider():
    core = transistor.SettleCore(vdd=VDD, f0=5.1e9, v0=0.35, k1=2e9, k2=0, k3=0, nint=10)
    rate = 5.1e9 / 10
    time = np.arange(0, 12e-9, 1e-12)
    psi = core.phase0 + rate * time
    theta = psi - transistor.FREF * time - core.phase0
    edges = (np.arange(1, 8) - core.phase0) / rate + 8e-12
    wave = {"xcore.theta": theta, "div": square(time, edges, 0.9e-9), "xcore.freq": np.full_like(time, 5.1),
            "xcore.m0": np.zeros_like(time), "xcore.m1": np.ones_like(time), "xcore.m2": np.zeros_like(time)}
    ahead, delay, ratio = transistor.next_edge(time, wave, VDD, core)
    assert ratio == 10
    assert delay == pytest.approx(8e-12 + 1e-12, abs=0.6e-12)
    following = edges[edges > time[-1]][0]
    assert ahead == pytest.approx(following - time[-1] + 1e-12, abs=0.6e-12)


def test_settle_core_text_names_the_nodes_the_deck_reads():
    core = transistor.SettleCore(vdd=VDD, f0=5.1e9, v0=0.35, k1=2e9, k2=0, k3=0, nint=10)
    text = transistor.settle_core_text(core)
    for part in ("xlf vdd vss vctrl vtune", "xcp vdd", "xpfd vdd", "xdtc vdd", "xbias vdd",
                 "Nring vtune m0 m1 m2 divb freq theta", "lz_mmd_inv"):
        assert part in text
    assert "lz_vco" not in text and "lz_mmd " not in text
    assert "xcore.ring" not in transistor.saved_nodes(core) and "xcore.theta" in transistor.saved_nodes(core)
    assert transistor.saved_nodes() == transistor.SAVED
    # a 20 ps edge in a 1.96 ns period: tanh(sharp sin) runs from -0.8 to 0.8 in 20 ps
    rate = 5.1e9 / 10
    assert np.tanh(core.sharp * np.sin(2 * np.pi * rate * 10e-12)) == pytest.approx(0.8, abs=2e-3)
    slow = transistor.SettleCore(vdd=VDD, f0=5.1e9, v0=0.35, k1=2e9, k2=0, k3=0, nint=10, edge=40e-12)
    assert slow.sharp == pytest.approx(core.sharp / 2)


def test_carries_follow_the_accumulator():
    run = start(acc0=0, frac=1, modulus=5)
    assert [loop.carries(cycle, run) for cycle in range(6)] == [False, False, False, False, True, False]
    run = start(acc0=3, frac=2, modulus=5)
    assert [loop.carries(cycle, run) for cycle in range(4)] == [True, False, False, True]


def test_settling_end_avoids_the_carry():
    run = start(length=7.9e-9)
    cycle, stop = loop.settling_end(1e-9, run)
    assert cycle == 5 and stop == pytest.approx(1e-9 + 5 * 2e-9 + loop.END_AFTER_EDGE)
    cycle, _ = loop.settling_end(1e-9, start(length=5.9e-9))
    assert cycle == 5
    cycle, _ = loop.settling_end(1e-9, start(length=7.9e-9, acc0=1))
    assert cycle == 4


def levels(**bits):
    nodes = {name: 0.0 for name in ["enable", "preset"] + [f"band{k}" for k in range(6)]
             + [f"modsel{k}" for k in range(3)] + [f"dtc{k}" for k in range(9)] + ["icp0", "icp1"]
             + [f"trim{k}" for k in range(5)]}
    nodes.update({name: VDD * value for name, value in bits.items()})
    return nodes


def test_held_levels_read_and_check_the_logic():
    run = start(band=30, acc0=2, gain_word=256 * 12, code_limit=400)
    code = 24  # G (M - 1 - acc) = 12 * 2
    bits = {f"dtc{k}": (code >> k) & 1 for k in range(9)}
    nodes = levels(enable=1, band1=1, band2=1, band3=1, band4=1, modsel1=1, trim4=1, **bits)
    held = loop.held_levels(nodes, VDD, run, 256 * 12)
    assert held["enable"] == 1 and held["preset"] == 0 and held["trim4"] == 1 and held["dtc3"] == 1
    with pytest.raises(spice.SimulationError):
        loop.held_levels(nodes, VDD, start(band=30, acc0=1), 256 * 12)
    nodes["modsel0"] = 0.35
    with pytest.raises(spice.SimulationError):
        loop.held_levels(nodes, VDD, run, 256 * 12)
    del nodes["modsel0"]
    with pytest.raises(spice.SimulationError):
        loop.held_levels(nodes, VDD, run, 256 * 12)


def ten_cycle_wave(ratios, modsels):
    ring_period = 1 / 5.1e9
    time, wave, div_edges = free_wave(ring_period, ratios)
    for k in range(3):
        levels_at = [VDD * ((value >> k) & 1) for value in modsels]
        wave[f"modsel{k}"] = np.interp(time, div_edges[:len(modsels)] - 0.5e-9, levels_at)
    return time, wave, div_edges


def test_ten_cycles_counts_and_signs_from_a_step():
    ratios = [10, 10, 10, 11, 10, 10, 10, 10, 11, 10]
    time, wave, div_edges = ten_cycle_wave(ratios, [r - 8 for r in ratios])
    errors = np.array([20.0, 15.0, 11.0, 8.0, 6.0, 4.5, 3.0, 2.5, 1.5, 1.0])
    charges = -0.06 * errors
    figures = transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, charges)
    assert figures["cycle_check"] == 1 and figures["counts_right"] == 1 and figures["signs_judged"] == 8
    wrong = transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, -charges)
    assert wrong["cycle_check"] == 0 and wrong["signs_right"] == 0 and wrong["counts_right"] == 1


def test_ten_cycles_in_lock_judge_the_slope():
    ratios = [10, 10, 10, 11, 10, 10, 10, 10, 11, 10]
    time, wave, div_edges = ten_cycle_wave(ratios, [r - 8 for r in ratios])
    errors = np.array([-7.3, -7.4, -5.6, -3.6, -7.9, -6.3, -6.5, -4.2, -2.7, -6.5])
    # an offset of the rest point leaves every charge positive; the slope still shows the sign
    charges = 0.18 - 0.05 * (errors + 5.15)
    right = transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, charges, slope=-0.05)
    assert right["cycle_check"] == 1 and right["ten_cycle_slope_fc_per_ps"] == pytest.approx(-0.05)
    assert transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, -charges, slope=-0.05)["cycle_check"] == 0
    # half and twice the reference slope are the ends, in both orders
    assert transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, 0.3 * charges, slope=-0.05)["cycle_check"] == 0
    assert transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, charges, slope=-0.02)["cycle_check"] == 0
    assert transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, charges, slope=-0.12)["cycle_check"] == 0
    flat = transistor.ten_cycles(time, wave, VDD, div_edges[:11], np.full(10, -6.0), charges, slope=-0.05)
    assert flat["cycle_check"] == 0 and flat["ten_cycle_error_spread_ps"] == 0
    with pytest.raises(MeasurementError):
        transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, charges, slope=0.05)


def test_ten_cycles_wrong_count_or_nothing_judged_fails():
    ratios = [10, 10, 10, 11, 10, 10, 10, 10, 11, 10]
    time, wave, div_edges = ten_cycle_wave(ratios, [2] * 10)
    errors = np.full(10, 5.0)
    figures = transistor.ten_cycles(time, wave, VDD, div_edges[:11], errors, np.full(10, -0.3))
    assert figures["counts_right"] == 0 and figures["cycle_check"] == 0
    time, wave, div_edges = ten_cycle_wave(ratios, [r - 8 for r in ratios])
    quiet = transistor.ten_cycles(time, wave, VDD, div_edges[:11], np.full(10, 1.0), np.full(10, -0.1))
    assert quiet["signs_judged"] == 0 and quiet["cycle_check"] == 0
    with pytest.raises(MeasurementError):
        transistor.ten_cycles(time, wave, VDD, div_edges[:10], errors, np.full(10, 0.1))


def test_falling_edge_time():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = VDD - square(time, [0.3e-9, 0.8e-9, 1.3e-9, 1.6e-9], 0.1e-9)
    slow = np.interp(time, [0, 0.2e-9, 0.24e-9, 2e-9], [VDD, VDD, 0, 0])
    assert transistor.falling_edge(time, wave, VDD) == pytest.approx(0.8 * 2e-12, abs=0.1e-12)
    with pytest.raises(MeasurementError):
        transistor.falling_edge(time, slow, VDD)
