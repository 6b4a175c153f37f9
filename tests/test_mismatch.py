import os
import re
import subprocess

import numpy as np
import pytest

from msc import corner
from msc.mismatch import MismatchError, apply, draws, paired, split

NETLIST = """* two cells
.subckt pair A B VDD VSS
Nn1 A B VSS VSS nmos_lvt l=20n nfin=2 $ input
Np1 A B VDD VDD pmos_lvt l=20n nfin=3
Rload A VSS 1k
Cload A VSS 1f
nlong B A
+ VSS VSS nmos_lvt l=40n
+ nfin=4 $ split over three lines
.ends pair
.subckt other X VDD VSS
Ninv X X VSS VSS nmos_slvt l=20n nfin=1
.ends other
"""


def test_same_seed_same_netlist():
    assert apply(NETLIST, 7) == apply(NETLIST, 7)


def test_different_seed_different_values():
    assert not np.allclose(draws(NETLIST, 7), draws(NETLIST, 8))


def test_sigma_near_10_mv():
    many = "\n".join(f"N{k} d g s b nmos_lvt l=20n nfin=1" for k in range(4000))
    values = draws(many, 1)
    assert values.size == 4000
    assert np.std(values) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_every_device_touched_and_no_other_line():
    before = NETLIST.split("\n")
    after = apply(NETLIST, 3).split("\n")
    assert len(after) == len(before)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    # the split instance carries its value on its last line
    assert [before[index].split()[0] for index in changed] == ["Nn1", "Np1", "+", "Ninv"]
    for index in changed:
        assert len(re.findall("delvtrand=", after[index])) == 1
    assert "delvtrand" not in "\n".join(after[index] for index in range(len(after)) if index not in changed)


def test_value_goes_before_the_comment():
    line = apply(NETLIST, 3).split("\n")[2]
    code, comment = line.split(" $ ")
    assert re.search(r"nfin=2 delvtrand=\S+$", code) and comment == "input"


def test_only_the_given_cells():
    after = apply(NETLIST, 3, cells=["other"]).split("\n")
    touched = [line.split()[0] for line in after if "delvtrand" in line]
    assert touched == ["Ninv"]
    assert draws(NETLIST, 3, cells=["pair", "other"]).size == 4
    with pytest.raises(MismatchError, match="no subcircuit"):
        apply(NETLIST, 3, cells=["pair", "missing"])


@pytest.mark.parametrize("garbled", [
    "Nbad A B VSS VSS l=20n nfin=2",
    "Nbad A B VSS nmos_lvt l=20n",
    "Nbad A B VSS VSS 20n nfin=2",
    "Nbad A B VSS VSS nmos_lvt l=20n delvtrand=0.01",
])
def test_garbled_device_line_fails(garbled):
    with pytest.raises(MismatchError):
        apply(NETLIST + garbled + "\n", 1)


def test_bad_seed_or_empty_netlist_fails():
    with pytest.raises(MismatchError):
        apply(NETLIST, -1)
    with pytest.raises(MismatchError):
        apply(NETLIST, 1.5)
    with pytest.raises(MismatchError):
        apply("* nothing\nR1 a b 1k\n", 1)


def test_ngspice_takes_delvtrand_as_a_threshold_shift(tmp_path):
    # One NMOS at three settings: delvtrand=+50 mV must pass the current of a gate 50 mV higher.
    pdk = os.environ["PDK_ROOT"]
    (tmp_path / ".spiceinit").write_text(corner.spiceinit())
    deck = "\n".join([
        "* delvtrand check",
        f".include {pdk}/asap7/models/ngspice/7nm_TT.pm",
        "vg g 0 0.35", "vgh gh 0 0.40",
        "vd0 d0 0 0.7", "N0 d0 g 0 0 nmos_lvt l=20n nfin=2",
        "vd1 d1 0 0.7", "N1 d1 g 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.05",
        "vd2 d2 0 0.7", "N2 d2 gh 0 0 nmos_lvt l=20n nfin=2",
        ".op", ".control", "run", "print i(vd0) i(vd1) i(vd2)", ".endc", ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    current = dict(re.findall(r"^i\((vd\d)\) = (\S+)", done.stdout, re.M))
    assert set(current) == {"vd0", "vd1", "vd2"}
    plain, shifted, higher = (-float(current[name]) for name in ("vd0", "vd1", "vd2"))
    assert shifted > 1.3 * plain
    assert shifted == pytest.approx(higher, rel=1e-3)


# groups of parallel instances

GROUPS = """* matched cells
.subckt cell OUT BIAS VDD VSS
Nmirror OUT BIAS VSS VSS nmos_lvt l=40n nfin=8 $ group of 4 instances of 2 fins, offset drawn with sigma/sqrt(4), mirror
Nplain BIAS BIAS VSS VSS nmos_lvt l=40n nfin=2 $ diode
Nsource MID BIAS VDD VDD pmos_lvt l=40n nfin=72 $ group of 3 instances of 24 fins, each on its own MID, offset drawn with sigma/sqrt(3), cell source
Nswitch OUT VSS MID VDD pmos_lvt l=20n
+ nfin=24 $ group of 3 instances of 8 fins, each on its own MID, offset drawn with sigma/sqrt(3)
Cw_mid MID VSS {0.45f*cap_scale} $ one wire a cell
Cw_out OUT VSS {0.15f*cap_scale}
.ends cell
"""


def test_group_of_four_draws_half_the_sigma():
    values = np.array([draws(GROUPS, seed, cells=["cell"]) for seed in range(2000)])
    assert np.std(values[:, 0]) == pytest.approx(0.005, rel=0.06)
    assert np.std(values[:, 1]) == pytest.approx(0.010, rel=0.06)
    assert np.std(values[:, 2]) == pytest.approx(0.010 / np.sqrt(3), rel=0.06)


def test_group_keeps_the_draw_order():
    plain = re.sub(r"group of \d+ instances of \d+ fins(, each on its own MID)?, offset drawn with sigma/sqrt\(\d\)", "", GROUPS)
    assert "group" not in plain
    # values are written with 7 digits
    ratio = draws(GROUPS, 5) / draws(plain, 5)
    assert ratio == pytest.approx([0.5, 1.0, 3 ** -0.5, 3 ** -0.5], rel=1e-5)


@pytest.mark.parametrize("comment", [
    "group of 0 instances of 2 fins, offset drawn with sigma/sqrt(0)",
    "group of 1 instances of 8 fins, offset drawn with sigma/sqrt(1)",
    "group of four instances of 2 fins, offset drawn with sigma/sqrt(4)",
    "group of 2.5 instances of 2 fins, offset drawn with sigma/sqrt(2.5)",
    "group of -4 instances of 2 fins, offset drawn with sigma/sqrt(-4)",
    "group of 4 instances of 2 fins, offset drawn with sigma/sqrt(2)",
    "group of 4 instances of 3 fins, offset drawn with sigma/sqrt(4)",
    "group of 4 instances of 2 fins",
    "group of 4 instances",
])
def test_malformed_group_fails(comment):
    line = f"Ng A B VSS VSS nmos_lvt l=20n nfin=8 $ {comment}\n"
    with pytest.raises(MismatchError):
        apply(NETLIST + line, 1)
    with pytest.raises(MismatchError):
        split(NETLIST + line)


def test_split_writes_every_instance():
    text = split(GROUPS)
    devices = [line.split("$")[0].split() for line in text.splitlines() if line.startswith("N")]
    names = [words[0] for words in devices]
    assert names == ["Nmirror_0", "Nmirror_1", "Nmirror_2", "Nmirror_3", "Nplain",
                     "Nsource_0", "Nsource_1", "Nsource_2", "Nswitch_0", "Nswitch_1", "Nswitch_2"]
    fins = {}
    for words in devices:
        fins[words[0].split("_")[0]] = fins.get(words[0].split("_")[0], 0) + int(words[-1][5:])
    assert fins == {"Nmirror": 8, "Nplain": 2, "Nsource": 72, "Nswitch": 24}
    assert all(words[1:5] == ["OUT", "BIAS", "VSS", "VSS"] for words in devices[:4])

    # each cell has its own MID, with its share of the wire
    assert [words[1] for words in devices[5:8]] == ["MID_0", "MID_1", "MID_2"]
    assert [words[3] for words in devices[8:]] == ["MID_0", "MID_1", "MID_2"]
    wires = [line.split()[:4] for line in text.splitlines() if line.startswith("Cw_mid")]
    assert wires == [[f"Cw_mid_{k}", f"MID_{k}", "VSS", "{(0.45f*cap_scale)/3}"] for k in range(3)]
    assert "Cw_out OUT VSS {0.15f*cap_scale}" in text and "group" not in text


def test_split_instances_draw_the_full_sigma():
    values = np.array([draws(split(GROUPS), seed) for seed in range(1000)])
    assert values.shape == (1000, 11)
    assert np.std(values) == pytest.approx(0.010, rel=0.05)


@pytest.mark.parametrize("old, new", [
    ("Nswitch OUT VSS MID", "Nswitch OUT VSS MID2"),
    ("Cw_mid MID VSS", "Rw_mid MID VSS"),
    ("Nplain BIAS BIAS VSS", "Nplain MID BIAS VSS"),
    (".subckt cell OUT BIAS", ".subckt cell OUT MID BIAS"),
    ("nfin=24 $ group of 3", "nfin=16 $ group of 2"),
])
def test_split_refuses_a_shared_own_node(old, new):
    assert old in GROUPS
    with pytest.raises(MismatchError):
        split(GROUPS.replace(old, new, 1))


def test_paired_group_takes_the_mean_of_its_instances():
    grouped, split_die = paired(GROUPS, 4)
    assert split_die == apply(split(GROUPS), 4)
    instances = np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", split_die)])
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", grouped)]
    expected = [instances[0:4].mean(), instances[4], instances[5:8].mean(), instances[8:11].mean()]
    assert values == pytest.approx(expected, rel=1e-5)
    assert re.sub(r" delvtrand=\S+", "", grouped) == GROUPS


def test_paired_groups_keep_their_sigma():
    values = np.array([[float(value) for value in re.findall(r"delvtrand=(\S+)", paired(GROUPS, seed)[0])]
                       for seed in range(1500)])
    assert np.std(values[:, 0]) == pytest.approx(0.005, rel=0.07)
    assert np.std(values[:, 1]) == pytest.approx(0.010, rel=0.07)


def test_population_figures():
    from msc.measure import MeasureError
    from msc.mismatch_groups import population, shift_pct
    assert population([6.0, 7.0, 8.0]) == pytest.approx((7.0, 1.0))
    assert shift_pct(6.3, 7.0) == pytest.approx(-10.0)
    assert shift_pct(7.0, 6.3) == pytest.approx(100 / 9)
    for garbled in ([6.0], [6.0, float("nan")], [6.0, None]):
        with pytest.raises(MeasureError):
            population(garbled)


def test_split_without_group_fails():
    with pytest.raises(MismatchError, match="no group"):
        split(NETLIST)


def test_seeded_netlist_keeps_the_named_cells_in_order():
    from msc import injected
    from msc.sim import BenchError
    text = "* cells\n.subckt b x\nN1 x g 0 0 nmos_lvt\n.ends b\n.subckt c y\n.ends c\n.subckt a z\nN2 z g 0 0 pmos_lvt\n.ends a\n"
    kept = injected.subcircuits(text, ["a", "b"])
    assert kept.split("\n")[0] == ".subckt a z" and ".subckt c" not in kept
    assert kept.index(".subckt a") < kept.index(".subckt b")
    with pytest.raises(BenchError):
        injected.subcircuits(text, ["a", "d"])


def bare(text):
    """The netlist as sign-off hands it to a bench: no comment lines and no inline comments."""
    from msc.mismatch import _code
    return "\n".join(_code(line).rstrip() for line in text.split("\n") if not line.lstrip().startswith("*"))


def test_groups_found_without_comments():
    from msc.mismatch import CELL_FOLDER
    text = (CELL_FOLDER / "msc_ring.sp").read_text() + (CELL_FOLDER / "msc_fdac.sp").read_text()
    for seed in (1, 3):
        assert np.array_equal(draws(bare(text), seed), draws(text, seed))
    # without the declarations every group would draw the full sigma
    assert not np.array_equal(draws(bare(text), 3, groups={}), draws(text, 3))


def test_declared_group_scales_the_draw():
    text = "\n".join([".subckt msc_ring VTOP VBP VDD VSS", "Nsrc VTOP VBP VDD VDD pmos_lvt l=40n nfin=1800",
                      "Nn1 P1 P3 VSS VSS nmos_lvt l=20n nfin=480", ".ends msc_ring"])
    values = np.array([draws(text, seed) for seed in range(1, 401)])
    assert np.std(values[:, 0]) == pytest.approx(0.01 / np.sqrt(20), rel=0.1)
    assert np.std(values[:, 1]) == pytest.approx(0.01, rel=0.1)
    # no declaration, full sigma
    alone = np.array([draws(text, seed, groups={})[0] for seed in range(1, 401)])
    assert np.std(alone) == pytest.approx(0.01, rel=0.1)


def test_declared_group_with_other_fins_fails():
    text = "\n".join([".subckt msc_ring VTOP VBP VDD VSS", "Nsrc VTOP VBP VDD VDD pmos_lvt l=40n nfin=900", ".ends msc_ring"])
    with pytest.raises(MismatchError):
        apply(text, 1)


def test_declaration_is_per_cell():
    text = "\n".join([".subckt other VTOP VBP VDD VSS", "Nsrc VTOP VBP VDD VDD pmos_lvt l=40n nfin=1800", ".ends other"])
    values = np.array([draws(text, seed)[0] for seed in range(1, 401)])
    assert np.std(values) == pytest.approx(0.01, rel=0.1)
