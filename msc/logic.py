"""Logic bench: msc_logic in Icarus through cocotb, with the loop model closing both loops around it."""

import fcntl
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from msc.cocotb_runs import TESTS, run_shards, sources
from msc.sim import ROOT, BenchError

RESET_TEST = ROOT / "tests" / "rtl" / "tb_msc_logic_reset.sv"
T_REF_US = 2.5e-3
DIVIDES = range(14, 19)
LOCK_KINDS = ("lock", "boundary")


def folder():
    where = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / "logic"
    where.mkdir(parents=True, exist_ok=True)
    return where


# figures

def summary(records, names):
    """Bench figures from the case records; a case that left no record is an error."""
    by_name = {record["name"]: record for record in records}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise BenchError(f"cases left no record: {', '.join(missing)}")

    def passed(record):
        return all(check["passed"] for check in record["checks"]) and bool(record["checks"])

    failures = sum(not check["passed"] for name in names for check in by_name[name]["checks"])
    lock_cases = 0
    for n in DIVIDES:
        own = [by_name[name] for name in names if by_name[name]["kind"] == "lock" and by_name[name]["n"] == n
               and name.startswith(f"n{n}_")]
        lock_cases += bool(own) and all(passed(record) for record in own)
    unreachable = [by_name[name] for name in names if by_name[name]["kind"] == "unreachable"]
    flagged = bool(unreachable) and all(passed(record) for record in unreachable)
    times = [by_name[name]["figures"]["lock_cycles"] for name in names
             if by_name[name]["kind"] in LOCK_KINDS and "lock_cycles" in by_name[name]["figures"]]
    return {"failures": failures, "lock_cases": lock_cases, "cal_fail_flagged": int(flagged),
            "lock_time_worst_us": max(times) * T_REF_US if times else float("nan")}


def x_outputs(text):
    found = re.findall(r"^x_outputs = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} x_outputs lines, expected one")
    return int(found[0])


def case_line(record):
    missed = [check for check in record["checks"] if not check["passed"]]
    figures = record["figures"]
    parts = [f"case {record['name']}: {'MISS' if missed or not record['checks'] else 'pass'}"]
    if "lock_cycles" in figures:
        parts.append(f"lock {figures['lock_cycles']} cycles ({figures['lock_cycles'] * T_REF_US:.3f} us)")
    for key in ("lock_time_register", "band", "dac", "dac_target", "skew", "skew_null", "offset_ps", "room_below",
                "room_above", "room_pct", "skip_reads", "skip_spacing_min", "skew_step_spacing_min", "first_trial_counts",
                "freq_path", "state", "cause", "status_after", "dropped_after", "skew_walk_max", "skips_after",
                "dac_after", "dac_target_after", "new N: lock_cycles", "relock: lock_cycles"):
        if key in figures:
            parts.append(f"{key.replace(': ', ' ')} {figures[key]}")
    parts += [f"missed '{check['name']}' ({check['detail']})" for check in missed]
    return ", ".join(parts).replace(" = ", " ")


# runs

def reset_test(where, files):
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    image = where / "tb_msc_logic_reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "tb_msc_logic_reset", "-o", str(image), *map(str, files),
                            str(RESET_TEST)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the reset test does not build: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=where)
    (where / "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset test exited {done.returncode}")
    return x_outputs(done.stdout)


def cocotb_runs(where, files):
    # the cocotb runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from cases import cases
    from model.tables import TableError

    try:
        names = [case.name for case in cases()]
    except (TableError, ValueError) as error:
        raise BenchError(f"the cases cannot be built: {error}") from None
    found, problems = run_shards(where, files)
    return names, found, problems


def logic_bench(run=None, plot=None):
    where = folder()
    files = sources()

    # Two runs in one folder would delete each other's records, so the second one stops here.
    guard = open(where / "bench.lock", "w")
    try:
        fcntl.flock(guard, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise BenchError(f"another logic bench is running in {where}") from None
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    names, records, problems = cocotb_runs(where, files)

    by_name = {record["name"]: record for record in records}
    for name in names:
        print(case_line(by_name[name]) if name in by_name else f"case {name}: MISS, left no record")
    errors = list(problems)
    try:
        figures = summary(records, names)
    except BenchError as error:
        errors.append(str(error))
        figures = summary(records + [{"name": name, "kind": "missing", "n": 0, "checks": [], "figures": {}}
                                     for name in names if name not in by_name], names)
        figures["failures"] += len(names) - len(by_name)
    for key in ("failures", "lock_cases", "cal_fail_flagged"):
        print(f"{key} = {figures[key]}")
    print(f"lock_time_worst_us = {figures['lock_time_worst_us']:.4g}")
    try:
        print(f"x_outputs = {reset_test(where, files)}")
    except BenchError as error:
        errors.append(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"cpu_seconds = {cpu:.4g}")
    if errors:
        raise BenchError("; ".join(errors))
    return 0
