"""A tester's record of OUT, as the probe floor and the trim bench write it: a CSV text whose first line
that is not a comment is a header naming its columns, then one row a sample, fields separated by commas
or by whitespace (the header's separator is the file's). Columns: time in seconds (named t, time or
time_s) and OUT in volts (named out, vout, out_v or v(out)); other columns are allowed and not read.
Lines starting with '#' are comments. Anything else fails with a RecordError: a byte that is not ASCII,
a missing header or column, a row of another width, a field that is not a number, a non-finite value,
time that does not increase, and a gap (a time step over 1.5 times the record's median step).
"""
from dataclasses import dataclass
import re

import numpy as np

TIME_NAMES = ("t", "time", "time_s")
OUT_NAMES = ("out", "vout", "out_v", "v(out)")
GAP_FACTOR = 1.5   # a step this many times the median step is a gap, not jitter


class RecordError(ValueError):
    """A record that the trim procedure must not use."""


@dataclass(frozen=True)
class Record:
    t: np.ndarray  # s, strictly increasing, evenly sampled
    v: np.ndarray  # V at OUT


def _split(line: str, comma: bool) -> list[str]:
    return [f.strip() for f in line.split(",")] if comma else line.split()


def parse_record(text: str) -> Record:
    header = None
    comma = False
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if header is None:
            comma = "," in s
            header = [h.lower() for h in _split(s, comma)]
            if any(re.fullmatch(r"[-+.0-9eE]+", h) for h in header):
                raise RecordError(f"line {n}: no header naming the columns (first row is {s!r})")
            if len(set(header)) != len(header):
                raise RecordError(f"line {n}: a column named twice in the header {s!r}")
            it = [i for i, h in enumerate(header) if h in TIME_NAMES]
            io = [i for i, h in enumerate(header) if h in OUT_NAMES]
            if len(it) != 1 or len(io) != 1:
                raise RecordError(f"line {n}: the header must name one time column ({', '.join(TIME_NAMES)}) "
                                  f"and one OUT column ({', '.join(OUT_NAMES)}); it has {header}")
            it, io = it[0], io[0]
            continue
        parts = _split(s, comma)
        if len(parts) != len(header):
            raise RecordError(f"line {n}: {len(parts)} fields, the header names {len(header)}")
        try:
            rows.append((float(parts[it]), float(parts[io])))
        except ValueError as e:
            raise RecordError(f"line {n}: not a number: {s!r}") from e
    if header is None:
        raise RecordError("empty record: no header")
    if not rows:
        raise RecordError("empty record: a header and no samples")
    a = np.asarray(rows)
    if not np.all(np.isfinite(a)):
        raise RecordError("record holds a non-finite value")
    dt = np.diff(a[:, 0])
    if np.any(dt <= 0):
        k = int(np.argmax(dt <= 0))
        raise RecordError(f"time does not increase at sample {k + 1} (t = {a[k + 1, 0]:.9g} s)")
    if len(dt) >= 2:
        step = float(np.median(dt))
        k = int(np.argmax(dt))
        if dt[k] > GAP_FACTOR * step:
            raise RecordError(f"gap in the record: {dt[k] * 1e6:.3g} us without samples after "
                              f"t = {a[k, 0] * 1e3:.4f} ms (the record's step is {step * 1e6:.3g} us)")
    return Record(t=a[:, 0], v=a[:, 1])


def read_record(path) -> Record:
    data = open(path, "rb").read()
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as e:
        raise RecordError(f"{path}: undecodable byte 0x{data[e.start]:02x} at offset {e.start}") from e
    try:
        return parse_record(text)
    except RecordError as e:
        raise RecordError(f"{path}: {e}") from e


def write_record(path, t, v, comment: str = "", digits: int = 9) -> None:
    """Writes a record in the format parse_record reads (comma-separated, header time_s,out_v)."""
    lines = [f"# {c}" for c in comment.splitlines()] + ["time_s,out_v"]
    lines += [f"{a:.{digits}e},{b:.{digits}e}" for a, b in zip(t, v)]
    with open(path, "w", encoding="ascii") as f:
        f.write("\n".join(lines) + "\n")
