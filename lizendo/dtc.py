import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import charge, pwl, strict_crossings
from .spice import ROOT, SimulationError

BITS = 9
FULL_SCALE = 2 ** BITS - 1
REF_FREQUENCY = 500e6
PERIOD = 2.5e-9
HIGH = 1.5e-9
FIRST_EDGE = 0.2e-9
EDGE = 20e-12
CODE_DELAY = 0.7e-9
EXIT_LIMIT = 0.85e-9
WORKERS = 2

# endpoints, every segment boundary from both sides, and points between
SAMPLE_CODES = sorted(set(
    [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 48, FULL_SCALE]
    + [64 * k + offset for k in range(1, 8) for offset in (-1, 0, 32)]))


def edge_delays(time, vin, vout, level):
    """Delay from every rising edge of vin to the next rising edge of vout.

    Each output edge must come before the following input edge, so an edge
    lost in the chain or a delay longer than a period fails.
    """
    starts = strict_crossings(time, vin, level)
    ends = strict_crossings(time, vout, level)
    if starts.size == 0:
        raise ValueError("no rising input edge")
    delays = []
    for k, start in enumerate(starts):
        stop = starts[k + 1] if k + 1 < starts.size else np.inf
        after = ends[(ends > start) & (ends < stop)]
        if after.size != 1:
            raise ValueError(f"input edge {k} at {start:.4e} s has {after.size} output edges before the next")
        delays.append(after[0] - start)
    return np.array(delays)


def _transfer(codes, delays):
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise ValueError("codes and delays must be 1-d and of the same length")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise ValueError("codes or delays hold a non-finite value")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code is listed twice")
    order = np.argsort(codes)
    return codes[order], delays[order]


def full_range(codes, delays):
    """delay at full scale minus delay at code 0; both codes must be present"""
    codes, delays = _transfer(codes, delays)
    if codes[0] != 0 or codes[-1] != FULL_SCALE:
        raise ValueError(f"codes 0 and {FULL_SCALE} are both needed")
    return delays[-1] - delays[0]


def integral_nonlinearity(codes, delays):
    """Largest distance of the sampled transfer from the line through its end points."""
    codes, delays = _transfer(codes, delays)
    if codes.size < 3:
        raise ValueError("at least three codes are needed")
    slope = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    if slope <= 0:
        raise ValueError("the transfer does not rise from its first code to its last")
    line = delays[0] + slope * (codes - codes[0])
    return float(np.max(np.abs(delays - line)))


def differential_nonlinearity(codes, delays):
    """Largest distance of one step from the mean step, over sampled neighbours."""
    codes, delays = _transfer(codes, delays)
    if codes.size < 3:
        raise ValueError("at least three codes are needed")
    mean_step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    adjacent = np.nonzero(np.diff(codes) == 1)[0]
    if adjacent.size == 0:
        raise ValueError("no pair of neighbouring codes")
    steps = delays[adjacent + 1] - delays[adjacent]
    return float(np.max(np.abs(steps - mean_step)))


def code_bracket(codes, delays, limit):
    """Largest sampled code within limit and the smallest sampled code beyond it.

    The upper end is None when every code is within limit. A transfer that
    comes back under the limit above a code beyond it is not monotonic and fails.
    """
    codes, delays = _transfer(codes, delays)
    within = delays <= limit
    if not within[0]:
        raise ValueError(f"code {codes[0]:.0f} already exceeds the limit")
    if within.all():
        return int(codes[-1]), None
    first_out = int(np.argmin(within))
    if within[first_out:].any():
        raise ValueError("the transfer crosses the limit more than once")
    return int(codes[first_out - 1]), int(codes[first_out])


def _code_source(bit, codes):
    """Each bit reaches the block through a kit inverter, so the source level is inverted."""
    level = lambda code: "0" if (code >> bit) & 1 else "{vdd}"
    points = [(0.0, level(codes[0]))]
    for k in range(1, len(codes)):
        change = FIRST_EDGE + (k - 1) * PERIOD + HIGH + CODE_DELAY
        points += [(change, level(codes[k - 1])), (change + EDGE, level(codes[k]))]
    return f"Vcode{bit} code{bit} 0 pwl({pwl(points)})\n" \
           f"Xcode{bit} 0 vbench code{bit} d{bit} INVx2_ASAP7_75t_R\n"


def _load(corner):
    """The PFD's ref_d input where lz_pfd exists, else a kit inverter stand-in."""
    pfd = ROOT / "spice" / "lz_pfd.sp"
    if not pfd.exists():
        return "", "Xload 0 vbench out load INVx4_ASAP7_75t_R\n", "inverter"
    include = ""
    if ".subckt lz_pfd" not in Path(corner.netlist).read_text().lower():
        include = f".include {pfd}\n"
    return include, "Xload vbench 0 out 0 vbench up upb dn dnb early lz_pfd\n", "pfd"


def deck(corner, codes, wire=1, data="dtc.data", step=0.9e-12):
    """One transient that applies codes[k] to the rising edge of cycle k + 1.

    Cycle 0 repeats the first code and is thrown away, so every measured edge
    starts from the state that the previous period left. The input is low for
    1 ns like the reference but high for 1.5 ns, because the loaded nodes fall
    faster than they rise and at ss_hot a 1 ns pulse is lost near full scale.

    The code changes 0.3 ns before the next rising edge, once the falling edge
    has left the chain. A segment switched on while its node is still high
    pulls the node low and sends a false rising edge to the output.
    """
    extra, load, _ = _load(corner)
    # ngspice stops on a timestep too small when two breakpoints lie a whole
    # number of maximum steps apart, so the step is 0.9 ps against a 10 ps grid
    # of source corners and the stop time sits half a step off that grid
    stop = math.ceil((FIRST_EDGE + (len(codes) + 1) * PERIOD - 50e-12) / 10e-12) * 10e-12 + step / 2
    lines = [f"dtc bench {corner.name}\n", corner.includes(), extra,
             ".include kit_cells.spice\n",
             "Vdtc vdtc 0 {vdd}\n",
             "Vbench vbench 0 {vdd}\n",
             f"Vref ref 0 pulse({{vdd}} 0 {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{HIGH - EDGE:.4e} {PERIOD:.4e})\n",
             "Xref 0 vbench ref in INVx4_ASAP7_75t_R\n"]
    sequence = [codes[0]] + list(codes)
    lines += [_code_source(bit, sequence) for bit in range(BITS)]
    lines += ["Xdtc vdtc 0 in " + " ".join(f"d{bit}" for bit in range(BITS)) + f" out lz_dtc wire={wire}\n",
              load,
              ".options reltol=1e-4\n",
              ".control\n",
              f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic\n",
              f"wrdata {data} v(in) v(out) i(vdtc)\n",
              "echo dtc_done = 1\n",
              ".endc\n.end\n"]
    return "".join(lines)


def _run_codes(corner, codes, wire, directory, name):
    directory.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"], directory)
    data = f"{name}.data"
    (directory / data).unlink(missing_ok=True)
    try:
        spice.run(deck(corner, codes, wire, data), directory, name, expect=["dtc_done"])
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        spice.run(deck(corner, codes, wire, data, step=0.7e-12), directory, name, expect=["dtc_done"])
    time, (vin, vout, current) = spice.read_wrdata(directory / data, 3)
    # ngspice repeats the time point of a breakpoint
    keep = np.append(np.diff(time) > 0, True) & (time >= FIRST_EDGE + PERIOD - 100e-12)
    delays = edge_delays(time[keep], vin[keep], vout[keep], corner.vdd / 2)
    if delays.size != len(codes):
        raise SimulationError(f"{name}: {delays.size} edges measured, {len(codes)} expected")
    powers = []
    for k in range(1, len(codes) + 1):
        begin = FIRST_EDGE + k * PERIOD - 50e-12
        drawn = -charge(time, current, begin, begin + PERIOD)
        powers.append(drawn * corner.vdd * REF_FREQUENCY)
    return delays, np.array(powers)


def simulate(corner, codes, wire=1, workdir=None):
    """Delay (s) and supply power (W) of the block for each code, on at most two ngspice runs."""
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) > FULL_SCALE:
        raise ValueError(f"codes must lie in 0..{FULL_SCALE}")
    workdir = Path(workdir or corner.workdir) / "dtc"
    parts = [codes[k::WORKERS] for k in range(WORKERS) if codes[k::WORKERS]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(_run_codes, corner, part, wire, workdir / f"worker{k}", f"dtc_wire{wire:g}")
                for k, part in enumerate(parts)]
        results = [job.result() for job in jobs]
    delay, power = {}, {}
    for part, (delays, powers) in zip(parts, results):
        for code, d, p in zip(part, delays, powers):
            delay[code], power[code] = d, p
    return delay, power


def characterise(corner, codes, wire=1, workdir=None):
    """Delay in ps for each code, for the model fit."""
    delay, _ = simulate(corner, codes, wire, workdir)
    return {code: delay[code] * 1e12 for code in sorted(delay)}


def _exit_code(corner, delay, wire, workdir):
    """Largest code whose edge leaves within EXIT_LIMIT, narrowed by short runs."""
    for _ in range(4):
        low, high = code_bracket(list(delay), list(delay.values()), EXIT_LIMIT)
        if high is None or high == low + 1:
            return low
        slope = (delay[high] - delay[low]) / (high - low)
        guess = low + int((EXIT_LIMIT - delay[low]) / slope)
        candidates = {min(max(c, low + 1), high - 1) for c in range(guess - 1, guess + 3)}
        more, _ = simulate(corner, sorted(candidates - set(delay)), wire, workdir)
        delay.update(more)
    raise SimulationError("the exit limit was not bracketed by neighbouring codes")


def bench(corner, name):
    delay, power = simulate(corner, SAMPLE_CODES)
    codes = sorted(delay)
    values = [delay[code] * 1e12 for code in codes]
    range_ps = full_range(codes, values)
    _, _, stand_in = _load(corner)
    table = "".join(f"{code} {value:.4f}\n" for code, value in zip(codes, values))
    (Path(corner.workdir) / "dtc" / "transfer.txt").write_text("code delay_ps\n" + table)
    return {
        "range_ps": range_ps,
        "max_code_085": float(_exit_code(corner, dict(delay), 1, None)),
        "step_ps": range_ps / FULL_SCALE,
        "inl_ps": integral_nonlinearity(codes, values),
        "dnl_ps": differential_nonlinearity(codes, values),
        "delay0_ps": delay[0] * 1e12,
        "delay_max_ps": delay[FULL_SCALE] * 1e12,
        "power_mw": max(power.values()) * 1e3,
        "load_is_pfd": 1.0 if stand_in == "pfd" else 0.0,
    }
