"""cocotb cases of the logic bench: the loop model closes both loops around msc_logic."""

import json
import os

import cocotb

from cases import STEP_PS, Case, cases
from model_cases import model_cases, parameters
from observe import freq_path, skip_read_moves, skew_moves, skips, spacing
from harness import CTRL, DIVIDE, ENABLE, LOCK_TIME, LOSS_CLEAR, RESTART, STATUS, Harness
from model.injection import injection_table, load_injection
from model.latch import Latch
from model.loop import Loop
from model.noise import LatchNoise
from model.ring import DAC_TOP, load_ring, ring_table
from model.trim import TrimPath

LOCK_LIMIT = 3000
LOCK_BUDGET = 1200
HOLD = 256
RESET_CYCLES = 4
RELEASE_CYCLES = 4
SKEW_TOLERANCE = 2
DAC_TOLERANCE = 3
STEP_ROOM = 0.005
STEP_SETTLE = 64
STEP_CYCLES = 8000
REFERENCE_STOP = 64
DIVIDED_STOP = 16
# CLK_REF edges after the first one that follows a period with no CLK_DIV edge: 4 of the
# watchdog's rule, 2 of its synchroniser and 2 of the loss and LOCKED registers
DIVIDED_LOSS_WITHIN = 8
LOSS_READ_AFTER = 4
LOSS_RESTART_WITHIN = 8
LATCH_NOISE = 0.2e-12
FORCE_AFTER = 8
TRACKING_BEFORE = 256
TRACKING_AFTER = 1024
# simulated time, well above the longest case (about 9000 reference cycles)
CASE_TIMEOUT_US = 100


class Record:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        return passed

    def save(self, harness):
        self.check("outputs known", not harness.unknown, ", ".join(sorted(harness.unknown)))
        path = os.environ.get("MSC_LOGIC_RECORDS")
        entry = {"name": self.case.name, "kind": self.case.kind, "n": self.case.n, "about": self.case.about,
                 "seed": self.case.seed, "checks": self.checks, "figures": self.figures}
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(entry) + "\n")
        if os.environ.get("MSC_LOGIC_TRACE"):
            trace(harness, os.path.join(os.environ["MSC_LOGIC_TRACE"], f"{self.case.name}.csv"))
        missed = [check["name"] for check in self.checks if not check["passed"]]
        assert not missed, f"{self.case.name}: {', '.join(missed)}"


def trace(harness, path):
    columns = ("cycle", "state", "locked", "fail", "band", "dac", "skew", "inj_en", "cp_en", "div_rst",
               "divided_edges", "ring_cycles", "early", "drift_ps", "offset_ps")
    with open(path, "w") as stream:
        stream.write(",".join(columns) + "\n")
        for period in harness.periods:
            drift = "" if period.drift is None else f"{period.drift * 1e12:.3f}"
            offset = "" if period.offset is None else f"{period.offset * 1e12:.3f}"
            values = (period.cycle, period.status.state, int(period.locked), int(period.fail), period.band, period.dac,
                      period.skew, int(period.inj_en), int(period.cp_en), int(period.div_rst), period.divided_edges,
                      period.ring_cycles, "" if period.early is None else int(period.early), drift, offset)
            stream.write(",".join(str(value) for value in values) + "\n")


def build_loop(case):
    # the model bench hands over its own tables and parameters of the corner
    settings = parameters()
    if settings:
        ring, injection = load_ring(settings["ring_table"]), load_injection(settings["injection_table"])
        trim, noise = TrimPath(settings["trim_gain_hz"], settings["trim_pole_hz"]), settings["latch_noise_s"]
    else:
        ring, injection = load_ring(ring_table("tt")), load_injection(injection_table("tt"))
        trim, noise = TrimPath(), LATCH_NOISE
    latch = Latch(step=STEP_PS * 1e-12, null_code=case.null_code)
    return Loop(ring, injection, latch, trim, LatchNoise(noise, case.seed),
                ring_phase=case.ring_phase, divider_start=case.divider_start, scale=case.scale)


async def power_on(dut, case):
    """rst_n low for RESET_CYCLES, then released; the sequencer starts on its own with N = 16."""
    harness = Harness(dut, build_loop(case))
    harness.n = case.n
    await harness.begin()
    harness.release_cycle = RESET_CYCLES
    for _ in range(RESET_CYCLES + RELEASE_CYCLES):
        await harness.step()
    return harness


async def start(dut, case):
    harness = await power_on(dut, case)
    if case.n != 16:
        harness.write(DIVIDE, case.n)
    if not case.background:
        harness.write(CTRL, ENABLE | RESTART)
    return harness


async def until_locked(harness, limit, record, forced=0):
    """Run until LOCKED; returns the cycle of its first period, or None."""
    first = harness.cycle
    entered = None
    while harness.cycle - first < limit:
        period = await harness.step()
        if forced and period.status.state == "FREQ":
            if entered is None:
                entered = period.cycle
                record.figures["first_trial_counts"] = round(count_error(harness, period), 2)
            elif period.cycle == entered + FORCE_AFTER:
                harness.forced_count = forced
                record.figures["forced_at"] = period.cycle
                forced = 0
        if period.locked:
            return period.cycle
        if period.fail:
            return None
    return None


def count_error(harness, period):
    """Detuning of the free-running ring at the period's codes, in counts of a 64-cycle window."""
    loop = harness.loop
    frequency = loop.scale * loop.ring.free_running(period.band, period.dac)
    target = harness.n * 400e6
    return (frequency - target) / target * harness.n * 64 / 8


async def locked_checks(harness, record, n, since, label=""):
    """Lock from `since` within the budget, then HOLD cycles with the model's checks."""
    case = record.case
    locked_at = await until_locked(harness, LOCK_LIMIT, record, case.forced_count)
    if not record.check(f"{label}locked", locked_at is not None,
                        f"state {harness.periods[-1].status.state} after {harness.cycle - since} cycles"):
        return False
    cycles = locked_at + 1 - since
    record.figures[f"{label}lock_cycles"] = cycles
    record.check(f"{label}lock within {LOCK_BUDGET} cycles", cycles <= LOCK_BUDGET, f"{cycles} cycles")

    harness.read_register(LOCK_TIME, f"{label}lock_time_register")
    held = []
    for _ in range(HOLD):
        held.append(await harness.step())
    record.figures[f"{label}lock_time_register"] = harness.results.get(f"{label}lock_time_register")
    last = held[-1]
    loop = harness.loop
    offset = loop.latch.detector_offset(last.skew)
    target = loop.target_code(last.band, n, last.skew)
    room = min(last.dac, DAC_TOP - last.dac) * loop.ring.lsb(last.band) * loop.scale / (n * 400e6)
    record.figures.update({
        f"{label}band": last.band, f"{label}dac": last.dac, f"{label}dac_target": round(target, 2),
        f"{label}skew": last.skew, f"{label}skew_null": round(loop.latch.null(), 2),
        f"{label}offset_ps": round(offset * 1e12, 3), f"{label}room_below": last.dac,
        f"{label}room_above": DAC_TOP - last.dac, f"{label}room_pct": round(100 * room, 3)})
    record.check(f"{label}LOCKED held", all(period.locked for period in held))
    record.check(f"{label}no FAIL", not any(period.fail for period in held))
    counts = sorted({period.ring_cycles for period in held})
    record.check(f"{label}{n} ring cycles a period", counts == [n], f"counts {counts}")
    record.check(f"{label}|s| within {SKEW_TOLERANCE} steps", abs(offset) <= SKEW_TOLERANCE * loop.latch.step,
                 f"s = {offset * 1e12:.3f} ps, SKEW {last.skew}, null {loop.latch.null():.1f}")
    record.check(f"{label}DAC within {DAC_TOLERANCE} LSB of target", abs(last.dac - target) <= DAC_TOLERANCE,
                 f"DAC {last.dac}, target {target:.2f}")
    moved, taken = skip_read_moves(harness.periods[since:])
    record.figures[f"{label}skip_reads"] = taken
    record.check(f"{label}DAC held at every skip read", taken > 0 and moved == 0, f"moved at {moved} of {taken}")
    return True


# case kinds

async def lock_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    await locked_checks(harness, record, case.n, RESET_CYCLES)
    record.figures["skip_spacing_min"] = spacing(skips(harness.periods))
    record.figures["skew_step_spacing_min"] = skew_moves(harness.periods)
    if case.forced_count:
        record.figures["freq_path"] = freq_path(harness.periods)
        record.check("count forced in FREQ", "forced_at" in record.figures)
    return harness, record


async def boundary_case(dut, case):
    harness, record = await lock_case(dut, case)
    record.check(f"DAC room of {100 * STEP_ROOM:g}% both ways", record.figures.get("room_pct", 0) >= 100 * STEP_ROOM,
                 f"{record.figures.get('room_below')} codes below, {record.figures.get('room_above')} above")
    return harness, record


async def unreachable_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    locked = await until_locked(harness, LOCK_LIMIT, record)
    last = harness.periods[-1]
    record.figures.update({"state": last.status.state, "cause": last.status.cause, "band": last.band,
                           "dac": last.dac, "cycles": harness.cycle - RESET_CYCLES})
    record.check("never LOCKED", locked is None)
    record.check("FAIL", last.fail and last.status.fail, f"state {last.status.state}")
    record.check("cause band or DAC rail", last.status.cause in (1, 2), f"cause {last.status.cause}")
    return harness, record


async def skew_rail_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    locked = await until_locked(harness, LOCK_LIMIT, record)
    last = harness.periods[-1]
    record.figures.update({"state": last.status.state, "cause": last.status.cause, "skew": last.skew,
                           "cycles": harness.cycle - RESET_CYCLES})
    record.check("never LOCKED", locked is None)
    record.check("FAIL", last.fail, f"state {last.status.state}")
    record.check("cause SKEW rail", last.status.cause == 3, f"cause {last.status.cause}")
    record.check("SKEW on a rail", last.skew in (0, 255), f"SKEW {last.skew}")
    return harness, record


async def reference_stop_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    if not await locked_checks(harness, record, case.n, RESET_CYCLES):
        return harness, record
    harness.reference_running = False
    stopped = [await harness.step() for _ in range(REFERENCE_STOP)]
    record.check("LOCKED dropped while CLK_REF is stopped", not stopped[-1].locked)
    harness.reference_running = True
    await loss_checks(harness, record, "CLK_REF", 11)
    return harness, record


async def loss_checks(harness, record, clock, bit):
    """After a loss: LOCKED stays low until the sequence restarts, STATUS holds the cause, and lock returns."""
    resumed = []
    while len(resumed) < LOSS_READ_AFTER or resumed[-1].status.state not in ("RESET", "BAND", "FAIL"):
        resumed.append(await harness.step())
        if len(resumed) > LOSS_RESTART_WITHIN:
            break
    record.check("LOCKED low until the restart", not any(period.locked for period in resumed),
                 " ".join(f"{period.status.state}/{int(period.locked)}" for period in resumed))
    record.check(f"restart within {LOSS_RESTART_WITHIN} cycles", resumed[-1].status.state in ("RESET", "BAND"),
                 f"state {resumed[-1].status.state}")
    harness.read_register(STATUS, "status")
    for _ in range(2):
        await harness.step()
    word = harness.results.get("status", 0)
    record.figures["status_after"] = hex(word)
    record.check(f"loss flagged with the {clock} cause", word >> 8 & 1 and word >> bit & 1, f"STATUS {word:#06x}")
    harness.write(STATUS, LOSS_CLEAR)
    await locked_checks(harness, record, harness.n, harness.cycle, "relock: ")


async def divided_stop_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    if not await locked_checks(harness, record, case.n, RESET_CYCLES):
        return harness, record
    harness.divided_running = False
    stopped = [await harness.step() for _ in range(DIVIDED_STOP)]
    dropped = next((index for index, period in enumerate(stopped) if not period.locked), None)
    record.figures["dropped_after"] = dropped
    record.check(f"LOCKED dropped within {DIVIDED_LOSS_WITHIN} cycles", dropped is not None
                 and dropped <= DIVIDED_LOSS_WITHIN, f"after {dropped}")
    harness.divided_running = True
    await loss_checks(harness, record, "CLK_DIV", 12)
    return harness, record


async def step_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    if not await locked_checks(harness, record, case.n, RESET_CYCLES):
        return harness, record
    for _ in range(STEP_SETTLE):
        await harness.step()
    harness.loop.scale *= 1 + case.step
    after = [await harness.step() for _ in range(STEP_CYCLES)]
    null = harness.loop.latch.null()
    walk = max(abs(period.skew - null) for period in after)
    last = after[-1]
    target = harness.loop.target_code(last.band, case.n, last.skew)
    record.figures.update({"skew_walk_max": round(walk, 2), "dac_after": last.dac, "dac_target_after": round(target, 2),
                           "skips_after": len(skips(after))})
    record.check("LOCKED held through the step", all(period.locked for period in after))
    record.check("no loss", not any(period.status.loss for period in after))
    record.check(f"{case.n} ring cycles a period", all(period.ring_cycles == case.n for period in after))
    if case.background:
        record.check(f"SKEW within {SKEW_TOLERANCE} codes of the null", walk <= SKEW_TOLERANCE,
                     f"largest distance {walk:.2f} codes")
    record.check(f"DAC within {DAC_TOLERANCE} LSB of the new target", abs(last.dac - target) <= DAC_TOLERANCE,
                 f"DAC {last.dac}, target {target:.2f}")
    return harness, record


async def tracking_case(dut, case):
    """Drift at each edge before and after a small step of the free-running frequency, in lock.

    The edge after a skipped pulse reads two periods of drift, so it is left out (None).
    """
    record = Record(case)
    harness = await start(dut, case)
    if not await locked_checks(harness, record, case.n, RESET_CYCLES):
        return harness, record
    for _ in range(STEP_SETTLE):
        await harness.step()
    before = [await harness.step() for _ in range(TRACKING_BEFORE)]
    harness.loop.scale *= 1 + case.step
    after = [await harness.step() for _ in range(TRACKING_AFTER)]

    def drifts(periods, previous):
        found = []
        for period in periods:
            found.append(round(period.drift * 1e12, 5) if previous.inj_en else None)
            previous = period
        return found

    record.figures["drift_before_ps"] = drifts(before, harness.periods[-len(before) - len(after) - 1])
    record.figures["drift_after_ps"] = drifts(after, before[-1])
    record.check("LOCKED held through the step", all(period.locked for period in before + after))
    record.check(f"{case.n} ring cycles a period", all(period.ring_cycles == case.n for period in after))
    return harness, record


async def write_n_case(dut, case):
    record = Record(case)
    harness = await start(dut, case)
    if not await locked_checks(harness, record, case.n, RESET_CYCLES):
        return harness, record
    written = harness.cycle
    harness.write(DIVIDE, case.new_n)
    harness.n = case.new_n
    restarted = [await harness.step() for _ in range(4)]
    record.check("restart on the write", any(period.status.state == "RESET" for period in restarted),
                 " ".join(period.status.state for period in restarted))
    await locked_checks(harness, record, case.new_n, written, "new N: ")
    return harness, record


KINDS = {"lock": lock_case, "boundary": boundary_case, "unreachable": unreachable_case, "skew_rail": skew_rail_case,
         "reference_stop": reference_stop_case, "divided_stop": divided_stop_case, "step": step_case,
         "write_n": write_n_case, "tracking": tracking_case}


def selected():
    shard, shards = (int(part) for part in os.environ.get("MSC_LOGIC_SHARD", "0/1").split("/"))
    chosen = os.environ.get("MSC_LOGIC_CASES")
    settings = parameters()
    built = model_cases(settings) if settings else cases()
    everything = [case for case in built if not chosen or case.name in chosen.split(",")]
    return everything[shard::shards]


def register(case: Case):
    async def run(dut):
        harness, record = await KINDS[case.kind](dut, case)
        record.save(harness)

    run.__name__ = run.__qualname__ = case.name
    return cocotb.test(name=case.name, timeout_time=CASE_TIMEOUT_US, timeout_unit="us")(run)


for _case in selected():
    globals()[f"case_{_case.name}"] = register(_case)
