"""Gen-Adler lock range from the schematic's PPV and pulse current beside the transient's, outside CI."""

import argparse
import sys

from msc import measure, ppv
from msc.injected import Pool, cpu_seconds, lock_run, prepare, search
from msc.sim import BenchError, cpu_spent, setup

# The search reads the period of every setting in one run, one window after another, so we search the
# inject bench's five Ns to get its bands, codes and periods at N = 16 and 18.
SEARCHED = [14, 15, 16, 17, 18]
# the PPV model and the two lock runs
WORKERS = 2


def model_part(run, ports, settings):
    models = {}
    return ppv.model_lock_range_figures(run, settings, None, ports, models=models), models


def lock_part(run, ports, setting):
    _, ranges, ended, _ = lock_run(run, ports, setting)
    return ranges, ended


def metered(part, **keywords):
    """A pool part that also gives the CPU seconds of its own ngspice runs."""
    def call(run, ports):
        start = cpu_spent()
        value = part(run, ports, **keywords)
        return value, cpu_spent() - start
    return call


def genadler_check(run):
    start = cpu_seconds()
    ports = prepare(run)
    settings, _ = search(run, ports, SEARCHED)
    for n, setting in settings.items():
        print(f"band_n{n} = {setting.band}")
        print(f"code_n{n} = {setting.code}")
        print(f"free_frequency_n{n}_ghz = {1e-9 / setting.period:.6g}")
    print(f"cpu_seconds_search = {cpu_seconds() - start:.4g}")

    # longest part first
    pool = Pool(run, WORKERS)
    parts = pool.map([metered(model_part, settings=settings)]
                     + [metered(lock_part, setting=settings[n]) for n in ppv.RATIOS])
    ((modelled, models), model_cpu), locks = parts[0], parts[1:]

    # transient lock range
    ranges = {}
    for n, ((ranges[n], ended), _) in zip(ppv.RATIOS, locks):
        print(f"lock_range_{n}_fast_pct = {ranges[n][0]:.4g}")
        print(f"lock_range_{n}_slow_pct = {ranges[n][1]:.4g}")
        # a chirp that ends locked gives a lower bound
        print(f"lock_range_{n}_fast_bound = {int(ended[0])}")
        print(f"lock_range_{n}_slow_bound = {int(ended[1])}")
        print(f"lock_range_{n}_pct = {min(ranges[n]):.4g}")
    print(f"lock_range_pct = {min(min(side) for side in ranges.values()):.4g}")
    print(f"cpu_seconds_lock = {sum(cpu for _, cpu in locks):.4g}")

    # model beside the transient
    print("lock_range_model: Gen-Adler model from the schematic's PPV and pulse current")
    modelled.update(ppv.lock_range_figures(ppv.model_ranges(models), {n: min(side) for n, side in ranges.items()}))
    for name, value in modelled.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_seconds_model = {model_cpu:.4g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gen-Adler lock range against the transient at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    run = setup("genadler", args.corner)
    try:
        return genadler_check(run)
    except (BenchError, measure.MeasureError) as error:
        print(f"genadler check failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
