import numpy as np


class MeasurementError(ValueError):
    pass


def series(t, v, strict=False):
    """Time and value as float arrays, checked for shape, finite samples and time order.

    ngspice repeats the time point of a breakpoint, so a repeated time is
    accepted unless strict is set.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a nan or inf")
    if strict and np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase at every point")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def _interpolate(t, v, level, rising, above):
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = series(t, v)
    return _interpolate(t, v, level, rising, v > level)


def strict_crossings(t, v, level, rising=True):
    """As crossings, for a record whose time increases at every point.

    A sample exactly at level counts as above it. A waveform that only
    touches the level then gives a rising and a falling crossing.
    """
    t, v = series(t, v, strict=True)
    return _interpolate(t, v, level, rising, v >= level)


def charge(t, i, start, stop):
    """Integral of a current between two instants inside the record."""
    t, i = series(t, i)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} is not inside the record")

    # interior samples are used as they are, because np.interp returns the later
    # value at a repeated time point
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.trapezoid(values, times))


def pwl(points, time="{:.6e}", value="{}"):
    """Time and value pairs of a pwl source, each written with its format."""
    return " ".join(f"{time.format(t)} {value.format(v)}" for t, v in points)
