import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import spice
from .measure import strict_crossings
from .spice import ROOT, SimulationError

FREF = 500e6
CHANNEL_HZ = 5.1e9
BAND_LOW, BAND_HIGH = 10e3, 100e6
BOLTZMANN = 1.380649e-23

# ring kicks: one at each of the 8 frozen phases of a node, one cycle and one
# phase step apart, in alternating sign. a bias kick decays over a few tens
# of ps, so the edges of the last 0.6 period before the next kick are taken
# as settled. a ring node kicked while it stalls near the next stage's
# threshold answers 3 fc with 40 % less shift per charge than 1.5 fc at
# ss_hot, so the ring kicks are 0.75 fc (about 3 mV) and the bias kicks 2 fc
KICKS = 8
KICK_CYCLES = 1
KICK_WIDTH = 2e-12
RING_CHARGE = 0.75e-15
BIAS_CHARGE = 2e-15
KICK_SIZES = (1.0, 2.0)
SETTLED_SPAN = 0.6
# an edge that has crossed mid supply but not yet left the hysteresis band
# when the next kick starts can be pushed back across by it, and its crossing
# then carries that kick's charge. the settled span ends this share of a
# period before each kick
KICK_GUARD = 0.08
SETTLE_CYCLES = 8
TAIL_CYCLES = 2

# the trapezoidal rule lengthens the period by (2 pi f h)^2 / 12 of itself,
# 0.27 ps at the 4 ps ceiling of the vco decks. the kicked and unkicked runs
# cut their steps in different places, so part of that error differs between
# them and is read as kick shift. the kick runs therefore take their own
# ceiling and refuse one whose period error passes KICK_PERIOD_ERROR
KICK_STEP = 1.5e-12
KICK_PERIOD_ERROR = 0.05e-12

# kick windows in the order of bench/ring_isf.sp; the run with twice the
# charge covers the first two, a ring node and the pmos bias
KICK_NODES = ("n1", "vbp", "n2", "n3", "vbn")
LINEARITY_NODES = ("n1", "vbp")
EDGE_NODES = ("n1", "n2", "n3", "out")

# frozen points of the cycle for .noise
FROZEN_POINTS = 8

REFERENCE_FLOOR_DBC = -150.0
DRIVER = "INVx1_ASAP7_75t_R"
ENABLE_DRIVER = "INVx2_ASAP7_75t_R"
REF_CELLS = ("INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")


class NoiseError(ValueError):
    pass


# spectra and integration

def offset_grid(points=400):
    return np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), points)


def integrated_jitter(freqs, l_dbc, carrier):
    """rms jitter (s) of a single-sideband phase noise L (dBc/Hz) over freqs, integrated linearly in f."""
    freqs = np.asarray(freqs, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if freqs.ndim != 1 or freqs.shape != l_dbc.shape or freqs.size < 2:
        raise NoiseError("need two or more offsets with one phase noise value each")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(l_dbc))) or np.any(np.diff(freqs) <= 0):
        raise NoiseError("offsets must rise and every value must be finite")
    if not carrier > 0:
        raise NoiseError("carrier must be positive")
    phase = np.trapezoid(2 * 10 ** (l_dbc / 10), freqs)
    return math.sqrt(phase) / (2 * math.pi * carrier)


def to_dbc(phase_density):
    """L (dBc/Hz) from a single-sided phase density (rad^2/Hz)."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float), 1e-300) / 2)


def flicker_corner(freqs, flicker, thermal):
    """Offset where the flicker part of a phase noise falls to its thermal part (Hz)."""
    excess = np.log(np.asarray(flicker, dtype=float)) - np.log(np.asarray(thermal, dtype=float))
    if excess[0] < 0:
        return float(freqs[0])
    if excess[-1] > 0:
        return float(freqs[-1])
    k = int(np.nonzero(excess <= 0)[0][0])
    share = excess[k - 1] / (excess[k - 1] - excess[k])
    return float(math.exp(math.log(freqs[k - 1]) + share * math.log(freqs[k] / freqs[k - 1])))


def worst_corner(results, key="jitter_ps"):
    """Corner with the largest figure under key, and that figure."""
    if not results:
        raise NoiseError("no corner given")
    values = {}
    for corner, figures in results.items():
        value = figures.get(key) if isinstance(figures, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"corner {corner} has no {key}")
        values[corner] = float(value)
    worst = max(values, key=values.get)
    return worst, values[worst]


# loop shaping, every source as single-sided output phase density (rad^2/Hz)

def vco_shaped(loop, freqs, phase_density):
    return np.abs(loop.vco_transfer(freqs)) ** 2 * phase_density


def tuning_shaped(loop, freqs, voltage_density):
    """Noise voltage (V^2/Hz) at the oscillator's tuning input, to output phase."""
    free = loop.kvco ** 2 / np.asarray(freqs, dtype=float) ** 2 * voltage_density
    return vco_shaped(loop, freqs, free)


def pump_shaped(loop, freqs, current_density):
    """Noise current (A^2/Hz) at the pump output, to output phase."""
    return np.abs(loop.pump_transfer(freqs)) ** 2 * current_density


def edge_shaped(loop, freqs, variance, carrier, rate=FREF):
    """White timing noise of variance (s^2) at an edge taken once a reference period, to output phase."""
    density = (2 * math.pi * carrier) ** 2 * 2 * variance / rate
    return np.abs(loop.closed_loop(freqs)) ** 2 * density


def reference_shaped(loop, freqs, floor_dbc=REFERENCE_FLOOR_DBC):
    density = 2 * 10 ** (floor_dbc / 10) * loop.ratio ** 2
    return np.abs(loop.closed_loop(freqs)) ** 2 * density * np.ones_like(np.asarray(freqs, dtype=float))


# impulse sensitivity

def trapezoid_period_error(freq, step):
    """Lengthening (s) of one period at freq that the trapezoidal rule gives with a time step of step."""
    if not (freq > 0 and step > 0):
        raise NoiseError("the period error needs a positive frequency and step")
    return (2 * math.pi * freq * step) ** 2 / 12 / freq


def kick_schedule(period, kicks=KICKS, nodes=KICK_NODES):
    """Start time of the first kick and the spacing of kicks, each one phase step later in the cycle."""
    start = (SETTLE_CYCLES + 0.0) * period
    spacing = (KICK_CYCLES + 1.0 / kicks) * period
    stop = start + len(nodes) * kicks * spacing + TAIL_CYCLES * period
    return start, spacing, stop


def refined_crossing(time, wave, level, index):
    """Crossing of level between samples index and index + 1, from a cubic through the four nearest samples.

    The transient's points lie a few ps apart on edges of a few tens of ps,
    and two runs do not share them once kicks differ, so a straight line
    between two points leaves errors of about 0.1 ps that differ from run
    to run; the cubic brings them well below the shifts.
    """
    low, high = max(index - 1, 0), min(index + 3, len(time))
    if high - low < 4:
        low, high = max(high - 4, 0), min(low + 4, len(time))
    scale = time[index + 1] - time[index]
    local = (time[low:high] - time[index]) / scale
    linear = time[index] + scale * (level - wave[index]) / (wave[index + 1] - wave[index])
    if high - low < 4:
        return linear
    roots = np.roots(np.polyfit(local, wave[low:high] - level, 3))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    return time[index] + scale * inside[0] if len(inside) == 1 else linear


def settled_crossings(time, wave, level, band, rising=True):
    """Crossings of level that the wave follows through to level + band (rising) or level - band.

    A kick that lands while a node passes mid supply can push it back across
    for a picosecond or two. Such a bump never reaches the far side of the
    band and is not an edge; the edge is the last crossing of level before
    the wave gets there. A glitch that swings across the whole band is
    still an edge, and breaks the pairing of the run.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not band > 0:
        raise NoiseError("the hysteresis band must be positive")
    strict_crossings(time, wave, level)
    sign = 1.0 if rising else -1.0
    signed = sign * wave
    above = signed >= sign * level
    middle = np.nonzero(~above[:-1] & above[1:])[0]
    starts = np.nonzero((signed[:-1] < sign * level - band) & (signed[1:] >= sign * level - band))[0]
    arrivals = np.nonzero((signed[:-1] < sign * level + band) & (signed[1:] >= sign * level + band))[0]
    edges = []
    for arrival in arrivals:
        started = starts[starts <= arrival]
        if started.size == 0:
            continue
        inside = middle[(middle >= started[-1]) & (middle <= arrival)]
        if inside.size and (not edges or inside[-1] > edges[-1][0]):
            edges.append((inside[-1], refined_crossing(time, wave, level, inside[-1])))
    return np.array([moment for _, moment in edges])


def edge_times(time, waves, level, band=None):
    """Rising and falling edges of each wave, keyed (index, rising), with a band of a tenth of 2 level."""
    band = 0.2 * level if band is None else band
    edges = {}
    for index, wave in enumerate(waves):
        for rising in (True, False):
            edges[index, rising] = settled_crossings(time, wave, level, band, rising=rising)
    return edges


def paired_shifts(reference, kicked, period):
    """Each kicked edge against the reference edge it follows, as (reference time, shift).

    The shift may grow over many kicks, so each edge is paired next to
    where the previous shift puts it. A jump of more than a quarter period
    between edges, or a partner out of turn, is a false or lost edge.
    """
    shift, pairs, previous = 0.0, [], None
    for moment in kicked:
        j = int(np.argmin(np.abs(reference - (moment - shift))))
        step = moment - reference[j] - shift
        if abs(step) > 0.25 * period or (previous is not None and j != previous + 1):
            raise NoiseError(f"edge at {moment:.4e} s has no partner, a kick made or lost an edge")
        previous = j
        shift += step
        pairs.append((reference[j], shift))
    return np.array(pairs).reshape(-1, 2)


def kick_phase_shifts(reference, kicked, kick_times, period):
    """Phase shift (rad) that each kick leaves, from the edge times of a run without and with kicks.

    The timing offset of the kicked run is averaged over the edges from
    SETTLED_SPAN to KICK_GUARD of a period before each kick, so that the
    disturbed amplitude has decayed and the next kick has touched no edge.
    The last kick is read one kick spacing after it, as a run with more
    kicks would read it. A later edge is a phase lag.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    offsets, times = [], []
    for key, edges in reference.items():
        if key not in kicked:
            raise NoiseError(f"no edges of wave {key[0]} in the kicked run")
        pairs = paired_shifts(edges, kicked[key], period)
        times.append(pairs[:, 0])
        offsets.append(pairs[:, 1])
    offsets, times = np.concatenate(offsets), np.concatenate(times)
    if kick_times.size < 2:
        raise NoiseError("need two or more kicks to know their spacing")
    marks = np.append(kick_times, 2 * kick_times[-1] - kick_times[-2])
    levels = []
    for mark in marks:
        inside = (times < mark - KICK_GUARD * period) & (times >= mark - SETTLED_SPAN * period)
        if not np.any(inside):
            raise NoiseError(f"no edge in the period before {mark:.4e} s")
        levels.append(offsets[inside].mean())
    return -2 * math.pi * np.diff(levels) / period


def kick_phases(kick_times, rising_edges, period):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising edge of the phase reference."""
    rising_edges = np.asarray(rising_edges, dtype=float)
    phases = []
    for moment in kick_times:
        before = rising_edges[rising_edges <= moment]
        if before.size == 0:
            raise NoiseError("a kick comes before the first reference edge")
        phases.append(2 * math.pi * ((moment - before[-1]) / period % 1.0))
    return np.array(phases)


def kick_signs(kicks=KICKS):
    """Sign of each kick in a window; they alternate, starting positive."""
    return np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)


def kick_linearity(small, large):
    """Largest difference of two sensitivity curves of one node, relative to the largest of the first."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or small.size == 0:
        raise NoiseError("the two kick sizes need one sensitivity each at the same phases")
    if not (np.all(np.isfinite(small)) and np.all(np.isfinite(large))) or not np.any(small):
        raise NoiseError("a sensitivity curve is not finite or is zero")
    return float(np.max(np.abs(large - small)) / np.max(np.abs(small)))


def sensitivity_curve(phases, shifts, charge):
    """Phase shift per injected charge (rad/C), sorted by phase."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 4:
        raise NoiseError("need four or more kicks with one shift each")
    charge = np.broadcast_to(np.asarray(charge, dtype=float), shifts.shape)
    if np.any(charge == 0):
        raise NoiseError("a kick carries no charge")
    order = np.argsort(phases)
    return phases[order], shifts[order] / charge[order]


def periodic_sample(phases, values, grid):
    """Values of a periodic curve known at phases (rad), at the grid phases."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi])
    return np.interp(grid, wrapped, np.tile(values, 3))


# ring phase noise from the cyclostationary sources

def ring_phase_density(freqs, carrier, grid_sensitivity, thermal, flicker):
    """Free-running phase density of the ring (rad^2/Hz), thermal and flicker parts.

    grid_sensitivity maps each node to its phase shift per charge (rad/C) at
    equally spaced phases of the cycle. thermal maps each node to its white
    noise current density (A^2/Hz) at those phases. flicker maps each device
    to a list of (node, amplitudes) where amplitudes hold its flicker current
    (A/sqrt(Hz)) at 1 Hz at those phases, scaled as 1/f. A device keeps one
    sign over the cycle and at every node it reaches, so its flicker adds
    coherently through the mean of the sensitivity, while the white parts
    add in power.
    """
    freqs = np.asarray(freqs, dtype=float)
    white = 0.0
    for node, sensitivity in grid_sensitivity.items():
        white += np.mean(np.asarray(sensitivity) ** 2 * np.asarray(thermal[node]))
    coloured = 0.0
    for parts in flicker.values():
        coloured += sum(np.mean(np.asarray(grid_sensitivity[node]) * np.asarray(amplitudes))
                        for node, amplitudes in parts) ** 2
    omega = 2 * math.pi * freqs
    return white / omega ** 2, coloured / freqs / omega ** 2


# ngspice output

def ascii_raw(path):
    """Header, value text and (name, kind) of every variable of an ascii raw file."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    text = path.read_text()
    if "Values:" not in text or "Variables:" not in text:
        raise SimulationError(f"{path} is not an ascii raw file")
    head, values = text.split("Values:", 1)
    variables = []
    for line in head.split("Variables:", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            variables.append((fields[1].lower(), fields[2].lower()))
    return head, values, variables


def read_noise_raw(path):
    """Frequencies and named columns of an ascii noise raw file."""
    head, values, variables = ascii_raw(path)
    match = re.search(r"No\. Points:\s*(\d+)", head)
    names = [name for name, _ in variables]
    if not match or not names or names[0] != "frequency":
        raise SimulationError(f"{path}: no frequency column or point count")
    points = int(match.group(1))
    tokens = values.split()
    width = len(names) + 1
    if len(tokens) != points * width:
        raise SimulationError(f"{path}: {len(tokens)} values, expected {points * width}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    columns = {}
    for k, name in enumerate(names[1:], start=1):
        # the device models list some parts twice, one of them empty
        columns[name] = np.sqrt(columns.get(name, 0.0) ** 2 + table[:, k] ** 2)
    return table[:, 0], columns


def read_operating_point(path):
    """Node voltages (V) of an ascii operating point raw file, by node name."""
    head, values, variables = ascii_raw(path)
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    tokens = values.split()
    if not match or int(match.group(1)) != len(variables) or len(tokens) != len(variables) + 1:
        raise SimulationError(f"{path}: {len(tokens)} values for {len(variables)} variables")
    try:
        numbers = [float(token) for token in tokens[1:]]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number")
    voltages = {}
    for (name, kind), value in zip(variables, numbers):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


# a frozen point must keep every node within this distance of the rails
RAIL_MARGIN = 0.1


def check_operating_point(voltages, vdd, margin=RAIL_MARGIN, meters=("s_",)):
    """Fail an operating point with a node outside the rails or not finite.

    The meter outputs carry currents as voltages and are left out. Newton
    can settle on a solution of the device models far outside the rails
    (an internal drain node at -24.8 kV), which converges but has no
    circuit behind it.
    """
    outside = {name: value for name, value in voltages.items()
               if not name.startswith(meters) and not (math.isfinite(value) and -margin <= value <= vdd + margin)}
    if outside:
        shown = ", ".join(f"{name} {value:.4g} V" for name, value in sorted(outside.items())[:4])
        raise NoiseError(f"{len(outside)} nodes outside the rails at the operating point: {shown}")
    return len(voltages)


def device_spectra(columns):
    """Each device's total and flicker density (the square root of V^2/Hz at the output)."""
    devices = {}
    for name, values in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.endswith("_1overf"):
            devices.setdefault(device[:-len("_1overf")], {})["flicker"] = values
        elif not re.search(r"_(thermal|id|igb|igbd|igbs|igd|igs|rd|rg|rs|corl|shot)$", device):
            devices.setdefault(device, {})["total"] = values
    spectra = {}
    for device, parts in devices.items():
        if "total" not in parts:
            continue
        flicker = parts.get("flicker", np.zeros_like(parts["total"]))
        spectra[device] = (parts["total"], np.minimum(flicker, parts["total"]))
    if not spectra:
        raise SimulationError("the noise output lists no device")
    return spectra


def prepare(corner, directory, cells=()):
    """Run folder of a bench/ deck, with the ring's enable and band drivers among its kit cells."""
    return spice.prepare(corner, directory, {DRIVER, ENABLE_DRIVER, *cells})


def ring_probe(netlist_text):
    """lz_vco with its ring and bias nodes brought out as ports, as lz_vco_probe."""
    match = re.search(r"^\.subckt\s+lz_vco\s+(.*?)\s+(wire=\S+)\s*$(.*?)^\.ends\s+lz_vco\s*$",
                      netlist_text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("the cell netlist holds no lz_vco")
    ports, wire, body = match.groups()
    return f".subckt lz_vco_probe {ports} n1 n2 n3 vbp vbn {wire}{body}.ends lz_vco_probe\n"


def band_inputs(band, vdd):
    """Inputs of the inverting band drivers."""
    return {f"band{bit}_in": 0.0 if (band >> bit) & 1 else vdd for bit in range(6)}


def ring_run(corner, band, vtune, period, kick, directory, name, windows=len(KICK_NODES), step=KICK_STEP):
    """One ring transient with kicks of kick times the nominal charge, over the first windows nodes."""
    if trapezoid_period_error(1 / period, step) > KICK_PERIOD_ERROR:
        raise NoiseError(f"a {step * 1e12:g} ps step lengthens the period by more than "
                         f"{KICK_PERIOD_ERROR * 1e12:g} ps, which the kicks cannot resolve")
    directory = prepare(corner, directory)
    (directory / "ring_probe.spice").write_text(ring_probe(Path(corner.netlist).read_text()))
    start, spacing, stop = kick_schedule(period)
    stop -= (len(KICK_NODES) - windows) * KICKS * spacing
    params = {"tuning": float(vtune), **band_inputs(band, corner.vdd),
              "kick": float(kick), "ring_charge": RING_CHARGE, "bias_charge": BIAS_CHARGE,
              "kick_width": KICK_WIDTH, "kick_start": start, "kick_spacing": spacing, "kicks": KICKS,
              "stop": stop, "step": float(step)}
    data = directory / "ring_isf.data"
    if data.exists():
        data.unlink()
    _, _, cpu = spice.run_template("ring_isf.sp", directory, name, params)
    time_axis, waves = spice.read_wrdata(data, 6)
    keep = np.append(np.diff(time_axis) > 0, True)
    time_axis = time_axis[keep]
    waves = [wave[keep] for wave in waves]
    if time_axis[-1] < 0.999 * stop:
        raise SimulationError(f"{directory}: transient stopped at {time_axis[-1]:.4g} s")
    kicks = [start + (node * KICKS + k) * spacing for node in range(len(KICK_NODES)) for k in range(KICKS)]
    return time_axis, waves, np.array(kicks), cpu


def ring_sensitivity(corner, band, vtune, freq, workdir):
    """Phase shift per charge of every kicked node, the linearity check and the frozen states.

    A run without kicks gives the reference edges, a run with the nominal
    kicks the sensitivities, and a third run with twice the charge into n1
    and vbp the linearity: for each of the two, the largest difference
    between the two sizes relative to its largest sensitivity, and the worse
    of the two. Returns the sensitivities (rad/C) at FROZEN_POINTS phases,
    the measured period, the node voltages at those phases of the last cycle
    before the kicks and the CPU time.
    """
    workdir = Path(workdir)
    level = corner.vdd / 2
    cpu = 0.0
    runs = {}
    for size, windows in ((0.0, len(KICK_NODES)), (KICK_SIZES[0], len(KICK_NODES)),
                          (KICK_SIZES[1], len(LINEARITY_NODES))):
        time_axis, waves, kicks, used = ring_run(corner, band, vtune, 1 / freq, size,
                                                 workdir / f"kick{size:g}", "ring_isf", windows)
        cpu += used
        runs[size] = (time_axis, waves)
    time_axis, waves = runs[0.0]
    reference = edge_times(time_axis, waves[:4], level)
    rising = reference[3, True]
    measured = np.diff(rising[(rising > SETTLE_CYCLES / 2 / freq) & (rising < kicks[0])])
    if measured.size < 2:
        raise NoiseError("too few ring periods before the first kick")
    period = float(measured.mean())
    grid = 2 * math.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    curves, sensitivity = {}, {}
    for size in KICK_SIZES:
        time_kicked, waves_kicked = runs[size]
        end = time_kicked[-1] - 0.5 * period
        # a kicked edge may lead its partner, so the partners run a quarter period further
        kicked = {key: edges[edges < end - 0.25 * period]
                  for key, edges in edge_times(time_kicked, waves_kicked[:4], level).items()}
        # each kick lands at its phase in the kicked run, which the kicks before it have moved
        phases = kick_phases(kicks, kicked[3, True], period)
        trimmed = {key: edges[edges < end] for key, edges in reference.items()}
        count = KICKS * (len(LINEARITY_NODES) if size == KICK_SIZES[1] else len(KICK_NODES))
        shifts = kick_phase_shifts(trimmed, kicked, kicks[:count], period)
        for index, node in enumerate(KICK_NODES[:count // KICKS]):
            part = slice(index * KICKS, (index + 1) * KICKS)
            charge = size * (BIAS_CHARGE if node.startswith("vb") else RING_CHARGE) * kick_signs()
            curves[size, node] = sensitivity_curve(phases[part], shifts[part], charge)
    for node in KICK_NODES:
        sensitivity[node] = periodic_sample(*curves[KICK_SIZES[0], node], grid)
    common = 2 * math.pi * np.arange(KICKS) / KICKS
    linearity = max(kick_linearity(periodic_sample(*curves[KICK_SIZES[0], node], common),
                                   periodic_sample(*curves[KICK_SIZES[1], node], common))
                    for node in LINEARITY_NODES)
    before = rising[rising < kicks[0] - period]
    if before.size == 0:
        raise NoiseError("no settled rising edge before the kicks")
    frozen_times = before[-1] + period * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    names = ("n1", "n2", "n3", "out", "vbp", "vbn")
    frozen = {name: np.interp(frozen_times, time_axis, waves[k]) for k, name in enumerate(names)}
    return {"grid": grid, "sensitivity": sensitivity, "curves": curves, "linearity": linearity,
            "period": period, "frozen": frozen, "cpu": cpu}


def split_thermal_flicker(freqs, spectra, white_band=(1e6, 1e9), flicker_band=(BAND_LOW, BAND_HIGH)):
    """White density (A^2/Hz) summed over devices, and each device's flicker amplitude at 1 Hz (A/sqrt(Hz)).

    spectra maps devices to (total, flicker) densities. The white part is
    the median over white_band of what the flicker part leaves, and the
    flicker amplitude the geometric mean of flicker^2 f over flicker_band.
    """
    freqs = np.asarray(freqs, dtype=float)
    white_span = (freqs >= white_band[0]) & (freqs <= white_band[1])
    flicker_span = (freqs >= flicker_band[0]) & (freqs <= flicker_band[1])
    if not np.any(white_span) or not np.any(flicker_span):
        raise NoiseError("the noise sweep misses the white or the flicker band")
    white, amplitudes = 0.0, {}
    for device, (total, flicker) in spectra.items():
        white += float(np.median((total ** 2 - flicker ** 2)[white_span]))
        power = flicker[flicker_span] ** 2 * freqs[flicker_span]
        amplitudes[device] = float(np.sqrt(np.exp(np.mean(np.log(np.maximum(power, 1e-300))))))
    return white, amplitudes


# newton's paths to the operating point of a frozen point, tried in order
# until one gives a solution within the rails. where several did, at 64
# phases of each corner, they agreed within 0.3 mV at every node
NEWTON_PATHS = (".options noopiter", ".options gminsteps=20", ".options noopiter gminsteps=20",
                ".options gminsteps=0")


def frozen_point(folder, params, vdd, paths=NEWTON_PATHS):
    """Run bench/ring_noise.sp in folder along the first Newton path that finds a physical operating point.

    Returns the index of that path and the CPU time of every attempt. A
    path whose run stops or whose operating point has a node outside the
    rails is not used; when none is left the point fails with each reason.
    """
    folder = Path(folder)
    reasons, cpu = [], 0.0
    for index, path in enumerate(paths):
        for name in [f"noise_{node}.raw" for node in KICK_NODES] + ["ring_op.raw"]:
            (folder / name).unlink(missing_ok=True)
        (folder / "solver.spice").write_text(path + "\n")
        try:
            _, _, used = spice.run_template("ring_noise.sp", folder, "ring_noise", params)
            cpu += used
            check_operating_point(read_operating_point(folder / "ring_op.raw"), vdd)
            return index, cpu
        except (SimulationError, NoiseError) as error:
            reasons.append(f"{path}: {error}")
    raise NoiseError(f"{folder}: no physical operating point along any path ({'; '.join(reasons)})")


def ring_noise(corner, band, vtune, frozen, workdir):
    """White density and device flicker amplitudes of every held node at each frozen phase.

    Also returns the CPU time and the number of points that needed more
    than the first Newton path.
    """
    directory = prepare(corner, Path(workdir))
    (directory / "ring_probe.spice").write_text(ring_probe(Path(corner.netlist).read_text()))
    points = len(frozen["n1"])
    thermal = {node: np.zeros(points) for node in KICK_NODES}
    flicker = {}
    cpu, retried = 0.0, 0
    for k in range(points):
        folder = directory / f"point{k}"
        prepare(corner, folder)
        (folder / "ring_probe.spice").write_text((directory / "ring_probe.spice").read_text())
        params = {"tuning": float(vtune), **band_inputs(band, corner.vdd),
                  **{f"v_{node}": float(frozen[node][k]) for node in KICK_NODES}}
        path, used = frozen_point(folder, params, corner.vdd)
        cpu += used
        retried += path > 0
        for node in KICK_NODES:
            freqs, columns = read_noise_raw(folder / f"noise_{node}.raw")
            white, amplitudes = split_thermal_flicker(freqs, device_spectra(columns))
            thermal[node][k] = white
            for device, amplitude in amplitudes.items():
                flicker.setdefault((device, node), np.zeros(points))[k] = amplitude
    return thermal, flicker, cpu, retried


def ring_figures(sensitivity, thermal, flicker, carrier, freqs):
    """Free-running ring phase noise (rad^2/Hz, thermal and flicker) with its 1 MHz figure and flicker corner."""
    devices = {}
    for (device, node), amplitudes in flicker.items():
        devices.setdefault(device, []).append((node, amplitudes))
    grid = {node: sensitivity[node] for node in thermal}
    white, coloured = ring_phase_density(freqs, carrier, grid, thermal, devices)
    total = white + coloured
    at_1mhz = float(np.interp(math.log(1e6), np.log(freqs), to_dbc(total)))
    return {"white": white, "flicker": coloured, "total": total, "l_1mhz_dbc": at_1mhz,
            "flicker_corner_hz": flicker_corner(freqs, coloured, white)}


# other blocks at their operating points

def group_density(freqs, spectra, marker, grid, exclude=()):
    """Summed density (square of the output unit per Hz) of the devices whose name holds marker, on grid."""
    total = np.zeros_like(np.asarray(freqs, dtype=float))
    found = False
    for device, (density, _) in spectra.items():
        if marker in device and not any(name in device for name in exclude):
            total = total + density ** 2
            found = True
    if not found:
        raise NoiseError(f"no device of {marker} in the noise output")
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(total, 1e-300))))


def pump_probe(netlist_text):
    """lz_cp as lz_cp_probe, with the currents of its dummy switches brought out as voltages.

    Each dummy switch gets a meter in series with its drain, read by a
    current-controlled source at the new port steered_up (the source current
    into the dummy node) or steered_dn (the sink current out of it). pgate
    and dummy become ports as well.
    """
    match = re.search(r"^\.subckt\s+lz_cp\s+(.*?)\s*$(.*?)^\.ends\s+lz_cp\s*$", netlist_text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("the cell netlist holds no lz_cp")
    ports, body = match.groups()
    lines = body.split("\n")
    for device, node in (("Nupd", "dummy_up"), ("Ndnd", "dummy_dn")):
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [device]]
        if len(found) != 1 or lines[found[0]].split()[1] != "dummy":
            raise SimulationError(f"lz_cp has no single {device} with its drain on dummy")
        words = lines[found[0]].split(" ")
        words[1] = node
        lines[found[0]] = " ".join(words)
    meters = ["Vsteer_up dummy_up dummy 0", "Vsteer_dn dummy dummy_dn 0",
              "Hsteer_up steered_up vss Vsteer_up 1", "Hsteer_dn steered_dn vss Vsteer_dn 1"]
    return (f".subckt lz_cp_probe {ports} steered_up steered_dn pgate dummy\n"
            + "\n".join(lines).rstrip("\n") + "\n" + "\n".join(meters) + "\n.ends lz_cp_probe\n")


# a reset pulse must leave the filter within this share of Icp while both switches conduct
PULSE_BALANCE = 0.01


def pulse_balance(net_na, icp_ua, tolerance=PULSE_BALANCE):
    """Net current of a pulse with both switches on, as a share of Icp; outside tolerance it fails."""
    if not (math.isfinite(net_na) and math.isfinite(icp_ua) and icp_ua > 0):
        raise NoiseError(f"net current {net_na} nA and Icp {icp_ua} uA must be finite, Icp positive")
    share = net_na * 1e-3 / icp_ua
    if abs(share) > tolerance:
        raise NoiseError(f"a pulse puts {100 * share:+.2f} % of Icp into the filter")
    return share


def gated_density(freqs, density, width, rate=FREF):
    """Low-offset density (A^2/Hz) of a noise current that reaches the output for width once each 1/rate.

    The pulse passes slow noise at the square of its duty d, and the noise
    that changes within a pulse, aliased by the sampling, as d times its
    mean over the pulse's sinc^2 window. The window's tail beyond the last
    frequency takes the last density.
    """
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise NoiseError("need two or more rising frequencies with one density each")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError("densities must be finite and non-negative")
    if not (width > 0 and rate > 0 and width * rate <= 1):
        raise NoiseError(f"pulse width {width} s at {rate} Hz is no duty")
    duty = width * rate
    window = 2 * width * np.sinc(freqs * width) ** 2
    inside = np.trapezoid(density * window, freqs) + density[0] * 2 * width * freqs[0]
    # the window integrates to 1, what lies above the last frequency takes its density
    covered = np.trapezoid(window, freqs) + 2 * width * freqs[0]
    mean = inside + density[-1] * max(0.0, 1.0 - covered)
    return duty ** 2 * density + duty * mean


def pump_noise(corner, params, vlock, workdir, grid):
    """Output noise current (A^2/Hz) of lz_cp and of lz_bias through it, averaged over the reference cycle.

    The idle pump's replica loop holds the dummy node at vctrl. While both
    switches conduct for a reset pulse, pgate stays on its capacitor, and the
    source and sink currents that the dummy switches carried flow to vctrl.
    The pulse's noise current is then their difference in the idle loop plus
    the pump's output conductance times the noise between dummy and vctrl,
    which carries the replica amplifier through its closed loop. The two are
    added in power. It reaches the output for the measured dn width
    (params.reset_dn) each period (gated_density); reset_up is fitted to the
    charge at zero error and is no width. The rest of the period the output
    sees its off switches alone. A second deck holds pgate and dummy as a
    pulse leaves them, and its net current must stay within PULSE_BALANCE of
    Icp. Returns the densities with the figures of both decks, the duty and
    the processor time.
    """
    width = params.reset_dn
    duty = min(1.0, width * FREF)
    code = {"icp0_in": 0.0 if params.icp_code & 1 else corner.vdd,
            "icp1_in": 0.0 if params.icp_code & 2 else corner.vdd}
    directory = prepare(corner, Path(workdir))
    (directory / "pump_probe.spice").write_text(pump_probe(Path(corner.netlist).read_text()))
    raws = {"idle": "pump_idle.raw", "steered": "pump_steered.raw", "offset": "pump_offset.raw"}
    for name in raws.values():
        if (directory / name).exists():
            (directory / name).unlink()
    idle, _, cpu = spice.run_template("pump_noise.sp", directory, "pump_noise", {"vlock": float(vlock), **code},
                                      expect=("run_done", "idle_na", "source_ua", "sink_ua", "pgate_v", "dummy_mv"))
    pulse, _, used = spice.run_template("pump_pulse.sp", directory, "pump_pulse",
                                        {"vlock": float(vlock), "pgate": idle["pgate_v"], **code},
                                        expect=("run_done", "on_na", "conductance_us"))
    cpu += used
    icp_ua = 0.5 * (idle["source_ua"] + idle["sink_ua"])
    share = pulse_balance(pulse["on_na"], icp_ua)
    conductance = pulse["conductance_us"] * 1e-6

    spectra = {}
    for state, raw in raws.items():
        freqs, columns = read_noise_raw(directory / raw)
        spectra[state] = (freqs, device_spectra(columns))
    result = {}
    for group, marker in (("pump", "xcp"), ("bias", "xbias")):
        freqs, devices = spectra["idle"]
        off = group_density(freqs, devices, marker, grid)
        freqs, devices = spectra["steered"]
        steered = group_density(freqs, devices, marker, freqs)
        offset_freqs, devices = spectra["offset"]
        offset = conductance ** 2 * group_density(offset_freqs, devices, marker, freqs)
        gated = gated_density(freqs, steered + offset, width)
        on = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(gated, 1e-300))))
        result[group] = (1 - duty) * off + on
        result[f"{group}_idle"] = off
        result[f"{group}_pulse"] = on
    result.update({"idle_na": idle["idle_na"], "icp_ua": icp_ua, "pulse_net_na": pulse["on_na"],
                   "pulse_net_pct": 100 * share, "conductance_us": pulse["conductance_us"],
                   "dummy_offset_mv": idle["dummy_mv"]})
    return result, duty, cpu


def filter_noise(corner, vlock, workdir, grid):
    """Noise voltage (V^2/Hz) of lz_lf at the tuning input."""
    directory = prepare(corner, Path(workdir))
    stale = directory / "filter_noise.raw"
    if stale.exists():
        stale.unlink()
    _, _, cpu = spice.run_template("filter_noise.sp", directory, "filter_noise", {"vlock": float(vlock)})
    freqs, columns = read_noise_raw(directory / "filter_noise.raw")
    return group_density(freqs, device_spectra(columns), "xlf", grid), cpu


def edge_variance(white, drive, load, vdd):
    """Timing variance (s^2) of one edge from the white noise current (A^2/Hz) of the stage that drives it.

    The noise integrates on the load while the drive takes it to mid supply
    (tau = load vdd / 2 drive), and the slope there is drive / load.
    """
    if not (white >= 0 and drive > 0 and load > 0 and vdd > 0):
        raise NoiseError("edge noise needs a positive drive, load and supply and a non-negative density")
    tau = load * vdd / 2 / drive
    return white * tau / (2 * drive ** 2)


def dtc_inputs(code, vdd):
    return {f"d{bit}_in": 0.0 if (code >> bit) & 1 else vdd for bit in range(9)}


# inverters from the reference pin to the phase detector
REFERENCE_STAGES = 2
DELAY_LINE_STAGES = 26


def edge_noise(corner, code, workdir):
    """Timing variance (s^2) a reference edge collects in the kit buffer and in lz_dtc.

    Only the output stage of each is held and measured, and every other
    stage of the path is taken to add as much, which the stage counts
    carry. Thermal noise only.
    """
    directory = prepare(corner, Path(workdir), REF_CELLS)
    for name in ("noise_ref.raw", "noise_refd.raw"):
        if (directory / name).exists():
            (directory / name).unlink()
    values, _, cpu = spice.run_template("edge_noise.sp", directory, "edge_noise", dtc_inputs(code, corner.vdd),
                                  expect=("run_done", "drive_ref", "drive_refd", "load_ref", "load_refd"))
    variances = {}
    for key, raw, stages in (("ref", "noise_ref.raw", REFERENCE_STAGES),
                             ("refd", "noise_refd.raw", DELAY_LINE_STAGES)):
        freqs, columns = read_noise_raw(directory / raw)
        white, _ = split_thermal_flicker(freqs, device_spectra(columns))
        variances[key] = stages * edge_variance(white, values[f"drive_{key}"], values[f"load_{key}"], corner.vdd)
    return variances, cpu


# the estimate at one corner

SOURCES = ("vco", "pump", "bias", "filter", "dtc", "dtc_quantisation", "reference")


def jitter_figures(corner, params, workdir, carrier=CHANNEL_HZ):
    """Integrated jitter (10 kHz to 100 MHz) at the lock point of params, by source, with the ring's figures.

    Every figure is an estimate from .noise at operating points and from
    the ring's impulse sensitivity, since ngspice devices are silent in a
    transient. The spectra go to phase_noise.txt in workdir.
    """
    from . import model

    clock = time.process_time()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vlock = params.tuning_voltage(carrier)
    ratio = carrier / FREF
    loop = params.loop(ratio, vlock)
    grid = offset_grid()

    ring = ring_sensitivity(corner, params.band, vlock, carrier, workdir / "ring_isf")
    thermal, flicker, noise_cpu, retried = ring_noise(corner, params.band, vlock, ring["frozen"],
                                                      workdir / "ring_noise")
    free = ring_figures(ring["sensitivity"], thermal, flicker, 1 / ring["period"], grid)
    pump, duty, pump_cpu = pump_noise(corner, params, vlock, workdir / "pump", grid)
    tuning, filter_cpu = filter_noise(corner, vlock, workdir / "filter", grid)
    code = model.dtc_code(model.gain_register(model.ideal_gain(params, carrier, 5)), 5, 2, params.code_limit)
    edges, edge_cpu = edge_noise(corner, code, workdir / "edge")

    shaped = {
        "vco": vco_shaped(loop, grid, free["total"]),
        "pump": pump_shaped(loop, grid, pump["pump"]),
        "bias": pump_shaped(loop, grid, pump["bias"]),
        "filter": tuning_shaped(loop, grid, tuning),
        "dtc": edge_shaped(loop, grid, edges["refd"], carrier),
        "dtc_quantisation": edge_shaped(loop, grid, params.dtc_step ** 2 / 12, carrier),
        "reference": reference_shaped(loop, grid) + edge_shaped(loop, grid, edges["ref"], carrier),
    }
    figures = {f"jitter_{name}_ps": integrated_jitter(grid, to_dbc(density), carrier) * 1e12
               for name, density in shaped.items()}
    total = sum(shaped.values())
    figures["jitter_ps"] = integrated_jitter(grid, to_dbc(total), carrier) * 1e12
    figures.update({
        "ring_l_1mhz_dbc": free["l_1mhz_dbc"],
        "ring_flicker_corner_mhz": free["flicker_corner_hz"] / 1e6,
        "ring_isf_linearity_pct": 100 * ring["linearity"],
        "ring_isf_period_ps": ring["period"] * 1e12,
        "ring_isf_cpu_s": ring["cpu"],
        "ring_noise_retried_points": retried,
        "pump_duty_pct": 100 * duty,
        "loop_bw_mhz": loop.bandwidth() / 1e6,
        "vtune_lock_v": vlock,
    })
    figures["noise_cpu_s"] = (ring["cpu"] + noise_cpu + pump_cpu + filter_cpu + edge_cpu
                              + time.process_time() - clock)
    columns = [grid, to_dbc(free["total"]), to_dbc(free["white"]), to_dbc(free["flicker"])]
    columns += [to_dbc(shaped[name]) for name in SOURCES] + [to_dbc(total)]
    np.savetxt(workdir / "phase_noise.txt", np.column_stack(columns), fmt="%.6g",
               header=f"corner {corner.name}, estimate from .noise and the ring impulse sensitivity, "
                      f"L in dBc/Hz at {carrier / 1e9:.3g} GHz\noffset_hz ring_free ring_white ring_flicker "
                      + " ".join(SOURCES) + " total")
    return figures


def hand_params(corner, workdir, band=None):
    """Model parameters for a run by hand: the band at 5.1 GHz and its fitted cubic, nominal pump and delay line.

    The model bench passes its own parameters, fitted to every block at the
    corner, so this serves only outside it. Without a band, the band whose
    window centre lies nearest 5.1 GHz is found by bisection, the band that
    the model bench takes from its band table. The detector gain is taken
    as 1.2 times the pump current.
    """
    from dataclasses import replace

    from . import loop as loop_bench
    from . import model, vco

    if band is None:
        band, _ = loop_bench.find_band(corner, CHANNEL_HZ / 1e9, Path(workdir) / "band")
    params = replace(model.nominal(corner), band=band, pd_gain=1.2)
    vtunes = np.linspace(model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN, 4)
    table = vco.characterise(corner, [band], vtunes, workdir=Path(workdir) / "vco")
    return replace(params, **model.fit_oscillator(vtunes, table.reshape(-1) * 1e9, corner.vdd / 2))


def plot(data, output, label):
    """Phase noise of each source at the output, and the free-running ring, from a phase_noise.txt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 5 + len(SOURCES):
        raise NoiseError(f"{data}: {table.shape[1]} columns, expected {5 + len(SOURCES)}")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(table[:, 0], table[:, 1], "--", color="0.5", linewidth=1, label="ring, free running")
    for k, name in enumerate(SOURCES):
        axes.semilogx(table[:, 0], table[:, 4 + k], linewidth=1, label=name.replace("_", " "))
    axes.semilogx(table[:, 0], table[:, -1], "k", linewidth=1.6, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(max(-170, table[:, 4:].min() - 5), table[:, 1].max() + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python3 -m lizendo.noise")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="the estimate at one corner, with parameters from short vco runs")
    run.add_argument("--corner", default="tt")
    run.add_argument("--band", type=int, help="lock band, for example the band table's at the corner")
    drawing = commands.add_parser("plot", help="phase noise by source from a run folder")
    drawing.add_argument("folder")
    drawing.add_argument("output")
    drawing.add_argument("--label", default="")
    args = parser.parse_args(argv)

    if args.command == "plot":
        plot(Path(args.folder) / "phase_noise.txt", args.output, args.label)
        return 0
    base = Path(os.environ.get("LIZENDO_LOCAL") or ROOT / "build" / "local")
    corner = spice.Corner.local(args.corner, base / "noise" / args.corner)
    params = hand_params(corner, corner.workdir / "params", args.band)
    figures = jitter_figures(corner, params, corner.workdir)
    figures["band"] = params.band
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
