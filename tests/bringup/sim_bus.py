"""Register access for the C bring-up code through the logic bench's harness, one bus cycle an access."""

import dataclasses

from cocotb.task import resume

from msc_bringup import BusError

# internal nets sampled at the end of the period in which a read takes rdata
SAMPLED = ("rdata", "fraction", "last_count", "lock_time", "state")


@dataclasses.dataclass
class Access:
    kind: str
    address: int
    value: int
    cycle: int
    sampled: dict = None


class SimBus:
    """read, write and wait as blocking calls for a bridge thread, each awaiting the harness's periods.

    A read is issued in one period, takes rdata at that period's end and completes in the next one,
    so it costs two reference cycles, and so does a write.
    """

    def __init__(self, harness, watch=None):
        self.harness = harness
        self.watch = watch
        self.accesses = []
        self.read = resume(self._read)
        self.write = resume(self._write)
        self.wait = resume(self._wait)

    async def _step(self):
        period = await self.harness.step()
        if self.watch:
            self.watch(self.harness, period)

    async def _finish(self):
        while self.harness.operation is not None or self.harness.operations:
            await self._step()

    async def _read(self, address):
        harness = self.harness
        await self._finish()
        key = ("bringup", len(self.accesses))
        cycle = harness.cycle
        harness.read_register(address, key)
        await self._step()
        sampled = {name: int(getattr(harness.dut, name).value) for name in SAMPLED}
        await self._finish()
        value = harness.results.pop(key)
        self.accesses.append(Access("read", address, value, cycle, sampled))
        return value

    async def _write(self, address, value):
        await self._finish()
        self.accesses.append(Access("write", address, value, self.harness.cycle))
        self.harness.write(address, value)
        await self._finish()

    async def _wait(self, cycles):
        self.accesses.append(Access("wait", 0, cycles, self.harness.cycle))
        for _ in range(cycles):
            await self._step()

    # what the C code did

    def writes(self, address=None, since=0):
        return [access for access in self.accesses[since:]
                if access.kind == "write" and (address is None or access.address == address)]

    def reads(self, address=None, since=0):
        return [access for access in self.accesses[since:]
                if access.kind == "read" and (address is None or access.address == address)]


class FaultyBus:
    """A SimBus with one fault: a failed access, or STATUS[3:0] stuck at a value."""

    def __init__(self, bus, fail_at=None, state_stuck=None):
        self.inner = bus
        self.fail_at = fail_at
        self.state_stuck = state_stuck
        self.count = 0

    def _count(self):
        self.count += 1
        if self.fail_at is not None and self.count == self.fail_at:
            raise BusError(f"access {self.count} failed")

    def read(self, address):
        self._count()
        value = self.inner.read(address)
        if self.state_stuck is not None and address == 0x6:
            value = value & ~0xF | self.state_stuck
        return value

    def write(self, address, value):
        self._count()
        self.inner.write(address, value)

    def wait(self, cycles):
        self._count()
        self.inner.wait(cycles)
