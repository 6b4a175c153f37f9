"""Command benches of managed-sampling-clock, one module each: python -m msc.bench BENCH."""

import argparse
import importlib
import sys
from pathlib import Path

from msc import measure
from msc.sim import BenchError, setup

# bench name: module and function, imported only for the bench that runs
BENCHES = {"ring": ("msc.ring", "ring_bench"), "inject": ("msc.inject", "inject_bench"),
           "loop": ("msc.loop", "loop_bench"), "logic": ("msc.logic", "logic_bench"),
           "buffer": ("msc.buffer", "buffer_bench"), "model": ("msc.model_bench", "model_bench"),
           "flow": ("msc.flow", "flow_bench")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="command benches of managed-sampling-clock")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="corner name, for a run outside signoff")
    parser.add_argument("--plot", type=Path, help="write the bench's plot (tuning curves, lock transient) to this PNG")
    args = parser.parse_args(argv)
    run = setup(args.bench, args.corner)
    try:
        module, function = BENCHES[args.bench]
        return getattr(importlib.import_module(module), function)(run, args.plot)
    except (BenchError, measure.MeasureError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
