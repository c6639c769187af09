"""bias_ref DC test (lode-slice specification, section 6: a cell without logic passes a stated
DC test; spec figures.bias_ref_spread_pct_max).

The tail current of one cml_latch (its ground-pin current: QT through RE), biased from bias_ref,
both extracted, at the stated operating point, at every corner of the specification (typ, slow,
fast) (``python -m lodeslice.sim.runs op``). Each corner's current must lie within
figures.bias_ref_spread_pct_max percent of the stated tail current (cells/bias_ref/stated.yaml),
on either side; the corner furthest from it is reported.

    python -m lodeslice.gates.dcbias [--view pex|pre] [--report PATH] [--stated PATH]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


from lodeslice import config, verdict
from lodeslice.sim import bench, runs
from lodeslice.sim.report import ReportError, load, load_yaml, need, num

STATED = config.CELLS_DIR / "bias_ref" / "stated.yaml"


def stated_ua(path: Path | None = None) -> float:
    path = Path(path) if path else STATED
    d = load_yaml(path)
    v = num(need(d, "tail_current_ua", where=str(path)), "tail_current_ua")
    if v <= 0:
        raise ReportError(f"{path}: tail_current_ua must be positive")
    return v


def corners() -> list[str]:
    return runs.op_corners()


def judge(rep: dict, stated: float) -> tuple[list[str], list[str], dict]:
    fails, lines, dev = [], [], {}
    lim = num(config.spec()["figures"]["bias_ref_spread_pct_max"], "bias_ref_spread_pct_max")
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
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--stated", type=Path, default=None)
    a = ap.parse_args(argv)
    path = a.report or runs.report_path("op", a.view)
    try:
        fails, lines, dev = judge(load(path, "op"), stated_ua(a.stated))
    except (ReportError, OSError, TypeError, ValueError) as exc:
        fails, lines, dev = [f"{type(exc).__name__}: {exc}"], [], {}
    for l in lines:
        print(l)
    for x in fails:
        print("FAIL", x)
    print(f"dcbias gate ({path}):", "FAIL" if fails else "PASS")
    spread = {"spread_pct": spread_pct(dev)} if dev else {}
    verdict.record("dcbias", "bias_ref", not fails, "; ".join(fails) or "; ".join(lines[-1:]),
                   view=a.view, report=str(path), deviation_pct=dev, **spread)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "dcbias", ["bias_ref"]))
