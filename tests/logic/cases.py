"""The logic bench's cases, each with its own seed, built from the committed ring table."""

import dataclasses
import math

from model.ring import DAC_TOP, F_REF, load_ring, presets, ring_table

DIVIDES = range(14, 19)
SPREAD = 8
STEP_PS = 0.2
START_SKEW = 128
FFCOLD_NULL_PS = 12.3
MISMATCH_NULL_PS = 15.0
BEYOND_BANK_PS = 30.0
FREQ_START = 256
FREQ_OFFSET = 12
BAND_DAC = 96
BAND_WINDOW = 64
BAND_MARGIN = 1.5


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    kind: str
    n: int = 16
    seed: int = 1
    scale: float = 1.0
    ring_phase: float = 0.0
    divider_start: int = 0
    null_ps: float = 0.0
    background: bool = True
    step: float = 0.0
    new_n: int = 0
    forced_count: int = 0
    about: str = ""

    @property
    def null_code(self):
        return START_SKEW + self.null_ps / STEP_PS


def target_at(ring, n, band, code):
    """Scale of the ring that puts N times the reference on the given band and code."""
    return n * F_REF / ring.free_running(band, code)


def counts(frequency, target, n):
    return (frequency - target) / target * n * BAND_WINDOW / 8


def freq_band(ring):
    """A divide ratio and band where the target can sit FREQ_OFFSET codes either side of the first FREQ
    trial while the band search still picks that band without doubt.

    The search keeps the fastest band that is not fast at DAC 96, so the band's own DAC 96 must read at
    least BAND_MARGIN counts slow and the next faster band's DAC 96 as many counts fast. Of the pairs that
    qualify we take the one that moves the ring least from the table.
    """
    found = []
    for n in DIVIDES:
        for band in range(1, 16):
            clear = True
            for code in (FREQ_START - FREQ_OFFSET, FREQ_START + FREQ_OFFSET):
                scale = target_at(ring, n, band, code)
                own = counts(scale * ring.free_running(band, BAND_DAC), n * F_REF, n)
                faster = counts(scale * ring.free_running(band - 1, BAND_DAC), n * F_REF, n)
                clear &= own <= -BAND_MARGIN and faster >= BAND_MARGIN
            if clear:
                found.append((abs(math.log(target_at(ring, n, band, FREQ_START))), n, band))
    if found:
        return min(found)[1:]
    raise ValueError("no band lets the FREQ case sit near its first trial code without doubt in the band search")


def cases():
    ring = load_ring(ring_table("tt"))
    found = []

    # every divide ratio over starting phases and free-running frequencies
    for n in DIVIDES:
        band = presets(ring, n).band
        for index in range(SPREAD):
            code = DAC_TOP * (0.06 + 0.88 * index / (SPREAD - 1))
            found.append(Case(f"n{n}_spread{index}", "lock", n=n, seed=100 * n + index,
                              scale=target_at(ring, n, band, code),
                              ring_phase=(0.13 + 0.381966 * index) % 1, divider_start=(5 * index + n) % 8,
                              about=f"target at code {code:.0f} of band {band}"))

    # target on both ends of a band's DAC span
    band = presets(ring, 16).band
    found.append(Case("boundary_low", "boundary", seed=11, scale=target_at(ring, 16, band, 0), ring_phase=0.4,
                      divider_start=2, about=f"target at DAC 0 of band {band}"))
    found.append(Case("boundary_high", "boundary", seed=12, scale=target_at(ring, 16, band, DAC_TOP), ring_phase=0.7,
                      divider_start=5, about=f"target at DAC {DAC_TOP} of band {band}"))

    # one count off in the first FREQ window, each way
    n, band = freq_band(ring)
    for sign, label in ((1, "up"), (-1, "down")):
        code = FREQ_START + sign * FREQ_OFFSET
        found.append(Case(f"freq_count_{label}", "lock", n=n, seed=20 + sign, forced_count=sign,
                          scale=target_at(ring, n, band, code), ring_phase=0.21, divider_start=3,
                          about=f"first FREQ window counts one {label}, target at code {code} of band {band}"))

    # null offsets of the corners and of mismatch
    found.append(Case("null_ffcold", "lock", seed=31, null_ps=FFCOLD_NULL_PS, ring_phase=0.55, divider_start=1,
                      about="null 12.3 ps from the starting SKEW code"))
    for sign, label in ((1, "plus"), (-1, "minus")):
        found.append(Case(f"null_mismatch_{label}", "lock", seed=32 + sign, null_ps=sign * MISMATCH_NULL_PS,
                          ring_phase=0.85, divider_start=6, about=f"null {sign * MISMATCH_NULL_PS:+g} ps"))
    found.append(Case("skip_fastest", "lock", seed=35, null_ps=1.0, ring_phase=0.3, divider_start=4,
                      about="1 ps null offset, skew servo at its fastest skip rate"))

    # calibration that cannot succeed
    top = max(ring.high)
    bottom = min(ring.low)
    found.append(Case("unreachable_slow", "unreachable", n=18, seed=41, scale=0.97 * 18 * F_REF / top,
                      about="ring 3% too slow at band 0, DAC 511"))
    found.append(Case("unreachable_fast", "unreachable", n=14, seed=42, scale=1.03 * 14 * F_REF / bottom,
                      about="ring 3% too fast at band 15, DAC 0"))
    found.append(Case("skew_rail", "skew_rail", seed=43, null_ps=BEYOND_BANK_PS,
                      about="null 30 ps away, beyond the SKEW bank"))

    # losses
    found.append(Case("reference_stop", "reference_stop", seed=51, ring_phase=0.6, about="CLK_REF stops for 64 cycles"))
    found.append(Case("divided_stop", "divided_stop", seed=52, ring_phase=0.1, about="CLK_DIV stops for 16 cycles"))

    # drift after lock
    for background in (True, False):
        for sign, label in ((1, "up"), (-1, "down")):
            name = f"step_{label}_{'background' if background else 'held'}"
            found.append(Case(name, "step", seed=60 + sign + 2 * background, step=0.005 * sign,
                              background=background, null_ps=2.0, ring_phase=0.45, divider_start=7,
                              about=f"free-running frequency steps {0.5 * sign:+g}%"))

    # a new divide ratio while locked
    found.append(Case("write_n", "write_n", seed=71, new_n=15, ring_phase=0.9, about="DIVIDE written from 16 to 15"))
    return found
