import argparse
import sys
from pathlib import Path

import numpy as np

from . import lock, transistor


def lock_transient(run, output, label):
    """Phase error per reference cycle and vctrl of a transistor lock run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(run)
    edges, errors = np.loadtxt(run / "errors.txt", ndmin=2, unpack=True)
    time, wave = transistor.waves(run)
    averaged = lock.fractional_average(errors, 5)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(edges, errors, ".", markersize=3, label="each reference edge")
    top.plot(edges[4:], averaged, "-", label="mean over 5 cycles")
    top.axhline(0, color="0.6", linewidth=0.5)
    top.set_ylabel("divider lead (ps)")
    top.legend(fontsize=8)
    start = time > transistor.START_WRITE
    bottom.plot(time[start] * 1e9, wave["xcore.vctrl"][start] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.plots")
    parser.add_argument("run", help="folder of a transistor lock run (transistors/ of bench loop)")
    parser.add_argument("output")
    parser.add_argument("--label", required=True)
    args = parser.parse_args(argv)
    lock_transient(args.run, args.output, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
