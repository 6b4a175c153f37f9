"""Readers of the tables that the block benches write for the model."""

from pathlib import Path

import numpy as np

DATA = Path(__file__).resolve().parent / "data"


class TableError(ValueError):
    """A data table is missing, garbled or not what the model needs."""


def read_table(path, columns):
    """Numeric columns of a table whose first line names its generator and whose second names its columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise TableError(f"{path}: the first line must name the generator and the run")
    names = lines[1].split()
    if names != list(columns):
        raise TableError(f"{path}: columns are {names}, expected {list(columns)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(np.isfinite(values)):
            raise TableError(f"{path}:{number}: NaN or infinite value in '{line}'")
        rows.append(values)
    if not rows:
        raise TableError(f"{path} holds no rows")
    array = np.array(rows)
    return {name: array[:, index] for index, name in enumerate(names)}, lines[0].lstrip("# ").strip()
