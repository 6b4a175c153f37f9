"""The ring bench's fallback starts change only the start of a deck."""

import pytest

from msc import ring
from msc.sim import BenchError, common


def body():
    return common(6, injection=False, pump=False) + [ring.LATCH_START, "vd0 D0 0 {vdd}"]


def test_default_start_keeps_the_deck():
    assert ring.started(body(), ring.Start()) == body()


def test_without_latch_start():
    lines = ring.started(body(), ring.Start(latch=False))
    assert ring.LATCH_START not in lines
    assert len(lines) == len(body()) - 1


def test_without_vtop_start_keeps_the_ring_start():
    lines = ring.started(body(), ring.Start(vtop=False))
    start = [line for line in lines if line.startswith(".ic v(xmsc.P1)")]
    assert len(start) == 1 and "VTOP" not in start[0] and "v(xmsc.P3)" in start[0]


def test_alone_and_shunt():
    lines = ring.started(body(), ring.Start(alone=True, shunt=True))
    assert ring.RING_START in lines and lines[-1] == ring.SHUNT


def test_every_start_is_distinct():
    assert len(set(ring.STARTS)) == len(ring.STARTS)


def test_a_deck_without_a_ring_start_fails():
    with pytest.raises(BenchError):
        ring.started([ring.LATCH_START], ring.Start())
