"""The replica stages of msc_pulsegen against stage 1 of msc_ring."""

import re
import shutil
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"

# replica stage name: (fin divisor, capacitor divisor, fF taken off the fixed capacitor, switch divisor)
PULSE_STAGES = {name: (20, 23.5, 2.02, 20) for name in ("rp", "r0", "r2", "r3", "r4")}
SLOW_STAGES = {"r1": (20, 23.5 / 3, 2.02, 20 / 1.75)}
CLOCK_STAGES = {name: (5, 5.875, 7.81, 5) for name in ("ls", "lr", "ld")}
STAGES = PULSE_STAGES | SLOW_STAGES | CLOCK_STAGES


class NetlistError(ValueError):
    pass


def subcircuit(path, name):
    """Device lines of one subcircuit, continuation lines joined, comments dropped."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            lines.append(line)
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise NetlistError(f"{path.name} holds no subcircuit {name}")
    return lines[1:]


def devices(path, name):
    """Transistors as (drain, gate, source, bulk, model, l, nfin) and capacitors in fF, by instance name."""
    transistors, capacitors = {}, {}
    for line in subcircuit(path, name):
        words = line.split()
        if words[0][0] in "Nn":
            match = re.fullmatch(r"(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+) nfin=(\d+)", " ".join(words))
            if not match:
                raise NetlistError(f"cannot read transistor line '{line}'")
            transistors[words[0]] = match.groups()[1:7] + (int(match.group(8)),)
        elif words[0][0] in "Cc":
            match = re.fullmatch(r"\{([\d.]+)([fp])\*cap_scale(\*wire_scale)?\}", words[3])
            if not match:
                raise NetlistError(f"cannot read capacitor line '{line}'")
            scale = 1.0 if match.group(2) == "f" else 1000.0
            capacitors[words[0]] = (words[1], words[2], float(match.group(1)) * scale)
    return transistors, capacitors


def ring_stage(ring):
    """Stage 1 of the ring: NMOS and PMOS, fixed capacitor, bank capacitors and switches."""
    transistors, capacitors = devices(ring, "msc_ring")
    try:
        return {"n": transistors["Nn1"], "p": transistors["Np1"], "fixed": capacitors["Cf1"][2],
                "bank": [capacitors[f"Cb1_{bit}"][2] for bit in range(4)],
                "switch": [transistors[f"Nsw1_{bit}"] for bit in range(4)]}
    except KeyError as missing:
        raise NetlistError(f"stage 1 of the ring lacks {missing}") from None


def check_replica(ring, pulsegen):
    """Raise NetlistError unless every replica stage matches stage 1 of the ring at its ratios."""
    stage = ring_stage(ring)
    transistors, capacitors = devices(pulsegen, "msc_pulsegen")

    def get(table, name):
        if name not in table:
            raise NetlistError(f"msc_pulsegen lacks {name}")
        return table[name]

    for name, (fins, capacitor, trim, switches) in STAGES.items():
        for kind in ("n", "p"):
            device = get(transistors, f"N{name}_{kind}")
            reference = stage[kind]
            if device[4:6] != reference[4:6]:
                raise NetlistError(f"N{name}_{kind} is {device[4]} at l={device[5]}, the ring's is {reference[4]} at l={reference[5]}")
            if device[6] != max(1, round(reference[6] / fins)):
                raise NetlistError(f"N{name}_{kind} has {device[6]} fins, not the ring's {reference[6]} over {fins}")
        expected = stage["fixed"] / capacitor - trim
        fixed = get(capacitors, f"C{name}")[2]
        if abs(fixed - expected) > 0.005 * expected:
            raise NetlistError(f"C{name} is {fixed} fF, not {expected:.4g} fF")
        for bit in range(4):
            expected = stage["bank"][bit] / capacitor
            value = get(capacitors, f"C{name}_b{bit}")[2]
            if abs(value - expected) > 0.005 * expected:
                raise NetlistError(f"C{name}_b{bit} is {value} fF, not {expected:.4g} fF")
            switch = get(transistors, f"N{name}_s{bit}")
            if switch[1] != f"BAND{bit}" or switch[6] != max(1, round(stage["switch"][bit][6] / switches)):
                raise NetlistError(f"N{name}_s{bit} is not the ring's switch {bit} over {switches:.4g}")

            # open plate tied to its node as in the ring
            tie = get(transistors, f"N{name}_sh{bit}")
            if tie[:5] != (name, f"BAND{bit}", f"{name}_k{bit}", "VDD", "pmos_lvt"):
                raise NetlistError(f"N{name}_sh{bit} does not tie {name}_k{bit} to {name} on BAND{bit}")


def local_nets_without_wire(path, name):
    """Nets inside a subcircuit that carry no wire capacitor."""
    lines = subcircuit(path, name)
    ports = set(next(line for line in path.read_text().replace("\n+", " ").splitlines()
                     if line.startswith(".subckt") and line.split()[1] == name).split()[2:])
    nets, wired = set(), set()
    for line in lines:
        words = line.split()
        if words[0][0] in "Nn":
            nets.update(words[1:5])
        elif words[0][0] in "CcRr":
            nets.update(words[1:3])
            if words[0].startswith("Cw_"):
                wired.add(words[1])
    return sorted(nets - ports - wired)


def test_replica_matches_ring():
    check_replica(SPICE / "msc_ring.sp", SPICE / "msc_pulsegen.sp")


def test_known_sizes():
    transistors, capacitors = devices(SPICE / "msc_pulsegen.sp", "msc_pulsegen")
    assert transistors["Nr2_n"][6] == 24 and transistors["Nr2_p"][6] == 40
    assert transistors["Nlr_n"][6] == 96 and transistors["Nlr_p"][6] == 160
    assert capacitors["Cr2_b3"][2] == pytest.approx(4.664, abs=0.002)
    assert capacitors["Clr_b3"][2] == pytest.approx(18.66, abs=0.01)
    assert capacitors["Cr1_b3"][2] == pytest.approx(13.99, abs=0.005)


def test_every_local_net_has_wire():
    for cell in ("msc_pulsegen", "msc_latch", "msc_inject"):
        assert local_nets_without_wire(SPICE / f"{cell}.sp", cell) == []


def copies(tmp_path):
    ring = tmp_path / "msc_ring.sp"
    pulsegen = tmp_path / "msc_pulsegen.sp"
    shutil.copy(SPICE / "msc_ring.sp", ring)
    shutil.copy(SPICE / "msc_pulsegen.sp", pulsegen)
    return ring, pulsegen


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_changed_ring_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    edit(ring, "Nn1 P1 P3 VSS VSS nmos_lvt l=40n nfin=480", "Nn1 P1 P3 VSS VSS nmos_lvt l=40n nfin=960")
    with pytest.raises(NetlistError, match="Nrp_n"):
        check_replica(ring, pulsegen)


def test_changed_bank_capacitor_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    edit(pulsegen, "Cr3_b2 r3 r3_k2 {2.332f*cap_scale}", "Cr3_b2 r3 r3_k2 {1.166f*cap_scale}")
    with pytest.raises(NetlistError, match="Cr3_b2"):
        check_replica(ring, pulsegen)


def test_changed_switch_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    edit(pulsegen, "Nlr_s3 lr_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=26", "Nlr_s3 lr_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=13")
    with pytest.raises(NetlistError, match="Nlr_s3"):
        check_replica(ring, pulsegen)


def test_changed_fixed_capacitor_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    edit(ring, "Cf1 P1 VSS {76f*cap_scale}", "Cf1 P1 VSS {152f*cap_scale}")
    with pytest.raises(NetlistError, match="Crp "):
        check_replica(ring, pulsegen)


@pytest.mark.parametrize("device", ["Nr1_p", "Nls_sh3"])
def test_missing_device_fails(tmp_path, device):
    ring, pulsegen = copies(tmp_path)
    text = pulsegen.read_text()
    pulsegen.write_text("\n".join(line for line in text.splitlines() if not line.startswith(device + " ")))
    with pytest.raises(NetlistError, match=f"lacks {device}"):
        check_replica(ring, pulsegen)


def test_missing_ring_stage_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    text = ring.read_text()
    ring.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Cb1_2 ")))
    with pytest.raises(NetlistError, match="Cb1_2"):
        check_replica(ring, pulsegen)


def test_garbled_line_fails(tmp_path):
    ring, pulsegen = copies(tmp_path)
    edit(pulsegen, "Nr0_n r0 rp VSS VSS nmos_lvt l=40n nfin=24", "Nr0_n r0 rp VSS VSS nmos_lvt l=40n fins=24")
    with pytest.raises(NetlistError, match="cannot read"):
        check_replica(ring, pulsegen)
