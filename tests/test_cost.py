import pytest

from msc import cost

CELLS = """* cells
.subckt inner A B VDD VSS
Na A B VSS VSS nmos_lvt l=20n nfin=1 $ one
Nb A B VDD VDD pmos_lvt l=20n nfin=1
.ends inner
.subckt outer A B VDD VSS
Nc A B VSS VSS nmos_lvt l=20n nfin=2
Nd A B VDD VDD pmos_lvt
+ l=20n nfin=2
Ne A B VSS VSS nmos_lvt l=20n nfin=2
x1 A B VDD VSS inner
x2 B A VDD VSS inner
.ends outer
"""


def deck(folder, name, stop, instances=1, extra=""):
    lines = [f"* {name}", ".include /nowhere/7nm_TT.pm", ".include cells.spice", "vsupply VDD 0 0.7"]
    lines += [f"xtop{k} A B VDD 0 outer" for k in range(instances)]
    lines += ["Nload A B 0 0 nmos_lvt l=20n nfin=1", extra, f".tran 2e-12 {stop} 0 2e-12", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def bench(tmp_path, log="cpu_seconds_part = 3\ncpu_seconds = 120.5\n"):
    folder = tmp_path / "spec" / "ring" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "command.log").write_text(log)
    return folder


def test_seconds():
    assert cost.seconds("65.8n") == pytest.approx(65.8e-9)
    assert cost.seconds("6.582504e-08") == pytest.approx(6.582504e-8)
    assert cost.seconds("1.5ps") == pytest.approx(1.5e-12)
    with pytest.raises(cost.CostError):
        cost.seconds("soon")


def test_devices_expand_nested_cells(tmp_path):
    folder = bench(tmp_path)
    deck(folder, "one", "10n")
    # outer: 3 of its own and 2 in each of two inner, and the top's load
    assert cost.deck_cost(folder / "one.sp") == (pytest.approx(10e-9), 8)


def test_bench_sums_decks_of_unequal_size(tmp_path):
    folder = bench(tmp_path)
    deck(folder, "short", "10n")
    deck(folder, "long", "30n", instances=2)
    figures = cost.bench_cost(folder)
    assert figures["decks"] == 2
    assert figures["simulated_ns"] == pytest.approx(40)
    assert figures["device_ns"] == pytest.approx(10 * 8 + 30 * 15)
    assert figures["cpu_s"] == 120.5


def test_table_names_bench_and_corner(tmp_path):
    folder = bench(tmp_path)
    deck(folder, "one", "2n")
    rows = cost.table(tmp_path / "spec")
    assert [(name, corner) for name, corner, _ in rows] == [("ring", "tt")]
    assert cost.main([str(tmp_path / "spec")]) == 0


def test_operating_point_deck_counts_no_time(tmp_path):
    folder = bench(tmp_path)
    (folder / "op.sp").write_text("* op\n.include cells.spice\nx1 A B VDD 0 inner\n.op\n.end\n")
    assert cost.deck_cost(folder / "op.sp") == (0.0, 2)


@pytest.mark.parametrize("log", ["nothing printed\n", "cpu_seconds = fast\n"])
def test_unread_cpu_fails(tmp_path, log):
    folder = bench(tmp_path, log)
    deck(folder, "one", "2n")
    with pytest.raises(cost.CostError):
        cost.bench_cost(folder)


def test_missing_log_include_or_cell_fails(tmp_path):
    folder = bench(tmp_path)
    (folder / "command.log").unlink()
    with pytest.raises(cost.CostError):
        cost.bench_cost(folder)

    folder = tmp_path / "other"
    folder.mkdir()
    (folder / "lost.sp").write_text("* lost\n.include gone.spice\n.tran 2e-12 1n\n.end\n")
    with pytest.raises(cost.CostError):
        cost.deck_cost(folder / "lost.sp")
    (folder / "bare.sp").write_text("* bare\nx1 A B nosuchcell\n.tran 2e-12 1n\n.end\n")
    with pytest.raises(cost.CostError):
        cost.deck_cost(folder / "bare.sp")
    (folder / "garbled.sp").write_text("* garbled\n.tran 2e-12 later\n.end\n")
    with pytest.raises(cost.CostError):
        cost.deck_cost(folder / "garbled.sp")


def test_empty_spec_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    assert cost.main([str(tmp_path)]) == 1
