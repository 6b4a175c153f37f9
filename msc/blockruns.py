"""Block runs shared between benches.

Two benches at one corner often simulate the same deck: the inject bench and the loop bench's
residual both search and sweep every mismatch seed at N = 16, and the model bench's ring table is
the ring bench's. A deck is known by its content, with every included file read in place of its path,
so the first bench to reach it runs it and the other takes its log and waveforms. The store lives in
the project's build folder; a deck whose content or includes change gets a new key.
"""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

STORE = Path(__file__).resolve().parent.parent / "build" / "blockruns"
INCLUDE = re.compile(r"\.include\s+(\S+)\s*$", re.IGNORECASE)
WRITE = re.compile(r"^(\s*write\s+)\S+\.raw\b", re.IGNORECASE)
QUOTED = re.compile(r'"([^"]+)"')


class BlockRunError(RuntimeError):
    """A deck or its includes could not be read for its key."""


def _lines(text, base, seen):
    """The deck's lines as simulated: comments dropped, includes replaced by their content's key."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("*") or not line.strip():
            continue
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(".include " + file_key(Path(base, match.group(1)), seen))
            continue
        lines.append(WRITE.sub(r"\1RAW", line))
        # A file named in quotes (the co-simulation's compiled RTL) counts by its content as well.
        for name in QUOTED.findall(line):
            named = Path(base, name)
            if named.is_file():
                lines.append("file " + hashlib.sha256(named.read_bytes()).hexdigest())
    return lines


def file_key(path, seen=()):
    """Key of an included file's content, its own includes read in turn."""
    path = Path(path)
    if path in seen:
        raise BlockRunError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error}") from None
    return hashlib.sha256("\n".join(_lines(text, path.parent, (*seen, path))).encode()).hexdigest()


def deck_key(deck):
    """Key of a deck: its lines past the title, with the run folder's .spiceinit."""
    deck = Path(deck)
    try:
        _, _, body = deck.read_text().partition("\n")
    except OSError as error:
        raise BlockRunError(f"cannot read {deck}: {error}") from None
    lines = _lines(body, deck.parent, (deck,))
    init = deck.parent / ".spiceinit"
    if init.is_file():
        lines += ["spiceinit", *_lines(init.read_text(), deck.parent, (init,))]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def _copy(source, target):
    # A hard link costs no space. Every writer removes a file before writing it, so no run can write
    # through a link into the store.
    target.unlink(missing_ok=True)
    try:
        os.link(source, target)
    except OSError:
        shutil.copyfile(source, target)


@contextlib.contextmanager
def shared(deck, outputs, store=None):
    """Run a deck once for every bench that writes it alike.

    Yields True when the caller must run the deck and write outputs (files beside the deck), False
    when outputs were copied from an earlier run of the same deck. A run is kept for others only when
    the block inside raised nothing, so a failed run is run again by the next caller, and a caller
    that finds the deck in progress waits for it.
    """
    key = deck_key(deck)
    folder = Path(store or STORE) / key[:2] / key
    folder.mkdir(parents=True, exist_ok=True)
    kept = [folder / f"output{index}{Path(output).suffix}" for index, output in enumerate(outputs)]
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (folder / "done").is_file():
            for source, target in zip(kept, outputs):
                _copy(source, Path(target))
            yield False
            return
        for output in outputs:
            Path(output).unlink(missing_ok=True)
        yield True
        for source, target in zip(outputs, kept):
            _copy(Path(source), target)
        (folder / "done").write_text(str(deck) + "\n")
