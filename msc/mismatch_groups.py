"""Free-running ring over mismatch seeds, on the grouped netlist and on its split, outside CI."""

import argparse
import dataclasses
import sys

import numpy as np

from msc import measure, mismatch
from msc.blocks import ring_frequency
from msc.buffer import cpu_seconds, pooled
from msc.sim import BenchError, cpu_spent, setup

SEEDS = range(1, 9)
SETTINGS = [(5, 256), (10, 256)]
# "paired" is the grouped netlist with each group at the mean of the split die's instances, so that
# its difference from the split die of the same seed holds no sampling noise
KINDS = ["grouped", "split", "paired"]
# grouping merges equal parallel devices only, so the nominal die must not move
NOMINAL_PCT = 0.1


def netlists(run):
    """Netlist files by kind and seed (None for the nominal die)."""
    grouped = run.netlist.read_text()
    texts = {"grouped": grouped, "split": mismatch.split(grouped)}
    paths = {}

    def write(kind, seed, text):
        path = run.folder / (f"cells_{kind}.spice" if seed is None else f"cells_{kind}_seed{seed}.spice")
        path.write_text(text)
        paths[kind, seed] = path.resolve()

    for kind, text in texts.items():
        write(kind, None, text)
        for seed in SEEDS:
            write(kind, seed, mismatch.apply(text, seed))
    for seed in SEEDS:
        pair, split_die = mismatch.paired(grouped, seed)
        if split_die != paths["split", seed].read_text():
            raise mismatch.MismatchError(f"the paired split die of seed {seed} is not the split die")
        write("paired", seed, pair)
    return paths


def population(frequencies):
    """Mean and one-sigma spread (n - 1) in GHz of one kind's dies."""
    values = np.array([measure._scalar("frequency", value) for value in frequencies])
    if values.size < 2:
        raise measure.MeasureError(f"{values.size} dies give no spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def shift_pct(value, reference):
    return 100 * (value / reference - 1)


def mismatch_groups(run):
    start = cpu_seconds()
    run = dataclasses.replace(run, header=run.header.resolve(), folder=run.folder.resolve())
    paths = netlists(run)

    keys = [(kind, seed, band, code) for seed in [None, *SEEDS] for kind in KINDS for band, code in SETTINGS
            if (kind, seed) in paths]

    def runner(key):
        kind, seed, band, code = key
        label = "nominal" if seed is None else f"seed{seed}"

        def one(worker):
            before = cpu_spent()
            frequency, _ = ring_frequency(dataclasses.replace(worker, netlist=paths[kind, seed]), band, code,
                                          name=f"{kind}_{label}_b{band}_c{code}")
            return frequency, cpu_spent() - before
        return one

    results = dict(zip(keys, pooled(run, [runner(key) for key in keys])))
    found = {key: frequency for key, (frequency, _) in results.items()}

    # every die
    print(f"{'seed':>8s}" + "".join(f"{kind + ' b' + str(band):>14s}" for band, _ in SETTINGS for kind in KINDS) + "  (GHz)")
    for seed in [None, *SEEDS]:
        print(f"{'nominal' if seed is None else seed:>8}"
              + "".join(f"{found[kind, seed, band, code]:14.4f}" if (kind, seed, band, code) in found else f"{'':14s}"
                        for band, code in SETTINGS for kind in KINDS))

    failed = False
    for band, code in SETTINGS:
        tag = f"b{band}_c{code}"
        nominal = {kind: found[kind, None, band, code] for kind in ("grouped", "split")}
        nominal_shift = shift_pct(nominal["grouped"], nominal["split"])
        print(f"nominal_{tag}_grouped_ghz = {nominal['grouped']:.5f}")
        print(f"nominal_{tag}_split_ghz = {nominal['split']:.5f}")
        print(f"nominal_{tag}_shift_pct = {nominal_shift:.4f}")
        if abs(nominal_shift) > NOMINAL_PCT:
            print(f"the nominal die moved by {nominal_shift:.4f}% at band {band}, code {code}, beyond {NOMINAL_PCT}%",
                  file=sys.stderr)
            failed = True

        means = {}
        for kind in KINDS:
            means[kind], spread = population([found[kind, seed, band, code] for seed in SEEDS])
            print(f"mismatch_{tag}_{kind}_mean_ghz = {means[kind]:.5f}")
            print(f"mismatch_{tag}_{kind}_sigma_ghz = {spread:.5f}")
            print(f"mismatch_{tag}_{kind}_sigma_pct = {100 * spread / means[kind]:.3f}")
        print(f"mismatch_{tag}_mean_shift_pct = {shift_pct(means['grouped'], means['split']):.3f}")
        shifts = [shift_pct(found["paired", seed, band, code], found["split", seed, band, code]) for seed in SEEDS]
        print(f"mismatch_{tag}_paired_shift_mean_pct = {np.mean(shifts):.3f}")
        print(f"mismatch_{tag}_paired_shift_sigma_pct = {np.std(shifts, ddof=1):.3f}")

    # ngspice CPU of each kind's runs
    for kind in KINDS:
        spent = [cpu for (each, *_), (_, cpu) in results.items() if each == kind]
        print(f"cpu_seconds_{kind}_runs = {sum(spent):.4g}")
        print(f"cpu_seconds_{kind}_per_run = {sum(spent) / len(spent):.4g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring frequency over mismatch seeds, grouped netlist against split")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        return mismatch_groups(setup("groups", args.corner))
    except (BenchError, measure.MeasureError, mismatch.MismatchError) as error:
        print(f"mismatch groups check failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
