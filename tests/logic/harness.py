"""msc_logic in Icarus with the loop model around it, one model step a reference period."""

import collections
import dataclasses
import heapq

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.loop import Controls

PERIOD_PS = 2500
HALF_PS = PERIOD_PS // 2
SETTLE_PS = 20
# EARLY settles 30 to 100 ps after the rising edge, a different time each cycle
EARLY_MIN_PS = 30
EARLY_SPAN_PS = 71
EARLY_STRIDE = 37

CTRL, DIVIDE, BAND_SET, DAC_SET, SKEW_SET, OS, STATUS = range(7)
BAND, DAC, FRACTION, SKEW, COUNT, LOCK_TIME = range(7, 13)
ENABLE, BACKGROUND, RESTART = 1, 2, 4
STATES = ("IDLE", "RESET", "BAND", "FREQ", "INJECT", "NULL", "LOCK", "FAIL")
LOSS_CLEAR = 1 << 8
OUTPUTS = ("rdata", "band", "dac", "skew", "os", "inj_en", "cp_en", "bias_en", "div_rst", "locked", "fail")


@dataclasses.dataclass
class Status:
    word: int

    @property
    def state(self):
        return STATES[self.word & 0x7] if self.word & 0x8 == 0 else f"state{self.word & 0xF}"

    @property
    def locked(self):
        return bool(self.word >> 4 & 1)

    @property
    def fail(self):
        return bool(self.word >> 5 & 1)

    @property
    def cause(self):
        return self.word >> 6 & 3

    @property
    def loss(self):
        return bool(self.word >> 8 & 1)

    @property
    def loss_causes(self):
        return self.word >> 9 & 0xF


@dataclasses.dataclass
class Period:
    """Reference period k as the bench saw it: the codes in force during it, then what the logic
    drove and the latch read at the edge that ends it."""

    cycle: int
    band: int
    dac: int
    div_rst: bool
    divided_edges: int
    status: Status = None
    locked: bool = False
    fail: bool = False
    skew: int = 0
    inj_en: bool = False
    cp_en: bool = False
    early: bool = None
    drift: float = None
    offset: float = None
    ring_cycles: int = None


class Harness:
    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.n = 16
        now = int(get_sim_time("ps"))
        self.start = (now // PERIOD_PS + 2) * PERIOD_PS
        self.cycle = 0
        self.events = []
        self.order = 0
        self.reference_running = True
        self.divided_running = True
        self.forced_count = 0
        self.operations = collections.deque()
        self.operation = None
        self.results = {}
        self.periods = []
        self.unknown = set()
        self.release_cycle = None
        self.rdata = 0
        self.decision = None
        self.last = {name: 0 for name in OUTPUTS}

        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.we.value = 0

    # signals

    def read(self, name):
        """Integer value of an output, or its last known value when it holds X or Z (recorded as a miss)."""
        try:
            self.last[name] = int(getattr(self.dut, name).value)
        except ValueError:
            self.unknown.add(name)
        return self.last[name]

    async def wait(self, time):
        now = int(get_sim_time("ps"))
        if time > now:
            await Timer(time - now, "ps")

    async def until(self, time):
        while self.events and self.events[0][0] <= time:
            at, _, level = heapq.heappop(self.events)
            await self.wait(at)
            if self.divided_running:
                self.dut.clk_div.value = level
        await self.wait(time)

    def schedule(self, edge, times, half_ps):
        pulses = [int(round(edge + time * 1e12)) for time in times]
        if pulses and self.forced_count < 0:
            pulses = pulses[1:]
            self.forced_count = 0
        elif pulses and self.forced_count > 0:
            # a second, narrow pulse inside the first one's high half
            first = pulses[0]
            self.push(first + half_ps // 3, 0)
            self.push(first + 2 * half_ps // 3, 1)
            self.forced_count = 0
        for rise in pulses:
            self.push(rise, 1)
            self.push(rise + half_ps, 0)
        return len(pulses)

    def push(self, time, level):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, level))

    # bus

    def write(self, address, value):
        self.operations.append((address, value))

    def read_register(self, address, name):
        self.operations.append((address, None, name))

    def bus(self):
        if self.operation is not None:
            if len(self.operation) == 3:
                self.results[self.operation[2]] = self.rdata
            self.dut.we.value = 0
            self.dut.addr.value = STATUS
            self.operation = None
            return
        if self.operations:
            self.operation = self.operations.popleft()
            self.dut.addr.value = self.operation[0]
            if len(self.operation) == 2:
                self.dut.wdata.value = self.operation[1]
                self.dut.we.value = 1

    # one reference period

    async def begin(self):
        await self.until(self.start)
        self.dut.clk_ref.value = 1

    async def step(self):
        edge = self.start + self.cycle * PERIOD_PS

        # codes in force for this period
        await self.until(edge + SETTLE_PS)
        if self.release_cycle is not None and self.cycle == self.release_cycle:
            self.dut.rst_n.value = 1
        self.bus()
        band, dac, div_rst = self.read("band"), self.read("dac"), bool(self.read("div_rst"))
        times = self.loop.run_period(Controls(band=band, dac=dac, div_rst=div_rst))
        half_ps = int(round(4 / self.loop.frequency * 1e12))
        period = Period(self.cycle, band, dac, div_rst, self.schedule(edge, times, half_ps))

        # latch decision of this edge
        await self.until(edge + EARLY_MIN_PS + self.cycle * EARLY_STRIDE % EARLY_SPAN_PS)
        if self.decision is not None:
            self.dut.early.value = int(self.decision.early)

        await self.until(edge + HALF_PS)
        if self.reference_running:
            self.dut.clk_ref.value = 0

        # what the logic drives into the next edge
        await self.until(edge + PERIOD_PS - SETTLE_PS)
        self.rdata = self.read("rdata")
        previous = self.periods[-1].status if self.periods else Status(0)
        period.status = Status(self.rdata) if self.operation is None else previous
        for name in ("os", "bias_en"):
            self.read(name)
        period.skew = self.read("skew")
        period.inj_en, period.cp_en = bool(self.read("inj_en")), bool(self.read("cp_en"))
        period.locked, period.fail = bool(self.read("locked")), bool(self.read("fail"))

        # latch and pulse at the edge
        await self.until(edge + PERIOD_PS)
        self.decision = None
        if self.reference_running:
            self.dut.clk_ref.value = 1
            self.decision = self.loop.reference_edge(
                Controls(band=band, dac=dac, skew=period.skew, inj_en=period.inj_en, cp_en=period.cp_en))
            period.early, period.drift = self.decision.early, self.decision.drift
            period.offset, period.ring_cycles = self.decision.offset, self.decision.cycles
        self.periods.append(period)
        self.cycle += 1
        return period
