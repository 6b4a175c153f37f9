"""Block runs on the whole top that two or more benches take: the free ring and the pumped trim path."""

import dataclasses
import math
import warnings

import numpy as np
import scipy.optimize

from msc import measure
from msc.sim import DAC_BITS, FIRST_EDGE, T_REF, BenchError, common, levels, reference, simulate

RING_STOP = 2.6e-9
RING_FROM = 0.8e-9

# At ss, 0.665 V and -40 C the latch's SR hold leaks so little that the operating point
# finds no state for it, so we start it in one. The pump is off, so either state will do.
LATCH_START = ".ic v(xmsc.xlatch.q)=0 v(xmsc.xlatch.qb)={vdd} v(EARLY)=0 v(LATE)={vdd}"


def ring_frequency(run, band, code, name=None):
    """Free-running frequency in GHz, injection off, trim at rest, DAC at a static code."""
    name = name or f"ring_b{band}_c{code}"
    edges = [FIRST_EDGE + k * T_REF for k in range(2)]
    body = common(band, injection=False, pump=False) + [LATCH_START] + levels("D", code, DAC_BITS) + reference(edges)
    probes = ["v(xmsc.P1)", "v(xmsc.P3)", "v(xmsc.VTOP)", "i(vsupply)"]
    waves = simulate(run, name, body, RING_STOP, probes)
    time, difference = waves["time"], waves["v(xmsc.p1)"] - waves["v(xmsc.p3)"]
    rises = measure.crossings(time, difference, 0.0, "rise")
    rises = rises[rises >= RING_FROM]
    if len(rises) < 4:
        raise BenchError(f"{name}: the ring made {len(rises)} cycles after {RING_FROM * 1e9:g} ns")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9
    vtop = float(np.mean(waves["v(xmsc.vtop)"][time >= RING_FROM]))
    return frequency, vtop


# trim runs: pump on from the operating point with the latch's state held, then CP_EN low
TRIM_OFF = 3.0e-9
TRIM_STOP = 7.0e-9
TRIM_FROM = 0.6e-9
DECAY_FROM = 1.2e-9
HOLD_EARLY = ".ic v(xmsc.xlatch.q)={vdd} v(xmsc.xlatch.qb)=0 v(EARLY)={vdd} v(LATE)=0"
HOLD_LATE = ".ic v(xmsc.xlatch.q)=0 v(xmsc.xlatch.qb)={vdd} v(EARLY)=0 v(LATE)={vdd}"
TRIM_PROBES = ["v(xmsc.P1)", "v(xmsc.P2)", "v(xmsc.xchargepump.trim_gate)", "v(xmsc.VMID)"]

@dataclasses.dataclass
class TrimRun:
    frequency: float
    level: float
    time_constant: float
    slope: float
    crossing: float


def trim_run(run, band, code, early):
    """Ring frequency with the pump held one way, the trim gate's level and its decay once CP_EN falls."""
    name = f"model_trim_{'early' if early else 'late'}"
    body = [line for line in common(band, injection=False, pump=True) if not line.startswith("vcp ")]
    body += [f"vcp CP_EN 0 pwl(0 {{vdd}} {TRIM_OFF:.4e} {{vdd}} {TRIM_OFF + 20e-12:.4e} 0)",
             HOLD_EARLY if early else HOLD_LATE] + levels("D", code, DAC_BITS) + reference([])
    waves = simulate(run, name, body, TRIM_STOP, TRIM_PROBES)
    time = waves["time"]
    difference = waves["v(xmsc.p2)"] - waves["v(xmsc.p1)"]
    rises = measure.crossings(time, difference, 0.0, "rise")
    held = rises[(rises >= TRIM_FROM) & (rises < TRIM_OFF)]
    if len(held) < 8:
        raise BenchError(f"{name}: the ring made {len(held)} cycles with the pump held")
    period = np.polyfit(np.arange(len(held)), held, 1)[0]

    gate = waves["v(xmsc.xchargepump.trim_gate)"] - waves["v(xmsc.vmid)"]
    settled = (time >= TRIM_FROM) & (time < TRIM_OFF)
    level = float(np.mean(gate[settled]))
    decay = time >= TRIM_OFF + DECAY_FROM
    time_constant = decay_time(time[decay], gate[decay])

    slopes = np.interp(held, time, np.gradient(difference, time))
    crossing = np.interp(held, time, (waves["v(xmsc.p1)"] + waves["v(xmsc.p2)"]) / 2)
    return TrimRun(1 / period, level, time_constant, float(np.mean(slopes)), float(np.mean(crossing)))


def decay_time(time, value):
    """Time constant of an exponential decay toward a level of its own.

    With CP_EN low the pump's switches still leak, and at ss_hot they held the trim gate 20 to 50 uV off
    VMID, so the level is fitted with the time constant.
    """
    def curve(moment, start, constant, rest):
        return start * np.exp(-(moment - time[0]) / constant) + rest

    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 8 or not np.all(np.isfinite(value)):
        raise BenchError("the trim gate's decay holds too few or unusable samples")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", scipy.optimize.OptimizeWarning)
            (start, constant, rest), _ = scipy.optimize.curve_fit(curve, time, value, p0=(value[0] - value[-1], 5e-9, value[-1]))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the trim gate's decay cannot be fitted: {error}") from None
    if not 0 < constant < 1e-6 or abs(start) < abs(rest):
        raise BenchError(f"the trim gate does not decay like an RC (time constant {constant:.3g} s)")
    return float(constant)


def trim_figures(early, late):
    """Frequency step per decision (the level the RC settles to), Hz per volt of the gate, and the RC pole.

    EARLY drives the trim gate up, which slows the ring, so the late run must be the faster one.
    """
    if not late.level < 0 < early.level:
        raise BenchError(f"trim gate at {early.level * 1e6:.3g} uV (EARLY) and {late.level * 1e6:.3g} uV (LATE) of VMID")
    if not late.frequency > early.frequency:
        raise BenchError("the ring ran no faster with the pump held LATE than EARLY")
    gain = (late.frequency - early.frequency) / 2
    per_volt = (late.frequency - early.frequency) / (early.level - late.level)
    pole = 1 / (2 * math.pi * np.mean([early.time_constant, late.time_constant]))
    return gain, per_volt, pole
