import importlib
import resource
import sys
import traceback

from .spice import Corner

BENCHES = {"vco": "vco", "dtc": "dtc", "dtc_edges": "dtc", "model": "loop", "loop": "loop",
           "logic": "logic",
           "pump": "pump", "sweep": "loop"}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lizendo.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    module = importlib.import_module(f"lizendo.{BENCHES[name]}")
    try:
        corner = None if name == "logic" else Corner.pick(name)
        values = module.bench(corner, name)
    except Exception:
        traceback.print_exc()
        return 1
    # processor time of the bench and of every simulator run it waited for
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
