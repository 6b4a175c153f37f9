"""Rows whose figure inside its limit does not show the row met, with the status that stands in for "met"."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CAVEATS = ROOT / "doc" / "caveats.txt"


class CaveatError(Exception):
    pass


def read_caveats(path, names):
    """Status words by row name, one row a line as NAME WORDS. Blank lines and lines starting with # are skipped."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CaveatError(f"{path}: no such file") from None

    caveats = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise CaveatError(f"{path}, line {number}: row {fields[0]!r} has no status")
        name, words = fields[0], fields[1].strip()
        if name not in names:
            raise CaveatError(f"{path}, line {number}: row {name!r} is not in the limits")
        if name in caveats:
            raise CaveatError(f"{path}, line {number}: a second status for {name}")
        caveats[name] = words
    return caveats
