"""Command benches of managed-sampling-clock, one module each: python -m msc.bench BENCH."""

import argparse
import sys
from pathlib import Path

from msc import inject, logic, loop, measure, ring
from msc.sim import BenchError, setup

BENCHES = {"ring": ring.ring_bench, "inject": inject.inject_bench, "loop": loop.loop_bench, "logic": logic.logic_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="command benches of managed-sampling-clock")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="corner name, for a run outside signoff")
    parser.add_argument("--plot", type=Path, help="write the bench's plot (tuning curves, lock transient) to this PNG")
    args = parser.parse_args(argv)
    run = setup(args.bench, args.corner)
    try:
        return BENCHES[args.bench](run, args.plot)
    except (BenchError, measure.MeasureError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
