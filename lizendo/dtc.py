import math
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from .measure import charge, pwl, strict_crossings
from .spice import ROOT, SimulationError

BITS = 9
FULL_SCALE = 2 ** BITS - 1
REF_FREQUENCY = 500e6
PERIOD = 2e-9
HIGH = 1e-9
FIRST_EDGE = 1e-9
# the operating point does not converge, so the run starts from zero and the
# start-up is over before this time
SETTLED = 0.8e-9
EDGE = 20e-12
SOURCE_OHMS = 50
CODE_LAG = 25e-12
CODE_EDGE = 15e-12
# the logic sets the code 20 to 30 ps after ref falls; 40 ps covers a slow logic corner
EDGE_LAGS = (20e-12, 40e-12)
# the probe changes bit 0 alone in the middle of the low phase, where even a chain
# without its latch takes the change safely, because c1 fell long before
PROBE_LEAD = 0.5e-9
EXIT_LIMIT = 0.85e-9
# codes are run only while their predicted edge leaves before the input falls
SAFE_LIMIT = 0.92e-9
WORKERS = 2

# largest time step of a run, then the steps of its retries after a timestep too small
FINE_STEPS = (0.9e-12, 0.7e-12)
# a 2.9 ps step costs a third of the fine one, and its delays read up to 2 ps long
COARSE_STEPS = (2.9e-12, 2.3e-12, 1.9e-12)

LOGIC_CELL = "INVx1_ASAP7_75t_R"
REF_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# switch gates of each bit and the chain nodes they load
SWITCHED_NODES = {0: [1], 1: [1], 2: [2], 3: [3], 4: [4], 5: [5], 6: [6], 7: [7, 8], 8: [9, 10, 11, 12]}
CHAIN_NODES = 12

# endpoints, every segment boundary from both sides, and points between
SAMPLE_CODES = sorted(set(
    [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 48, FULL_SCALE]
    + [64 * k + offset for k in range(1, 8) for offset in (-1, 0, 32)]))

# first batch, short enough to leave the chain at every corner
SAFE_CODES = 128

# spread for the model fit
TABLE_CODES = [0, 16, 32, 64, 96, 128, 192, 256, 320, 384, 448, FULL_SCALE]

# the sample codes, both neighbours of every segment boundary and the step below full scale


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


def false_edges(time, vin, vout, level):
    """Output edges that are not the one answer to an input edge, and input edges left unanswered.

    Each output edge belongs to the latest input edge of the same direction
    before it. A second output edge of that direction (a short pulse on
    either side) is false, so is an output edge ahead of every input edge.
    """
    false, lost = 0, 0
    for rising in (True, False):
        marks = strict_crossings(time, vin, level, rising)
        edges = strict_crossings(time, vout, level, rising)
        if marks.size == 0:
            raise ValueError(f"no {'rising' if rising else 'falling'} input edge")
        owner = np.searchsorted(marks, edges, side="right") - 1
        false += int(np.sum(owner < 0))
        answers = np.bincount(owner[owner >= 0], minlength=marks.size)
        false += int(np.sum(np.maximum(answers - 1, 0)))
        lost += int(np.sum(answers == 0))
    return false, lost


def hot_switching(time, gate, nodes, gate_level, node_level):
    """Number of switch gate crossings made while any of the loaded nodes is above node_level."""
    crossings = np.concatenate([strict_crossings(time, gate, gate_level, rising) for rising in (True, False)])
    if not nodes:
        raise ValueError("no loaded node")
    high = np.zeros(crossings.size, dtype=bool)
    for node in nodes:
        if np.shape(node) != np.shape(time):
            raise ValueError("a node does not match the time axis")
        high |= np.interp(crossings, time, node) > node_level
    return int(np.sum(high))


def closing_margin(time, vin, gate, node, level):
    """For every rising input edge, the time from the latch gate falling to the first switched node rising."""
    starts = strict_crossings(time, vin, level)
    closes = strict_crossings(time, gate, level, rising=False)
    arrivals = strict_crossings(time, node, level)
    if starts.size == 0:
        raise ValueError("no rising input edge")
    margins = []
    for start in starts:
        close, arrival = closes[closes >= start], arrivals[arrivals >= start]
        if close.size == 0 or arrival.size == 0:
            raise ValueError(f"input edge at {start:.4e} s is not followed by both a closing and an arrival")
        margins.append(arrival[0] - close[0])
    return np.array(margins)


def code_lags(time, vin, bits, level):
    """Time from the latest falling input edge to every crossing of a code bit."""
    falls = strict_crossings(time, vin, level, rising=False)
    if falls.size == 0:
        raise ValueError("no falling input edge")
    lags = []
    for bit in bits:
        for rising in (True, False):
            for crossing in strict_crossings(time, bit, level, rising):
                before = falls[falls <= crossing]
                if before.size == 0:
                    raise ValueError(f"code bit changes at {crossing:.4e} s, ahead of every falling input edge")
                lags.append(crossing - before[-1])
    if not lags:
        raise ValueError("no code bit changes")
    return np.array(lags)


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


def full_range(codes, delays, top=FULL_SCALE):
    """Delay at code top minus delay at code 0; both codes must be present."""
    codes, delays = _transfer(codes, delays)
    if top not in codes or codes[0] != 0:
        raise ValueError(f"codes 0 and {top} are both needed")
    return delays[codes == top][0] - delays[0]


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


def safe_codes(codes, delays, candidates, limit):
    """Candidates whose delay, on the line fitted to the measured codes, is within limit."""
    codes, delays = _transfer(codes, delays)
    if codes.size < 2:
        raise ValueError("at least two codes are needed")
    slope, offset = np.polyfit(codes, delays, 1)
    if slope <= 0:
        raise ValueError("the transfer does not rise")
    return sorted(int(c) for c in candidates if offset + slope * c <= limit)


def history_spread(visits):
    """Largest spread of one code's delay over its visits, and that code.

    visits holds (code, delay) for every measured cycle. A code reached from
    different codes before it should give one delay.
    """
    delays = {}
    for code, delay in visits:
        if not (np.isfinite(code) and np.isfinite(delay)) or code != int(code):
            raise ValueError(f"visit ({code}, {delay}) is not a whole code with a finite delay")
        delays.setdefault(int(code), []).append(float(delay))
    spreads = {code: max(values) - min(values) for code, values in delays.items() if len(values) > 1}
    if not spreads:
        raise ValueError("no code was visited twice")
    worst = max(spreads, key=spreads.get)
    return spreads[worst], worst


def edge_plan(top):
    """Codes and lags of the false-edge bench, which starts from code 0.

    Every segment boundary up to top is crossed upward and then downward,
    followed by one step at top, jumps between 0 and top both ways and one
    step at 0. The upward crossings come first because a segment capacitor
    switched on for the first time sits at 0 V, as every switched-off
    capacitor does in a chain whose latch works, and draws the most charge.
    The lags alternate in pairs, so each direction of the jump sees both.
    """
    if top != int(top) or not 2 <= top <= FULL_SCALE:
        raise ValueError(f"top code {top} is not in 2..{FULL_SCALE}")
    top = int(top)
    boundaries = list(range(64, top + 1, 64))
    up = [code for boundary in boundaries for code in (boundary - 1, boundary)]
    down = [code for boundary in reversed(boundaries) for code in (boundary, boundary - 1)]
    wanted = up + [top, top - 1, top] + down + [0, top, 0, top, 0, 1, 0]
    codes = [code for before, code in zip([0] + wanted, wanted) if code != before]
    lags = [EDGE_LAGS[(k // 2) % 2] for k in range(len(codes))]
    return codes, lags


# testbench

def _code_source(bit, codes, lead):
    """Each bit reaches the block through a kit inverter, so the source level is inverted.

    The source moves lead after the start of the falling edge of the reference
    source, which puts the inverter output CODE_LAG after the falling edge at
    the block input. lead is one time for every change or a list with one
    time per change.
    """
    level = lambda code: "0" if (code >> bit) & 1 else "{vdd}"
    leads = list(lead) if np.ndim(lead) else [lead] * (len(codes) - 1)
    if len(leads) != len(codes) - 1:
        raise ValueError(f"{len(leads)} leads for {len(codes) - 1} code changes")
    points = [(0.0, level(codes[0]))]
    for k in range(1, len(codes)):
        change = FIRST_EDGE + (k - 1) * PERIOD + HIGH + leads[k - 1]
        points += [(change, level(codes[k - 1])), (change + CODE_EDGE, level(codes[k]))]
    return f"Vcode{bit} code{bit} 0 pwl({pwl(points)})\n" \
           f"Xcode{bit} 0 vlogic code{bit} d{bit} {LOGIC_CELL}\n"


def _load(corner):
    """The PFD's ref_d input where lz_pfd exists, else a kit inverter stand-in."""
    pfd = ROOT / "spice" / "lz_pfd.sp"
    if not pfd.exists():
        return "", "Xload 0 vbench out load INVx4_ASAP7_75t_R\n", "inverter"
    include = ""
    if ".subckt lz_pfd" not in Path(corner.netlist).read_text().lower():
        include = f".include {pfd}\n"
    # trim inputs at code 16 from the logic's kit inverters
    trim = "".join(f"Xtrim{bit} 0 vlogic {'0' if bit == 4 else 'vlogic'} trim{bit} {LOGIC_CELL}\n" for bit in range(5))
    return include, "Xload vbench 0 out 0 vbench up upb dn dnb early trim0 trim1 trim2 trim3 trim4 lz_pfd\n" + trim, "pfd"


SAVED = (["in", "out"] + [f"d{bit}" for bit in range(BITS)] + ["xdtc.g"]
         + [f"xdtc.e{bit}" for bit in range(BITS)] + [f"xdtc.c{node}" for node in range(1, CHAIN_NODES + 1)])


def deck(corner, codes, lead, wire=1, data="dtc.data", step=0.9e-12, initial=None):
    """One transient that applies codes[k] to the rising edge of cycle k + 1.

    The reference is the loop's: 500 MHz, 50 % duty, 20 ps edges through a
    50 ohm source and the kit buffers. Each code is set just after the falling
    edge before the rising edge it serves, when the loop's logic sets it.
    Cycle 0 runs the initial code (the first code unless given) and is not
    measured, so every measured edge follows a change from the code before it.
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
             "Vlogic vlogic 0 {vdd}\n",
             f"Vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{HIGH - EDGE:.4e} {PERIOD:.4e})\n",
             f"Rref ref_src ref_in {SOURCE_OHMS}\n",
             f"Xref1 0 vlogic ref_in ref_b {REF_CELLS[0]}\n",
             f"Xref2 0 vlogic ref_b in {REF_CELLS[1]}\n"]
    sequence = [codes[0] if initial is None else initial] + list(codes)
    lines += [_code_source(bit, sequence, lead) for bit in range(BITS)]
    saved = " ".join(f"v({node})" for node in SAVED)
    lines += ["Xdtc vdtc 0 in " + " ".join(f"d{bit}" for bit in range(BITS)) + f" out lz_dtc wire={wire}\n",
              load,
              ".options reltol=1e-4\n",
              ".control\n",
              f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic\n",
              f"wrdata {data} {saved} i(vdtc)\n",
              "echo dtc_done = 1\n",
              ".endc\n.end\n"]
    return "".join(lines)


@dataclass
class Record:
    """What one or more runs of the testbench gave."""
    delay: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    false_edges: int = 0
    lost_edges: int = 0
    hot_switches: int = 0
    margins: list = field(default_factory=list)
    lags: list = field(default_factory=list)
    visits: list = field(default_factory=list)

    @property
    def clean(self):
        return self.false_edges == 0 and self.lost_edges == 0 and self.hot_switches == 0

    def add(self, other):
        self.delay.update(other.delay)
        self.power.update(other.power)
        self.false_edges += other.false_edges
        self.lost_edges += other.lost_edges
        self.hot_switches += other.hot_switches
        self.margins += other.margins
        self.lags += other.lags
        self.visits += other.visits


def _simulate(corner, codes, lead, wire, directory, name, initial=None, steps=FINE_STEPS):
    directory.mkdir(parents=True, exist_ok=True)
    spice.kit_cells([LOGIC_CELL, *REF_CELLS], directory)
    data = f"{name}.data"
    for attempt, step in enumerate(steps):
        (directory / data).unlink(missing_ok=True)
        try:
            spice.run(deck(corner, codes, lead, wire, data, step=step, initial=initial), directory, name,
                      expect=["dtc_done"])
            break
        except SimulationError as error:
            # ngspice can also exit 1 after a timestep too small, and then only the log says so
            log = directory / f"{name}.log"
            text = str(error) + (log.read_text() if log.exists() else "")
            if "timestep too small" not in text.lower() or attempt == len(steps) - 1:
                raise
    time, columns = spice.read_wrdata(directory / data, len(SAVED) + 1)
    # ngspice repeats the time point of a breakpoint
    keep = np.append(np.diff(time) > 0, True) & (time >= SETTLED)
    wave = {node: column[keep] for node, column in zip(SAVED + ["current"], columns)}
    return time[keep], wave


def _run_codes(corner, codes, lead, wire, directory, name, initial=None, steps=FINE_STEPS):
    time, wave = _simulate(corner, codes, lead, wire, directory, name, initial, steps)
    half = corner.vdd / 2
    record = Record()
    record.false_edges, record.lost_edges = false_edges(time, wave["in"], wave["out"], half)
    for bit, nodes in SWITCHED_NODES.items():
        record.hot_switches += hot_switching(time, wave[f"xdtc.e{bit}"], [wave[f"xdtc.c{n}"] for n in nodes],
                                             half, corner.vdd / 4)
    first = codes[0] if initial is None else initial
    if any(code != first for code in codes):
        record.lags = list(code_lags(time, wave["in"], [wave[f"d{bit}"] for bit in range(BITS)], half))
    if not record.clean:
        return record
    record.margins = list(closing_margin(time, wave["in"], wave["xdtc.g"], wave["xdtc.c1"], half))

    # cycle 0 carries the start and is left out
    after = time >= FIRST_EDGE + PERIOD - 100e-12
    delays = edge_delays(time[after], wave["in"][after], wave["out"][after], half)
    if delays.size != len(codes):
        raise SimulationError(f"{name}: {delays.size} edges measured, {len(codes)} expected")
    for k, code in enumerate(codes, start=1):
        begin = FIRST_EDGE + k * PERIOD - 50e-12
        drawn = -charge(time, wave["current"], begin, begin + PERIOD)
        record.delay[code] = delays[k - 1]
        record.power[code] = drawn * corner.vdd * REF_FREQUENCY
        record.visits.append((code, delays[k - 1]))
    return record


def code_lead(corner, wire=1, workdir=None, steps=FINE_STEPS):
    """Source lead that puts the code bits CODE_LAG after the falling edge at the block input.

    A short run with a guessed lead measures the lag, which moves one for one
    with the lead. The lead is kept on a 1 ps grid.
    """
    directory = Path(workdir or corner.workdir) / "dtc" / "lead"
    record = _run_codes(corner, [1], CODE_LAG, wire, directory, "dtc_lead", initial=0, steps=steps)
    lead = CODE_LAG + CODE_LAG - float(np.mean(record.lags))
    return round(lead * 1e12) * 1e-12, record


def transfer_run(corner, codes, lead, directory, name="dtc_codes", wire=1, steps=FINE_STEPS):
    """Delay in ps of each code from one transient at the loop's timing; an odd event fails."""
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) > FULL_SCALE or len(set(codes)) != len(codes):
        raise ValueError(f"codes must be distinct and lie in 0..{FULL_SCALE}")
    record = _run_codes(corner, codes, lead, wire, Path(directory), name, initial=codes[0], steps=steps)
    if not record.clean:
        raise SimulationError(f"{name} at {corner.name}: {record.false_edges} false edges, "
                              f"{record.lost_edges} lost edges, {record.hot_switches} loads switched on a high node")
    return {code: record.delay[code] * 1e12 for code in codes}


def simulate(corner, codes, lead, wire=1, workdir=None, tag="run", steps=FINE_STEPS):
    """Delays (s), supply power (W) and odd events of the block for the codes, on at most two ngspice runs."""
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) > FULL_SCALE:
        raise ValueError(f"codes must lie in 0..{FULL_SCALE}")
    workdir = Path(workdir or corner.workdir) / "dtc"
    parts = [codes[k::WORKERS] for k in range(WORKERS) if codes[k::WORKERS]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(_run_codes, corner, part, lead, wire, workdir / f"worker{k}", f"dtc_{tag}",
                            steps=steps)
                for k, part in enumerate(parts)]
        results = [job.result() for job in jobs]
    record = Record()
    for result in results:
        record.add(result)
    return record


def survey(corner, candidates, wire=1, workdir=None, steps=FINE_STEPS):
    """Run the candidates that the chain can pass at the loop's timing, and find max_code_085.

    Codes up to SAFE_CODES run first. The line through them picks the rest
    whose edge is predicted to leave before SAFE_LIMIT, because a rising
    edge still in the chain when the input falls is lost. Short runs near the
    exit limit then narrow max_code_085 to neighbouring codes. The search
    stops at the first run with an odd event, and the record says so.
    """
    lead, record = code_lead(corner, wire, workdir, steps)
    if not record.clean:
        return record, None
    record.delay, record.power, record.lags, record.margins, record.visits = {}, {}, [], [], []
    first = sorted(c for c in candidates if c <= SAFE_CODES)
    record.add(simulate(corner, first, lead, wire, workdir, "first", steps))
    if not record.clean:
        return record, None
    rest = sorted(set(candidates) - set(first))
    rest = safe_codes(list(record.delay), [v for v in record.delay.values()], rest, SAFE_LIMIT)
    if rest:
        record.add(simulate(corner, rest, lead, wire, workdir, "rest", steps))
        if not record.clean:
            return record, None

    delay = record.delay
    for attempt in range(4):
        low, high = code_bracket(list(delay), list(delay.values()), EXIT_LIMIT)
        if high is None and low == FULL_SCALE:
            return record, low
        if high is not None and high == low + 1:
            return record, low
        if high is None:
            # every code run is within the limit, so probe above it along the line
            codes = np.array(sorted(delay))
            slope = (delay[codes[-1]] - delay[codes[0]]) / (codes[-1] - codes[0])
            guess = low + int((EXIT_LIMIT - delay[low]) / slope)
            probe = {min(max(c, low + 1), FULL_SCALE) for c in range(guess - 1, guess + 3)}
        else:
            slope = (delay[high] - delay[low]) / (high - low)
            guess = low + int((EXIT_LIMIT - delay[low]) / slope)
            probe = {min(max(c, low + 1), high - 1) for c in range(guess - 1, guess + 3)}
        record.add(simulate(corner, sorted(probe - set(delay)), lead, wire, workdir, f"exit{attempt}", steps))
        if not record.clean:
            return record, None
    raise SimulationError("the exit limit was not bracketed by neighbouring codes")


def loop_table(corner, workdir=None, wire=1):
    """Delay in ps over a spread of the codes the loop can use, and max_code_085.

    The table holds at least eight codes from 0 up to max_code_085, measured
    at the loop's timing. An odd event in any run fails.
    """
    record, limit = survey(corner, TABLE_CODES, wire, workdir, FINE_STEPS)
    if not record.clean:
        raise SimulationError(f"dtc at {corner.name}: {record.false_edges} false edges, "
                              f"{record.lost_edges} lost edges, {record.hot_switches} loads switched on a high node")
    table = {code: record.delay[code] * 1e12 for code in sorted(record.delay) if code <= limit}
    if len(table) < 8:
        raise SimulationError(f"dtc at {corner.name}: only {len(table)} codes up to {limit}")
    return table, limit


def characterise(corner, codes, wire=1, workdir=None):
    """Delay in ps for each code at the loop's timing, for codes the caller knows to be usable."""
    lead, _ = code_lead(corner, wire, workdir)
    record = simulate(corner, codes, lead, wire, workdir)
    if not record.clean:
        raise SimulationError(f"dtc at {corner.name}: {record.false_edges} false edges, "
                              f"{record.lost_edges} lost edges, {record.hot_switches} loads switched on a high node")
    return {code: record.delay[code] * 1e12 for code in sorted(record.delay)}


def edge_bench(corner, wire=1, workdir=None):
    """Odd events of the block under the code changes of edge_plan, at the loop's timing.

    Two probe runs, from 0 to 1 and from SAFE_CODES to the code above it,
    give the source lead and the line whose largest code within EXIT_LIMIT
    is the top of the plan. The plan then runs in two halves, one on each
    worker. Any odd event withholds the delay figures, and an odd event in a
    probe stops the bench.
    """
    directory = Path(workdir or corner.workdir) / "edges"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    probe = Record()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(_run_codes, corner, [start + 1], PROBE_LEAD, wire, directory / f"probe{k}",
                            "dtc_probe", initial=start, steps=COARSE_STEPS)
                for k, start in enumerate((0, SAFE_CODES))]
        for job in jobs:
            probe.add(job.result())
    record = Record()
    if probe.clean:
        top = safe_codes(list(probe.delay), list(probe.delay.values()), range(FULL_SCALE + 1), EXIT_LIMIT)[-1]
        codes, lags = edge_plan(top)
        offset = float(np.mean(probe.lags)) - PROBE_LEAD
        leads = [round((lag - offset) * 1e12) * 1e-12 for lag in lags]

        half = (len(codes) + 1) // 2
        parts = [(0, codes[:half], leads[:half]), (codes[half - 1], codes[half:], leads[half:])]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(_run_codes, corner, part, part_leads, wire, directory / f"worker{k}", "dtc_edges",
                                initial=initial, steps=COARSE_STEPS)
                    for k, (initial, part, part_leads) in enumerate(parts)]
            for job in jobs:
                record.add(job.result())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {
        "false_edges": probe.false_edges + record.false_edges,
        "lost_edges": probe.lost_edges + record.lost_edges,
        "hot_switches": probe.hot_switches + record.hot_switches,
        "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
    }
    if not probe.clean:
        return figures
    figures.update({
        "code_changes": float(len(codes)),
        "top_code": float(top),
        "code_lag_min_ps": min(record.lags) * 1e12,
        "code_lag_max_ps": max(record.lags) * 1e12,
    })
    if not record.clean:
        return figures

    spread, code = history_spread(record.visits)
    figures.update({
        "latch_margin_ps": min(record.margins) * 1e12,
        "history_ps": spread * 1e12,
        "history_code": float(code),
    })
    return figures


def bench(corner, name):
    """Figures of the block at the loop's timing.

    range_ps, step_ps, inl_ps and dnl_ps cover the codes that the loop can
    use at the corner, from 0 up to the smaller of 511 and max_code_085. At
    ss_hot the codes near full scale cannot pass a 1 ns high phase, so there
    the range is that of the clamped code, while at ff_cold it is full scale.
    A false or lost edge, or a load switched on a high node, fails the run:
    only the event counts are printed then. Bench dtc_edges runs edge_bench.
    """
    if name == "dtc_edges":
        return edge_bench(corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record, limit = survey(corner, SAMPLE_CODES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "false_edges": record.false_edges,
        "lost_edges": record.lost_edges,
        "hot_switches": record.hot_switches,
        "code_lag_min_ps": min(record.lags) * 1e12,
        "code_lag_max_ps": max(record.lags) * 1e12,
        "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
    }
    if not record.clean:
        return figures

    top = min(FULL_SCALE, limit)
    codes = [code for code in sorted(record.delay) if code <= top]
    values = [record.delay[code] * 1e12 for code in codes]
    range_ps = full_range(codes, values, top)
    _, _, stand_in = _load(corner)
    table = "".join(f"{code} {record.delay[code] * 1e12:.4f}\n" for code in sorted(record.delay))
    (Path(corner.workdir) / "dtc" / "transfer.txt").write_text("code delay_ps\n" + table)
    figures.update({
        "range_ps": range_ps,
        "max_code_085": float(limit),
        "top_code": float(top),
        "step_ps": range_ps / top,
        "inl_ps": integral_nonlinearity(codes, values),
        "dnl_ps": differential_nonlinearity(codes, values),
        "delay0_ps": values[0],
        "delay_top_ps": values[-1],
        "latch_margin_ps": min(record.margins) * 1e12,
        "power_mw": max(record.power[code] for code in codes) * 1e3,
        "load_is_pfd": 1.0 if stand_in == "pfd" else 0.0,
    })
    return figures
