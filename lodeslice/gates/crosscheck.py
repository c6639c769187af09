"""Cross-check gate (lode-slice specification, section 5): every figure of the measured table
against an independent simulation.

    python -m lodeslice.gates.crosscheck [--measure-dir D] [--sim-dir D] [--pex-dir D]
                                         [--out D] [--bench-dir D]

Inputs: ``<measure-dir>/cml_latch.json`` and ``bias_ref.json`` (lodeslice/gates/measure.py;
schema in tests/cases/crosscheck/README.md) and the characterization's event list
``<sim-dir>/<view>/tran.json`` (its D->Q and CK->Q transitions). The independent bench,
tests/bench_independent/bench.py (its own deck writer and ngspice .meas measurement, sharing no
code with lodeslice/sim), re-simulates the same view's netlists (pex: ``<pex-dir>/<cell>/<cell>.pex.spice``;
pre: the hand-written CDL) at each corner of the table; ``--bench-dir`` reuses its results.

Checks, each corner of the specification's signoff.function.corners (typ, slow), each row:
1. value: each number of the table against the bench's figure of the same name, within the
   specification's crosscheck tolerance: relative ``one_arc_rel_tol`` (5 %); for times, or
   ``one_arc_abs_tol_ns`` (2 ps), whichever is larger. A factor of 2 is far outside both. The
   bench's differential swing is signed (Q-QB at D=1 minus at D=0), so an exchanged output
   polarity, in the netlist or in the table, gives opposite signs and fails.
2. extreme: delay_ps and ck_to_q_ps are worst (largest) values: each must equal (to the table's
   0.01 ps rounding) the largest delay of the characterization's own transitions, never their
   least; the bench's worst is the value compared in 1. Where the bench's worst and least differ
   by more than the tolerance, a reported value within tolerance of the least is named as min
   for max. (In this symmetric latch rise and fall differ by a few per cent, less than the
   tolerance, so check 2 is what catches a min taken for max there.)
3. completeness: every column of the specification's measured table is in every row; a column
   may hold a string (no figure) only where ALLOWED_TEXT says why (max_toggle_ghz of cml_latch
   needs cml_div2; bias_ref has no logic); the corners are exactly typ and slow, once each; both
   files are of the same view.
Any miss, a missing or truncated input, or a bench run that fails exits 1.
Report: <out>/crosscheck.json and crosscheck.txt.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

from lodeslice import config, verdict

CELLS = ("cml_latch", "bias_ref")
BENCH = config.REPO / "tests" / "bench_independent" / "bench.py"
TIME_FIGURES = {"delay_ps", "ck_to_q_ps"}
WORST_FIGURES = {"delay_ps": "d_to_q", "ck_to_q_ps": "ck_to_q"}    # figure -> event list in tran.json
# figures compared per cell (the bench measures each under the same name)
COMPARED = {
    "cml_latch": ["swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "ck_to_q_ps", "power_mw"],
    "bias_ref": ["tail_current_ua", "power_mw"],
}
# columns that may hold a string instead of a number, and the start of that string
ALLOWED_TEXT = {
    "cml_latch": {"max_toggle_ghz": "not built"},
    "bias_ref": {"swing_se_mv": "n/a", "swing_diff_mv": "n/a", "delay_ps": "n/a", "max_toggle_ghz": "n/a"},
}
ROUNDING_PS = 0.006          # measure.py rounds delays to 0.01 ps


class CrossError(RuntimeError):
    pass


def tolerances() -> tuple[float, float]:
    x = config.spec()["crosscheck"]
    return float(x["one_arc_rel_tol"]), float(x["one_arc_abs_tol_ns"]) * 1e3


def corners() -> list[str]:
    return list(config.spec()["signoff"]["function"]["corners"])


def _load(path: Path, what: str) -> dict:
    if not path.is_file():
        raise CrossError(f"missing {what}: {path}")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CrossError(f"{what} {path} is not complete JSON (truncated?): {exc}") from exc
    if not isinstance(d, dict):
        raise CrossError(f"{what} {path}: not a JSON object")
    return d


def _is_num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def load_table(path: Path, cell: str) -> tuple[str, dict[str, dict]]:
    """(view, {corner: row}) of one cell's measured table, checked for completeness."""
    d = _load(path, f"measured table of {cell}")
    if d.get("cell") != cell:
        raise CrossError(f"{path}: cell {d.get('cell')!r}, expected {cell}")
    view = d.get("view")
    if view not in ("pex", "pre"):
        raise CrossError(f"{path}: view {view!r} is neither pex nor pre")
    rows = d.get("rows")
    if not isinstance(rows, list) or not rows:
        raise CrossError(f"{path}: no rows")
    cols = config.spec()["views"]["measured_table_columns"]
    out: dict[str, dict] = {}
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise CrossError(f"{path}: row {i} is not an object")
        missing = [c for c in cols if c not in r]
        if missing:
            raise CrossError(f"{path}: row {i} lacks columns {missing}")
        c = r["corner"]
        if c in out:
            raise CrossError(f"{path}: corner {c} twice")
        for k in cols:
            if k in ("corner", "run"):
                continue
            v = r[k]
            if isinstance(v, str):
                allowed = ALLOWED_TEXT.get(cell, {}).get(k)
                if not allowed or not v.startswith(allowed):
                    raise CrossError(f"{path}: {c} {k} is {v!r}, not a number")
            elif not _is_num(v):
                raise CrossError(f"{path}: {c} {k} is {v!r}, not a number")
        for k in COMPARED[cell]:
            if not _is_num(r.get(k)):
                raise CrossError(f"{path}: {c} {k} is {r.get(k)!r}: a compared figure must be a number")
        out[c] = r
    if sorted(out) != sorted(corners()):
        raise CrossError(f"{path}: corners {sorted(out)}, expected {sorted(corners())}")
    return view, out


def worst_of(events: list, where: str) -> tuple[float, float]:
    """(largest, least) delay in ps of a list of transition events; none is an error."""
    if not isinstance(events, list) or not events:
        raise CrossError(f"{where}: no transitions")
    ds = []
    for i, e in enumerate(events):
        v = e.get("delay_s") if isinstance(e, dict) else None
        if not _is_num(v):
            raise CrossError(f"{where}: event {i} has no numeric delay_s")
        ds.append(v * 1e12)
    return max(ds), min(ds)


def within(reported: float, bench: float, figure: str) -> tuple[bool, float]:
    rel, abs_ps = tolerances()
    tol = abs(bench) * rel
    if figure in TIME_FIGURES:
        tol = max(tol, abs_ps)
    return abs(reported - bench) <= tol, tol


def run_bench(corner: str, view: str, pex_dir: Path, out: Path) -> dict:
    """Run the independent bench (a separate process) for one corner; its JSON result."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run([sys.executable, str(BENCH), "--corner", corner, "--view", view,
                        "--pex-dir", str(pex_dir), "--out", str(out)],
                       cwd=config.REPO, env=env, capture_output=True, text=True)
    (out / f"bench_{corner}.log").parent.mkdir(parents=True, exist_ok=True)
    (out / f"bench_{corner}.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    if r.returncode not in (0, 2):        # 2: ran, some measurements missing (their figures None)
        raise CrossError(f"independent bench failed at {corner}: {r.stderr.strip()[-2000:]}")
    res = _load(out / f"bench_{corner}.json", f"bench result {corner}")
    if r.returncode == 2 and not res.get("missing"):
        raise CrossError(f"independent bench at {corner} exited 2 but lists nothing missing")
    return res


def check(measure_dir: Path, sim_dir: Path, pex_dir: Path, out: Path,
          bench_dir: Path | None = None) -> dict:
    rep: dict = {"checks": [], "errors": [], "tolerance": dict(zip(("rel", "abs_ps"), tolerances()))}
    tables = {}
    views = set()
    for cell in CELLS:
        try:
            v, rows = load_table(measure_dir / f"{cell}.json", cell)
            tables[cell] = rows
            views.add(v)
        except CrossError as exc:
            rep["errors"].append(str(exc))
    if len(views) > 1:
        rep["errors"].append(f"measured tables of different views {sorted(views)}")
    if rep["errors"]:
        return rep
    view = views.pop()
    rep["view"] = view
    tran = None
    try:
        tran = _load(sim_dir / view / "tran.json", "characterization transient report")
        if tran.get("view") != view:
            raise CrossError(f"{sim_dir / view / 'tran.json'}: view {tran.get('view')!r}, table view {view}")
    except CrossError as exc:
        rep["errors"].append(str(exc))
    for corner in corners():
        try:
            if bench_dir is not None:
                b = _load(Path(bench_dir) / f"bench_{corner}.json", f"bench result {corner}")
            else:
                b = run_bench(corner, view, pex_dir, out / "bench")
            if b.get("corner") != corner or b.get("view") != view:
                raise CrossError(f"bench result is of {b.get('corner')}/{b.get('view')}, expected {corner}/{view}")
        except CrossError as exc:
            rep["errors"].append(str(exc))
            continue
        for cell in CELLS:
            row = tables[cell][corner]
            fig = b.get("figures", {}).get(cell, {})
            for k in COMPARED[cell]:
                item = {"cell": cell, "corner": corner, "figure": k, "reported": row[k]}
                if not _is_num(fig.get(k)):
                    item.update(ok=False, why=f"the independent bench could not measure {k} "
                                              f"(missing: {b.get('missing')})")
                    rep["checks"].append(item)
                    continue
                ok, tol = within(row[k], fig[k], k)
                item.update(bench=round(fig[k], 4), tol=round(tol, 4), ok=ok)
                if not ok:
                    why = f"{row[k]} vs independent {fig[k]:.4g} (tolerance {tol:.3g})"
                    least = fig.get(k.replace("_ps", "_least_ps")) if k in TIME_FIGURES else None
                    if _is_num(least) and abs(fig[k] - least) > tol and abs(row[k] - least) <= tol:
                        why += f"; it matches the bench's least {least:.4g}: min taken for max"
                    if k == "swing_diff_mv" and row[k] * fig[k] < 0:
                        why += "; opposite sign: output polarity exchanged"
                    item["why"] = why
                rep["checks"].append(item)
            # 2. the reported worst is the largest of the characterization's own transitions
            if cell == "cml_latch" and tran is not None:
                for k, ev in WORST_FIGURES.items():
                    item = {"cell": cell, "corner": corner, "figure": f"{k} is the worst transition",
                            "reported": row[k]}
                    try:
                        hi, lo = worst_of(tran.get("corners", {}).get(corner, {}).get(ev),
                                          f"tran.json {corner} {ev}")
                        ok = abs(row[k] - hi) <= ROUNDING_PS
                        item.update(largest=round(hi, 4), least=round(lo, 4), ok=ok)
                        if not ok:
                            item["why"] = (f"{row[k]} is not the largest of {ev} ({hi:.4f} ps)"
                                           + ("; it is the least: min taken for max"
                                              if abs(row[k] - lo) <= ROUNDING_PS else ""))
                    except CrossError as exc:
                        item.update(ok=False, why=str(exc))
                    rep["checks"].append(item)
    return rep


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.crosscheck")
    ap.add_argument("--measure-dir", type=Path, default=config.BUILD / "measure")
    ap.add_argument("--sim-dir", type=Path, default=config.BUILD / "sim")
    ap.add_argument("--pex-dir", type=Path, default=config.BUILD / "pex")
    ap.add_argument("--out", type=Path, default=config.BUILD / "crosscheck")
    ap.add_argument("--bench-dir", type=Path, default=None,
                    help="reuse bench_<corner>.json results here instead of running the bench")
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    try:
        rep = check(a.measure_dir, a.sim_dir, a.pex_dir, a.out, a.bench_dir)
    except (config.ConfigError, KeyError, TypeError) as exc:
        rep = {"checks": [], "errors": [f"{type(exc).__name__}: {exc}"]}
    bad = [c for c in rep["checks"] if not c.get("ok")]
    n_expected = len(corners()) * (sum(len(v) for v in COMPARED.values()) + len(WORST_FIGURES))
    if not rep["errors"] and len(rep["checks"]) != n_expected:
        rep["errors"].append(f"{len(rep['checks'])} checks made, {n_expected} expected")
    rep["pass"] = not rep["errors"] and not bad
    lines = [f"ERROR {e}" for e in rep["errors"]]
    for c in rep["checks"]:
        tag = "PASS" if c.get("ok") else "FAIL"
        extra = c.get("why") or (f"bench {c['bench']} tol {c['tol']}" if "bench" in c
                                 else f"largest {c.get('largest')}, least {c.get('least')}")
        lines.append(f"{tag} {c['cell']} {c['corner']} {c['figure']}: {c['reported']}; {extra}")
    lines.append(f"crosscheck gate: {'PASS' if rep['pass'] else 'FAIL'} "
                 f"({len(rep['checks'])} checks, {len(bad)} failed, {len(rep['errors'])} errors)")
    (a.out / "crosscheck.json").write_text(json.dumps(rep, indent=1, sort_keys=True) + "\n")
    (a.out / "crosscheck.txt").write_text("\n".join(lines) + "\n")
    for cell in sorted({c["cell"] for c in rep["checks"]} | {"cml_latch", "bias_ref"}):
        mine = [c for c in rep["checks"] if c["cell"] == cell]
        ok = bool(mine) and not rep["errors"] and all(c.get("ok") for c in mine)
        verdict.record("crosscheck", cell, ok, "; ".join(rep["errors"]) or
                       f"{sum(1 for c in mine if c.get('ok'))} of {len(mine)} figures agree")
    print("\n".join(lines))
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
