import threading
import time

import pytest

from msc import blockruns


def write_deck(folder, title, raw_name, cells_text="* cells of bench a\n.subckt a x\n.ends a\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    deck = folder / "run.sp"
    deck.write_text(f"* {title}\n.include {folder / 'cells.spice'}\nx1 n a\n.control\nwrite {raw_name}.raw v(n)\n.endc\n.end\n")
    return deck


def run_into(deck, store, payload, fail=False):
    outputs = (deck.with_suffix(".log"), deck.with_suffix(".raw"))
    with blockruns.shared(deck, outputs, store) as fresh:
        if fresh:
            for output in outputs:
                output.write_text(payload + output.suffix)
            if fail:
                raise RuntimeError("the run failed")
    return fresh, [output.read_text() for output in outputs]


def test_same_deck_in_two_benches_runs_once(tmp_path):
    store = tmp_path / "store"
    first = write_deck(tmp_path / "inject", "seed1_null at tt", "seed1_null")
    second = write_deck(tmp_path / "loop", "residual_seed1_sweep at tt", "residual_seed1_sweep",
                        "* cells of bench b\n.subckt a x\n.ends a\n")
    assert blockruns.deck_key(first) == blockruns.deck_key(second)
    assert run_into(first, store, "first") == (True, ["first.log", "first.raw"])
    assert run_into(second, store, "second") == (False, ["first.log", "first.raw"])


def test_changed_cell_runs_again(tmp_path):
    store = tmp_path / "store"
    first = write_deck(tmp_path / "a", "deck", "deck")
    second = write_deck(tmp_path / "b", "deck", "deck", ".subckt a x\nr1 x 0 1k\n.ends a\n")
    assert blockruns.deck_key(first) != blockruns.deck_key(second)
    run_into(first, store, "first")
    assert run_into(second, store, "second") == (True, ["second.log", "second.raw"])


def test_changed_line_of_deck_runs_again(tmp_path):
    first = write_deck(tmp_path / "a", "deck", "deck")
    second = write_deck(tmp_path / "b", "deck", "deck")
    second.write_text(second.read_text().replace("x1 n a", "x1 m a"))
    assert blockruns.deck_key(first) != blockruns.deck_key(second)


def test_failed_run_is_not_kept(tmp_path):
    store = tmp_path / "store"
    deck = write_deck(tmp_path / "a", "deck", "deck")
    with pytest.raises(RuntimeError):
        run_into(deck, store, "broken", fail=True)
    assert run_into(deck, store, "good") == (True, ["good.log", "good.raw"])


def test_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path / "a", "deck", "deck")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(blockruns.BlockRunError):
        blockruns.deck_key(deck)


def test_include_of_itself_fails(tmp_path):
    folder = tmp_path / "a"
    folder.mkdir()
    (folder / "loop.spice").write_text(f".include {folder / 'loop.spice'}\n")
    deck = folder / "run.sp"
    deck.write_text(f"* title\n.include {folder / 'loop.spice'}\n.end\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.deck_key(deck)


def test_second_caller_waits_for_the_first(tmp_path):
    store = tmp_path / "store"
    first = write_deck(tmp_path / "a", "deck", "deck")
    second = write_deck(tmp_path / "b", "deck", "deck")
    started, results = threading.Event(), {}

    def slow():
        outputs = (first.with_suffix(".log"), first.with_suffix(".raw"))
        with blockruns.shared(first, outputs, store) as fresh:
            started.set()
            time.sleep(0.3)
            for output in outputs:
                output.write_text("slow" + output.suffix)
        results["first"] = fresh

    thread = threading.Thread(target=slow)
    thread.start()
    started.wait()
    results["second"] = run_into(second, store, "late")
    thread.join()
    assert results == {"first": True, "second": (False, ["slow.log", "slow.raw"])}


def test_a_changed_rtl_file_named_in_quotes_runs_again(tmp_path):
    store = tmp_path / "store"
    decks = []
    for folder, rtl in (("a", "first build"), ("b", "second build")):
        deck = write_deck(tmp_path / folder, "loop", "loop")
        (deck.parent / "logic.vvp").write_text(rtl)
        deck.write_text(deck.read_text().replace(".end\n", '.model logic d_cosim sim_args=["logic.vvp"]\n.end\n'))
        decks.append(deck)
    assert blockruns.deck_key(decks[0]) != blockruns.deck_key(decks[1])
    run_into(decks[0], store, "first")
    assert run_into(decks[1], store, "second") == (True, ["second.log", "second.raw"])
