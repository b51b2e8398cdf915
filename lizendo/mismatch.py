import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import dtc
from .measure import MeasurementError
from .model import fit_segmented_delay_line
from .pump import mismatch_netlist

DTC_BLOCK = "lz_dtc"
DTC_SIGMA = 0.010
DTC_SEEDS = (1, 2, 3, 4)
WORKERS = 2

# d2 alone would take one more run a seed, and code 63 less the other fine bits pins it
FINE_CODES = [1 << bit for bit in range(6) if bit != 2]
SEGMENT = 64


def seed_codes(limit):
    """Codes a seed's line is fitted to: code 0, each fine bit alone but d2, and both sides of every segment boundary.

    Only codes up to limit are run, and limit itself is added when it is
    not a segment top, so the fit covers every code the loop can load.
    """
    if limit != int(limit) or not FINE_CODES[-1] * 2 <= limit <= dtc.FULL_SCALE:
        raise ValueError(f"code limit {limit} is not in {FINE_CODES[-1] * 2}..{dtc.FULL_SCALE}")
    limit = int(limit)
    codes = {0, *FINE_CODES, limit}
    for boundary in range(SEGMENT, dtc.FULL_SCALE + 2, SEGMENT):
        codes |= {code for code in (boundary - 1, boundary) if code <= limit}
    return sorted(codes)


def instance_netlist(text, block=DTC_BLOCK):
    """Netlist text in which every subcircuit instance inside block calls its own copy.

    A threshold offset written into a shared subcircuit would give every
    instance the same offset, so each instance gets a renamed copy. Returns
    the text and the names of the copies in instance order.
    """
    lines = text.splitlines()
    definitions = {}
    k = 0
    while k < len(lines):
        words = lines[k].split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            end = k + 1
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise MeasurementError(f"{words[1]} has no .ends")
            definitions[words[1]] = (k, end)
            k = end
        k += 1
    if block not in definitions:
        raise MeasurementError(f"no definition of {block}")

    begin, end = definitions[block]
    copies, added = [], []
    for k in range(begin + 1, end):
        if lines[k][:1] not in ("X", "x"):
            continue
        device, mark, comment = lines[k].partition("$")
        words = device.split()
        names = [position for position, word in enumerate(words) if "=" not in word]
        called = words[names[-1]]
        if called not in definitions:
            raise MeasurementError(f"{words[0]} in {block} calls {called}, which is not defined")
        copy = f"{called}_{words[0].lower()}"
        words[names[-1]] = copy
        lines[k] = " ".join(words) + (f" {mark}{comment}" if mark else "")
        first, last = definitions[called]
        body = lines[first:last + 1]
        body[0] = re.sub(rf"^(\.subckt\s+){re.escape(called)}\b", rf"\g<1>{copy}", body[0], flags=re.I)
        body[-1] = f".ends {copy}"
        added += body
        copies.append(copy)
    return "\n".join(lines + added) + "\n", copies


def seeded_netlist(text, seed, sigma=DTC_SIGMA):
    """Netlist text with a seeded threshold offset on every device of lz_dtc, instances included."""
    text, copies = instance_netlist(text)
    return mismatch_netlist(text, seed, sigma, blocks=(DTC_BLOCK, *copies))


def seed_figures(codes, delays, limit):
    """Fitted delay line and nonlinearity (ps) of one seed from its measured codes.

    inl is the largest distance of a measured code from the line through
    code 0 and limit, dnl the largest step across a segment boundary
    against the mean step, both over codes up to limit.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size == 0:
        raise MeasurementError("codes and delays must be equal and not empty")
    if 0 not in codes or limit not in codes:
        raise MeasurementError(f"codes 0 and {limit} are both needed")
    keep = codes <= limit
    codes, delays = codes[keep], delays[keep]
    fit = fit_segmented_delay_line(codes, delays * 1e-12)
    mean_step = dtc.full_range(codes, delays, limit) / limit
    boundaries = [code for code in codes if code % SEGMENT == 0 and code > 0 and code - 1 in codes]
    table = dict(zip(codes.tolist(), delays.tolist()))
    steps = [table[code] - table[code - 1] for code in boundaries]
    return {
        "fit": {key: value for key, value in fit.items() if key != "misfit"},
        "misfit_ps": fit["misfit"] * 1e12,
        "inl_ps": dtc.integral_nonlinearity(codes, delays),
        "boundary_dnl_ps": max(abs(step - mean_step) for step in steps) if steps else 0.0,
        "step_ps": mean_step,
    }


def worst_seed(results):
    """Seed with the largest INL; a tie goes to the first listed."""
    if not results:
        raise MeasurementError("no seed results")
    inl = {seed: result["inl_ps"] for seed, result in results.items()}
    if not all(np.isfinite(value) for value in inl.values()):
        raise MeasurementError("a seed has no finite INL")
    return max(inl, key=inl.get)


def seed_plan(limit, check=True):
    """Codes of a seed run: the patterns that cover every stage key of seed_codes(limit), then one direct check.

    Only codes up to limit are run, which leave the nominal line within the
    exit limit. The check is the highest seed code that is not a pattern.
    """
    codes = seed_codes(limit)
    patterns, missing = dtc.cover(codes, range(int(limit) + 1))
    if missing:
        raise MeasurementError(f"no code up to {limit} runs stage keys {sorted(missing)}")
    others = [code for code in codes if code not in patterns]
    return patterns, ([max(others)] if check and others else [])


def seed_delays(record, codes, patterns):
    """Delay in ps of each code from the stage delays of the pattern cycles, and the largest miss (ps) of a check.

    A check is a cycle of a code that is not a pattern; its direct delay
    replaces the reconstructed one.
    """
    rows = [row for code, row in zip(record.codes, record.stages) if code in patterns]
    if sorted(set(patterns)) != sorted({code for code in record.codes if code in patterns}):
        raise MeasurementError("the record misses a pattern")
    table = dtc.StageTable([code for code in record.codes if code in patterns], rows)
    delays = {code: table.delay(code) for code in codes}
    direct = record.direct()
    checked = [code for code in direct if code not in patterns]
    error = max((abs(table.delay(code) - direct[code]) for code in checked), default=0.0)
    delays.update({code: direct[code] for code in checked if code in delays})
    return {code: delays[code] * 1e12 for code in codes}, error * 1e12


def boundary_steps(table, boundary):
    """Step (s) from code boundary - 1 to boundary of a StageTable, and each stage's share of it."""
    if boundary % SEGMENT or not SEGMENT <= boundary <= dtc.FULL_SCALE:
        raise MeasurementError(f"{boundary} is not a segment boundary")
    below, above = dtc.stage_keys(boundary - 1), dtc.stage_keys(boundary)
    shares = [table.delays[high] - table.delays[low] for low, high in zip(below, above)]
    return sum(shares), shares


def _seed_run(corner, seed, codes, sequence, patterns, workdir, sigma, steps):
    directory = Path(workdir) / f"seed{seed}"
    directory.mkdir(parents=True, exist_ok=True)
    text, drawn = seeded_netlist(Path(corner.netlist).read_text(), seed, sigma)
    netlist = directory / "cells.spice.seeded"
    netlist.write_text(text)
    record = dtc.run(replace(corner, netlist=netlist), directory, sequence, dtc.CODE_LEAD, steps=steps)
    if not record.clean:
        raise dtc.SimulationError(f"dtc seed {seed} at {corner.name}: {record.odd_events()}")
    if patterns is None:
        return {code: delay * 1e12 for code, delay in record.direct().items()}, 0.0, len(drawn)
    delays, error = seed_delays(record, codes, patterns)
    return delays, error, len(drawn)


def dtc_seeds(corner, workdir, limit, seeds=DTC_SEEDS, sigma=DTC_SIGMA, steps=(dtc.SEEDS, dtc.retry(dtc.SEEDS)),
              direct=False):
    """Seeded threshold mismatch on lz_dtc, one transient a seed at the loop's timing.

    limit is the code limit of the nominal block (dtc.loop_table). Each
    seed runs the patterns of seed_plan(limit), whose stage delays give the
    delay of every code of seed_codes(limit), and the first seed also runs
    one code directly that checks them within dtc.TABLE_TOLERANCE; with
    direct every seed code runs directly instead. Each seed is fitted with
    fit_segmented_delay_line. Returns each seed's figures, the worst seed
    by INL and the mean processor seconds a seed. An odd event in any seed
    fails.
    """
    workdir = Path(workdir)
    codes = seed_codes(limit)
    if direct:
        patterns, checks = None, codes
    else:
        patterns, checks = seed_plan(limit)
    # the check runs with the first seed only
    sequences = {seed: (patterns + checks if k == 0 else patterns) if patterns else codes
                 for k, seed in enumerate(seeds)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {seed: pool.submit(_seed_run, corner, seed, codes, sequences[seed], patterns, workdir, sigma, steps)
                for seed in seeds}
        runs = {seed: job.result() for seed, job in jobs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    results = {}
    for seed, (delays, error, devices) in runs.items():
        if error > dtc.TABLE_TOLERANCE * 1e12:
            raise MeasurementError(f"seed {seed}: the reconstructed codes miss a direct run by {error:.3f} ps")
        figures = seed_figures(list(delays), list(delays.values()), limit)
        figures.update({"delays_ps": delays, "devices": devices, "table_error_ps": error})
        results[seed] = figures
    return {"seeds": results, "worst": worst_seed(results), "codes": codes, "limit": limit,
            "sigma_v": sigma, "cpu_s_per_seed": cpu / len(seeds),
            "cycles": sum(len(sequence) for sequence in sequences.values())}


def trace(corner, workdir, limit, seed, steps):
    """Print each segment boundary's step of a seed and of the block without mismatch, stage by stage."""
    patterns, _ = seed_plan(limit, check=False)
    text, drawn = seeded_netlist(Path(corner.netlist).read_text(), seed)
    netlist = Path(workdir) / "seed.cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    tables = {}
    for name, cells in (("nominal", corner), (f"seed {seed}", replace(corner, netlist=netlist))):
        record = dtc.run(cells, Path(workdir) / name.replace(" ", ""), patterns, dtc.CODE_LEAD, steps=steps)
        if not record.clean:
            raise dtc.SimulationError(f"{name}: {record.odd_events()}")
        tables[name] = dtc.StageTable(record.codes, record.stages)
    print(f"sigma_mv = {DTC_SIGMA * 1e3:g}")
    print(f"seed = {seed}")
    print("patterns = " + " ".join(str(code) for code in patterns))
    for boundary in range(SEGMENT, int(limit) + 1, SEGMENT):
        (nominal, shares), (seeded, seed_shares) = (boundary_steps(tables[name], boundary) for name in tables)
        moved = sorted(range(dtc.STAGES), key=lambda k: -abs(seed_shares[k] - shares[k]))[:3]
        print(f"boundary {boundary}: step {nominal * 1e12:.3f} ps, seed {seeded * 1e12:.3f} ps; largest moves "
              + ", ".join(f"stage {k + 1} {(seed_shares[k] - shares[k]) * 1e12:+.3f} ps" for k in moved))
    # offsets of the coarse stages' drivers and switches
    for block, device, offset in drawn:
        if re.match(r"lz_dtc_stage_x(6|7|8|9|10|11|12)$", block):
            print(f"  {block} {device}: {offset * 1e3:+.2f} mV")
    return 0


def main(argv):
    import argparse
    from .spice import Corner
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.mismatch")
    parser.add_argument("--limit", type=int, help="code limit, from a nominal loop table when not given")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(DTC_SEEDS))
    parser.add_argument("--fine", action="store_true", help="fine time steps")
    parser.add_argument("--direct", action="store_true", help="run every seed code directly")
    parser.add_argument("--trace", type=int, help="seed whose segment boundaries are traced against the block "
                                                 "without mismatch, stage by stage")
    args = parser.parse_args(argv)
    corner = Corner.pick("mismatch")
    limit = args.limit
    if limit is None:
        _, limit = dtc.loop_table(corner, corner.workdir / "nominal")
    folder = corner.workdir / (("fine" if args.fine else "measure") + ("_direct" if args.direct else ""))
    steps = (dtc.FINE,) if args.fine else (dtc.SEEDS, dtc.retry(dtc.SEEDS))
    if args.trace is not None:
        return trace(corner, corner.workdir / "trace", limit, args.trace, steps)
    result = dtc_seeds(corner, folder, limit, args.seeds, steps=steps, direct=args.direct)

    print(f"sigma_mv = {result['sigma_v'] * 1e3:g}")
    print(f"code_limit = {limit}")
    print("seeds = " + " ".join(str(seed) for seed in result["seeds"]))
    print("codes = " + " ".join(str(code) for code in result["codes"]))
    for seed, figures in result["seeds"].items():
        fit = figures["fit"]
        print(f"seed {seed}: devices {figures['devices']}, inl_ps {figures['inl_ps']:.3f}, "
              f"boundary_dnl_ps {figures['boundary_dnl_ps']:.3f}, misfit_ps {figures['misfit_ps']:.3f}, "
              f"step_ps {figures['step_ps']:.4f}, table_error_ps {figures['table_error_ps']:.3f}")
        print("  segments_ps " + " ".join(f"{v * 1e12:.3f}" for v in fit["dtc_segments"])
              + " bits_ps " + " ".join(f"{v * 1e12:.3f}" for v in fit["dtc_bits"]))
        print("  delays_ps " + " ".join(f"{code}:{delay:.3f}" for code, delay in figures["delays_ps"].items()))
    print(f"worst_seed = {result['worst']}")
    print(f"cpu_s_per_seed = {result['cpu_s_per_seed']:.1f}")

    # the spur runs read the fits from here
    saved = {"corner": corner.name, "limit": limit, "worst": result["worst"], "sigma_v": result["sigma_v"],
             "seeds": {str(seed): {"fit": figures["fit"], "inl_ps": figures["inl_ps"],
                                   "misfit_ps": figures["misfit_ps"],
                                   "delays_ps": {str(code): delay for code, delay in figures["delays_ps"].items()}}
                       for seed, figures in result["seeds"].items()}}
    path = folder / "seeds.json"
    path.write_text(json.dumps(saved, indent=1) + "\n")
    print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
