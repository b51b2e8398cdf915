import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .measure import MeasurementError

# a shorter record leaves too few fractional periods to separate the pattern from the drift
MIN_PERIODS = 8


def phase_errors(edges, ratios, freq, period):
    """Phase error of the VCO (rad) at every divider edge, against an ideal VCO at freq.

    The VCO completes exactly ratios[k] cycles between edges k and k + 1, so
    its phase at an edge is the running sum of the ratios before it. The
    ideal phase is freq times the time since the first edge. Every divider
    period must lie within a quarter of the reference period.
    """
    if edges is None or ratios is None:
        raise MeasurementError("no divider record")
    edges = np.asarray(edges, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("need two or more divider edges")
    if ratios.shape != (edges.size - 1,):
        raise MeasurementError(f"{ratios.size} ratios for {edges.size - 1} divider periods")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(ratios))):
        raise MeasurementError("the record holds a non-finite value")
    if np.any(ratios != np.round(ratios)) or np.any(ratios < 1):
        raise MeasurementError("a divide ratio is not a positive whole number")
    if not (freq > 0 and period > 0):
        raise MeasurementError("frequency and reference period must be positive")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > 0.25 * period):
        worst = int(np.argmax(np.abs(gaps - period)))
        raise MeasurementError(f"divider period {worst} is {gaps[worst] * 1e9:.4f} ns, "
                               f"not one reference period")
    cycles = np.concatenate([[0.0], np.cumsum(ratios)])
    return 2 * math.pi * (cycles - freq * (edges - edges[0]))


def pattern_spectrum(phase, modulus):
    """Peak phase deviation (rad) at each harmonic of fref/modulus up to fref/2, and the rest.

    The window is the last whole number of fractional periods. The mean and
    the linear drift are taken from the mean of each fractional period, which
    the periodic pattern does not move, and removed from every sample. The
    harmonics are then the DFT bins of the window that fall on multiples of
    fref/modulus. The largest other bin is returned beside them.
    """
    phase = np.asarray(phase, dtype=float)
    if modulus != int(modulus) or modulus < 2:
        raise MeasurementError(f"modulus {modulus} is not a whole number of two or more")
    modulus = int(modulus)
    periods = phase.size // modulus
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{phase.size} samples hold {periods} fractional periods, "
                               f"fewer than {MIN_PERIODS}")
    window = phase[phase.size - periods * modulus:]

    means = window.reshape(periods, modulus).mean(axis=1)
    slope, offset = np.polyfit(np.arange(periods), means, 1)
    position = (np.arange(window.size) - 0.5 * (modulus - 1)) / modulus
    detrended = window - (offset + slope * position)

    spectrum = np.abs(np.fft.rfft(detrended)) / window.size
    spectrum[1:] *= 2
    if window.size % 2 == 0:
        spectrum[-1] /= 2
    bins = periods * np.arange(1, modulus // 2 + 1)
    others = np.ones(spectrum.size, dtype=bool)
    others[0] = False
    others[bins] = False
    return spectrum[bins], float(spectrum[others].max()) if others.any() else 0.0, periods


def sideband_dbc(peak):
    """Level of each sideband of a small sinusoidal phase deviation of the given peak (rad)."""
    peak = np.asarray(peak, dtype=float)
    return 20 * np.log10(np.maximum(peak, 1e-30) / 2)


def worst_spur(edges, ratios, freq, period, modulus):
    """Worst fractional spur (dBc) of a locked tail, its offset from the carrier, and the rest.

    The channel must sit on the raster of fref/modulus, which holds every
    fractional channel of that modulus.
    """
    ratio = freq * period * modulus
    if not (np.isfinite(ratio) and abs(ratio - round(ratio)) < 1e-6):
        raise MeasurementError(f"{freq / 1e9:.6g} GHz is not on the raster of 1/{modulus} of the reference")
    phase = phase_errors(edges, ratios, freq, period)
    peaks, rest, periods = pattern_spectrum(phase, modulus)
    worst = int(np.argmax(peaks))
    return {
        "spur_dbc": float(sideband_dbc(peaks[worst])),
        "spur_offset_hz": (worst + 1) / (modulus * period),
        "harmonics_dbc": [float(level) for level in sideband_dbc(peaks)],
        "other_dbc": float(sideband_dbc(rest)),
        "periods": periods,
        "phase_rms_rad": float(np.std(phase)),
    }


def model_record(path, start, stop=None):
    """Divider edges after start (s) and the ratio of each divider period from a model run's edges.vcd.

    The retimed bits r2 r1 r0 change just after a divider edge, so each
    period takes their value at its middle.
    """
    from .model import bus_values, read_changes, read_vcd

    edges = read_vcd(path).get("div_dig")
    if edges is None:
        raise MeasurementError(f"{path} has no div_dig")
    edges = edges[(edges > start) & (edges < (np.inf if stop is None else stop))]
    if edges.size < 2:
        raise MeasurementError("fewer than two divider edges in the window")
    values = bus_values(read_changes(path), ["r2", "r1", "r0"])
    times = np.array([time for time, _ in values])
    middles = 0.5 * (edges[:-1] + edges[1:])
    ratios = []
    for middle in middles:
        value = values[int(np.searchsorted(times, middle, side="right")) - 1][1]
        if value is None:
            raise MeasurementError(f"the retimed ratio is unknown at {middle * 1e6:.4f} us")
        ratios.append(8 + value)
    return edges, np.array(ratios)


def locked_since(path):
    """Time from which the sequencer stays in locked to the end of a cold run's edges.vcd."""
    from .model import LOCKED, bus_values, read_changes

    states = bus_values(read_changes(path), ["s2", "s1", "s0"])
    if not states or states[-1][1] != LOCKED:
        raise MeasurementError("the run does not end in locked")
    return states[-1][0]


def model_spur(params, directory, freq, modulus, length, tail, start_gain=None):
    """Cold start with the LMS on, then the spur of the last tail seconds, all of them in locked."""
    from . import spice
    from .model import OSDI, T_START, Run, channel, check_build, deck, ideal_gain

    check_build()
    nint, frac = channel(freq, modulus)
    gain = ideal_gain(params, freq, modulus) if start_gain is None else start_gain
    run = Run(nint=nint, frac=frac, modulus=modulus, gain=gain, vstart=params.vdd / 2, length=length,
              lms=True, cold=True)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    _, _, cpu = spice.run(deck(params, run, directory), directory, "spur", expect=["points"], extra_osdi=[OSDI])
    vcd = directory / "edges.vcd"
    stop = T_START + length
    begin = stop - tail
    locked = locked_since(vcd)
    if locked > begin:
        raise MeasurementError(f"locked only from {locked * 1e6:.3f} us, after the tail begins")
    edges, ratios = model_record(vcd, begin, stop)
    figures = worst_spur(edges, ratios, freq, 1 / 500e6, modulus)
    figures.update({"cpu_s": cpu, "locked_us": (locked - T_START) * 1e6})
    return figures


def main(argv):
    import argparse
    from concurrent.futures import ThreadPoolExecutor

    from .model import nominal
    from .spice import ROOT

    parser = argparse.ArgumentParser(prog="python3 -m lizendo.spur")
    parser.add_argument("seeds", help="seeds.json written by python3 -m lizendo.mismatch")
    parser.add_argument("--freq", type=float, default=6.3e9)
    parser.add_argument("--length", type=float, default=30e-6)
    parser.add_argument("--tail", type=float, default=8e-6)
    args = parser.parse_args(argv)
    result = json.loads(Path(args.seeds).read_text())
    worst = result["seeds"][str(result["worst"])]
    fit = worst["fit"]

    base = nominal(result["corner"])
    seeded = replace(base, code_limit=result["limit"], **fit)
    ideal = replace(seeded, dtc_bow=0.0, dtc_skew=0.0, dtc_segments=(0.0,) * 8, dtc_bits=(0.0,) * 6)
    workdir = Path(os.environ.get("LIZENDO_LOCAL") or ROOT / "build" / "local") / "spur" / result["corner"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(model_spur, params, workdir / label, args.freq, 5, args.length, args.tail)
                for label, params in (("seed", seeded), ("ideal", ideal))}
        figures = {label: job.result() for label, job in jobs.items()}
    print(f"corner = {result['corner']}, seed {result['worst']}, {args.freq / 1e9:g} GHz")
    for label, values in figures.items():
        print(f"{label}: spur_dbc = {values['spur_dbc']:.2f} at {values['spur_offset_hz'] / 1e6:.0f} MHz, "
              "harmonics_dbc = " + " ".join(f"{v:.2f}" for v in values["harmonics_dbc"])
              + f", other_dbc = {values['other_dbc']:.2f}, periods = {values['periods']}, "
              f"locked_us = {values['locked_us']:.2f}, cpu_s = {values['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
