import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model, spice, vco
from .lock import MeasurementError
from .loopgain import Loop

CONDITIONS = {"nominal": "nom", "cold": "cold", "hot": "hot", "supply_low": "low", "supply_high": "high"}
CORNERS = ("tt",)

# Ramps of the drift runs. The tracked run cold-starts at 5.1 GHz and then
# moves from 25 c to -40 c at the high supply, to 125 c at the low supply
# and back, each full swing in SWING. The untracked run starts in locked at
# -40 c and the high supply and makes one swing.
RAMP_START = 24e-6
SWING = 15e-6
UNTRACKED_LEAD = 1e-6
UNTRACKED_TAIL = 1e-6
TAIL = 1e-6

# the integrator's output stops this far from the rails, where its mirrors leave saturation
OUTPUT_MARGIN = 0.05
CLAMP_WIDTH = 0.005


@dataclass
class SlowInput:
    """Frequency (Hz) of the lock band at vtune = vmid with the slow input at its two ends and middle.

    sets maps each drift condition (the keys of CONDITIONS) to its three
    frequencies, the slow input at mid - half, mid and mid + half.
    """
    mid: float
    half: float
    sets: dict

    def __post_init__(self):
        if not (math.isfinite(self.mid) and math.isfinite(self.half) and self.half > 0):
            raise ValueError("the slow input needs a finite middle and a positive half range")
        missing = [name for name in CONDITIONS if name not in self.sets]
        if missing:
            raise ValueError(f"no slow set for {', '.join(missing)}")
        sets = {}
        for name in CONDITIONS:
            values = np.asarray(self.sets[name], dtype=float)
            if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"the {name} set must hold three positive frequencies")
            if np.any(np.diff(values) <= 0):
                raise ValueError(f"the {name} set does not rise with the slow input")
            sets[name] = tuple(float(value) for value in values)
        self.sets = sets

    def model_line(self):
        values = [f"slow_mid={self.mid:.6f}", f"slow_half={self.half:.6f}"]
        for name, prefix in CONDITIONS.items():
            values += [f"fs_{prefix}{k}={value:.9e}" for k, value in enumerate(self.sets[name])]
        return "\n+ ".join(" ".join(values[k:k + 5]) for k in range(0, len(values), 5))

    @staticmethod
    def _quad(u, values):
        low, middle, high = values
        return middle + 0.5 * u * (high - low) + 0.5 * u * u * (low + high - 2 * middle)

    def shift(self, tdrift, sdrift, vslow=None):
        """Frequency added to every band, as lz_phase adds it."""
        vslow = self.mid if vslow is None else vslow
        u = min(max((vslow - self.mid) / self.half, -1.0), 1.0)
        ut = min(max(tdrift, -1.0), 1.0)
        us = min(max(sdrift, -1.0), 1.0)
        nominal = self._quad(u, self.sets["nominal"])
        temp = self._quad(u, self.sets["cold" if ut < 0 else "hot"]) - nominal
        supply = self._quad(u, self.sets["supply_low" if us < 0 else "supply_high"]) - nominal
        return nominal - self.sets["nominal"][1] + abs(ut) * temp + abs(us) * supply

    def gain(self, vslow=None):
        """Slope (Hz/V) of the nominal set at vslow, the middle unless given."""
        vslow = self.mid if vslow is None else vslow
        u = min(max((vslow - self.mid) / self.half, -1.0), 1.0)
        low, middle, high = self.sets["nominal"]
        return (0.5 * (high - low) + u * (low + high - 2 * middle)) / self.half


def slow_input(runs, vdd):
    """SlowInput from vco.drift_runs at the corner, each set taken at the same share of its own range."""
    levels = vco.slow_levels(vdd)
    return SlowInput(mid=float(levels[1]), half=float(levels[2] - levels[1]),
                     sets={name: tuple(1e9 * np.asarray(runs[name][1], dtype=float)) for name in CONDITIONS})


@dataclass
class Integrator:
    """lz_track as the model takes it: gm and gout (S), offset (V), ch (F, before cap_scale)."""
    gm: float
    gout: float
    offset: float
    ch: float

    def __post_init__(self):
        if not (self.gm > 0 and self.gout >= 0 and self.ch > 0 and math.isfinite(self.offset)):
            raise ValueError("the integrator needs a positive gm and ch, a gout of zero or more and a finite offset")


def slow_zero(integrator, slow_gain, kvco, cap_scale=1.0):
    """Frequency (Hz) at which the slow path's gain equals the ring's own tuning gain."""
    if not (slow_gain > 0 and kvco > 0 and cap_scale > 0):
        raise ValueError("the gains and cap_scale must be positive")
    return slow_gain * integrator.gm / (2 * math.pi * kvco * integrator.ch * cap_scale)


class SlowLoop(Loop):
    """The loop with the slow path beside the ring's own input: vctrl integrated into the slow input.

    The slow path takes vctrl ahead of R3C3, so its share of the open loop
    is zero / (s ripple) with zero = 2 pi slow_zero.
    """

    def __init__(self, loop, zero_hz):
        super().__init__(loop.icp, loop.kvco, loop.ratio, loop.filter, loop.delay)
        if not zero_hz > 0:
            raise ValueError("the slow zero must be positive")
        self.zero = 2 * math.pi * zero_hz

    def open_loop(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        f = self.filter
        ripple = 1 / (1 + s * f.r3 * f.c3) if f.c3 > 0 else 1.0
        return super().open_loop(freq) * (1 + self.zero / (s * ripple))


def margin_at_crossover(loop):
    """Phase margin (degrees) from the open-loop phase at crossover, wrapped to +-180."""
    fc = loop.crossover()
    phase = math.degrees(np.angle(loop.open_loop(fc)))
    return 180 + phase if phase < 0 else phase - 180


def margin_cost(loop, zero_hz):
    """Crossover (Hz) and the phase margin that the slow path takes from the loop (degrees)."""
    slow = SlowLoop(loop, zero_hz)
    return loop.crossover(), margin_at_crossover(loop) - margin_at_crossover(slow)


@dataclass
class Drift:
    """Slow integrator, drift ramps and measurement window of one model run.

    points holds (time after the first reference edge, tdrift, sdrift) of
    piecewise-linear ramps. With tracking off the integrator never runs,
    which is a deck option of the bench and no switch of the product.
    """
    integrator: Integrator
    points: tuple
    window: tuple
    tracking: bool = True

    def __post_init__(self):
        times = [point[0] for point in self.points]
        if len(times) < 2 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError("the ramps need two or more points in rising time from 0")
        if not 0 <= self.window[0] < self.window[1]:
            raise ValueError("the window must start at 0 or later and end after its start")

    def netlist(self, params, stop):
        vmid = params.vdd / 2
        high, low = params.vdd - OUTPUT_MARGIN, OUTPUT_MARGIN
        lines = []
        if self.tracking:
            lines.append("atracka [track_dig] [tracka] daclevel")
        else:
            lines.append("vtracka tracka 0 0")
        drive = (f"({self.integrator.gm:.6e}*(v(vctrl)-{vmid + self.integrator.offset:.6f})"
                 f"-{self.integrator.gout:.6e}*(v(vslow)-{vmid:.6f}))")
        stops = (f"(1/(1+exp((v(vslow)-{high:.4f})/{CLAMP_WIDTH})))",
                 f"(1/(1+exp(({low:.4f}-v(vslow))/{CLAMP_WIDTH})))")
        lines += [
            f"Bslow 0 vslow i=v(tracka)*{drive}*({drive} > 0 ? {stops[0]} : {stops[1]})",
            f"Cslow vslow 0 {{{self.integrator.ch:.6e}*cap_scale}}",
            f"vslowmid slowmid 0 {vmid:.6f}",
            "aslowreset [enable] [slowreset] dacinvert",
            "Sslow vslow slowmid slowreset 0 preswitch",
            f".ic v(vslow)={vmid:.6f}",
        ]
        for node, column in (("tdrift", 1), ("sdrift", 2)):
            ramp = " ".join(f"{model.T_START + point[0]:.6e} {point[column]:.4f}" for point in self.points)
            lines.append(f"v{node} {node} 0 pwl({ramp})")
        return "\n".join(lines)

    def control(self, stop):
        begin = model.T_START + self.window[0]
        end = min(model.T_START + self.window[1], model.end_probe(stop))
        lines = []
        for node in ("vctrl", "vslow"):
            lines += [f"meas tran {node}_max max v({node}) from={begin:.9e} to={end:.9e}",
                      f"meas tran {node}_min min v({node}) from={begin:.9e} to={end:.9e}",
                      f"meas tran {node}_start find v({node}) at={begin:.9e}"]
        return "\n".join(lines) + "\n"


EXPECTED = ("vctrl_max", "vctrl_min", "vctrl_start", "vslow_max", "vslow_min", "vslow_start")


def lock_events(states, stop):
    """First arrival in locked (s) and the number of times the state leaves locked after it.

    states holds (time, code) in time order as model.bus_values gives it.
    """
    if not states:
        raise MeasurementError("no state values")
    times = [time for time, _ in states if time is not None]
    if any(b < a for a, b in zip(times, times[1:])) or (times and times[-1] > stop):
        raise MeasurementError("state times are out of order or past the stop")
    known = [(time, code) for time, code in states if code is not None]
    arrivals = [k for k, (_, code) in enumerate(known) if code == model.LOCKED]
    if not arrivals:
        raise MeasurementError("the state never reached locked")
    first = arrivals[0]
    if any(code is None for _, code in states[states.index(known[first]):]):
        raise MeasurementError("the state turns unknown after locked")
    left = sum(1 for (_, code), (_, later) in zip(known[first:], known[first + 1:])
               if code == model.LOCKED and later != model.LOCKED)
    return known[first][0], left


def schedule(tracked=True):
    """Ramp points and measurement window of the tracked or the untracked run, and its length."""
    if tracked:
        points = ((0.0, 0.0, 0.0), (RAMP_START, 0.0, 0.0), (RAMP_START + SWING / 2, -1.0, 1.0),
                  (RAMP_START + 1.5 * SWING, 1.0, -1.0), (RAMP_START + 2.5 * SWING, -1.0, 1.0))
        length = points[-1][0] + TAIL
        return points, (RAMP_START, length), length
    points = ((0.0, -1.0, 1.0), (UNTRACKED_LEAD, -1.0, 1.0), (UNTRACKED_LEAD + SWING, 1.0, -1.0))
    length = points[-1][0] + UNTRACKED_TAIL
    return points, (UNTRACKED_LEAD, length), length


def drift_rates(slow, points):
    """Largest rate of the ramps in degrees C per us and in oscillator MHz per us (slow input at its middle)."""
    worst_temp = worst_freq = 0.0
    for (t0, a0, b0), (t1, a1, b1) in zip(points, points[1:]):
        duration = (t1 - t0) * 1e6
        # the temperature moves 65 c below and 100 c above 25 c over the half ranges of tdrift
        degrees = abs((100 if a1 > 0 else 65) * a1 - (100 if a0 > 0 else 65) * a0)
        worst_temp = max(worst_temp, degrees / duration)
        worst_freq = max(worst_freq, abs(slow.shift(a1, b1) - slow.shift(a0, b0)) / 1e6 / duration)
    return worst_temp, worst_freq


def locked_band(params, slow, freq, tdrift, sdrift):
    """Band and vtune that lock freq with the drift at (tdrift, sdrift): the band whose vmid frequency lies nearest."""
    shift = slow.shift(tdrift, sdrift)
    vmid = params.vdd / 2
    band = min(range(model.BANDS), key=lambda b: abs(params.band_frequency(b, vmid) + shift - freq))
    low, high = params.window
    f_low = params.band_frequency(band, low) + shift - freq
    if f_low * (params.band_frequency(band, high) + shift - freq) > 0:
        raise ValueError(f"band {band} does not reach {freq / 1e9:.3f} GHz under the drift")
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = params.band_frequency(band, middle) + shift - freq
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return band, 0.5 * (low + high)


def drift_run(params, integrator, directory, tracked=True, freq=5.1e9):
    """One drift run at freq; the tracked run cold-starts, the untracked one starts in locked at the cold end."""
    points, window, length = schedule(tracked)
    drift = Drift(integrator, points, window, tracking=tracked)
    nint, frac = model.channel(freq, 5)
    if tracked:
        gain = model.fitted_gain(params, freq, 5, frac)
        run = model.Run(nint=nint, frac=frac, modulus=5, gain=gain, vstart=params.vdd / 2, length=length,
                        lms=True, cold=True, drift=drift)
    else:
        band, vstart = locked_band(params, params.slow, freq, points[0][1], points[0][2])
        run = model.Run(nint=nint, frac=frac, modulus=5, vstart=vstart, length=length, band=band,
                        drift=drift, start_locked=True)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    stop = model.T_START + length
    # the two runs share the process in threads, so their processor time is read from the ledger's part
    values, _, _ = spice.run(model.deck(params, run, directory), directory, "drift",
                             expect=["vctrl_end", "points", *EXPECTED], extra_osdi=[model.OSDI])
    changes = model.read_changes(directory / "edges.vcd")
    arrival, left = lock_events(model.bus_values(changes, ["s2", "s1", "s0"]), stop)
    return {"values": values, "locked": arrival - model.T_START, "lock_lost": left,
            "length": length, "points": points, "window": window}


def drift_figures(corner, params, band, workdir, ledger):
    """Drift measurements at the corner, the slow path's loop equations and the two model runs."""
    workdir = Path(workdir)
    with ledger.part("drift_blocks"):
        runs, _ = vco.drift_runs(corner, band, workdir / "curves",
                                 {name: vco.DRIFT_CONDITIONS[name] for name in CONDITIONS})
        track, _ = vco.track_run(corner, workdir / "track")
        step, _ = vco.track_step_run(corner, workdir / "track_step", track,
                                     track_capacitance(corner) * corner.cap_scale)
    slow = slow_input(runs, corner.vdd)
    params = replace(params, slow=slow)
    integrator = Integrator(track["gm"], track["gout"], track["offset"], track_capacitance(corner))
    vmid = params.vdd / 2
    vlock = params.tuning_voltage(5.1e9)
    zero = slow_zero(integrator, slow.gain(), float(params.gain_at(vmid)), params.cap_scale)
    crossover, cost = margin_cost(params.loop(10.2, vlock), zero)
    figures = {
        "drift_slow_zero_khz": zero / 1e3,
        "drift_crossover_mhz": crossover / 1e6,
        "drift_pm_cost_deg": cost,
        "drift_track_gm_us": track["gm"] * 1e6,
        "drift_track_gout_ns": track["gout"] * 1e9,
        "drift_track_offset_mv": track["offset"] * 1e3,
        "drift_track_hold_pa": track["hold"] * 1e12,
        "drift_track_rate_ratio": step["rate_ratio"],
        "drift_track_hold_uv": step["hold_drift"] * 1e6,
        "drift_track_reset_ns": step["reset_time"] * 1e9,
        "drift_track_reset_mv": step["reset_residue"] * 1e3,
        "drift_slow_gain_ghz_per_v": slow.gain() / 1e9,
    }
    for name in CONDITIONS:
        figures[f"drift_{name}_vmid_ghz"] = slow.sets[name][1] / 1e9
    low, _, high, _ = vco.drift_span(runs)
    figures.update({"drift_span_low_pct": 100 * low, "drift_span_high_pct": 100 * high})
    with ledger.part("drift_runs"):
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {tracked: pool.submit(drift_run, params, integrator,
                                         workdir / ("tracked" if tracked else "untracked"), tracked)
                    for tracked in (True, False)}
            results = {tracked: job.result() for tracked, job in jobs.items()}
    tracked, untracked = results[True], results[False]
    values = tracked["values"]
    low, high = params.window
    if tracked["locked"] > tracked["window"][0]:
        raise MeasurementError(f"the tracked run reached locked at {tracked['locked'] * 1e6:.2f} us, "
                               f"after the ramps began at {tracked['window'][0] * 1e6:.2f} us")
    temp_rate, freq_rate = drift_rates(slow, tracked["points"])
    figures.update({
        "drift_locked_us": tracked["locked"] * 1e6,
        "drift_lock_lost": tracked["lock_lost"],
        "drift_settle_mv": abs(values["vctrl_start"] - vmid) * 1e3,
        "drift_vctrl_max_mv": max(abs(values["vctrl_max"] - vmid), abs(values["vctrl_min"] - vmid)) * 1e3,
        "drift_slow_low_v": values["vslow_min"],
        "drift_slow_high_v": values["vslow_max"],
        "drift_slow_used_pct": 100 * max(abs(values["vslow_max"] - slow.mid),
                                         abs(values["vslow_min"] - slow.mid)) / slow.half,
        "drift_rate_c_per_us": temp_rate,
        "drift_rate_mhz_per_us": freq_rate,
        "drift_outside_window_mv": outside_window(values, low, high) * 1e3,
        "drift_run_us": tracked["length"] * 1e6,
        "drift_untracked_lock_lost": untracked["lock_lost"],
        "drift_untracked_vctrl_max_mv": max(abs(untracked["values"]["vctrl_max"] - vmid),
                                            abs(untracked["values"]["vctrl_min"] - vmid)) * 1e3,
        "drift_untracked_outside_window_mv": outside_window(untracked["values"], low, high) * 1e3,
        "drift_untracked_run_us": untracked["length"] * 1e6,
    })
    return figures


def outside_window(values, low, high):
    """Farthest that vctrl went beyond the control window (V), 0 if it stayed inside."""
    return max(0.0, values["vctrl_max"] - high, low - values["vctrl_min"])


def track_capacitance(corner):
    """The hold capacitor of lz_track (F, before cap_scale), read from the cell netlist."""
    text = Path(corner.netlist).read_text()
    block = re.search(r"^\.subckt\s+lz_track\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise spice.SimulationError("the cell netlist holds no lz_track")
    value = re.search(r"^Ch\s+vslow\s+vss\s+\{\s*([0-9.]+)([pf])\s*\*\s*cap_scale\s*\}", block.group(1),
                            re.M | re.I)
    if not value:
        raise spice.SimulationError("lz_track holds no hold capacitor Ch")
    return float(value.group(1)) * {"p": 1e-12, "f": 1e-15}[value.group(2).lower()]
