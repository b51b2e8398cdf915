import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model, spice
from .lock import MeasurementError, fractional_average

CHANNELS = tuple(round(4.0e9 + 1e8 * k) for k in range(25))
RASTER = 1e8
MODULUS = 5
MU = 2
WORKERS = 2

# A fractional hop reaches locked 4,226 to 5,378 cycles after its write when it keeps the band or
# steps up to two bands (counts of 64 + 512, acquire 4 x 256, one calibration window of 2048 and
# the short trim of 3 x 192), and up to about 7,100 when it needs a second calibration window or
# a fifth acquire window and the re-centred trim. The code table then settles within about 1,040
# cycles, and the recorded cycles end the dwell. An integer hop reaches locked within 2,178 cycles
# and has no table, so it gets INTEGER_DWELL_CYCLES.
DWELL_CYCLES = 9216
INTEGER_DWELL_CYCLES = 4096
# the first fractional channel after an integer cold start calibrates G from its start value,
# which takes a second window
CALIBRATE_WINDOW = 2048
# make poincare: the first sweep form, long enough for lz_ctrl's whole sequence on every channel
LONG_DWELL_CYCLES = 16384
RECORD_CYCLES = 250
FINAL_PERIODS = 4

STATE_NODES = ["s2", "s1", "s0"]
RATIO_NODES = ["r2", "r1", "r0"]
CLOSED_STATES = (3, 4, 5, 6)
DIVIDE_ADDRESS = 1
LOCKED_BIT, LOSS_BIT, CAL_DONE_BIT, CAL_FAIL_BIT, LOCK_FAIL_BIT = 0, 1, 2, 3, 4


def divide_word(freq, modulus=MODULUS):
    nint, frac = model.channel(freq, modulus)
    return nint | (frac << 4) | (modulus << 8)


def first_cycles(freq, modulus=MODULUS):
    """Reference cycles of the first channel, a cold start as long as model.cold_start runs it."""
    _, frac = model.channel(freq, modulus)
    length = model.COLD_START_INTEGER if frac == 0 else model.COLD_START_FRACTIONAL
    return int(round(length / model.TREF))


def channel_cycles(freqs, dwell, modulus=MODULUS):
    """Reference cycles of every channel: a whole cold start, then dwell for each fractional hop.

    A hop to an integer channel gets INTEGER_DWELL_CYCLES at most.

    A run that starts on an integer channel holds G at its start value
    there, so the first fractional channel after it gets CALIBRATE_WINDOW
    more.
    """
    fractional = [model.channel(freq, modulus)[1] != 0 for freq in freqs]
    cycles = [first_cycles(freqs[0], modulus)]
    for k in range(1, len(freqs)):
        first_calibration = fractional[k] and not any(fractional[:k])
        hop = dwell if fractional[k] else min(dwell, INTEGER_DWELL_CYCLES)
        cycles.append(hop + (CALIBRATE_WINDOW if first_calibration else 0))
    return cycles


def channel_spans(freqs, dwell, modulus=MODULUS):
    """(start, stop) in s of every channel: the cold start, then each write to the next."""
    ends = np.cumsum(channel_cycles(freqs, dwell, modulus))
    bounds = [model.T_START - model.TREF] + [model.T_START + int(cycle) * model.TREF for cycle in ends]
    return list(zip(bounds[:-1], bounds[1:]))


def sweep_run(params, freqs, dwell=DWELL_CYCLES, modulus=MODULUS, mu=MU, start_gain=None, gain_first=False):
    """One model run through freqs: a cold start on the first, then a divide write every dwell cycles.

    The channels run as long as channel_cycles gives, and the run ends with
    the last channel. The status register is read for the whole run, or
    only from the first write on with gain_first, so that rdata carries G
    through the cold start.
    """
    nint, frac = model.channel(freqs[0], modulus)
    cycles = np.cumsum(channel_cycles(freqs, dwell, modulus))
    writes = tuple((int(cycle), DIVIDE_ADDRESS, divide_word(freq, modulus)) for cycle, freq in zip(cycles, freqs[1:]))
    gain = model.ideal_gain(params, freqs[0], modulus) if start_gain is None else start_gain
    stop = model.T_START + int(cycles[-1]) * model.TREF
    return model.Run(nint=nint, frac=frac, modulus=modulus, gain=gain, vstart=params.vdd / 2,
                     length=stop - model.T_START, lms=True, cold=True, mu=mu, writes=writes,
                     read_address=model.GAIN_ADDRESS if gain_first else model.STATUS_ADDRESS,
                     read_after=model.STATUS_ADDRESS)


def value_at(values, when):
    """Value of a (time, value) list, as bus_values gives it, at time when."""
    times = [time for time, _ in values]
    index = int(np.searchsorted(times, when, side="right")) - 1
    return None if index < 0 else values[index][1]


def divide_ratios(div_edges, ratio_values):
    """Divide ratio of each divider period between the edges given, from the retimed ratio bits.

    ratio_values holds (time, value of r2 r1 r0). A period takes the value
    at its middle, because the retiming flops load a new value just after
    the edge that opens the period.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise MeasurementError("fewer than two divider edges")
    times = np.array([time for time, _ in ratio_values], dtype=float)
    middles = 0.5 * (div_edges[:-1] + div_edges[1:])
    ratios = []
    for begin, index in zip(div_edges[:-1], np.searchsorted(times, middles, side="right") - 1):
        value = None if index < 0 else ratio_values[index][1]
        if value is None:
            raise MeasurementError(f"the ratio bits are unknown at {begin * 1e6:.4f} us")
        ratios.append(8 + value)
    return np.array(ratios, dtype=int)


def judge_channel(start, stop, states, status, refd_edges, div_edges, ratio_values, modulus=MODULUS,
                  record=RECORD_CYCLES):
    """Verdict on one channel from its divide write at start to the next at stop.

    The state must reach locked after start and hold it until stop, with
    neither lock_fail nor a new loss_of_lock in the status word, and at
    least record cycles before stop. The error over the last record cycles
    is sampled once per reference period and averaged over each fractional
    period; every average must lie within the lock row's 2 ps of the mean of
    the last FINAL_PERIODS fractional periods. The divider edges and ratios
    of those cycles are returned for the spur.
    """
    if not stop - start > (record + 2) * model.TREF:
        raise MeasurementError("the dwell is shorter than the recorded cycles")
    inside = [(time, code) for time, code in states if start < time < stop]
    if any(code is None for _, code in inside):
        raise MeasurementError(f"the state turns unknown between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    # rdata shows the divide register in the cycles of the writes that open and close the dwell
    word = [] if status is None else \
        [(time, value) for time, value in status if start + 2 * model.TREF < time < stop - model.TREF]
    if any(value is None for _, value in word):
        raise MeasurementError(f"the status word turns unknown between {start * 1e6:.3f} and {stop * 1e6:.3f} us")

    reasons = []
    arrivals = [time for time, code in inside if code == model.LOCKED]
    locked = arrivals[0] if arrivals else None
    if locked is None:
        reasons.append("never locked")
    else:
        left = [time for time, code in inside if time > locked and code != model.LOCKED]
        if left:
            reasons.append(f"left locked at {(left[0] - start) * 1e6:.3f} us")
        if locked > stop - record * model.TREF:
            reasons.append(f"locked at {(locked - start) * 1e6:.3f} us, too late to judge")
    first = None if status is None else value_at(status, start + 2 * model.TREF)
    words = ([] if first is None else [first]) + [value for _, value in word]
    if any(value >> LOCK_FAIL_BIT & 1 for value in words):
        reasons.append("lock_fail")
    if first is not None and not first >> LOSS_BIT & 1 and any(value >> LOSS_BIT & 1 for value in words):
        reasons.append("loss_of_lock")

    window = stop - (record + 0.5) * model.TREF
    deviation = final = None
    try:
        errors = model.sample_errors(refd_edges, div_edges, window, stop)
        if errors.size != record:
            raise MeasurementError(f"{errors.size} reference edges in the last {record} cycles")
        averaged = fractional_average(errors, modulus)
        final = float(np.mean(averaged[-FINAL_PERIODS * modulus:]))
        deviation = float(np.max(np.abs(averaged - final)))
        if deviation > model.SETTLE_PS:
            reasons.append(f"error moves {deviation:.2f} ps from its final value")
    except MeasurementError as error:
        errors = np.array([])
        reasons.append(str(error))

    div_edges = np.asarray(div_edges, dtype=float)
    kept = div_edges[(div_edges > window - 0.5 * model.TREF) & (div_edges < stop)]
    cal_done = bool(words and words[-1] >> CAL_DONE_BIT & 1)
    cal_fail = bool(words and words[-1] >> CAL_FAIL_BIT & 1)
    return {"locked": not reasons, "reasons": reasons,
            "locked_us": None if locked is None else (locked - start) * 1e6,
            "held_cycles": None if locked is None else (stop - locked) / model.TREF,
            "cal_done": cal_done, "cal_fail": cal_fail, "status_read": status is not None,
            "final_ps": final, "deviation_ps": deviation, "errors_ps": errors,
            "div_edges": kept, "ratios": divide_ratios(kept, ratio_values) if kept.size > 1 else np.array([])}


def read_sweep(directory, freqs, dwell, modulus=MODULUS, gain_first=False):
    """Verdicts of every channel of one run from its edges.vcd, in the order swept.

    A channel counts as calibrated where it locked on a fractional ratio and
    its status ends with cal_done and without cal_fail. With gain_first the
    first channel has no status word and is judged on its states alone.
    """
    changes = model.read_changes(Path(directory) / "edges.vcd")
    states = model.bus_values(changes, STATE_NODES)
    status = model.bus_values(changes, model.RDATA_NODES)
    ratios = model.bus_values(changes, RATIO_NODES)
    edges = model.rising_edges(changes)
    for name in ("refd_dig", "div_dig"):
        if edges[name].size == 0:
            raise MeasurementError(f"{directory}: no {name} edges")
    results = []
    spans = channel_spans(freqs, dwell, modulus)
    for k, (freq, (start, stop)) in enumerate(zip(freqs, spans)):
        result = judge_channel(start, stop, states, None if gain_first and k == 0 else status,
                               edges["refd_dig"], edges["div_dig"], ratios, modulus)
        _, frac = model.channel(freq, modulus)
        result["calibrated"] = bool(result["locked"] and frac != 0 and result["cal_done"]
                                    and not result["cal_fail"])
        results.append({"freq": freq, "start": start, "stop": stop, "directory": str(directory), **result})
    return results


def map_errors(directory):
    """Error at every ref_d edge while the loop is closed, in ps, with the index of its reference cycle.

    The error is ref_d less the nearest divider edge, without the half-period
    check of sample_errors, because the map also shows the cycles of acquire.
    """
    changes = model.read_changes(Path(directory) / "edges.vcd")
    states = model.bus_values(changes, STATE_NODES)
    edges = model.rising_edges(changes)
    refd, div = edges["refd_dig"], edges["div_dig"]
    if refd.size < 2 or div.size < 2:
        raise MeasurementError(f"{directory}: too few edges for the map")
    index = np.clip(np.searchsorted(div, refd), 1, div.size - 1)
    before, after = div[index - 1], div[index]
    nearest = np.where(refd - before <= after - refd, before, after)
    times = np.array([time for time, _ in states])
    codes = np.array([-1 if code is None else code for _, code in states])
    closed = np.isin(codes[np.clip(np.searchsorted(times, refd, side="right") - 1, 0, None)], CLOSED_STATES)
    cycles = np.round((refd - model.T_START) / model.TREF).astype(int)
    return cycles[closed], (refd - nearest)[closed] * 1e12


def gap(freqs_forward, failed_forward, freqs_backward, failed_backward):
    """Widest interval (Hz) of the swept span in which lock was not shown in both directions.

    Each channel stands for the frequencies of the span nearer to it than to
    any other channel swept, so an interior channel covers one raster step
    and an end channel half a step. A channel fails where it failed in
    either direction or was swept in only one, and the gap is the widest
    union of the cells of adjacent failed channels; 0 when every channel
    locked both ways.
    """
    swept = sorted(set(freqs_forward) | set(freqs_backward))
    if not swept:
        raise MeasurementError("no channel swept")
    unknown = (set(failed_forward) - set(freqs_forward)) | (set(failed_backward) - set(freqs_backward))
    if unknown:
        raise MeasurementError(f"failed channels {sorted(unknown)} were not swept")
    failed = set(failed_forward) | set(failed_backward) | (set(freqs_forward) ^ set(freqs_backward))
    edges = [swept[0]] + [0.5 * (a + b) for a, b in zip(swept, swept[1:])] + [swept[-1]]
    widest = run = 0.0
    for k, freq in enumerate(swept):
        run = run + edges[k + 1] - edges[k] if freq in failed else 0.0
        widest = max(widest, run)
    return widest


def sweep(params, freqs, directory, dwell=DWELL_CYCLES, modulus=MODULUS, mu=MU, start_gain=None,
          gain_first=False):
    """One run through freqs in the order given; returns the verdicts and the cpu seconds."""
    model.check_build()
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    run = sweep_run(params, freqs, dwell, modulus, mu, start_gain, gain_first)
    _, _, cpu = spice.run(model.deck(params, run, directory), directory, "sweep",
                          expect=["vctrl_end", "points"], extra_osdi=[model.OSDI], timeout=6 * 3600)
    return read_sweep(directory, freqs, dwell, modulus, gain_first), cpu


def save_records(path, records):
    """Divider edges and ratios of the recorded cycles of every channel, by direction, in one npz."""
    arrays = {}
    for direction, results in records.items():
        for result in results:
            name = f"{direction}_{result['freq'] / 1e6:.0f}mhz"
            arrays[f"{name}_div_edges"] = result["div_edges"]
            arrays[f"{name}_ratios"] = result["ratios"]
            arrays[f"{name}_locked"] = np.array(result["locked"])
            arrays[f"{name}_calibrated"] = np.array(result.get("calibrated", False))
    np.savez_compressed(path, **arrays)


def direction_figures(name, results, cpu):
    """Printed figures of one direction, and its failed channels."""
    failed = [r["freq"] for r in results if not r["locked"]]
    times = [r["locked_us"] for r in results[1:] if r["locked"]]
    held = [r["held_cycles"] for r in results[1:] if r["locked"]]
    settle = [r["deviation_ps"] for r in results if r["locked"]]
    span = results[-1]["stop"] - model.T_START if results else 0.0
    figures = {f"poincare_{name}_failed": len(failed),
               f"poincare_{name}_locked_max_us": max(times) if times else float("nan"),
               f"poincare_{name}_first_locked_us": results[0]["locked_us"] if results[0]["locked"] else float("nan"),
               f"poincare_{name}_held_min_cycles": min(held) if held else float("nan"),
               f"poincare_{name}_settle_max_ps": max(settle) if settle else float("nan"),
               f"poincare_{name}_cal_fail": sum(r["cal_fail"] for r in results),
               f"poincare_{name}_calibrated": sum(r["calibrated"] for r in results),
               f"poincare_{name}_cpu_s": cpu,
               f"poincare_{name}_cpu_s_per_us": cpu / ((span + model.T_START) * 1e6)}
    return figures, failed


def sweep_figures(corner, params, workdir, channels=CHANNELS, dwell=DWELL_CYCLES, workers=WORKERS,
                  start_gain_scale=None):
    """Forward and backward sweeps at a corner on up to two workers; figures and the records.

    The records are the verdicts of every channel by direction, with the
    divider edges and ratios of their last cycles, also saved in
    poincare.npz. start_gain_scale sets the start gain of each run's cold
    start against its ideal gain, and the forward run then reads G through
    its first channel, so that channel can stand for a cold start of its
    own. A run that stops is printed and leaves out the figures that need
    both directions (poincare_channels and poincare_gap_mhz) and the
    records.
    """
    workdir = Path(workdir)
    channels = sorted(channels)
    directions = {"forward": channels, "backward": channels[::-1]}

    def one(name):
        freqs = directions[name]
        gain = None if start_gain_scale is None else \
            start_gain_scale * model.ideal_gain(params, freqs[0], MODULUS)
        return sweep(params, freqs, workdir / name, dwell, start_gain=gain,
                     gain_first=start_gain_scale is not None and name == "forward")

    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        jobs = {name: pool.submit(one, name) for name in directions}
        outcome, stopped = {}, []
        for name, job in jobs.items():
            try:
                outcome[name] = job.result()
            except (spice.SimulationError, MeasurementError) as error:
                print(f"poincare {corner.name} {name}: sweep stopped: {error}", file=sys.stderr)
                stopped.append(name)

    figures, failed, records = {}, {}, {}
    for name, (results, cpu) in outcome.items():
        values, failed[name] = direction_figures(name, results, cpu)
        figures.update(values)
        for r in results:
            if not r["locked"]:
                print(f"poincare {corner.name} {name}: {r['freq'] / 1e9:.1f} GHz failed: "
                      + "; ".join(r["reasons"]), file=sys.stderr)
        records[name] = results
    figures["poincare_dwell_cycles"] = dwell
    figures["poincare_integer_dwell_cycles"] = min(dwell, INTEGER_DWELL_CYCLES)
    if stopped:
        return figures, None
    figures["poincare_channels"] = min(len(outcome[name][0]) for name in directions)
    figures["poincare_gap_mhz"] = gap(directions["forward"], failed["forward"],
                                      directions["backward"], failed["backward"]) / 1e6
    save_records(workdir / "poincare.npz", records)
    return figures, records


def print_channels(records, file=sys.stdout):
    """One line a channel: lock, time to locked, cycles held, settling of the tail and calibration."""
    for name, results in records.items():
        for r in results:
            locked = "none" if r["locked_us"] is None else f"{r['locked_us']:.3f} us"
            held = "none" if r["held_cycles"] is None else f"{r['held_cycles']:.0f}"
            deviation = "none" if r["deviation_ps"] is None else f"{r['deviation_ps']:.3f} ps"
            print(f"{name} {r['freq'] / 1e9:.1f} GHz: locked {int(r['locked'])} at {locked}, held {held} cycles, "
                  f"averaged error within {deviation}, cal_done {int(r['cal_done'])}, "
                  f"cal_fail {int(r['cal_fail'])}, calibrated {int(r['calibrated'])}", file=file)


def table_parameters(corner_name, table_path):
    """Nominal blocks at a corner with the band table of a vco bench run (vco_bands.txt).

    The band nearest 5.1 GHz at mid-window takes a straight line through its
    two table ends as its cubic.
    """
    params = model.nominal(corner_name)
    table = model.read_band_table(table_path)
    low, high = np.array(table["band_low"]), np.array(table["band_high"])
    band = int(np.argmin(np.abs(0.5 * (low + high) - 5.1e9)))
    window = params.window
    return replace(params, band=band, v0=0.5 * sum(window), f0=0.5 * (low[band] + high[band]),
                   kvco=(high[band] - low[band]) / (window[1] - window[0]), k2=0.0, k3=0.0, **table)


def plot_map(run_folder, output, label):
    """Error of reference period n + 1 against period n over both sweeps, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 4.2), dpi=100)
    for name, colour in (("forward", "tab:blue"), ("backward", "tab:orange")):
        cycles, errors = map_errors(Path(run_folder) / name)
        following = np.diff(cycles) == 1
        axis.plot(errors[:-1][following], errors[1:][following], ",", color=colour, alpha=0.5,
                  rasterized=True, label=name)
    axis.set_xscale("symlog", linthresh=2)
    axis.set_yscale("symlog", linthresh=2)
    axis.set_xlabel("phase error of period n (ps)")
    axis.set_ylabel("phase error of period n + 1 (ps)")
    axis.set_title(label, fontsize=8)
    axis.legend(loc="upper left", fontsize=8, markerscale=20)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.poincare")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="forward and backward sweeps with nominal blocks and a band table")
    run.add_argument("--corner", default="tt")
    run.add_argument("--table", required=True, help="vco_bands.txt of a vco bench run at the corner")
    run.add_argument("--first", type=float, default=4.0, help="lowest channel in GHz")
    run.add_argument("--last", type=float, default=6.4, help="highest channel in GHz")
    run.add_argument("--dwell", type=int, default=DWELL_CYCLES, help="reference cycles per channel")
    run.add_argument("--workers", type=int, default=WORKERS)
    run.add_argument("--workdir", required=True)
    plot = commands.add_parser("plot", help="the map of a run folder as a PNG")
    plot.add_argument("run_folder")
    plot.add_argument("output")
    plot.add_argument("--label", default="Poincare map")
    args = parser.parse_args(argv)

    if args.command == "plot":
        plot_map(args.run_folder, args.output, args.label)
        return 0
    model.build()
    params = table_parameters(args.corner, args.table)
    channels = [freq for freq in CHANNELS if args.first * 1e9 - 1e3 <= freq <= args.last * 1e9 + 1e3]
    if not channels:
        parser.error("no channel of the raster between --first and --last")
    clock = time.process_time()
    figures, records = sweep_figures(spice.Corner.local(args.corner, args.workdir), params, args.workdir,
                                     channels, args.dwell, args.workers)
    print_channels(records or {})
    figures["python_cpu_s"] = time.process_time() - clock
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
