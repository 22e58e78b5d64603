"""A tester's record of OUT: time (s) and OUT (V), two whitespace-separated columns per line, as
ngspice's wrdata writes them; lines starting with '#' are comments. Anything else fails."""
from dataclasses import dataclass

import numpy as np


class RecordError(ValueError):
    """A record that the trim procedure must not use."""


@dataclass(frozen=True)
class Record:
    t: np.ndarray  # s, strictly increasing
    v: np.ndarray  # V at OUT


def parse_record(text: str) -> Record:
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        if len(parts) != 2:
            raise RecordError(f"line {n}: expected two columns, got {len(parts)}")
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError as e:
            raise RecordError(f"line {n}: not a number: {s!r}") from e
    if not rows:
        raise RecordError("empty record")
    a = np.asarray(rows)
    if not np.all(np.isfinite(a)):
        raise RecordError("record holds a non-finite value")
    if np.any(np.diff(a[:, 0]) <= 0):
        raise RecordError("time does not increase")
    return Record(t=a[:, 0], v=a[:, 1])


def read_record(path) -> Record:
    with open(path, encoding="ascii", errors="strict") as f:
        return parse_record(f.read())
