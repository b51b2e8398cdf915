import numpy as np

from .measure import MeasurementError, crossings, series


def phase_errors(ref_edges, div_edges, period):
    """Error of each reference edge against the nearest divider edge, in ps.

    Positive when the divider edge comes first (the oscillator is ahead).
    A reference edge with no divider edge within half a period is an error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasurementError("no edges to compare")
    if div_edges.size == 1:
        nearest = np.full_like(ref_edges, div_edges[0])
    else:
        index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
        before, after = div_edges[index - 1], div_edges[index]
        nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)
    error = ref_edges - nearest
    if np.any(np.abs(error) > period / 2):
        raise MeasurementError("a reference edge has no divider edge within half a period")
    return error * 1e12


def drop_false_edges(edges, period):
    """Edges with every one that follows a kept edge by less than half a period removed.

    Returns the kept edges and the number removed, which a run must report.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges")
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] >= period / 2:
            kept.append(edge)
    return np.array(kept), int(edges.size - len(kept))


def fractional_average(errors, modulus):
    """Moving mean over one fractional period (modulus cycles), one value per cycle."""
    errors = np.asarray(errors, dtype=float)
    if modulus < 1 or errors.size < modulus:
        raise MeasurementError("fewer cycles than one fractional period")
    kernel = np.ones(modulus) / modulus
    return np.convolve(errors, kernel, mode="valid")


def residue_peak_to_peak(errors, modulus):
    """Peak to peak (ps) over the fractional period of the error averaged at each place in it.

    errors are consecutive cycles; cycle k takes place k mod modulus, so the
    figure does not depend on where the span starts. Whole fractional
    periods only, at least four.
    """
    errors = np.asarray(errors, dtype=float)
    if modulus < 2 or errors.ndim != 1:
        raise MeasurementError("a residue needs a fractional channel and one error a cycle")
    periods = errors.size // modulus
    if periods < 4:
        raise MeasurementError(f"{errors.size} cycles hold fewer than four fractional periods")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not finite")
    pattern = errors[:periods * modulus].reshape(periods, modulus).mean(axis=0)
    return float(np.ptp(pattern))


def fit_tail(times, values, tau):
    """Least-squares a + b exp(-t/tau) with tau fixed; returns (a, b)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if tau <= 0 or not np.isfinite(tau):
        raise MeasurementError("the slow time constant must be positive")
    if times.size < 3 or times.shape != values.shape:
        raise MeasurementError("too few points to fit the tail")
    basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return final, amplitude


def lock_error(errors, modulus, period, tau, last=20):
    """Largest distance of the averaged error over the last cycles from the fitted final value.

    errors are per reference cycle (ps), period the reference period and tau
    the slow time constant of the loop (s). The tail fitted is the second
    half of the run, so a run cut off while it still drifts keeps a large
    distance between its last cycles and the extrapolated final value.
    """
    averaged = fractional_average(errors, modulus)
    if averaged.size < 2 * last:
        raise MeasurementError(f"run too short: {averaged.size} averaged cycles, need {2 * last}")
    times = np.arange(averaged.size) * period
    start = averaged.size // 2
    final, _ = fit_tail(times[start:], averaged[start:], tau)
    return float(np.max(np.abs(averaged[-last:] - final))), float(final)


def settling_cycle(errors, tolerance, final=0.0):
    """First cycle after which every error stays within tolerance of final."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no errors")
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        raise MeasurementError("the error has not settled by the end of the run")
    return int(outside[-1] + 1)


def step_agreement(model, transistors, step):
    """Largest difference of two step responses, in % of the step.

    Both are error sequences per reference cycle from the same start, and
    are compared over their common length.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    length = min(model.size, transistors.size)
    if length < 10:
        raise MeasurementError("fewer than ten cycles to compare")
    if step == 0:
        raise MeasurementError("the step must not be zero")
    difference = np.abs(model[:length] - transistors[:length])
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("a response holds a nan")
    return float(100 * np.max(difference) / abs(step))


def divider_counts(vco_edges, div_edges):
    """Oscillator rising edges in each divider period [div_k, div_k+1)."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise MeasurementError("fewer than two divider edges")
    index = np.searchsorted(vco_edges, div_edges)
    return np.diff(index)


def correction_signs(errors, charges, threshold):
    """For cycles whose error exceeds threshold (ps), whether the pump charge opposes it.

    A positive error (oscillator ahead) needs a negative charge, which lowers
    the control voltage. Returns a boolean per cycle judged.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasurementError("one charge per error is needed")
    judged = np.abs(errors) > threshold
    return np.sign(charges[judged]) == -np.sign(errors[judged])


def average_power(t, current, vdd, start, stop):
    """Mean supply power in mW over [start, stop] from the current drawn (A, positive into the circuit)."""
    t, current = series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError("power window lies outside the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few points in the power window")
    energy = np.trapezoid(current[inside], t[inside]) * vdd
    return float(energy / (t[inside][-1] - t[inside][0]) * 1e3)


def cycle_charges(edges, time, charge, period):
    """Net charge (fC) that enters the filter in each reference cycle.

    charge is the filter charge C1 v1 + C2 v2 + C3 v3 (C) along time. It is
    sampled a quarter period before each reference edge, where the pump is
    idle, so cycle k runs from before edge k to before edge k + 1.
    """
    edges = np.asarray(edges, dtype=float)
    time, charge = series(time, charge)
    samples = edges - period / 4
    if edges.size < 2 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasurementError("the reference edges do not lie inside the record")
    return np.diff(np.interp(samples, time, charge)) * 1e15


def charge_balance(errors, charges):
    """Slope (fC/ps) and zero crossing (ps) of a line through charge per cycle against error.

    The zero crossing is the error at which the filter charge stops moving,
    the loop's rest point. A flat or rising line has no rest point and fails.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size < 3:
        raise MeasurementError("one charge per error is needed, three or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an error or a charge is not finite")
    if np.ptp(errors) == 0:
        raise MeasurementError("the errors do not spread, so no slope can be fitted")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope >= 0:
        raise MeasurementError(f"charge rises with the error ({slope:.4g} fC/ps), so there is no rest point")
    return float(slope), float(-intercept / slope)


def mean_frequency(edges, start, stop):
    """Frequency (Hz) from the first to the last rising edge inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} edges inside the window, three or more needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def shortest_run(errors, modulus, period, tau, target, step=5):
    """Fewest reference cycles, in steps of step, after which lock_error stays under target.

    errors is a settled run that starts like the run to be sized (a model
    run, for example). The length returned is the first from which every
    longer prefix, up to the whole run, also meets the target, so a tail
    that crosses the target only on its way past the final value is not taken.
    """
    errors = np.asarray(errors, dtype=float)
    if target <= 0:
        raise MeasurementError("the target must be positive")
    lengths = list(range(modulus + 40, errors.size + 1, step))
    if not lengths:
        raise MeasurementError("the run is too short to size another")
    met = [lock_error(errors[:length], modulus, period, tau)[0] <= target for length in lengths]
    if not met[-1]:
        raise MeasurementError(f"the error does not settle within {target} ps in {errors.size} cycles")
    last_miss = max((k for k, ok in enumerate(met) if not ok), default=-1)
    return lengths[last_miss + 1]
