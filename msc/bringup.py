"""Bring-up of the closed loop: the loop bench on behavioural stand-ins, with chosen blocks in transistors."""

import argparse
import re
import sys

from msc import loop, measure, ring, sim

STANDINS = sim.ROOT / "bench" / "bringup" / "standins.sp"


def standin(name):
    text = STANDINS.read_text()
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}\n", text)
    if not found:
        raise sim.BenchError(f"no stand-in for {name}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on stand-ins, with the named blocks as transistors")
    parser.add_argument("real", nargs="*", help="blocks simulated as transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", choices=["ring", "loop"], default="loop")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.real if name not in sim.CELLS]:
        parser.error(f"no block {', '.join(unknown)}")
    label = "bringup_" + ("_".join(name.removeprefix("msc_") for name in args.real) or "standins")
    run = sim.setup(label, args.corner)
    parts = [(sim.ROOT / "spice" / f"{name}.sp").read_text() if name in args.real else standin(name) for name in sim.CELLS]
    run.netlist.write_text("* bring-up netlist: transistors for " + (", ".join(args.real) or "none") + "\n" + "".join(parts))
    try:
        return ring.ring_bench(run) if args.bench == "ring" else loop.loop_bench(run)
    except (sim.BenchError, measure.MeasureError) as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
