"""Cross-check gate (lode-slice specification, section 5): every figure of the measured table
against an independent simulation.

    python -m lodeslice.gates.crosscheck [--measure-dir D] [--sim-dir D] [--pex-dir D]
                                         [--out D] [--bench-dir D] [--dcbias PATH] [--bias-stated PATH]

Inputs: ``<measure-dir>/cml_latch.json`` and ``bias_ref.json`` (lodeslice/gates/measure.py;
schema in tests/cases/crosscheck/README.md) and the characterization's event list
``<sim-dir>/<view>/tran.json`` (its D->Q and CK->Q transitions). The independent bench,
tests/bench_independent/bench.py (its own deck writer and ngspice .meas measurement, sharing no
code with lodeslice/sim), re-simulates the same view's netlists (pex: ``<pex-dir>/<cell>/<cell>.pex.spice``;
pre: the hand-written CDL) at each corner of the table, and at each further corner of the
specification (fast) its DC deck alone; ``--bench-dir`` reuses its results. Also read: the
characterization's operating point ``<sim-dir>/<view>/op.json`` (lodeslice/sim/runs.py op, what
the headroom gate judges), the dcbias gate's verdict (``--dcbias``, default
``<verdicts>/dcbias/bias_ref.json``, its ``deviation_pct`` per corner) and bias_ref's stated tail
current (``--bias-stated``, default cells/bias_ref/stated.yaml).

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
4. headroom, each corner of the specification (typ, slow, fast), each npn13G2 of cml_latch and
   bias_ref (the hand-written CDL's devices, counted here from the CDL text): Vce = V(c) - V(e)
   and Vbc = V(b) - V(c) from op.json's terminal voltages (as the headroom gate takes them)
   against the bench's own .meas of the same device (the bench finds each CDL device in the
   netlist by its terminal nets itself), within HEADROOM_TOL_V = 1 mV on either side. Why 1 mV:
   both benches solve the same circuit at the same operating point; on the extracted netlists
   they agree within 2.1 uV (the print resolution), so 1 mV leaves a margin of ~500; and it is
   below the smallest difference a fault makes in these cells: Vce and Vbc exchanged at QX1 slow
   (0.2609 vs 0.2648 V) differ by 4.0 mV, the smallest non-zero |Vbc| (QC1 fast, 14.9 mV) doubled
   or with its sign flipped moves by 14.9 or 29.8 mV, and the closest two devices' (Vce, Vbc)
   differ by 22 mV. (bias_ref's QD is diode-connected: its Vbc is 0 V, which no sign or factor
   changes.) A miss names what the reported value matches: the opposite sign, the other
   quantity, another device's value.
5. tail deviation, each corner of the specification: the dcbias gate's deviation_pct against
   (I_bench - I_stated) / I_stated * 100, I_bench the bench's latch ground-pin current at D=1,
   CK=1 (the figure compared in 1 at typ and slow), within DEVIATION_TOL_PCT = 0.05 percentage
   points (0.25 uA at 500 uA): the benches agree within 1e-4 points; the smallest deviation here
   (-0.25 % at typ) with its sign flipped moves by 0.5 points, and a current doubled by 100.
6. tail spread: the dcbias verdict's spread_pct (the largest |deviation| over the corners, which
   the report prints) against the largest |bench deviation| over the same corners, within
   DEVIATION_TOL_PCT (its rounding to 0.001 is far inside); taken with min for max, or as the
   largest signed deviation, it names the corner it matches instead. A verdict without
   spread_pct (the dcbias gate writes none when it fails) fails this check.
Checks made = (table corners) x (compared figures + extreme checks) + (specification corners) x
(2 x npn13G2 of both CDLs + 1) + 1; any other count is an error.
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

import yaml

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
HEADROOM_TOL_V = 0.001       # Vce, Vbc: op.json vs the bench (check 4; why in the docstring)
DEVIATION_TOL_PCT = 0.05     # dcbias deviation_pct vs the bench (check 5), percentage points
HEADROOM_Q = ("vce", "vbc")
BIAS_STATED = config.CELLS_DIR / "bias_ref" / "stated.yaml"


class CrossError(RuntimeError):
    pass


def tolerances() -> tuple[float, float]:
    x = config.spec()["crosscheck"]
    return float(x["one_arc_rel_tol"]), float(x["one_arc_abs_tol_ns"]) * 1e3


def corners() -> list[str]:
    return list(config.spec()["signoff"]["function"]["corners"])


def op_corners() -> list[str]:
    """Every corner of the specification (section 4): headroom and the DC test run at each."""
    return [c["name"] for c in config.spec()["corners"]]


def all_corners() -> list[str]:
    return list(dict.fromkeys(corners() + op_corners()))


def cdl_npns(cell: str) -> list[str]:
    """Names of the npn13G2 of a cell's hand-written CDL (a reader of this gate's own: the model
    is the token before the first name=value)."""
    path = config.CELLS_DIR / cell / f"{cell}.cdl"
    if not path.is_file():
        raise CrossError(f"missing CDL {path}")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, ended, out = False, False, []
    for ln in lines:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            inside = len(f) > 1 and f[1] == cell
        elif f[0].upper() == ".ENDS":
            ended = ended or inside
            inside = False
        elif inside:
            eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
            if eq >= 2 and f[eq - 1].lower() == "npn13g2":
                out.append(f[0])
    if not ended:
        raise CrossError(f"{path}: no complete .SUBCKT {cell}")
    if not out:
        raise CrossError(f"{path}: no npn13G2")
    return out


def headroom_of(v: dict, where: str) -> dict[str, float]:
    """{vce: V(c) - V(e), vbc: V(b) - V(c)} of one device's terminal voltages {c, b, e}."""
    if not isinstance(v, dict):
        raise CrossError(f"{where}: no terminal voltages")
    t = {}
    for k in ("c", "b", "e"):
        if not _is_num(v.get(k)):
            raise CrossError(f"{where}: V({k}) is {v.get(k)!r}, not a number")
        t[k] = float(v[k])
    return {"vce": t["c"] - t["e"], "vbc": t["b"] - t["c"]}


def load_op(path: Path, view: str) -> dict[str, dict]:
    """{corner: {cell: {device: {vce, vbc}}}} from the characterization's op.json: every corner
    of the specification once, every CDL npn13G2 of both cells, nothing else."""
    d = _load(path, "characterization operating point")
    if d.get("kind") != "op":
        raise CrossError(f"{path}: kind {d.get('kind')!r}, expected op")
    if d.get("view") != view:
        raise CrossError(f"{path}: view {d.get('view')!r}, table view {view}")
    cs = d.get("corners")
    if not isinstance(cs, dict) or sorted(cs) != sorted(op_corners()):
        raise CrossError(f"{path}: corners {sorted(cs) if isinstance(cs, dict) else cs!r}, "
                         f"expected {sorted(op_corners())}")
    out: dict = {}
    for c in op_corners():
        devs = cs[c].get("devices") if isinstance(cs[c], dict) else None
        if not isinstance(devs, dict):
            raise CrossError(f"{path}: {c} has no devices")
        for cell in CELLS:
            want = cdl_npns(cell)
            got = devs.get(cell)
            if not isinstance(got, dict) or sorted(got) != sorted(want):
                raise CrossError(f"{path}: {c} {cell} devices "
                                 f"{sorted(got) if isinstance(got, dict) else got!r}, CDL has {sorted(want)}")
            for dev in want:
                rec = got[dev]
                out.setdefault(c, {}).setdefault(cell, {})[dev] = headroom_of(
                    rec.get("v") if isinstance(rec, dict) else None, f"{path}: {c} {cell}/{dev}")
        extra = sorted(set(devs) - set(CELLS))
        if extra:
            raise CrossError(f"{path}: {c} has cells {extra} beyond {list(CELLS)}")
    return out


def verdicts_dir() -> Path:
    """Where the gates record their verdicts (as lodeslice/verdict.py writes them)."""
    return Path(os.environ["LODE_VERDICTS"]) if os.environ.get("LODE_VERDICTS") else config.BUILD / "verdicts"


def spread(dev: dict[str, float]) -> tuple[float, str]:
    """(largest |deviation|, its corner) over the corners; an empty dict is an error."""
    if not dev:
        raise CrossError("no deviations: no spread")
    c = max(dev, key=lambda k: abs(dev[k]))
    return abs(dev[c]), c


def load_dcbias(path: Path, view: str) -> dict[str, float]:
    """{corner: deviation_pct} of the dcbias gate's verdict, every corner of the specification;
    its spread_pct (None if it wrote none) under the key "_spread"."""
    d = _load(path, "dcbias verdict")
    if d.get("gate") != "dcbias" or d.get("cell") != "bias_ref":
        raise CrossError(f"{path}: gate/cell {d.get('gate')!r}/{d.get('cell')!r}, expected dcbias/bias_ref")
    if d.get("view") != view:
        raise CrossError(f"{path}: view {d.get('view')!r}, table view {view}")
    dev = d.get("deviation_pct")
    if not isinstance(dev, dict) or sorted(dev) != sorted(op_corners()):
        raise CrossError(f"{path}: deviation_pct corners {sorted(dev) if isinstance(dev, dict) else dev!r}, "
                         f"expected {sorted(op_corners())}")
    for c, v in dev.items():
        if not _is_num(v):
            raise CrossError(f"{path}: {c} deviation_pct is {v!r}, not a number")
    sp = d.get("spread_pct")
    if sp is not None and not _is_num(sp):
        raise CrossError(f"{path}: spread_pct is {sp!r}, not a number")
    return {**{c: float(v) for c, v in dev.items()}, "_spread": sp}


def stated_tail_ua(path: Path) -> float:
    if not path.is_file():
        raise CrossError(f"missing stated values {path}")
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise CrossError(f"{path}: not valid YAML: {exc}") from exc
    v = d.get("tail_current_ua") if isinstance(d, dict) else None
    if not _is_num(v) or v <= 0:
        raise CrossError(f"{path}: tail_current_ua is {v!r}, not a positive number")
    return float(v)


def headroom_check(rep_q: dict[str, dict[str, float]], bench_q: dict[str, dict], dev: str, q: str) -> dict:
    """One device's Vce or Vbc at one corner: reported (op.json) against the bench. rep_q and
    bench_q hold every device of the cell at that corner, for naming what a miss matches."""
    r = rep_q[dev][q]
    b = bench_q[dev][q]
    ok = abs(r - b) <= HEADROOM_TOL_V
    item = {"reported": round(r, 6), "bench": round(b, 6), "tol": HEADROOM_TOL_V, "ok": ok}
    if not ok:
        why = f"{r:.6f} V vs independent {b:.6f} V (tolerance {HEADROOM_TOL_V * 1e3:.0f} mV)"
        other = "vbc" if q == "vce" else "vce"
        if abs(r + b) <= HEADROOM_TOL_V:
            why += "; it is the bench's value with the sign flipped"
        if abs(r - bench_q[dev][other]) <= HEADROOM_TOL_V:
            why += f"; it matches the bench's {other}: Vce and Vbc exchanged"
        if b != 0 and abs(r - 2 * b) <= HEADROOM_TOL_V:
            why += "; it is twice the bench's value"
        if r != 0 and abs(2 * r - b) <= HEADROOM_TOL_V:
            why += "; it is half the bench's value"
        like = sorted(d for d in bench_q if d != dev and _is_num(bench_q[d].get(q))
                      and abs(r - bench_q[d][q]) <= HEADROOM_TOL_V)
        if like:
            why += f"; it matches the bench's {q} of {', '.join(like)}: another device's value"
        item["why"] = why
    return item


def largest_miss(items: list[dict]) -> dict | None:
    """The check with the largest |reported - bench| (None if none has both)."""
    best = None
    for it in items:
        if _is_num(it.get("reported")) and _is_num(it.get("bench")):
            d = abs(it["reported"] - it["bench"])
            if best is None or d > best[0]:
                best = (d, it)
    return None if best is None else {**best[1], "difference": best[0]}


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


def run_bench(corner: str, view: str, pex_dir: Path, out: Path, dc_only: bool = False) -> dict:
    """Run the independent bench (a separate process) for one corner; its JSON result."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run([sys.executable, str(BENCH), "--corner", corner, "--view", view,
                        "--pex-dir", str(pex_dir), "--out", str(out)] + (["--dc-only"] if dc_only else []),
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
          bench_dir: Path | None = None, dcbias: Path | None = None,
          bias_stated: Path | None = None) -> dict:
    rep: dict = {"checks": [], "errors": [], "tolerance": dict(zip(("rel", "abs_ps"), tolerances()))}
    rep["tolerance"].update(headroom_v=HEADROOM_TOL_V, deviation_pct=DEVIATION_TOL_PCT)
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
    op = dev_pct = stated = None
    try:
        op = load_op(sim_dir / view / "op.json", view)
    except CrossError as exc:
        rep["errors"].append(str(exc))
    try:
        dev_pct = load_dcbias(Path(dcbias) if dcbias else verdicts_dir() / "dcbias" / "bias_ref.json", view)
    except CrossError as exc:
        rep["errors"].append(str(exc))
    try:
        stated = stated_tail_ua(Path(bias_stated) if bias_stated else BIAS_STATED)
    except CrossError as exc:
        rep["errors"].append(str(exc))
    bench_dev: dict[str, float] = {}
    for corner in all_corners():
        try:
            if bench_dir is not None:
                b = _load(Path(bench_dir) / f"bench_{corner}.json", f"bench result {corner}")
            else:
                b = run_bench(corner, view, pex_dir, out / "bench", dc_only=corner not in corners())
            if b.get("corner") != corner or b.get("view") != view:
                raise CrossError(f"bench result is of {b.get('corner')}/{b.get('view')}, expected {corner}/{view}")
        except CrossError as exc:
            rep["errors"].append(str(exc))
            continue
        if corner in corners():
            table_checks(rep, corner, b, tables, tran)
        if corner in op_corners():
            bd = headroom_checks(rep, corner, b, op, dev_pct, stated)
            if bd is not None:
                bench_dev[corner] = bd
    if dev_pct is not None and stated is not None:
        spread_check(rep, dev_pct, bench_dev)
    return rep


def spread_check(rep: dict, dev_pct: dict, bench_dev: dict[str, float]) -> None:
    """Check 6: the dcbias verdict's spread_pct against the bench's largest |deviation|."""
    r = dev_pct.get("_spread")
    item = {"cell": "bias_ref", "corner": "all", "figure": "tail spread_pct (dcbias)", "reported": r}
    if not _is_num(r):
        item.update(ok=False, why="the dcbias verdict has no spread_pct (it writes none when the DC test fails)")
    elif sorted(bench_dev) != sorted(op_corners()):
        item.update(ok=False, why=f"the bench measured the tail current at {sorted(bench_dev)} only, "
                                  f"not at every corner {sorted(op_corners())}")
    else:
        b, where = spread(bench_dev)
        ok = abs(r - b) <= DEVIATION_TOL_PCT
        item.update(bench=round(b, 5), tol=DEVIATION_TOL_PCT, ok=ok, corner_of_largest=where)
        if not ok:
            why = f"{r} % vs the bench's largest |deviation| {b:.4f} % at {where}"
            least = min(bench_dev, key=lambda k: abs(bench_dev[k]))
            if abs(r - abs(bench_dev[least])) <= DEVIATION_TOL_PCT:
                why += f"; it is the least |deviation| (at {least}): min taken for max"
            signed = max(bench_dev, key=lambda k: bench_dev[k])
            if abs(r - bench_dev[signed]) <= DEVIATION_TOL_PCT and signed != where:
                why += f"; it is the largest signed deviation (at {signed}), not the largest in magnitude"
            item["why"] = why
    rep["checks"].append(item)


def table_checks(rep: dict, corner: str, b: dict, tables: dict, tran: dict | None) -> None:
    """Checks 1 and 2 at one corner of the measured table."""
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


def headroom_checks(rep: dict, corner: str, b: dict, op: dict | None, dev_pct: dict | None,
                    stated: float | None) -> float | None:
    """Checks 4 and 5 at one corner of the specification. Inputs that could not be read are
    errors already (recorded by the caller); their checks are not made. Returns the bench's
    deviation (percent) at this corner, None if it has none."""
    bd = None
    bh = b.get("headroom")
    if op is not None:
        for cell in CELLS:
            devs = cdl_npns(cell)
            bc = bh.get(cell) if isinstance(bh, dict) else None
            for dev in devs:
                for q in HEADROOM_Q:
                    item = {"cell": cell, "corner": corner, "figure": f"{dev} {q}",
                            "reported": round(op[corner][cell][dev][q], 6)}
                    bd = bc.get(dev) if isinstance(bc, dict) else None
                    if not isinstance(bd, dict) or not _is_num(bd.get(q)):
                        item.update(ok=False, why=f"the independent bench did not measure {cell}/{dev} {q} "
                                                  f"(missing: {b.get('missing')})")
                    else:
                        bench_q = {d: v for d, v in bc.items() if isinstance(v, dict)}
                        item.update(headroom_check(op[corner][cell], bench_q, dev, q))
                    rep["checks"].append(item)
            if isinstance(bc, dict):
                extra = sorted(set(bc) - set(devs))
                if extra:
                    rep["errors"].append(f"bench {corner}: {cell} devices {extra} that the CDL lacks")
    if dev_pct is not None and stated is not None:
        i = b.get("figures", {}).get("bias_ref", {}).get("tail_current_ua")
        r = dev_pct[corner]
        item = {"cell": "bias_ref", "corner": corner, "figure": "tail deviation_pct (dcbias)", "reported": r}
        if not _is_num(i):
            item.update(ok=False, why=f"the independent bench could not measure the tail current "
                                      f"(missing: {b.get('missing')})")
        else:
            bd = (i - stated) / stated * 100
            ok = abs(r - bd) <= DEVIATION_TOL_PCT
            item.update(bench=round(bd, 5), tol=DEVIATION_TOL_PCT, ok=ok, bench_current_ua=round(i, 4),
                        stated_ua=stated)
            if not ok:
                why = (f"{r:+.4f} % vs independent {bd:+.4f} % ({i:.2f} uA against the stated {stated:g} uA; "
                       f"tolerance {DEVIATION_TOL_PCT} points); reported current "
                       f"{stated * (1 + r / 100):.2f} uA")
                if abs(r + bd) <= DEVIATION_TOL_PCT:
                    why += "; opposite sign: deviation taken the wrong way round"
                ratio = (1 + r / 100) / (1 + bd / 100)
                if abs(ratio - 2) < 0.01 or abs(ratio - 0.5) < 0.005:
                    why += f"; the reported current is {ratio:.3g} x the bench's"
                item["why"] = why
        rep["checks"].append(item)
    return bd


def n_expected_checks() -> int:
    npn = sum(len(cdl_npns(c)) for c in CELLS)
    return (len(corners()) * (sum(len(v) for v in COMPARED.values()) + len(WORST_FIGURES))
            + len(op_corners()) * (len(HEADROOM_Q) * npn + 1) + 1)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.crosscheck")
    ap.add_argument("--measure-dir", type=Path, default=config.BUILD / "measure")
    ap.add_argument("--sim-dir", type=Path, default=config.BUILD / "sim")
    ap.add_argument("--pex-dir", type=Path, default=config.BUILD / "pex")
    ap.add_argument("--out", type=Path, default=config.BUILD / "crosscheck")
    ap.add_argument("--bench-dir", type=Path, default=None,
                    help="reuse bench_<corner>.json results here instead of running the bench")
    ap.add_argument("--dcbias", type=Path, default=None,
                    help="the dcbias gate's verdict (default <verdicts>/dcbias/bias_ref.json)")
    ap.add_argument("--bias-stated", type=Path, default=None,
                    help="bias_ref's stated values (default cells/bias_ref/stated.yaml)")
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    try:
        rep = check(a.measure_dir, a.sim_dir, a.pex_dir, a.out, a.bench_dir, a.dcbias, a.bias_stated)
        n_expected = n_expected_checks()
    except (config.ConfigError, CrossError, KeyError, TypeError, AttributeError) as exc:
        rep = {"checks": [], "errors": [f"{type(exc).__name__}: {exc}"]}
        n_expected = None
    bad = [c for c in rep["checks"] if not c.get("ok")]
    if not rep["errors"] and len(rep["checks"]) != n_expected:
        rep["errors"].append(f"{len(rep['checks'])} checks made, {n_expected} expected")
    hm = largest_miss([c for c in rep["checks"] if c["figure"].endswith((" vce", " vbc"))])
    if hm:
        rep["largest_headroom_difference"] = hm
    rep["pass"] = not rep["errors"] and not bad
    lines = [f"ERROR {e}" for e in rep["errors"]]
    for c in rep["checks"]:
        tag = "PASS" if c.get("ok") else "FAIL"
        extra = c.get("why") or (f"bench {c['bench']} tol {c['tol']}" if "bench" in c
                                 else f"largest {c.get('largest')}, least {c.get('least')}")
        lines.append(f"{tag} {c['cell']} {c['corner']} {c['figure']}: {c['reported']}; {extra}")
    if hm:
        lines.append(f"largest |op.json - bench| of Vce/Vbc: {hm['difference'] * 1e3:.4f} mV at "
                     f"{hm['corner']} {hm['cell']}/{hm['figure']} (tolerance {HEADROOM_TOL_V * 1e3:.0f} mV)")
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
    sys.exit(verdict.run_gate(main, "crosscheck", ["cml_latch", "bias_ref"]))
