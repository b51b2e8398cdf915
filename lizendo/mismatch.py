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
DTC_SEEDS = (1, 2, 3, 4, 5, 6)
WORKERS = 2

FINE_CODES = [1 << bit for bit in range(6)]
SEGMENT = 64


def seed_codes(limit):
    """Codes of one seed's run: code 0, each fine bit alone, and both sides of every segment boundary.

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


def _seed_run(corner, seed, codes, lead, workdir, sigma, steps):
    directory = Path(workdir) / f"seed{seed}"
    directory.mkdir(parents=True, exist_ok=True)
    text, drawn = seeded_netlist(Path(corner.netlist).read_text(), seed, sigma)
    netlist = directory / "cells.spice"
    netlist.write_text(text)
    delays = dtc.transfer_run(replace(corner, netlist=netlist), codes, lead, directory, "dtc_seed", steps=steps)
    return delays, len(drawn)


def dtc_seeds(corner, workdir, limit, seeds=DTC_SEEDS, sigma=DTC_SIGMA, steps=dtc.COARSE_STEPS):
    """Seeded threshold mismatch on lz_dtc, one transient a seed at the loop's timing.

    limit is the code limit of the nominal block (dtc.loop_table). Each
    seed runs seed_codes(limit) and is fitted with
    fit_segmented_delay_line. Returns each seed's figures, the worst seed
    by INL and the mean processor seconds a seed. An odd event in any seed
    fails.

    The coarse time step costs a third of the fine one. On seed 1 at tt it
    read every delay 1.4 ps long and the step 0.2 % short, a gain error that
    the LMS takes out, and moved the INL by 0.06 ps.
    """
    workdir = Path(workdir)
    codes = seed_codes(limit)
    lead, record = dtc.code_lead(corner, workdir=workdir, steps=steps)
    if not record.clean:
        raise dtc.SimulationError(f"dtc lead run at {corner.name} has an odd event")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {seed: pool.submit(_seed_run, corner, seed, codes, lead, workdir, sigma, steps) for seed in seeds}
        runs = {seed: job.result() for seed, job in jobs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    results = {}
    for seed, (delays, devices) in runs.items():
        figures = seed_figures(list(delays), list(delays.values()), limit)
        figures.update({"delays_ps": delays, "devices": devices})
        results[seed] = figures
    return {"seeds": results, "worst": worst_seed(results), "codes": codes, "limit": limit,
            "sigma_v": sigma, "cpu_s_per_seed": cpu / len(seeds)}


def main(argv):
    import argparse
    from .spice import Corner
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.mismatch")
    parser.add_argument("--limit", type=int, help="code limit, from a nominal loop table when not given")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(DTC_SEEDS))
    parser.add_argument("--fine", action="store_true", help="fine time steps")
    args = parser.parse_args(argv)
    corner = Corner.pick("mismatch")
    limit = args.limit
    if limit is None:
        _, limit = dtc.loop_table(corner, corner.workdir / "nominal")
    folder = corner.workdir / ("fine" if args.fine else "coarse")
    result = dtc_seeds(corner, folder, limit, args.seeds, steps=dtc.FINE_STEPS if args.fine else dtc.COARSE_STEPS)

    print(f"sigma_mv = {result['sigma_v'] * 1e3:g}")
    print(f"code_limit = {limit}")
    print("codes = " + " ".join(str(code) for code in result["codes"]))
    for seed, figures in result["seeds"].items():
        fit = figures["fit"]
        print(f"seed {seed}: devices {figures['devices']}, inl_ps {figures['inl_ps']:.3f}, "
              f"boundary_dnl_ps {figures['boundary_dnl_ps']:.3f}, misfit_ps {figures['misfit_ps']:.3f}, "
              f"step_ps {figures['step_ps']:.4f}")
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
