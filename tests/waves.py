import numpy as np


def ramp_edges(time, edges, width, vdd=0.7, rise=20e-12):
    """square wave with linear edges, high for width after each rising 50 % point"""
    wave = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - width) / rise + 0.5, 0, 1)
        wave += up - down
    return vdd * wave


def square(time, period, delay=0.0, rise=20e-12, vdd=0.7):
    """Trapezoid clock that crosses vdd/2 rising at delay + k * period."""
    phase = np.mod(time - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return vdd * (up - down)


def trapezoid(rise, fall, edge=20e-12, high=0.7, stop=2e-9, step=1e-12):
    """A pulse whose edges cross 50% at rise and fall."""
    t = np.arange(0, stop, step)
    v = np.interp(t, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, stop],
                  [0, 0, high, high, 0, 0])
    return t, v
