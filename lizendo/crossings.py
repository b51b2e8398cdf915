import argparse
import contextlib
import importlib
import math
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spice import CORNERS, NUMBER, ROOT

CROSSINGS = ("ss_cold", "ff_hot_low", "tt_rc_low", "tt_rc_high")
CONFIGURATION = ROOT / "signoff" / "lizendo.toml"
OUTPUT = ROOT / "build" / "crossings"
SUMMARY = "summary.md"

# the divider at 1.3 times the top of the output range, and at its bottom where the tspc nodes hold longest
MMD_TOP_GHZ = 8.32
MMD_BOTTOM_GHZ = 4.0

FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({NUMBER}|nan|[-+]?inf)$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    """One run at a crossing.

    bench names the bench whose rows the figures answer, answers the row
    figures it prints (None for every row of that bench), and checks the
    figures that must hold an exact value where the block has no row.
    """
    name: str
    bench: str = ""
    answers: tuple = None
    checks: tuple = ()

    def answer(self, row):
        return row.bench == self.bench and (self.answers is None or row.figure in self.answers)


STEPS = (
    Step("vco", "vco"),
    Step("dtc", "dtc"),
    Step("dtc_edges", "dtc_edges"),
    Step("pump", "pump"),
    Step("detector", "model", ("trim_step_max_ps", "trim_step_min_ps", "trim_residual_ps")),
    Step("mmd_top", checks=(("all_ok", 1.0),)),
    Step("mmd_bottom", checks=(("all_ok", 1.0),)),
    Step("equations", "model", ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")),
)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = None
    stretch: bool = False

    def held_at(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins)

    def met(self, value):
        return math.isfinite(value) and self.margin(value) >= 0

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


# limits

def load_rows(path=CONFIGURATION, root=ROOT):
    """Every [[spec]] row of the configuration and of the file it includes."""
    config = read_toml(path)
    specs = list(config.get("spec", []))
    if "include" in config:
        specs = list(read_toml(Path(root) / config["include"]).get("spec", [])) + specs
    rows = [row_of(spec, path) for spec in specs]
    if not rows:
        raise CrossingError(f"{path} holds no row")
    return rows


def read_toml(path):
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}")


def row_of(spec, path):
    name = spec.get("name")
    figure = spec.get("figure", "")
    if not name or figure.count(".") != 1:
        raise CrossingError(f"{path}: row {name!r} has no figure of the form bench.name")
    bench, figure = figure.split(".")
    low, high = spec.get("min"), spec.get("max")
    for value in (low, high):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise CrossingError(f"{path}: row {name} has a limit that is not a number")
    if low is None and high is None:
        raise CrossingError(f"{path}: row {name} has neither min nor max")
    corners = spec.get("corners")
    return Row(name, bench, figure, None if low is None else float(low), None if high is None else float(high),
               spec.get("unit", ""), None if corners is None else tuple(corners), bool(spec.get("stretch", False)))


# figures of one step

def parse_figures(text, source="figures"):
    """name = number lines of one step, with the exit code and processor time that the run appended."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CrossingError(f"{source}, line {number}: not a figure: {line.strip()[:80]}")
        key = match.group(1)
        if key in values:
            raise CrossingError(f"{source}, line {number}: {key} given twice")
        values[key] = float(match.group(2))
    for key in ("exit_code", "step_cpu_s"):
        if key not in values:
            raise CrossingError(f"{source}: no {key}, the run did not finish")
    return values


def read_step(folder):
    path = Path(folder) / "figures.txt"
    if not path.exists():
        raise CrossingError(f"{path} was not written")
    return parse_figures(path.read_text(), str(path))


# judging

@dataclass
class Judgement:
    """Every cell of the summary and the failures that make the run fail."""
    crossings: tuple
    cells: dict
    steps: dict
    worst: dict
    failures: list
    figures: dict


def judge(rows, results, crossings, steps=STEPS, reasons=None):
    """Judge the runs of every step at every crossing against the rows held there.

    results maps crossing and step name to the parsed figures, or to the
    text of the error that kept them from being read. A step that stopped
    or could not be read fails, and so does every figure it owes. A row
    that no step answers is left out, because the crossings do not run it.
    reasons holds the last line of a stopped step's log.
    """
    cells, status, worst, failures, figures = {}, {}, {}, [], {}
    answered = [(row, next(step for step in steps if step.answer(row)))
                for row in rows if any(step.answer(row) for step in steps)]

    for crossing in crossings:
        for step in steps:
            result = results.get(crossing, {}).get(step.name, "not run")
            if isinstance(result, str):
                status[crossing, step.name] = result
                failures.append(f"{crossing} {step.name}: {result}")
                continue
            if result["exit_code"] != 0:
                status[crossing, step.name] = f"stopped, exit {result['exit_code']:g}"
                reason = (reasons or {}).get((crossing, step.name))
                failures.append(f"{crossing} {step.name}: stopped with exit {result['exit_code']:g}"
                                + (f" ({reason})" if reason else ""))
            else:
                status[crossing, step.name] = "ran"
            for key, expected in step.checks:
                if key not in result:
                    failures.append(f"{crossing} {step.name}: no {key}")
                elif result[key] != expected:
                    failures.append(f"{crossing} {step.name}: {key} = {result[key]:g}, must be {expected:g}")
            for key, value in result.items():
                if key not in ("exit_code", "step_cpu_s"):
                    figures.setdefault((step.name, key), {})[crossing] = value

    for row, step in answered:
        places = []
        for crossing in crossings:
            result = results.get(crossing, {}).get(step.name)
            if not row.held_at(crossing):
                cells[row.name, crossing] = "not held"
            elif not isinstance(result, dict):
                cells[row.name, crossing] = "not read"
            elif result["exit_code"] != 0 and row.figure not in result:
                cells[row.name, crossing] = "stopped"
            elif row.figure not in result:
                cells[row.name, crossing] = "missing"
                failures.append(f"{crossing} {row.name}: {row.bench}.{row.figure} was not printed")
            else:
                value = result[row.figure]
                met = row.met(value)
                cells[row.name, crossing] = f"{value:.4g}" + ("" if met else (" stretch miss" if row.stretch else " miss"))
                places.append((row.margin(value) if math.isfinite(value) else -math.inf, len(places), crossing, value))
                if not met and not row.stretch:
                    failures.append(f"{crossing} {row.name}: {row.bench}.{row.figure} = {value:.4g}, "
                                    f"{row.limit()}")
        if places:
            _, _, crossing, value = min(places)
            worst[row.name] = (crossing, value)

    return Judgement(tuple(crossings), cells, status, worst, failures, figures), answered


def render(judgement, answered, results, commits=None):
    """The summary as markdown: rows, processor time, every other figure, and the failures."""
    crossings = judgement.crossings
    lines = ["# Crossings", ""]
    for crossing in crossings:
        process, vdd, temp, res_scale, cap_scale = CORNERS.get(crossing, ("?", math.nan, math.nan, math.nan, math.nan))
        commit = (commits or {}).get(crossing, "unknown commit")
        lines.append(f"- {crossing}: {process}, {vdd:g} V, {temp:g} C, res_scale {res_scale:g}, "
                     f"cap_scale {cap_scale:g}, {commit}")
    lines += ["", "## Rows", "",
              "| row | figure | limit | " + " | ".join(crossings) + " | worst |",
              "|---|---|---|" + "---|" * len(crossings) + "---|"]
    for row, _ in answered:
        where = judgement.worst.get(row.name)
        shown = f"{where[1]:.4g} at {where[0]}" if where else ""
        lines.append(f"| {row.name} | {row.bench}.{row.figure} | {row.limit()}{' (stretch)' if row.stretch else ''} | "
                     + " | ".join(judgement.cells[row.name, crossing] for crossing in crossings) + f" | {shown} |")

    lines += ["", "## Checks without a row", "",
              "| step | figure | must be | " + " | ".join(crossings) + " |",
              "|---|---|---|" + "---|" * len(crossings)]
    for step in STEPS:
        for key, expected in step.checks:
            values = [results.get(crossing, {}).get(step.name) for crossing in crossings]
            lines.append(f"| {step.name} | {key} | {expected:g} | "
                         + " | ".join(f"{value[key]:g}" if isinstance(value, dict) and key in value else "missing"
                                      for value in values) + " |")

    lines += ["", "## Runs and processor time (CPU s)", "",
              "| step | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    totals = dict.fromkeys(crossings, 0.0)
    for step in STEPS:
        cells = []
        for crossing in crossings:
            result = results.get(crossing, {}).get(step.name)
            state = judgement.steps.get((crossing, step.name), "not run")
            if isinstance(result, dict):
                totals[crossing] += result["step_cpu_s"]
                cells.append(f"{result['step_cpu_s']:.0f}" + ("" if state == "ran" else f", {state}"))
            else:
                cells.append(state)
        lines.append(f"| {step.name} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{totals[crossing]:.0f}" for crossing in crossings) + " |")

    lines += ["", "## Every figure", "", "| step | figure | " + " | ".join(crossings) + " |",
              "|---|---|" + "---|" * len(crossings)]
    for (step, key), values in judgement.figures.items():
        lines.append(f"| {step} | {key} | " + " | ".join(f"{values[crossing]:.6g}" if crossing in values else ""
                                                        for crossing in crossings) + " |")

    lines += ["", "## Failures and misses", ""]
    lines += [f"- {failure}" for failure in judgement.failures] or ["none"]
    lines += ["", f"result: {len(judgement.failures)} failed or missed" if judgement.failures
              else "result: every row held at the crossings is met"]
    return "\n".join(lines) + "\n"


def summarise(crossings, output=OUTPUT, config=CONFIGURATION, root=ROOT):
    """Read every step's figures under output, judge them and write the summary; returns the judgement."""
    rows = load_rows(config, root)
    results, commits, reasons = {}, {}, {}
    for crossing in crossings:
        commit = Path(output) / crossing / "commit.txt"
        commits[crossing] = commit.read_text().strip() if commit.exists() else "unknown commit"
        for step in STEPS:
            try:
                results.setdefault(crossing, {})[step.name] = read_step(Path(output) / crossing / step.name)
            except CrossingError as error:
                results[crossing][step.name] = str(error)
            log = Path(output) / crossing / step.name / "log.txt"
            said = [line.strip() for line in log.read_text().splitlines() if line.strip()] if log.exists() else []
            if said:
                reasons[crossing, step.name] = said[-1][:200]
    judgement, answered = judge(rows, results, crossings, reasons=reasons)
    (Path(output) / SUMMARY).write_text(render(judgement, answered, results, commits))
    return judgement


# one step, in a process of its own

def measure(step, crossing, folder):
    from . import bench, loop, mismatch, mmd, model, poincare, pump, vco
    from .spice import Corner

    # one simulator at a time, so the crossings leave the other cores to the corner benches
    for module in (loop, mismatch, poincare, pump, vco):
        module.WORKERS = 1

    # ngspice resolves the corner's include paths from each deck's folder, so they must be absolute
    folder = Path(folder).resolve()
    if step in ("vco", "dtc", "dtc_edges", "pump"):
        module = importlib.import_module(f"lizendo.{bench.BENCHES[step]}")
        return module.bench(Corner.local(crossing, folder), step)

    if step in ("mmd_top", "mmd_bottom"):
        freq = MMD_TOP_GHZ if step == "mmd_top" else MMD_BOTTOM_GHZ
        values = mmd.check_ratios(mmd.block_corner(crossing, folder), freq, folder, "pulse")
        values["f_in_ghz"] = freq
        return values

    if step == "detector":
        corner = Corner.local(crossing, folder)
        result = pump.detector_set(corner, folder)
        figures = {}
        for k, place in enumerate(("bottom", "middle", "top")):
            figures[f"{place}_vout_v"] = result["window"]["vouts"][k]
            figures[f"{place}_up_ua"] = result["currents"]["up_ua"][k]
            figures[f"{place}_dn_ua"] = result["currents"]["dn_ua"][k]
            for key in ("gain_fc_per_ps", "charge_at_zero_fc", "offset_ps", "reset_up_ps", "reset_dn_ps",
                        "decision_ps"):
                figures[f"{place}_{key}"] = result["window"][key][k]
        trim = result["trim"]
        figures.update({"trim_step_max_ps": trim["largest_step_ps"], "trim_step_min_ps": trim["smallest_step_ps"],
                        "trim_untrimmed_ps": trim["untrimmed_ps"], "trim_best_code": trim["best_code"],
                        "trim_residual_ps": trim["trimmed_ps"]})
        seeded = result["mismatch"]
        for seed, offset in zip(seeded["seeds"], seeded["offsets_ps"]):
            figures[f"seed{seed}_offset_ps"] = offset
        figures.update({"mismatch_sigma_mv": seeded["sigma_v"] * 1e3, "offset_mean_ps": seeded["offset_mean_ps"],
                        "offset_sigma_ps": seeded["offset_sigma_ps"]})
        figures.update({f"cpu_{part}_s": seconds for part, seconds in result["cpu"].items()})
        return figures

    if step == "equations":
        model.check_build()
        ledger = model.Ledger()
        _, figures, _ = loop.loop_equations(Corner.local(crossing, folder), ledger, sense=False)
        figures.update(ledger.figures())
        return figures

    raise CrossingError(f"unknown step {step}")


def step_main(step, crossing, folder):
    """Print the figures of one step on stdout; everything else the step says goes to stderr."""
    with contextlib.redirect_stdout(sys.stderr):
        values = measure(step, crossing, folder)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for key, value in values.items():
        print(f"{key} = {float(value):.6g}")
    return 0


def run_step(crossing, step, output=OUTPUT):
    """Run one step in a child process and write its figures, exit code and processor time."""
    folder = Path(output) / crossing / step
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "log.txt", "w") as log:
        result = subprocess.run([sys.executable, "-m", "lizendo.crossings", "step", crossing, step, str(folder)],
                                cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "figures.txt").write_text(result.stdout + f"\nexit_code = {result.returncode}\nstep_cpu_s = {cpu:.6g}\n")
    return result.returncode, cpu


def commit_label():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--", "spice", "bench", "lizendo", "model", "rtl")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def run(crossings, output=OUTPUT):
    for crossing in crossings:
        if crossing not in CORNERS:
            raise CrossingError(f"unknown crossing {crossing}")
    for crossing in crossings:
        (Path(output) / crossing).mkdir(parents=True, exist_ok=True)
        (Path(output) / crossing / "commit.txt").write_text(commit_label() + "\n")
        for step in STEPS:
            code, cpu = run_step(crossing, step.name, output)
            print(f"{crossing} {step.name}: exit {code}, {cpu:.0f} CPU s", file=sys.stderr, flush=True)
    return summarise(crossings, output)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("run", help="every step at each crossing, one process at a time, then the summary")
    every.add_argument("crossings", nargs="*", default=list(CROSSINGS))
    again = commands.add_parser("summary", help="judge the runs already in build/crossings again")
    again.add_argument("crossings", nargs="*", default=list(CROSSINGS))
    one = commands.add_parser("step", help="one step at one crossing in the given folder")
    one.add_argument("crossing", choices=sorted(CORNERS))
    one.add_argument("step", choices=[step.name for step in STEPS])
    one.add_argument("folder")
    args = parser.parse_args(argv)

    if args.command == "step":
        return step_main(args.step, args.crossing, args.folder)
    try:
        judgement = run(args.crossings) if args.command == "run" else summarise(args.crossings)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print((OUTPUT / SUMMARY).read_text())
    return 1 if judgement.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
