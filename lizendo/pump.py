import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import spice
from .transistor import LOGIC_CELL, REF_CELLS
from .measure import MeasurementError, charge, crossings, pwl, series

INVERTER = "INVx2_ASAP7_75t_R"
CLOCK_CELL = "INVx4_ASAP7_75t_R"
PERIOD = 2e-9
# the averaged currents moved by under 0.01 % against a 0.5 ps limit
CURRENT_STEP = 2e-12
# start-up run: enable rises at START_ENABLE and the last START_AVERAGE gives the settled values
START_ENABLE = 20e-9
START_STOP = 600e-9
START_AVERAGE = 50e-9
START_STEP = 0.1e-9
START_NBIAS = 1e-3
EDGE = 20e-12
WORKERS = 2
WINDOW_MARGIN = 0.20
TRIM_BITS = 5
TRIM_CENTRE = 16
PFD = "xpfd vdd 0 ref_d div preset up upb dn dnb early " + " ".join(f"trim{k}" for k in range(TRIM_BITS)) \
    + " lz_pfd"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def subckt_parameter(netlist, subckt, name):
    """Default value of a parameter on the .subckt line of a netlist text, in SI units."""
    lines = netlist.splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            header = line
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                header += " " + more[1:]
            break
    else:
        raise MeasurementError(f"no subcircuit {subckt}")
    match = re.search(rf"(?:^|\s){re.escape(name)}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)(?=\s|$)",
                      header, re.I)
    if not match:
        raise MeasurementError(f"{subckt} has no numeric parameter {name}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def element_value(netlist, subckt, name):
    """Nominal value of a resistor or capacitor written {value*scale} inside a subcircuit, in SI units."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == name.lower():
            match = re.fullmatch(r"\{([\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\*(res_scale|cap_scale)\}",
                                 words[3] if len(words) > 3 else "", re.I)
            if not match:
                raise MeasurementError(f"{name} in {subckt} has no value of the form {{value*scale}}")
            return float(match.group(1)) * SCALE[match.group(2).lower()]
    raise MeasurementError(f"no {name} in {subckt}")


def pulse_widths(t, v, level):
    """Widths of the high pulses that start and end inside the record."""
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    widths = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    return np.array(widths)


def zero_crossing(x, y):
    """x at the first sign change of y, by linear interpolation."""
    x, y = series(x, y, strict=True)
    if y[0] == 0:
        return float(x[0])
    for k in range(1, len(y)):
        if y[k] == 0:
            return float(x[k])
        if (y[k - 1] < 0) != (y[k] < 0):
            return float(x[k - 1] - y[k - 1] * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))
    raise MeasurementError("no sign change")


def worst_mismatch(up, down):
    """Largest |up - down| over their mean, in percent, and where it occurs."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasurementError("up and down must be 1-d and of the same length")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("non-finite current")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("currents must be positive magnitudes")
    mismatch = 200 * np.abs(up - down) / (up + down)
    worst = int(np.argmax(mismatch))
    return float(mismatch[worst]), worst


def settling_time(t, v, start, tolerance):
    """Time after start from which v stays within tolerance (relative) of its final value."""
    t, v = series(t, v)
    if not t[0] <= start < t[-1]:
        raise MeasurementError("start is outside the record")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    final = v[-1]
    if final == 0:
        raise MeasurementError("final value is zero")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(final))[0]
    if outside.size == 0 or t[outside[-1]] < start:
        return 0.0
    settled = t[outside[-1] + 1] if outside[-1] + 1 < len(t) else t[-1]
    if t[-1] - settled < 0.1 * (t[-1] - start):
        raise MeasurementError("not settled over the last tenth of the record")
    return float(settled - start)


def _pwl(points):
    return f"pwl({pwl(points, time='{:.6g}')})"


def _levels(changes, high):
    """pwl points of a logic level that changes at the given (time, state) instants"""
    first = changes[0][1]
    points = [(0, high if first else 0)]
    for time, state in changes[1:]:
        before = points[-1][1]
        points += [(time, before), (time + EDGE, high if state else 0)]
    return points


class _Deck:
    """A bench deck: corner, kit inverters and the supply."""

    def __init__(self, corner, directory, title, cells=(INVERTER,), supply=None):
        self.corner = corner
        self.supply = corner.vdd if supply is None else float(supply)
        self.directory = Path(directory)
        self.directory.mkdir(parents=True, exist_ok=True)
        kit = spice.kit_cells(sorted(set(cells) | {INVERTER, LOGIC_CELL}), self.directory)
        level = "{vdd}" if supply is None else f"{self.supply:.6g}"
        # the tspc node of the sense flop floats at dc, so every node gets a shunt
        self.lines = [title, corner.includes().rstrip(), f".include {kit}",
                      f"vsupply vdd 0 {level}", f"vlogic vdd_logic 0 {level}", ".option rshunt=1e12"]

    def nodeset(self, pfd=False):
        """Starting guesses for the operating point of lz_bias, lz_cp and, with pfd, lz_pfd.

        The pfd guesses are the idle state with ref_d and div low.
        """
        guesses = {"xbias.gate": 0.63, "xbias.core": 0.55, "xbias.fold": 0.55, "xbias.sense": 0.17,
                   "xbias.kick": 0.03, "nbias": 0.58, "xcp.pgate": 0.43, "xcp.dummy": 0.5}
        if pfd:
            guesses.update({f"xpfd.{node}": 1.0 for node in ("uarm", "darm", "ufire", "dfire", "refwin", "divwin",
                                                             "refn", "divn")})
            guesses.update({f"xpfd.{node}": 0.0 for node in ("uq", "dq", "rst", "refb", "divb")})
            guesses.update({f"xpfd.{node}": 1.0 for node in ("reft1", "divt1")})
            guesses.update({f"xpfd.{node}": 0.0 for node in ("reft", "divt")})
        values = " ".join(f"v({node})={fraction * self.supply:.3f}" for node, fraction in guesses.items())
        self.lines.append(f".nodeset {values}")

    def logic(self, node, changes, cell=INVERTER, supply="vdd"):
        """Drive node through a kit inverter; changes is a list of (time, state)."""
        inverted = [(time, not state) for time, state in changes]
        self.lines.append(f"vsrc_{node} src_{node} 0 {_pwl(_levels(inverted, self.supply))}")
        self.lines.append(f"xdrv_{node} 0 {supply} src_{node} {node} {cell}")

    def static(self, node, state):
        self.logic(node, [(0, state)])

    def trim(self, changes):
        """Trim inputs of lz_pfd from the logic's kit inverters; changes is a list of (time, code)."""
        for time, code in changes:
            if not 0 <= code < 1 << TRIM_BITS:
                raise ValueError(f"trim code {code} is not 0 to {(1 << TRIM_BITS) - 1}")
        for bit in range(TRIM_BITS):
            self.logic(f"trim{bit}", [(time, bool(code >> bit & 1)) for time, code in changes],
                       LOGIC_CELL, "vdd_logic")

    def text(self, control):
        return "\n".join(self.lines + [".control", control.strip(), ".endc", ".end", ""])


def _code_inputs(deck, icp_code):
    if icp_code not in (0, 1, 2, 3):
        raise ValueError(f"icp code {icp_code} is not 0 to 3")
    deck.static("icp0", bool(icp_code & 1))
    deck.static("icp1", bool(icp_code & 2))

    # newton leaves the operating point of lz_bias with lz_cp unless the code nodes start at their levels
    guesses = []
    for bit in (0, 1):
        on = bool(icp_code >> bit & 1)
        guesses += [f"v(icp{bit})={deck.supply if on else 0:.3f}", f"v(xcp.icp{bit}b)={0 if on else deck.supply:.3f}"]
        if not on:
            guesses.append(f"v(xcp.g{bit})=0")
    deck.lines.append(".nodeset " + " ".join(guesses))


def _pump_deck(corner, directory, title, icp_code, vout, supply=None):
    """lz_bias and lz_cp with the pump output held at vout."""
    deck = _Deck(corner, directory, title, supply=supply)
    deck.lines += [
        "xbias vdd 0 vdd nbias vmid lz_bias",
        "xcp vdd 0 nbias up upb dn dnb icp0 icp1 out lz_cp",
        f"vout out 0 {vout}",
    ]
    deck.nodeset()
    _code_inputs(deck, icp_code)
    return deck


def _parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: spice.run(*job), jobs))


def pump_currents(corner, workdir, icp_code=2, vout_points=None, supply=None):
    """Up and down currents (uA) against the output voltage, their worst mismatch and the nbias ripple.

    The replica loop sets the source while both sides steer into the dummy
    node, so each side is switched to the output for 250 ps and its current
    averaged over the last 150 ps, with the loop state of the idle pump.
    The ripple is the largest peak-to-peak swing of nbias over a run, both
    switchings included. supply replaces the corner's vdd on the core and
    logic supplies.
    """
    if vout_points is None:
        vout_points = np.linspace(0.20, corner.vdd - 0.20, 7)
    vout_points = [float(v) for v in vout_points]
    if not vout_points:
        raise ValueError("no output voltage given")
    workdir = Path(workdir)
    jobs = []
    for k, vout in enumerate(vout_points):
        deck = _pump_deck(corner, workdir, f"pump currents at {vout:.3f} V", icp_code, vout, supply)
        up_on = [(0, False), (100e-12, True), (350e-12, False)]
        dn_on = [(0, False), (500e-12, True), (750e-12, False)]
        deck.logic("up", up_on)
        deck.logic("upb", [(time, not state) for time, state in up_on])
        deck.logic("dn", dn_on)
        deck.logic("dnb", [(time, not state) for time, state in dn_on])
        control = f"""
tran 0.5p 850p 0 {CURRENT_STEP:.4g}
meas tran iup avg i(vout) from=200p to=350p
meas tran idn avg i(vout) from=600p to=750p
meas tran nbias_top max v(nbias) from=50p to=850p
meas tran nbias_bottom min v(nbias) from=50p to=850p
let up_ua = iup*1e6
let dn_ua = -idn*1e6
let ripple_mv = (nbias_top-nbias_bottom)*1e3
print up_ua dn_ua ripple_mv
"""
        jobs.append((deck.text(control), workdir / f"point{k}", "currents", ["up_ua", "dn_ua", "ripple_mv"]))
    up, down, ripple = [], [], []
    for values, _, _ in _parallel(jobs):
        up.append(values["up_ua"])
        down.append(values["dn_ua"])
        ripple.append(values["ripple_mv"])
    mismatch, worst = worst_mismatch(up, down)
    return {"vout": vout_points, "up_ua": up, "dn_ua": down, "ripple_mv": ripple,
            "mismatch_pct": mismatch, "worst_vout": vout_points[worst], "nbias_ripple_mv": max(ripple)}


def bias_figures(corner, workdir, icp_code=2, supply=None, icp_ua=None):
    """Unit current, Icp*R2, vmid, start-up time and power of lz_bias.

    Icp is the pump current at vmid with the code given, so the figure
    includes the mirror error of lz_cp; icp_ua gives it from a run already
    made. The start-up time is the later of the unit current settling
    within 1 % and nbias within 1 mV, counted from enable.
    """
    workdir = Path(workdir)
    deck = _Deck(corner, workdir, "bias start-up", supply=supply)
    deck.lines += [
        "vmeter vdd vdd_bias 0",
        "xbias vdd_bias 0 enable nbias vmid lz_bias",
        "xcp vdd 0 nbias up upb dn dnb icp0 icp1 vctrl lz_cp",
        "xlf vdd 0 vctrl vtune preset vmid lz_lf",
    ]
    _code_inputs(deck, icp_code)
    for node, state in (("up", False), ("upb", True), ("dn", False), ("dnb", True)):
        deck.static(node, state)
    deck.static("preset", True)
    deck.logic("enable", [(0, False), (START_ENABLE, True)])

    # the parked bias leaves the pump's nodes floating, and newton finds no operating point for that at
    # every corner, so the run starts from zero with the mirror gate parked at the supply and enable low.
    # at a 0.5 ns ceiling this run stopped with a time step too small at ff_cold and at -40 C, and at
    # 0.1 ns it ran at every corner, crossing and temperature with gear and with trap
    deck.lines.append(f".ic v(vdd)={deck.supply} v(vdd_logic)={deck.supply} v(vdd_bias)={deck.supply} "
                      f"v(xbias.gate)={deck.supply}")
    deck.lines.append(".options method=gear")
    rset = element_value(corner.netlist.read_text(), "lz_bias", "rset")
    end = f"from={START_STOP - START_AVERAGE:.4g} to={START_STOP:.4g}"
    control = f"""
tran 0.1n {START_STOP:.4g} 0 {START_STEP:.4g} uic
let iunit = v(xbias.sense)/({rset:.6g}*{corner.res_scale})
let supply = i(vmeter)
meas tran iunit_end avg iunit {end}
meas tran vmid_end avg v(vmid) {end}
meas tran supply_end avg supply {end}
meas tran vdd_end avg v(vdd) {end}
let power = supply_end*vdd_end
print iunit_end vmid_end power
wrdata {workdir / 'startup.txt'} iunit v(nbias)
"""
    values, _, _ = spice.run(deck.text(control), workdir, "bias", expect=["iunit_end", "vmid_end", "power"])
    t, (iunit, nbias) = spice.read_wrdata(workdir / "startup.txt", 2)
    startup = max(settling_time(t, iunit, START_ENABLE, 0.01),
                  settling_time(t, nbias, START_ENABLE, START_NBIAS / abs(nbias[-1])))
    icp = icp_ua if icp_ua is not None else vmid_current(corner, workdir / "icp", icp_code, supply)
    return {
        "iunit_ua": values["iunit_end"] * 1e6,
        "icp_ua": icp,
        "icp_r2_v": icp * 1e-6 * subckt_parameter(corner.netlist.read_text(), "lz_lf", "r2") * corner.res_scale,
        "vmid_v": values["vmid_end"],
        "startup_ns": startup * 1e9,
        "power_uw": values["power"] * 1e6,
    }


def _transfer_run(corner, directory, errors, icp_code, vout):
    """One transient with a phase error of div against ref_d per reference cycle."""
    deck = _Deck(corner, directory, "pfd and pump transfer")
    deck.lines += [
        "xbias vdd 0 vdd nbias vmid lz_bias",
        PFD,
        "xcp vdd 0 nbias up upb dn dnb icp0 icp1 out lz_cp",
        f"xload 0 vdd early early_load {INVERTER}",
        f"vout out 0 {vout}",
    ]
    deck.nodeset(pfd=True)
    _code_inputs(deck, icp_code)
    deck.trim([(0, TRIM_CENTRE)])
    deck.static("preset", False)
    ref, div = [(0, False)], [(0, False)]
    for k, error in enumerate(errors):
        edge = (k + 0.5) * PERIOD
        ref += [(edge, True), (edge + PERIOD / 2, False)]
        div += [(edge + error * 1e-12, True), (edge + error * 1e-12 + PERIOD / 2, False)]
    deck.logic("ref_d", ref)
    deck.logic("div", div)
    stop = (len(errors) + 0.5) * PERIOD
    control = f"""
tran 0.5p {stop:.6g}
wrdata {Path(directory) / 'transfer.txt'} i(vout) v(up) v(dn) v(early)
let done = 1
print done
"""
    return deck.text(control), directory, "transfer", ["done"]


def _transfer_cycles(corner, workdir, runs, icp_code, vout):
    """Charge (fC), early and pulse widths (ps) for every cycle of every run."""
    jobs = [_transfer_run(corner, Path(workdir) / f"run{k}", errors, icp_code, vout)
            for k, errors in enumerate(runs)]
    _parallel(jobs)
    cycles = []
    for (_, directory, _, _), errors in zip(jobs, runs):
        t, (current, up, dn, early) = spice.read_wrdata(Path(directory) / "transfer.txt", 4)
        level = corner.vdd / 2
        for k, error in enumerate(errors):
            edge = (k + 0.5) * PERIOD
            window = (t >= edge - PERIOD / 4) & (t <= edge + 3 * PERIOD / 4)
            up_widths = pulse_widths(t[window], up[window], level)
            dn_widths = pulse_widths(t[window], dn[window], level)
            cycles.append({
                "error": error,
                "charge": charge(t, current, edge - PERIOD / 4, edge + 3 * PERIOD / 4) * 1e15,
                "early": float(np.interp(edge + PERIOD / 2, t, early)) > level,
                "up": up_widths[0] * 1e12 if up_widths.size else 0.0,
                "dn": dn_widths[0] * 1e12 if dn_widths.size else 0.0,
                "warmup": k == 0,
            })
    return [cycle for cycle in cycles if not cycle["warmup"]]


def operating_point(corner, workdir, icp_code, vout):
    """Node voltages of lz_bias and lz_cp with the pump idle and its output held at vout.

    A transistor deck that starts from zero uses them as initial conditions,
    because the replica amplifier slews for about a microsecond from zero.
    """
    return _idle_point(corner, workdir, icp_code, vout)[0]


def idle_current(corner, workdir, icp_code, vout):
    """Current (nA) out of the idle pump into an output held at vout; positive charges the filter."""
    return _idle_point(corner, workdir, icp_code, vout)[1]


def _idle_point(corner, workdir, icp_code, vout):
    deck = _pump_deck(corner, Path(workdir), "bias and pump operating point", icp_code, vout)
    for node, state in (("up", False), ("upb", True), ("dn", False), ("dnb", True)):
        deck.static(node, state)
    control = "op\nprint all\nlet idle_na = i(vout)*1e9\nprint idle_na\nlet done = 1\nprint done"
    values, log, _ = spice.run(deck.text(control), workdir, "op", expect=["done", "idle_na"])
    nodes = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(?:v\()?((?:xbias|xcp)\.[a-z0-9_]+|nbias|vmid)\)?\s*=\s*(\S+)", line)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    if "nbias" not in nodes or not any(name.startswith("xcp.") for name in nodes):
        raise MeasurementError("the operating point printed no bias or pump node")
    return nodes, values["idle_na"]


def pfd_transfer(corner, workdir, errors_ps=None, icp_code=2, vout=None):
    """Pump charge per reference period against the phase error of div behind ref_d.

    A positive error is div lagging ref_d, which gives up pulses and a
    positive charge. A charge error displaces the dummy node of lz_cp, and
    the replica loop takes several periods to restore it, so every error
    that sets a charge runs from its own operating point, after one cycle
    at zero error. The sense flop has no such memory, and its decision
    point is found in one run that steps through the errors.
    """
    if errors_ps is None:
        errors_ps = [-10, -5, -2, -1, 0, 1, 2, 5, 10]
    errors_ps = sorted(float(e) for e in errors_ps)
    if len(errors_ps) < 3:
        raise ValueError("need at least three phase errors")
    if vout is None:
        vout = corner.vdd / 2
    workdir = Path(workdir)

    def single(errors, folder):
        cycles = _transfer_cycles(corner, workdir / folder, [[0.0, e] for e in errors], icp_code, vout)
        return sorted(cycles, key=lambda c: c["error"])

    cycles = single(errors_ps, "coarse")
    error = np.array([c["error"] for c in cycles])
    charges = np.array([c["charge"] for c in cycles])
    early = np.array([1.0 if c["early"] else -1.0 for c in cycles])
    offset = zero_crossing(error, charges)
    decision = zero_crossing(error, -early)

    # refine both points around the first estimates
    near = single([round(offset + 0.25 * k, 3) for k in range(-2, 3)], "balance")
    fine_error = np.array([c["error"] for c in near])
    fine_charge = np.array([c["charge"] for c in near])
    offset = zero_crossing(fine_error, fine_charge)
    slope = float(np.polyfit(fine_error, fine_charge, 1)[0])
    steps = [round(decision + 0.15 * k, 3) for k in range(-4, 5)]
    sense = sorted(_transfer_cycles(corner, workdir / "sense", [[0.0] + steps], icp_code, vout),
                   key=lambda c: c["error"])
    decision = zero_crossing([c["error"] for c in sense], [-1.0 if c["early"] else 1.0 for c in sense])

    zero = cycles[int(np.argmin(np.abs(error)))]
    return {
        "errors_ps": error.tolist(),
        "charge_fc": charges.tolist(),
        "early": [bool(c["early"]) for c in cycles],
        "gain_fc_per_ps": slope,
        "gain_ua_per_rad": slope * 1e-15 / 1e-12 / (2 * math.pi) * 1e6,
        "offset_ps": offset,
        "reset_up_ps": zero["up"],
        "reset_dn_ps": zero["dn"],
        "reset_ps": (zero["up"] + zero["dn"]) / 2,
        "decision_ps": decision,
        "r3_offset_ps": decision - offset,
    }


# the phase detector and pump as lz_core drives and loads them

DIVIDE = 10
CLOCK_PERIOD = PERIOD / DIVIDE
CORE_SAVED = ["ref_d", "div", "up", "dn", "early"]


def _core_run(corner, directory, ref_edges, stop, icp_code, vout, initial, dtc_code, release, saved=(),
              trim=TRIM_CENTRE):
    """lz_dtc, lz_mmd, lz_pfd, lz_cp and lz_bias wired as in lz_core, pump output held at vout.

    ref_edges are the 50 % points of the rising reference edges at the
    source. The run starts from zero with the bias and pump nodes at their
    operating point, as the loop deck does.
    """
    if not 0 <= dtc_code < 512:
        raise ValueError(f"dtc code {dtc_code} is not 0 to 511")
    deck = _Deck(corner, directory, "pfd and pump in the core", cells=REF_CELLS + [LOGIC_CELL, CLOCK_CELL])
    deck.lines += [
        "xbias vdd 0 vdd nbias vmid lz_bias",
        "xdtc vdd 0 ref " + " ".join(f"dtc{k}" for k in range(9)) + " ref_d lz_dtc",
        PFD,
        "xcp vdd 0 nbias up upb dn dnb icp0 icp1 out lz_cp",
        "xmmd vdd 0 ring modsel0 modsel1 modsel2 div lz_mmd",
        f"vout out 0 {vout}",
    ]

    # reference through a 50 ohm source and the kit buffers of the loop deck
    changes = [(0, False)]
    for edge in ref_edges:
        changes += [(edge - EDGE / 2, True), (edge - EDGE / 2 + PERIOD / 2, False)]
    deck.lines += [
        f"vref ref_src 0 {_pwl(_levels(changes, corner.vdd))}",
        "rref ref_src ref_in 50",
        f"xref1 0 vdd_logic ref_in ref_b {REF_CELLS[0]}",
        f"xref2 0 vdd_logic ref_b ref {REF_CELLS[1]}",
    ]

    # oscillator stand-in, a clock through a kit inverter at ten times the reference
    high = CLOCK_PERIOD / 2 - EDGE
    deck.lines += [
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {high:.4g} {CLOCK_PERIOD:.4g})",
        f"xclk 0 vdd_logic clk_src ring {CLOCK_CELL}",
    ]

    # loads of the logic inputs, and the wire of lz_core
    deck.lines += [
        f"xload_div 0 vdd_logic div div_load {LOGIC_CELL}",
        f"xload_early 0 vdd_logic early early_load {LOGIC_CELL}",
    ]
    for node in ("ref_d", "ring", "div", "up", "upb", "dn", "dnb", "out", "nbias", "vmid"):
        deck.lines.append(f"cw_{node} {node} 0 {{0.15f*cap_scale}}")

    _code_inputs(deck, icp_code)
    for k in range(9):
        deck.static(f"dtc{k}", bool(dtc_code >> k & 1))
    for k in range(3):
        deck.static(f"modsel{k}", bool((DIVIDE - 8) >> k & 1))
    deck.trim([(0, trim)])
    deck.logic("preset", [(0, True), (release, False)] if release else [(0, True)])

    deck.lines.append(f".ic v(vdd)={corner.vdd} v(vdd_logic)={corner.vdd}")
    deck.lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    deck.lines.append(".options method=trap")
    columns = CORE_SAVED + list(saved)
    vectors = " ".join(f"v({node})" for node in columns) + " i(vout)"
    control = f"""
tran 0.5p {stop:.6g} 0 1p uic
wrdata {Path(directory) / 'core.txt'} {vectors}
let done = 1
print done
"""
    return deck.text(control), Path(directory), "core", ["done"], columns


def _core_waves(job):
    deck, directory, name, expect, columns = job
    spice.run(deck, directory, name, expect)
    t, values = spice.read_wrdata(directory / "core.txt", len(columns) + 1)
    return t, dict(zip(columns + ["current"], values))


def _core_cycle(t, waves, edge, level):
    """Error (ps), charge (fC), early and pulse widths (ps) of the cycle whose div edge is near edge.

    Every window must hold exactly one rising edge of ref_d and div, and one
    up and one dn pulse, or the run fails.
    """
    start, stop = edge - PERIOD / 4, edge + 3 * PERIOD / 4
    window = (t >= start) & (t <= stop)
    found = {}
    for node in ("ref_d", "div"):
        edges = crossings(t[window], waves[node][window], level)
        if edges.size != 1:
            raise MeasurementError(f"{edges.size} rising {node} edges in the cycle at {edge:.4g} s")
        found[node] = edges[0]
    widths = {}
    for node in ("up", "dn"):
        pulses = pulse_widths(t[window], waves[node][window], level)
        if pulses.size != 1:
            raise MeasurementError(f"{pulses.size} {node} pulses in the cycle at {edge:.4g} s")
        widths[node] = pulses[0] * 1e12
    return {
        "error": (found["div"] - found["ref_d"]) * 1e12,
        "div": found["div"],
        "charge": charge(t, waves["current"], start, stop) * 1e15,
        "early": float(np.interp(edge + PERIOD / 2, t, waves["early"])) > level,
        "up": widths["up"],
        "dn": widths["dn"],
    }


# the detector on recorded core edges

# mismatch in lz_pfd and lz_cp and the pump's output voltage do not move the edges that lz_dtc and
# lz_mmd deliver, so one core run with both blocks records them and the detector runs replay them,
# without the 5 GHz divider activity and with a third of the devices

EDGE_BEFORE = 40e-12
EDGE_AFTER = 60e-12
# every replayed point is a breakpoint; against 0.5 mV, 2 mV on the rising edges moved the charges by
# under 0.003 fC and kept the sense output at 0.225 and 0.325 ps at tt, and the falls are not timed
EDGE_RISE_TOLERANCE = 2e-3
EDGE_FALL_TOLERANCE = 10e-3
# the second rising div edge comes at 2.61 ns at ss_hot
EDGE_RUN = 1.4 * PERIOD
REPLAY_RELEASE = 0.1e-9
REPLAY_FIRST = 0.55e-9
REPLAY_STEP = 30e-12
REPLAY_WAVES = ["ref_d", "div", "up", "dn", "early", "nbias", "current"]
REPLAY_PLACEMENT = 1e-12


def decimate(t, v, tolerance):
    """Indices of the samples that keep a piecewise-linear copy of v within tolerance of every sample."""
    t, v = series(t, v, strict=True)
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    keep, anchor = [0], 0
    for end in range(2, len(t)):
        span = slice(anchor + 1, end)
        line = v[anchor] + (v[end] - v[anchor]) * (t[span] - t[anchor]) / (t[end] - t[anchor])
        if np.any(np.abs(line - v[span]) > tolerance):
            anchor = end - 1
            keep.append(anchor)
    keep.append(len(t) - 1)
    return np.array(keep)


def edge_shape(t, v, crossing, tolerance, before=EDGE_BEFORE, after=EDGE_AFTER):
    """One recorded edge as (time from its crossing, volts), decimated to tolerance.

    The record must cover the span from before to after the crossing.
    """
    t, v = series(t, v)
    if not (t[0] <= crossing - before and crossing + after <= t[-1]):
        raise MeasurementError(f"the record does not cover the edge at {crossing:.4g} s")
    window = (t >= crossing - before) & (t <= crossing + after)
    times, values = t[window], v[window]
    # ngspice repeats a breakpoint's time, and the later sample stands
    last = np.append(np.diff(times) > 0, True)
    times, values = times[last], values[last]
    keep = decimate(times, values, tolerance)
    return times[keep] - crossing, values[keep]


def core_edges(corner, workdir, icp_code=0, vout=None, dtc_code=0, trim=TRIM_CENTRE):
    """ref_d and div edges as lz_dtc and lz_mmd drive lz_pfd in the core, preset held, from one run.

    The divider starts from zero, so its first rising edge starts above
    vss, and its first period runs long at ss_hot; the second rising edge
    is taken, with the first fall and high time. A high time of 1.25 ns
    instead of 0.81 ns moved the charge by under 0.001 fC and no width or
    sense output at tt, so the run ends before the second fall. Returns
    each edge's shape (edge_shape) and the high times of ref_d and div.
    """
    if vout is None:
        vout = corner.vdd / 2
    workdir = Path(workdir)
    nodes, _ = _idle_point(corner, workdir / "op", icp_code, vout)
    job = _core_run(corner, workdir / "record", [0.5 * PERIOD, 1.5 * PERIOD], EDGE_RUN, icp_code, vout, nodes,
                    dtc_code, None, trim=trim)
    t, waves = _core_waves(job)
    level = corner.vdd / 2
    div_rise = crossings(t, waves["div"], level)
    div_fall = crossings(t, waves["div"], level, rising=False)
    ref_rise = crossings(t, waves["ref_d"], level)
    ref_rise = ref_rise[ref_rise > 0.5 * PERIOD]
    ref_fall = crossings(t, waves["ref_d"], level, rising=False)
    if div_rise.size != 2 or div_fall.size != 1 or ref_rise.size != 1:
        raise MeasurementError(f"the core run gave {div_rise.size} rising and {div_fall.size} falling div "
                               f"and {ref_rise.size} rising ref_d edges")
    ref_fall = ref_fall[ref_fall > ref_rise[0]]
    if ref_fall.size != 1 or not div_rise[0] < div_fall[0] < div_rise[1]:
        raise MeasurementError("div or ref_d falls out of turn in the core run")
    return {
        "ref_d_rise": edge_shape(t, waves["ref_d"], ref_rise[0], EDGE_RISE_TOLERANCE),
        "ref_d_fall": edge_shape(t, waves["ref_d"], ref_fall[0], EDGE_FALL_TOLERANCE),
        "div_rise": edge_shape(t, waves["div"], div_rise[1], EDGE_RISE_TOLERANCE),
        "div_fall": edge_shape(t, waves["div"], div_fall[0], EDGE_FALL_TOLERANCE),
        "ref_d_high": float(ref_fall[0] - ref_rise[0]),
        "div_high": float(div_fall[0] - div_rise[0]),
    }


def replay_points(rises, high, rise, fall, stop):
    """pwl points of a wave that takes the recorded rise at each time in rises and the fall high later."""
    points = [(0.0, float(rise[1][0]))]
    for start in rises:
        for moment, (offsets, values) in ((start, rise), (start + high, fall)):
            for offset, value in zip(offsets, values):
                points.append((float(moment + offset), float(value)))
    points.append((float(stop), points[-1][1]))
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("replayed edges overlap or leave the run")
    return points


def _pwl_lines(name, node, points):
    """A pwl voltage source over continuation lines, five points a line."""
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(points), 5):
        lines.append("+ " + pwl(points[k:k + 5], time="{:.6e}", value="{:.6f}"))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def _replay_job(corner, directory, errors, icp_code, vout, initial, trim, edges):
    """Run folder of one detector run whose cycle k puts div errors[k] ps behind ref_d; returns (folder, params, div edges)."""
    if icp_code not in (0, 1, 2, 3):
        raise ValueError(f"icp code {icp_code} is not 0 to 3")
    if not 0 <= trim < 1 << TRIM_BITS:
        raise ValueError(f"trim code {trim} is not 0 to {(1 << TRIM_BITS) - 1}")
    directory = spice.prepare(corner, directory, {INVERTER, LOGIC_CELL})
    div_edges = [REPLAY_FIRST + k * PERIOD for k in range(len(errors))]
    ref_edges = [edge - error * 1e-12 for edge, error in zip(div_edges, errors)]
    stop = div_edges[-1] + 0.75 * PERIOD + 10e-12
    (directory / "edges.spice").write_text(
        _pwl_lines("Vref_d", "ref_d_src", replay_points(ref_edges, edges["ref_d_high"], edges["ref_d_rise"],
                                                        edges["ref_d_fall"], stop))
        + _pwl_lines("Vdiv", "div_src", replay_points(div_edges, edges["div_high"], edges["div_rise"],
                                                      edges["div_fall"], stop)))
    (directory / "initial.spice").write_text(
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()) + "\n")
    # each input goes through a kit inverter, so a bit that is set takes a low input
    params = {"vout": float(vout), "release": REPLAY_RELEASE, "stop": stop, "step": REPLAY_STEP,
              **{f"icp{bit}_in": 0.0 if icp_code >> bit & 1 else corner.vdd for bit in (0, 1)},
              **{f"trim{bit}_in": 0.0 if trim >> bit & 1 else corner.vdd for bit in range(TRIM_BITS)}}
    return directory, params, div_edges


def _replay_cycles(corner, job):
    """Cycles (_core_cycle) of one detector run and the nbias swing (mV) after preset lets go."""
    directory, params, div_edges = job
    record = directory / "detector.txt"
    if record.exists():
        record.unlink()
    spice.run_template("pump_detector.sp", directory, "detector", params)
    t, values = spice.read_wrdata(record, len(REPLAY_WAVES))
    waves = dict(zip(REPLAY_WAVES, values))
    level = corner.vdd / 2
    cycles = [_core_cycle(t, waves, edge, level) for edge in div_edges]
    for edge, cycle in zip(div_edges, cycles):
        if abs(cycle["div"] - edge) > REPLAY_PLACEMENT:
            raise MeasurementError(f"div crossed {(cycle['div'] - edge) * 1e12:.2f} ps from its replayed edge")
    after = t >= REPLAY_RELEASE
    swing = float(np.max(waves["nbias"][after]) - np.min(waves["nbias"][after])) * 1e3
    return cycles, swing


def sense_decision(errors, early):
    """Error at which the sense output turns from early to late; early must switch exactly once."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.ndim != 1 or errors.shape != early.shape or errors.size < 2:
        raise MeasurementError("errors and sense values must be equal 1-d arrays")
    if early.dtype != bool:
        raise MeasurementError("sense values must be booleans")
    order = np.argsort(errors)
    errors, early = errors[order], early[order]
    if np.any(np.diff(errors) == 0) and np.any(early[:-1][np.diff(errors) == 0] != early[1:][np.diff(errors) == 0]):
        raise MeasurementError("one error gave both sense values")
    changes = np.nonzero(early[:-1] != early[1:])[0]
    if changes.size != 1 or not early[0]:
        raise MeasurementError("the sense output does not turn from early to late exactly once")
    k = changes[0]
    return float((errors[k] + errors[k + 1]) / 2)


# sense search: while every step lies on one side, the next goes at least SENSE_STEP further and doubles
# its distance from the centre; then halving until an early and a late step lie within SENSE_RESOLUTION
SENSE_STEP = 1.0
SENSE_RESOLUTION = 0.5
SENSE_RUNS = 8
# the steps land within a few tens of fs of their targets, so a bracket may exceed the resolution by this
SENSE_SLACK = 0.05


def next_sense(observations, centre, step=SENSE_STEP, resolution=SENSE_RESOLUTION):
    """Next sense error (ps) of the search, or None once the decision is bracketed.

    observations holds (error, early) pairs. early is true below the
    decision, so an early step raises the bracket's floor and a late one
    lowers its ceiling; a late step below an early one fails.
    """
    if not observations:
        return float(centre)
    errors = [float(error) for error, _ in observations]
    if not all(math.isfinite(error) for error in errors):
        raise MeasurementError("non-finite sense error")
    early = [error for error, flag in zip(errors, (bool(f) for _, f in observations)) if flag]
    late = [error for error, flag in zip(errors, (bool(f) for _, f in observations)) if not flag]
    if early and late:
        floor, ceiling = max(early), min(late)
        if floor > ceiling:
            raise MeasurementError(f"late at {ceiling:.3f} ps lies below early at {floor:.3f} ps")
        if ceiling - floor <= resolution + SENSE_SLACK:
            return None
        return 0.5 * (floor + ceiling)
    if early:
        return max(early) + max(step, max(early) - centre)
    return min(late) - max(step, centre - min(late))


def _search_sense(corner, workdir, observations, centre, icp_code, vout, nodes, trim, edges):
    """Sense cycles of single-cycle runs until next_sense brackets the decision; returns the cycles."""
    cycles = []
    for run in range(SENSE_RUNS):
        target = next_sense(observations, centre)
        if target is None:
            return cycles
        job = _replay_job(corner, Path(workdir) / f"sense{run}", [target], icp_code, vout, nodes, trim, edges)
        (cycle,), _ = _replay_cycles(corner, job)
        cycles.append(cycle)
        observations = observations + [(cycle["error"], cycle["early"])]
    raise MeasurementError(f"no sense decision within {SENSE_RUNS} runs")


# sense cycles that follow the charge cycles in their run, around the centre of the search
OPENING = (-0.5, 0.0, 0.5)
# around a decision already found nearby
CONFIRMING = (-0.25, 0.25)


def core_transfer(corner, workdir, icp_code=0, vout=None, errors_ps=(-5, 5), sense_ps=None, dtc_code=0,
                  trim=TRIM_CENTRE, edges=None, centre_ps=0.0, opening_ps=OPENING):
    """Charge per cycle against phase error with ref_d and div as lz_dtc and lz_mmd deliver them.

    A positive error is div behind ref_d at their vdd/2 crossings. One run
    holds the charge errors, first after preset lets go, then sense cycles
    at centre_ps plus each of opening_ps; a 5 ps error leaves the next
    cycle's charge within 0.003 fC of its own run's. The gain and the
    charge at zero error come from a straight line through the charge
    cycles, the offset from the zero crossing between them. The reset
    widths are those of the later cycle nearest zero error, because the
    first cycle after preset runs 0.5 ps wider. The sense decision is then
    searched (next_sense) in runs of one cycle, unless sense_ps gives fixed
    steps for the first run instead; an empty sense_ps leaves one cycle at
    zero error for the widths and locates no decision. edges (core_edges)
    is recorded unless given.
    """
    errors_ps = [float(e) for e in errors_ps]
    if len(errors_ps) < 2 or len(set(errors_ps)) != len(errors_ps):
        raise ValueError("need two or more distinct phase errors")
    if vout is None:
        vout = corner.vdd / 2
    workdir = Path(workdir)
    nodes, idle = _idle_point(corner, workdir / "op", icp_code, vout)
    if edges is None:
        edges = core_edges(corner, workdir / "edges", icp_code, vout, dtc_code, trim)
    if sense_ps is None:
        steps = [float(centre_ps) + float(step) for step in opening_ps] or [float(centre_ps)]
    else:
        steps = [float(e) for e in sense_ps] or [0.0]
    job = _replay_job(corner, workdir / "charge", errors_ps + steps, icp_code, vout, nodes, trim, edges)
    cycles, swing = _replay_cycles(corner, job)
    for cycle in cycles[1:]:
        cycle["settled"] = True
    charged, later = cycles[:len(errors_ps)], cycles[len(errors_ps):]
    # the charge cycles lie far from the decision, so the search starts from the sense cycles alone
    if sense_ps is None:
        observations = [(c["error"], c["early"]) for c in later]
        later += _search_sense(corner, workdir, observations, centre_ps, icp_code, vout, nodes, trim, edges)
    figures = core_figures(charged, later, sense=sense_ps is None or len(sense_ps) > 0)
    figures["idle_na"] = idle
    figures["nbias_ripple_mv"] = swing
    return figures


def window_voltages(corner):
    """Bottom, middle and top of the control window (V)."""
    return (WINDOW_MARGIN, corner.vdd / 2, corner.vdd - WINDOW_MARGIN)


def detector_window(corner, workdir, icp_code=0, vouts=None, **options):
    """core_transfer at each output voltage, from one recording of the core edges.

    Returns every key of core_transfer as a list in the order of vouts
    (the bottom, middle and top of the control window unless given), with
    vouts itself and the recorded edges, which mismatch_offsets can take.
    The middle point searches its sense decision from zero, and the others
    from the middle's decision.
    """
    vouts = [float(v) for v in (window_voltages(corner) if vouts is None else vouts)]
    if not vouts:
        raise ValueError("no output voltage given")
    workdir = Path(workdir)
    edges = core_edges(corner, workdir / "edges", icp_code, vouts[len(vouts) // 2],
                       options.get("dtc_code", 0), options.get("trim", TRIM_CENTRE))
    middle = len(vouts) // 2
    transfers = {middle: core_transfer(corner, workdir / f"vout{middle}", icp_code, vouts[middle], edges=edges,
                                       **options)}
    centre = transfers[middle].get("decision_ps", 0.0)
    others = [k for k in range(len(vouts)) if k != middle]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = pool.map(lambda k: core_transfer(corner, workdir / f"vout{k}", icp_code, vouts[k], edges=edges,
                                                centre_ps=centre, opening_ps=CONFIRMING, **options), others)
        transfers.update(zip(others, done))
    window = {key: [transfers[k][key] for k in range(len(vouts))] for key in transfers[middle]}
    window.update({"vouts": vouts, "edges": edges})
    return window


def core_figures(first, later, sense=True):
    """Gain, offset, charge at zero error, reset widths and decision from the measured cycles.

    first holds the cycles that set a charge, later the sense cycles; each
    cycle is a dict with error, charge, early, up and dn. The reset widths
    are those of the cycle nearest zero error among the cycles marked
    settled, or among all when none is. Without sense no decision is
    located.
    """
    if len(first) < 2:
        raise MeasurementError("need two or more charge cycles")
    first = sorted(first, key=lambda c: c["error"])
    error = np.array([c["error"] for c in first], dtype=float)
    charges = np.array([c["charge"] for c in first], dtype=float)
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(charges))):
        raise MeasurementError("non-finite error or charge")
    slope, intercept = np.polyfit(error, charges, 1)
    if slope <= 0:
        raise MeasurementError("charge does not rise with the error")
    offset = zero_crossing(error, charges)

    # the widths have no memory of the error, so the cycle nearest zero error may be a sense cycle
    every = first + list(later)
    settled = [c for c in every if c.get("settled")] or every
    zero = min(settled, key=lambda c: abs(c["error"]))
    figures = {
        "errors_ps": error.tolist(),
        "charge_fc": charges.tolist(),
        "gain_fc_per_ps": float(slope),
        "offset_ps": offset,
        "charge_at_zero_fc": float(intercept),
        "reset_up_ps": float(zero["up"]),
        "reset_dn_ps": float(zero["dn"]),
        "sense_errors_ps": [float(c["error"]) for c in every],
        "sense_early": [bool(c["early"]) for c in every],
    }
    if sense:
        figures["decision_ps"] = sense_decision(figures["sense_errors_ps"], figures["sense_early"])
    return figures


# sense trim

TRIM_SAVED = ["ref_d", "div", "xpfd.reft", "xpfd.divt", "xpfd.ck", "up", "dn"]
TRIM_WAVES = ["ref_d", "div", "reft", "divt", "ck", "up", "dn"]
# steps set by the truncation error at tight tolerances, as in bench/pump_detector.sp, up to TRIM_STEP
TRIM_STEP = 30e-12
TRIM_REPEAT = 0.05
GLITCH = 0.1


def _trim_run(corner, directory, codes, icp_code, vout, initial):
    """lz_pfd and its pump on the loop's timing, codes[k] set before rising edge k of ref_d.

    div rises with ref_d, the loop's rest point. Each code is set a quarter
    of the low half after ref_d falls, through the logic's kit inverters.
    The run starts from zero with lz_bias and lz_cp at their operating
    point, as the core runs do, because the operating point of the whole
    bench does not always converge.
    """
    deck = _Deck(corner, directory, "sense trim steps")
    deck.lines += [
        "xbias vdd 0 vdd nbias vmid lz_bias",
        PFD,
        "xcp vdd 0 nbias up upb dn dnb icp0 icp1 out lz_cp",
        f"xload 0 vdd_logic early early_load {LOGIC_CELL}",
        f"vout out 0 {vout}",
    ]
    _code_inputs(deck, icp_code)
    deck.static("preset", False)
    ref = [(0, False)]
    for k in range(len(codes)):
        edge = (k + 0.5) * PERIOD
        ref += [(edge, True), (edge + PERIOD / 2, False)]
    deck.logic("ref_d", ref)
    deck.logic("div", ref)
    deck.trim([(0, codes[0])] + [((k + 0.125) * PERIOD, code) for k, code in enumerate(codes) if k])
    stop = (len(codes) + 0.5) * PERIOD
    deck.lines.append(f".ic v(vdd)={corner.vdd} v(vdd_logic)={corner.vdd}")
    deck.lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    deck.lines.append(".options method=trap trtol=0.1 reltol=1e-4")
    vectors = " ".join(f"v({node})" for node in TRIM_SAVED)
    control = f"""
tran 0.25p {stop:.6g} 0 {TRIM_STEP:.4g} uic
wrdata {Path(directory) / 'trim.txt'} {vectors}
let done = 1
print done
"""
    return deck.text(control)


def trim_cycle(t, waves, edge, vdd):
    """Skew (ps) that the trim adds to ref against div at the arbiter, in the cycle near edge.

    The skew is the delay from ref_d to the trimmed ref (reft) less the
    delay from div to the trimmed div (divt). The window runs from the code
    change before the edge to the next one. It must hold exactly one rising
    edge of ref_d, div, reft, divt and the read clock (ck), with reft after
    ref_d, divt after div and ck after reft, and one up and one dn pulse.
    reft and divt must stay below GLITCH times vdd until ref_d and div rise.
    """
    missing = [node for node in TRIM_WAVES if node not in waves]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the record")
    level = vdd / 2
    start, stop = edge - 3 * PERIOD / 8, edge + 5 * PERIOD / 8
    window = (t >= start) & (t <= stop)
    found = {}
    for node in ("ref_d", "div", "reft", "divt", "ck"):
        edges = crossings(t[window], waves[node][window], level)
        if edges.size != 1:
            raise MeasurementError(f"{edges.size} rising {node} edges in the cycle at {edge:.4g} s")
        found[node] = edges[0]
    for node in ("up", "dn"):
        pulses = pulse_widths(t[window], waves[node][window], level)
        if pulses.size != 1:
            raise MeasurementError(f"{pulses.size} {node} pulses in the cycle at {edge:.4g} s")
    if not (found["ref_d"] < found["reft"] < found["ck"] and found["div"] < found["divt"]):
        raise MeasurementError(f"ref_d, div, reft, divt and ck out of order in the cycle at {edge:.4g} s")
    glitch = max(float(np.max(waves[trimmed][window & (t <= found[source])]))
                 for trimmed, source in (("reft", "ref_d"), ("divt", "div")))
    if glitch > GLITCH * vdd:
        raise MeasurementError(f"a trimmed input reaches {glitch:.3f} V before its edge "
                               f"in the cycle at {edge:.4g} s")
    skew = (found["reft"] - found["ref_d"]) - (found["divt"] - found["div"])
    return {"skew": skew * 1e12, "glitch": glitch}


def trim_skews(corner, workdir, icp_code=0, vout=None):
    """Skew (ps) of ref against div at the arbiter for every trim code, from one transient.

    The codes run upward from 0 between two cycles at the centre code, and
    the three centre skews must agree within TRIM_REPEAT, so that a drift
    or a memory of the previous code fails the run.
    """
    if vout is None:
        vout = corner.vdd / 2
    codes = [TRIM_CENTRE] + list(range(1 << TRIM_BITS)) + [TRIM_CENTRE]
    workdir = Path(workdir)
    nodes, _ = _idle_point(corner, workdir / "op", icp_code, vout)
    spice.run(_trim_run(corner, workdir, codes, icp_code, vout, nodes), workdir, "trim", ["done"])
    t, values = spice.read_wrdata(workdir / "trim.txt", len(TRIM_SAVED))
    waves = dict(zip(TRIM_WAVES, values))
    cycles = [trim_cycle(t, waves, (k + 0.5) * PERIOD, corner.vdd) for k in range(len(codes))]
    skews = [cycle["skew"] for cycle in cycles]
    centre = [skews[0], skews[1 + TRIM_CENTRE], skews[-1]]
    if max(centre) - min(centre) > TRIM_REPEAT:
        raise MeasurementError(f"the centre code gave {', '.join(f'{d:.3f}' for d in centre)} ps")
    return {"skews_ps": skews[1:-1], "glitch_v": max(cycle["glitch"] for cycle in cycles)}


def trim_figures(decision_ps, balance_ps, skews_ps):
    """Sense decision against trim code, from the decision and balance at code 16 and the skew per code.

    A skew of ref behind div at the arbiter moves the decision by as much
    towards div lagging. A negative smallest step is a code that moves the
    decision the wrong way.
    """
    skews = np.asarray(skews_ps, dtype=float)
    if skews.shape != (1 << TRIM_BITS,):
        raise MeasurementError(f"need {1 << TRIM_BITS} skews, one a code")
    if not (np.all(np.isfinite(skews)) and math.isfinite(decision_ps) and math.isfinite(balance_ps)):
        raise MeasurementError("non-finite skew, decision or balance")
    decisions = decision_ps + skews - skews[TRIM_CENTRE]
    steps = np.diff(decisions)
    best = int(np.argmin(np.abs(decisions - balance_ps)))
    return {
        "decisions_ps": decisions.tolist(),
        "largest_step_ps": float(np.max(steps)),
        "smallest_step_ps": float(np.min(steps)),
        "range_below_ps": float(decision_ps - decisions[0]),
        "range_above_ps": float(decisions[-1] - decision_ps),
        "untrimmed_ps": float(decision_ps - balance_ps),
        "best_code": best,
        "trimmed_ps": float(decisions[best] - balance_ps),
    }


def sense_trim(corner, workdir, icp_code=0, vout=None, transfer=None):
    """Sense decision (ps) for every trim code and the figures of the trim.

    The decision and balance at code 16 come from core_transfer, which is
    run unless its figures are given, and the shift per code from the skew
    that trim_skews gives at the same pump code and output voltage.
    """
    workdir = Path(workdir)
    if transfer is None:
        transfer = core_transfer(corner, workdir / "transfer", icp_code, vout)
    steps = trim_skews(corner, workdir / "steps", icp_code, vout)
    figures = trim_figures(transfer["decision_ps"], transfer["offset_ps"], steps["skews_ps"])
    figures.update({"decision_ps": transfer["decision_ps"], "balance_ps": transfer["offset_ps"],
                    "skews_ps": steps["skews_ps"], "glitch_v": steps["glitch_v"], "transfer": transfer})
    return figures


# threshold mismatch

MISMATCH_BLOCKS = ("lz_pfd", "lz_cp")
MISMATCH_SIGMA = 0.010
MISMATCH_SEEDS = (1, 2, 3, 4, 5, 6)


def mismatch_netlist(text, seed, sigma=MISMATCH_SIGMA, blocks=MISMATCH_BLOCKS):
    """Netlist text with a threshold offset (delvtrand, V) on every device of the blocks.

    The offsets are drawn from a Gaussian of the given sigma, seeded, in the
    order of the blocks given and of the devices in each, and returned as
    (block, device, offset) beside the text.
    """
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    drawn = []
    for block in blocks:
        inside = [k for k, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == block]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} definitions of {block}")
        k = inside[0] + 1
        count = 0
        while k < len(lines) and not lines[k].lower().startswith(".ends"):
            line = lines[k]
            if line.lower().startswith(".subckt"):
                break
            if line[:1] in ("N", "n"):
                if "delvtrand" in line.lower():
                    raise MeasurementError(f"{line.split()[0]} in {block} already has a threshold offset")
                offset = float(rng.normal(0.0, sigma))
                device, _, comment = line.partition("$")
                lines[k] = f"{device.rstrip()} delvtrand={offset:.6f}" + (f" ${comment}" if comment else "")
                drawn.append((block, line.split()[0], offset))
                count += 1
            k += 1
        if k == len(lines) or not lines[k].lower().startswith(".ends"):
            raise MeasurementError(f"{block} has no .ends")
        if count == 0:
            raise MeasurementError(f"{block} has no device")
    return "\n".join(lines) + "\n", drawn


def mismatch_figures(balances, decisions):
    """Mean and sigma (ps) of the offset from the balance point to the sense decision over seeds."""
    balances = np.asarray(balances, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if balances.ndim != 1 or balances.shape != decisions.shape or balances.size < 2:
        raise MeasurementError("need a balance and a decision for two or more seeds")
    if not (np.all(np.isfinite(balances)) and np.all(np.isfinite(decisions))):
        raise MeasurementError("non-finite balance or decision")
    offsets = decisions - balances
    return {
        "offsets_ps": offsets.tolist(),
        "offset_mean_ps": float(np.mean(offsets)),
        "offset_sigma_ps": float(np.std(offsets, ddof=1)),
        "balance_sigma_ps": float(np.std(balances, ddof=1)),
        "decision_sigma_ps": float(np.std(decisions, ddof=1)),
    }


def seed_figures(charge_cycle, settled_cycle, sense_cycles, gain_fc_per_ps):
    """Balance, decision, charge at zero error and reset widths of one seeded detector.

    The charge cycle is the first after preset lets go; the balance is
    where a line of the given gain through it crosses zero. The reset
    widths come from the settled cycle, and the decision from the sense
    cycles, which must turn from early to late exactly once.
    """
    if not (math.isfinite(gain_fc_per_ps) and gain_fc_per_ps > 0):
        raise MeasurementError("the gain must be a positive number")
    if not (math.isfinite(charge_cycle["error"]) and math.isfinite(charge_cycle["charge"])):
        raise MeasurementError("non-finite error or charge")
    if len(sense_cycles) < 2:
        raise MeasurementError("need two or more sense cycles")
    return {
        "offset_ps": float(charge_cycle["error"] - charge_cycle["charge"] / gain_fc_per_ps),
        "charge_at_zero_fc": float(charge_cycle["charge"] - gain_fc_per_ps * charge_cycle["error"]),
        "decision_ps": sense_decision([c["error"] for c in sense_cycles], [c["early"] for c in sense_cycles]),
        "reset_up_ps": float(settled_cycle["up"]),
        "reset_dn_ps": float(settled_cycle["dn"]),
    }


def seed_transfer(corner, workdir, edges, balance_ps, gain_fc_per_ps, decision_ps, icp_code=0, vout=None,
                  trim=TRIM_CENTRE):
    """seed_figures of one netlist: a charge cycle at balance_ps and sense cycles around decision_ps in one
    run, then the sense search from decision_ps.

    The charge cycle is placed at the nominal balance, so the nominal
    gain moves it onto the seed's own balance with an error of the gain
    mismatch times a fraction of a picosecond. edges come from the nominal
    netlist, because mismatch in lz_pfd and lz_cp does not move the edges
    of lz_dtc and lz_mmd.
    """
    if vout is None:
        vout = corner.vdd / 2
    workdir = Path(workdir)
    nodes, _ = _idle_point(corner, workdir / "op", icp_code, vout)
    steps = [float(decision_ps) + step for step in OPENING]
    job = _replay_job(corner, workdir / "charge", [float(balance_ps)] + steps, icp_code, vout, nodes, trim, edges)
    cycles, _ = _replay_cycles(corner, job)
    settled = min(cycles[1:], key=lambda cycle: abs(cycle["error"]))
    observations = [(c["error"], c["early"]) for c in cycles]
    sense = cycles + _search_sense(corner, workdir, observations, decision_ps, icp_code, vout, nodes, trim, edges)
    return seed_figures(cycles[0], settled, sense, gain_fc_per_ps)


def mismatch_offsets(corner, workdir, seeds=MISMATCH_SEEDS, sigma=MISMATCH_SIGMA, icp_code=0, vout=None,
                     trim=TRIM_CENTRE, nominal=None, edges=None):
    """Detector figures with seeded threshold mismatch on lz_pfd and lz_cp.

    The kit has no statistical models, so each seed gets its own copy of
    the netlist with delvtrand set on every device of those blocks. The
    edges of lz_dtc and lz_mmd are recorded once with the nominal netlist
    unless given. Given the nominal gain_fc_per_ps, offset_ps and
    decision_ps, each seed takes seed_transfer; without them it takes
    core_transfer.
    """
    workdir = Path(workdir)
    base = corner.netlist.read_text()
    if edges is None:
        edges = core_edges(corner, workdir / "edges", icp_code, vout, trim=trim)

    def one(seed):
        directory = workdir / f"seed{seed}"
        directory.mkdir(parents=True, exist_ok=True)
        text, _ = mismatch_netlist(base, seed, sigma)
        netlist = directory / "cells.spice"
        netlist.write_text(text)
        seeded = replace(corner, netlist=netlist)
        if nominal is not None:
            return seed_transfer(seeded, directory, edges, nominal["offset_ps"], nominal["gain_fc_per_ps"],
                                 nominal["decision_ps"], icp_code, vout, trim)
        return core_transfer(seeded, directory, icp_code, vout, trim=trim, edges=edges)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(one, seeds))
    result = mismatch_figures([figures["offset_ps"] for figures in runs],
                              [figures["decision_ps"] for figures in runs])
    result.update({"seeds": list(seeds), "sigma_v": sigma})
    for key, name in (("balances_ps", "offset_ps"), ("decisions_ps", "decision_ps"),
                      ("charge_at_zero_fc", "charge_at_zero_fc"), ("reset_up_ps", "reset_up_ps"),
                      ("reset_dn_ps", "reset_dn_ps")):
        result[key] = [float(figures[name]) for figures in runs]
    return result


# the filter is sized for 50 uA, the current of code 0 that lz_ctrl resets to
ICP_DESIGN = 50e-6
LOOP_ICP_CODE = 0


def icp_r2_error(icp_r2, r2_nominal, icp_design=ICP_DESIGN):
    """Icp*R2 (V) against the product the filter was sized for, in %."""
    if not (icp_r2 > 0 and r2_nominal > 0 and icp_design > 0):
        raise MeasurementError(f"Icp*R2 {icp_r2} V, R2 {r2_nominal} ohm and Icp {icp_design} A must be positive")
    return (icp_r2 / (icp_design * r2_nominal) - 1) * 100


def vmid_current(corner, workdir, icp_code, supply=None):
    """Icp (uA), the mean of the up and down currents with the output at half the supply."""
    vmid = (corner.vdd if supply is None else supply) / 2
    currents = pump_currents(corner, workdir, icp_code, [vmid], supply)
    return (currents["up_ua"][0] + currents["dn_ua"][0]) / 2


# the supply is stepped by this fraction at tt, where the corner itself holds its nominal value
SUPPLY_STEP = 0.05


def bench(corner, name):
    """Bias and pump at the loop's code: Icp*R2 against the design, start-up, up/down match and nbias ripple."""
    workdir = Path(corner.workdir)
    r2 = subckt_parameter(corner.netlist.read_text(), "lz_lf", "r2")
    window = pump_currents(corner, workdir / "window", LOOP_ICP_CODE)
    middle = int(np.argmin(np.abs(np.array(window["vout"]) - corner.vdd / 2)))
    if abs(window["vout"][middle] - corner.vdd / 2) > 1e-6:
        raise MeasurementError("the window has no point at vmid")
    icp = (window["up_ua"][middle] + window["dn_ua"][middle]) / 2
    figures = bias_figures(corner, workdir / "bias", LOOP_ICP_CODE, icp_ua=icp)
    figures["icp_r2_error_pct"] = icp_r2_error(figures["icp_r2_v"], r2)
    figures["up_down_mismatch_pct"] = window["mismatch_pct"]
    figures["mismatch_vout_v"] = window["worst_vout"]
    figures["nbias_ripple_mv"] = window["nbias_ripple_mv"]
    if corner.name == "tt":
        for label, sign in (("low", -1), ("high", 1)):
            supply = corner.vdd * (1 + sign * SUPPLY_STEP)
            icp = vmid_current(corner, workdir / f"vdd_{label}", LOOP_ICP_CODE, supply)
            figures[f"icp_r2_error_vdd_{label}_pct"] = icp_r2_error(icp * 1e-6 * r2 * corner.res_scale, r2)
    return figures


def at_temperature(corner, temp, workdir):
    """The corner with its temperature replaced, in a run folder of its own."""
    header, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", corner.header.read_text(), flags=re.M)
    if count != 1:
        raise MeasurementError(f"{corner.header} has {count} .temp lines")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header)
    return replace(corner, name=f"{corner.name}_{temp:g}c", temp=float(temp), header=workdir / "header.spice",
                   workdir=workdir)


def temperature_sweep(corner, temps, workdir, icp_code=LOOP_ICP_CODE):
    """Icp*R2 error (%) and unit current (uA) of the corner at each temperature, Icp at vmid."""
    r2 = subckt_parameter(corner.netlist.read_text(), "lz_lf", "r2")
    rows = []
    for temp in temps:
        shifted = at_temperature(corner, temp, Path(workdir) / f"temp_{temp:g}")
        figures = bias_figures(shifted, shifted.workdir / "bias", icp_code)
        rows.append({"temp": float(temp), "iunit_ua": figures["iunit_ua"], "icp_ua": figures["icp_ua"],
                     "icp_r2_error_pct": icp_r2_error(figures["icp_r2_v"], r2)})
    return rows


def detector_set(corner, workdir, seeds=MISMATCH_SEEDS[:5], icp_code=LOOP_ICP_CODE):
    """The detector runs of the model bench at one corner, with the processor time of each part.

    Pump currents and detector_window at the bottom, middle and top of the
    control window, trim_skews and the seeds at the middle, on the window's
    edges.
    """
    import resource

    def used():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    workdir = Path(workdir)
    vouts = window_voltages(corner)
    cpu, clock = {}, used()
    currents = pump_currents(corner, workdir / "pump", icp_code, vouts)
    cpu["pump_currents"], clock = used() - clock, used()
    window = detector_window(corner, workdir / "window", icp_code, vouts)
    cpu["detector_window"], clock = used() - clock, used()
    skews = trim_skews(corner, workdir / "trim", icp_code, vouts[1])
    cpu["trim_skews"], clock = used() - clock, used()
    middle = {key: window[key][1] for key in ("gain_fc_per_ps", "offset_ps", "decision_ps")}
    seeded = mismatch_offsets(corner, workdir / "mismatch", seeds, vout=vouts[1], icp_code=icp_code, nominal=middle,
                              edges=window["edges"])
    cpu["mismatch_offsets"] = used() - clock
    trim = trim_figures(middle["decision_ps"], middle["offset_ps"], skews["skews_ps"])
    return {"currents": currents, "window": window, "trim": trim, "mismatch": seeded, "cpu": cpu}


def main(argv):
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python3 -m lizendo.pump")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("temperature", help="Icp*R2 of one corner's process, supply and passives over temperature")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("--temps", type=float, nargs="+", default=[-40.0, 25.0, 125.0])
    detector = commands.add_parser("detector", help="the model bench's detector runs at one corner, with their CPU")
    detector.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    base = Path(os.environ.get("LIZENDO_LOCAL") or spice.ROOT / "build" / "local")
    corner = spice.Corner.local(args.corner, base / args.command / args.corner)
    if args.command == "temperature":
        for row in temperature_sweep(corner, args.temps, corner.workdir):
            print(f"temp = {row['temp']:g} C: icp_ua = {row['icp_ua']:.4g} iunit_ua = {row['iunit_ua']:.4g} "
                  f"icp_r2_error_pct = {row['icp_r2_error_pct']:+.3f}")
        return 0
    figures = detector_set(corner, corner.workdir)
    for k, vout in enumerate(figures["window"]["vouts"]):
        print(f"vout = {vout:.4g} V: up_ua = {figures['currents']['up_ua'][k]:.4g} "
              f"dn_ua = {figures['currents']['dn_ua'][k]:.4g}", end="")
        for key in ("gain_fc_per_ps", "charge_at_zero_fc", "offset_ps", "reset_up_ps", "reset_dn_ps", "decision_ps"):
            print(f" {key} = {figures['window'][key][k]:.4g}", end="")
        print()
    for key in ("largest_step_ps", "smallest_step_ps", "untrimmed_ps", "best_code", "trimmed_ps"):
        print(f"trim_{key} = {figures['trim'][key]:.4g}")
    seeded = figures["mismatch"]
    for seed, offset, balance, decision in zip(seeded["seeds"], seeded["offsets_ps"], seeded["balances_ps"],
                                               seeded["decisions_ps"]):
        print(f"seed {seed}: offset_ps = {offset:+.3f} balance_ps = {balance:+.3f} decision_ps = {decision:+.3f}")
    print(f"mismatch_sigma_mv = {seeded['sigma_v'] * 1e3:g}")
    print(f"offset_mean_ps = {seeded['offset_mean_ps']:.4g}")
    print(f"offset_sigma_ps = {seeded['offset_sigma_ps']:.4g}")
    for part, seconds in figures["cpu"].items():
        print(f"cpu_{part}_s = {seconds:.4g}")
    print(f"cpu_s = {sum(figures['cpu'].values()):.4g}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:]))
