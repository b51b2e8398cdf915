import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .pump import subckt_parameter
from .spice import CORNERS, ROOT, SimulationError

TESTBENCH = [ROOT / "tb" / "lz_loop_model.sv", ROOT / "tb" / "lz_ctrl_tb.sv"]
RESET_TESTBENCH = ROOT / "tb" / "lz_ctrl_reset_tb.sv"
BANDS = ROOT / "tb" / "bands"
FILTER = ROOT / "spice" / "lz_lf.sp"
LOOP_CORNERS = ("tt", "ss_hot", "ff_cold")

SUMMARY_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")
CASE_LINE = re.compile(r"^case (\S+): (pass|MISS)\b(.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


def fitted_gain(delay, period, modulus, frac, code_limit):
    """Gain (DTC steps per accumulator unit) that fits the delay line at the codes in use.

    For x = M - 1 - acc from 1 to M - 1, the ideal code of x is the real code
    at which the delay line, taken as straight between whole codes, first
    reaches its delay at code 0 plus x times period / M. The result is the
    least-squares slope of the ideal codes against x through code 0 at x = 0,
    the anchor acc = M - 1. delay is a function of a whole code or a table
    indexed by code, in the time unit of period. Raises where an ideal code
    lies beyond code_limit, or where K and M share a factor, so that the
    anchor is not M - 1 (K = 0 included, where G is never calibrated).
    """
    if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or not 2 <= modulus <= 16:
        raise ValueError(f"modulus {modulus} is not a whole number from 2 to 16")
    if isinstance(frac, bool) or not isinstance(frac, (int, np.integer)) or not 0 <= frac < modulus:
        raise ValueError(f"K = {frac} is not a whole number from 0 to M - 1")
    if math.gcd(int(frac), int(modulus)) != 1:
        raise ValueError(f"K = {frac} and M = {modulus} share a factor, so acc = M - 1 is not in use")
    if isinstance(code_limit, bool) or not isinstance(code_limit, (int, np.integer)) or not 1 <= code_limit <= 511:
        raise ValueError(f"code limit {code_limit} is not a whole number from 1 to 511")
    if not (isinstance(period, (int, float, np.floating, np.integer)) and math.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not a positive number")

    codes = np.arange(code_limit + 1)
    if callable(delay):
        delays = np.array([float(delay(int(code))) for code in codes])
    else:
        delays = np.asarray(delay, dtype=float)
        if delays.ndim != 1 or delays.size < code_limit + 1:
            raise ValueError(f"the delay table needs codes 0 to {code_limit}")
        delays = delays[:code_limit + 1]
    if not np.all(np.isfinite(delays)):
        raise ValueError("the delay line holds a non-finite value")

    moment = norm = 0.0
    for x in range(1, modulus):
        target = delays[0] + x * period / modulus
        reached = np.nonzero(delays[1:] >= target)[0]
        if reached.size == 0:
            raise ValueError(f"the delay for x = {x} lies beyond code {code_limit}")
        below = int(reached[0])
        code = below + (target - delays[below]) / (delays[below + 1] - delays[below])
        moment += x * code
        norm += x * x
    return moment / norm


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError(f"no SystemVerilog in {ROOT / 'rtl'}")
    return sources


def parse_summary(log, names):
    """Counts printed as `name = N` by a testbench; each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = SUMMARY_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{name} printed twice")
        if not COUNT.fullmatch(text):
            raise SimulationError(f"{name} is not a count: {line.strip()!r}")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the log")
    return found


def loop_plusargs(filter_netlist=FILTER, bands=BANDS):
    """Filter values of lz_lf, the corners and the band tables for the behavioural loop."""
    try:
        netlist = Path(filter_netlist).read_text()
        arguments = [f"+{name}={subckt_parameter(netlist, 'lz_lf', name):.6g}"
                     for name in ("r2", "c1", "c2", "r3", "c3")]
    except (OSError, MeasurementError) as error:
        raise SimulationError(f"filter values of lz_lf: {error}")
    for corner in LOOP_CORNERS:
        table = Path(bands) / f"vco_bands_{corner}.txt"
        if not table.is_file():
            raise SimulationError(f"no band table {table}")
        _, vdd, _, res_scale, cap_scale = CORNERS[corner]
        arguments += [f"+vdd_{corner}={vdd}", f"+res_scale_{corner}={res_scale}",
                      f"+cap_scale_{corner}={cap_scale}"]
    return arguments + [f"+bands={bands}"]


def parse_cases(log, misses):
    """Case lines `case NAME: pass ...` or `case NAME: MISS reason`; their misses must match the count."""
    cases = {}
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise SimulationError(f"garbled case line: {line.strip()!r}")
        name, verdict, rest = match.groups()
        if name in cases:
            raise SimulationError(f"case {name} printed twice")
        cases[name] = (verdict == "pass", rest.strip())
    if not cases:
        raise SimulationError("no case lines in the log")
    missed = sum(1 for passed, _ in cases.values() if not passed)
    if missed != misses:
        raise SimulationError(f"{missed} case lines miss, the testbench counted {misses}")
    return cases


def case_figures(text):
    """The name=value words of a case line's figures; a value may be any word."""
    figures = {}
    for word in text.split():
        match = FIGURE.match(word)
        if not match:
            continue
        if match.group(1) in figures:
            raise SimulationError(f"{match.group(1)} printed twice in {text!r}")
        figures[match.group(1)] = match.group(2)
    return figures


def table_figures(cases):
    """Largest residue (ps) and settling time (cycles) over the cases that settle the code table.

    Those cases print table_cycles, and each must print residue_pp_ps with it.
    """
    residues, cycles = [], []
    for name, (_, text) in cases.items():
        figures = case_figures(text)
        if "table_cycles" not in figures:
            continue
        residue = figures.get("residue_pp_ps")
        if residue is None or not NUMBER.fullmatch(residue):
            raise SimulationError(f"case {name}: residue_pp_ps missing or not a number")
        if not COUNT.fullmatch(figures["table_cycles"]):
            raise SimulationError(f"case {name}: table_cycles is not a count")
        residues.append(float(residue))
        cycles.append(int(figures["table_cycles"]))
    if not residues:
        raise SimulationError("no case settles the code table")
    return {"table_residue_ps": max(residues), "table_cycles": max(cycles)}


def gain_figures(cases):
    """Largest distance of G from the fitted gain (%) over the cases that print gain_error_pct.

    Each such figure must be a number, and at least one case must print it.
    """
    errors = []
    for name, (_, text) in cases.items():
        value = case_figures(text).get("gain_error_pct")
        if value is None:
            continue
        if not NUMBER.fullmatch(value):
            raise SimulationError(f"case {name}: gain_error_pct is not a number")
        errors.append(abs(float(value)))
    if not errors:
        raise SimulationError("no case prints gain_error_pct")
    return {"gain_fit_error_pct": max(errors)}


def pattern_figures(cases):
    """Largest residue (ps) over the cases on segmented delay-line patterns, which print pattern_residue_ps."""
    residues = []
    for name, (_, text) in cases.items():
        value = case_figures(text).get("pattern_residue_ps")
        if value is None:
            continue
        if not NUMBER.fullmatch(value):
            raise SimulationError(f"case {name}: pattern_residue_ps is not a number")
        residues.append(float(value))
    if not residues:
        raise SimulationError("no case runs a segmented pattern")
    return {"pattern_residue_ps": max(residues)}


def simulate(testbench, directory, name, timeout=900, plusargs=()):
    """Compile the RTL with a testbench (one file or a list) in Icarus, run it and return the log."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{name}.vvp"
    image.unlink(missing_ok=True)
    testbench = testbench if isinstance(testbench, (list, tuple)) else [testbench]
    sources = [str(path) for path in rtl_sources()] + [str(path) for path in testbench]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                              cwd=directory, capture_output=True, text=True, timeout=timeout)
    (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise SimulationError(f"{name}: iverilog exit {compiled.returncode}: "
                              f"{(compiled.stdout + compiled.stderr).strip()[:2000]}")

    # -n keeps a stray $stop from waiting for input
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=directory,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: vvp did not finish in {timeout} s")
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: vvp exit {result.returncode}, see {directory / name}.log")
    if "$finish called" not in log:
        raise SimulationError(f"{name}: the testbench did not reach $finish, see {directory / name}.log")
    return log


def bench(corner, name):
    directory = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "local" / "logic")

    log = simulate(TESTBENCH, directory, "lz_ctrl_tb", plusargs=loop_plusargs())
    counts = parse_summary(log, ("checks", "failures", "misses"))
    if counts["failures"] > counts["checks"]:
        raise SimulationError(f"{counts['failures']} failures in {counts['checks']} checks")
    cases = parse_cases(log, counts["misses"])
    if counts["misses"] and not counts["failures"]:
        raise SimulationError(f"{counts['misses']} cases missed with no failed check")
    table = table_figures(cases)
    gain = gain_figures(cases)
    pattern = pattern_figures(cases)
    reset = parse_summary(simulate(RESET_TESTBENCH, directory, "lz_ctrl_reset_tb"), ("reset_unknown",))

    return {"failures": float(counts["failures"]), "checks": float(counts["checks"]),
            "misses": float(counts["misses"]), "cases": float(len(cases)),
            "table_residue_ps": table["table_residue_ps"], "table_cycles": float(table["table_cycles"]),
            "gain_fit_error_pct": gain["gain_fit_error_pct"], "pattern_residue_ps": pattern["pattern_residue_ps"],
            "reset_unknown": float(reset["reset_unknown"])}
