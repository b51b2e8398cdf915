import os
import re
import subprocess
from pathlib import Path

from .spice import ROOT, SimulationError

TESTBENCH = ROOT / "tb" / "lz_ctrl_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "lz_ctrl_reset_tb.sv"

SUMMARY_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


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


def simulate(testbench, directory, name, timeout=900):
    """Compile the RTL with one testbench in Icarus, run it and return the log."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{name}.vvp"
    image.unlink(missing_ok=True)
    sources = [str(path) for path in rtl_sources()] + [str(testbench)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                              cwd=directory, capture_output=True, text=True, timeout=timeout)
    (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise SimulationError(f"{name}: iverilog exit {compiled.returncode}: "
                              f"{(compiled.stdout + compiled.stderr).strip()[:2000]}")

    # -n keeps a stray $stop from waiting for input
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=directory,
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

    counts = parse_summary(simulate(TESTBENCH, directory, "lz_ctrl_tb"), ("checks", "failures"))
    if counts["failures"] > counts["checks"]:
        raise SimulationError(f"{counts['failures']} failures in {counts['checks']} checks")
    reset = parse_summary(simulate(RESET_TESTBENCH, directory, "lz_ctrl_reset_tb"), ("reset_unknown",))

    return {"failures": float(counts["failures"]), "checks": float(counts["checks"]),
            "reset_unknown": float(reset["reset_unknown"])}
