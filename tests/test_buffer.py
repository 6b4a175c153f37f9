import dataclasses
from pathlib import Path

import numpy as np
import pytest

from msc import buffer, mismatch
from msc.measure import MeasureError
from msc.sim import BenchError, Setup, StartError

PERIOD = 156.25e-12


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def square(t, duty, low=0.0, high=0.7, edge=10e-12, spike=0.0):
    # trapezoid rising at the start of each period, with an overshoot spike after each edge
    phase = np.mod(t, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    wave = low + (high - low) * (rise - fall)
    after_rise = (phase > edge) & (phase < 2 * edge)
    after_fall = (phase > duty * PERIOD + edge) & (phase < duty * PERIOD + 2 * edge)
    return wave + spike * after_rise - spike * after_fall


# duty at the middle of the swing

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_known(duty):
    t = uneven_time(12 * PERIOD, 12000)
    v = square(t, duty)
    assert buffer.duty_at_middle(t, v, PERIOD / 2, 11.5 * PERIOD) == pytest.approx(duty * 100, abs=0.1)
    assert buffer.duty_at_middle(t, 0.7 - v, PERIOD / 2, 11.5 * PERIOD) == pytest.approx(100 - duty * 100, abs=0.1)


def test_duty_on_an_offset_swing():
    # Between 0.2 and 0.6 V the middle is 0.4 V, and a level at VDD/2 would stretch the high time.
    t = uneven_time(12 * PERIOD, 12000)
    v = square(t, 0.3, low=0.2, high=0.6, edge=20e-12)
    assert buffer.duty_at_middle(t, v, PERIOD / 2, 11.5 * PERIOD) == pytest.approx(30.0, abs=0.1)


def test_middle_of_a_swing_with_overshoot():
    t = uneven_time(12 * PERIOD, 24000)
    v = square(t, 0.3, low=0.1, high=0.6, spike=0.15)
    assert buffer.swing_middle(t, v) == pytest.approx(0.35, abs=0.005)


def test_duty_of_edges_without_levels():
    # Edges of 40 ps in a 47 ps high time leave the high level 7 ps a cycle.
    t = uneven_time(12 * PERIOD, 12000)
    v = square(t, 0.3, low=0.2, high=0.6, edge=40e-12)
    assert buffer.swing_middle(t, v) == pytest.approx(0.4, abs=0.002)
    assert buffer.duty_at_middle(t, v, PERIOD / 2, 11.5 * PERIOD) == pytest.approx(30.0, abs=0.1)


def test_duty_only_inside_the_window():
    # 30% for six periods, then 70%
    t = uneven_time(12 * PERIOD, 12000)
    v = np.where(t < 6 * PERIOD, square(t, 0.3), square(t, 0.7))
    assert buffer.duty_at_middle(t, v, 0.5 * PERIOD, 5.5 * PERIOD) == pytest.approx(30.0, abs=0.1)
    assert buffer.duty_at_middle(t, v, 6.5 * PERIOD, 11.5 * PERIOD) == pytest.approx(70.0, abs=0.1)


def test_duty_garbled():
    t = uneven_time(12 * PERIOD, 12000)
    v = square(t, 0.3)
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t, np.full(t.size, 0.7), 0, t[-1])
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t, np.where(t > 5 * PERIOD, np.nan, v), 0, t[-1])
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t, v[:-1], 0, t[-1])
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t[::-1], v, 0, t[-1])
    with pytest.raises(MeasureError):
        buffer.duty_at_middle([], [], 0, 1e-9)


def test_duty_too_short():
    t = uneven_time(12 * PERIOD, 12000)
    v = square(t, 0.3)
    # a window beyond the run, and one holding a single rising edge
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t, v, PERIOD, 13 * PERIOD)
    with pytest.raises(MeasureError):
        buffer.duty_at_middle(t, v, 0.5 * PERIOD, 1.5 * PERIOD)


# mean over whole cycles

def test_cycle_mean_known():
    t = uneven_time(10.3 * PERIOD, 20000)
    ring = 0.21 + 0.2 * np.sin(2 * np.pi * t / PERIOD)
    # A plain mean over 10.3 periods would be off by about 5 mV.
    assert buffer.cycle_mean(t, ring, ring, 0, t[-1]) == pytest.approx(0.21, abs=2e-4)
    supply = 0.43 + 0.01 * np.cos(2 * np.pi * t / PERIOD)
    assert buffer.cycle_mean(t, supply, ring, 0, t[-1]) == pytest.approx(0.43, abs=2e-4)


def test_cycle_mean_needs_a_whole_cycle():
    t = uneven_time(3 * PERIOD, 3000)
    ring = 0.21 + 0.2 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(MeasureError):
        buffer.cycle_mean(t, ring, ring, 0.2 * PERIOD, 1.1 * PERIOD)


# least and greatest

def test_extremes_in_both_orders():
    values = {("low", 3): 48.2, ("high", 7): 52.9, ("low", 9): 50.1}
    assert buffer.extremes(values) == (("low", 3), ("high", 7))
    flipped = dict(reversed(list(values.items())))
    assert buffer.extremes(flipped) == (("low", 3), ("high", 7))
    assert buffer.extremes({1: 51.0, 2: 47.0}) == (2, 1)
    assert buffer.extremes({2: 47.0, 1: 51.0}) == (2, 1)


def test_extremes_garbled():
    with pytest.raises(MeasureError):
        buffer.extremes({})
    with pytest.raises(MeasureError):
        buffer.extremes({1: 50.0, 2: float("nan")})
    with pytest.raises(MeasureError):
        buffer.extremes({1: 50.0, 2: "fifty"})


# deck and workers

def test_deck_starts_ring_at_the_given_levels():
    lines = buffer.deck(15, 0, 0.2134, 0.4081, 1.55e-9)
    starts = [line for line in lines if line.startswith(".ic ") and "xmsc.P1" in line]
    assert starts == [".ic v(xmsc.P1)=0.2134 v(xmsc.P2)=0 v(xmsc.P3)=0.4081 v(xmsc.VTOP)=0.4081"]
    assert "vinj INJ_EN 0 {0}" in lines and "vcp CP_EN 0 {0}" in lines
    assert any(line.startswith("Cadc CLK_ADC 0") for line in lines)
    assert "vref REF_SOURCE 0 pwl(0 0)" in lines and "rref REF_SOURCE REF_IN 100" in lines


def test_pool_raises_when_a_run_fails(tmp_path):
    run = Setup("tt", Path("header.sp"), Path("cells.spice"), tmp_path, 0.7)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    def good(worker):
        assert (worker.folder / ".spiceinit").is_file()
        return worker.folder.name

    def bad(worker):
        raise BenchError("ngspice exited 1")

    assert sorted(set(buffer.pooled(run, [good] * 4))) == ["worker0", "worker1"]
    with pytest.raises(BenchError, match="1 of 3 runs failed"):
        buffer.pooled(run, [good, bad, good])
    assert dataclasses.asdict(run)["folder"] == tmp_path


def test_deck_starts_the_divider_precharged():
    lines = buffer.deck(0, 511, 0.2134, 0.4081, 1.55e-9)
    assert lines.count(".ic v(xmsc.xtspc.Y1)={vdd}") == 1


# grouped mirrors

GROUPED = {"msc_bias": {"Nref": (2, 1), "Npg": (8, 1), "Nload": (8, 1), "Nout": (8, 1), "Nmn1": (8, 1),
                        "Nmn2": (8, 1), "Nmp1": (8, 1)},
           "msc_ring": {"Nsrc": (20, 90)},
           "msc_fdac": {"Nsrc6": (2, 24), "Nsw6": (2, 8), "Nsrc7": (4, 24), "Nsw7": (4, 8), "Nsrc8": (8, 24), "Nsw8": (8, 8)}}


@pytest.mark.parametrize("cell", sorted(GROUPED))
def test_grouped_devices_keep_their_fins(cell):
    text = (Path(__file__).resolve().parent.parent / "spice" / f"{cell}.sp").read_text()
    lines, split = text.splitlines(), mismatch.split(text).splitlines()
    for name, (count, fins) in GROUPED[cell].items():
        grouped = [line for line in lines if line.split()[:1] == [name]]
        assert len(grouped) == 1, name
        assert f"nfin={count * fins} " in grouped[0] and f"group of {count} instances of {fins} fin" in grouped[0], name
        instances = [line.split("$")[0].split() for line in split if line.startswith(f"{name}_")]
        assert len(instances) == count, name
        assert all(f"nfin={fins}" in words and not any(word.startswith("m=") for word in words) for words in instances), name
        assert len({tuple(words[5:]) for words in instances}) == 1, f"{name} instances differ in model or size"


def test_measured_run_keeps_its_start(monkeypatch, tmp_path):
    run = Setup("ff_cold", Path("header.sp"), Path("cells.spice"), tmp_path, 0.735)
    lines = buffer.deck(15, 0, 0.2148, 0.4086, 1.55e-9)
    calls = []

    def fails_with_divider(run, name, body, stop, probes):
        calls.append((name, body))
        if buffer.DIVIDER_START in body:
            raise StartError("op failed")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(buffer, "simulate_once", fails_with_divider)
    buffer.measured_waves(run, "seed4", lines, 1.55e-9)
    assert [name for name, _ in calls] == ["seed4", "seed4_plain"]
    assert calls[1][1] == [line for line in lines if line != buffer.DIVIDER_START]
    assert any(line.startswith(".ic v(xmsc.P1)=0.2148") for line in calls[1][1])


def test_measured_run_takes_no_other_start(monkeypatch, tmp_path):
    run = Setup("ff_cold", Path("header.sp"), Path("cells.spice"), tmp_path, 0.735)
    calls = []

    def always_fails(run, name, body, stop, probes):
        calls.append(name)
        raise StartError("op failed")

    monkeypatch.setattr(buffer, "simulate_once", always_fails)
    with pytest.raises(StartError):
        buffer.measured_waves(run, "seed4", buffer.deck(15, 0, 0.2148, 0.4086, 1.55e-9), 1.55e-9)
    assert calls == ["seed4", "seed4_plain"]
