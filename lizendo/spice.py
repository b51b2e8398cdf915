import os
import re
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BENCH = ROOT / "bench"
KIT_CELLS = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.sp"
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

LEAF_BLOCKS = ["lz_bias", "lz_pfd", "lz_cp", "lz_lf", "lz_track", "lz_vco", "lz_mmd", "lz_dtc", "lz_outbuf"]

# corners of the locked limits, plus the crossings run outside CI
CORNERS = {
    "tt": ("tt", 0.700, 25, 1.0, 1.0),
    "ss_hot": ("ss", 0.665, 125, 1.2, 1.2),
    "ff_cold": ("ff", 0.735, -40, 0.8, 0.8),
    "ss_cold": ("ss", 0.665, -40, 1.2, 1.2),
    "ff_hot_low": ("ff", 0.665, 125, 0.8, 0.8),
    "tt_rc_low": ("tt", 0.700, 25, 0.8, 0.8),
    "tt_rc_high": ("tt", 0.700, 25, 1.2, 1.2),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        """Corner handed over by signoff; every path it names must exist."""
        env = os.environ
        try:
            corner = cls(
                name=env["SIGNOFF_CORNER"],
                process=env["SIGNOFF_PROCESS"],
                vdd=float(env["SIGNOFF_VDD"]),
                temp=float(env["SIGNOFF_TEMP"]),
                res_scale=float(env["SIGNOFF_RES_SCALE"]),
                cap_scale=float(env["SIGNOFF_CAP_SCALE"]),
                header=Path(env["SIGNOFF_HEADER"]),
                netlist=Path(env["SIGNOFF_NETLIST"]),
                workdir=Path(env["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set")
        for path in (corner.header, corner.netlist, corner.workdir):
            if not path.exists():
                raise SimulationError(f"{path} does not exist")
        return corner

    @classmethod
    def local(cls, name, workdir):
        """The same corner outside signoff, for make targets and crossings."""
        if name not in CORNERS:
            raise SimulationError(f"unknown corner {name}")
        process, vdd, temp, res_scale, cap_scale = CORNERS[name]
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(
            f"* {name}\n"
            f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process.upper()}.pm\n"
            f".temp {temp}\n.param vdd={vdd}\n"
            f".param res_scale={res_scale}\n.param cap_scale={cap_scale}\n")
        netlist = workdir / "cells.spice"
        netlist.write_text("".join((ROOT / "spice" / f"{block}.sp").read_text()
                                   for block in LEAF_BLOCKS))
        return cls(name, process, vdd, temp, res_scale, cap_scale, header, netlist, workdir)

    @classmethod
    def pick(cls, workdir_name):
        """from signoff when it runs us, else a local corner from LIZENDO_CORNER"""
        if "SIGNOFF_CORNER" in os.environ:
            return cls.from_env()
        name = os.environ.get("LIZENDO_CORNER", "tt")
        base = Path(os.environ.get("LIZENDO_LOCAL") or ROOT / "build" / "local")
        return cls.local(name, base / workdir_name / name)

    def includes(self, levels=()):
        """include lines for a deck: corner header, leaf blocks, the levels above"""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / level}.sp" for level in levels]
        return "\n".join(lines) + "\n"


def kit_cells(names, directory):
    """Copy kit cells with their parasitic subcircuits into a run-time file.

    The kit netlist names its FinFETs M..., which ngspice only binds to the
    OSDI model as N..., so the device letter is changed in the copy, and
    the W that BSIM-CMG does not take is dropped (nfin sets the width).
    """
    text = KIT_CELLS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    out = []
    for name in names:
        if name not in blocks:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        for sub, body in blocks.items():
            if sub.startswith(f"PM_{name}%"):
                out.append(body)
        out.append(blocks[name])
    copy = "\n".join(out)
    copy = re.sub(r"^M(\S+)", r"N\1", copy, flags=re.M)
    copy = re.sub(r"^(N.*?)\s+W=\S+", r"\1", copy, flags=re.M)
    path = Path(directory) / "kit_cells.spice"
    path.write_text(copy + "\n")
    return path


def write_spiceinit(directory, extra_osdi=()):
    lines = ["set num_threads=1", "set ngbehavior=hsa", f"osdi {OSDI}"]
    lines += [f"osdi {path}" for path in extra_osdi]
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def figures(text):
    """name = number lines of an ngspice log"""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(deck, directory, name, expect=(), extra_osdi=(), timeout=3600):
    """Run one ngspice deck in batch mode and return (figures, log, cpu seconds).

    ngspice exits 0 after an aborted transient, so every figure in expect
    must be printed, and an error line in the log fails the run.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory, extra_osdi)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    # The processor time is that of this ngspice alone, from wait4, because the children's
    # total of the process also holds the runs of other threads that end meanwhile.
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=directory, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        killed = []
        timer = threading.Timer(timeout, lambda: (killed.append(True), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    if killed:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s")
    cpu = usage.ru_utime + usage.ru_stime
    (directory / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {directory / name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise SimulationError(f"{name}: {line.strip()} (see {directory / name}.log)")
    values = figures(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in {directory / name}.log")
    return values, log, cpu


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs per vector)."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# plain decks in bench/

def prepare(corner, directory, cells=()):
    """Run folder of a bench/ deck: corner header, cell netlist and kit cells as the decks include them."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(f".include {corner.header}\n")
    (directory / "cells.spice").write_text(f".include {corner.netlist}\n")
    kit_cells(sorted(set(cells)), directory)
    return directory


def fill(template, directory, name, params):
    """Copy a deck from bench/ into directory with its params.spice beside it."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    lines = [f".param {key}={value:.9g}" if isinstance(value, float) else f".param {key}={value}"
             for key, value in params.items()]
    (directory / "params.spice").write_text("\n".join(lines) + "\n")
    text = (BENCH / template).read_text()
    (directory / f"{name}.sp").write_text(text)
    return text


def run_template(template, directory, name, params, expect=("run_done",), timeout=3600):
    """Run a bench/ deck in a folder made by prepare, with params written beside it."""
    text = fill(template, directory, name, params)
    return run(text, directory, name, expect=expect, timeout=timeout)
