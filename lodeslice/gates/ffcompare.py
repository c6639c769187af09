"""Flip-flop comparison gate (lode-slice specification, section 8, figures.capture_ff_vs_dfrbp_1;
the bench of section 10: typ, sequence 1111010110010000 at comparison.clock_mhz with
comparison.edge_ps edges, four sg13g2_inv_1 inputs of load).

It judges ``$LODE_BUILD/ffcompare/ffcompare.json`` (written by ``python -m lodeslice.sim.ffbench
compare``):

* complete: the report is of the specification's cells (the capture flip-flop and
  kit.reference_flops[0]), corner, sequence, clock, edge and supply; for each cell clk->Q rise and
  fall, setup and hold of both D senses (each bisection closed to ``RESOLUTION_MAX_PS`` and strictly
  inside its bracket: a bisection that never left its bracket is undecided), energy per cycle
  over the sequence's 16 cycles; the area of both cells from their boundaries, capture_ff's with
  its share of tap_row; every input file of the report still there with its hash;
* extracted: section 8 compares both cells after extraction; a report of another view fails (its
  figures are printed, and its misses named, all the same);
* the figures against the section 8 ratios: area (with taps) over the reference's at most
  ``area_max``; energy per cycle over the reference's at most ``energy_per_cycle_max``; the worse
  clk->Q (the larger of rise and fall) over the reference's worse at most ``clk_to_q_max``. Each
  miss is named in ``unmet`` (figure, measured ratio, limit, run) for the unmet list.

Anything incomplete or undecided fails; a miss of a section 8 ratio is named in the verdict
(``misses``) and goes on the unmet list (section 8), without failing the gate. ``crosscheck`` compares the report's figures
with an independent bench's (tests/bench_independent/ff_bench.py), tightly enough to catch a factor
of 2, a swapped edge and min for max (tests/test_ffbench.py).

    python -m lodeslice.gates.ffcompare
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.sim.report import ReportError, load, need, num

GATE = "ffcompare"
FIGURE = "capture_ff_vs_dfrbp_1"
RESOLUTION_MAX_PS = 1.0           # a setup or hold bisection must close to this
BRACKET_PS = (-400.0, 600.0)      # the bisections' brackets (lodeslice.sim.ffbench)
# the independent cross-check: relative, with an absolute floor
CROSS_REL = 0.01
CROSS_ABS_PS = 0.5
CROSS_ABS_FJ = 0.05


def report_path(build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "ffcompare" / "ffcompare.json"


def _pos(x, where: str) -> float:
    v = num(x, where)
    if not v > 0:
        raise ReportError(f"{where}: {v} is not positive")
    return v


def cell_figures(rep: dict, name: str) -> dict:
    """The figures of one cell of the report (ps, fJ); a missing or undecided one raises."""
    c = need(rep, "cells", name, where="ffcompare")
    w = f"ffcompare {name}"
    out = {"clk_to_q_rise_ps": _pos(need(c, "clk_to_q_ps", "rise", where=w), f"{w} clk->Q rise"),
           "clk_to_q_fall_ps": _pos(need(c, "clk_to_q_ps", "fall", where=w), f"{w} clk->Q fall"),
           "energy_per_cycle_fj": _pos(need(c, "energy_per_cycle_fj", where=w), f"{w} energy")}
    out["clk_to_q_ps"] = max(out["clk_to_q_rise_ps"], out["clk_to_q_fall_ps"])
    cycles = num(need(c, "energy", "cycles", where=w), f"{w} cycles")
    if cycles != len(config.spec()["comparison"]["sequences"][2]):
        raise ReportError(f"{w}: energy over {cycles} cycles, not the sequence's")
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            b = need(c, "timing", kind, sense, where=w)
            val = num(need(b, "value_s", where=w), f"{w} {kind} {sense}") * 1e12
            res = num(need(b, "resolution_s", where=w), f"{w} {kind} {sense} resolution") * 1e12
            if not 0 < res <= RESOLUTION_MAX_PS:
                raise ReportError(f"{w}: {kind} ({sense}) bisection closed to {res:.3g} ps, not "
                                  f"within {RESOLUTION_MAX_PS} ps: undecided")
            if not BRACKET_PS[0] + res < val < BRACKET_PS[1] - res:
                raise ReportError(f"{w}: {kind} ({sense}) {val:.1f} ps at its bracket's end: undecided")
            out[f"{kind}_{sense}_ps"] = val
        out[f"{kind}_ps"] = max(out[f"{kind}_rise_ps"], out[f"{kind}_fall_ps"])
    return out


def judge(rep: dict, build: Path | None = None) -> tuple[list[str], list[str], dict, list[dict]]:
    """(failures, lines, figures, unmet) of a comparison report (module text)."""
    fails, lines, figs, unmet = [], [], {}, []
    sp = config.spec()
    cmp_ = sp["comparison"]
    limits = sp["figures"][FIGURE]
    ref = sp["kit"]["reference_flops"][0]
    cell = next(c["name"] for c in sp["cells"] if c["name"] == FIGURE.split("_vs_")[0])
    want = {"kind": "ffcompare", "cell": cell, "reference": ref, "corner": cmp_["corner"],
            "sequence": cmp_["sequences"][2], "clock_mhz": cmp_["clock_mhz"],
            "edge_ps_0_100": cmp_["edge_ps"], "vdd": config.corner(cmp_["corner"])["cmos_v"]}
    for k, v in want.items():
        if rep.get(k) != v:
            fails.append(f"report's {k} is {rep.get(k)!r}, the specification's {v!r}")
    if fails:
        return fails, lines, figs, unmet
    if "sg13g2_inv_1" not in str(rep.get("load")) or "4 x" not in str(rep.get("load")):
        fails.append(f"load {rep.get('load')!r} is not four sg13g2_inv_1 inputs")
    view = rep.get("view")
    if view != "pex":
        fails.append(f"view {view!r}: section 8 compares both cells extracted (this run is the "
                     f"schematic's; its figures are printed, not signed off)")
    inputs = rep.get("inputs") or {}
    if not inputs:
        fails.append("the report names no input files")
    fails += verdict.stale(inputs, "the report")
    run = (rep.get("run") or {}).get("command", "?")
    for name in (cell, ref):
        try:
            figs[name] = cell_figures(rep, name)
        except ReportError as exc:
            fails.append(str(exc))
    # area
    try:
        a_ref = _pos(need(rep, "area", "ref", "area_um2", where="ffcompare area"), "reference area")
        ca = need(rep, "area", where="ffcompare").get("cell")
        if not ca:
            raise ReportError(f"capture_ff's area missing: {rep['area'].get('missing', 'no reason given')}")
        a_cell = _pos(need(ca, "area_with_taps_um2", where="ffcompare area"), "cell area with taps")
        for k in ("tap_width_um", "tap_pitch_um", "tap_share_um2"):
            _pos(need(ca, k, where="ffcompare area"), k)
        figs.setdefault("area", {})["ratio"] = a_cell / a_ref
        figs["area"].update({"cell_um2": a_cell, "ref_um2": a_ref})
    except ReportError as exc:
        fails.append(str(exc))
    # ratios
    ratios = {}
    if cell in figs and ref in figs:
        ratios["energy_per_cycle_max"] = figs[cell]["energy_per_cycle_fj"] / figs[ref]["energy_per_cycle_fj"]
        ratios["clk_to_q_max"] = figs[cell]["clk_to_q_ps"] / figs[ref]["clk_to_q_ps"]
        for s in ("rise", "fall"):
            lines.append(f"clk->Q {s}: {cell} {figs[cell][f'clk_to_q_{s}_ps']:.2f} ps, {ref} "
                         f"{figs[ref][f'clk_to_q_{s}_ps']:.2f} ps")
        for k in ("setup", "hold"):
            lines.append(f"{k} (rise/fall): {cell} {figs[cell][f'{k}_rise_ps']:.1f}/{figs[cell][f'{k}_fall_ps']:.1f} ps, "
                         f"{ref} {figs[ref][f'{k}_rise_ps']:.1f}/{figs[ref][f'{k}_fall_ps']:.1f} ps")
        lines.append(f"energy per cycle: {cell} {figs[cell]['energy_per_cycle_fj']:.3f} fJ, {ref} "
                     f"{figs[ref]['energy_per_cycle_fj']:.3f} fJ")
    if "area" in figs:
        ratios["area_max"] = figs["area"]["ratio"]
        lines.append(f"area: {cell} {figs['area']['cell_um2']:.3f} um2 with its tap share, {ref} "
                     f"{figs['area']['ref_um2']:.3f} um2")
    for key, lim in limits.items():
        if key not in ratios:
            lines.append(f"{key}: not measured (limit {lim})")
            continue
        r = ratios[key]
        ok = r <= lim
        lines.append(f"{key}: ratio {r:.3f} (limit {lim}): {'met' if ok else 'MISSED'}")
        if not ok:
            # section 8: an unmet figure is a row on the unmet list (lodeslice/unmet.py reads the
            # verdict's misses); the gate judges that the figure was measured
            unmet.append({"figure": f"{FIGURE}.{key}", "measured_ratio": round(r, 4), "limit": lim,
                          "view": view, "run": run})
    figs["ratios"] = ratios
    return fails, lines, figs, unmet


# ---- the independent cross-check ------------------------------------------------------------
def crosscheck(char: dict, indep: dict, rel: float = CROSS_REL) -> list[str]:
    """Each figure of an independent bench ``indep`` ({cell: {clk_to_q_rise_ps, clk_to_q_fall_ps,
    clk_to_q_ps, energy_per_cycle_fj}}) against the characterization's ``char`` (the same keys,
    e.g. ``cell_figures``): within ``rel`` or the absolute floor, whichever is larger. Returns the
    disagreements (none: agreement). A figure missing on either side is a disagreement."""
    out = []
    for cell, fi in indep.items():
        fc = char.get(cell)
        if fc is None:
            out.append(f"{cell}: not in the characterization")
            continue
        for k in ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_ps", "energy_per_cycle_fj"):
            a, b = fc.get(k), fi.get(k)
            if not isinstance(a, (int, float)) or not isinstance(b, (int, float)) or \
                    not (math.isfinite(a) and math.isfinite(b)):
                out.append(f"{cell} {k}: characterization {a!r}, independent {b!r}")
                continue
            floor = CROSS_ABS_FJ if k.endswith("_fj") else CROSS_ABS_PS
            tol = max(rel * abs(b), floor)
            if abs(a - b) > tol:
                out.append(f"{cell} {k}: characterization {a:.3f}, independent {b:.3f} "
                           f"(differ by {abs(a - b):.3f}, tolerance {tol:.3f})")
    for cell in char:
        if cell not in indep:
            out.append(f"{cell}: not re-measured by the independent bench")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.ffcompare")
    ap.parse_args(argv)
    path = report_path()                 # its fixed place under the build (no switch names another)
    inputs = [path]
    view, figs, unmet = None, {}, []
    try:
        rep = load(path, "ffcompare")
        view = rep.get("view")
        inputs += [verdict.where(k) for k in (rep.get("inputs") or {})]
        fails, lines, figs, unmet = judge(rep)
    except (ReportError, OSError, TypeError, ValueError, KeyError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    cell = FIGURE.split("_vs_")[0]
    misses = [f"{u['figure']}: ratio {u['measured_ratio']} above {u['limit']}" for u in unmet]
    for m in misses:
        lines.append(f"MISS {m}")
    return verdict.report(GATE, cell, fails, lines, str(path), inputs=inputs, view=view or "unknown",
                          figures=figs, unmet=unmet, misses=misses, report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, GATE, [FIGURE.split("_vs_")[0]]))
