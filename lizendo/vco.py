from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import spice
from .measure import strict_crossings
from .spice import ROOT, SimulationError

BANDS = 64
BAND_BITS = 6
WINDOW_MARGIN = 0.20
WORKERS = 2
TRUNK = "200f"
DRIVER = "INVx1_ASAP7_75t_R"
ENABLE_DRIVER = "INVx2_ASAP7_75t_R"
MMD_STAND_IN = "INVx3_ASAP7_75t_R"

# enable rises through a kit inverter, the ring starts from its parked state
ENABLE_AT = 20e-12
EDGE = 20e-12
SETTLE_CYCLES = 2
STEPS_PER_CYCLE = 50
TUNING_MAX = 1.4

# lz_mmd loads alternate ring cycles differently (0.2 % apart), so the
# frequency is taken over an even number of periods. the settling check
# spans the two periods before them as well
PERIODS = 2
CHECK_BEFORE = 2
PERIOD_TOLERANCE = 0.02

# the gain figures take differences of 1 % between points, so their runs
# span one whole cycle of the divide-by-8 load
DETAIL_PERIODS = 8

# the sixth rising edge, which ends the settling check, came at most 6.53
# periods after enable at the three corners. a run with the two-period
# window lasts 7 periods of the longest period it can have, plus EDGE for
# the restoring inverters in lz_vco, which start the ring up to 15 ps late
STOP_PERIODS = 7.0

# the output edges at ff_cold need at most 2.5 ps, because at 4 ps the lz_mmd
# load sent newton to a nan in the slow bands
STEP_MAX = 2.5e-12

# a point with no measured bound runs first at STEP_MAX for a time that
# grows with the band code and covers the slowest corner
PILOT_FAST = 1.5e-9
PILOT_SLOW = 7e-9

# enable driver supply steps for the logic supply sensitivity
LOGIC_STEP = 0.010

TARGET_GHZ = 5.1
KVCO_STEP = 0.05


crossings = strict_crossings


def _periods(time, values, level, start, periods, check=None):
    """Last periods + 1 rising edges after start, once the last check periods agree."""
    check = periods + CHECK_BEFORE if check is None else max(check, periods)
    edges = crossings(time, values, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < check + 1:
        raise ValueError(f"{edges.size} rising edges after {start:.3g} s, {check + 1} needed")
    spans = np.diff(edges[-(check + 1):])
    mean = spans.mean()
    if np.max(np.abs(spans - mean)) > PERIOD_TOLERANCE * mean:
        raise ValueError("periods differ by more than 2 %, the oscillation has not settled")
    return edges[-(periods + 1):]


def settled(time, values, level, cycles=SETTLE_CYCLES):
    """Time of the rising edge that ends the first cycles of start-up."""
    edges = crossings(time, values, level, rising=True)
    if edges.size <= cycles:
        raise ValueError(f"{edges.size} rising edges, start-up alone takes {cycles}")
    return edges[cycles]


def frequency(time, values, level, start, periods=PERIODS):
    """Frequency (Hz) over the last periods whole cycles that begin after start."""
    edges = _periods(time, values, level, start, periods)
    return periods / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start, periods=PERIODS):
    """High fraction (%) of the last periods whole cycles after start."""
    edges = _periods(time, values, level, start, periods)
    falls = crossings(time, values, level, rising=False)
    high = 0.0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in one cycle")
        high += inside[0] - begin
    return 100 * high / (edges[-1] - edges[0])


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


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


def _mmd_load(corner):
    """The divider input where lz_mmd exists, else a kit inverter of similar input load."""
    mmd = ROOT / "spice" / "lz_mmd.sp"
    netlist = Path(corner.netlist).read_text().lower()
    if ".subckt lz_mmd " in netlist:
        include = ""
    elif mmd.exists():
        include = f".include {mmd}\n"
    else:
        return "", f"Xdiv 0 vbench out div {MMD_STAND_IN}\n", "inverter"
    load = (f"Xmodsel 0 vbench vbench modsel {DRIVER}\n"
            "Cw_modsel modsel 0 {0.15f*cap_scale}\n"
            "Xdiv vbench 0 out modsel modsel modsel div lz_mmd\n")
    return include, load, "mmd"


def _levels(corner, band):
    """Inputs of the band drivers, which invert."""
    return [0.0 if (band >> bit) & 1 else corner.vdd for bit in range(BAND_BITS)]


def deck(corner, points, wire=1, prefix="point"):
    """One ngspice run over (band, vtune, stop, step, logic) points, each a fresh start-up.

    logic is the supply of the kit inverter that drives enable, which has
    its own source so that it can differ from vdd.
    """
    include, load, _ = _mmd_load(corner)
    lines = [f"vco bench {corner.name}\n", corner.includes(), include,
             ".include kit_cells.spice\n",
             "Vvco vvco 0 {vdd}\n",
             "Vbuf vbuf 0 {vdd}\n",
             "Vbench vbench 0 {vdd}\n",
             f"Vlogic vlogic 0 dc {points[0][4]:.6f}\n",
             f"Vtune vtune 0 dc {points[0][1]:.6f}\n",
             f"Ven enable_b 0 pwl(0 {{vdd}} {ENABLE_AT:.4e} {{vdd}} {ENABLE_AT + EDGE:.4e} 0)\n",
             f"Xen 0 vlogic enable_b enable_d {ENABLE_DRIVER}\n",
             "Ren enable_d enable 100\n",
             "Cw_enable enable 0 {0.15f*cap_scale}\n"]
    for bit in range(BAND_BITS):
        lines += [f"Vband{bit} band{bit}_b 0 dc {_levels(corner, points[0][0])[bit]:.4f}\n",
                  f"Xband{bit} 0 vbench band{bit}_b band{bit} {DRIVER}\n",
                  f"Cw_band{bit} band{bit} 0 {{0.15f*cap_scale}}\n"]
    lines += ["Xvco vvco 0 vtune " + " ".join(f"band{bit}" for bit in range(BAND_BITS))
              + f" enable out lz_vco wire={wire}\n",
              f"Cw_out out 0 {{0.15f*{wire}*cap_scale}}\n",
              load,
              "Xbuf vbuf 0 out clk_out lz_outbuf\n",
              f"Ctrunk clk_out 0 {{{TRUNK}*cap_scale}}\n",
              ".options reltol=1e-4\n",
              ".control\n"]
    for index, (band, vtune, stop, step, logic) in enumerate(points):
        for bit, level in enumerate(_levels(corner, band)):
            lines.append(f"alter Vband{bit} dc={level:.4f}\n")
        lines += [f"alter Vtune dc={vtune:.6f}\n",
                  f"alter Vlogic dc={logic:.6f}\n",
                  f"tran 1p {stop:.4e} 0 {step:.4e} uic\n",
                  f"wrdata {prefix}{index}.data v(clk_out) v(out) i(Vvco) i(Vbuf)\n",
                  "destroy all\n"]
    lines += [f"echo points_done = {len(points)}\n", ".endc\n.end\n"]
    return "".join(lines)


def _measure(corner, path, stop, periods=PERIODS):
    """Ring frequency and supply power of one point, with the trunk clock where it toggles.

    Bands above the output range run faster than the trunk can follow, so
    the frequency is taken at the VCO output and the duty cycle and trunk
    frequency are NaN where the trunk does not swing.
    """
    time, (clock, ring, vco_current, buffer_current) = spice.read_wrdata(path, 4)
    keep = np.append(np.diff(time) > 0, True)
    time, clock, ring = time[keep], clock[keep], ring[keep]
    vco_current, buffer_current = vco_current[keep], buffer_current[keep]
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{path}: transient stopped at {time[-1]:.4g} s")
    level = corner.vdd / 2
    start = settled(time, ring, level)
    edges = _periods(time, ring, level, start, periods)
    begin, end = edges[0], edges[-1]
    span = (time >= begin) & (time <= end)

    def power(current):
        return -np.trapezoid(current[span], time[span]) / (end - begin) * corner.vdd

    try:
        clock_freq = frequency(time, clock, level, start, periods)
        duty = duty_cycle(time, clock, level, start, periods)
    except ValueError:
        clock_freq = duty = float("nan")
    return {"freq": periods / (end - begin),
            "clock_freq": clock_freq,
            "duty": duty,
            "vco_power": power(vco_current),
            "buffer_power": power(buffer_current)}


def _run(corner, point, wire, directory, periods):
    """One point in its own ngspice run and folder."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    spice.kit_cells([DRIVER, ENABLE_DRIVER, MMD_STAND_IN], directory)
    for stale in directory.glob("point*.data"):
        stale.unlink()
    spice.run(deck(corner, [point], wire, "point"), directory, "point", expect=["points_done"])
    return _measure(corner, directory / "point0.data", point[2], periods)


def bound(key, measured):
    """Longest period that key can have, or None where nothing measured bounds it.

    A larger code adds capacitance and a lower vtune takes less current, so
    every point at a band code as high and a vtune as low is at least as
    slow. Only points with the enable driver on vdd or at the key's own
    supply serve as bounds.
    """
    band, vtune, supply = key
    periods = [1 / result["freq"] for (other_band, other_vtune, offset), result in measured.items()
               if offset in (0, supply) and other_band >= band and other_vtune <= vtune]
    return min(periods) if periods else None


def band_step(period):
    """Largest step for a band whose slowest point has this period, as it may tune TUNING_MAX times faster."""
    return min(period / TUNING_MAX / STEPS_PER_CYCLE, STEP_MAX)


def pilot_stop(band):
    return PILOT_FAST + (PILOT_SLOW - PILOT_FAST) * band / (BANDS - 1)


def step_plan(slowest):
    """Step for every band from the periods of the end bands at the lowest vtune.

    The period is interpolated linearly in band code, as the bank adds
    capacitance in proportion to the code, so each band keeps one step at
    every vtune.
    """
    (first, first_period), (last, last_period) = sorted(slowest.items())[0], sorted(slowest.items())[-1]

    def step(band):
        share = 0.0 if last == first else (band - first) / (last - first)
        return band_step(first_period + share * (last_period - first_period))

    return step


def _name(key):
    band, vtune, offset = key
    return f"band{band}_vtune{vtune:.4f}" + (f"_logic{1e3 * offset:+.0f}mv" if offset else "")


def _pilot(corner, key, wire, workdir, periods):
    band, vtune, offset = key
    stop = pilot_stop(band) * (STOP_PERIODS + periods - PERIODS) / STOP_PERIODS
    point = (band, vtune, stop, STEP_MAX, corner.vdd + offset)
    return _run(corner, point, wire, Path(workdir) / f"{_name(key)}_pilot", periods)


def _point(corner, key, wire, workdir, period, step, periods):
    band, vtune, offset = key
    stop = ENABLE_AT + EDGE + (STOP_PERIODS + periods - PERIODS) * period
    return _run(corner, (band, vtune, stop, step, corner.vdd + offset), wire, Path(workdir) / _name(key), periods)


def _simulate(corner, keys, wire, workdir, known=None, periods=PERIODS):
    """Results of (band, vtune, offset) keys, offset being the enable driver's supply less vdd.

    The lowest and highest band at the lowest vtune set the step plan, from
    known results or else from pilot runs at STEP_MAX, and a pilot stands
    where its band's step is STEP_MAX. Every other key waits until each
    requested key at its offset that bounds it has run, so that its stop
    time comes from the tightest bound.
    """
    keys = sorted(set(keys), key=lambda key: (-key[0], key[1], key[2]))
    measured = dict(known or {})
    lowest = min(key[1] for key in keys)
    slowest, pilots = {}, []
    for band in {keys[0][0], keys[-1][0]}:
        if (band, lowest, 0.0) in measured:
            slowest[band] = 1 / measured[band, lowest, 0.0]["freq"]
        else:
            pilots.append(min(key for key in keys if key[0] == band and key[1] == lowest))
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {key: pool.submit(_pilot, corner, key, wire, workdir, periods) for key in pilots}
        for key, job in runs.items():
            measured[key] = job.result()
            slowest[key[0]] = 1 / measured[key]["freq"]
        step = step_plan(slowest)
        for key in pilots:
            if step(key[0]) == STEP_MAX:
                results[key] = measured[key]
                keys.remove(key)

        def waiting(key):
            return any(other != key and other[2] == key[2] and other[0] >= key[0] and other[1] <= key[1]
                       for other in keys + list(running.values()))

        running = {}
        while keys or running:
            for key in [key for key in keys if not waiting(key)][:WORKERS - len(running)]:
                keys.remove(key)
                job = pool.submit(_point, corner, key, wire, workdir, bound(key, measured), step(key[0]), periods)
                running[job] = key
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in done:
                key = running.pop(job)
                results[key] = measured[key] = job.result()
    return results


def simulate(corner, bands, vtunes, wire=1, workdir=None, known=None, periods=PERIODS):
    """Measurements for every (band, vtune), keyed by that pair.

    known holds earlier results at the same corner and wire load, keyed the
    same way, which size the new runs but are not reused.
    """
    bands = sorted({int(band) for band in bands})
    vtunes = sorted({float(vtune) for vtune in vtunes})
    if not bands or bands[0] < 0 or bands[-1] >= BANDS:
        raise ValueError(f"bands must lie in 0..{BANDS - 1}")
    if not vtunes:
        raise ValueError("no vtune given")
    workdir = Path(workdir or corner.workdir) / f"vco_wire{wire:g}"
    known = {(band, vtune, 0.0): result for (band, vtune), result in (known or {}).items()}
    keys = [(band, vtune, 0.0) for band in bands for vtune in vtunes]
    results = _simulate(corner, keys, wire, workdir, known, periods)
    return {key[:2]: result for key, result in results.items()}


def logic_slope(corner, band, vtune, known, workdir, periods=DETAIL_PERIODS):
    """Ring frequency change (Hz/V) with the enable driver's supply, from runs at vdd ± LOGIC_STEP."""
    known = {(other_band, other_vtune, 0.0): result for (other_band, other_vtune), result in known.items()}
    keys = [(band, float(vtune), LOGIC_STEP), (band, float(vtune), -LOGIC_STEP)]
    results = _simulate(corner, keys, 1, Path(workdir) / "vco_wire1", known, periods)
    return (results[keys[0]]["freq"] - results[keys[1]]["freq"]) / (2 * LOGIC_STEP)


def characterise(corner, bands, vtunes, wire=1, workdir=None):
    """Frequency table in GHz, one row a band and one column a vtune, in the order given."""
    results = simulate(corner, bands, vtunes, wire, workdir)
    return np.array([[results[(int(band), float(vtune))]["freq"] / 1e9 for vtune in vtunes]
                     for band in bands])


def nearest_band(low, high, target):
    """Band whose window centre lies nearest the target frequency."""
    centre = (np.asarray(low) + np.asarray(high)) / 2
    return int(np.argmin(np.abs(centre - target)))


def _off_current(corner, workdir):
    """Supply current of the VCO with enable low, from an operating point."""
    directory = Path(workdir) / "off"
    directory.mkdir(parents=True, exist_ok=True)
    spice.kit_cells([DRIVER, MMD_STAND_IN], directory)
    deck = (f"vco disabled {corner.name}\n" + corner.includes()
            + ".include kit_cells.spice\n"
            "Vvco vvco 0 {vdd}\n"
            "Vbench vbench 0 {vdd}\n"
            "Vtune vtune 0 {vdd/2}\n"
            + "".join(f"Xband{bit} 0 vbench vbench band{bit} {DRIVER}\n" for bit in range(BAND_BITS))
            + f"Xen 0 vbench vbench enable {DRIVER}\n"
            "Xvco vvco 0 vtune " + " ".join(f"band{bit}" for bit in range(BAND_BITS))
            + f" enable out lz_vco\nXdiv 0 vbench out div {MMD_STAND_IN}\n"
            ".control\nop\nlet off = -i(Vvco)\nprint off\n.endc\n.end\n")
    values, _, _ = spice.run(deck, directory, "off", expect=["off"])
    return values["off"]


def bench(corner, name):
    bottom, top = window(corner)
    workdir = Path(corner.workdir)
    sweep = simulate(corner, range(BANDS), [bottom, top], workdir=workdir)
    table = np.array([[sweep[(band, vtune)]["freq"] / 1e9 for vtune in (bottom, top)] for band in range(BANDS)])
    low, high = table[:, 0], table[:, 1]
    np.savetxt(workdir / "vco_bands.txt", np.column_stack([np.arange(BANDS), table]),
               fmt=["%d", "%.5f", "%.5f"], header=f"band  f_ghz at vtune {bottom:.3f} and {top:.3f}")
    overlap, _ = band_overlap(low, high)

    band = nearest_band(low, high, TARGET_GHZ)
    vtunes = [bottom, bottom + KVCO_STEP, corner.vdd / 2, top - KVCO_STEP, top]
    detail = simulate(corner, [band], vtunes, workdir=workdir / "detail", known=sweep, periods=DETAIL_PERIODS)
    freqs = [detail[(band, vtune)]["freq"] / 1e9 for vtune in vtunes]
    middle = detail[(band, corner.vdd / 2)]
    if not np.isfinite(middle["duty"]):
        raise SimulationError(f"the trunk clock does not toggle at {freqs[2]:.3f} GHz")
    logic = logic_slope(corner, band, corner.vdd / 2, detail, workdir / "logic")
    _, _, stand_in = _mmd_load(corner)
    gain = (high - low) / (top - bottom) / ((high + low) / 2)
    return {
        "f_low_ghz": float(low.min()),
        "f_high_ghz": float(high.max()),
        "overlap_pct": overlap,
        "tuning_spacings": tuning_spacings(low, high),
        "bank_span": float(table[0].mean() / table[-1].mean()),
        "kvco_over_f_spread": float(gain.max() / gain.min()),
        "band_5g1": band,
        "f_vmid_ghz": freqs[2],
        "kvco_low_ghz_per_v": (freqs[1] - freqs[0]) / KVCO_STEP,
        "kvco_high_ghz_per_v": (freqs[4] - freqs[3]) / KVCO_STEP,
        "kvco_window_ghz_per_v": (freqs[4] - freqs[0]) / (top - bottom),
        "f_enable_supply_mhz_per_v": logic / 1e6,
        "duty_pct": middle["duty"],
        "vco_power_mw": middle["vco_power"] * 1e3,
        "outbuf_power_mw": middle["buffer_power"] * 1e3,
        "vco_off_current_ua": _off_current(corner, workdir) * 1e6,
        "mmd_load": 1.0 if stand_in == "mmd" else 0.0,
    }
