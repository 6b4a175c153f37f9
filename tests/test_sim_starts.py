"""Other starts of a deck whose operating point failed."""

from msc import sim


def test_ring_start_reduced_to_p1_then_none():
    body = ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0 v(xinj.P2)={vdd/2} v(xinj.P3)={vdd/2}", "rx a b 1k"]
    reduced, bare = sim.other_starts(body)
    assert reduced == ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0", "rx a b 1k"]
    assert bare == ["vsupply VDD 0 {vdd}", "rx a b 1k"]


def test_other_start_lines_go_in_the_reduced_start():
    body = [".ic v(xmsc.P1)=0 v(xmsc.VTOP)={0.6*vdd}", ".ic v(xmsc.xlatch.q)=0 v(EARLY)=0"]
    reduced, no_latch, no_vtop, bare = sim.other_starts(body)
    assert reduced == [".ic v(xmsc.P1)=0", ""]
    assert no_latch == [body[0], ""]
    assert no_vtop == [".ic v(xmsc.P1)=0", body[1]]
    assert bare == []


def test_a_deck_without_a_start_has_no_other():
    assert sim.other_starts(["vsupply VDD 0 {vdd}"]) == []


def test_a_start_of_p1_alone_is_not_repeated():
    body = [".ic v(xmsc.P1)=0"]
    assert sim.other_starts(body) == [[]]


def test_a_failed_start_is_a_bench_error():
    assert issubclass(sim.StartError, sim.BenchError)


def ring_body():
    return ["vsupply VDD 0 {vdd}", ".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2} v(xmsc.VTOP)={0.6*vdd}",
            ".ic v(xmsc.xlatch.q)=0 v(xmsc.xlatch.qb)={vdd} v(EARLY)=0 v(LATE)={vdd}"]


def test_ring_deck_starts_in_order():
    alone, no_latch, no_vtop, neither, bare = sim.other_starts(ring_body())
    assert alone[1:] == [".ic v(xmsc.P1)=0", ""]
    assert no_latch[1:] == [ring_body()[1], ""]
    assert no_vtop[1:] == [".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2}", ring_body()[2]]
    assert neither[1:] == [".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2}", ""]
    assert bare == ["vsupply VDD 0 {vdd}"]


def test_every_other_start_differs_from_the_deck_and_each_other():
    variants = sim.other_starts(ring_body())
    assert ring_body() not in variants
    assert all(variants.count(variant) == 1 for variant in variants)
