import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .spice import CORNERS, ROOT, Corner, SimulationError

LOADS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

# modsel order of the sweep: every value once, with large and small steps between them
SWEEP = [2, 0, 7, 1, 6, 3, 5, 4]
PERIODS_PER_VALUE = 4
STARTUP_PERIODS = 4


def edges(time, value, level, rising=True):
    """Interpolated times where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles_between(clock_edges, start, stop):
    """Clock cycles from one divider edge to the next.

    The window is shifted back by half a clock period so that a clock edge
    lying within numerical noise of either divider edge is counted once.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise ValueError("too few clock edges")
    periods = np.diff(clock_edges)
    if np.any(periods <= 0):
        raise ValueError("clock edges are not increasing")
    period = np.median(periods)
    if np.max(np.abs(periods - period)) > 0.25 * period:
        raise ValueError("clock edges are not evenly spaced")
    if not stop > start:
        raise ValueError("stop must follow start")
    if start - 0.5 * period < clock_edges[0] or stop - 0.5 * period > clock_edges[-1]:
        raise ValueError("divider edges lie outside the clock record")
    count = np.count_nonzero((clock_edges >= start - 0.5 * period) &
                             (clock_edges < stop - 0.5 * period))
    if abs((stop - start) / period - count) > 0.25:
        raise ValueError("divider interval is not a whole number of clock cycles")
    return int(count)


def ratios(clock_edges, divider_edges):
    """Clock cycles in each period between successive divider edges."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise ValueError("need at least two divider edges")
    return [cycles_between(clock_edges, a, b)
            for a, b in zip(divider_edges[:-1], divider_edges[1:])]


def causal_delay(chain):
    """Delay from the first signal of a ripple chain to the last.

    chain holds the edge times of each stage, cause first.  Each hop goes
    from an edge of the stage to the latest edge of the stage before it,
    so a delay longer than a clock period is still found.
    """
    if len(chain) < 2:
        raise ValueError("a chain needs at least two stages")
    chain = [np.asarray(stage, dtype=float) for stage in chain]
    if any(stage.size == 0 for stage in chain):
        raise ValueError("a stage has no edges")
    delays = []
    for effect in chain[-1][1:]:
        time = effect
        for cause in reversed(chain[:-1]):
            before = cause[cause < time]
            if before.size == 0:
                break
            time = before[-1]
        else:
            delays.append(effect - time)
    if not delays:
        raise ValueError("no edge of the last stage has a cause in the record")
    return float(np.median(delays)), float(np.max(delays) - np.min(delays))


def worst(values, pick="max"):
    """Largest or smallest of a set of figures; an empty or non-finite set fails."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    if pick == "max":
        return float(values.max())
    if pick == "min":
        return float(values.min())
    raise ValueError(f"unknown pick {pick}")


def block_corner(name, workdir):
    """A local corner that needs only this block's netlist."""
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    process, vdd, temp, res_scale, cap_scale = CORNERS[name]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {name}\n"
        f".include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_{process.upper()}.pm\n"
        f".temp {temp}\n.param vdd={vdd}\n"
        f".param res_scale={res_scale}\n.param cap_scale={cap_scale}\n")
    return Corner(name, process, vdd, temp, res_scale, cap_scale, header,
                  ROOT / "spice" / "lz_mmd.sp", workdir)


def _pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def _deck(corner, f_in_ghz, changes, stop, directory, drive):
    """changes: (time, modsel) pairs, the first at time 0"""
    period = 1e-9 / f_in_ghz
    cells = spice.kit_cells(LOADS, directory)
    vdd = corner.vdd
    lines = ["lz_mmd ratio bench", corner.includes(), f".include {cells}", ""]
    lines += ["Vdd vdd 0 {vdd}", "Vdut vdd_dut 0 {vdd}", "Vss vss 0 0"]

    # clock through a kit inverter, like the ring's output inverter
    if drive == "pulse":
        lines.append(f"Vclk clk_src 0 pulse(0 {vdd} 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})")
    elif drive == "sine":
        lines.append(f"Vclk clk_src 0 sin({vdd / 2} {vdd / 2} {f_in_ghz}g)")
    else:
        raise ValueError(f"unknown drive {drive}")
    lines.append("Xclk vss vdd clk_src clk INVx3_ASAP7_75t_R")

    # modsel through kit inverters, so the sources carry the complement
    for bit in range(3):
        points = []
        for time, value in changes:
            level = 0.0 if (value >> bit) & 1 else vdd
            if points:
                points.append((time, points[-1][1]))
                points.append((time + 20e-12, level))
            else:
                points.append((0.0, level))
        lines.append(f"Vm{bit} ms{bit}_src 0 pwl({_pwl(points)})")
        lines.append(f"Xm{bit} vss vdd ms{bit}_src modsel{bit} INVx2_ASAP7_75t_R")

    lines.append("Xdut vdd_dut vss clk modsel0 modsel1 modsel2 div lz_mmd")

    # next stages: pfd input, sense flop data and the logic's input inverter
    lines += ["Xpfd vss vdd div vdd pfd_qn DFFHQNx1_ASAP7_75t_R",
              "Xsense vss vdd vss div sense_qn DFFHQNx1_ASAP7_75t_R",
              "Xlogic vss vdd div logic_in INVx1_ASAP7_75t_R", ""]

    step = period / 50
    lines += [f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
              ".options method=trap",
              ".control", "run",
              "wrdata waves.txt v(clk) v(div) v(xdut.q1_0) v(xdut.q1_1) i(vdut)",
              f"let t_end = {stop:.6g}",
              "print t_end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _simulate(corner, f_in_ghz, changes, stop, directory, name, drive):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = _deck(corner, f_in_ghz, changes, stop, directory, drive)
    spice.run(deck, directory, name, expect=["t_end"])
    time, (clk, div, q1_0, q1_1, current) = spice.read_wrdata(directory / "waves.txt", 5)
    (directory / "waves.txt").rename(directory / f"{name}.txt")
    if time[-1] < 0.99 * stop:
        raise SimulationError(f"{name}: transient stopped at {time[-1]:.4g} s")
    half = corner.vdd / 2
    return dict(time=time, clk=edges(time, clk, half), div=edges(time, div, half),
                q1_0=edges(time, q1_0, half), q1_1=edges(time, q1_1, half), current=current)


def check_ratios(corner, f_in_ghz, workdir, drive="pulse"):
    """Divide ratios, retiming, clk-to-div delay and power of lz_mmd at one input frequency."""
    period = 1e-9 / f_in_ghz
    workdir = Path(workdir)

    # find the first settled edges with the start value held
    start = SWEEP[0]
    probe = _simulate(corner, f_in_ghz, [(0.0, start)],
                      (STARTUP_PERIODS + 1) * (8 + start) * period + 1e-9,
                      workdir, "probe", drive)
    if probe["div"].size < STARTUP_PERIODS:
        raise SimulationError(f"divider gave {probe['div'].size} edges while starting")
    first = probe["div"][STARTUP_PERIODS - 2]

    # each change lands half a divider period after an edge, where the logic moves modsel when locked
    skip = STARTUP_PERIODS - 2
    plan = [start] * (skip + PERIODS_PER_VALUE + 1)
    change_periods = []
    for value in SWEEP[1:]:
        change_periods.append(len(plan) - 1)
        plan += [value] * PERIODS_PER_VALUE
    predicted = first + np.concatenate(([0.0], np.cumsum([(8 + m) * period for m in plan[skip:]])))
    changes = [(0.0, start)]
    for number, index in enumerate(change_periods):
        edge = predicted[index - skip]
        changes.append((edge + 0.5 * (8 + plan[index]) * period, SWEEP[number + 1]))
    stop = predicted[-1] + 0.5 * period
    run = _simulate(corner, f_in_ghz, changes, stop, workdir, "sweep", drive)

    divider = run["div"]
    if divider.size < len(plan) or abs(divider[skip] - first) > 0.25 * period:
        raise SimulationError("sweep run did not start like the probe run")
    clock = run["clk"][run["clk"] > divider[skip] - 2 * period]
    measured = [0] * skip + ratios(clock, divider[skip:len(plan) + 1])

    result = {}
    for value in range(8):
        number = SWEEP.index(value)
        if number == 0:
            periods = measured[skip:change_periods[0] + 1]
        else:
            begin = change_periods[number - 1] + 1
            periods = measured[begin:begin + PERIODS_PER_VALUE]
        wrong = [n for n in periods if n != 8 + value]
        result[f"ratio_{value}"] = float(wrong[0] if wrong else periods[0])
        result[f"ratio_ok_{value}"] = float(not wrong)

    # the period holding the change keeps the old value, the next one takes the new
    retime = [measured[index] == 8 + plan[index] and measured[index + 1] == 8 + plan[index + 1]
              for index in change_periods]
    result["retime_ok"] = float(all(retime))

    # ripple delay and supply power at the start value
    settled = divider[skip:change_periods[0] + 1]
    delay, spread = causal_delay([clock, run["q1_0"], run["q1_1"], settled])
    result["delay_ps"] = delay * 1e12
    result["delay_spread_ps"] = spread * 1e12
    a, b = settled[0], settled[-1]
    mask = (run["time"] >= a) & (run["time"] <= b)
    charge = np.trapezoid(run["current"][mask], run["time"][mask])
    result["power_mw"] = -charge / (b - a) * corner.vdd * 1e3
    result["all_ok"] = float(all(result[f"ratio_ok_{value}"] for value in range(8))
                             and result["retime_ok"])
    return result


def main(argv):
    frequencies = [float(f) for f in argv] or [5.1, 8.32]
    name = os.environ.get("LIZENDO_CORNER", "tt")
    for f_in in frequencies:
        workdir = ROOT / "build" / "lz_mmd" / name / f"{f_in:g}"
        corner = block_corner(name, workdir)
        values = check_ratios(corner, f_in, workdir)
        for key, value in values.items():
            print(f"{name} {f_in:g} GHz {key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
