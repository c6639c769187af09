"""Swing gate (lode-slice specification, section 6; spec signoff.swing: corners typ and slow,
minimum: the cell's stated value, ``stated.swing`` of cells/<cell>/cell.yaml).

From the function transient's samples (``python -m lodeslice.sim.runs tran --cell C``), each
sample is a 1 where Q > QB and a 0 where Q < QB (Q, QB: the cell's output pair); then
* single-ended swing of Q: the lowest Q among the 1s minus the highest Q among the 0s; of QB the
  same with QB's high and low samples; the cell's single-ended swing is the smaller of the two;
* differential swing (peak-to-peak): the lowest Q-QB among the 1s minus the highest among the 0s.
Each corner's figures must reach the stated minimum (>=); the worst corner is reported.
A corner without both a 1 and a 0 cannot show a swing and fails.

    python -m lodeslice.gates.swing --cell C
"""
from __future__ import annotations

import argparse
import sys

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import runs
from lodeslice.sim.report import ReportError, load_cell_report, need, num


def stated(c: cellreg.Cell) -> dict:
    where = str(c.folder / "cell.yaml")
    sw = need(c.stated, "swing", where=where)
    return {"se_min_mv": num(need(sw, "se_min_mv", where=where), "se_min_mv"),
            "diff_min_mv": num(need(sw, "diff_min_mv", where=where), "diff_min_mv")}


def swing_of(samples: list[dict], where: str = "") -> dict:
    """Single-ended and differential swing (V) of a list of samples {vq, vqb}."""
    ones, zeros = [], []
    for i, s in enumerate(samples):
        vq = num(need(s, "vq", where=f"{where} sample {i}"), f"{where} sample {i} vq")
        vqb = num(need(s, "vqb", where=f"{where} sample {i}"), f"{where} sample {i} vqb")
        if vq > vqb:
            ones.append((vq, vqb))
        elif vq < vqb:
            zeros.append((vq, vqb))
        else:
            raise ReportError(f"{where} sample {i}: Q = QB, neither 1 nor 0")
    if not ones or not zeros:
        raise ReportError(f"{where}: {len(ones)} ones and {len(zeros)} zeros: no swing to measure")
    se_q = min(q for q, _ in ones) - max(q for q, _ in zeros)
    se_qb = min(qb for _, qb in zeros) - max(qb for _, qb in ones)
    diff = min(q - qb for q, qb in ones) - max(q - qb for q, qb in zeros)
    return {"se_q": se_q, "se_qb": se_qb, "se": min(se_q, se_qb), "diff": diff}


def judge(rep: dict, st: dict) -> tuple[list[str], list[str], dict]:
    fails, lines, out = [], [], {}
    corners = config.spec()["signoff"]["swing"]["corners"]
    for c in corners:
        try:
            samples = need(rep, "corners", c, "samples", where="tran report")
            sw = swing_of(samples, c)
        except ReportError as exc:
            fails.append(str(exc))
            continue
        out[c] = sw
        se, df = sw["se"] * 1e3, sw["diff"] * 1e3
        lines.append(f"{c}: swing SE {se:.1f} mV (Q {sw['se_q'] * 1e3:.1f}, QB {sw['se_qb'] * 1e3:.1f}), "
                     f"differential {df:.1f} mV p-p")
        if se < st["se_min_mv"]:
            fails.append(f"{c}: single-ended swing {se:.2f} mV below the stated {st['se_min_mv']} mV")
        if df < st["diff_min_mv"]:
            fails.append(f"{c}: differential swing {df:.2f} mV below the stated {st['diff_min_mv']} mV")
    if out and len(out) == len(corners):
        wse = min(out, key=lambda c: out[c]["se"])
        wdf = min(out, key=lambda c: out[c]["diff"])
        lines.append(f"worst: SE {out[wse]['se'] * 1e3:.1f} mV at {wse}, differential "
                     f"{out[wdf]['diff'] * 1e3:.1f} mV at {wdf} (stated minimum {st['se_min_mv']} / "
                     f"{st['diff_min_mv']} mV)")
    return fails, lines, out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.swing")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("tran", "pex", a.cell)
    inputs = [path]
    try:
        c = cellreg.get(a.cell)
        inputs.append(c.folder / "cell.yaml")
        rep = load_cell_report(path, "tran", a.cell, inputs)
        fails, lines, _ = judge(rep, stated(c))
    except (ReportError, cellreg.CellError, OSError, TypeError, ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("swing", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "swing", verdict.argv_cells("--cell", [])))
