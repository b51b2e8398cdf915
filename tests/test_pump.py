import math

import numpy as np
import pytest

from lizendo.pump import (MeasurementError, _core_cycle, at_temperature, core_figures, decimate, edge_shape,
                          element_value, icp_r2_error, mismatch_figures, mismatch_netlist, next_sense, pulse_widths,
                          replay_points, seed_figures, sense_decision, settling_time, subckt_parameter, trim_cycle,
                          trim_figures, worst_mismatch, zero_crossing)
from lizendo.spice import Corner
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


def test_core_figures_take_widths_from_settled_cycles():
    charged = _cycles([-5.0, 5.0, 0.5])
    for cycle in charged[1:]:
        cycle["settled"] = True
    # the first cycle after preset is nearest zero here but runs wider, so it is passed over
    charged[0]["error"] = 0.1
    charged[0]["charge"] = 0.06 * (0.1 - 1.5)
    charged[0]["up"] = 99.0
    figures = core_figures(charged, [])
    assert figures["reset_up_ps"] == pytest.approx(20.5)
    assert figures["reset_dn_ps"] == pytest.approx(21.0)
    unmarked = core_figures(_cycles([0.1, 5.0]), [])
    assert unmarked["reset_up_ps"] == pytest.approx(20.1)


def test_core_figures_without_sense_locate_no_decision():
    figures = core_figures(_cycles([-5.0, 5.0]), [], sense=False)
    assert "decision_ps" not in figures
    assert figures["offset_ps"] == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        core_figures(_cycles([2.0, 5.0]), [])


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
    charge = {"error": charge_error, "charge": gain * (charge_error - balance), "early": charge_error < decision,
              "up": 20.6, "dn": 22.6}
    settled = {"error": 0.2, "charge": 0.0, "early": 0.2 < decision, "up": 20.0, "dn": 22.0}
    sense = [{"error": e, "charge": 0.0, "early": e < decision, "up": 20.0 + abs(e), "dn": 21.0 + abs(e)}
             for e in steps]
    return charge, settled, sense


def test_seed_figures_known():
    charge, settled, sense = _seed_cycles(0.5, [-0.7, 1.3, 0.05, 0.55])
    figures = seed_figures(charge, settled, sense, 0.06)
    assert figures["offset_ps"] == pytest.approx(-0.8)
    assert figures["charge_at_zero_fc"] == pytest.approx(0.048)
    assert figures["decision_ps"] == pytest.approx(0.3)
    assert figures["reset_up_ps"] == pytest.approx(20.0)
    assert figures["reset_dn_ps"] == pytest.approx(22.0)

    # a gain off by two moves the balance by the whole charge error, a swapped sign puts it on the other side
    assert seed_figures(charge, settled, sense, 0.12)["offset_ps"] == pytest.approx(-0.15)
    swapped = seed_figures(*_seed_cycles(0.5, [-0.7, 1.3, 0.3, 0.8], balance=0.8), 0.06)
    assert swapped["offset_ps"] == pytest.approx(0.8)
    late = seed_figures(*_seed_cycles(0.5, [-2.0, -1.5, -1.0, 0.0], decision=-1.1), 0.06)
    assert late["decision_ps"] == pytest.approx(-1.25)


def test_seed_figures_in_either_order():
    forward = seed_figures(*_seed_cycles(0.5, [-0.7, 0.3, 0.8, 1.3]), 0.06)
    backward = seed_figures(*_seed_cycles(0.5, [1.3, 0.8, 0.3, -0.7]), 0.06)
    assert backward == pytest.approx(forward)


def test_seed_figures_reject_garbled_input():
    charge, settled, sense = _seed_cycles(0.5, [-0.7, 1.3, 0.3, 0.8])
    with pytest.raises(MeasurementError):
        seed_figures(charge, settled, sense, 0.0)
    with pytest.raises(MeasurementError):
        seed_figures(charge, settled, sense, float("nan"))
    with pytest.raises(MeasurementError):
        seed_figures(charge, settled, sense[:1], 0.06)
    with pytest.raises(MeasurementError):
        seed_figures(dict(charge, charge=float("nan")), settled, sense, 0.06)
    # every step on one side leaves no decision, and a flip back is an odd event
    with pytest.raises(MeasurementError):
        seed_figures(*_seed_cycles(0.5, [-0.7, 1.3, 0.3, 0.8], decision=3.0), 0.06)
    with pytest.raises(MeasurementError):
        seed_figures(charge, settled, [dict(c, early=not c["early"]) if c["error"] == 1.3 else c for c in sense],
                     0.06)


# sense search

def _search(decision, centre, limit=12):
    observations = []
    for _ in range(limit):
        target = next_sense(observations, centre)
        if target is None:
            return observations
        observations.append((target, target < decision))
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("decision", [0.27, -0.6, 1.9, -3.4, 6.2])
def test_sense_search_brackets_the_decision(decision):
    observations = _search(decision, 0.0)
    early = max(error for error, flag in observations if flag)
    late = min(error for error, flag in observations if not flag)
    assert early < decision < late
    assert late - early <= 0.5 + 1e-9
    assert sense_decision([e for e, _ in observations], [f for _, f in observations]) == pytest.approx(
        decision, abs=0.25)


def test_sense_search_steps():
    assert next_sense([], 0.4) == pytest.approx(0.4)
    assert next_sense([(0.4, True)], 0.4) == pytest.approx(1.4)
    assert next_sense([(0.4, False)], 0.4) == pytest.approx(-0.6)
    assert next_sense([(0.4, True), (1.4, True)], 0.4) == pytest.approx(2.4)
    assert next_sense([(0.4, True), (1.4, True), (2.4, True)], 0.4) == pytest.approx(4.4)
    assert next_sense([(-0.1, True), (0.4, True), (0.9, True)], 0.4) == pytest.approx(1.9)
    assert next_sense([(0.4, True), (1.4, False)], 0.4) == pytest.approx(0.9)
    assert next_sense([(1.4, False), (0.4, True)], 0.4) == pytest.approx(0.9)
    assert next_sense([(0.4, True), (0.9, False)], 0.4) is None
    # steps land a few tens of fs from their targets
    assert next_sense([(0.42, True), (0.95, False)], 0.4) is None


def test_sense_search_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        next_sense([(0.4, False), (0.9, True)], 0.4)
    with pytest.raises(MeasurementError):
        next_sense([(float("nan"), True)], 0.4)


# recorded edges

def test_decimate_keeps_the_corners():
    t = np.linspace(0.0, 10.0, 101)
    v = np.interp(t, [0.0, 3.0, 4.0, 10.0], [0.0, 0.0, 1.0, 1.0])
    keep = decimate(t, v, 1e-6)
    assert t[keep] == pytest.approx([0.0, 3.0, 4.0, 10.0])
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) < 1e-6
    # a coarser tolerance drops a shallow bend but never the ends
    bend = v + 0.01 * np.sin(t)
    assert len(decimate(t, bend, 0.1)) < len(decimate(t, bend, 1e-4))
    assert decimate(t, bend, 0.1)[[0, -1]].tolist() == [0, 100]


def test_decimate_rejects_garbled_input():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        decimate(t, np.zeros(10), 1e-3)
    with pytest.raises(MeasurementError):
        decimate(t, np.zeros(11), 0.0)
    with pytest.raises(MeasurementError):
        decimate(t[::-1], np.zeros(11), 1e-3)


def test_edge_shape_is_timed_from_its_crossing():
    t = np.arange(0.0, 400e-12, 0.5e-12)
    v = ramp_edges(t, [200e-12], 1.0, rise=10e-12)
    offsets, values = edge_shape(t, v, 200e-12, 1e-3)
    assert np.interp(0.0, offsets, values) == pytest.approx(0.35, abs=1e-3)
    assert np.interp(-5e-12, offsets, values) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(5e-12, offsets, values) == pytest.approx(0.7, abs=1e-3)
    assert offsets[0] == pytest.approx(-40e-12) and offsets[-1] == pytest.approx(60e-12)
    assert len(offsets) < 10
    with pytest.raises(MeasurementError):
        edge_shape(t, v, 360e-12, 1e-3)


def test_replay_points_place_each_edge():
    rise = (np.array([-5e-12, 5e-12]), np.array([0.0, 0.7]))
    fall = (np.array([-5e-12, 5e-12]), np.array([0.7, 0.0]))
    points = replay_points([1e-9, 3e-9], 0.8e-9, rise, fall, 5e-9)
    times = [time for time, _ in points]
    assert times == pytest.approx([0, 0.995e-9, 1.005e-9, 1.795e-9, 1.805e-9, 2.995e-9, 3.005e-9, 3.795e-9,
                                   3.805e-9, 5e-9])
    assert np.interp(1e-9, times, [value for _, value in points]) == pytest.approx(0.35)
    assert np.interp(1.8e-9, times, [value for _, value in points]) == pytest.approx(0.35)
    with pytest.raises(MeasurementError):
        replay_points([1e-9, 1.5e-9], 0.8e-9, rise, fall, 5e-9)
    with pytest.raises(MeasurementError):
        replay_points([1e-9], 0.8e-9, rise, fall, 1.5e-9)


# values read from the netlist and the corner

def test_element_value_known():
    text = ".subckt lz_x a b\nRset a b {4.67k*res_scale} $ comment\nCn a b {1p*cap_scale}\n.ends lz_x\n"
    assert element_value(text, "lz_x", "rset") == pytest.approx(4.67e3)
    assert element_value(text, "lz_x", "Cn") == pytest.approx(1e-12)


def test_element_value_rejects_garbled_input():
    text = ".subckt lz_x a b\nRset a b {4.67k*res_scale}\nRfix a b 1k\n.ends lz_x\nRout a b {2k*res_scale}\n"
    with pytest.raises(MeasurementError):
        element_value(text, "lz_x", "rfix")
    with pytest.raises(MeasurementError):
        element_value(text, "lz_x", "rout")
    with pytest.raises(MeasurementError):
        element_value(text, "lz_y", "rset")


def test_at_temperature_rewrites_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n")
    corner = Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, header, tmp_path / "cells.spice", tmp_path)
    hot = at_temperature(corner, 125, tmp_path / "hot")
    assert hot.temp == 125.0 and hot.vdd == 0.7 and hot.name == "tt_125c"
    assert hot.header.read_text() == "* tt\n.include models.pm\n.temp 125\n.param vdd=0.7\n"
    assert header.read_text().count(".temp 25") == 1
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(MeasurementError):
        at_temperature(corner, 125, tmp_path / "none")
