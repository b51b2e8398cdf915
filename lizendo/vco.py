from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
import os
import re
import subprocess

import numpy as np

from . import spice
from .measure import strict_crossings
from .spice import SimulationError

BANDS = 64
BAND_BITS = 6
WINDOW_MARGIN = 0.20
WORKERS = 2
DRIVER = "INVx1_ASAP7_75t_R"
ENABLE_DRIVER = "INVx2_ASAP7_75t_R"
MMD_STAND_IN = "INVx3_ASAP7_75t_R"

# the decks step vtune or the driver supplies every third ring period and the
# band code every fourth. the periods after a step that hold its switching
# are skipped and the last two measured, an even number because the divider's
# input cell loads alternate ring cycles differently (0.2 to 0.3 % apart). a
# band code step kicks the phase through the bank for up to two periods at
# ss_hot, and with three periods a band the odd bands there still moved by
# up to 0.28 % while passing the settling check, so a band keeps four
DWELL = 3
TABLE_DWELL = 4
MEASURED = 2
SETTLE_TOLERANCE = 0.01

# the supply deck holds each supply level for four steps, twelve periods, and
# measures the last eight, whole cycles of the divider's input cell, since its
# slopes take differences of a few ppm
SUPPLY_STEPS = 4
SUPPLY_PERIODS = 8
SUPPLY_LEVELS = ("nominal", "logic_high", "logic_low", "band_high", "band_low")
LOGIC_STEP = 0.010

# 4 ps holds the frequency of the bands that serve a channel within 0.2 % of a
# 1 ps run. below 0 c newton went to a nan at 4 ps in the middle of a table
# run, so the cold corners take 3 ps
STEP = 4e-12
COLD_STEP = 3e-12

# bound on each run, which ends itself when its last step is done
STOP = 400e-9

TARGET_GHZ = 5.1
KVCO_POINTS = 11

# the slow input from lz_track swings between these margins from the rails,
# and the drift it must cancel is taken at the ends of the temperature and
# supply ranges around 25 c and 0.7 v at the corner's process
SLOW_MARGIN = 0.10
SLOW_POINTS = 3
NOMINAL_VDD = 0.700
SUPPLY_SPREAD = 0.05
DRIFT_CONDITIONS = {
    "nominal": (25.0, NOMINAL_VDD),
    "cold": (-40.0, NOMINAL_VDD),
    "hot": (125.0, NOMINAL_VDD),
    "supply_low": (25.0, NOMINAL_VDD * (1 - SUPPLY_SPREAD)),
    "supply_high": (25.0, NOMINAL_VDD * (1 + SUPPLY_SPREAD)),
    "cold_high": (-40.0, NOMINAL_VDD * (1 + SUPPLY_SPREAD)),
    "hot_low": (125.0, NOMINAL_VDD * (1 - SUPPLY_SPREAD)),
}

crossings = strict_crossings


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


def slow_levels(vdd, points=SLOW_POINTS):
    """Levels of the slow input in equal steps between its two ends, vdd/2 in the middle."""
    if points < 2:
        raise ValueError("the slow input needs two or more levels")
    return np.linspace(SLOW_MARGIN, vdd - SLOW_MARGIN, int(points))


def time_step(corner):
    return COLD_STEP if corner.temp < 0 else STEP


# measurements

def _periods(time, values, level, start, periods, check=None):
    """Last periods + 1 rising edges after start, once the last check periods agree."""
    check = periods + 2 if check is None else max(check, periods)
    edges = crossings(time, values, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < check + 1:
        raise ValueError(f"{edges.size} rising edges after {start:.3g} s, {check + 1} needed")
    spans = np.diff(edges[-(check + 1):])
    mean = spans.mean()
    if np.max(np.abs(spans - mean)) > 2 * SETTLE_TOLERANCE * mean:
        raise ValueError("periods differ by more than 2 %, the oscillation has not settled")
    return edges[-(periods + 1):]


def frequency(time, values, level, start, periods=2):
    """Frequency (Hz) over the last periods whole cycles that begin after start."""
    edges = _periods(time, values, level, start, periods)
    return periods / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start, periods=2):
    """High fraction (%) of the last periods whole cycles after start."""
    edges = _periods(time, values, level, start, periods)
    return _high_share(time, values, level, edges)


def window_duty(time, values, level, begin, periods):
    """High fraction (%) of the first periods whole cycles that begin at or after begin."""
    edges = crossings(time, values, level, rising=True)
    edges = edges[edges >= begin][:periods + 1]
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} rising edges after {begin:.4g} s, {periods + 1} needed")
    return _high_share(time, values, level, edges)


def _high_share(time, values, level, edges):
    falls = crossings(time, values, level, rising=False)
    high = 0.0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in one cycle")
        high += inside[0] - begin
    return 100 * high / (edges[-1] - edges[0])


def step_codes(time, bits, level, moments):
    """Binary code of the band pins (bit 0 first) at each moment."""
    time = np.asarray(time, dtype=float)
    code = np.zeros(len(moments), dtype=int)
    for bit, wave in enumerate(bits):
        code |= (np.interp(moments, time, np.asarray(wave, dtype=float)) > level).astype(int) << bit
    return code


def step_groups(edges, steps, count, dwell=DWELL):
    """Rising edges of each step 0 .. count - 1, from the step index at every edge.

    A step must follow the one before it, and every step but the first must
    hold exactly dwell edges; the first holds the start-up as well. A
    skipped, repeated or shortened step is a failed step, a missing or a
    false edge, and raises.
    """
    edges = np.asarray(edges, dtype=float)
    steps = np.asarray(steps, dtype=int)
    if edges.shape != steps.shape or edges.size == 0:
        raise ValueError("need one step index for each edge")
    cuts = np.nonzero(np.diff(steps))[0] + 1
    groups = np.split(np.arange(edges.size), cuts)
    order = [int(steps[group[0]]) for group in groups]
    if order != list(range(count)):
        shown = order if len(order) < 12 else order[:6] + ["..."] + order[-3:]
        raise ValueError(f"steps ran {shown}, expected 0 to {count - 1} once each in order")
    result = []
    for index, group in enumerate(groups):
        if group.size < dwell or (index > 0 and group.size != dwell):
            raise ValueError(f"step {index} holds {group.size} edges, expected {dwell}")
        result.append(edges[group])
    return result


def step_frequency(edges, periods=MEASURED, tolerance=SETTLE_TOLERANCE):
    """Frequency (Hz) of one step over its last periods, which must agree."""
    edges = np.asarray(edges, dtype=float)[-(periods + 1):]
    spans = np.diff(edges)
    if spans.size < 2 or np.any(spans <= 0):
        raise ValueError("a step needs two or more rising periods")
    if np.ptp(spans) > tolerance * spans.mean():
        raise ValueError(f"periods of a step differ by {100 * np.ptp(spans) / spans.mean():.2f} %, "
                         "it has not settled")
    return spans.size / (edges[-1] - edges[0])


def band_overlap(low, high):
    """Worst overlap of adjacent bands in % of their centre spacing, and the first band of that pair.

    low and high hold each band's frequency at the two ends of the control
    window, in band order.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise ValueError("low and high must be 1-d arrays of the same length, at least 2")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band table holds a non-finite value")
    if np.any(high <= low):
        raise ValueError("a band does not rise with vtune")
    centre = (low + high) / 2
    spacing = np.abs(np.diff(centre))
    if np.any(spacing == 0):
        raise ValueError("two adjacent bands have the same centre")
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    percent = 100 * overlap / spacing
    worst = int(np.argmin(percent))
    return float(percent[worst]), worst


def tuning_spacings(low, high):
    """Smallest ratio of a band's tuning range to the wider spacing to its neighbours."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    band_overlap(low, high)
    centre = (low + high) / 2
    spacing = np.abs(np.diff(centre))
    wider = np.maximum(np.append(spacing, 0), np.insert(spacing, 0, 0))
    return float(np.min((high - low) / wider))


def nearest_band(low, high, target):
    """Band whose window centre lies nearest the target frequency."""
    centre = (np.asarray(low) + np.asarray(high)) / 2
    return int(np.argmin(np.abs(centre - target)))


def local_gain(vtunes, freqs):
    """Slope between adjacent points of a tuning curve, at the middle of each interval."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != freqs.shape or vtunes.size < 2:
        raise ValueError("a tuning curve needs two or more points, one frequency each")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(freqs))) or np.any(np.diff(vtunes) <= 0):
        raise ValueError("vtune must rise and every value must be finite")
    return (vtunes[:-1] + vtunes[1:]) / 2, np.diff(freqs) / np.diff(vtunes)


def gain_extremes(vtunes, freqs):
    """Smallest and largest local gain over a tuning curve, each with the vtune where it lies."""
    middles, gains = local_gain(vtunes, freqs)
    if np.any(gains <= 0):
        raise ValueError("the frequency does not rise with vtune everywhere")
    low, high = int(np.argmin(gains)), int(np.argmax(gains))
    return float(gains[low]), float(middles[low]), float(gains[high]), float(middles[high])


def supply_slope(high, low, step=LOGIC_STEP):
    """Frequency change per volt of a supply from runs at +step and -step."""
    if not (np.isfinite(high) and np.isfinite(low) and step > 0):
        raise ValueError("a supply slope needs two finite frequencies and a positive step")
    return (high - low) / (2 * step)


def mean_power(time, current, begin, end, supply):
    """Supply power over begin to end from the current a source delivers (ngspice sign: negative out)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= begin) & (time <= end)
    if end <= begin or np.count_nonzero(inside) < 2:
        raise ValueError("the power window holds fewer than two points")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * supply


# runs

def _band_inputs(band, vdd, prefix="band"):
    """Inputs of the inverting band drivers."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    return {f"{prefix}{bit}_in": 0.0 if (band >> bit) & 1 else vdd for bit in range(BAND_BITS)}


def _run(template, directory, name, params, expect=("run_done",)):
    """A bench/ deck whose transient ends itself on a stop condition.

    ngspice then reports the run as interrupted, which spice.run treats as
    a failure, so the log is checked here: the stop must have come from the
    deck's own condition, once, and nothing else may have gone wrong.
    """
    directory = Path(directory)
    text = spice.fill(template, directory, name, params)
    spice.write_spiceinit(directory)
    # wait4 gives the processor time of this ngspice alone, since runs share the
    # process in threads
    path = directory / f"{name}.log"
    with open(path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = path.read_text()
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {directory / name}.log")
    stops = [line for line in log.splitlines() if "condition met: stop" in line.lower()]
    for line in log.splitlines():
        low = line.lower().strip()
        if low.startswith("error") or "timestep too small" in low:
            raise SimulationError(f"{name}: {line.strip()} (see {directory / name}.log)")
        if "simulation interrupted" in low and len(stops) != 1:
            raise SimulationError(f"{name}: interrupted without its stop condition (see {directory / name}.log)")
    if len(stops) != 1:
        raise SimulationError(f"{name}: the run did not reach its last step (see {directory / name}.log)")
    values = spice.figures(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in {directory / name}.log")
    return values, text, cpu


def _record(path, columns):
    time, waves = spice.read_wrdata(path, columns)
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [wave[keep] for wave in waves]


def shifted(corner, directory, temp=None, vdd=None):
    """The corner with its temperature or supply replaced, its header written into directory."""
    header = Path(corner.header).read_text()
    temp = corner.temp if temp is None else float(temp)
    vdd = corner.vdd if vdd is None else float(vdd)
    header, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.M)
    header, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", header, flags=re.M)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"{corner.header} has {temps} .temp and {supplies} vdd lines, one of each needed")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(header)
    return replace(corner, name=f"{corner.name}_{temp:g}c_{vdd:g}v", temp=temp, vdd=vdd,
                   header=directory / "header.spice", workdir=directory)


def _prepare(corner, directory):
    return spice.prepare(corner, directory, [DRIVER, ENABLE_DRIVER])


def table_run(corner, vtune, directory, wire=1):
    """Frequency (GHz) of every band at one vtune, from one run of bench/vco.sp, and its CPU time."""
    directory = _prepare(corner, directory)
    data = directory / "vco_table.data"
    data.unlink(missing_ok=True)
    params = {"tuning": float(vtune), "stop": STOP, "step": time_step(corner), "wire": float(wire)}
    _, _, cpu = _run("vco.sp", directory, "vco_table", params)
    time, (out, *bits) = _record(data, 1 + BAND_BITS)
    level = corner.vdd / 2
    try:
        edges = crossings(time, out, level, rising=True)
        groups = step_groups(edges, step_codes(time, bits, level, edges), BANDS, TABLE_DWELL)
        return np.array([step_frequency(group) for group in groups]) / 1e9, cpu
    except ValueError as error:
        raise SimulationError(f"{directory}: {error}")


def band_table(corner, workdir, wire=1):
    """(64, 2) table of every band's frequency (GHz) at the two ends of the control window."""
    ends = window(corner)
    workdir = Path(workdir)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(table_run, corner, vtune, workdir / f"table_{name}", wire)
                for vtune, name in zip(ends, ("bottom", "top"))]
        runs = [job.result() for job in jobs]
    return np.column_stack([freqs for freqs, _ in runs])


def _points(corner, points):
    if isinstance(points, (int, np.integer)):
        if points < 1:
            raise ValueError("a tuning curve needs one or more points")
        bottom, top = window(corner)
        return np.linspace(bottom, top, int(points)) if points > 1 else np.array([corner.vdd / 2])
    vtunes = np.asarray(points, dtype=float).ravel()
    if vtunes.size == 0 or not np.all(np.isfinite(vtunes)):
        raise ValueError("no vtune given")
    if vtunes.size > 1:
        spacing = np.diff(vtunes)
        if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6:
            raise ValueError("the vtunes of a tuning curve must rise in equal steps")
    return vtunes


def tuning_run(corner, band, vtunes, directory, wire=1, slow=None):
    """Frequency (GHz) of one band at each vtune, stepped within one run of bench/vco_tuning.sp.

    The slow input is held at slow, vdd/2 unless given.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    slow = corner.vdd / 2 if slow is None else float(slow)
    return _stepped_run(corner, band, vtunes, np.full(vtunes.size, slow), directory, wire)


def slow_run(corner, band, slows, directory, vtune=None, wire=1):
    """Frequency (GHz) of one band at each level of the slow input, vtune held at vtune or vdd/2."""
    slows = np.asarray(slows, dtype=float)
    vtune = corner.vdd / 2 if vtune is None else float(vtune)
    return _stepped_run(corner, band, np.full(slows.size, vtune), slows, directory, wire)


def _stepped_run(corner, band, vtunes, slows, directory, wire):
    directory = _prepare(corner, directory)
    data = directory / "vco_tuning.data"
    data.unlink(missing_ok=True)
    inputs = (vtunes, slows)
    spacings = [float(values[1] - values[0]) if values.size > 1 else 0.0 for values in inputs]
    params = {"first": float(vtunes[0]), "spacing": spacings[0],
              "slow_first": float(slows[0]), "slow_spacing": spacings[1], "points": vtunes.size,
              **_band_inputs(band, corner.vdd), "stop": STOP, "step": time_step(corner), "wire": float(wire)}
    _, _, cpu = _run("vco_tuning.sp", directory, "vco_tuning", params)
    time, (out, index, *levels) = _record(data, 4)
    edges = crossings(time, out, corner.vdd / 2, rising=True)
    steps = np.rint(np.interp(edges, time, index)).astype(int)
    try:
        groups = step_groups(edges, steps, vtunes.size)
        freqs = np.array([step_frequency(group) for group in groups]) / 1e9
    except ValueError as error:
        raise SimulationError(f"{directory}: {error}")
    for name, wave, wanted in zip(("vtune", "vslow"), levels, inputs):
        held = np.array([np.interp(group[-1], time, wave) for group in groups])
        if np.max(np.abs(held - wanted)) > 1e-3:
            raise SimulationError(f"{directory}: {name} held at {held} instead of {wanted}")
    return freqs, cpu


def tuning_curves(corner, bands, workdir, points=KVCO_POINTS, wire=1):
    """vtunes and the frequency (GHz) of each band there, one run a band with vtune stepped within it.

    points is a count of vtunes spread evenly over the control window (one
    point sits at vdd/2), or the vtunes themselves in equal steps.
    """
    bands = [int(band) for band in bands]
    if not bands or min(bands) < 0 or max(bands) >= BANDS:
        raise ValueError(f"bands must lie in 0..{BANDS - 1}")
    vtunes = _points(corner, points)
    workdir = Path(workdir)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(tuning_run, corner, band, vtunes, workdir / f"tuning_band{band}", wire)
                for band in bands]
        freqs = [job.result()[0] for job in jobs]
    return vtunes, np.array(freqs)


def characterise(corner, bands, vtunes, wire=1, workdir=None):
    """Frequency table in GHz, one row a band and one column a vtune, in the order given."""
    workdir = Path(workdir or corner.workdir) / f"vco_wire{wire:g}"
    bands = [int(band) for band in bands]
    vtunes = [float(vtune) for vtune in vtunes]
    ends = [float(end) for end in window(corner)]
    if bands == list(range(BANDS)) and vtunes == ends:
        return band_table(corner, workdir, wire)
    order = np.argsort(vtunes)
    _, freqs = tuning_curves(corner, bands, workdir, np.asarray(vtunes)[order], wire)
    table = np.empty_like(freqs)
    table[:, order] = freqs
    return table


def supply_run(corner, band, directory, wire=1):
    """Lock band at vdd/2 with the enable and band driver supplies stepped, from bench/vco_supply.sp.

    Returns the frequency (Hz) at each supply level, the duty cycle of
    clk_out, the ring's and the output buffer's power at the nominal level
    and the CPU time.
    """
    directory = _prepare(corner, directory)
    data = directory / "vco_supply.data"
    data.unlink(missing_ok=True)
    params = {"tuning": corner.vdd / 2, **_band_inputs(band, corner.vdd), "logic_step": LOGIC_STEP,
              "stop": STOP, "step": time_step(corner), "wire": float(wire)}
    _, _, cpu = _run("vco_supply.sp", directory, "vco_supply", params)
    time, (out, clock, index, vco_current, buffer_current) = _record(data, 5)
    level = corner.vdd / 2
    edges = crossings(time, out, level, rising=True)
    steps = np.rint(np.interp(edges, time, index)).astype(int) // SUPPLY_STEPS
    try:
        held = step_groups(edges, steps, len(SUPPLY_LEVELS), dwell=SUPPLY_STEPS * DWELL)
        freqs = {name: step_frequency(group, SUPPLY_PERIODS)
                 for name, group in zip(SUPPLY_LEVELS, held)}
        begin, end = held[0][-(SUPPLY_PERIODS + 1)], held[0][-1]
        duty = window_duty(time, clock, level, begin, SUPPLY_PERIODS)
        power = {"vco": mean_power(time, vco_current, begin, end, corner.vdd),
                 "buffer": mean_power(time, buffer_current, begin, end, corner.vdd)}
    except ValueError as error:
        raise SimulationError(f"{directory}: {error}")
    return freqs, duty, power, cpu


def off_current(corner, directory):
    """Supply current (A) of the VCO with enable low, from an operating point.

    lz_mmd has no operating point with its clock parked, so a kit inverter
    of similar input load stands in for it here.
    """
    directory = spice.prepare(corner, directory, [DRIVER, MMD_STAND_IN])
    values, _, cpu = spice.run_template("vco_off.sp", directory, "vco_off", {}, expect=("run_done", "off"))
    return values["off"], cpu


def bench(corner, name):
    workdir = Path(corner.workdir)
    bottom, top = window(corner)
    cpu = {}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {end: pool.submit(table_run, corner, vtune, workdir / f"table_{end}")
                for end, vtune in (("bottom", bottom), ("top", top))}
        runs = {end: job.result() for end, job in jobs.items()}
    table = np.column_stack([runs["bottom"][0], runs["top"][0]])
    cpu.update({f"table_{end}": run[1] for end, run in runs.items()})
    low, high = table[:, 0], table[:, 1]
    np.savetxt(workdir / "vco_bands.txt", np.column_stack([np.arange(BANDS), table]),
               fmt=["%d", "%.5f", "%.5f"], header=f"band  f_ghz at vtune {bottom:.3f} and {top:.3f}")
    overlap, _ = band_overlap(low, high)
    gain_over_f = (high - low) / (top - bottom) / ((high + low) / 2)

    # the band nearest 5.1 ghz, across the window and with the driver supplies moved
    band = nearest_band(low, high, TARGET_GHZ)
    vtunes = _points(corner, KVCO_POINTS)
    slows = slow_levels(corner.vdd)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curve = pool.submit(tuning_run, corner, band, vtunes, workdir / "tuning")
        supply = pool.submit(supply_run, corner, band, workdir / "supply")
        slow = pool.submit(slow_run, corner, band, slows, workdir / "slow")
        freqs, cpu["tuning"] = curve.result()
        levels, duty, power, cpu["supply"] = supply.result()
        slow_freqs, cpu["slow"] = slow.result()
    middles, gains = local_gain(vtunes, freqs)
    gain_min, where_min, gain_max, where_max = gain_extremes(vtunes, freqs)
    off, cpu["off"] = off_current(corner, workdir / "off")

    figures = {
        "f_low_ghz": float(low.min()),
        "f_high_ghz": float(high.max()),
        "overlap_pct": overlap,
        "tuning_spacings": tuning_spacings(low, high),
        "bank_span": float(table[0].mean() / table[-1].mean()),
        "kvco_over_f_spread": float(gain_over_f.max() / gain_over_f.min()),
        "band_5g1": band,
        "f_vmid_ghz": float(freqs[KVCO_POINTS // 2]),
        "kvco_low_ghz_per_v": float(gains[0]),
        "kvco_high_ghz_per_v": float(gains[-1]),
        "kvco_min_ghz_per_v": gain_min,
        "kvco_min_vtune": where_min,
        "kvco_max_ghz_per_v": gain_max,
        "kvco_max_vtune": where_max,
        "kvco_ratio": gain_max / gain_min,
        "kvco_window_ghz_per_v": float((freqs[-1] - freqs[0]) / (top - bottom)),
        "f_enable_supply_mhz_per_v": supply_slope(levels["logic_high"], levels["logic_low"]) / 1e6,
        "f_band_supply_mhz_per_v": supply_slope(levels["band_high"], levels["band_low"]) / 1e6,
        "duty_pct": duty,
        "vco_power_mw": power["vco"] * 1e3,
        "outbuf_power_mw": power["buffer"] * 1e3,
        "vco_off_current_ua": off * 1e6,
        "slow_range_pct": slow_reach(slow_freqs),
        "slow_low_ghz": float(slow_freqs[0]),
        "slow_high_ghz": float(slow_freqs[-1]),
    }
    figures.update({f"{run}_cpu_s": seconds for run, seconds in cpu.items()})
    return figures


# slow input and drift

def slow_reach(freqs):
    """Frequency moved between the ends of the slow input, in % of the middle level's frequency.

    freqs holds the frequency at an odd number of slow levels in rising order.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 3 or freqs.size % 2 == 0 or not np.all(np.isfinite(freqs)):
        raise ValueError("need the frequency at an odd number of slow levels, three or more")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequency does not rise with the slow input")
    return float(100 * (freqs[-1] - freqs[0]) / freqs[freqs.size // 2])


def drift_runs(corner, band, workdir, conditions=DRIFT_CONDITIONS):
    """Frequency (GHz) of band at vtune = vdd/2 at each slow level under each drift condition.

    Each condition replaces the corner's temperature and supply and keeps its
    process and passives. Returns {name: (vdd, freqs)} and the CPU time.
    """
    workdir = Path(workdir)
    runs, cpu = {}, 0.0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for name, (temp, vdd) in conditions.items():
            moved = shifted(corner, workdir / name, temp=temp, vdd=vdd)
            jobs[name] = (vdd, pool.submit(slow_run, moved, band, slow_levels(vdd), workdir / name / "run"))
        for name, (vdd, job) in jobs.items():
            freqs, used = job.result()
            runs[name] = (vdd, freqs)
            cpu += used
    return runs, cpu


def drift_span(runs):
    """Lowest and highest frequency at the middle slow level over the conditions, relative to nominal."""
    if "nominal" not in runs:
        raise ValueError("the drift runs hold no nominal condition")
    middle = {name: freqs[len(freqs) // 2] for name, (_, freqs) in runs.items()}
    if not all(np.isfinite(value) and value > 0 for value in middle.values()):
        raise ValueError("a drift run gave no positive frequency")
    nominal = middle["nominal"]
    low = min(middle, key=middle.get)
    high = max(middle, key=middle.get)
    return middle[low] / nominal - 1, low, middle[high] / nominal - 1, high


TRACK_STEP = 0.010
TRACK_POINTS = [f"{level}_{name}" for level in ("low", "mid", "high") for name in ("minus", "zero", "plus")] \
    + ["hold_low", "hold_high"]


def track_figures(currents, step, slow_low, slow_high):
    """Integrator figures of lz_track from its output currents (A, into vslow) at the points of bench/vco_track.sp.

    gm is the output current per volt of vctrl - vmid at each slow level,
    gout the fall of the output current per volt of vslow with vctrl at
    vmid, offset the vctrl - vmid at which the output current is zero with
    vslow at vdd/2, and hold the larger leakage with track low.
    """
    missing = [name for name in TRACK_POINTS if name not in currents]
    if missing:
        raise ValueError(f"no current at {', '.join(missing)}")
    values = {name: float(currents[name]) for name in TRACK_POINTS}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a track current is not finite")
    if not (step > 0 and slow_high > slow_low):
        raise ValueError("the step must be positive and the slow levels must rise")
    gains = {level: (values[f"{level}_plus"] - values[f"{level}_minus"]) / (2 * step)
             for level in ("low", "mid", "high")}
    if min(gains.values()) <= 0:
        raise ValueError("the output current does not rise with vctrl at every slow level")
    gout = (values["low_zero"] - values["high_zero"]) / (slow_high - slow_low)
    return {
        "gm": gains["mid"],
        "gm_low": gains["low"],
        "gm_high": gains["high"],
        "gout": gout,
        "offset": -values["mid_zero"] / gains["mid"],
        "hold": max(abs(values["hold_low"]), abs(values["hold_high"])),
    }


def track_run(corner, directory):
    """lz_track's integrator figures at the corner, from one run of bench/vco_track.sp, and its CPU time."""
    directory = spice.prepare(corner, directory, [DRIVER])
    low, high = slow_levels(corner.vdd)[[0, -1]]
    params = {"step": TRACK_STEP, "slow_low": float(low), "slow_high": float(high)}
    values, _, cpu = spice.run_template("vco_track.sp", directory, "vco_track", params,
                                        expect=("run_done", *TRACK_POINTS))
    try:
        return track_figures(values, TRACK_STEP, low, high), cpu
    except ValueError as error:
        raise SimulationError(f"{directory}: {error}")


# The track step run. Enable falls at t_off with one copy of lz_track held at
# each end of the slow range, then track runs with vctrl held TRACK_OFFSET
# above vmid, holds, and enable falls again.
TRACK_OFFSET = 0.040
TRACK_SETTLED = 0.001
TRACK_TIMES = {"t_off": 0.05e-6, "t_release": 2.05e-6, "t_track": 2.5e-6, "t_first": 3.0e-6, "t_hold": 4.5e-6,
               "t_reset": 5.5e-6, "t_probe": 5.99e-6, "t_stop": 6.0e-6}
TRACK_STEP_FIGURES = ("reset_high", "reset_low", "slow_start", "slow_tracked", "slow_held", "slow_reset",
                      "vmid_reset", "vmid_tracked")


def track_step_figures(values, integrator, capacitance, offset=TRACK_OFFSET, times=TRACK_TIMES):
    """Reset time, slope of vslow while tracking against the slope that the operating points predict, hold drift
    and reset residue.

    integrator holds gm, gout and offset from track_figures, capacitance
    is Ch with its corner scaling (F). Returns the longer time from the fall
    of enable that brings vslow from an end of its range to within
    TRACK_SETTLED of vmid (s), the ratio of the measured to the predicted
    slope, the change of vslow over the hold (V) and vslow - vmid at the
    end of the second reset (V).
    """
    missing = [name for name in TRACK_STEP_FIGURES if name not in values]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    if not capacitance > 0:
        raise ValueError("the hold capacitance must be positive")
    if not all(times["t_off"] < values[name] < times["t_release"] for name in ("reset_high", "reset_low")):
        raise ValueError("vslow did not reach vmid from both ends while enable was low")
    reset_high, reset_low = values["reset_high"] - times["t_off"], values["reset_low"] - times["t_off"]
    span = times["t_hold"] - times["t_first"]
    measured = (values["slow_tracked"] - values["slow_start"]) / span
    middle = 0.5 * (values["slow_tracked"] + values["slow_start"]) - values["vmid_tracked"]
    predicted = (integrator["gm"] * (offset - integrator["offset"]) - integrator["gout"] * middle) / capacitance
    if not predicted > 0:
        raise ValueError("the operating points predict no rise of vslow")
    return {"reset_time": max(reset_high, reset_low),
            "reset_time_high": reset_high,
            "reset_time_low": reset_low,
            "rate_ratio": measured / predicted,
            "hold_drift": values["slow_held"] - values["slow_tracked"],
            "reset_residue": values["slow_reset"] - values["vmid_reset"]}


def track_step_run(corner, directory, integrator, capacitance):
    """lz_track reset, integrating, holding and reset again in one transient of bench/vco_track_step.sp."""
    directory = spice.prepare(corner, directory, [DRIVER])
    values, _, cpu = spice.run_template("vco_track_step.sp", directory, "vco_track_step",
                                        {"step": TRACK_OFFSET, "settled": TRACK_SETTLED, **TRACK_TIMES},
                                        expect=("run_done", *TRACK_STEP_FIGURES))
    try:
        return track_step_figures(values, integrator, capacitance), cpu
    except ValueError as error:
        raise SimulationError(f"{directory}: {error}")
