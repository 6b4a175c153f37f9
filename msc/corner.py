"""Model header and ngspice start-up file for one corner or crossing, for decks run outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "msc.limits.toml"
CROSSINGS = ROOT / "bench" / "crossings.toml"


def table(path):
    return {entry["name"]: entry for entry in tomllib.loads(path.read_text())["corner"]}


def corners():
    """Signoff corners and the crossings outside them, by name."""
    signoff, crossings = table(LIMITS), table(CROSSINGS)
    both = set(signoff) & set(crossings)
    if both:
        raise ValueError(f"{CROSSINGS.name} repeats the signoff corner {sorted(both)[0]}")
    return signoff | crossings


def lookup(name):
    known = corners()
    if name not in known:
        raise KeyError(f"no corner or crossing is named {name!r}")
    return known[name]


def header(name):
    corner = lookup(name)
    pdk = os.environ["PDK_ROOT"]
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ["PDK_ROOT"]
    return f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write header.sp and .spiceinit for a corner into a run folder")
    parser.add_argument("corner", choices=sorted(corners()))
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "header.sp").write_text(header(args.corner))
    (args.folder / ".spiceinit").write_text(spiceinit())
    print(args.folder / "header.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
