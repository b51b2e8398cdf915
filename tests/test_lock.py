import numpy as np
import pytest

from lizendo import lock
from lizendo.lock import MeasurementError

PERIOD = 2e-9


def test_phase_error_sign_and_size():
    ref = np.arange(10) * PERIOD + 1e-9
    # divider 20 ps ahead of the reference edge
    assert np.allclose(lock.phase_errors(ref, ref - 20e-12, PERIOD), 20.0)
    # divider 10 ps behind
    assert np.allclose(lock.phase_errors(ref, ref + 10e-12, PERIOD), -10.0)


def test_phase_error_missing_edge_fails():
    ref = np.arange(10) * PERIOD
    div = np.delete(ref, 5) + 5e-12
    div = np.concatenate([div[:5], div[5:]])
    with pytest.raises(MeasurementError):
        lock.phase_errors(ref[:8], np.array([0.0]), PERIOD)
    with pytest.raises(MeasurementError):
        lock.phase_errors([], div, PERIOD)


def test_fractional_average_removes_pattern():
    pattern = np.tile([0, 39.2, 78.4, 117.6, 156.8], 6) + 3.0
    averaged = lock.fractional_average(pattern, 5)
    assert np.allclose(averaged, 78.4 + 3.0)
    with pytest.raises(MeasurementError):
        lock.fractional_average([1, 2], 5)


def tail(step, tau, stop, period=PERIOD, final=0.0):
    times = np.arange(int(stop / period)) * period
    return final + step * np.exp(-times / tau)


def test_lock_error_settled_run_passes():
    tau = 88.9e-9
    errors = tail(50.0, tau, 440e-9, final=1.5)
    distance, final = lock.lock_error(errors, 5, PERIOD, tau)
    assert final == pytest.approx(1.5, abs=0.05)
    assert distance < 2.0


def test_lock_error_run_cut_at_250ns_fails():
    # the tail of design review R6: 50 ps, still 3 ps away at 250 ns
    tau = 250e-9 / np.log(50 / 3)
    errors = tail(50.0, tau, 250e-9)
    distance, _ = lock.lock_error(errors, 5, PERIOD, tau)
    assert distance > 2.0
    oldest = errors[-24:-19].mean()
    assert distance == pytest.approx(oldest, rel=0.05)


def test_lock_error_scales_with_step():
    tau = 60e-9
    small, _ = lock.lock_error(tail(20.0, tau, 200e-9), 5, PERIOD, tau)
    large, _ = lock.lock_error(tail(40.0, tau, 200e-9), 5, PERIOD, tau)
    assert large == pytest.approx(2 * small, rel=0.05)


def test_lock_error_rejects_short_or_bad():
    with pytest.raises(MeasurementError):
        lock.lock_error(np.zeros(30), 5, PERIOD, 50e-9)
    with pytest.raises(MeasurementError):
        lock.lock_error(np.zeros(200), 5, PERIOD, -1.0)


def test_settling_cycle():
    errors = np.array([20, 10, 5, 3, 1.5, 1.0, 0.5, 0.2])
    assert lock.settling_cycle(errors, 2.0) == 4
    assert lock.settling_cycle(errors[::-1][:4], 2.0) == 0
    with pytest.raises(MeasurementError):
        lock.settling_cycle(np.array([1.0, 5.0]), 2.0)


def test_step_agreement_in_both_orders():
    model = 20 * np.exp(-np.arange(50) / 10)
    transistors = model * 1.1
    forward = lock.step_agreement(model, transistors, 20)
    backward = lock.step_agreement(transistors, model, 20)
    assert forward == pytest.approx(10.0, rel=1e-6)
    assert backward == pytest.approx(forward)
    assert lock.step_agreement(model, model * 1.2, 20) == pytest.approx(2 * forward)
    with pytest.raises(MeasurementError):
        lock.step_agreement(model[:5], transistors[:5], 20)
    with pytest.raises(MeasurementError):
        lock.step_agreement(model, transistors, 0)


def test_divider_counts():
    vco = np.arange(200) * 196e-12
    div = vco[[0, 10, 20, 31, 41]]
    assert list(lock.divider_counts(vco, div)) == [10, 10, 11, 10]
    with pytest.raises(MeasurementError):
        lock.divider_counts(vco, div[:1])


def test_correction_signs():
    errors = np.array([20, -15, 0.1, 5])
    good = np.array([-3, 2, 5, -1])
    assert lock.correction_signs(errors, good, 1.0).all()
    swapped = -good
    assert not lock.correction_signs(errors, swapped, 1.0).any()
    with pytest.raises(MeasurementError):
        lock.correction_signs(errors, good[:3], 1.0)


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert lock.average_power(t, current, 0.7, 0, 5e-9) == pytest.approx(0.7, rel=0.01)
    assert lock.average_power(t, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1, rel=0.01)
    with pytest.raises(MeasurementError):
        lock.average_power(t, current, 0.7, 5e-9, 20e-9)


def test_drop_false_edges():
    edges = np.array([0.0, 2.0, 2.7, 4.0, 6.0, 6.1]) * 1e-9
    kept, dropped = lock.drop_false_edges(edges, PERIOD)
    assert dropped == 2
    assert np.allclose(kept, np.array([0.0, 2.0, 4.0, 6.0]) * 1e-9)
    clean, none = lock.drop_false_edges(np.arange(5) * PERIOD, PERIOD)
    assert none == 0 and clean.size == 5
    with pytest.raises(MeasurementError):
        lock.drop_false_edges([], PERIOD)


# filter charge and rest point

def test_cycle_charges_known_steps():
    time = np.linspace(0, 10 * PERIOD, 10001)
    # 0.5 fC lands on every reference edge
    edges = np.arange(1, 9) * PERIOD
    charge = 0.5e-15 * np.floor(time / PERIOD)
    charges = lock.cycle_charges(edges, time, charge, PERIOD)
    assert charges == pytest.approx(np.full(7, 0.5), abs=1e-6)
    with pytest.raises(MeasurementError):
        lock.cycle_charges(edges + 20 * PERIOD, time, charge, PERIOD)


def test_charge_balance_finds_the_rest_point():
    errors = np.array([-4.0, 0.0, 3.0, 9.0, 12.0])
    charges = -0.053 * (errors - 7.2)
    slope, rest = lock.charge_balance(errors, charges)
    assert slope == pytest.approx(-0.053)
    assert rest == pytest.approx(7.2)
    # the same points in another order give the same line
    slope, rest = lock.charge_balance(errors[::-1], charges[::-1])
    assert rest == pytest.approx(7.2)
    # a negative rest point keeps its sign
    assert lock.charge_balance(errors, -0.05 * (errors + 3.0))[1] == pytest.approx(-3.0)


def test_charge_balance_rejects_a_rising_line_and_garbage():
    errors = np.array([-4.0, 0.0, 3.0])
    with pytest.raises(MeasurementError):
        lock.charge_balance(errors, 0.05 * errors)
    with pytest.raises(MeasurementError):
        lock.charge_balance(errors, [0.1, np.nan, 0.2])
    with pytest.raises(MeasurementError):
        lock.charge_balance(errors, [0.1, 0.2])
    with pytest.raises(MeasurementError):
        lock.charge_balance([1.0, 1.0, 1.0], [0.1, 0.2, 0.3])


def test_mean_frequency_known_and_short():
    edges = np.arange(20) * 196.08e-12
    assert lock.mean_frequency(edges, 0, 1) == pytest.approx(5.1e9, rel=1e-4)
    assert lock.mean_frequency(edges, 1e-9, 2e-9) == pytest.approx(5.1e9, rel=1e-4)
    with pytest.raises(MeasurementError):
        lock.mean_frequency(edges, 5e-9, 6e-9)


def test_shortest_run_of_a_known_tail():
    tau = 150e-9
    errors = tail(-3.0, tau, 800e-9, final=-0.4)
    length = lock.shortest_run(errors, 5, PERIOD, tau, 1.5)
    assert lock.lock_error(errors[:length], 5, PERIOD, tau)[0] <= 1.5
    assert lock.lock_error(errors[:length - 5], 5, PERIOD, tau)[0] > 1.5
    # a larger tail needs a longer run, a looser target a shorter one
    assert lock.shortest_run(tail(-6.0, tau, 800e-9), 5, PERIOD, tau, 1.5) > length
    assert lock.shortest_run(errors, 5, PERIOD, tau, 3.0) < length


def test_shortest_run_that_never_settles_fails():
    errors = tail(-30.0, 1e-6, 300e-9)
    with pytest.raises(MeasurementError):
        lock.shortest_run(errors, 5, PERIOD, 1e-6, 1.0)
    with pytest.raises(MeasurementError):
        lock.shortest_run(errors, 5, PERIOD, 1e-6, 0.0)


def test_residue_of_a_known_pattern_from_any_start():
    pattern = np.array([0.0, 1.5, -0.5, 0.25, 0.75])
    errors = np.tile(pattern, 30) + 3.0
    assert lock.residue_peak_to_peak(errors, 5) == pytest.approx(2.0)
    assert lock.residue_peak_to_peak(errors[3:], 5) == pytest.approx(2.0)
    assert lock.residue_peak_to_peak(2 * errors, 5) == pytest.approx(4.0)
    # a step of 0.4 ps in every other use of the highest place counts by its mean
    dithered = errors + 0.4 * (np.arange(errors.size) % 10 == 1)
    assert lock.residue_peak_to_peak(dithered, 5) == pytest.approx(2.2)


def test_residue_rejects_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        lock.residue_peak_to_peak(np.zeros(19), 5)
    with pytest.raises(MeasurementError):
        lock.residue_peak_to_peak(np.zeros(50), 1)
    with pytest.raises(MeasurementError):
        lock.residue_peak_to_peak(np.array([0.0] * 24 + [np.nan]), 5)
