"""The logic's cocotb cases on Icarus in shards, as the logic and model benches both run them."""

import concurrent.futures
import json

from msc.sim import ROOT, BenchError

TESTS = ROOT / "tests" / "logic"
TOP = "msc_logic"
SHARDS = 2


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise BenchError(f"rtl/{TOP}.sv is missing")
    return found



def run_shards(where, files, extra_env=None, exit_is_problem=True):
    """Build the RTL once and run the cocotb cases in SHARDS shards; the records found and the problems met.

    With exit_is_problem False a shard that ends non-zero is not a problem of its own, because a case
    that misses a check also ends the run so, and only a missing record counts.
    """
    from cocotb_tools.runner import get_runner

    records = [where / f"shard{shard}" / "records.jsonl" for shard in range(SHARDS)]
    build = where / "sim_build"
    runners = []
    for shard in range(SHARDS):
        runner = get_runner("icarus")
        try:
            runner.build(sources=files, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                         always=shard == 0, log_file=where / "build.log")
        except (RuntimeError, SystemExit) as error:
            raise BenchError(f"Icarus build of {TOP} failed ({error}), see {where / 'build.log'}") from None
        runners.append(runner)

    def test(shard):
        place = where / f"shard{shard}"
        place.mkdir(exist_ok=True)
        records[shard].unlink(missing_ok=True)
        try:
            runners[shard].test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build, test_dir=place,
                                seed=1, log_file=place / "cocotb.log", results_xml=str(place / "results.xml"),
                                extra_env={"MSC_LOGIC_RECORDS": str(records[shard]),
                                           "MSC_LOGIC_SHARD": f"{shard}/{SHARDS}", **(extra_env or {})})
        except SystemExit as error:
            return f"shard {shard} exited {error.code}, see {place / 'cocotb.log'}" if exit_is_problem else None
        except RuntimeError as error:
            return f"shard {shard}: {error}"
        return None

    with concurrent.futures.ThreadPoolExecutor(SHARDS) as pool:
        problems = [problem for problem in pool.map(test, range(SHARDS)) if problem]
    try:
        found = [json.loads(line) for path in records if path.is_file() for line in path.read_text().splitlines()]
    except json.JSONDecodeError as error:
        raise BenchError(f"a case record is garbled: {error}") from None
    return found, problems
