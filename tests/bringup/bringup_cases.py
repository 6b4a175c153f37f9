"""cocotb cases of the C bring-up code, driving msc_logic with the loop model around it."""

import ctypes
import json
import os

import cocotb
from cocotb.task import bridge

from cases import cases
from harness import (BAND, BAND_SET, COUNT, CTRL, DAC, DAC_SET, DIVIDE, FRACTION, LOCK_TIME, OS, SKEW, SKEW_SET,
                     STATUS, Harness)
from logic_cases import RESET_CYCLES, build_loop, power_on
from msc_bringup import Bringup, Error, Status, load
from sim_bus import FaultyBus, SimBus

NAMES = ("CTRL", "DIVIDE", "BAND_SET", "DAC_SET", "SKEW_SET", "OS", "STATUS", "BAND", "DAC", "FRACTION", "SKEW",
         "COUNT", "LOCK_TIME")
RESET_VALUES = {CTRL: 0b000111, DIVIDE: 16, BAND_SET: 8, DAC_SET: 96, SKEW_SET: 128, OS: 16}
# a write captured on either of the two CLK_REF edges after rst_n rises is lost
LOST_AFTER_RELEASE = 2
IDLE, FREQ, LOCK, FAIL = 0, 3, 6, 7
FREQUENCY_JUMP = 0.10
LOSS_DIVIDED = 1 << 3

# polls of STATUS: 16 cycles apart, so 100 polls span well over the 1200-cycle budget
POLL_INTERVAL = 16
POLL_LIMIT = 100
SHORT_POLLS = 4
HOLD = 64
# three background skips at one in 256 cycles
BACKGROUND_WATCH = 768
DIVIDED_STOP = 16
DIVIDED_RESUME = 64
CASE_TIMEOUT_US = 60

# over every case run: registers read by the C code and found equal to a view of their own,
# registers it wrote, and the codes its calls returned
checked_registers = set()
written_registers = set()
returned = set()


class TracedBringup(Bringup):
    def _call(self, name, *arguments):
        code = super()._call(name, *arguments)
        returned.add(code)
        return code


class Record:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        return passed

    def expect(self, name, found, wanted):
        return self.check(name, found == wanted, f"{found!r}, expected {wanted!r}")

    def save(self):
        path = os.environ.get("MSC_BRINGUP_RECORDS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps({"name": self.name, "checks": self.checks, "figures": self.figures}) + "\n")
        missed = [f"{check['name']} ({check['detail']})" for check in self.checks if not check["passed"]]
        assert self.checks and not missed, f"{self.name}: {'; '.join(missed)}"


def logic_case(name):
    return next(case for case in cases() if case.name == name)


async def run(function, *arguments):
    """function(*arguments) in a bridge thread, so its C calls can await the simulation."""
    return await bridge(function)(*arguments)


def verify_reads(harness, bus, record):
    """Every read of the C code against a view of its own: the shadow of the writes, the outputs or
    the internal nets at the moment rdata was taken."""
    shadow = dict(RESET_VALUES)
    missed = []
    for access in bus.accesses:
        if access.kind == "write":
            written_registers.add(access.address)
            kept = access.cycle >= harness.release_cycle + LOST_AFTER_RELEASE
            if access.address in shadow and kept:
                shadow[access.address] = access.value
            continue
        if access.kind != "read":
            continue
        period = harness.periods[access.cycle]
        sampled = access.sampled
        if sampled["rdata"] != access.value:
            missed.append(f"{NAMES[access.address]} read {access.value:#x} but rdata was {sampled['rdata']:#x}")
            continue
        views = {
            STATUS: (access.value & 0x37, sampled["state"] | period.locked << 4 | period.fail << 5),
            BAND: (access.value, period.band),
            DAC: (access.value, period.dac),
            SKEW: (access.value, period.skew),
            FRACTION: (access.value, sampled["fraction"]),
            COUNT: (access.value, sampled["last_count"]),
            LOCK_TIME: (access.value, sampled["lock_time"]),
        }
        found, wanted = views.get(access.address, (access.value, shadow.get(access.address)))
        if found == wanted:
            checked_registers.add(access.address)
        else:
            missed.append(f"{NAMES[access.address]} read {found:#x} at cycle {access.cycle}, view {wanted:#x}")
    record.check("every read matches its view", not missed, "; ".join(missed[:4]))
    record.figures["reads"] = len(bus.reads())
    record.figures["writes"] = len(bus.writes())


# cases

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def error_names(dut):
    """Names and FAIL causes of the error codes, and the argument checks, with no bus cycle."""
    record = Record("error_names")
    library = load()
    for error in Error:
        wanted = "MSC_OK" if error is Error.OK else f"MSC_ERROR_{error.name}"
        record.expect(f"name of {error.name}", library.msc_error_name(error).decode(), wanted)
        cause = error - Error.FAIL if Error.FAIL <= error <= Error.FAIL_SKEW_RAIL else 0
        record.expect(f"cause of {error.name}", library.msc_fail_cause(error), cause)
    for code in (-1, 9, 15, 20, 99):
        record.expect(f"name of {code}", library.msc_error_name(code).decode(), "unknown")

    for name, arguments in (("msc_reset", ()), ("msc_set_divide", (16,)), ("msc_set_offset_trim", (16,)),
                            ("msc_start", (True, True)), ("msc_wait_locked", (10, 16)),
                            ("msc_read_status", (ctypes.byref(Status()),)), ("msc_read_codes", (None,)),
                            ("msc_take_loss", (None,)), ("msc_set_background", (True,)), ("msc_set_manual", (None,))):
        record.expect(f"{name} without a bus", getattr(library, name)(None, *arguments), Error.ARGUMENT)

    class Untouched:
        accesses = 0

        def read(self, address):
            self.accesses += 1
            return 0

        def write(self, address, value):
            self.accesses += 1

        def wait(self, cycles):
            self.accesses += 1

    bus = Untouched()
    bringup = TracedBringup(bus, library)
    record.expect("wait_locked with no poll", bringup.wait_locked(0, POLL_INTERVAL), Error.ARGUMENT)
    record.expect("read_status into nothing", Error(library.msc_read_status(ctypes.byref(bringup.callbacks), None)),
                  Error.ARGUMENT)
    record.expect("read_codes into nothing", Error(library.msc_read_codes(ctypes.byref(bringup.callbacks), None)),
                  Error.ARGUMENT)
    record.expect("take_loss into nothing", Error(library.msc_take_loss(ctypes.byref(bringup.callbacks), None)),
                  Error.ARGUMENT)
    record.expect("set_manual from nothing", Error(library.msc_set_manual(ctypes.byref(bringup.callbacks), None)),
                  Error.ARGUMENT)
    record.expect("bus accesses", bus.accesses, 0)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def write_lost_after_reset(dut):
    """A DIVIDE write on the edge after rst_n rises is lost, and the C code reports it."""
    record = Record("write_lost_after_reset")
    harness = Harness(dut, build_loop(logic_case("n16_spread0")))
    await harness.begin()
    harness.release_cycle = RESET_CYCLES
    for _ in range(RESET_CYCLES):
        await harness.step()
    bus = SimBus(harness)
    bringup = TracedBringup(bus)

    def calls():
        return bringup.set_divide(15), bringup.set_divide(15)

    early, later = await run(calls)
    record.expect("write in the reset release", early, Error.READBACK)
    record.expect("DIVIDE read back", bus.reads(DIVIDE)[0].value, RESET_VALUES[DIVIDE])
    record.expect("write after it", later, Error.OK)
    verify_reads(harness, bus, record)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def start_up(dut):
    """Reset, range checks, N = 18, a poll that times out, lock, codes and the background bit."""
    record = Record("start_up")
    case = logic_case("n18_spread3")
    harness = await power_on(dut, case)
    bus = SimBus(harness)
    bringup = TracedBringup(bus)
    results = {}

    def calls():
        results["reset"] = bringup.reset()
        results["status after reset"] = bringup.read_status()
        results["codes after reset"] = bringup.read_codes()
        mark = len(bus.accesses)
        results["N 13"] = bringup.set_divide(13)
        results["N 19"] = bringup.set_divide(19)
        results["N 48"] = bringup.set_divide(48)
        results["trim 32"] = bringup.set_offset_trim(32)
        results["refused writes"] = len(bus.accesses) - mark
        results["trim 19"] = bringup.set_offset_trim(19)
        results["N 18"] = bringup.set_divide(18)
        results["start"] = bringup.start(background=False, restart_on_loss=True)
        results["short poll"] = bringup.wait_locked(SHORT_POLLS, POLL_INTERVAL)
        results["poll"] = bringup.wait_locked(POLL_LIMIT, POLL_INTERVAL)
        results["locked cycle"] = harness.cycle
        bus.wait(HOLD)
        results["codes"] = bringup.read_codes()
        results["status"] = bringup.read_status()
        results["background on"] = bringup.set_background(True)
        results["on from"] = harness.cycle
        bus.wait(BACKGROUND_WATCH)
        results["background off"] = bringup.set_background(False)
        results["off from"] = harness.cycle
        bus.wait(BACKGROUND_WATCH)
        results["status at end"] = bringup.read_status()

    await run(calls)

    record.expect("reset", results["reset"], Error.OK)
    error, status = results["status after reset"]
    record.expect("state after reset", (error, status.state), (Error.OK, IDLE))
    error, codes = results["codes after reset"]
    record.expect("codes in IDLE", (error, codes.band, codes.dac, codes.fraction, codes.skew),
                  (Error.OK, 8, 96, 128, 128))
    for key in ("N 13", "N 19", "N 48"):
        record.expect(f"{key} refused", results[key], Error.DIVIDE_RANGE)
    record.expect("trim 32 refused", results["trim 32"], Error.CODE_RANGE)
    record.expect("no bus access for a refused value", results["refused writes"], 0)
    record.expect("trim 19", results["trim 19"], Error.OK)
    record.expect("OS output", harness.last["os"], 19)
    record.expect("N 18", results["N 18"], Error.OK)
    record.expect("start", results["start"], Error.OK)
    record.expect("poll of 4 times out", results["short poll"], Error.TIMEOUT)
    record.expect("poll to lock", results["poll"], Error.OK)

    written = [access for access in bus.writes(CTRL) if access.value & 1][0].cycle
    first_locked = next(period.cycle for period in harness.periods[written:] if period.locked)
    record.figures["lock_cycles"] = first_locked + 1 - written
    record.figures["polled_cycles"] = results["locked cycle"] - written
    held = harness.periods[results["locked cycle"]:results["locked cycle"] + HOLD]
    record.check("LOCKED held", all(period.locked for period in held))
    record.expect("ring cycles a period", sorted({period.ring_cycles for period in held}), [18])

    error, codes = results["codes"]
    record.expect("codes read", error, Error.OK)
    record.figures.update({"band": codes.band, "dac": codes.dac, "fraction": codes.fraction, "skew": codes.skew,
                           "count": codes.count, "lock_time": codes.lock_time})
    # The CTRL write is taken on the edge after it is issued and RESET starts one edge later.
    record.figures["lock_time_bench"] = first_locked - written - 2
    record.check("LOCK_TIME against the bench's count", codes.lock_time == first_locked - written - 2,
                 f"LOCK_TIME {codes.lock_time}, CTRL written in period {written}, LOCKED in {first_locked}")
    error, status = results["status"]
    record.expect("status in lock", (error, status.state, status.locked, status.fail, status.loss),
                  (Error.OK, LOCK, True, False, False))
    record.expect("background on", results["background on"], Error.OK)
    record.expect("background off", results["background off"], Error.OK)
    for label, first in (("on", results["on from"]), ("off", results["off from"])):
        watched = harness.periods[first:first + BACKGROUND_WATCH]
        record.figures[f"skips_background_{label}"] = sum(not period.inj_en for period in watched)
    record.check("skips with the background bit on", record.figures["skips_background_on"] >= 2)
    record.expect("skips with the background bit off", record.figures["skips_background_off"], 0)
    record.figures["skips_before"] = sum(not period.inj_en for period in held)
    ctrl_writes = [access.value for access in bus.writes(CTRL)]
    record.expect("CTRL writes", ctrl_writes, [0b000, 0b101, 0b111, 0b101])
    error, status = results["status at end"]
    record.expect("still locked", (error, status.state, status.locked), (Error.OK, LOCK, True))
    verify_reads(harness, bus, record)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def manual_mode(dut):
    """Codes out of range are refused, and the manual codes reach the outputs with the sequencer in IDLE."""
    record = Record("manual_mode")
    harness = await power_on(dut, logic_case("n16_spread0"))
    bus = SimBus(harness)
    bringup = TracedBringup(bus)
    results = {}

    def calls():
        mark = len(bus.accesses)
        results["band 16"] = bringup.set_manual(16, 100, 100)
        results["DAC 512"] = bringup.set_manual(5, 512, 100)
        results["SKEW 256"] = bringup.set_manual(5, 100, 256)
        results["refused accesses"] = len(bus.accesses) - mark
        results["manual"] = bringup.set_manual(5, 300, 77, inject=True, pump=False)
        bus.wait(8)
        results["codes"] = bringup.read_codes()
        results["status"] = bringup.read_status()
        results["manual pump"] = bringup.set_manual(11, 17, 200, inject=False, pump=True)
        bus.wait(8)
        results["codes pump"] = bringup.read_codes()
        results["reset"] = bringup.reset()
        bus.wait(8)
        results["codes after reset"] = bringup.read_codes()

    await run(calls)
    for key in ("band 16", "DAC 512", "SKEW 256"):
        record.expect(f"{key} refused", results[key], Error.CODE_RANGE)
    record.expect("no bus access for a refused code", results["refused accesses"], 0)
    record.expect("manual", results["manual"], Error.OK)
    error, codes = results["codes"]
    record.expect("codes read in manual", (error, codes.band, codes.dac, codes.skew), (Error.OK, 5, 300, 77))
    error, status = results["status"]
    record.expect("IDLE in manual", (error, status.state), (Error.OK, IDLE))
    record.expect("manual pump", results["manual pump"], Error.OK)
    error, codes = results["codes pump"]
    record.expect("codes read in manual, second set", (error, codes.band, codes.dac, codes.skew),
                  (Error.OK, 11, 17, 200))
    record.expect("reset", results["reset"], Error.OK)
    error, codes = results["codes after reset"]
    record.expect("codes after reset", (error, codes.band, codes.dac, codes.skew), (Error.OK, 8, 96, 128))

    # outputs in the periods just before each read of the codes
    first, second = (access.cycle for access in bus.reads(BAND)[:2])
    period = harness.periods[first]
    record.expect("outputs in manual", (period.band, period.dac, period.skew, period.inj_en, period.cp_en),
                  (5, 300, 77, True, False))
    record.check("bias on and divider running in manual", harness.periods[first].divided_edges > 0)
    period = harness.periods[second]
    record.expect("outputs in manual, second set", (period.band, period.dac, period.skew, period.inj_en,
                                                    period.cp_en), (11, 17, 200, False, True))
    record.expect("CTRL writes", [access.value for access in bus.writes(CTRL)],
                  [0b011110, 0b101110, 0b000000])
    verify_reads(harness, bus, record)
    record.save()


async def fail_case(dut, name, wanted, case=None, watch=None):
    """Calibration that cannot succeed ends in FAIL with its cause, and a start leaves FAIL."""
    record = Record(name)
    case = case or logic_case(name)
    harness = await power_on(dut, case)
    bus = SimBus(harness, watch)
    bringup = TracedBringup(bus)
    results = {}

    def calls():
        results["reset"] = bringup.reset()
        results["N"] = bringup.set_divide(case.n)
        results["start"] = bringup.start()
        results["poll"] = bringup.wait_locked(POLL_LIMIT, POLL_INTERVAL)
        results["status"] = bringup.read_status()
        results["codes"] = bringup.read_codes()
        results["restart"] = bringup.start()
        results["status after restart"] = bringup.read_status()
        results["reset at end"] = bringup.reset()

    await run(calls)
    record.expect("reset", results["reset"], Error.OK)
    record.expect("N", results["N"], Error.OK)
    record.expect("start", results["start"], Error.OK)
    error = results["poll"]
    record.figures["error"] = error.name
    record.check("poll ends in FAIL", error in wanted, f"{error.name}, expected {' or '.join(w.name for w in wanted)}")
    status_error, status = results["status"]
    record.expect("state FAIL", (status_error, status.state, status.fail, status.locked), (Error.OK, FAIL, True, False))
    record.expect("cause in the error code", bringup.fail_cause(error), status.cause)
    last = [access for access in bus.reads(STATUS) if access.cycle < bus.reads(BAND)[0].cycle][-1]
    record.check("FAIL output asserted", harness.periods[last.cycle].fail)
    error, codes = results["codes"]
    record.figures.update({"cause": status.cause, "band": codes.band, "dac": codes.dac, "skew": codes.skew})
    record.expect("restart from FAIL", results["restart"], Error.OK)
    error, status = results["status after restart"]
    record.check("FAIL left", error == Error.OK and status.state not in (IDLE, FAIL) and not status.fail,
                 f"state {status.state}")
    record.expect("reset at end", results["reset at end"], Error.OK)
    verify_reads(harness, bus, record)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def unreachable_slow(dut):
    await fail_case(dut, "unreachable_slow", (Error.FAIL_BAND_RAIL, Error.FAIL_DAC_RAIL))


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def unreachable_fast(dut):
    await fail_case(dut, "unreachable_fast", (Error.FAIL_BAND_RAIL, Error.FAIL_DAC_RAIL))


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def skew_rail(dut):
    await fail_case(dut, "skew_rail", (Error.FAIL_SKEW_RAIL,))


async def loss_case(dut, name, restart_on_loss):
    """CLK_DIV stops in lock: the flag cannot be cleared while the loss goes on, then is read and cleared."""
    record = Record(name)
    harness = await power_on(dut, logic_case("divided_stop"))
    bus = SimBus(harness)
    bringup = TracedBringup(bus)
    results = {}

    def locked():
        results["reset"] = bringup.reset()
        results["start"] = bringup.start(background=True, restart_on_loss=restart_on_loss)
        results["poll"] = bringup.wait_locked(POLL_LIMIT, POLL_INTERVAL)
        results["no loss"] = bringup.take_loss()

    def stopped():
        results["while stopped"] = bringup.take_loss()

    def resumed():
        results["after"] = bringup.take_loss()
        results["after clear"] = bringup.take_loss()
        results["status"] = bringup.read_status()
        results["relock"] = bringup.wait_locked(POLL_LIMIT, POLL_INTERVAL)

    await run(locked)
    stopped_at = harness.cycle
    harness.divided_running = False
    for _ in range(DIVIDED_STOP):
        await harness.step()
    await run(stopped)
    harness.divided_running = True
    for _ in range(DIVIDED_RESUME):
        await harness.step()
    await run(resumed)

    record.expect("reset", results["reset"], Error.OK)
    record.expect("start", results["start"], Error.OK)
    record.expect("lock", results["poll"], Error.OK)
    record.expect("no loss in lock", results["no loss"], (Error.OK, 0))
    error, causes = results["while stopped"]
    record.figures["causes_while_stopped"] = hex(causes)
    record.check("CLK_DIV cause while stopped", causes & LOSS_DIVIDED, hex(causes))
    error_after, causes_after = results["after"]
    record.figures["causes_after"] = hex(causes_after)
    record.expect("clear after CLK_DIV resumes", error_after, Error.OK)
    if restart_on_loss:
        # the sequence starts again from RESET, where no loss is flagged, so the clear holds at once
        record.expect("clear while CLK_DIV is stopped", error, Error.OK)
    else:
        record.expect("clear while CLK_DIV is stopped", error, Error.LOSS_ACTIVE)
        record.check("a cause after CLK_DIV resumes", causes_after != 0, hex(causes_after))
    record.expect("flag cleared", results["after clear"], (Error.OK, 0))
    error, status = results["status"]
    record.figures["state_after"] = status.state
    record.expect("relock", results["relock"], Error.OK)
    after_stop = harness.periods[stopped_at:]
    unlocked = max(period.cycle for period in after_stop if not period.locked)
    record.figures["unlocked_cycles"] = unlocked + 1 - stopped_at
    clears = [access for access in bus.writes(STATUS)]
    record.check("STATUS written with bit 8", clears and all(access.value == 1 << 8 for access in clears))
    verify_reads(harness, bus, record)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def loss_restart(dut):
    await loss_case(dut, "loss_restart", True)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def loss_held(dut):
    await loss_case(dut, "loss_held", False)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def frequency_jump(dut):
    """The ring runs 10% faster from the start of FREQ, so the DAC search ends on a rail in a middle band."""
    jumped = []

    def watch(harness, period):
        if not jumped and int(harness.dut.state.value) == FREQ:
            harness.loop.scale *= 1 + FREQUENCY_JUMP
            jumped.append(period.cycle)

    await fail_case(dut, "frequency_jump", (Error.FAIL_DAC_RAIL,), logic_case("n16_spread3"), watch)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def bus_faults(dut):
    """A failed access, and STATUS[3:0] stuck, between the C code and the register bus."""
    record = Record("bus_faults")
    harness = await power_on(dut, logic_case("n16_spread0"))
    bus = SimBus(harness)
    results = {}

    def calls():
        results["failed access"] = TracedBringup(FaultyBus(bus, fail_at=3)).reset()
        results["accesses before the failure"] = len(bus.accesses)
        results["reset stuck in LOCK"] = TracedBringup(FaultyBus(bus, state_stuck=LOCK)).reset()
        results["reset"] = TracedBringup(bus).reset()
        results["start stuck in IDLE"] = TracedBringup(FaultyBus(bus, state_stuck=IDLE)).start()
        results["manual stuck in LOCK"] = TracedBringup(FaultyBus(bus, state_stuck=LOCK)).set_manual(8, 96, 128)
        results["reset at end"] = TracedBringup(bus).reset()

    await run(calls)
    record.expect("failed access", results["failed access"], Error.BUS)
    record.expect("no access after the failed one", results["accesses before the failure"], 2)
    record.expect("reset with STATUS stuck in LOCK", results["reset stuck in LOCK"], Error.STATE)
    record.expect("reset", results["reset"], Error.OK)
    record.expect("start with STATUS stuck in IDLE", results["start stuck in IDLE"], Error.STATE)
    record.expect("manual with STATUS stuck in LOCK", results["manual stuck in LOCK"], Error.STATE)
    record.expect("reset at end", results["reset at end"], Error.OK)
    verify_reads(harness, bus, record)
    record.save()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def coverage(dut):
    """Every register checked through the C code, and every error code returned, over the cases before."""
    record = Record("coverage")
    missing = [NAMES[address] for address in range(len(NAMES)) if address not in checked_registers]
    record.check("every register read and checked", not missing, ", ".join(missing))
    unwritten = [NAMES[address] for address in RESET_VALUES if address not in written_registers]
    record.check("every writable register written", not unwritten, ", ".join(unwritten))
    record.check("STATUS written (loss clear)", STATUS in written_registers)
    # FAIL with cause 0 is never set by the logic, only named
    absent = [error.name for error in Error if error not in returned and error is not Error.FAIL]
    record.check("every error code returned", not absent, ", ".join(absent))
    record.figures["codes_returned"] = len(returned)
    record.save()
