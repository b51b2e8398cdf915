import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .measure import pwl, strict_crossings
from .spice import CORNERS, ROOT, Corner, SimulationError

KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R"]

# modsel order of the sweep: every value once, with large and small steps between them
SWEEP = [2, 0, 7, 1, 6, 3, 5, 4]
PERIODS_PER_VALUE = 4
STARTUP_PERIODS = 4

# the delay run starts from 0 v and its first two div edges can be start-up
# edges. every later edge was settled to 0.001 ps at tt, so the run ends two
# periods after the start-up and the delays of the edges after it must agree
DELAY_STARTUP = 2
DELAY_PERIODS = 2
DELAY_AGREEMENT = 0.5e-12


def cycles_between(clock_edges, start, stop):
    """Clock cycles from one divider edge to the next.

    The count runs from half a period after the last clock edge before start,
    over the length of the interval, so the clk-to-div delay may sit anywhere
    in the clock period and move by up to half a period.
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
    before = clock_edges[clock_edges <= start]
    if before.size == 0 or stop - start + before[-1] > clock_edges[-1] + 0.5 * period:
        raise ValueError("divider edges lie outside the clock record")
    begin = before[-1] + 0.5 * period
    count = np.count_nonzero((clock_edges >= begin) & (clock_edges < begin + stop - start))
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
    """Delays from the first signal of a ripple chain to the last, one for each output edge.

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
    return np.array(delays)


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


def settled_delay(delays, tolerance=DELAY_AGREEMENT):
    """Largest of the delays of successive divider periods, which must agree within tolerance."""
    delays = np.asarray(list(delays), dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need two or more finite delays")
    if np.ptp(delays) > tolerance:
        raise ValueError(f"delays spread over {np.ptp(delays) * 1e12:.3f} ps, the divider has not settled")
    return float(delays.max())


def block_corner(name, workdir):
    """A local corner that needs only this block and its load."""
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
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{block}.sp").read_text()
                               for block in ("lz_mmd", "lz_pfd")))
    return Corner(name, process, vdd, temp, res_scale, cap_scale, header, netlist, workdir)


def _pwl(points):
    return pwl([(t * 1e12, v) for t, v in points], time="{:.3f}p", value="{:.4f}")


def _deck(corner, f_in_ghz, changes, stop, directory, drive):
    """changes: (time, modsel) pairs, the first at time 0"""
    period = 1e-9 / f_in_ghz
    cells = spice.kit_cells(KIT, directory)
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

    # next stages: the pfd with its sense flop, held in preset, and the logic's input inverter
    lines += ["Xpfd vdd vss vss div vdd up upb dn dnb early trim0 trim1 trim2 trim3 trim4 lz_pfd",
              "Xlogic vss vdd div logic_in INVx1_ASAP7_75t_R"]
    # trim inputs at code 16 from kit inverters
    lines += [f"Xtrim{bit} vss vdd {'vss' if bit == 4 else 'vdd'} trim{bit} INVx1_ASAP7_75t_R" for bit in range(5)] + [""]

    # steps of 5 ps stalled the kit inverter at 4 ghz, so the step is capped
    step = min(period / 50, 2.5e-12)
    lines += [f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
              ".options method=trap",
              ".control", "run",
              "wrdata waves.txt v(clk) v(div) v(xdut.q1_0) v(xdut.q1_1) i(vdut)",
              "let t_end = time[length(time) - 1]",
              "print t_end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _simulate(corner, f_in_ghz, changes, stop, directory, name, drive):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = _deck(corner, f_in_ghz, changes, stop, directory, drive)
    values, _, _ = spice.run(deck, directory, name, expect=["t_end"])
    if values["t_end"] < 0.99 * stop:
        raise SimulationError(f"{name}: transient stopped at {values['t_end']:.4g} s")
    time, (clk, div, q1_0, q1_1, current) = spice.read_wrdata(directory / "waves.txt", 5)
    (directory / "waves.txt").rename(directory / f"{name}.txt")
    if time[-1] < 0.99 * stop:
        raise SimulationError(f"{name}: waveform ends at {time[-1]:.4g} s")
    return _waves(time, clk, div, q1_0, q1_1, current, corner.vdd)


def _waves(time, clk, div, q1_0, q1_1, current, vdd):
    half = vdd / 2
    return dict(time=time,
                clk=strict_crossings(time, clk, half),
                div=strict_crossings(time, div, half),
                div_fall=strict_crossings(time, div, half, rising=False),
                div_20=strict_crossings(time, div, 0.2 * vdd),
                div_80=strict_crossings(time, div, 0.8 * vdd),
                q1_0=strict_crossings(time, q1_0, half),
                q1_1=strict_crossings(time, q1_1, half),
                current=current)


def clock_to_div_delay(corner, f_in_ghz, workdir, modsel=2):
    """Clock-to-div delay (s) of the settled divider from one short run at a fixed ratio."""
    period = 1e-9 / f_in_ghz
    length = (8 + modsel) * period
    # one spare period, because a divider started from 0 V can take a few clock cycles more
    # before its first regular edge (ff_hot_low)
    run = _simulate(corner, f_in_ghz, [(0.0, modsel)], (DELAY_STARTUP + DELAY_PERIODS + 1) * length,
                    workdir, "delay", "pulse")
    settled = run["div"][DELAY_STARTUP:]
    if settled.size < DELAY_PERIODS + 1:
        raise SimulationError(f"divider gave {run['div'].size} edges in the delay run")
    try:
        return settled_delay(causal_delay([run["clk"], run["q1_0"], run["q1_1"], settled]))
    except ValueError as error:
        raise SimulationError(f"{workdir}: {error}")


def check_ratios(corner, f_in_ghz, workdir, drive="pulse"):
    """Divide ratios, retiming, clk-to-div delay and power of lz_mmd at one input frequency."""
    period = 1e-9 / f_in_ghz
    workdir = Path(workdir)

    # find the first settled edge with the start value held
    start = SWEEP[0]
    length = (8 + start) * period
    probe = _simulate(corner, f_in_ghz, [(0.0, start)], (STARTUP_PERIODS + 3) * length + 1e-9,
                      workdir, "probe", drive)
    steady = np.abs(np.diff(probe["div"]) / length - 1) < 0.002
    candidates = [k for k in range(1, steady.size - 1) if steady[k] and steady[k + 1]]
    if not candidates:
        raise SimulationError(f"divider did not settle to {8 + start} in {probe['div'].size} edges")
    skip = candidates[0]
    first = probe["div"][skip]

    # each change lands half a divider period after an edge, where the logic moves modsel when locked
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
    if divider.size < len(plan) + 1 or abs(divider[skip] - first) > 0.25 * period:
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

    # ripple delay at the start value
    settled = divider[skip:change_periods[0] + 1]
    delays = causal_delay([clock, run["q1_0"], run["q1_1"], settled])
    result["delay_ps"] = worst(delays, "max") * 1e12
    result["delay_spread_ps"] = (worst(delays, "max") - worst(delays, "min")) * 1e12

    # high time and a clean rising edge at every divider period of the sweep
    sweep = (divider[skip], divider[len(plan)])
    falls = run["div_fall"][(run["div_fall"] > sweep[0]) & (run["div_fall"] < sweep[1])]
    if falls.size != len(plan) - skip:
        raise SimulationError(f"{falls.size} falling div edges in {len(plan) - skip} periods")
    result["div_high_ps"] = worst(falls - divider[skip:len(plan)], "min") * 1e12
    crossings = [np.count_nonzero((run[key] > sweep[0] - period / 2) & (run[key] < sweep[1] + period / 2))
                 for key in ("div_20", "div", "div_80")]
    result["div_clean"] = float(crossings[0] == crossings[1] == crossings[2] == len(plan) - skip + 1)

    # supply power over whole periods at the start value
    a, b = settled[0], settled[-1]
    mask = (run["time"] >= a) & (run["time"] <= b)
    charge = np.trapezoid(run["current"][mask], run["time"][mask])
    result["power_mw"] = float(-charge / (b - a) * corner.vdd * 1e3)
    result["all_ok"] = float(all(result[f"ratio_ok_{value}"] for value in range(8))
                             and result["retime_ok"] and result["div_clean"])
    return result


def main(argv):
    drive = "sine" if "--sine" in argv else "pulse"
    frequencies = [float(f) for f in argv if f != "--sine"] or [5.1, 8.32]
    name = os.environ.get("LIZENDO_CORNER", "tt")
    for f_in in frequencies:
        workdir = ROOT / "build" / "lz_mmd" / name / f"{f_in:g}_{drive}"
        corner = block_corner(name, workdir)
        values = check_ratios(corner, f_in, workdir, drive)
        for key, value in values.items():
            print(f"{name} {f_in:g} GHz {drive} {key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
