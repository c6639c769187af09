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

* independent: every figure of both cells that the report states and the gate judges (clk->Q
  rise, fall and the worse of them, energy per cycle, setup and hold of D rising and falling, and
  the worse setup and the worse hold) against the independent bench's
  (tests/bench_independent/ff_bench.py: its own decks, measurement and bisection, run by ``make
  ffcompare`` on the same extracted netlists into ``$LODE_BUILD/ffcompare/indep/``, one file per
  cell, ``ff_bench_<cell>_<view>.json``), by ``crosscheck``: clk->Q within CROSS_REL (1 %) or
  CROSS_ABS_PS, energy within 1 % or CROSS_ABS_FJ, setup and hold within CROSS_CONSTRAINT_PS.
  The independent result must be of the report's view and corner, must have read the very netlist
  the characterization simulated (same path and hash, still on disk), and must list no missing
  measurement; a result missing, cut short or of another netlist fails, and so does any
  disagreement (lode-slice specification, section 5).

Setup and hold are named as in Liberty (rise_constraint, fall_constraint): by the transition of D
that is constrained, D's transition before the active edge for setup and after it for hold
(``naming`` of the report's timing must say so; a report named otherwise fails).

The setup/hold tolerance, CROSS_CONSTRAINT_PS = 0.5 ps: each bench reports the least passing time
of its bisection, which lies within its resolution above that bench's threshold (the
characterization's 1000 ps / 2**12 = 0.244 ps, the independent bench's 800 ps / 2**12 = 0.195 ps),
so the two can differ by up to the larger resolution from the bisections alone; their sum, 0.44
ps, rounded up to 0.5 ps leaves room for the benches' other differences (Gear against trapezoidal
integration, each its own settled clk->Q as the push-out reference). The gate checks that the two
resolutions add up to no more than it. It must stay well below the gaps it is to see: between rise
and fall of each constraint, between setup and hold, and each figure's own size (a factor of 2
moves a figure by its size); tests/test_ffbench.py checks on the sign-off's figures (the fixtures
char.json and indep.json, written from the run that reports/column-core.md names, where both
benches' figures and their differences are printed) that each such gap is more than twice it.

Anything incomplete or undecided fails; a miss of a section 8 ratio is named in the verdict
(``misses``) and goes on the unmet list (section 8), without failing the gate. ``crosscheck`` is
tested on fixtures (tests/cases/ffbench): each figure just inside and just past its tolerance on
each side, a factor of 2, rise and fall exchanged, setup and hold exchanged, min for max.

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
# the independent cross-check: relative, with an absolute floor (clk->Q, energy); absolute for
# setup and hold (bisections; module text)
CROSS_REL = 0.01
CROSS_ABS_PS = 0.5
CROSS_ABS_FJ = 0.05
CROSS_CONSTRAINT_PS = 0.5
SEQUENCE_KEYS = ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_ps", "energy_per_cycle_fj")
CONSTRAINT_KEYS = ("setup_rise_ps", "setup_fall_ps", "setup_ps", "hold_rise_ps", "hold_fall_ps", "hold_ps")
FIGURE_KEYS = SEQUENCE_KEYS + CONSTRAINT_KEYS
# the report's timing must name setup and hold as Liberty does (lodeslice.sim.ffbench.NAMING)
NAMING = "liberty: rise/fall is the constrained transition of D"
INDEP_DIR = ("ffcompare", "indep")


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
    naming = need(c, "timing", where=w).get("naming")
    if naming != NAMING:
        raise ReportError(f"{w}: setup and hold named {naming!r}, not {NAMING!r} (rise/fall: the "
                          f"constrained transition of D, as in Liberty)")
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
def tolerance(key: str, indep_value: float, rel: float = CROSS_REL) -> float:
    """The cross-check's tolerance of a figure (module text)."""
    if key in CONSTRAINT_KEYS:
        return CROSS_CONSTRAINT_PS
    floor = CROSS_ABS_FJ if key.endswith("_fj") else CROSS_ABS_PS
    return max(rel * abs(indep_value), floor)


def crosscheck(char: dict, indep: dict, rel: float = CROSS_REL, keys=FIGURE_KEYS) -> list[str]:
    """Each figure ``keys`` of an independent bench ``indep`` ({cell: {clk_to_q_rise_ps, ...,
    hold_ps}}) against the characterization's ``char`` (the same keys, e.g. ``cell_figures``): clk->Q
    and energy within ``rel`` of the independent value or the absolute floor, whichever is larger;
    setup and hold within CROSS_CONSTRAINT_PS. Returns the disagreements (none: agreement). A figure
    missing on either side, and a cell on one side only, is a disagreement."""
    out = []
    for cell, fi in indep.items():
        fc = char.get(cell)
        if fc is None:
            out.append(f"{cell}: not in the characterization")
            continue
        for k in keys:
            a, b = fc.get(k), fi.get(k)
            if isinstance(a, bool) or isinstance(b, bool) or not isinstance(a, (int, float)) or \
                    not isinstance(b, (int, float)) or not (math.isfinite(a) and math.isfinite(b)):
                out.append(f"{cell} {k}: characterization {a!r}, independent {b!r}")
                continue
            tol = tolerance(k, b, rel)
            if abs(a - b) > tol:
                out.append(f"{cell} {k}: characterization {a:.3f}, independent {b:.3f} "
                           f"(differ by {abs(a - b):.3f}, tolerance {tol:.3f})")
    for cell in char:
        if cell not in indep:
            out.append(f"{cell}: not re-measured by the independent bench")
    return out


def indep_path(cell: str, view: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD).joinpath(*INDEP_DIR) / f"ff_bench_{cell}_{view}.json"


def _indep_figures(r: dict, name: str, rep: dict, w: str) -> dict:
    """The independent result ``r`` of cell ``name`` checked against the report ``rep`` (view,
    corner, the netlist it read, its bisections); returns its figures, raises ReportError."""
    for k in ("cell", "view", "corner"):
        want = name if k == "cell" else rep.get(k)
        if r.get(k) != want:
            raise ReportError(f"{w}: {k} {r.get(k)!r}, the comparison's {want!r}")
    if r.get("missing") != []:
        raise ReportError(f"{w}: measurements missing: {r.get('missing')!r}")
    if "constrained transition of D" not in str(r.get("naming")):
        raise ReportError(f"{w}: setup and hold not named by the constrained transition of D "
                          f"(naming {r.get('naming')!r})")
    ins = r.get("inputs")
    if not isinstance(ins, dict) or not ins:
        raise ReportError(f"{w}: names no input files")
    bad = verdict.stale(ins, w)
    if bad:
        raise ReportError("; ".join(bad))
    files = need(rep, "cells", name, "files", where="ffcompare")
    net = str(Path(files[0]).resolve()) if files else None
    rin = rep.get("inputs") or {}
    # the independent bench names files by absolute paths; the report by lodeslice/verdict.py key
    if net is None or ins.get(net) is None or ins.get(net) != rin.get(verdict.key(net)):
        raise ReportError(f"{w}: did not read the netlist the characterization simulated ({net}, "
                          f"hash {str(rin.get(net))[:12]}); it read {sorted(ins)}")
    out = {k: num(need(r, k, where=w), f"{w} {k}") for k in FIGURE_KEYS}
    cells = need(rep, "cells", name, where="ffcompare")
    for kind in ("setup", "hold"):
        for tr in ("rise", "fall"):
            b = need(r, "constraints", kind, tr, where=w)
            br = need(b, "bracket_ps", where=w)
            if not isinstance(br, list) or len(br) != 2:
                raise ReportError(f"{w}: {kind} of D {tr}: bracket {br!r} is not two times")
            lo, hi = (num(x, f"{w} {kind} {tr} bracket") for x in br)
            res = num(need(b, "resolution_ps", where=w), f"{w} {kind} {tr} resolution")
            val = num(need(b, "value_ps", where=w), f"{w} {kind} {tr}")
            if val != out[f"{kind}_{tr}_ps"] or not lo + res < val < hi - res:
                raise ReportError(f"{w}: {kind} of D {tr} {val} ps at its bracket's end or not its figure: undecided")
            rc = num(need(cells, "timing", kind, tr, "resolution_s", where="ffcompare"), "resolution") * 1e12
            if not 0 < res or res + rc > CROSS_CONSTRAINT_PS:
                raise ReportError(f"{w}: {kind} of D {tr}: the bisections close to {rc:.3f} and {res:.3f} ps, "
                                  f"together more than the cross-check's {CROSS_CONSTRAINT_PS} ps: undecided")
    return out


def independent(rep: dict, figs: dict, build: Path | None = None) -> tuple[list[str], list[str], dict, list[Path]]:
    """(failures, lines, {cells: {cell: figures}, run, tolerances}, files read) of the independent
    cross-check of a comparison report ``rep`` whose figures ``figs`` (``judge``) were taken."""
    fails, lines, out, paths = [], [], {"cells": {}, "runs": {}}, []
    view = rep.get("view")
    names = [rep.get("cell"), rep.get("reference")]
    for name in names:
        p = indep_path(str(name), str(view), build)
        paths.append(p)
        w = f"independent bench on {name} ({p})"
        try:
            r = load(p)
            out["cells"][name] = _indep_figures(r, name, rep, w)
            out["runs"][name] = r.get("run") or {}
        except ReportError as exc:
            fails.append(f"{exc} (tests/bench_independent/ff_bench.py, run by `make ffcompare`)")
    char = {n: figs[n] for n in names if n in figs}
    if out["cells"]:
        bad = crosscheck(char, out["cells"])
        fails += [f"independent cross-check: {b}" for b in bad]
        for name, fi in out["cells"].items():
            fc = char.get(name, {})
            for k in FIGURE_KEYS:
                if k in fc:
                    lines.append(f"cross-check {name} {k}: {fc[k]:.3f}, independent {fi[k]:.3f} "
                                 f"(tolerance {tolerance(k, fi[k]):.3f})")
    out["tolerances"] = {"clk_to_q": f"{CROSS_REL * 100:g} % of the independent value or {CROSS_ABS_PS} ps",
                         "energy": f"{CROSS_REL * 100:g} % of the independent value or {CROSS_ABS_FJ} fJ",
                         "setup_hold_ps": CROSS_CONSTRAINT_PS}
    return fails, lines, out, paths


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
        f2, l2, figs["independent"], paths = independent(rep, figs)
        fails, lines = fails + f2, lines + l2
        inputs += paths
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
