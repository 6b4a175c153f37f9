"""Runs the C bring-up cases on msc_logic in Icarus through cocotb; exits non-zero unless every case passed."""

import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
# the cocotb runner hands its own sys.path to the simulator's Python
for path in (ROOT, ROOT / "tests" / "logic", HERE, ROOT / "sw"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from msc.cocotb_runs import TOP, sources  # noqa: E402
from msc_bringup import LIBRARY  # noqa: E402

MODULE = "bringup_cases"


def expected_cases():
    lines = (HERE / f"{MODULE}.py").read_text().splitlines()
    return [line.split("(")[0].split()[-1] for previous, line in zip(lines, lines[1:])
            if previous.startswith("@cocotb.test") and line.startswith("async def ")]


def results(path):
    """Name and outcome of every case in the results file; a skipped case counts as a failure."""
    found = {}
    for case in ElementTree.parse(path).iter("testcase"):
        outcome = "pass"
        for child in case:
            if child.tag in ("failure", "error", "skipped"):
                outcome = child.tag
        found[case.get("name")] = outcome
    return found


def main():
    from cocotb_tools.runner import get_runner

    library = Path(os.environ.get("MSC_BRINGUP_LIBRARY") or LIBRARY)
    if not library.is_file():
        print(f"{library} is missing, build it with make bringup-code")
        return 1
    where = ROOT / "build" / "run" / "bringup_code"
    where.mkdir(parents=True, exist_ok=True)
    records = where / "records.jsonl"
    records.unlink(missing_ok=True)
    xml = where / "results.xml"
    xml.unlink(missing_ok=True)

    started = time.process_time()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=where / "sim_build", timescale=("1ps", "1ps"),
                     always=True, log_file=where / "build.log")
    except (RuntimeError, SystemExit) as error:
        print(f"Icarus build of {TOP} failed ({error}), see {where / 'build.log'}")
        return 1
    problems = []
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=where / "sim_build", test_dir=where, seed=1,
                    log_file=where / "cocotb.log", results_xml=str(xml),
                    extra_env={"MSC_BRINGUP_RECORDS": str(records), "MSC_BRINGUP_LIBRARY": str(library)},
                    testcase=os.environ.get("MSC_BRINGUP_CASES") or None)
    except SystemExit as error:
        problems.append(f"the simulator exited {error.code}, see {where / 'cocotb.log'}")

    wanted = expected_cases()
    if os.environ.get("MSC_BRINGUP_CASES"):
        wanted = [name for name in wanted if name in os.environ["MSC_BRINGUP_CASES"].split(",")]
    if not wanted:
        problems.append("no case selected")
    found = results(xml) if xml.is_file() else {}
    by_name = {}
    if records.is_file():
        by_name = {entry["name"]: entry for entry in map(json.loads, records.read_text().splitlines())}
    for name in wanted:
        outcome = found.get(name, "missing")
        entry = by_name.get(name, {})
        figures = ", ".join(f"{key} {value}" for key, value in entry.get("figures", {}).items())
        missed = [f"missed '{check['name']}' ({check['detail']})" for check in entry.get("checks", [])
                  if not check["passed"]]
        print(f"case {name}: {outcome}" + (f", {figures}" if figures else "") + "".join(f", {m}" for m in missed))
        if outcome != "pass":
            problems.append(f"case {name}: {outcome}")
    cpu = time.process_time() - started
    children = os.times()
    print(f"cpu_seconds = {cpu + children.children_user + children.children_system:.4g}")
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
