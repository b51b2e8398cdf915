import math

import numpy as np
import pytest

from lizendo.pump import (MeasurementError, SenseOutside, _core_cycle, core_figures, icp_r2_error, mismatch_figures,
                          mismatch_netlist, pulse_widths, seed_figures, sense_decision, settling_time,
                          subckt_parameter, trim_cycle, trim_figures, worst_mismatch, zero_crossing)
from waves import ramp_edges, trapezoid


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


# filter value from the netlist

FILTER = """.subckt lz_lf vdd vss vctrl vtune preset vmid r2=3.75k c2=47p
+ c1=1.55p r3=3.7k
R2 vctrl n2 {r2*res_scale}
.ends lz_lf
"""


def test_subckt_parameter_known():
    assert subckt_parameter(FILTER, "lz_lf", "r2") == pytest.approx(3750.0)
    assert subckt_parameter(FILTER, "lz_lf", "c2") == pytest.approx(47e-12)
    assert subckt_parameter(FILTER, "lz_lf", "c1") == pytest.approx(1.55e-12)
    assert subckt_parameter(FILTER, "lz_lf", "r3") == pytest.approx(3700.0)


def test_subckt_parameter_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        subckt_parameter(FILTER, "lz_cp", "r2")
    with pytest.raises(MeasurementError):
        subckt_parameter(FILTER, "lz_lf", "r9")
    with pytest.raises(MeasurementError):
        subckt_parameter(FILTER.replace("3.75k", "abc"), "lz_lf", "r2")


# sense decision

def test_sense_decision_known():
    errors = [-2.0, -1.0, -0.5, 0.5, 1.0, 2.0]
    early = [True, True, True, False, False, False]
    assert sense_decision(errors, early) == pytest.approx(0.0)
    assert sense_decision(errors, [True, True, False, False, False, False]) == pytest.approx(-0.75)


def test_sense_decision_in_either_order():
    errors = [2.0, -1.0, 0.5, -2.0, 1.0, -0.5]
    early = [False, True, False, True, False, True]
    assert sense_decision(errors, early) == pytest.approx(0.0)
    assert sense_decision(errors[::-1], early[::-1]) == pytest.approx(0.0)


def test_sense_decision_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        sense_decision([-1.0, 0.0, 1.0], [True, False, True])
    with pytest.raises(MeasurementError):
        sense_decision([-1.0, 0.0, 1.0], [False, False, True])
    with pytest.raises(MeasurementError):
        sense_decision([-1.0, 0.0, 1.0], [True, True, True])
    with pytest.raises(MeasurementError):
        sense_decision([-1.0, 0.0], [True, False, False])
    with pytest.raises(MeasurementError):
        sense_decision([-1.0, 0.0, 1.0], [1.0, 0.0, 0.0])


# one cycle of the core transfer

def _core_record(error_ps, up_ps=20.0, dn_ps=20.0, extra_ref=False):
    t = np.arange(0, 3e-9, 0.5e-12)
    edge = 1e-9
    ref = [edge - error_ps * 1e-12] + ([edge + 0.3e-9] if extra_ref else [])
    start = max(edge, edge - error_ps * 1e-12)
    waves = {
        "ref_d": ramp_edges(t, ref, 0.1e-9),
        "div": ramp_edges(t, [edge], 1e-9),
        "up": ramp_edges(t, [edge - error_ps * 1e-12], up_ps * 1e-12 + max(error_ps, 0) * 1e-12),
        "dn": ramp_edges(t, [edge], dn_ps * 1e-12 + max(-error_ps, 0) * 1e-12),
        "early": np.full_like(t, 0.7 if error_ps < 0 else 0.0),
    }
    # 50 ua for 10 ps gives 0.5 fc
    waves["current"] = np.where((t >= start + 0.1e-9) & (t < start + 0.11e-9), 50e-6, 0.0)
    return t, waves, edge


def test_core_cycle_known():
    t, waves, edge = _core_record(3.0)
    cycle = _core_cycle(t, waves, edge, 0.35)
    assert cycle["error"] == pytest.approx(3.0, abs=0.01)
    assert cycle["charge"] == pytest.approx(0.5, rel=0.02)
    assert cycle["up"] == pytest.approx(23.0, abs=0.05)
    assert cycle["dn"] == pytest.approx(20.0, abs=0.05)
    assert not cycle["early"]
    t, waves, edge = _core_record(-3.0)
    cycle = _core_cycle(t, waves, edge, 0.35)
    assert cycle["error"] == pytest.approx(-3.0, abs=0.01)
    assert cycle["dn"] == pytest.approx(23.0, abs=0.05)
    assert cycle["early"]


def test_core_cycle_fails_on_a_false_edge():
    t, waves, edge = _core_record(3.0, extra_ref=True)
    with pytest.raises(MeasurementError):
        _core_cycle(t, waves, edge, 0.35)
    t, waves, edge = _core_record(3.0)
    waves["dn"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        _core_cycle(t, waves, edge, 0.35)


# figures of the core transfer

def _cycles(errors, gain=0.06, offset=1.5):
    return [{"error": e, "charge": gain * (e - offset), "early": e < offset + 0.2,
             "up": 20.0 + max(e, 0), "dn": 21.0 + max(-e, 0)} for e in errors]


def test_core_figures_known():
    figures = core_figures(_cycles([-8.0, -3.0, 2.0, 8.0]), _cycles([1.0, 1.5, 2.5]))
    assert figures["gain_fc_per_ps"] == pytest.approx(0.06)
    assert figures["offset_ps"] == pytest.approx(1.5)
    assert figures["charge_at_zero_fc"] == pytest.approx(-0.09)
    assert figures["decision_ps"] == pytest.approx(1.75)
    assert figures["reset_up_ps"] == pytest.approx(21.0)
    assert figures["reset_dn_ps"] == pytest.approx(21.0)
    figures = core_figures(_cycles([-8.0, -3.0, 2.0, 8.0]), [])
    assert figures["reset_up_ps"] == pytest.approx(22.0)
    figures = core_figures(_cycles([-8.0, -3.0, 2.0, 8.0]), _cycles([-0.5]))
    assert figures["reset_dn_ps"] == pytest.approx(21.5)
    figures = core_figures(_cycles([-8.0, -3.0, 3.0, 8.0], offset=-6.6), [])
    assert figures["offset_ps"] == pytest.approx(-6.6)
    assert figures["charge_at_zero_fc"] == pytest.approx(0.396)


def test_core_figures_in_either_order():
    forward = core_figures(_cycles([-8.0, -3.0, 2.0, 8.0]), _cycles([1.0, 2.5]))
    backward = core_figures(_cycles([8.0, 2.0, -3.0, -8.0]), _cycles([2.5, 1.0]))
    assert backward["offset_ps"] == pytest.approx(forward["offset_ps"])
    assert backward["decision_ps"] == pytest.approx(forward["decision_ps"])
    assert backward["reset_dn_ps"] == pytest.approx(forward["reset_dn_ps"])


def test_core_figures_reject_garbled_input():
    with pytest.raises(MeasurementError):
        core_figures(_cycles([3.0]), [])
    with pytest.raises(MeasurementError):
        core_figures(_cycles([3.0, 8.0]), [])
    falling = _cycles([-8.0, -3.0, 3.0, 8.0])
    for cycle in falling:
        cycle["charge"] = -cycle["charge"]
    with pytest.raises(MeasurementError):
        core_figures(falling, [])
    broken = _cycles([-8.0, -3.0, 3.0, 8.0])
    broken[1]["charge"] = float("nan")
    with pytest.raises(MeasurementError):
        core_figures(broken, [])


# one cycle of the trim steps

def _trim_record(ref_ps, div_ps, glitch=0.0, extra_divt=False, late_clock=False):
    t = np.arange(0, 2e-9, 0.5e-12)
    edge = 1e-9
    divt = [edge + div_ps * 1e-12] + ([edge + 0.4e-9] if extra_divt else [])
    clock = edge + (ref_ps - 5 if late_clock else ref_ps + 60) * 1e-12
    waves = {
        "ref_d": ramp_edges(t, [edge], 1e-9, rise=5e-12),
        "div": ramp_edges(t, [edge], 1e-9, rise=20e-12),
        "reft": ramp_edges(t, [edge + ref_ps * 1e-12], 0.2e-9, rise=10e-12),
        "divt": ramp_edges(t, divt, 0.2e-9, rise=10e-12),
        "ck": ramp_edges(t, [clock], 0.2e-9),
        "up": ramp_edges(t, [edge + 20e-12], 20e-12, rise=5e-12),
        "dn": ramp_edges(t, [edge + 20e-12], 20e-12, rise=5e-12),
    }
    waves["divt"] = waves["divt"] + glitch * ((t > edge - 0.3e-9) & (t < edge - 0.29e-9))
    return t, waves, edge


def test_trim_cycle_known():
    t, waves, edge = _trim_record(30.0, 20.0)
    assert trim_cycle(t, waves, edge, 0.7)["skew"] == pytest.approx(10.0, abs=0.02)
    t, waves, edge = _trim_record(40.0, 20.0)
    assert trim_cycle(t, waves, edge, 0.7)["skew"] == pytest.approx(20.0, abs=0.02)
    t, waves, edge = _trim_record(20.0, 30.0)
    assert trim_cycle(t, waves, edge, 0.7)["skew"] == pytest.approx(-10.0, abs=0.02)
    t, waves, edge = _trim_record(30.0, 20.0, glitch=0.03)
    assert trim_cycle(t, waves, edge, 0.7)["glitch"] == pytest.approx(0.03, abs=1e-6)


def test_trim_cycle_fails_on_an_odd_event():
    for record in (_trim_record(30.0, 20.0, extra_divt=True), _trim_record(30.0, 20.0, late_clock=True),
                   _trim_record(30.0, 20.0, glitch=0.2), _trim_record(-5.0, 20.0)):
        with pytest.raises(MeasurementError):
            trim_cycle(*record, 0.7)
    t, waves, edge = _trim_record(30.0, 20.0)
    waves["dn"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        trim_cycle(t, waves, edge, 0.7)
    t, waves, edge = _trim_record(30.0, 20.0)
    del waves["divt"]
    with pytest.raises(MeasurementError):
        trim_cycle(t, waves, edge, 0.7)


# figures of the sense trim

def test_trim_figures_known():
    skews = 40.0 + 0.4 * np.arange(32)
    figures = trim_figures(0.2, 0.6, skews)
    assert figures["decisions_ps"][16] == pytest.approx(0.2)
    assert figures["decisions_ps"][0] == pytest.approx(-6.2)
    assert figures["largest_step_ps"] == pytest.approx(0.4)
    assert figures["smallest_step_ps"] == pytest.approx(0.4)
    assert figures["range_below_ps"] == pytest.approx(6.4)
    assert figures["range_above_ps"] == pytest.approx(6.0)
    assert figures["untrimmed_ps"] == pytest.approx(-0.4)
    assert figures["best_code"] == 17
    assert figures["trimmed_ps"] == pytest.approx(0.0, abs=1e-9)
    figures = trim_figures(0.2, -0.6, skews)
    assert figures["best_code"] == 14
    assert figures["trimmed_ps"] == pytest.approx(0.0, abs=1e-9)


def test_trim_figures_find_the_worst_step_in_either_order():
    for where in (3, 28):
        skews = 40.0 + 0.4 * np.arange(32)
        skews[where + 1:] += 0.5
        figures = trim_figures(0.0, 0.0, skews)
        assert figures["largest_step_ps"] == pytest.approx(0.9)
        assert figures["smallest_step_ps"] == pytest.approx(0.4)
        skews = 40.0 + 0.4 * np.arange(32)
        skews[where + 1:] -= 0.6
        assert trim_figures(0.0, 0.0, skews)["smallest_step_ps"] == pytest.approx(-0.2)


def test_trim_figures_show_a_swapped_trim():
    figures = trim_figures(0.0, 0.0, 40.0 - 0.4 * np.arange(32))
    assert figures["smallest_step_ps"] == pytest.approx(-0.4)
    assert figures["range_below_ps"] == pytest.approx(-6.4)


def test_trim_figures_reject_garbled_input():
    with pytest.raises(MeasurementError):
        trim_figures(0.0, 0.0, np.arange(31.0))
    with pytest.raises(MeasurementError):
        trim_figures(0.0, 0.0, np.arange(64.0).reshape(2, 32))
    skews = np.arange(32.0)
    skews[5] = np.nan
    with pytest.raises(MeasurementError):
        trim_figures(0.0, 0.0, skews)
    with pytest.raises(MeasurementError):
        trim_figures(float("nan"), 0.0, np.arange(32.0))


# threshold mismatch

BLOCKS = """.subckt lz_a vdd vss in out
Na1 out in vss vss nmos_rvt l=20n nfin=1 $ minimum
Na2 out in vdd vdd pmos_rvt l=20n nfin=2
Ra out vss 1k
.ends lz_a
.subckt lz_b vdd vss in out
Nb1 out in vss vss nmos_rvt l=20n nfin=1
.ends lz_b
.subckt lz_c vdd vss in out
Nc1 out in vss vss nmos_rvt l=20n nfin=1
.ends lz_c
"""


def test_mismatch_netlist_known():
    text, drawn = mismatch_netlist(BLOCKS, 7, 0.01, ("lz_a", "lz_b"))
    expected = np.random.default_rng(7).normal(0.0, 0.01, 3)
    assert [device for _, device, _ in drawn] == ["Na1", "Na2", "Nb1"]
    assert [offset for _, _, offset in drawn] == pytest.approx(expected)
    lines = text.splitlines()
    assert lines[1] == f"Na1 out in vss vss nmos_rvt l=20n nfin=1 delvtrand={expected[0]:.6f} $ minimum"
    assert lines[2].endswith(f"delvtrand={expected[1]:.6f}")
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[10]
    _, double = mismatch_netlist(BLOCKS, 7, 0.02, ("lz_a", "lz_b"))
    assert [offset for _, _, offset in double] == pytest.approx(2 * expected)
    _, again = mismatch_netlist(BLOCKS, 7, 0.01, ("lz_a", "lz_b"))
    _, other = mismatch_netlist(BLOCKS, 8, 0.01, ("lz_a", "lz_b"))
    assert again == drawn
    assert [offset for _, _, offset in other] != [offset for _, _, offset in drawn]


def test_mismatch_netlist_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        mismatch_netlist(BLOCKS, 1, 0.01, ("lz_d",))
    with pytest.raises(MeasurementError):
        mismatch_netlist(BLOCKS.replace(".ends lz_b\n", ""), 1, 0.01, ("lz_b",))
    with pytest.raises(MeasurementError):
        mismatch_netlist(BLOCKS.replace("nfin=1 $", "nfin=1 delvtrand=0.01 $"), 1, 0.01, ("lz_a",))
    with pytest.raises(MeasurementError):
        mismatch_netlist(".subckt lz_e a b\nR1 a b 1k\n.ends lz_e\n", 1, 0.01, ("lz_e",))


def test_mismatch_figures_known():
    figures = mismatch_figures([0.5, 0.5, 0.5], [1.5, 2.5, 3.5])
    assert figures["offsets_ps"] == pytest.approx([1.0, 2.0, 3.0])
    assert figures["offset_mean_ps"] == pytest.approx(2.0)
    assert figures["offset_sigma_ps"] == pytest.approx(1.0)
    assert figures["balance_sigma_ps"] == pytest.approx(0.0)
    assert figures["decision_sigma_ps"] == pytest.approx(1.0)
    figures = mismatch_figures([1.0, 3.0], [0.0, 0.0])
    assert figures["offset_mean_ps"] == pytest.approx(-2.0)
    assert figures["offset_sigma_ps"] == pytest.approx(math.sqrt(2))
    backward = mismatch_figures([0.5, 0.5, 0.5], [3.5, 2.5, 1.5])
    assert backward["offset_sigma_ps"] == pytest.approx(1.0)


def test_mismatch_figures_reject_garbled_input():
    with pytest.raises(MeasurementError):
        mismatch_figures([0.0], [1.0])
    with pytest.raises(MeasurementError):
        mismatch_figures([0.0, 1.0], [1.0])
    with pytest.raises(MeasurementError):
        mismatch_figures([0.0, float("nan")], [1.0, 2.0])


def test_icp_r2_error_against_the_design_product():
    assert icp_r2_error(50e-6 * 3.75e3, 3.75e3) == pytest.approx(0.0, abs=1e-9)
    assert icp_r2_error(100e-6 * 3.75e3, 3.75e3) == pytest.approx(100.0)
    assert icp_r2_error(47.5e-6 * 3.75e3, 3.75e3) == pytest.approx(-5.0)
    # a product on a scaled resistor is judged against the nominal one
    assert icp_r2_error(50e-6 * 3.75e3 * 1.2, 3.75e3) == pytest.approx(20.0)


@pytest.mark.parametrize("icp_r2, r2", [(0.0, 3.75e3), (-0.19, 3.75e3), (0.19, 0.0), (float("nan"), 3.75e3)])
def test_icp_r2_error_refuses_a_missing_product(icp_r2, r2):
    with pytest.raises(MeasurementError):
        icp_r2_error(icp_r2, r2)


def _seed_cycles(charge_error, steps, gain=0.06, balance=-0.8, decision=0.3):
    first = {"error": charge_error, "charge": gain * (charge_error - balance), "early": charge_error < decision,
             "up": 20.0, "dn": 22.0}
    sense = [{"error": e, "charge": 0.0, "early": e < decision, "up": 20.0 + abs(e), "dn": 21.0 + abs(e)}
             for e in steps]
    return [first] + sense


def test_seed_figures_known():
    steps = [0.5 * k - 1.75 for k in range(8)]
    figures = seed_figures(_seed_cycles(0.5, steps), 0.06, len(steps))
    assert figures["offset_ps"] == pytest.approx(-0.8)
    assert figures["charge_at_zero_fc"] == pytest.approx(0.048)
    assert figures["decision_ps"] == pytest.approx(0.5)
    assert figures["reset_up_ps"] == pytest.approx(20.25)
    assert figures["reset_dn_ps"] == pytest.approx(21.25)

    # a gain off by two moves the balance by the whole charge error, a swapped sign puts it on the other side
    wrong = seed_figures(_seed_cycles(0.5, steps), 0.12, len(steps))
    assert wrong["offset_ps"] == pytest.approx(-0.15)
    swapped = seed_figures(_seed_cycles(0.5, steps, balance=0.8), 0.06, len(steps))
    assert swapped["offset_ps"] == pytest.approx(0.8)
    late = seed_figures(_seed_cycles(0.5, steps, decision=-1.1), 0.06, len(steps))
    assert late["decision_ps"] == pytest.approx(-1.0)


def test_seed_figures_in_either_order():
    steps = [0.5 * k - 1.75 for k in range(8)]
    forward = seed_figures(_seed_cycles(0.5, steps), 0.06, len(steps))
    backward = seed_figures(_seed_cycles(0.5, steps[::-1]), 0.06, len(steps))
    assert backward == pytest.approx(forward)


def test_seed_figures_outside_the_steps():
    steps = [0.5 * k - 1.75 for k in range(8)]
    with pytest.raises(SenseOutside) as above:
        seed_figures(_seed_cycles(0.5, steps, decision=3.0), 0.06, len(steps))
    assert above.value.above
    with pytest.raises(SenseOutside) as below:
        seed_figures(_seed_cycles(0.5, steps, decision=-3.0), 0.06, len(steps))
    assert not below.value.above


def test_seed_figures_reject_garbled_input():
    steps = [0.5 * k - 1.75 for k in range(8)]
    cycles = _seed_cycles(0.5, steps)
    with pytest.raises(MeasurementError):
        seed_figures(cycles, 0.0, len(steps))
    with pytest.raises(MeasurementError):
        seed_figures(cycles, float("nan"), len(steps))
    with pytest.raises(MeasurementError):
        seed_figures(cycles[:3], 0.06, len(steps))
    with pytest.raises(MeasurementError):
        seed_figures(cycles, 0.06, 1)
    with pytest.raises(MeasurementError):
        seed_figures([dict(cycles[0], charge=float("nan"))] + cycles[1:], 0.06, len(steps))
    with pytest.raises(MeasurementError):
        seed_figures([dict(cycle, early=not cycle["early"]) if k == 3 else cycle
                      for k, cycle in enumerate(cycles)], 0.06, len(steps))
