"""Other starts of a deck whose operating point failed."""

from msc import sim


def test_ring_start_reduced_to_p1_then_none():
    body = ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0 v(xinj.P2)={vdd/2} v(xinj.P3)={vdd/2}", "rx a b 1k"]
    reduced, bare = sim.other_starts(body)
    assert reduced == ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0", "rx a b 1k"]
    assert bare == ["vsupply VDD 0 {vdd}", "rx a b 1k"]


def test_other_start_lines_go_in_the_reduced_start():
    body = [".ic v(xmsc.P1)=0 v(xmsc.VTOP)={0.6*vdd}", ".ic v(xmsc.xlatch.q)=0 v(EARLY)=0"]
    reduced, bare = sim.other_starts(body)
    assert reduced == [".ic v(xmsc.P1)=0", ""]
    assert bare == []


def test_a_deck_without_a_start_has_no_other():
    assert sim.other_starts(["vsupply VDD 0 {vdd}"]) == []


def test_a_start_of_p1_alone_is_not_repeated():
    body = [".ic v(xmsc.P1)=0"]
    assert sim.other_starts(body) == [[]]


def test_a_failed_start_is_a_bench_error():
    assert issubclass(sim.StartError, sim.BenchError)
