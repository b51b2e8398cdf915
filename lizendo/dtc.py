import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from .measure import charge, pwl, strict_crossings
from .spice import SimulationError

BITS = 9
FULL_SCALE = 2 ** BITS - 1
REF_FREQUENCY = 500e6
PERIOD = 2e-9
HIGH = 1e-9
# the run starts from its operating point, so the first rising edge is already measured
FIRST_EDGE = 0.2e-9
CODE_EDGE = 15e-12
# the reference buffer delays in by about 12 ps more than a code bit's kit inverter
# delays the bit (11.8 ps at tt, 14.6 ps at ss_hot), so this lead, counted from the
# start of the reference source's falling edge, sets the bits 23 to 28 ps after in falls
CODE_LEAD = 38e-12
CODE_LAG = 25e-12
LAG_WINDOW = (20e-12, 30e-12)
# the false-edge bench sets its codes at both ends of the logic's window
EDGE_LAGS = (20e-12, 30e-12)
EXIT_LIMIT = 0.85e-9
# a rising edge still in the line when the input falls is lost, and the latch opens under it
SAFE_LIMIT = 0.92e-9
# the first pass runs codes up to here, which leave the line within a high phase at every corner
SAFE_CODES = 127
# a code table whose reconstructed codes miss their direct runs by more fails
TABLE_TOLERANCE = 0.5e-12

LOGIC_CELL = "INVx1_ASAP7_75t_R"
REF_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


@dataclass(frozen=True)
class Steps:
    """Time step control of a run: largest step, tolerances and the step guard's frequency while
    a falling edge or a code change is under way, and while a rising edge travels the line."""
    max_step: float
    reltol: float
    chgtol: float
    guard: float
    guard_rise: float


# every figure of the code table
MEASURE = Steps(50e-12, 1e-3, 1e-17, 50e9, 50e9)
# mismatch seeds, whose lines bend by several ps
SEEDS = Steps(50e-12, 1e-3, 1e-16, 50e9, 50e9)
# odd events only; both guards hold for a line whose code-0 delay is
# REFERENCE_DELAY, the fastest corner, and scale with the corner's speed (edge_guard)
EDGES = Steps(50e-12, 1e-3, 1e-16, 50e9, 40e9)
REFERENCE_DELAY = 150e-12
# reference for the accuracy of the others
FINE = Steps(0.5e-12, 1e-3, 1e-18, 0.0, 0.0)


def edge_guard(steps, delay0):
    """steps with both guards scaled to a corner whose code-0 delay is delay0, never above their own values."""
    if not delay0 > 0:
        raise ValueError("the code-0 delay must be positive")
    scale = min(1.0, REFERENCE_DELAY / delay0)
    return Steps(steps.max_step, steps.reltol, steps.chgtol, steps.guard * scale, steps.guard_rise * scale)


def retry(steps):
    """Steps of the rerun after a timestep too small: the guard at twice the frequency."""
    return Steps(steps.max_step, steps.reltol, steps.chgtol, 2 * steps.guard, 2 * steps.guard_rise)


SAVED = (["in", "out"] + [f"d{bit}" for bit in range(BITS)] + ["xdtc.g"]
         + [f"xdtc.e{bit}" for bit in range(BITS)] + [f"xdtc.c{node}" for node in range(1, 13)] + ["current"])

# switch gates of each bit and the line nodes they load
SWITCHED_NODES = {0: [1], 1: [1], 2: [2], 3: [3], 4: [4], 5: [5], 6: [6], 7: [7, 8], 8: [9, 10, 11, 12]}
LINE_NODES = 12

# codes the model fits its smooth delay line to
TABLE_CODES = [0, 16, 32, 64, 96, 128, 192, 256, 320, 384, 448, FULL_SCALE]

# direct runs beside the patterns, which check the reconstructed table
FIRST_CHECKS = [63, 64, 127]
SECOND_CHECKS = [255, 256]


# edges of a record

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


def stage_delays(time, vin, nodes, level):
    """For every rising input edge, the time it takes through each stage of the line.

    nodes are the line nodes in order, out last. Each node must cross
    rising once after the node before it and before the next input edge.
    """
    starts = strict_crossings(time, vin, level)
    if starts.size == 0:
        raise ValueError("no rising input edge")
    crossings = [strict_crossings(time, node, level) for node in nodes]
    rows = []
    for k, start in enumerate(starts):
        stop = starts[k + 1] if k + 1 < starts.size else np.inf
        times = [start]
        for n, crossing in enumerate(crossings):
            after = crossing[(crossing > times[-1]) & (crossing < stop)]
            if after.size == 0:
                raise ValueError(f"node {n + 1} does not rise after input edge {k} at {start:.4e} s")
            times.append(after[0])
        rows.append(np.diff(times))
    return np.array(rows)


# the code table from stage delays

def node_loads(code):
    """Switched load of every node the edge passes, c1 to c12, then out, whose load is fixed."""
    if code != int(code) or not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is not in 0..{FULL_SCALE}")
    bit = [(int(code) >> k) & 1 for k in range(BITS)]
    return [(bit[0], bit[1]), bit[2], bit[3], bit[4], bit[5], bit[6], bit[7], bit[7],
            bit[8], bit[8], bit[8], bit[8], None]


STAGES = len(node_loads(0))


def stage_keys(code):
    """One key a stage: its number and the loads of its input and output nodes.

    A stage's delay is set by its own load and by the edge it receives, whose
    slope the load of the node before it sets. The edge into the first stage
    comes from the reference buffer and is the same for every code.
    """
    loads = [None] + node_loads(code)
    return [(stage, loads[stage - 1], loads[stage]) for stage in range(1, STAGES + 1)]


def _greedy(needed, holds, chosen):
    needed = set(needed) - set().union(*(holds[code] for code in chosen))
    chosen = list(chosen)
    while needed:
        best = max(holds, key=lambda code: (len(holds[code] & needed), -code))
        if not holds[best] & needed:
            break
        chosen.append(best)
        needed -= holds[best]
    return chosen, needed


def cover(targets, candidates, known=()):
    """Fewest codes to run so that every stage key of the targets is seen once, taken from candidates.

    known holds keys already seen. The codes are picked greedily after
    each possible first code, and the shortest set wins, then the one with
    the smallest codes, which run fastest. Returns the codes and the keys no
    candidate holds.
    """
    needed = set().union(*(stage_keys(code) for code in targets)) - set(known)
    holds = {code: set(stage_keys(code)) for code in sorted(set(candidates))}
    if not needed:
        return [], set()
    best = None
    for first in holds:
        if not holds[first] & needed:
            continue
        chosen, missing = _greedy(needed, holds, [first])
        rank = (len(missing), len(chosen), sum(chosen))
        if best is None or rank < best[0]:
            best = (rank, chosen, missing)
    if best is None:
        return [], needed
    return best[1], best[2]


class StageTable:
    """Stage delays seen in direct runs, which add up to the delay of any code whose keys were all seen."""

    def __init__(self, codes, rows):
        rows = np.asarray(rows, dtype=float)
        if rows.shape != (len(codes), STAGES) or not np.all(np.isfinite(rows)):
            raise ValueError(f"need one row of {STAGES} finite stage delays a code")
        values = {}
        for code, row in zip(codes, rows):
            for key, value in zip(stage_keys(code), row):
                values.setdefault(key, []).append(value)
        self.delays = {key: float(np.mean(seen)) for key, seen in values.items()}

    def holds(self, code):
        return all(key in self.delays for key in stage_keys(code))

    def delay(self, code):
        missing = [key for key in stage_keys(code) if key not in self.delays]
        if missing:
            raise KeyError(f"code {code} needs stage keys that were not run: {missing}")
        return sum(self.delays[key] for key in stage_keys(code))

    def codes(self, top=FULL_SCALE):
        """Delay of every code from 0 up to the first one the table cannot give, at most top."""
        table = {}
        for code in range(top + 1):
            if not self.holds(code):
                break
            table[code] = self.delay(code)
        return table


def exit_code(table, limit):
    """Largest code up to which every code's delay is within limit, and whether the next code exceeds it.

    table must hold every code from 0 upwards without a gap. The second
    value is False when the table ends before the limit is crossed, which
    leaves the exit unknown, and True at full scale.
    """
    codes = sorted(table)
    if not codes or codes != list(range(codes[-1] + 1)):
        raise ValueError("the table must hold every code from 0 without a gap")
    delays = np.array([table[code] for code in codes])
    if not np.all(np.isfinite(delays)):
        raise ValueError("the table holds a non-finite delay")
    if delays[0] > limit:
        raise ValueError("code 0 already exceeds the limit")
    within = np.maximum.accumulate(delays) <= limit
    last = int(np.argmin(within)) - 1 if not within.all() else len(codes) - 1
    return codes[last], (not within.all()) or codes[-1] == FULL_SCALE


# transfer figures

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


def edge_plan(top):
    """Codes and lags of the false-edge bench, which starts from code 0.

    Every segment boundary up to top is crossed upward and straight back,
    then the code jumps between 0 and top, twice each way. Each boundary is
    crossed upward before the segment above it has ever been switched on,
    so its capacitor sits at 0 V, as every switched-off capacitor does in a
    line whose latch works, and draws the most charge. The lags alternate
    in pairs over the crossings, and each direction of the jump sees both.
    """
    if top != int(top) or not 2 <= top <= FULL_SCALE:
        raise ValueError(f"top code {top} is not in 2..{FULL_SCALE}")
    top = int(top)
    wanted = [code for boundary in range(64, top + 1, 64) for code in (boundary - 1, boundary, boundary - 1)]
    wanted += [top, 0, top, 0, top]
    codes = [code for before, code in zip([0] + wanted, wanted) if code != before]
    lags, jumps = [], {}
    for k, change in enumerate(zip([0] + codes, codes)):
        if change in ((0, top), (top, 0)):
            lags.append(EDGE_LAGS[jumps.get(change, 0) % 2])
            jumps[change] = jumps.get(change, 0) + 1
        else:
            lags.append(EDGE_LAGS[(k // 2) % 2])
    return codes, lags


def loop_codes(top, modulus, step):
    """Codes of one fractional period as the logic sets them, the accumulator starting at 0.

    The accumulator adds step modulo modulus each reference cycle and the
    code is round(G (modulus - 1 - acc)) with G (modulus - 1) = top.
    Returns (acc, code) pairs.
    """
    if not 2 <= modulus <= 16 or not 0 < step < modulus or top != int(top) or not 0 < top <= FULL_SCALE:
        raise ValueError(f"modulus {modulus}, step {step} or top {top} out of range")
    gain = top / (modulus - 1)
    pairs, acc = [], 0
    for _ in range(modulus):
        pairs.append((acc, int(np.floor(gain * (modulus - 1 - acc) + 0.5))))
        acc = (acc + step) % modulus
    return pairs


def history_plan(top, modulus=5, periods=3, steps=None):
    """Code sequence of the history trace and a label for each cycle.

    For every step from 1 to modulus - 1 (or those given) the loop's codes
    run for periods fractional periods, labelled (step, period, acc). Then each code of the
    loop runs twice in a row, labelled ("static", code), and the second of
    the two gives its delay after itself.
    """
    sequence, labels = [], []
    for step in steps or range(1, modulus):
        for period in range(periods):
            for acc, code in loop_codes(top, modulus, step):
                sequence.append(code)
                labels.append((step, period, acc))
    for code in sorted({code for _, code in loop_codes(top, modulus, 1)}):
        sequence += [code, code]
        labels += [("static", code), ("static", code)]
    return sequence, labels


def history_figures(labels, delays, code_of):
    """How much the loop's code sequence moves each code's delay, and whether it does so every period alike.

    labels and delays come from a run of history_plan, code_of maps
    (step, acc) to the code. periodic_spread is the largest spread of one
    (step, acc) over the periods after the first; history the largest
    distance of a (step, acc) mean over those periods from its code's delay
    after itself, and where it lies.
    """
    if len(labels) != len(delays) or not np.all(np.isfinite(delays)):
        raise ValueError("one finite delay a label is needed")
    static, seen = {}, {}
    for label, delay in zip(labels, delays):
        if label[0] == "static":
            static.setdefault(label[1], []).append(delay)
        elif label[1] > 0:
            seen.setdefault((label[0], label[2]), []).append(delay)
    if not seen or any(len(values) < 2 for values in list(static.values()) + list(seen.values())):
        raise ValueError("the run holds no repeated period or no code twice in a row")
    spread = max(max(values) - min(values) for values in seen.values())
    distances = {key: float(np.mean(values)) - static[code_of[key]][-1] for key, values in seen.items()}
    worst = max(distances, key=lambda key: abs(distances[key]))
    return {"periodic_spread": spread, "history": distances[worst], "step": worst[0], "acc": worst[1],
            "code": code_of[worst]}


# testbench

def detector_input(netlist):
    """The ref_d input stage of lz_pfd as subcircuit lz_pfd_input (vdd, vss, ref_d), from the netlist text.

    It holds every device of lz_pfd with a terminal on ref_d or on the first
    inverter's output refn, and the wire loads of refn and refb, taken over
    unchanged, so the line sees the detector's own input.
    """
    match = re.search(r"^\.subckt\s+lz_pfd\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise SimulationError("no definition of lz_pfd")
    ports = match.group(1).split()
    if ports[:3] != ["vdd", "vss", "ref_d"]:
        raise SimulationError(f"lz_pfd ports begin {ports[:3]}, not vdd vss ref_d")
    devices, loads = [], []
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*+":
            continue
        if words[0][0] in "Nn" and {"ref_d", "refn"} & set(words[1:4]):
            devices.append(line)
        elif words[0][0] in "Cc" and words[1] in ("refn", "refb"):
            loads.append(line)
    if not any("ref_d" in line.split("$")[0].split()[2:3] for line in devices):
        raise SimulationError("no device of lz_pfd takes ref_d at its gate")
    return ".subckt lz_pfd_input vdd vss ref_d\n" + "\n".join(devices + loads) + "\n.ends lz_pfd_input\n"


def change_times(count, leads):
    """Source times of the code changes: change k sets the code of rising edge k + 1."""
    leads = list(leads) if np.ndim(leads) else [leads] * count
    if len(leads) != count:
        raise ValueError(f"{len(leads)} leads for {count} code changes")
    return [FIRST_EDGE + k * PERIOD + HIGH + lead for k, lead in enumerate(leads)]


def code_sources(sequence, leads, skew=0.0):
    """One pwl source a code bit for the sequence, codes[k] serving rising edge k.

    Each bit reaches the block through a kit inverter, so the source level
    is inverted. lead is the time from the start of the falling reference
    source edge to the source change, one for all changes or one a change;
    a bit that a change sets moves skew later than one it clears, which
    evens out the inverter's rising and falling delays.
    """
    sequence = [int(code) for code in sequence]
    if not sequence or min(sequence) < 0 or max(sequence) > FULL_SCALE:
        raise ValueError(f"codes must lie in 0..{FULL_SCALE}")
    times = change_times(len(sequence) - 1, leads)
    lines = []
    for bit in range(BITS):
        def level(code):
            return "0" if (code >> bit) & 1 else "{vdd}"
        points = [(0.0, level(sequence[0]))]
        for time, before, after in zip(times, sequence, sequence[1:]):
            time += skew if (after >> bit) & 1 > (before >> bit) & 1 else 0.0
            points += [(time, level(before)), (time + CODE_EDGE, level(after))]
        lines.append(f"Vcode{bit} code{bit} 0 pwl({pwl(points)})\n")
    return "".join(lines)


def stop_time(cycles):
    """End of a run of cycles, just before the next rising edge, after the last falling edge has left."""
    return FIRST_EDGE + cycles * PERIOD - 40e-12


def run_sequence(corner, directory, sequence, leads, wire=1, steps=(MEASURE, retry(MEASURE)), skew=0.0):
    """Waves of one run of bench/dtc.sp with the sequence; a timestep too small reruns at the next steps."""
    directory = Path(directory)
    spice.prepare(corner, directory, [LOGIC_CELL, *REF_CELLS])
    (directory / "detector_input.spice").write_text(detector_input(Path(corner.netlist).read_text()))
    (directory / "codes.spice").write_text(code_sources(sequence, leads, skew))
    for attempt, step in enumerate(steps):
        (directory / "dtc.data").unlink(missing_ok=True)
        params = {"first_edge": FIRST_EDGE, "stop": stop_time(len(sequence)), "wire": wire,
                  "max_step": step.max_step, "reltol": step.reltol, "chgtol": step.chgtol,
                  "guard": step.guard, "guard_rise": step.guard_rise}
        try:
            spice.run_template("dtc.sp", directory, "dtc", params)
            break
        except SimulationError as error:
            # ngspice can also exit 1 after a timestep too small, and then only the log says so
            log = directory / "dtc.log"
            text = str(error) + (log.read_text() if log.exists() else "")
            if "timestep too small" not in text.lower() or attempt == len(steps) - 1:
                raise
    time, columns = spice.read_wrdata(directory / "dtc.data", len(SAVED))
    # ngspice repeats the time point of a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {node: column[keep] for node, column in zip(SAVED, columns)}


@dataclass
class Record:
    """What one or more runs of the testbench gave, cycle by cycle."""
    codes: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    power: list = field(default_factory=list)
    false_edges: int = 0
    lost_edges: int = 0
    hot_switches: int = 0
    margins: list = field(default_factory=list)
    lags: list = field(default_factory=list)
    rise_offsets: list = field(default_factory=list)
    fall_offsets: list = field(default_factory=list)
    cpu_s: float = 0.0

    @property
    def clean(self):
        return self.false_edges == 0 and self.lost_edges == 0 and self.hot_switches == 0

    def add(self, other):
        for name in ("codes", "delays", "stages", "power", "margins", "lags", "rise_offsets",
                     "fall_offsets"):
            getattr(self, name).extend(getattr(other, name))
        self.false_edges += other.false_edges
        self.lost_edges += other.lost_edges
        self.hot_switches += other.hot_switches
        self.cpu_s += other.cpu_s

    def direct(self):
        """Delay of every code run, the mean where a code ran more than once."""
        seen = {}
        for code, delay in zip(self.codes, self.delays):
            seen.setdefault(code, []).append(delay)
        return {code: float(np.mean(values)) for code, values in seen.items()}

    def odd_events(self):
        return (f"{self.false_edges} false edges, {self.lost_edges} lost edges, "
                f"{self.hot_switches} loads switched on a high node")


def analyse(time, wave, sequence, vdd, leads, skew=0.0):
    """Odd events of a run, and when there are none, the delay, stage delays and power of every cycle.

    Beside the code lags the record keeps each lag less the source lead of
    its bit, which the kit inverters and the reference buffer set, apart for
    bits that rise and bits that fall.
    """
    half = vdd / 2
    record = Record()
    record.false_edges, record.lost_edges = false_edges(time, wave["in"], wave["out"], half)
    for bit, nodes in SWITCHED_NODES.items():
        record.hot_switches += hot_switching(time, wave[f"xdtc.e{bit}"], [wave[f"xdtc.c{n}"] for n in nodes],
                                             half, vdd / 4)
    if any(code != sequence[0] for code in sequence):
        bits = [wave[f"d{bit}"] for bit in range(BITS)]
        record.lags = list(code_lags(time, wave["in"], bits, half))
        leads = np.array(leads if np.ndim(leads) else [leads] * (len(sequence) - 1))
        falls = strict_crossings(time, wave["in"], half, rising=False)
        for rising, offsets in ((True, record.rise_offsets), (False, record.fall_offsets)):
            crossings = np.concatenate([strict_crossings(time, bit, half, rising) for bit in bits])
            changes = np.searchsorted(falls, crossings, side="right") - 1
            if crossings.size and (changes.min() < 0 or changes.max() >= leads.size):
                raise SimulationError("a code bit changes outside the code changes")
            offsets.extend(crossings - falls[changes] - leads[changes] - (skew if rising else 0.0))
    if not record.clean:
        return record
    record.margins = list(closing_margin(time, wave["in"], wave["xdtc.g"], wave["xdtc.c1"], half))
    rows = stage_delays(time, wave["in"], [wave[f"xdtc.c{n}"] for n in range(1, LINE_NODES + 1)] + [wave["out"]],
                        half)
    delays = edge_delays(time, wave["in"], wave["out"], half)
    if len(delays) != len(sequence) or len(rows) != len(sequence):
        raise SimulationError(f"{len(delays)} edges measured, {len(sequence)} expected")
    record.codes = [int(code) for code in sequence]
    record.delays = list(delays)
    record.stages = [list(row) for row in rows]
    for k in range(len(sequence)):
        begin = FIRST_EDGE + k * PERIOD - 50e-12
        record.power.append(-charge(time, wave["current"], begin, begin + PERIOD) * vdd * REF_FREQUENCY)
    return record


def run(corner, directory, sequence, leads=CODE_LEAD, wire=1, steps=(MEASURE, retry(MEASURE)), skew=0.0):
    """Record of one run of the sequence, with the processor seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, wave = run_sequence(corner, directory, sequence, leads, wire, steps, skew)
    record = analyse(time, wave, sequence, corner.vdd, leads, skew)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record.cpu_s = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return record


# the code table of a corner

def lag_timing(record):
    """Offsets (s) of the code bits behind their source leads: the mean over both directions, and the skew
    that a set bit needs against a cleared one to arrive at the same lag."""
    if not record.rise_offsets or not record.fall_offsets:
        raise SimulationError("the run sets and clears no code bit both ways")
    rise, fall = float(np.mean(record.rise_offsets)), float(np.mean(record.fall_offsets))
    return fall, fall - rise


def segment_weight(direct):
    """Delay one loaded coarse stage adds, from codes 0 and 64."""
    if 0 not in direct or 64 not in direct:
        raise ValueError("codes 0 and 64 are needed")
    weight = direct[64] - direct[0]
    if weight <= 0:
        raise ValueError("code 64 is not slower than code 0")
    return weight


def predict(table, weight, code):
    """Delay of a code from the table below 128 and one weight for each coarse stage of d7 and d8."""
    return table[code & 127] + weight * (2 * ((code >> 7) & 1) + 4 * ((code >> 8) & 1))


class OddEvents(SimulationError):
    """A run of the survey had a false or lost edge or switched a load on a high node."""

    def __init__(self, message, record):
        super().__init__(message)
        self.record = record


@dataclass
class Survey:
    table: dict
    direct: dict
    limit: int
    table_error: float
    record: Record
    patterns: list


def survey(corner, workdir, wire=1, checks=True, steps=(MEASURE, retry(MEASURE))):
    """Delay of every code the loop can use at the corner, from stage delays of a few runs, and max_code_085.

    The first run covers every stage key of the codes up to SAFE_CODES.
    From it a weight for each coarse stage predicts the slower codes, and the
    second run covers the keys of every code up to the exit limit with codes
    predicted to leave within SAFE_LIMIT; its lead is corrected by the lag
    the first run measured. With checks, codes that are not patterns run
    directly beside them, and their reconstructed delays must agree within
    TABLE_TOLERANCE. An odd event in any run, or a code bit set outside the
    logic's window, fails.
    """
    workdir = Path(workdir)
    first = list(range(SAFE_CODES + 1))
    patterns, _ = cover(first, first)
    sequence = patterns + ([code for code in FIRST_CHECKS if code not in patterns] if checks else [])
    record = run(corner, workdir / "first", sequence, CODE_LEAD, wire, steps)
    if not record.clean:
        raise OddEvents(f"dtc first run at {corner.name}: {record.odd_events()}", record)
    offset, skew = lag_timing(record)
    lead = CODE_LAG - offset

    low = StageTable(record.codes[:len(patterns)], record.stages[:len(patterns)]).codes(SAFE_CODES)
    weight = segment_weight(low)
    predicted = [predict(low, weight, code) for code in range(FULL_SCALE + 1)]
    reach = np.maximum.accumulate(predicted) <= 0.5 * (EXIT_LIMIT + SAFE_LIMIT)
    top = FULL_SCALE if reach.all() else int(np.argmin(reach))
    candidates = [code for code in range(FULL_SCALE + 1) if predicted[code] <= SAFE_LIMIT]
    known = set().union(*(stage_keys(code) for code in patterns))
    more, missing = cover(range(top + 1), candidates, known)
    if missing:
        raise SimulationError(f"dtc at {corner.name}: no safe code runs stage keys {sorted(missing)}")
    extra = [code for code in (SECOND_CHECKS if checks else [])
             if code <= top and code not in more and code not in record.codes]
    if more or extra:
        later = run(corner, workdir / "second", more + extra, lead, wire, steps, skew)
        record.add(later)
        if not later.clean:
            raise OddEvents(f"dtc second run at {corner.name}: {later.odd_events()}", record)
        patterns += more
    if not LAG_WINDOW[0] <= min(record.lags) <= max(record.lags) <= LAG_WINDOW[1]:
        raise SimulationError(f"dtc at {corner.name}: code bits set {min(record.lags) * 1e12:.1f} to "
                              f"{max(record.lags) * 1e12:.1f} ps after in falls, outside the logic's window")

    # the patterns alone build the table, every other direct run checks it
    rows = [row for code, row in zip(record.codes, record.stages) if code in patterns]
    stages = StageTable([code for code in record.codes if code in patterns], rows)
    table = stages.codes()
    direct = record.direct()
    checked = [code for code in direct if code not in patterns and code in table]
    error = max((abs(table[code] - direct[code]) for code in checked), default=0.0)
    if checks and not checked:
        raise SimulationError(f"dtc at {corner.name}: no direct run checks the table")
    if error > TABLE_TOLERANCE:
        raise SimulationError(f"dtc at {corner.name}: the table misses a direct run by {error * 1e12:.3f} ps")
    table.update({code: delay for code, delay in direct.items() if code in table})
    limit, crossed = exit_code(table, EXIT_LIMIT)
    if not crossed:
        raise SimulationError(f"dtc at {corner.name}: the table ends at code {max(table)} within the exit limit")
    return Survey(table, direct, limit, error, record, patterns)


def loop_table(corner, workdir=None, wire=1):
    """Delay in ps over a spread of the codes the loop can use, and max_code_085.

    The table holds at least eight codes from 0 up to max_code_085, taken
    from the reconstructed table of survey at the loop's timing. An odd
    event in any run fails.
    """
    result = survey(corner, Path(workdir or corner.workdir) / "dtc", wire, checks=False)
    codes = sorted({code for code in TABLE_CODES if code <= result.limit} | {result.limit})
    table = {code: result.table[code] * 1e12 for code in codes}
    if len(table) < 8:
        raise SimulationError(f"dtc at {corner.name}: only {len(table)} codes up to {result.limit}")
    return table, result.limit


def edge_bench(corner, wire=1, workdir=None):
    """Odd events of the block under the code changes of edge_plan, at the loop's timing.

    The plan's first crossings, up to SAFE_CODES, run first. Their delays
    give a line whose largest code within EXIT_LIMIT is the top of the
    plan, and their lags the offset of the code bits behind their sources.
    The rest of the plan then runs from SAFE_CODES. An odd event in the
    first run stops the bench.
    """
    directory = Path(workdir or corner.workdir) / "edges"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    head, _ = edge_plan(FULL_SCALE)
    cut = head.index(SAFE_CODES) + 1
    head = head[:cut]
    # the first run guards the line as the fastest corner needs, and sets its
    # codes in the middle of the logic's window because the corner's lag offset
    # is not known yet
    safe = Steps(EDGES.max_step, EDGES.reltol, EDGES.chgtol, EDGES.guard, EDGES.guard)
    first = run(corner, directory / "first", [0] + head, CODE_LEAD, wire, (safe, retry(safe)))
    record = Record()
    record.add(first)
    if first.clean:
        direct = first.direct()
        slope = (direct[SAFE_CODES] - direct[0]) / SAFE_CODES
        top = int(min(FULL_SCALE, (EXIT_LIMIT - direct[0]) // slope))
        codes, lags = edge_plan(top)
        if codes[:cut] != head:
            raise SimulationError(f"dtc_edges at {corner.name}: top code {top} is below the first run's codes")
        offset, skew = lag_timing(first)
        steps = edge_guard(EDGES, direct[0])
        record.add(run(corner, directory / "second", [SAFE_CODES] + codes[cut:],
                       [lag - offset for lag in lags[cut:]], wire, (steps, retry(steps)), skew))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {
        "false_edges": record.false_edges,
        "lost_edges": record.lost_edges,
        "hot_switches": record.hot_switches,
        "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
    }
    if not first.clean:
        return figures
    figures.update({
        "code_changes": float(len(codes)),
        "top_code": float(top),
        "code_lag_min_ps": min(record.lags) * 1e12,
        "code_lag_max_ps": max(record.lags) * 1e12,
    })
    if record.clean:
        figures["latch_margin_ps"] = min(record.margins) * 1e12
    return figures


def bench(corner, name):
    """Figures of the block at the loop's timing.

    range_ps, step_ps, inl_ps and dnl_ps cover every code that the loop can
    use at the corner, from 0 up to the smaller of 511 and max_code_085. At
    ss_hot the codes near full scale cannot pass a 1 ns high phase, so there
    the range is that of the clamped code, while at ff_cold it is full scale.
    A false or lost edge, or a load switched on a high node, fails the run:
    only the event counts are printed then. Bench dtc_edges runs edge_bench.
    """
    if name == "dtc_edges":
        return edge_bench(corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = survey(corner, Path(corner.workdir) / "dtc")
    except OddEvents as odd:
        return {"false_edges": odd.record.false_edges, "lost_edges": odd.record.lost_edges,
                "hot_switches": odd.record.hot_switches}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = result.record
    top = min(FULL_SCALE, result.limit)
    codes = list(range(top + 1))
    values = [result.table[code] * 1e12 for code in codes]
    range_ps = full_range(codes, values, top)
    table = "".join(f"{code} {result.table[code] * 1e12:.4f}\n" for code in sorted(result.table))
    (Path(corner.workdir) / "dtc" / "transfer.txt").write_text("code delay_ps\n" + table)
    return {
        "false_edges": record.false_edges,
        "lost_edges": record.lost_edges,
        "hot_switches": record.hot_switches,
        "code_lag_min_ps": min(record.lags) * 1e12,
        "code_lag_max_ps": max(record.lags) * 1e12,
        "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
        "cycles": float(len(record.codes)),
        "range_ps": range_ps,
        "max_code_085": float(result.limit),
        "top_code": float(top),
        "step_ps": range_ps / top,
        "inl_ps": integral_nonlinearity(codes, values),
        "dnl_ps": differential_nonlinearity(codes, values),
        "table_error_ps": result.table_error * 1e12,
        "delay0_ps": values[0],
        "delay_top_ps": values[-1],
        "latch_margin_ps": min(record.margins) * 1e12,
        "power_mw": max(record.power) * 1e3,
    }


def main(argv):
    import argparse
    from .spice import Corner
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.dtc")
    parser.add_argument("run", choices=["accuracy", "history"])
    parser.add_argument("--top", type=int, help="largest code of the history run, max_code_085 of the corner")
    parser.add_argument("--steps", type=int, nargs="+", help="accumulator steps of the history run")
    parser.add_argument("--fine", action="store_true", help="fine time steps for the history run")
    args = parser.parse_args(argv)
    corner = Corner.pick("dtc_" + args.run)

    if args.run == "accuracy":
        # the bench's survey against the same survey on a fine step
        results = {}
        for name, steps in (("measure", (MEASURE, retry(MEASURE))), ("fine", (FINE,))):
            results[name] = survey(corner, corner.workdir / name, steps=steps)
            print(f"{name}: cpu_s {results[name].record.cpu_s:.1f}, limit {results[name].limit}, "
                  f"table_error_ps {results[name].table_error * 1e12:.3f}, codes run {results[name].record.codes}")
        measure, fine = results["measure"], results["fine"]
        codes = [code for code in range(min(measure.limit, fine.limit) + 1)]
        errors = np.array([measure.table[code] - fine.table[code] for code in codes]) * 1e12
        line = np.polyval(np.polyfit(codes, errors, 1), codes)
        for name, result in results.items():
            values = [result.table[code] * 1e12 for code in codes]
            print(f"{name}: range_ps {full_range(codes, values, codes[-1]):.3f}, "
                  f"inl_ps {integral_nonlinearity(codes, values):.3f}, "
                  f"dnl_ps {differential_nonlinearity(codes, values):.3f}")
        print(f"delay_error_ps {errors.min():+.3f} to {errors.max():+.3f}, "
              f"after_line_ps {np.abs(errors - line).max():.3f}")
        for code in sorted(set(measure.direct) & set(fine.direct)):
            print(f"  code {code}: direct {measure.direct[code] * 1e12:.3f} against {fine.direct[code] * 1e12:.3f}")
        return 0

    if args.top is None:
        parser.error("history needs --top")
    sequence, labels = history_plan(args.top, steps=args.steps)
    steps = (FINE,) if args.fine else (MEASURE, retry(MEASURE))
    record = run(corner, corner.workdir / ("fine" if args.fine else "measure"), sequence, CODE_LEAD,
                 steps=steps)
    if not record.clean:
        print(f"odd events: {record.odd_events()}")
        return 1
    code_of = {(step, acc): code for step in range(1, 5) for acc, code in loop_codes(args.top, 5, step)}
    for label, code, delay in zip(labels, record.codes, record.delays):
        print(f"  {label} code {code}: {delay * 1e12:.3f} ps")
    figures = history_figures(labels, record.delays, code_of)
    print(f"cpu_s = {record.cpu_s:.1f}")
    print(f"periodic_spread_ps = {figures['periodic_spread'] * 1e12:.4f}")
    print(f"history_ps = {figures['history'] * 1e12:.4f}")
    print(f"history at step {figures['step']}, acc {figures['acc']}, code {figures['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
