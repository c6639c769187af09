"""Loading the JSON reports that gates judge, failing loudly.

A missing file, a file cut short (not valid JSON), a report of another kind or a missing or
non-numeric value raises ``ReportError``; a gate turns it into a failure, never a pass.
"""
from __future__ import annotations

import json
import math
from pathlib import Path


class ReportError(RuntimeError):
    pass


def load(path: Path, kind: str | None = None) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    text = path.read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path}: not valid JSON (truncated?): {exc}") from exc
    if not isinstance(data, dict):
        raise ReportError(f"{path}: expected a JSON object")
    if kind is not None and data.get("kind") != kind:
        raise ReportError(f"{path}: a report of kind '{data.get('kind')}', expected '{kind}'")
    return data


def report_inputs(rep: dict, path: Path) -> list[Path]:
    """The files a report names as its own inputs (the netlists it simulated, the CDL), each of
    which must be there with the content the report was made from: a missing or changed one raises
    ``ReportError`` (the report is not of the files the gate would bind its verdict to)."""
    from lodeslice import verdict
    rec = rep.get("inputs") or {}
    if not isinstance(rec, dict):
        raise ReportError(f"{path}: its inputs are not a mapping of files to hashes")
    bad = verdict.stale(rec, str(path))
    if bad:
        raise ReportError("; ".join(bad))
    return [verdict.where(k) for k in rec]


def load_cell_report(path: Path, kind: str, cell: str, inputs: list) -> dict:
    """A report of ``kind`` that must be of ``cell``; the files the report names as its own inputs
    (``report_inputs``) are added to ``inputs``, so that a gate's verdict is bound to them."""
    rep = load(path, kind)
    if rep.get("cell") != cell:
        raise ReportError(f"{path} is a report of {rep.get('cell')!r}")
    inputs += report_inputs(rep, path)
    return rep


def load_yaml(path: Path, what: str = "stated values") -> dict:
    """A YAML mapping; a missing, cut-short or non-mapping file raises ``ReportError``."""
    import yaml

    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {what} {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ReportError(f"{path}: not valid YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise ReportError(f"{path}: expected a mapping")
    return data


def need(d, *keys, where: str = "report"):
    cur = d
    path = []
    for k in keys:
        path.append(str(k))
        if isinstance(cur, dict) and k in cur:
            cur = cur[k]
        elif isinstance(cur, list) and isinstance(k, int) and 0 <= k < len(cur):
            cur = cur[k]
        else:
            raise ReportError(f"{where}: missing {'/'.join(path)}")
    return cur


def num(x, where: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ReportError(f"{where}: '{x}' is not a number")
    v = float(x)
    if not math.isfinite(v):
        raise ReportError(f"{where}: {x} is not finite")
    return v


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (900n, 9e-07, 1.8u, 2meg)."""
    import re
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ReportError(f"'{text}' is not a SPICE number")
    v = float(m.group(1))
    suf = m.group(2).lower()
    if suf:
        for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
            if suf.startswith(s):
                return v * _SUFFIX[s]
        raise ReportError(f"'{text}': unknown scale suffix")
    return v
