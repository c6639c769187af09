"""Parsers of ngspice output that fail loudly.

* ``op_block``: the values printed between two markers of the deck's .control block
  (``echo LS_BEGIN`` ... ``echo LS_END``), one ``name = value`` per line. A missing marker
  (a run cut short), a line in the block that does not read, a value that is not a number or a
  name that was asked for and is absent raises ``ParseError``.
* ``wrdata``: a table written by ``wrdata`` with ``wr_vecnames`` and ``wr_singlescale``; a
  header that lacks a vector, a short or non-numeric row, a time axis that does not increase or
  that stops before the run's end raises ``ParseError``.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

BEGIN = "LS_BEGIN"
END = "LS_END"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUM})\s*$")


class ParseError(ValueError):
    """An ngspice output lacks a value or holds a line that cannot be read."""


def _num(text: str, where: str) -> float:
    try:
        v = float(text)
    except ValueError as exc:
        raise ParseError(f"{where}: '{text}' is not a number") from exc
    if not math.isfinite(v):
        raise ParseError(f"{where}: value {text} is not finite")
    return v


def op_block(text: str, names: list[str], tag: str = "") -> dict[str, float]:
    """Values printed between ``echo LS_BEGIN<tag>`` and ``echo LS_END<tag>``."""
    b, e = BEGIN + tag, END + tag
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == b]
    ends = [i for i, l in enumerate(lines) if l.strip() == e]
    if len(starts) != 1:
        raise ParseError(f"marker {b}: found {len(starts)} times, expected once (run cut short?)")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise ParseError(f"marker {e} missing after {b} (run cut short?)")
    vals: dict[str, float] = {}
    for no in range(starts[0] + 1, ends[0]):
        l = lines[no]
        if not l.strip():
            continue
        m = _LINE.match(l)
        if not m:
            raise ParseError(f"line {no + 1} between {b} and {e} not understood: '{l.strip()}'")
        vals[m.group(1).lower()] = _num(m.group(2), f"line {no + 1}")
    missing = [n for n in names if n.lower() not in vals]
    if missing:
        raise ParseError(f"values missing between {b} and {e}: {missing}")
    return {n: vals[n.lower()] for n in names}


def wrdata(path: Path, names: list[str], t_end: float | None = None) -> dict[str, list[float]]:
    """Columns of a ``wrdata`` table (time first) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ParseError(f"missing table {path}")
    raw = path.read_text()
    if not raw.endswith("\n"):
        raise ParseError(f"{path}: last line not terminated (table truncated)")
    lines = [l for l in raw.splitlines() if l.strip()]
    if not lines:
        raise ParseError(f"{path}: empty")
    head = lines[0].split()
    want = [n.lower() for n in names]
    cols = [h.lower() for h in head]
    dup = sorted({c for c in cols if cols.count(c) > 1})
    if dup:
        raise ParseError(f"{path}: header names {dup} more than once (each column must be one vector)")
    missing = [n for n in want if n not in cols]
    if missing:
        raise ParseError(f"{path}: header lacks {missing}; header is {head}")
    data: dict[str, list[float]] = {c: [] for c in cols}
    for no, l in enumerate(lines[1:], 2):
        parts = l.split()
        if len(parts) != len(cols):
            raise ParseError(f"{path}:{no}: {len(parts)} fields, expected {len(cols)}")
        for c, p in zip(cols, parts):
            data[c].append(_num(p, f"{path}:{no}"))
    t = data[cols[0]]
    if len(t) < 2:
        raise ParseError(f"{path}: fewer than two rows")
    for i in range(1, len(t)):
        if not t[i] > t[i - 1]:
            raise ParseError(f"{path}: time does not increase at row {i + 2}")
    if t_end is not None and t[-1] < t_end * (1 - 1e-9):
        raise ParseError(f"{path}: ends at t={t[-1]:.4g} s before the run's end {t_end:.4g} s")
    out = {"time": t}
    for n in names:
        out[n] = data[n.lower()]
    return out


def interp(t: list[float], y: list[float], at: float) -> float:
    """Linear interpolation of y(t) at ``at``; outside the time axis raises."""
    if not t or at < t[0] or at > t[-1]:
        raise ParseError(f"sample time {at:.4g} s outside the table's {t[0]:.4g}..{t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def crossings(t: list[float], y: list[float], level: float = 0.0) -> list[tuple[float, int]]:
    """Times at which y crosses ``level`` (linear interpolation), each with its sense (+1 rising,
    -1 falling)."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if a < 0 <= b or a >= 0 > b:
            if b == a:
                continue
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            out.append((tc, 1 if b > a else -1))
    return out
