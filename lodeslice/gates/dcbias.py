"""DC test of a cell without logic (lode-slice specification, section 6: a cell without logic
passes a stated DC test; section 8: the spread figure its cell.yaml names, ``figures.spread_pct_max``).

The cell's operating-point report (``python -m lodeslice.sim.runs op --cell C``: its probe cell,
``tests.dc.probe`` of cells/C/cell.yaml, biased from it, both extracted, at the probe's stated
state) at every corner of the specification (typ, slow, fast) gives the probe's tail current (the
emitter current of its tail device). Each corner's current must lie within the spread figure
(percent) of the cell's stated tail current
(``stated.tail_current_ua``), on either side; the corner furthest from it is reported and its
deviation recorded as the cell's spread.

    python -m lodeslice.gates.dcbias --cell C
"""
from __future__ import annotations

import argparse
import sys

from lodeslice import cells as cellreg
from lodeslice import verdict
from lodeslice.sim import runs
from lodeslice.sim.report import ReportError, load_cell_report, need, num


def stated_ua(c: cellreg.Cell) -> float:
    v = num(need(c.stated, "tail_current_ua", where=str(c.folder / "cell.yaml")), "tail_current_ua")
    if v <= 0:
        raise ReportError(f"{c.folder / 'cell.yaml'}: tail_current_ua must be positive")
    return v


def corners() -> list[str]:
    return runs.op_corners()


def spread_limit(c: cellreg.Cell) -> float:
    key, v = c.figure("spread_pct_max")
    return num(v, key)


def judge(rep: dict, stated: float, lim: float) -> tuple[list[str], list[str], dict]:
    fails, lines, dev = [], [], {}
    for c in corners():
        try:
            i = num(need(rep, "corners", c, "tail_current_a", where="op report"), f"{c} tail") * 1e6
        except ReportError as exc:
            fails.append(str(exc))
            continue
        pct = (i - stated) / stated * 100
        dev[c] = pct
        lines.append(f"{c}: tail current {i:.2f} uA, {pct:+.2f} % of the stated {stated:g} uA")
        if abs(pct) > lim:
            fails.append(f"{c}: tail current {i:.2f} uA is {pct:+.3f} % off the stated {stated:g} uA "
                         f"(limit +-{lim:g} %)")
    if dev and len(dev) == len(corners()):
        w = max(dev, key=lambda c: abs(dev[c]))
        lines.append(f"worst: {dev[w]:+.2f} % at {w} (limit +-{lim:g} %)")
    return fails, lines, dev


def spread_pct(dev: dict[str, float]) -> float:
    """The spread written for section 8's figure: the largest deviation from the stated value,
    in magnitude, over the corners (percent)."""
    if not dev:
        raise ReportError("no corner deviations: no spread")
    return round(max(abs(v) for v in dev.values()), 3)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.dcbias")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("op", "pex", a.cell)
    inputs = [path]
    dev: dict = {}
    try:
        c = cellreg.get(a.cell)
        inputs.append(c.folder / "cell.yaml")
        rep = load_cell_report(path, "op", a.cell, inputs)
        fails, lines, dev = judge(rep, stated_ua(c), spread_limit(c))
    except (ReportError, cellreg.CellError, OSError, TypeError, ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    spread = {"spread_pct": spread_pct(dev)} if dev else {}
    return verdict.report("dcbias", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path), deviation_pct=dev, **spread)


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "dcbias", verdict.argv_cells("--cell", [])))
