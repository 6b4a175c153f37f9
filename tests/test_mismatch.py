import os
import re
import subprocess

import numpy as np
import pytest

from msc import corner
from msc.mismatch import MismatchError, apply, draws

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


def test_seeded_netlist_keeps_the_named_cells_in_order():
    from msc import injected
    from msc.sim import BenchError
    text = "* cells\n.subckt b x\nN1 x g 0 0 nmos_lvt\n.ends b\n.subckt c y\n.ends c\n.subckt a z\nN2 z g 0 0 pmos_lvt\n.ends a\n"
    kept = injected.subcircuits(text, ["a", "b"])
    assert kept.split("\n")[0] == ".subckt a z" and ".subckt c" not in kept
    assert kept.index(".subckt a") < kept.index(".subckt b")
    with pytest.raises(BenchError):
        injected.subcircuits(text, ["a", "d"])
