import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise LoopError(f"{name} must be {'non-negative' if allow_zero else 'positive'}, got {value}")
    return value


@dataclass
class Filter:
    """Values of lz_lf before the corner scaling (ohm, farad)."""
    c1: float
    r2: float
    c2: float
    r3: float = 0.0
    c3: float = 0.0

    def __post_init__(self):
        for name in ("c1", "r2", "c2"):
            setattr(self, name, _positive(name, getattr(self, name)))
        for name in ("r3", "c3"):
            setattr(self, name, _positive(name, getattr(self, name), allow_zero=True))
        if (self.r3 == 0) != (self.c3 == 0):
            raise LoopError("r3 and c3 must both be zero or both be set")

    def scaled(self, res_scale, cap_scale):
        res_scale = _positive("res_scale", res_scale)
        cap_scale = _positive("cap_scale", cap_scale)
        return Filter(self.c1 * cap_scale, self.r2 * res_scale, self.c2 * cap_scale,
                      self.r3 * res_scale, self.c3 * cap_scale)

    def impedance(self, s):
        """Pump current to vtune: the shunt impedance at vctrl times the R3C3 divider."""
        y = s * self.c1 + 1 / (self.r2 + 1 / (s * self.c2))
        ripple = 1.0
        if self.c3 > 0:
            y = y + 1 / (self.r3 + 1 / (s * self.c3))
            ripple = 1 / (1 + s * self.r3 * self.c3)
        return ripple / y

    def as_params(self):
        return asdict(self)


@dataclass
class Loop:
    """Charge-pump loop: icp (A), kvco (Hz/V), divide ratio, filter, loop delay (s)."""
    icp: float
    kvco: float
    ratio: float
    filter: Filter
    delay: float = 1e-9

    def __post_init__(self):
        self.icp = _positive("icp", self.icp)
        self.kvco = _positive("kvco", self.kvco)
        self.ratio = _positive("ratio", self.ratio)
        self.delay = _positive("delay", self.delay, allow_zero=True)
        if not isinstance(self.filter, Filter):
            raise LoopError("filter must be a Filter")

    def open_loop(self, freq):
        """Phase-domain open-loop gain at freq (Hz)."""
        freq = np.asarray(freq, dtype=float)
        if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
            raise LoopError("frequencies must be positive")
        s = 2j * np.pi * freq
        return self.icp * self.kvco * self.filter.impedance(s) / (self.ratio * s) * np.exp(-s * self.delay)

    def closed_loop(self, freq):
        """Reference (and pump, divider) phase to output phase, normalised to 1 at dc."""
        gain = self.open_loop(freq)
        return gain / (1 + gain)

    def vco_transfer(self, freq):
        """Oscillator phase noise to output phase (high pass)."""
        return 1 / (1 + self.open_loop(freq))

    def pump_transfer(self, freq):
        """Pump noise current (A) to output phase (rad)."""
        return 2 * np.pi * self.ratio / self.icp * self.closed_loop(freq)

    def crossover(self):
        """Unity-gain frequency of the open loop (Hz)."""
        def excess(logf):
            return np.log(np.abs(self.open_loop(np.exp(logf))))
        grid = np.logspace(2, 11, 721)
        magnitude = np.abs(self.open_loop(grid))
        above = np.nonzero(magnitude >= 1)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise LoopError("no unity-gain crossing between 100 Hz and 100 GHz")
        k = above[-1]
        return float(np.exp(brentq(excess, np.log(grid[k]), np.log(grid[k + 1]), xtol=1e-12)))

    def phase_margin(self):
        """180 degrees plus the open-loop phase at crossover, unwrapped from 100 Hz."""
        fc = self.crossover()
        grid = np.logspace(2, np.log10(fc), 2001)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        return float(180 + np.degrees(phase[-1]))

    def bandwidth(self):
        """Highest frequency where the closed loop falls through -3 dB (Hz)."""
        level = 1 / math.sqrt(2)

        def excess(logf):
            return np.abs(self.closed_loop(np.exp(logf))) - level
        grid = np.logspace(2, 11, 721)
        magnitude = np.abs(self.closed_loop(grid))
        above = np.nonzero(magnitude >= level)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise LoopError("no -3 dB point of the closed loop between 100 Hz and 100 GHz")
        k = above[-1]
        return float(np.exp(brentq(excess, np.log(grid[k]), np.log(grid[k + 1]), xtol=1e-12)))

    def poles(self):
        """Closed-loop poles without the loop delay (1/s)."""
        from numpy.polynomial import polynomial as poly
        f = self.filter
        zero = [1, f.r2 * f.c2]
        ripple = [1, f.r3 * f.c3]
        # Y(s) = s (c1 zero ripple + c2 ripple + c3 zero) / (zero ripple)
        shunt = poly.polyadd(poly.polyadd(poly.polymul([f.c1], poly.polymul(zero, ripple)),
                                          poly.polymul([f.c2], ripple)), poly.polymul([f.c3], zero))
        # 1 + L = 0 with L = gain zero / (s^2 shunt)
        gain = self.icp * self.kvco / self.ratio
        characteristic = poly.polyadd(poly.polymul(shunt, [0, 0, 1]), poly.polymul([gain], zero))
        return np.roots(characteristic[::-1])

    def slow_time_constant(self):
        """Time constant of the slowest closed-loop pole, the tail of a phase step (s)."""
        return float(1 / np.min(-self.poles().real))

    def peaking_db(self):
        grid = np.logspace(4, 10, 1201)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    def figures(self):
        return {"crossover_mhz": self.crossover() / 1e6, "pm_deg": self.phase_margin(),
                "bw_mhz": self.bandwidth() / 1e6, "peaking_db": self.peaking_db()}


def choose_filter(icp, kvco, ratio, fref=500e6, crossover=5e6, cap_ratio=30.0,
                  pole_factor=22.0, c3_fraction=0.25):
    """Filter values that place the crossover at crossover (Hz) with the delay included.

    The zero and the C1 pole straddle the crossover by sqrt(1 + cap_ratio) either
    side, which is the most phase a C2/C1 of cap_ratio can give. R3C3 sits
    pole_factor above the crossover, and C3 is c3_fraction of C1 so that it loads
    the main filter little. R2 is then solved so that the gain is one at
    crossover with half a reference period of delay.
    """
    icp = _positive("icp", icp)
    kvco = _positive("kvco", kvco)
    ratio = _positive("ratio", ratio)
    fref = _positive("fref", fref)
    crossover = _positive("crossover", crossover)
    cap_ratio = _positive("cap_ratio", cap_ratio)
    pole_factor = _positive("pole_factor", pole_factor)
    c3_fraction = _positive("c3_fraction", c3_fraction)

    wc = 2 * np.pi * crossover
    zero_tau = math.sqrt(1 + cap_ratio) / wc
    ripple_tau = 1 / (pole_factor * wc)
    delay = 0.5 / fref

    def build(r2):
        c2 = zero_tau / r2
        c1 = c2 / cap_ratio
        c3 = c1 * c3_fraction
        return Filter(c1=c1, r2=r2, c2=c2, r3=ripple_tau / c3, c3=c3)

    def excess(log_r2):
        loop = Loop(icp, kvco, ratio, build(math.exp(log_r2)), delay)
        return math.log(abs(loop.open_loop(crossover)))

    try:
        r2 = math.exp(brentq(excess, math.log(1.0), math.log(1e9), xtol=1e-12))
    except ValueError:
        raise LoopError("no R2 between 1 ohm and 1 Gohm gives the crossover")
    return build(r2)


def nominal_filter():
    """Rounded values for a 6 MHz crossover at 2.09 GHz/V, 1.22 times Icp of 50 uA and N = 10.2.

    The gains are those of the tt lock band and detector. The first sizing
    took 1.8 GHz/V and the bare pump current for a 5 MHz crossover, which
    put the highest bandwidth at ff_cold above 16 MHz. At 6 MHz the solved
    capacitors are those of the first sizing, so only the resistors moved.
    """
    return Filter(c1=1.55e-12, r2=3.1e3, c2=47e-12, r3=3.1e3, c3=0.39e-12)
