"""Cross-check gate (lodeslice/gates/crosscheck.py) and the independent bench
(tests/bench_independent/bench.py), per cell.

Fixtures: tests/cases/crosscheck/good/ is a build folder written by make_fixtures.py beside it from
the characterization's own run on the extracted netlists (which it holds, so the bench runs on the
same netlists as the characterization did); each fault folder there and in
tests/cases/crosscheck_headroom/ is an overlay holding the one file it changes. The tests call the
gate's functions with the fixtures' paths (``fixed_inputs(cell, build=case, verdicts=...)``), never
the build's. good/'s extracted netlists label their ports only (their inner nets are numbered):
the bench pairs their devices with the CDL's by topology. The bench runs for real (ngspice, one
thread): once per cell for the whole module (``benches``), whose results are then given to the
cases that vary the reported side, and in full where a case varies what the bench reads. The command line is run on a temporary copy of good/ as
its LODE_BUILD and LODE_VERDICTS. Nothing is skipped: a missing tool or file fails.
"""
from __future__ import annotations

import copy
import dataclasses
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.gates import crosscheck

REPO = config.REPO
PY = sys.executable
CASES = REPO / "tests" / "cases" / "crosscheck"
HCASES = REPO / "tests" / "cases" / "crosscheck_headroom"
GOOD = CASES / "good"
# the descriptions and CDL that good/'s netlists were extracted against (the project's cells/ may
# move on; a fixture stays bound to what it was made from)
LCELLS = CASES / "cells"
LATCH, BIAS = "cml_latch", "bias_ref"
LATCH_DEVS = ["QC1", "QC2", "QD1", "QD2", "QT", "QX1", "QX2"]
# typ, slow: 6 figures + 2 extremes; typ, slow, fast: Vce and Vbc of 7 npn13G2
N_LATCH = 2 * (6 + 2) + 3 * 2 * 7
# typ, slow: 2 figures; typ, slow, fast: Vce and Vbc of 1 npn13G2 and the deviation; the spread
N_BIAS = 2 * 2 + 3 * (2 * 1 + 1) + 1
sys.path.insert(0, str(REPO / "tests" / "bench_independent"))
import bench  # noqa: E402


def cell(name: str) -> cellreg.Cell:
    return cellreg.get(name, LCELLS) if name in (LATCH, BIAS) else cellreg.get(name)


def make_case(tmp: Path, overlay: Path | None = None, name: str = "case", good: Path = GOOD) -> Path:
    """A copy of good/ with an overlay's files laid over it."""
    dst = Path(tmp) / name
    shutil.copytree(good, dst)
    if overlay is not None:
        for f in overlay.rglob("*"):
            if f.is_file():
                (dst / f.relative_to(overlay)).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(f, dst / f.relative_to(overlay))
    return dst


def inputs(case: Path, name: str) -> crosscheck.Inputs:
    return crosscheck.fixed_inputs(cell(name), build=case, verdicts=case / "verdicts")


def gate(case: Path, name: str, out: Path, benches=None, c: cellreg.Cell | None = None):
    """The gate's checks on a case: (report, lines). ``benches``: one run's results (module
    fixture), None to run the bench here."""
    b = copy.deepcopy(benches[name]) if isinstance(benches, dict) and name in benches else benches
    return crosscheck.evaluate(c or cell(name), inputs(case, name), out, b)


def line_of(lines: list[str], name: str, corner: str, figure: str) -> str:
    return next(ln for ln in lines if ln.startswith(("PASS", "FAIL")) and f" {name} {corner} {figure}:" in ln)


def failing(rep: dict) -> list[tuple[str, str, str]]:
    return sorted((c["cell"], c["corner"], c["figure"]) for c in rep["checks"] if not c["ok"])


def jload(p: Path) -> dict:
    return json.loads(Path(p).read_text())


def jedit(p: Path, fn) -> None:
    d = jload(p)
    fn(d)
    Path(p).write_text(json.dumps(d, indent=1))


def table_edit(case: Path, name: str, corner: str, key: str, value) -> None:
    def f(d):
        next(r for r in d["rows"] if r["corner"] == corner)[key] = value
    jedit(case / "measure" / f"{name}.json", f)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """One real run of the independent bench per cell, on good/'s extracted netlists, as the gate
    runs it (typ and slow in full, fast its DC deck alone; the cell without logic DC only)."""
    out = {}
    for name in (LATCH, BIAS):
        d = tmp_path_factory.mktemp(f"bench_{name}")
        res = crosscheck.run_benches(cell(name), "pex", GOOD / "pex", d)
        bad = {k: v for k, v in res.items() if isinstance(v, Exception)}
        assert not bad, bad
        out[name] = res
    return out


def bfig(benches, name: str, corner: str, key: str) -> float:
    return benches[name][corner]["figures"][key]


# ---- the good fixture passes; the command line per cell -----------------------------------------

@pytest.mark.parametrize("name,n", [(LATCH, N_LATCH), (BIAS, N_BIAS)])
def test_good_passes_with_its_own_bench_run(tmp_path, name, n):
    rep, lines = gate(GOOD, name, tmp_path / "out")          # runs the bench here, for real
    assert rep["pass"], "\n".join(lines)
    assert len(rep["checks"]) == n == crosscheck.n_expected_checks(cell(name)) and not rep["errors"]
    assert jload(tmp_path / "out" / "crosscheck.json")["pass"] is True
    assert (tmp_path / "out" / "bench" / "bench_fast.json").is_file()
    figs = {c["figure"] for c in rep["checks"]}
    if name == LATCH:
        assert {"swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "ck_to_q_ps", "power_mw",
                "delay_ps is the worst transition", "ck_to_q_ps is the worst transition"} <= figs
        hk = {(c["corner"], c["figure"]) for c in rep["checks"] if c["figure"].endswith((" vce", " vbc"))}
        assert hk == {(k, f"{d} {q}") for k in ("typ", "slow", "fast") for d in LATCH_DEVS for q in ("vce", "vbc")}
    else:
        assert {"tail_current_ua", "power_mw", "QD vce", "QD vbc", "tail deviation_pct (dcbias)",
                "tail spread_pct (dcbias)"} == figs
        assert {c["corner"] for c in rep["checks"] if c["figure"] == "tail deviation_pct (dcbias)"} == {"typ", "slow", "fast"}


@pytest.mark.parametrize("name", [LATCH, BIAS])
def test_command_line_one_cell_into_a_build_of_its_own(tmp_path, name):
    """``python -m lodeslice.gates.crosscheck --cell C`` reads the build's fixed places (here a
    copy of good/ as LODE_BUILD), runs the bench, writes $LODE_BUILD/crosscheck/C/ and records its
    verdict bound to every input it read."""
    case = make_case(tmp_path)
    # the gate reads the project's cells/ (its command takes no folder): run it in a copy of the
    # project whose cells/ hold the descriptions and CDL these netlists were extracted against
    import faultkit
    proj = faultkit.project_copy(tmp_path / "proj")
    for c in (LATCH, BIAS):
        for f in (LCELLS / c).iterdir():
            shutil.copy2(f, proj / "cells" / c / f.name)
    env = dict(os.environ, LODE_BUILD=str(case), LODE_VERDICTS=str(case / "verdicts"), OMP_NUM_THREADS="1",
               PYTHONPATH=str(proj))
    r = subprocess.run([PY, "-m", "lodeslice.gates.crosscheck", "--cell", name], cwd=proj, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f"crosscheck gate on {name}: PASS" in r.stdout
    assert (case / "crosscheck" / name / "crosscheck.json").is_file()
    v = jload(case / "verdicts" / "crosscheck" / f"{name}.json")
    assert v["pass"] is True and v["mode"] == "full" and v["view"] == "pex"
    ins = set(v["inputs"])
    want = {case / "measure" / f"{name}.json", case / "sim" / "pex" / name / "op.json",
            case / "pex" / LATCH / f"{LATCH}.pex.spice", case / "pex" / BIAS / f"{BIAS}.pex.spice",
            proj / "cells" / name / "cell.yaml", proj / "cells" / LATCH / f"{LATCH}.cdl",
            proj / "cells" / BIAS / f"{BIAS}.cdl", proj / "lodeslice" / "sim" / "bench.yaml"}
    want |= ({case / "sim" / "pex" / name / "tran.json"} if name == LATCH
             else {case / "verdicts" / "dcbias" / f"{name}.json"})
    # the copy's own files by their names from its root (lodeslice/verdict.py key), the build's absolute
    names = {p.resolve().relative_to(proj.resolve()).as_posix() if p.resolve().is_relative_to(proj.resolve())
             else str(p.resolve()) for p in want}
    assert names <= ins, sorted(ins)
    assert all(h for h in v["inputs"].values())
    # nothing of the build's own, nor of the project's cells (the copy's snapshot was read)
    assert not any(k.startswith(str((REPO / "build").resolve())) for k in ins)
    assert not any(k.startswith(str((REPO / "cells").resolve()) + "/") for k in ins)


@pytest.mark.parametrize("switch", ["--bench-dir", "--dcbias", "--bias-stated", "--measure-dir", "--sim-dir", "--out"])
def test_no_switch_chooses_or_skips_inputs(switch):
    with pytest.raises(SystemExit) as e:
        crosscheck.main(["--cell", LATCH, switch, "/tmp/x"])
    assert e.value.code == 2


def test_a_cell_of_another_kind_fails_not_skipped(tmp_path):
    """The column array has no figures here: the gate fails on it, never passes or skips."""
    c = cell("column")
    inp = crosscheck.Inputs(GOOD / "measure" / "column.json", GOOD / "op.json", None, None, GOOD / "pex")
    rep, lines = crosscheck.evaluate(c, inp, tmp_path / "o", benches={})
    assert not rep["pass"] and any("kind array" in e for e in rep["errors"]), lines


def test_no_cell_name_in_the_gate():
    """The gate takes every cell from its description: no cell's name in its code or texts
    (comments aside)."""
    text = "\n".join(ln.split("#")[0] for ln in (REPO / "lodeslice" / "gates" / "crosscheck.py").read_text().splitlines())
    names = [c["name"] for c in config.spec()["cells"]]
    found = sorted({n for n in names if re.search(rf"\b{re.escape(n)}\b", text)})
    assert found == []


# ---- planted figures fail, each only where planted --------------------------------------------

BAD = [
    # overlay, cell, the failing checks, what the gate names
    ("delay_halved", LATCH, [("typ", "delay_ps"), ("typ", "delay_ps is the worst transition")],
     "FAIL cml_latch typ delay_ps: "),
    ("polarity_swapped", LATCH, [("slow", "swing_diff_mv")], "opposite sign: output polarity exchanged"),
    ("min_for_max", LATCH, [("typ", "delay_ps is the worst transition")], "it is the least: min taken for max"),
    ("power_doubled", BIAS, [("slow", "power_mw")], "it is twice the bench's value"),
    ("tail_halved", LATCH, [("typ", "tail_current_ua")], "it is half the bench's value"),
]


@pytest.mark.parametrize("name,c,fails,msg", BAD)
def test_bad_fixture_fails_where_planted(tmp_path, benches, name, c, fails, msg):
    case = make_case(tmp_path, CASES / name)
    rep, lines = gate(case, c, tmp_path / "o", benches)
    assert not rep["pass"] and not rep["errors"], lines
    assert failing(rep) == sorted((c, k, f) for k, f in fails)
    assert msg in "\n".join(lines)
    # the other cell's gate is untouched by this overlay
    other = BIAS if c == LATCH else LATCH
    assert gate(case, other, tmp_path / "o2", benches)[0]["pass"]


HBAD = [
    ("vce_doubled_one", LATCH, [("fast", "QT vce")], "twice the bench's value"),
    ("vce_vbc_exchanged", LATCH, [("slow", "QX1 vce"), ("slow", "QX1 vbc")], "Vce and Vbc exchanged"),
    ("vbc_sign_flipped", LATCH, [("fast", "QC1 vbc")], "sign flipped"),
    ("devices_swapped", LATCH, [("typ", f"{d} {q}") for d in ("QD1", "QD2") for q in ("vce", "vbc")],
     "another device's value"),
    ("dc_vce_halved", BIAS, [("slow", "QD vce")], "half the bench's value"),
    ("fast_tail_doubled", BIAS, [("fast", "tail deviation_pct (dcbias)")], "2 x the bench's"),
    ("dev_sign_flipped", BIAS, [("typ", "tail deviation_pct (dcbias)")], "opposite sign"),
]


@pytest.mark.parametrize("name,c,fails,msg", HBAD)
def test_headroom_fixture_fails_only_where_planted(tmp_path, benches, name, c, fails, msg):
    case = make_case(tmp_path, HCASES / name)
    rep, lines = gate(case, c, tmp_path / "o", benches)
    assert not rep["errors"] and len(rep["checks"]) == crosscheck.n_expected_checks(cell(c)), lines
    assert failing(rep) == sorted((c, k, f) for k, f in fails), lines
    for k, f in fails:
        assert msg in line_of(lines, c, k, f)


def _diff(a, b, path=()):
    if isinstance(a, dict) and isinstance(b, dict):
        out = []
        for k in sorted(set(a) | set(b)):
            out += _diff(a.get(k), b.get(k), path + (k,))
        return out
    if isinstance(a, list) and isinstance(b, list) and len(a) == len(b):
        return [d for i, (x, y) in enumerate(zip(a, b)) for d in _diff(x, y, path + (i,))]
    return [] if a == b else [path]


WHERE = {
    "delay_halved": [("rows", 0, "delay_ps")], "polarity_swapped": [("rows", 1, "swing_diff_mv")],
    "min_for_max": [("rows", 0, "delay_ps")], "power_doubled": [("rows", 1, "power_mw")],
    "tail_halved": [("rows", 0, "tail_current_ua")],
    "vce_doubled_one": [("corners", "fast", "devices", LATCH, "QT", "v", "e")],
    "vce_vbc_exchanged": [("corners", "slow", "devices", LATCH, "QX1", "v", t) for t in ("b", "e")],
    "vbc_sign_flipped": [("corners", "fast", "devices", LATCH, "QC1", "v", "b")],
    "devices_swapped": [("corners", "typ", "devices", LATCH, d, "v", t) for d in ("QD1", "QD2") for t in "bc"],
    "dc_vce_halved": [("corners", "slow", "devices", BIAS, "QD", "v", "e")],
    "fast_tail_doubled": [("deviation_pct", "fast")], "dev_sign_flipped": [("deviation_pct", "typ")],
}


@pytest.mark.parametrize("name", sorted(WHERE))
def test_fixture_is_good_with_one_planted_change(name):
    base = CASES / name if (CASES / name).is_dir() else HCASES / name
    files = [f for f in base.rglob("*") if f.is_file()]
    assert len(files) == 1, files
    rel = files[0].relative_to(base)
    assert sorted(_diff(jload(GOOD / rel), jload(files[0]))) == sorted(WHERE[name])


def test_every_fault_folder_is_tested():
    on_disk = {p.name for d in (CASES, HCASES) for p in d.iterdir() if p.is_dir() and p.name not in ("good", "cells")}
    assert on_disk == set(WHERE)
    assert {p.name for p in BUFCASES.iterdir() if p.is_dir() and p.name not in ("good", "cells")} == set(BUF_WHERE)


def test_planted_headroom_values_are_what_they_say_against_the_bench(benches):
    def h(corner, c, dev):
        return benches[c][corner]["headroom"][c][dev]

    def rep(name, corner, c, dev):
        v = jload(HCASES / name / "sim" / "pex" / c / "op.json")["corners"][corner]["devices"][c][dev]["v"]
        return {"vce": v["c"] - v["e"], "vbc": v["b"] - v["c"]}
    tol = crosscheck.HEADROOM_TOL_V
    assert rep("vce_doubled_one", "fast", LATCH, "QT")["vce"] == pytest.approx(2 * h("fast", LATCH, "QT")["vce"], abs=tol)
    x, b = rep("vce_vbc_exchanged", "slow", LATCH, "QX1"), h("slow", LATCH, "QX1")
    assert x["vce"] == pytest.approx(b["vbc"], abs=tol) and x["vbc"] == pytest.approx(b["vce"], abs=tol)
    # the hardest exchange: Vce and Vbc of QX1 at slow differ by a few mV, more than the tolerance
    assert 3 * tol < abs(b["vce"] - b["vbc"]) < 10 * tol
    assert rep("vbc_sign_flipped", "fast", LATCH, "QC1")["vbc"] == pytest.approx(-h("fast", LATCH, "QC1")["vbc"], abs=tol)
    assert abs(h("fast", LATCH, "QC1")["vbc"]) > 10 * tol
    assert rep("dc_vce_halved", "slow", BIAS, "QD")["vce"] == pytest.approx(h("slow", BIAS, "QD")["vce"] / 2, abs=tol)


# ---- just past each tolerance fails, just inside passes -----------------------------------------

@pytest.mark.parametrize("c,key,corner", [
    (LATCH, "delay_ps", "typ"), (LATCH, "ck_to_q_ps", "slow"),
    (LATCH, "swing_se_mv", "slow"), (LATCH, "swing_diff_mv", "typ"),
    (LATCH, "tail_current_ua", "slow"), (LATCH, "power_mw", "typ"),
    (BIAS, "power_mw", "slow"), (BIAS, "tail_current_ua", "typ"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_value_just_past_tolerance_fails_just_inside_passes(tmp_path, benches, c, key, corner, side):
    b = bfig(benches, c, corner, key)
    _, tol = crosscheck.within(b, b, key)
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}")
        table_edit(case, c, corner, key, b + side * tol * frac)
        rep, lines = gate(case, c, tmp_path / f"o{frac}", benches)
        assert line_of(lines, c, corner, key).startswith(want)


# whichever is larger: relative 5 % of the bench's value against the absolute 2 ps
@pytest.mark.parametrize("bench_ps,larger", [(100.0, "relative"), (10.0, "absolute")])
@pytest.mark.parametrize("side", [+1, -1])
def test_time_tolerance_is_whichever_is_larger(bench_ps, larger, side):
    rel, abs_ps = crosscheck.tolerances()
    assert (rel, abs_ps) == (0.05, 2.0)
    want = max(rel * bench_ps, abs_ps)
    assert want == (rel * bench_ps if larger == "relative" else abs_ps)
    smaller = min(rel * bench_ps, abs_ps)
    for fig in ("delay_ps", "ck_to_q_ps"):
        ok, tol = crosscheck.within(bench_ps + side * 0.99 * want, bench_ps, fig)
        assert ok and tol == pytest.approx(want)
        assert 0.99 * want > smaller          # beyond the smaller bound: the larger one was taken
        ok, _ = crosscheck.within(bench_ps + side * 1.01 * want, bench_ps, fig)
        assert not ok


@pytest.mark.parametrize("bench_ps", [1.0, 3.0, 3.99, 5.9, 6.0, 8.0, 40.0, 100.0])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_time_tolerance_catches_a_factor_of_2(bench_ps, factor):
    """Section 5: every figure compared tightly enough to catch a factor of 2, also where 2 ps is
    half a delay or more: the tolerance stays below a third of the bench's value."""
    ok, tol = crosscheck.within(bench_ps * factor, bench_ps, "delay_ps")
    assert not ok and tol < bench_ps / 2
    assert tol == pytest.approx(min(max(0.05 * bench_ps, 2.0), bench_ps / 3))
    assert crosscheck.within(bench_ps + 0.98 * tol, bench_ps, "ck_to_q_ps")[0]
    assert not crosscheck.within(bench_ps - 1.02 * tol, bench_ps, "ck_to_q_ps")[0]


@pytest.mark.parametrize("reported,bench_v", [(104.9, 100.0), (100.0, 104.9), (11.9, 10.0), (10.0, 11.9)])
def test_time_tolerance_both_orders_of_unequal_inputs(reported, bench_v):
    """The bound is taken from the bench's value: both orders of the same two numbers pass here,
    and a factor of 2 in either order fails."""
    assert crosscheck.within(reported, bench_v, "delay_ps")[0]
    assert not crosscheck.within(2 * reported, bench_v, "delay_ps")[0]
    assert not crosscheck.within(reported, 2 * bench_v, "delay_ps")[0]


@pytest.mark.parametrize("side", [+1, -1])
def test_absolute_bound_is_for_times_only(side):
    """A 10 mV swing 1.5 off: inside 2 (ps) but outside 5 %: fails; a time passes."""
    assert not crosscheck.within(10 + side * 1.5, 10, "swing_se_mv")[0]
    assert not crosscheck.within(10 + side * 1.5, 10, "power_mw")[0]
    assert crosscheck.within(10 + side * 1.5, 10, "delay_ps")[0]


def _set_delay(case: Path, corner: str, key: str, value_ps: float) -> None:
    """The table's delay and the characterization's largest transition of that column, both."""
    table_edit(case, LATCH, corner, key, value_ps)

    def f(d):
        ev = d["corners"][corner]["delays"][key]
        i = max(range(len(ev)), key=lambda j: ev[j]["delay_s"])
        for e in ev:
            e["delay_s"] = min(e["delay_s"], value_ps * 1e-12)
        ev[i]["delay_s"] = value_ps * 1e-12
    jedit(case / "sim" / "pex" / LATCH / "tran.json", f)


@pytest.mark.parametrize("bench_ps,larger", [(100.0, "relative"), (10.0, "absolute")])
@pytest.mark.parametrize("side", [+1, -1])
def test_gate_time_tolerance_whichever_is_larger(tmp_path, benches, bench_ps, larger, side):
    """Through the gate: the bench's typ D->Q set to 100 ps (5 ps relative bound, larger than
    2 ps) or 10 ps (0.5 ps relative, the 2 ps bound larger); the table just inside passes, just
    past fails."""
    b = copy.deepcopy(benches[LATCH])
    b["typ"]["figures"]["delay_ps"] = bench_ps
    b["typ"]["figures"]["delay_least_ps"] = bench_ps
    want = 5.0 if larger == "relative" else 2.0
    for frac, res in ((0.99, "PASS"), (1.01, "FAIL")):
        case = make_case(tmp_path, name=f"c{frac}")
        _set_delay(case, "typ", "delay_ps", round(bench_ps + side * want * frac, 2))
        rep, lines = crosscheck.evaluate(cell(LATCH), inputs(case, LATCH), tmp_path / f"o{frac}", b)
        assert line_of(lines, LATCH, "typ", "delay_ps").startswith(res)
        assert failing(rep) == ([] if res == "PASS" else [(LATCH, "typ", "delay_ps")])


# ---- worst, least and largest values, unequal inputs in every order ------------------------------

@pytest.mark.parametrize("ds", list(itertools.permutations([8.0, 10.0, 9.0])))
def test_worst_of_every_order(ds):
    hi, lo = crosscheck.worst_of([{"delay_s": d * 1e-12} for d in ds], "t")
    assert (round(hi, 9), round(lo, 9)) == (10.0, 8.0)


@pytest.mark.parametrize("order", ["up", "down"])
@pytest.mark.parametrize("key", ["delay_ps", "ck_to_q_ps"])
@pytest.mark.parametrize("reported,ok", [(10.0, True), (8.0, False)])
def test_reported_worst_transition_both_orders(tmp_path, benches, order, key, reported, ok):
    """The characterization's transitions of a column are 8 and 10 ps (in either order):
    reporting 10 passes the extreme check, reporting 8 (min for max) fails it."""
    case = make_case(tmp_path)
    ds = [8e-12, 10e-12] if order == "up" else [10e-12, 8e-12]

    def f(d):
        d["corners"]["typ"]["delays"][key] = [{"delay_s": x, "sense": s} for x, s in zip(ds, ("rise", "fall"))]
    jedit(case / "sim" / "pex" / LATCH / "tran.json", f)
    table_edit(case, LATCH, "typ", key, reported)
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    ln = line_of(lines, LATCH, "typ", f"{key} is the worst transition")
    assert ln.startswith("PASS" if ok else "FAIL"), ln
    if not ok:
        assert "min taken for max" in ln


@pytest.mark.parametrize("worst,least,reported,named", [(12.0, 6.0, 6.0, True), (6.0, 12.0, 6.0, False)])
def test_min_for_max_named_from_the_bench_least(tmp_path, benches, worst, least, reported, named):
    """The bench's worst and least D->Q 6 ps apart: a reported value at the least fails and is
    named min for max; the bench's values handed over in the other order name nothing."""
    b = copy.deepcopy(benches[LATCH])
    b["slow"]["figures"]["delay_ps"], b["slow"]["figures"]["delay_least_ps"] = worst, least
    case = make_case(tmp_path)
    _set_delay(case, "slow", "delay_ps", reported)
    rep, lines = crosscheck.evaluate(cell(LATCH), inputs(case, LATCH), tmp_path / "o", b)
    ln = line_of(lines, LATCH, "slow", "delay_ps")
    assert ln.startswith("FAIL" if worst != reported else "PASS")
    assert ("min taken for max" in ln) == named


def test_missing_transitions_fail_the_extreme_check(tmp_path, benches):
    """A corner whose tran.json lists an expected change without a delay: its largest is unknown."""
    case = make_case(tmp_path)
    jedit(case / "sim" / "pex" / LATCH / "tran.json",
          lambda d: d["corners"]["slow"]["missing"].append({"k": 7, "cause": "clock", "what": "no output crossing"}))
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    assert failing(rep) == [(LATCH, "slow", "ck_to_q_ps is the worst transition"),
                            (LATCH, "slow", "delay_ps is the worst transition")]
    assert "the largest is unknown" in line_of(lines, LATCH, "slow", "delay_ps is the worst transition")


@pytest.mark.parametrize("perm", list(itertools.permutations(range(3))))
def test_largest_headroom_difference_every_order(perm):
    items = [{"reported": 0.500, "bench": 0.5004, "figure": "QA vce"},
             {"reported": 0.300, "bench": 0.3009, "figure": "QB vce"},
             {"reported": -0.20, "bench": -0.2001, "figure": "QC vbc"}]
    hm = crosscheck.largest_miss([items[i] for i in perm])
    assert hm["figure"] == "QB vce" and hm["difference"] == pytest.approx(0.0009)


@pytest.mark.parametrize("perm", list(itertools.permutations([("typ", -0.25), ("slow", 2.45), ("fast", -2.62)])))
def test_spread_is_the_largest_magnitude_every_order(perm):
    devs = dict(perm)
    v, where = crosscheck.spread(devs)
    assert v == pytest.approx(2.62) and where == "fast"


@pytest.mark.parametrize("value,ok,msg", [
    ("largest", True, ""),
    ("least", False, "min taken for max"),
    ("signed", False, "largest signed deviation"),
])
def test_spread_reported_min_for_max_fails(tmp_path, benches, value, ok, msg):
    """good/'s deviations are about -0.25 (typ), +2.45 (slow), -2.62 % (fast): the spread is 2.62;
    the least magnitude (0.25) or the largest signed value (2.45) fails."""
    case = make_case(tmp_path)

    def f(d):
        dv = d["deviation_pct"]
        d["spread_pct"] = {"largest": max(abs(x) for x in dv.values()), "least": min(abs(x) for x in dv.values()),
                           "signed": max(dv.values())}[value]
    jedit(case / "verdicts" / "dcbias" / f"{BIAS}.json", f)
    rep, lines = gate(case, BIAS, tmp_path / "o", benches)
    ln = line_of(lines, BIAS, "all", "tail spread_pct (dcbias)")
    assert ln.startswith("PASS" if ok else "FAIL") and msg in ln, ln
    assert rep["pass"] == ok


@pytest.mark.parametrize("side", [+1, -1])
def test_spread_just_past_tolerance(tmp_path, benches, side):
    stated = crosscheck.stated_tail_ua(cell(BIAS))
    b = max(abs((bfig(benches, BIAS, c, "tail_current_ua") - stated) / stated * 100) for c in ("typ", "slow", "fast"))
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}")
        jedit(case / "verdicts" / "dcbias" / f"{BIAS}.json",
              lambda d: d.__setitem__("spread_pct", b + side * crosscheck.DEVIATION_TOL_PCT * frac))
        rep, lines = gate(case, BIAS, tmp_path / f"o{frac}", benches)
        assert line_of(lines, BIAS, "all", "tail spread_pct (dcbias)").startswith(want)


# ---- headroom and the DC test's deviation: just past each tolerance ------------------------------

def op_edit(case: Path, c: str, corner: str, dev: str, q: str, value: float) -> None:
    """Set one device's Vce (by its emitter) or Vbc (by its base) in the case's op.json."""
    def f(d):
        v = d["corners"][corner]["devices"][c][dev]["v"]
        if q == "vce":
            v["e"] = v["c"] - value
        else:
            v["b"] = v["c"] + value
    jedit(case / "sim" / "pex" / c / "op.json", f)


@pytest.mark.parametrize("corner,c,dev,q", [
    ("fast", LATCH, "QC1", "vbc"), ("slow", LATCH, "QX1", "vce"),
    ("typ", LATCH, "QT", "vce"), ("fast", BIAS, "QD", "vbc"), ("slow", BIAS, "QD", "vce"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_headroom_just_past_tolerance_fails_just_inside_passes(tmp_path, benches, corner, c, dev, q, side):
    b = benches[c][corner]["headroom"][c][dev][q]
    tol = crosscheck.HEADROOM_TOL_V
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}")
        op_edit(case, c, corner, dev, q, b + side * tol * frac)
        rep, lines = gate(case, c, tmp_path / f"o{frac}", benches)
        assert line_of(lines, c, corner, f"{dev} {q}").startswith(want)
        assert len(failing(rep)) == (1 if want == "FAIL" else 0)


@pytest.mark.parametrize("corner", ["fast", "typ"])
@pytest.mark.parametrize("side", [+1, -1])
def test_deviation_just_past_tolerance_fails_just_inside_passes(tmp_path, benches, corner, side):
    i = bfig(benches, BIAS, corner, "tail_current_ua")
    stated = crosscheck.stated_tail_ua(cell(BIAS))
    bd = (i - stated) / stated * 100
    tol = crosscheck.DEVIATION_TOL_PCT
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}")
        jedit(case / "verdicts" / "dcbias" / f"{BIAS}.json",
              lambda d: d["deviation_pct"].__setitem__(corner, bd + side * tol * frac))
        rep, lines = gate(case, BIAS, tmp_path / f"o{frac}", benches)
        assert line_of(lines, BIAS, corner, "tail deviation_pct (dcbias)").startswith(want)


def test_other_stated_tail_current_fails(tmp_path, benches):
    """The deviation is judged against the cell's stated tail current (cell.yaml): another stated
    value fails every corner."""
    c = cell(BIAS)
    c2 = dataclasses.replace(c, stated={**c.stated, "tail_current_ua": 250})
    rep, lines = gate(GOOD, BIAS, tmp_path / "o", benches, c=c2)
    assert not rep["pass"]
    for k in ("typ", "slow", "fast"):
        assert line_of(lines, BIAS, k, "tail deviation_pct (dcbias)").startswith("FAIL")


# ---- missing, truncated and incomplete inputs -------------------------------------------------

INPUTS = {LATCH: [f"measure/{LATCH}.json", f"sim/pex/{LATCH}/tran.json", f"sim/pex/{LATCH}/op.json"],
          BIAS: [f"measure/{BIAS}.json", f"sim/pex/{BIAS}/op.json", f"verdicts/dcbias/{BIAS}.json"]}
CASES_IO = [(c, f) for c, fs in INPUTS.items() for f in fs]


@pytest.mark.parametrize("c,what", CASES_IO)
def test_missing_input(tmp_path, benches, c, what, record_property):
    record_property("fault", "input_garbled:crosscheck:removed")
    case = make_case(tmp_path)
    (case / what).unlink()
    rep, lines = gate(case, c, tmp_path / "o", benches)
    assert not rep["pass"] and any("missing" in e and what.split("/")[-1] in e for e in rep["errors"]), lines


@pytest.mark.parametrize("c,what", CASES_IO)
def test_truncated_input(tmp_path, benches, c, what, record_property):
    record_property("fault", "input_garbled:crosscheck:truncated")
    case = make_case(tmp_path)
    p = case / what
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    rep, lines = gate(case, c, tmp_path / "o", benches)
    assert not rep["pass"] and any("truncated" in e for e in rep["errors"]), lines


@pytest.mark.parametrize("c", [LATCH, BIAS])
def test_missing_netlist_fails(tmp_path, c):
    """The bench cannot run (an extracted netlist missing): the gate fails, at every corner."""
    case = make_case(tmp_path)
    (case / "pex" / BIAS / f"{BIAS}.pex.spice").unlink()
    rep, lines = gate(case, c, tmp_path / "o")
    assert not rep["pass"] and not any(x["ok"] for x in rep["checks"])
    assert sum("missing netlist" in e for e in rep["errors"]) == 3, lines


def test_truncated_netlist_fails(tmp_path):
    """An extracted netlist cut mid-line (no .ENDS): the bench cannot run, the gate fails."""
    case = make_case(tmp_path)
    p = case / "pex" / LATCH / f"{LATCH}.pex.spice"
    text = p.read_text()
    p.write_text(text[: text.index("\nX$5 ") + 7])
    rep, lines = gate(case, LATCH, tmp_path / "o")
    assert not rep["pass"] and any("truncated" in e for e in rep["errors"]), lines


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["rows"].pop(), "corners"),
    (lambda d: d["rows"][0].pop("power_mw"), "lacks columns"),
    (lambda d: d["rows"][0].pop("ck_to_q_ps"), "lacks columns"),
    (lambda d: d["rows"][0].__setitem__("delay_ps", "n/a"), "not a number"),
    (lambda d: d["rows"][0].__setitem__("max_toggle_ghz", None), "not a number"),
    (lambda d: d["rows"][0].__setitem__("max_toggle_ghz", "n/a"), "not a number"),
    (lambda d: d["rows"].append(copy.deepcopy(d["rows"][0])), "twice"),
    (lambda d: d.__setitem__("view", "pre"), "view"),
    (lambda d: d.__setitem__("cell", BIAS), "expected cml_latch"),
])
def test_incomplete_table(tmp_path, benches, edit_, msg):
    case = make_case(tmp_path)
    jedit(case / "measure" / f"{LATCH}.json", edit_)
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    assert not rep["pass"] and any(msg in e for e in rep["errors"]), lines


def test_dc_table_text_only_where_allowed(tmp_path, benches):
    case = make_case(tmp_path)
    table_edit(case, BIAS, "typ", "tail_current_ua", "n/a: no logic")
    rep, _ = gate(case, BIAS, tmp_path / "o", benches)
    assert not rep["pass"] and any("not a number" in e for e in rep["errors"])


@pytest.mark.parametrize("c,edit_,msg", [
    (LATCH, lambda d: d["corners"].pop("fast"), "corners"),
    (LATCH, lambda d: d["corners"]["slow"]["devices"][LATCH].pop("QC2"), "CDL has"),
    (BIAS, lambda d: d["corners"]["typ"]["devices"][BIAS].__setitem__("QX9", {"v": {"c": 1, "b": 1, "e": 0}}), "CDL has"),
    (LATCH, lambda d: d["corners"]["fast"]["devices"][LATCH]["QT"]["v"].pop("e"), "V(e)"),
    (LATCH, lambda d: d["corners"]["fast"]["devices"][LATCH]["QT"]["v"].__setitem__("b", None), "V(b)"),
    (LATCH, lambda d: d["corners"]["fast"]["devices"].__setitem__("column", {}), "not of cml_latch's bench"),
    (BIAS, lambda d: d.__setitem__("view", "pre"), "view"),
    (BIAS, lambda d: d.__setitem__("cell", LATCH), "expected bias_ref"),
    (LATCH, lambda d: d.__setitem__("state", {"D": 0, "CK": 1}), "state"),
    (BIAS, lambda d: d.__setitem__("bench_logic", BIAS), "bench logic cell"),
])
def test_incomplete_op(tmp_path, benches, c, edit_, msg):
    case = make_case(tmp_path)
    jedit(case / "sim" / "pex" / c / "op.json", edit_)
    rep, lines = gate(case, c, tmp_path / "o", benches)
    assert not rep["pass"] and any(msg in e for e in rep["errors"]), lines


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["corners"].pop("slow"), "no corner slow"),
    (lambda d: d["corners"]["typ"]["delays"].pop("ck_to_q_ps"), "no transitions"),
    (lambda d: d["corners"]["typ"]["delays"]["delay_ps"][0].pop("delay_s"), "no numeric delay_s"),
    (lambda d: d["corners"]["typ"].pop("missing"), "no list of missing"),
])
def test_incomplete_tran_fails_the_extreme_check(tmp_path, benches, edit_, msg):
    case = make_case(tmp_path)
    jedit(case / "sim" / "pex" / LATCH / "tran.json", edit_)
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    assert not rep["pass"] and any(msg in c.get("why", "") for c in rep["checks"]), lines


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d.__setitem__("view", "pre"), "view"),
    (lambda d: d.__setitem__("kind", "op"), "expected tran"),
    (lambda d: d.__setitem__("cell", BIAS), "expected cml_latch"),
])
def test_wrong_tran_report(tmp_path, benches, edit_, msg):
    case = make_case(tmp_path)
    jedit(case / "sim" / "pex" / LATCH / "tran.json", edit_)
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    assert not rep["pass"] and any(msg in e for e in rep["errors"]), lines


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["deviation_pct"].pop("fast"), "deviation_pct corners"),
    (lambda d: d["deviation_pct"].__setitem__("slow", "n/a"), "not a number"),
    (lambda d: d.__setitem__("view", "pre"), "view"),
    (lambda d: d.__setitem__("cell", LATCH), "expected dcbias/bias_ref"),
    (lambda d: d.__setitem__("spread_pct", "2.6"), "spread_pct is"),
])
def test_incomplete_dcbias_verdict(tmp_path, benches, edit_, msg):
    case = make_case(tmp_path)
    jedit(case / "verdicts" / "dcbias" / f"{BIAS}.json", edit_)
    rep, lines = gate(case, BIAS, tmp_path / "o", benches)
    assert not rep["pass"] and any(msg in e for e in rep["errors"]), lines


def test_dcbias_verdict_without_spread_fails_that_check(tmp_path, benches):
    case = make_case(tmp_path)
    jedit(case / "verdicts" / "dcbias" / f"{BIAS}.json", lambda d: d.pop("spread_pct"))
    rep, lines = gate(case, BIAS, tmp_path / "o", benches)
    assert failing(rep) == [(BIAS, "all", "tail spread_pct (dcbias)")]
    assert "has no spread_pct" in line_of(lines, BIAS, "all", "tail spread_pct (dcbias)")


# ---- the bench's results: missing, truncated, lacking a figure ----------------------------------

@pytest.mark.parametrize("c,corner", [(LATCH, "fast"), (LATCH, "slow"), (BIAS, "typ")])
def test_missing_bench_result_fails(tmp_path, benches, c, corner):
    b = copy.deepcopy(benches[c])
    b.pop(corner)
    rep, lines = crosscheck.evaluate(cell(c), inputs(GOOD, c), tmp_path / "o", b)
    assert not rep["pass"] and f"no bench result at {corner}" in rep["errors"], lines


def test_truncated_or_foreign_bench_result_fails(tmp_path, benches):
    p = tmp_path / "bench_typ.json"
    text = json.dumps(benches[LATCH]["typ"])
    p.write_text(text[: len(text) // 2])
    with pytest.raises(crosscheck.CrossError, match="truncated"):
        crosscheck.load_bench(p, LATCH, "typ", "pex")
    p.write_text(text)
    with pytest.raises(crosscheck.CrossError, match="expected cml_latch/slow/pex"):
        crosscheck.load_bench(p, LATCH, "slow", "pex")
    b = copy.deepcopy(benches[LATCH])
    b["slow"] = b["typ"]
    rep, _ = crosscheck.evaluate(cell(LATCH), inputs(GOOD, LATCH), tmp_path / "o", b)
    assert any("expected cml_latch/slow/pex" in e for e in rep["errors"])


def test_bench_result_without_transient_fails(tmp_path, benches):
    b = copy.deepcopy(benches[LATCH])
    b["typ"] = copy.deepcopy(b["fast"])
    b["typ"]["corner"] = "typ"
    rep, _ = crosscheck.evaluate(cell(LATCH), inputs(GOOD, LATCH), tmp_path / "o", b)
    assert "bench result typ has no transient deck" in rep["errors"]


@pytest.mark.parametrize("c,corner,dev,q", [(LATCH, "fast", "QT", "vbc"), (BIAS, "typ", "QD", "vce")])
def test_bench_result_lacking_one_device_fails_it(tmp_path, benches, c, corner, dev, q):
    """The bench's result lacks one figure (None, as when ngspice could not measure it): that
    check fails, the others still pass."""
    b = copy.deepcopy(benches[c])
    b[corner]["headroom"][c][dev][q] = None
    b[corner]["missing"] = [f"dc:{bench.meas_name(q, c, dev)}"]
    rep, lines = crosscheck.evaluate(cell(c), inputs(GOOD, c), tmp_path / "o", b)
    assert failing(rep) == [(c, corner, f"{dev} {q}")] and "did not measure" in line_of(lines, c, corner, f"{dev} {q}")
    assert len(rep["checks"]) == crosscheck.n_expected_checks(cell(c))


@pytest.mark.parametrize("key", ["delay_ps", "tail_current_ua", "swing_diff_mv"])
def test_bench_result_lacking_one_figure_fails_it(tmp_path, benches, key):
    b = copy.deepcopy(benches[LATCH])
    b["slow"]["figures"][key] = None
    b["slow"]["missing"] = ["tran:x"]
    rep, lines = crosscheck.evaluate(cell(LATCH), inputs(GOOD, LATCH), tmp_path / "o", b)
    assert failing(rep) == [(LATCH, "slow", key)] and "could not measure" in line_of(lines, LATCH, "slow", key)


def test_bench_result_without_headroom_fails_every_device(tmp_path, benches):
    b = copy.deepcopy(benches[LATCH])
    b["slow"].pop("headroom")
    rep, _ = crosscheck.evaluate(cell(LATCH), inputs(GOOD, LATCH), tmp_path / "o", b)
    bad = failing(rep)
    assert len(bad) == 14 and {k for _, k, _ in bad} == {"slow"}


# ---- the independent bench itself ---------------------------------------------------------------

def test_bench_results_as_the_gate_runs_them(benches):
    """typ and slow in full, fast the DC deck alone (the cell without logic DC only), nothing
    missing, every device's Vce and Vbc a number, the transient figures absent where not run."""
    for c in (LATCH, BIAS):
        for k in ("typ", "slow", "fast"):
            d = benches[c][k]
            assert d["missing"] == [] and d["corner"] == k and d["cell"] == c
            assert d["decks"] == (["tran", "dc"] if c == LATCH and k != "fast" else ["dc"])
            assert d["state"] == {"D": 1, "CK": 1}
            assert d["bench_cells"] == {"logic": LATCH, "bias": BIAS, "drivers": {}}
            # every static state the template states, each held state held (tests below)
            assert sorted(d["states"]) == sorted(config.template()["headroom"][c]["states"])
            assert d["state_name"] == next(iter(config.template()["headroom"][c]["states"]))
            assert all(st["held"] == [] for st in d["states"].values())
            assert sorted(d["headroom"][LATCH]) == LATCH_DEVS and sorted(d["headroom"][BIAS]) == ["QD"]
            assert all(isinstance(v[q], float) for cc in d["headroom"].values() for v in cc.values() for q in ("vce", "vbc"))
    assert benches[LATCH]["fast"]["figures"]["delay_ps"] is None
    assert isinstance(benches[BIAS]["fast"]["figures"]["tail_current_ua"], float)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_bench_tail_current_is_its_own_probe_at_the_tail(benches, corner):
    """The latch's ground pin carries its tail current alone: the bench's own 0 V source at the
    tail's emitter and the ground pin agree within 0.01 %."""
    f = benches[LATCH][corner]["figures"]
    assert f["tail_current_ua"] == pytest.approx(f["ground_current_ua"], rel=1e-4)
    assert 400 < f["tail_current_ua"] < 600


def test_bench_tail_probe_sits_on_the_stated_device(tmp_path):
    """Another stated tail device moves the probe: the clock device that is off (QC2 with CK
    high) carries almost nothing, the one that is on (QC1) nearly the whole tail."""
    out = {}
    for dev in ("QC2", "QC1", "QT"):
        cells_dir = tmp_path / f"cells_{dev}"          # the registry reads each folder once
        shutil.copytree(LCELLS, cells_dir)
        y = cells_dir / LATCH / "cell.yaml"
        y.write_text(re.sub(r"tail_device: \w+", f"tail_device: {dev}", (LCELLS / LATCH / "cell.yaml").read_text()))
        res = bench.run(LATCH, "typ", "pex", GOOD / "pex", tmp_path / dev, dc_only=True, cells_dir=cells_dir)
        out[dev] = res["figures"]["tail_current_ua"]
    assert abs(out["QC2"]) < 1 and 0.95 * out["QT"] < out["QC1"] < out["QT"]


def test_bench_cannot_run_a_cell_without_its_tail(tmp_path):
    cells_dir = tmp_path / "cells"
    shutil.copytree(LCELLS, cells_dir)
    y = cells_dir / LATCH / "cell.yaml"
    y.write_text(re.sub(r"tail_device: \w+", "tail_device: QZ9", y.read_text()))
    with pytest.raises(bench.BenchError, match="QZ9 is not an npn13G2"):
        bench.run(LATCH, "typ", "pex", GOOD / "pex", tmp_path / "o", dc_only=True, cells_dir=cells_dir)


def test_netlist_polarity_exchanged_fails(tmp_path):
    """An extracted netlist whose Q and QB nets are exchanged (as a swapped pair of layout labels
    would give) against the good table: the bench's differential swing turns negative, and its
    devices cannot be named (no headroom figures): those checks fail, none passes."""
    case = make_case(tmp_path)
    p = case / "pex" / LATCH / f"{LATCH}.pex.spice"
    out = []
    for ln in p.read_text().splitlines():
        if ln[:1] in ("X", "R", "C") and not ln.startswith(".") or ln.startswith(".SUBCKT"):
            ln = " ".join({"Q": "QB", "QB": "Q"}.get(t, t) for t in ln.split())
        out.append(ln)
    p.write_text("\n".join(out) + "\n")
    rep, lines = gate(case, LATCH, tmp_path / "o")
    assert not rep["pass"]
    assert "opposite sign: output polarity exchanged" in line_of(lines, LATCH, "slow", "swing_diff_mv")
    assert "did not measure" in line_of(lines, LATCH, "typ", "QD1 vce")
    assert not any(ln.startswith("PASS") and ln.split(":")[0].endswith((" vce", " vbc")) for ln in lines)


def test_bench_missing_measurement_fails(tmp_path):
    """A deck whose .meas cannot be found (a crossing that never happens) is an error."""
    deck = "\n".join(["* flat", "V1 a 0 DC 1", "R1 a 0 1k", ".tran 1p 10p",
                      ".meas tran x TRIG v(a) VAL=2 RISE=1 TARG v(a) VAL=3 RISE=1", ".end", ""])
    with pytest.raises(bench.BenchError, match="missing measurements"):
        bench.run_deck(deck, tmp_path / "d", ["x"])


def test_bench_run_missing_one_headroom_measurement(tmp_path, monkeypatch):
    """ngspice's output lacks one headroom measurement (as a cut-short log would): the bench
    records it None and missing, exits 2, and the gate fails that check alone."""
    real = bench.run_deck
    gone = bench.meas_name("vbc", LATCH, "QC1")

    def cut(text, folder, names):
        got = real(text, folder, names)
        if gone in got:
            raise bench.MissingMeasurements("cut", {k: v for k, v in got.items() if k != gone}, [gone])
        return got
    monkeypatch.setattr(bench, "run_deck", cut)
    res = bench.run(LATCH, "fast", "pex", GOOD / "pex", tmp_path / "b", dc_only=True, cells_dir=LCELLS)
    # the first (stated) state's deck and every other state's
    assert res["missing"] == [f"dc:{gone}"] + [f"dc {n}:{gone}" for n in list(res["states"])[1:]]
    assert res["headroom"][LATCH]["QC1"]["vbc"] is None
    assert res["headroom"][LATCH]["QC1"]["vce"] is not None
    assert bench.main(["--cell", LATCH, "--corner", "fast", "--pex-dir", str(GOOD / "pex"), "--cells-dir", str(LCELLS),
                       "--out", str(tmp_path / "b2"), "--dc-only"]) == 2


# ---- the bench's device naming: by topology from the ports, never by order ------------------------

def _latch_cdl() -> str:
    return (LCELLS / LATCH / f"{LATCH}.cdl").read_text()


def test_bench_maps_devices_by_nets_not_order():
    """The latch's devices renamed X$n and written in reverse order: each CDL device is still
    paired with its own (by topology from the ports)."""
    text = _latch_cdl().splitlines()
    head = [ln for ln in text if ln[:1] not in ("Q", "R") and not ln.startswith(".ENDS")]
    devs = [ln for ln in text if ln[:1] in ("Q", "R")]
    body = [f"X${i} " + " ".join(ln.split()[1:]) for i, ln in enumerate(reversed(devs), 1)]
    m = bench.device_map(_latch_cdl(), "\n".join(head + body + [".ENDS cml_latch", ""]), LATCH, "pex")
    assert sorted(m) == LATCH_DEVS
    assert m["QD1"]["nets"] == {"c": "qb", "b": "d", "e": "na"}
    assert m["QT"]["instance"] == next(b.split()[0] for b in body if b.split()[1:4] == ["NT", "VB", "NTE"])
    assert len({v["instance"] for v in m.values()}) == 7


@pytest.mark.parametrize("mutate,msg", [
    (lambda t: t.replace("QC2 NB CKB NT", "QC2 NB CK NT"), "matches 0"),       # a base moved
    (lambda t: t.replace("QX2 Q QB NB GND npn13G2 le=900n we=70n Nx=1 m=1\n", ""), "npn13G2 in the pex netlist"),
    (lambda t: t.replace("QD2 Q DB NA", "QD2 QB D NA"), "matches 2"),            # two devices, one set of nets
])
def test_bench_device_map_errors(mutate, msg):
    t2 = mutate(_latch_cdl())
    assert t2 != _latch_cdl()
    with pytest.raises(bench.MappingError, match=msg):
        bench.device_map(_latch_cdl(), t2, LATCH, "pex")


# ---- the bench's device mapping on extracted netlists whose inner nets are numbered -----------------
#
# good/'s cml_latch was extracted from a layout that labels its ports only: klayout-pex names its
# inner nets by number (\$21 ...). The bench pairs the CDL's devices with the netlist's by topology
# from the ports and names the numbered nets pexn<number> in its copy.

def _pex(name: str = LATCH) -> str:
    return (GOOD / "pex" / name / f"{name}.pex.spice").read_text()


# the inner nets of good/'s cml_latch as the extractor's own record names them
# (cml_latch.nets.json of the same extraction: $21 NA, $28 NB, $7 NT, $5 NTE)
LATCH_INNER = {"na": "pexn21", "nb": "pexn28", "nt": "pexn7", "nte": "pexn5"}
LATCH_PEX_MAP = {"QD1": ("X$4", ("qb", "d", "pexn21")), "QD2": ("X$1", ("q", "db", "pexn21")),
                 "QX1": ("X$3", ("qb", "q", "pexn28")), "QX2": ("X$2", ("q", "qb", "pexn28")),
                 "QC1": ("X$6", ("pexn21", "ck", "pexn7")), "QC2": ("X$5", ("pexn28", "ckb", "pexn7")),
                 "QT": ("X$7", ("pexn7", "vb", "pexn5"))}


def _summary(m: dict) -> dict:
    return {k: (v["instance"], tuple(v["nets"][t] for t in "cbe")) for k, v in m.items()}


def _reorder(text: str, cell: str, fn) -> str:
    """The netlist with the lines inside .SUBCKT cell rearranged by ``fn`` (a list -> a list)."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(f".SUBCKT {cell} "))
    j = next(k for k, ln in enumerate(lines) if ln.startswith(".ENDS"))
    return "\n".join(lines[:i + 1] + fn(lines[i + 1:j]) + lines[j:]) + "\n"


def test_good_netlist_has_numbered_inner_nets():
    """The fixture is what the brief says: only the nine ports are named, the inner nets are
    numbered (no NA, NB, NT, NTE anywhere)."""
    text = _pex()
    head = next(ln for ln in text.splitlines() if ln.startswith(".SUBCKT"))
    assert sorted(head.split()[2:]) == sorted(cell(LATCH).pins)
    assert not re.search(r"\b(NA|NB|NT|NTE)\b", text)
    assert {f"\\${n[4:]}" for n in LATCH_INNER.values()} <= set(re.findall(r"\\\$\d+", text))


def test_bench_maps_numbered_nets_by_topology():
    m = bench.device_map(_latch_cdl(), _pex(), LATCH, "pex")
    assert _summary(m) == LATCH_PEX_MAP
    # every CDL net lands on one netlist net, the inner ones on the renamed numbered nets
    pairs = {(d["cdl_nets"][t], d["nets"][t]) for d in m.values() for t in "cbe"}
    assert {a: b for a, b in pairs if a in LATCH_INNER} == LATCH_INNER
    assert all(a == b for a, b in pairs if a not in LATCH_INNER)
    assert len({a for a, _ in pairs}) == len(pairs)
    assert bench.find_device(_latch_cdl(), _pex(), LATCH, "pex", "QT") == "X$7"
    b = bench.device_map((LCELLS / BIAS / f"{BIAS}.cdl").read_text(), _pex(BIAS), BIAS, "pex")
    assert _summary(b) == {"QD": ("X$1", ("vb", "vb", "cellgnd"))}


@pytest.mark.parametrize("order", ["reversed", "rotated", "odd_even"])
def test_bench_mapping_does_not_depend_on_line_order(order):
    """The netlist's lines, and the CDL's, in another order: the same mapping."""
    fn = {"reversed": lambda ls: ls[::-1], "rotated": lambda ls: ls[5:] + ls[:5],
          "odd_even": lambda ls: ls[1::2] + ls[::2]}[order]
    want = _summary(bench.device_map(_latch_cdl(), _pex(), LATCH, "pex"))
    run = _reorder(_pex(), LATCH, fn)
    assert run != _pex()
    assert _summary(bench.device_map(_latch_cdl(), run, LATCH, "pex")) == want == LATCH_PEX_MAP
    ref = _reorder(_latch_cdl(), LATCH, fn)
    assert _summary(bench.device_map(ref, run, LATCH, "pex")) == want
    assert bench.find_device(ref, run, LATCH, "pex", "QT") == "X$7"


REWIRED = [
    # (what, the edit of one device line of good/'s netlist, a word of the error)
    ("a clock base moved to the other clock", ("X$5 \\$28 CKB \\$7", "X$5 \\$28 CK \\$7"), "matches 0"),
    ("a data base moved to an inner net", ("X$4 QB D \\$21", "X$4 QB \\$28 \\$21"), "matches 0"),
    ("the tail's base moved off VB", ("X$7 \\$7 VB \\$5", "X$7 \\$7 \\$21 \\$5"), "matches 0"),
    ("a clock emitter moved to another numbered net", ("X$6 \\$21 CK \\$7", "X$6 \\$21 CK \\$28"), "matches 0"),
    ("a load's end moved from Q to QB", ("X$10 Q VCC", "X$10 QB VCC"), "matches 0"),
    ("a collector and emitter on one net", ("X$6 \\$21 CK \\$7", "X$6 \\$21 CK \\$21"), "paired with both"),
]


@pytest.mark.parametrize("what,edit_,msg", REWIRED, ids=[r[0] for r in REWIRED])
def test_bench_mapping_fails_on_a_rewired_device(what, edit_, msg):
    old, new = edit_
    assert _pex().count(old) == 1
    run = _pex().replace(old, new)
    with pytest.raises(bench.MappingError, match=msg):
        bench.device_map(_latch_cdl(), run, LATCH, "pex")
    # in every order of the lines
    with pytest.raises(bench.MappingError, match=msg):
        bench.device_map(_latch_cdl(), _reorder(run, LATCH, lambda ls: ls[::-1]), LATCH, "pex")


SIZES = [
    ("QX1 with Nx=2", ("X$3 QB Q \\$28 GND npn13G2 le=9e-07 we=7e-08 Nx=1", "X$3 QB Q \\$28 GND npn13G2 le=9e-07 we=7e-08 Nx=2"), "QX1"),
    ("QD2's emitter longer", ("X$1 Q DB \\$21 GND npn13G2 le=9e-07", "X$1 Q DB \\$21 GND npn13G2 le=1e-06"), "QD2"),
    ("the tail's emitter narrower", ("X$7 \\$7 VB \\$5 GND npn13G2 le=9e-07 we=7e-08", "X$7 \\$7 VB \\$5 GND npn13G2 le=9e-07 we=6e-08"), "QT"),
    ("RL2 longer", ("X$10 Q VCC GND rppd w=1e-06 l=1.6e-06", "X$10 Q VCC GND rppd w=1e-06 l=1.7e-06"), "RL2"),
    ("RE wider", ("X$8 GND \\$5 GND rppd w=2e-06", "X$8 GND \\$5 GND rppd w=3e-06"), "RE"),
]


@pytest.mark.parametrize("what,edit_,dev", SIZES, ids=[s[0] for s in SIZES])
def test_bench_mapping_fails_on_a_device_of_another_size(what, edit_, dev):
    old, new = edit_
    assert _pex().count(old) == 1
    with pytest.raises(bench.MappingError, match=rf"CDL device {dev} .*matches 0"):
        bench.device_map(_latch_cdl(), _pex().replace(old, new), LATCH, "pex")


def test_bench_sizes_compare_as_numbers():
    """900n and 9e-07 are one size; the CDL's and the extractor's spellings agree."""
    run = _pex().replace("le=9e-07 we=7e-08 Nx=4", "le=0.9u we=70n Nx=4.0")
    assert _summary(bench.device_map(_latch_cdl(), run, LATCH, "pex")) == LATCH_PEX_MAP


@pytest.mark.parametrize("old,new,msg", [
    ("Cext_1 \\$21 \\$28 0.352323f", "Cext_1 \\$21 pexn21 0.352323f", "clash"),      # \$21 beside pexn21
    ("Cext_1 \\$21 \\$28 0.352323f", "Cext_1 \\$21 PEXN28 0.352323f", "clash"),      # case-blind
    ("Cext_1 \\$21 \\$28 0.352323f", "Cext_1 \\$21 cellgnd 0.352323f", "clash"),     # beside GND
    ("Cext_1 \\$21 \\$28 0.352323f", "Cext_1 \\$21 n$x 0.352323f", "no name ngspice can address"),
])
def test_bench_refuses_a_clash_of_renamed_names(tmp_path, old, new, msg):
    assert _pex().count(old) == 1
    run = _pex().replace(old, new)
    with pytest.raises(bench.BenchError, match=msg):
        bench.device_map(_latch_cdl(), run, LATCH, "pex")
    case = make_case(tmp_path)
    (case / "pex" / LATCH / f"{LATCH}.pex.spice").write_text(run)
    with pytest.raises(bench.BenchError, match=msg):           # the bench does not run on it
        bench.setup(LATCH, "pex", case / "pex", LCELLS, state={"D": 1, "CK": 1})
    # the command line: cannot run, exit 1
    assert bench.main(["--cell", LATCH, "--corner", "typ", "--pex-dir", str(case / "pex"), "--cells-dir", str(LCELLS),
                       "--out", str(tmp_path / "o"), "--dc-only"]) == 1


def test_bench_renames_numbered_nets_and_probes_the_mapped_tail():
    """The bench's copy of the netlist: no '\\$' left, the numbered nets as pexn<number>, the tail
    probe in series with the emitter of the device the mapping names QT (X$7, emitter \\$5)."""
    assert bench.bench_net("\\$21") == "pexn21" and bench.bench_net("GND") == "cellgnd"
    assert bench.bench_net("NA") == "na"
    s = bench.setup(LATCH, "pex", GOOD / "pex", LCELLS, state={"D": 1, "CK": 1})
    text = s.logic.text
    assert "\\$" not in text and "$2" not in text.replace("X$2 ", "")
    lines = text.splitlines()
    tail = next(ln for ln in lines if ln.startswith("X$7 "))
    assert tail.split()[1:5] == ["pexn7", "vb", "xtp_pexn5", "cellgnd"]
    assert lines[lines.index(tail) + 1] == f"{bench.TAIL_SOURCE} xtp_pexn5 pexn5 DC 0"
    assert sum(ln.startswith(bench.TAIL_SOURCE) for ln in lines) == 1
    assert s.logic.devices["QT"]["nodes"] == {"c": "xlogic.pexn7", "b": "vbias", "e": "xlogic.pexn5"}
    assert s.logic.mapping_error is None and s.bias.mapping_error is None


def test_bench_tail_probe_refuses_a_clashing_node(tmp_path):
    case = make_case(tmp_path)
    p = case / "pex" / LATCH / f"{LATCH}.pex.spice"
    p.write_text(p.read_text().replace("Cext_1 \\$21 \\$28", "Cext_1 \\$21 xtp_pexn5"))
    with pytest.raises(bench.BenchError, match="tail probe's node xtp_pexn5"):
        bench.setup(LATCH, "pex", case / "pex", LCELLS, state={"D": 1, "CK": 1})


def test_bench_tail_found_alone_when_the_full_mapping_fails(tmp_path):
    """Q and QB exchanged (ports included): the data pair has no candidate, so there are no headroom
    figures, but the tail is still paired by topology (its base on VB, Nx=4) and probed; a net
    paired two ways instead leaves nothing to trust: the tail is not found, the bench cannot run."""
    swap = _pex()
    swap = "\n".join(" ".join({"Q": "QB", "QB": "Q"}.get(t, t) for t in ln.split()) for ln in swap.splitlines())
    with pytest.raises(bench.MappingError, match="QD1 .*matches 0"):
        bench.device_map(_latch_cdl(), swap, LATCH, "pex")
    assert bench.find_device(_latch_cdl(), swap, LATCH, "pex", "QT") == "X$7"
    case = make_case(tmp_path)
    p = case / "pex" / LATCH / f"{LATCH}.pex.spice"
    p.write_text(swap + "\n")
    res = bench.run(LATCH, "typ", "pex", case / "pex", tmp_path / "b", dc_only=True, cells_dir=LCELLS)
    assert any(m.startswith(f"headroom of {LATCH}:") for m in res["missing"])
    assert LATCH not in res["headroom"] and 400 < res["figures"]["tail_current_ua"] < 600
    both = _pex().replace("X$6 \\$21 CK \\$7", "X$6 \\$21 CK \\$21")
    with pytest.raises(bench.BenchError, match="paired with both"):
        bench.find_device(_latch_cdl(), both, LATCH, "pex", "QT")


def test_bench_equal_candidates_are_never_guessed():
    """Two CDL devices that only the inner nets' names would tell apart: the pairing waits, and
    reports the equal candidates."""
    cdl = "\n".join([".SUBCKT two A B GND", "Q1 A B N1 GND npn13G2 le=900n we=70n Nx=1 m=1",
                     "Q2 A B N2 GND npn13G2 le=900n we=70n Nx=1 m=1",
                     "R1 N1 GND GND rppd w=1u l=1u b=0 m=1", "R2 N2 GND GND rppd w=1u l=1u b=0 m=1", ".ENDS", ""])
    run = cdl.replace("N1", "\\$3").replace("N2", "\\$4")
    with pytest.raises(bench.MappingError, match=r"Q1 .*matches 2 .*equal candidates"):
        bench.device_map(cdl, run, "two", "pex")
    # one resistor of another size tells them apart: R1/R2 fix the nets, then Q1/Q2 pair
    cdl2, run2 = (t.replace("R2 N2 GND GND rppd w=1u", "R2 N2 GND GND rppd w=2u")
                  .replace("R2 \\$4 GND GND rppd w=1u", "R2 \\$4 GND GND rppd w=2u") for t in (cdl, run))
    m = bench.device_map(cdl2, run2, "two", "pex")
    assert _summary(m) == {"Q1": ("Q1", ("a", "b", "pexn3")), "Q2": ("Q2", ("a", "b", "pexn4"))}


@pytest.mark.parametrize("order", [+1, -1])
def test_bench_headroom_meas_sense_both_orders(tmp_path, order):
    """Ideal terminal voltages through the bench's own .meas: Vce = c - e, Vbc = b - c, each
    device its own values, whichever device comes first."""
    devs = [("QA", {"c": 2.0, "b": 1.5, "e": 0.7}), ("QB", {"c": 1.2, "b": 1.4, "e": 0.3})][::order]
    hn = {"cellx": {name: {"nodes": {t: f"n{name.lower()}{t}" for t in "cbe"}} for name, _ in devs}}
    save, meas, names = bench.headroom_meas(hn)
    lines = ["* ideal terminal voltages"]
    for name, v in devs:
        lines += [f"V{name}{t} n{name.lower()}{t} 0 DC {v[t]}" for t in "cbe"]
    lines += ["VDUM ndum 0 DC 0", "RDUM ndum 0 1k", ".save " + " ".join(save), ".dc VDUM -1 1 1", *meas, ".end", ""]
    m = bench.run_deck("\n".join(lines), tmp_path / "h", names)
    assert m[bench.meas_name("vce", "cellx", "QA")] == pytest.approx(1.3, abs=1e-6)
    assert m[bench.meas_name("vbc", "cellx", "QA")] == pytest.approx(-0.5, abs=1e-6)
    assert m[bench.meas_name("vce", "cellx", "QB")] == pytest.approx(0.9, abs=1e-6)
    assert m[bench.meas_name("vbc", "cellx", "QB")] == pytest.approx(0.2, abs=1e-6)


# ---- the bench's .meas selections on ideal waveforms, every kind, both orders --------------------

def _synthetic(tmp_path: Path, kind: str, name: str, d_delays: dict, c_delays: dict, q_hi: float, qb_hi: float,
               swap: bool = False) -> dict[str, float]:
    """Run the bench's own .meas block of a kind's pattern on ideal waveforms: the data (and
    clock) as in the bench; Q follows with the given delay (ps) after each data edge that moves it
    (keyed by the edge's time) and each rising clock edge that moves it (keyed by its time). Q's
    high level is q_hi, QB's qb_hi; both lows are 2.25 V."""
    p = bench.PATTERNS[kind]
    lo, e = 2.25, 20.0
    w = {"d": bench.pwl(p.data, 0, 2.5, lo, e), "db": bench.pwl([(t, 1 - b) for t, b in p.data], 1, 2.5, lo, e)}
    qev = [(t + d_delays[t], b) for t, b in p.data if t in d_delays]
    if p.clock is not None:
        w["ck"] = bench.pwl(p.clock, 1, 1.7, 1.45, e)
        w["ckb"] = bench.pwl([(t, 1 - b) for t, b in p.clock], 0, 1.7, 1.45, e)
        held = {2000: 0, 3600: 1}
        qev += [(t + c_delays[t], held[t]) for t in c_delays]
    qev.sort()
    w["q"] = bench.pwl(qev, 0, q_hi, lo, e)
    w["qb"] = bench.pwl([(t, 1 - b) for t, b in qev], 1, qb_hi, lo, e)
    if swap:
        w["q"], w["qb"] = w["qb"], w["q"]
    lines = [f"* synthetic {kind}"] + [f"V{n} {n} 0 {v}" for n, v in w.items()]
    lines += ["VL vl 0 DC 1", "RL vl 0 1k", "BQDF qdf 0 V=v(q)-v(qb)", "BDDF ddf 0 V=v(d)-v(db)"]
    if p.clock is not None:
        lines.append("BCKDF ckdf 0 V=v(ck)-v(ckb)")
    names = bench.tran_names(p)
    meas = bench.meas_block(p)
    if swap:           # Q and QB exchanged: the crossings are of the other sense; swings only
        sel = {f(fig) for fig in p.delays for f in (bench.worst_name, bench.least_name)}
        meas = [m for m in meas if "TRIG" not in m and m.split()[2] not in sel]
        names = ["diff_pp", "se_least"]
    lines += [f".tran 1p {p.stop}p 0 1p", *meas, ".end", ""]
    return bench.run_deck("\n".join(lines), tmp_path / name, names)


LATCH_D_EDGES = (400, 800, 1000, 3900)      # the data edges that move Q (transparent)
BUF_EDGES = (300, 700, 900, 1100, 1300, 1800)


@pytest.mark.parametrize("rise,fall", [(30.0, 50.0), (50.0, 30.0)])
def test_latch_d2q_worst_and_least_both_orders(tmp_path, rise, fall):
    d = {t: (rise if b else fall) for t, b in bench.PATTERNS["latch"].data if t in LATCH_D_EDGES}
    m = _synthetic(tmp_path, "latch", "d2q", d, {2000: 40.0, 3600: 40.0}, 2.5, 2.5)
    assert m["delay_worst"] / bench.PS == pytest.approx(50.0, abs=0.5)
    assert m["delay_least"] / bench.PS == pytest.approx(30.0, abs=0.5)
    assert m["dq_r1"] / bench.PS == pytest.approx(rise, abs=0.5)


@pytest.mark.parametrize("cf,cr", [(20.0, 60.0), (60.0, 20.0)])
def test_latch_c2q_worst_and_least_both_orders(tmp_path, cf, cr):
    d = {t: 30.0 for t in LATCH_D_EDGES}
    m = _synthetic(tmp_path, "latch", "c2q", d, {2000: cf, 3600: cr}, 2.5, 2.5)
    assert m["ck_to_q_worst"] / bench.PS == pytest.approx(60.0, abs=0.5)
    assert m["ck_to_q_least"] / bench.PS == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("slow_edge", BUF_EDGES)
@pytest.mark.parametrize("fast_first", [True, False])
def test_buffer_delay_worst_and_least_any_position(tmp_path, slow_edge, fast_first):
    """One transition of the buffer's pattern is slow (45 ps), one fast (12 ps), the rest 25 ps,
    wherever they sit: the worst is 45, the least 12."""
    others = [t for t in BUF_EDGES if t != slow_edge]
    fast_edge = others[0] if fast_first else others[-1]
    d = {t: 45.0 if t == slow_edge else 12.0 if t == fast_edge else 25.0 for t in BUF_EDGES}
    m = _synthetic(tmp_path, "buffer", "a2q", d, {}, 2.5, 2.5)
    assert m["delay_worst"] / bench.PS == pytest.approx(45.0, abs=0.5)
    assert m["delay_least"] / bench.PS == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("kind", ["latch", "buffer"])
@pytest.mark.parametrize("q_hi,qb_hi", [(2.5, 2.45), (2.45, 2.5)])
def test_swing_least_both_orders(tmp_path, kind, q_hi, qb_hi):
    """Q swings 250 mV and QB 200 mV, or the other way round: the least is 200 mV both times."""
    edges = LATCH_D_EDGES if kind == "latch" else BUF_EDGES
    c = {2000: 30.0, 3600: 30.0} if kind == "latch" else {}
    m = _synthetic(tmp_path, kind, "sw", {t: 30.0 for t in edges}, c, q_hi, qb_hi)
    assert m["se_least"] == pytest.approx(0.200, abs=1e-4)
    assert max(m["se_q"], m["se_qb"]) == pytest.approx(0.250, abs=1e-4)
    # differential: lowest Q-QB at a 1 minus highest at a 0 = 450 mV either way
    assert m["diff_pp"] == pytest.approx(0.450, abs=1e-4)


@pytest.mark.parametrize("kind", ["latch", "buffer"])
def test_diff_sign_follows_the_stimulus_not_q(tmp_path, kind):
    """Q and QB exchanged in the waveform: the bench's differential swing turns negative."""
    edges = LATCH_D_EDGES if kind == "latch" else BUF_EDGES
    c = {2000: 30.0, 3600: 30.0} if kind == "latch" else {}
    m = _synthetic(tmp_path, kind, "swap", {t: 30.0 for t in edges}, c, 2.5, 2.5, swap=True)
    assert m["diff_pp"] == pytest.approx(-0.5, abs=1e-3)


def test_buffer_pattern_has_rises_and_falls():
    p = bench.PATTERNS["buffer"]
    assert p.clock is None and list(p.delays) == ["delay_ps"]
    senses = [s for _, _, s, _ in p.delays["delay_ps"]]
    assert senses.count("RISE") >= 2 and senses.count("FALL") >= 2
    assert len(senses) == len(p.data)
    holds = [b[0] - a[0] for a, b in zip(p.data, p.data[1:])]
    assert min(holds) == 200 and max(holds) > 200


# ---- the buffer kind (pre-layout: the buffer slice is still being drawn) ---------------------------
#
# tests/cases/crosscheck_buf/ holds the test's own copy of the buffer's and its bias cell's
# description and CDL (cells/) and the stated state the fixtures were made at (state.yaml; the
# slice template does not state the buffer's yet); good/ holds the characterization's pre-layout
# reports and measured table of that copy (make_fixtures.py). The bench runs on the same copy, with
# the template's state pointed at state.yaml for that run alone.

BUFCASES = REPO / "tests" / "cases" / "crosscheck_buf"
BUF = "cml_buf"
BUF_DEVS = ["Q1", "Q2", "QF1", "QF2", "QT"]
N_BUF = 2 * (5 + 1) + 3 * 2 * 5


def buf_cell() -> cellreg.Cell:
    return cellreg.get(BUF, BUFCASES / "cells")


def buf_inputs(case: Path) -> crosscheck.Inputs:
    sim = case / "sim" / "pre" / BUF
    return crosscheck.Inputs(table=case / "measure" / f"{BUF}.json", op=sim / "op.json", tran=sim / "tran.json",
                             dcbias=None, pex_dir=case / "pex")


@pytest.fixture(scope="module")
def buf_benches(tmp_path_factory):
    state = yaml.safe_load((BUFCASES / "state.yaml").read_text())[BUF]
    t = config.template()
    mp = pytest.MonkeyPatch()
    mp.setattr(config, "template", lambda: {**t, "headroom": {**t["headroom"], BUF: {"state": state}}})
    try:
        d = tmp_path_factory.mktemp("bench_buf")
        res = {k: bench.run(BUF, k, "pre", None, d, dc_only=dc, cells_dir=BUFCASES / "cells")
               for k, dc in crosscheck.bench_plan(buf_cell())}
    finally:
        mp.undo()
    return res


def buf_gate(case: Path, out: Path, benches: dict):
    return crosscheck.evaluate(buf_cell(), buf_inputs(case), out, copy.deepcopy(benches))


def test_buffer_good_passes(tmp_path, buf_benches):
    rep, lines = buf_gate(BUFCASES / "good", tmp_path / "o", buf_benches)
    assert rep["pass"] and len(rep["checks"]) == N_BUF == crosscheck.n_expected_checks(buf_cell()), lines
    assert rep["view"] == "pre"
    figs = {c["figure"] for c in rep["checks"]}
    assert {"swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "power_mw",
            "delay_ps is the worst transition"} <= figs and "ck_to_q_ps" not in figs
    hk = {(c["corner"], c["figure"]) for c in rep["checks"] if c["figure"].endswith((" vce", " vbc"))}
    assert hk == {(k, f"{d} {q}") for k in ("typ", "slow", "fast") for d in BUF_DEVS for q in ("vce", "vbc")}


def test_buffer_bench_results(buf_benches):
    """The buffer's bench: its own pattern (no clock), the tail current at the tail's emitter, not
    the ground pin (which also carries the followers' pull-down currents)."""
    for k in ("typ", "slow", "fast"):
        d = buf_benches[k]
        assert d["missing"] == [] and d["decks"] == (["tran", "dc"] if k != "fast" else ["dc"])
        assert d["state"] == {"A": 1} and d["bench_cells"] == {"logic": BUF, "bias": BIAS, "drivers": {}}
        f = d["figures"]
        assert "ck_to_q_ps" not in f
        assert 400 < f["tail_current_ua"] < 600 and f["ground_current_ua"] > 1.5 * f["tail_current_ua"]
        assert sorted(d["headroom"][BUF]) == BUF_DEVS


BUF_BAD = [
    # the buffer's D->Q (3.99 ps at typ) halved is within 2 ps of the bench's: the factor-of-2 cap
    # of the time tolerance fails it, beside the extreme check
    ("delay_halved", [("typ", "delay_ps"), ("typ", "delay_ps is the worst transition")], "half the bench's value"),
    ("min_for_max", [("slow", "delay_ps is the worst transition")], "min taken for max"),
    ("polarity_swapped", [("typ", "swing_diff_mv")], "opposite sign: output polarity exchanged"),
    ("power_doubled", [("slow", "power_mw")], "twice the bench's value"),
    ("tail_from_ground_pin", [("typ", "tail_current_ua")], "FAIL cml_buf typ tail_current_ua"),
    ("follower_vce_doubled", [("fast", "QF1 vce")], "twice the bench's value"),
]
BUF_WHERE = {
    "delay_halved": [("rows", 0, "delay_ps")], "min_for_max": [("rows", 1, "delay_ps")],
    "polarity_swapped": [("rows", 0, "swing_diff_mv")], "power_doubled": [("rows", 1, "power_mw")],
    "tail_from_ground_pin": [("rows", 0, "tail_current_ua")],
    "follower_vce_doubled": [("corners", "fast", "devices", BUF, "QF1", "v", "e")],
}


@pytest.mark.parametrize("name,fails,msg", BUF_BAD)
def test_buffer_bad_fixture_fails_where_planted(tmp_path, buf_benches, name, fails, msg):
    case = make_case(tmp_path, BUFCASES / name, good=BUFCASES / "good")
    rep, lines = buf_gate(case, tmp_path / "o", buf_benches)
    assert not rep["errors"], lines
    assert failing(rep) == sorted((BUF, k, f) for k, f in fails), lines
    assert msg in "\n".join(lines)


@pytest.mark.parametrize("name", sorted(BUF_WHERE))
def test_buffer_fixture_is_good_with_one_planted_change(name):
    files = [f for f in (BUFCASES / name).rglob("*") if f.is_file()]
    assert len(files) == 1, files
    rel = files[0].relative_to(BUFCASES / name)
    assert sorted(_diff(jload(BUFCASES / "good" / rel), jload(files[0]))) == sorted(BUF_WHERE[name])


def test_buffer_tail_planted_is_the_ground_pin():
    op = jload(BUFCASES / "good" / "sim" / "pre" / BUF / "op.json")["corners"]["typ"]
    bad = next(r for r in jload(BUFCASES / "tail_from_ground_pin" / "measure" / f"{BUF}.json")["rows"]
               if r["corner"] == "typ")
    assert bad["tail_current_ua"] == pytest.approx(op["ground_current_a"] * 1e6, abs=0.01)
    assert bad["tail_current_ua"] > 1.5 * op["tail_current_a"] * 1e6


def test_bench_shares_no_code_with_the_characterization():
    """The bench imports of the project only the cell registry and the configuration (corners,
    supply, stated state), never lodeslice.sim or the measured table's gate."""
    r = subprocess.run([PY, "-c", "import sys; sys.path.insert(0, 'tests/bench_independent'); import bench; "
                        "print(' '.join(sorted(m for m in sys.modules if m.startswith('lodeslice'))))"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["lodeslice", "lodeslice.cells", "lodeslice.config"]
    text = (REPO / "tests" / "bench_independent" / "bench.py").read_text()
    imports = [ln for ln in text.splitlines() if re.match(r"\s*(from|import)\s+lodeslice", ln)]
    assert imports and not any(re.search(r"lodeslice\.(sim|gates)|import (sim|gates)", ln) for ln in imports), imports


# ---- the divider kind (cml_div2: two cml_latch, its clock pair driven through cml_buf) ---------------
#
# tests/cases/crosscheck_div/good/ is a build folder as the gate reads it, copied from the
# characterization's own run on the extracted netlists of cml_div2, cml_buf and bias_ref (its README
# says which); each other folder there is an overlay written by make_overlays.py beside it.

DCASES = REPO / "tests" / "cases" / "crosscheck_div"
DGOOD = DCASES / "good"
DCELLS = DCASES / "cells"      # the descriptions and CDL that good/'s netlists were extracted against
DIV = "cml_div2"
DIV_DEVS = [f"{d}_{h}" for h in "MS" for d in ("QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT")]
DIV_STATES = ["CK1_Q1", "CK1_Q0", "CK0_Q1", "CK0_Q0"]
# typ, slow: 5 figures + the extreme + edge, power at the rate, ghz_per_mw; the rate at slow;
# typ, slow, fast: Vce and Vbc of 14 npn13G2 at 4 states
N_DIV = 2 * (5 + 1 + 3) + 1 + 3 * 2 * 14 * 4


def div_cell(name: str = DIV) -> cellreg.Cell:
    return cellreg.get(name, DCELLS)


def div_inputs(case: Path) -> crosscheck.Inputs:
    return crosscheck.fixed_inputs(div_cell(), build=case, verdicts=case / "verdicts")


def div_gate(case: Path, out: Path, benches: dict):
    return crosscheck.evaluate(div_cell(), div_inputs(case), out, copy.deepcopy(benches))


def div_table(case: Path = DGOOD) -> dict:
    return crosscheck.load_table(case / "measure" / f"{DIV}.json", div_cell())[1]


@pytest.fixture(scope="module")
def div_benches(tmp_path_factory):
    """One real run of the independent bench on good/'s netlists, as the gate runs it: typ and
    slow in full (slow with the bench's own rate search), each with its power at the table's rate;
    fast its DC decks alone."""
    d = tmp_path_factory.mktemp("bench_div")
    res = crosscheck.run_benches(div_cell(), "pex", DGOOD / "pex", d, div_table())
    bad = {k: v for k, v in res.items() if isinstance(v, Exception)}
    assert not bad, bad
    return res


def test_divider_good_passes(tmp_path, div_benches):
    rep, lines = div_gate(DGOOD, tmp_path / "o", div_benches)
    assert rep["pass"] and not rep["errors"], "\n".join(ln for ln in lines if not ln.startswith("PASS"))
    assert len(rep["checks"]) == N_DIV == crosscheck.n_expected_checks(div_cell(), 4)
    figs = {(c["corner"], c["figure"]) for c in rep["checks"]}
    for k in ("typ", "slow"):
        assert {(k, f) for f in ("swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "power_mw",
                                 "delay_ps is the worst transition", "delay_ps clock edge",
                                 "power_mw at max_toggle_ghz", "ghz_per_mw")} <= figs
    assert ("slow", "max_toggle_ghz") in figs and ("typ", "max_toggle_ghz") not in figs
    assert {(k, f"{d} {q} {s}") for k in ("typ", "slow", "fast") for d in DIV_DEVS for q in ("vce", "vbc")
            for s in DIV_STATES} <= figs


def test_divider_bench_results(div_benches):
    """The bench drives the clock through cml_buf (its own supply), measures the tail at QT_S,
    sees the output change on the rising edge, holds every stated state and finds its own rate."""
    for k in ("typ", "slow", "fast"):
        d = div_benches[k]
        assert d["missing"] == [] and d["bench_cells"] == {"logic": DIV, "bias": BIAS, "drivers": {"clock": "cml_buf"}}
        assert sorted(d["states"]) == sorted(DIV_STATES) and all(not s["held"] for s in d["states"].values())
        assert sorted(d["headroom"][DIV]) == sorted(DIV_DEVS)
        assert 400 < d["figures"]["tail_current_ua"] < 600
    for k in ("typ", "slow"):
        f = div_benches[k]["figures"]
        assert f["output_edge"] == "rising" and 5 < f["delay_ps"] < 40
        assert div_benches[k]["power_at"]["divides"] is True
        # the divider's own supply only: about its two tails at the supply, not the driver's too
        assert 0.8 < f["power_mw"] / (2 * f["tail_current_ua"] * 1e-3 * div_benches[k]["vcc_v"]) < 1.1
    r = div_benches["slow"]["rate"]
    assert r["bounded"] and r["first_fail_ghz"] - r["rate_ghz"] <= bench.RATE_RES_GHZ + 1e-9
    assert [x["ghz"] for x in r["runs"] if x["phase"] == "grid"][0] == 1
    assert "rate" not in div_benches["typ"]


DIV_BAD = [
    ("delay_halved", [("typ", "delay_ps"), ("typ", "delay_ps is the worst transition")], "half the bench's value"),
    ("clock_sense_swapped", [("slow", "delay_ps"), ("slow", "delay_ps clock edge")], "swapped clock sense"),
    ("rate_doubled", [("slow", "max_toggle_ghz")], "twice the bench's rate"),
    ("rate_halved", [("slow", "max_toggle_ghz")], "half the bench's rate"),
    ("rate_min_for_max", [("slow", "max_toggle_ghz")], "min taken for max"),
    ("ghz_per_mw_doubled", [("typ", "power_mw at max_toggle_ghz"), ("typ", "ghz_per_mw")], "twice the bench's value"),
    ("vce_doubled_state", [("fast", "QT_S vce CK0_Q1")], "twice the bench's value"),
    ("master_slave_swapped", [("typ", f"{d} {q} CK1_Q1") for d in ("QD1_M", "QD1_S") for q in ("vce", "vbc")],
     "another device's value"),
]
DIV_WHERE = {
    "delay_halved": {f"measure/{DIV}.json": [("rows", 0, "delay_ps")]},
    "clock_sense_swapped": {f"measure/{DIV}.json": [("rows", 1, "delay_ps")],
                            f"sim/pex/{DIV}/tran.json": [("corners", "slow", "delays", "delay_ps", i, k)
                                                         for i in range(31) for k in ("delay_s", "t_in_s")]},
    "rate_doubled": {f"measure/{DIV}.json": [("rows", 1, "max_toggle_ghz"), ("rows", 1, "ghz_per_mw")]},
    "rate_halved": {f"measure/{DIV}.json": [("rows", 1, "max_toggle_ghz"), ("rows", 1, "ghz_per_mw")]},
    "rate_min_for_max": {f"measure/{DIV}.json": [("rows", 1, "max_toggle_ghz"), ("rows", 1, "ghz_per_mw")]},
    "ghz_per_mw_doubled": {f"measure/{DIV}.json": [("rows", 0, "ghz_per_mw")]},
    "vce_doubled_state": {f"sim/pex/{DIV}/op.json": [("states", "CK0_Q1", "corners", "fast", "devices", DIV, "QT_S", "v", "e")]},
    "master_slave_swapped": {f"sim/pex/{DIV}/op.json": [("states", "CK1_Q1", "corners", "typ", "devices", DIV, d, "v", t)
                                                        for d in ("QD1_M", "QD1_S") for t in "cbe"]},
}


def power_flat_over_frequency(div_benches) -> float:
    """The largest relative spread of the divider's own power over every run of the bench's slow
    rate search (1 GHz up to past its rate, failing runs included)."""
    ps = [r["power_mw"] for r in div_benches["slow"]["rate"]["runs"]]
    return (max(ps) - min(ps)) / min(ps)


@pytest.mark.parametrize("name,fails,msg", DIV_BAD)
def test_divider_bad_fixture_fails_where_planted(tmp_path, div_benches, name, fails, msg):
    case = make_case(tmp_path, DCASES / name, good=DGOOD)
    b = div_benches
    if name.startswith("rate_"):
        # the gate runs the bench's power run at the reported rate; this module's one run made it
        # at the good table's rate. The divider's power is flat in frequency (checked here over
        # the bench's own search), so that run stands for one at the planted rate.
        assert power_flat_over_frequency(div_benches) < 0.002
        b = copy.deepcopy(div_benches)
        b["slow"]["power_at"]["ghz"] = div_table(case)["slow"]["max_toggle_ghz"]
    rep, lines = div_gate(case, tmp_path / "o", b)
    assert not rep["errors"] and len(rep["checks"]) == N_DIV, lines
    assert failing(rep) == sorted((DIV, k, f) for k, f in fails), [ln for ln in lines if ln.startswith("FAIL")]
    for k, f in fails:
        if f != "delay_ps is the worst transition":
            assert msg in line_of(lines, DIV, k, f) or msg in "\n".join(lines)
    assert msg in "\n".join(lines)


@pytest.mark.parametrize("name", sorted(DIV_WHERE))
def test_divider_fixture_is_good_with_the_planted_change(name):
    files = sorted(str(f.relative_to(DCASES / name)) for f in (DCASES / name).rglob("*") if f.is_file())
    assert files == sorted(DIV_WHERE[name])
    for rel, where in DIV_WHERE[name].items():
        got = sorted(_diff(jload(DGOOD / rel), jload(DCASES / name / rel)))
        want = sorted(where)
        if name == "clock_sense_swapped" and rel.endswith("tran.json"):
            n = len(jload(DGOOD / rel)["corners"]["slow"]["delays"]["delay_ps"])
            want = sorted(("corners", "slow", "delays", "delay_ps", i, k) for i in range(n) for k in ("delay_s", "t_in_s"))
        assert got == want


def test_every_divider_fault_folder_is_tested():
    assert {p.name for p in DCASES.iterdir() if p.is_dir() and p.name not in ("good", "cells")} == set(DIV_WHERE) == {b[0] for b in DIV_BAD}


def test_divider_planted_rates_are_what_they_say(div_benches):
    """twice, half and the least passing frequency of the characterization's search (1 GHz, the
    lowest grid point, which divides); each differs from the bench's rate by far more than the
    tolerance, the good one by far less."""
    bg = div_benches["slow"]["figures"]["max_toggle_ghz"]
    tol = crosscheck.rate_tolerance(bg)
    good = div_table()["slow"]["max_toggle_ghz"]
    assert abs(good - bg) <= tol / 2
    for name, want in (("rate_doubled", 2 * good), ("rate_halved", good / 2), ("rate_min_for_max", 1.0)):
        row = next(r for r in jload(DCASES / name / "measure" / f"{DIV}.json")["rows"] if r["corner"] == "slow")
        assert row["max_toggle_ghz"] == pytest.approx(want) and abs(row["max_toggle_ghz"] - bg) > 5 * tol
    assert tol < bg / 3


# ---- the divider: just past each limit, both sides ----------------------------------------------

@pytest.mark.parametrize("key,corner", [("delay_ps", "typ"), ("swing_se_mv", "slow"), ("swing_diff_mv", "typ"),
                                        ("tail_current_ua", "slow"), ("power_mw", "typ")])
@pytest.mark.parametrize("side", [+1, -1])
def test_divider_value_just_past_tolerance(tmp_path, div_benches, key, corner, side):
    b = div_benches[corner]["figures"][key]
    _, tol = crosscheck.within(b, b, key)
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}", good=DGOOD)
        table_edit(case, DIV, corner, key, b + side * tol * frac)
        rep, lines = div_gate(case, tmp_path / f"o{frac}", div_benches)
        assert line_of(lines, DIV, corner, key).startswith(want)


@pytest.mark.parametrize("side", [+1, -1])
def test_divider_rate_just_past_tolerance(tmp_path, div_benches, side):
    bg = div_benches["slow"]["figures"]["max_toggle_ghz"]
    tol = crosscheck.rate_tolerance(bg)
    assert tol == pytest.approx(max(0.05 * bg, crosscheck.RATE_RES_SUM_GHZ))
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}", good=DGOOD)
        table_edit(case, DIV, "slow", "max_toggle_ghz", bg + side * tol * frac)
        rep, lines = div_gate(case, tmp_path / f"o{frac}", div_benches)
        assert line_of(lines, DIV, "slow", "max_toggle_ghz").startswith(want)


@pytest.mark.parametrize("bench_ghz", [0.5, 1.0, 2.0, 10.0, 31.5, 60.0])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_rate_tolerance_catches_a_factor_of_2(bench_ghz, factor):
    tol = crosscheck.rate_tolerance(bench_ghz)
    assert tol < bench_ghz / 2 and abs(bench_ghz * factor - bench_ghz) > tol
    assert tol == pytest.approx(min(max(0.05 * bench_ghz, 0.75), bench_ghz / 3))


@pytest.mark.parametrize("figure", ["power_mw at max_toggle_ghz", "ghz_per_mw"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("side", [+1, -1])
def test_divider_power_at_rate_just_past_tolerance(tmp_path, div_benches, figure, corner, side):
    """The table's ghz_per_mw set so that the power it implies (max_toggle_ghz / ghz_per_mw), or
    ghz_per_mw itself against max_toggle_ghz over the bench's power, lies just past or inside 5 %."""
    rate = div_table()[corner]["max_toggle_ghz"]
    pb = div_benches[corner]["figures"]["power_at_rate_mw"]
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        if figure.startswith("power"):
            gpm = rate / (pb + side * 0.05 * pb * frac)
        else:
            gpm = rate / pb * (1 + side * 0.05 * frac)
        case = make_case(tmp_path, name=f"c{frac}", good=DGOOD)
        table_edit(case, DIV, corner, "ghz_per_mw", gpm)
        rep, lines = div_gate(case, tmp_path / f"o{frac}", div_benches)
        assert line_of(lines, DIV, corner, figure).startswith(want)


@pytest.mark.parametrize("corner,dev,q,state", [("fast", "QC1_M", "vbc", "CK0_Q0"), ("slow", "QX1_S", "vce", "CK1_Q1"),
                                                ("typ", "QT_S", "vce", "CK1_Q0")])
@pytest.mark.parametrize("side", [+1, -1])
def test_divider_headroom_just_past_tolerance(tmp_path, div_benches, corner, dev, q, state, side):
    b = div_benches[corner]["states"][state]["headroom"][DIV][dev][q]
    tol = crosscheck.HEADROOM_TOL_V
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = make_case(tmp_path, name=f"c{frac}", good=DGOOD)

        def f(d):
            v = d["states"][state]["corners"][corner]["devices"][DIV][dev]["v"]
            if q == "vce":
                v["e"] = v["c"] - (b + side * tol * frac)
            else:
                v["b"] = v["c"] + (b + side * tol * frac)
        jedit(case / "sim" / "pex" / DIV / "op.json", f)
        rep, lines = div_gate(case, tmp_path / f"o{frac}", div_benches)
        assert line_of(lines, DIV, corner, f"{dev} {q} {state}").startswith(want)
        assert len(failing(rep)) == (1 if want == "FAIL" else 0)


@pytest.mark.parametrize("order", ["up", "down"])
@pytest.mark.parametrize("reported,ok", [(16.0, True), (14.0, False)])
def test_divider_reported_worst_both_orders(tmp_path, div_benches, order, reported, ok):
    """The characterization's CK->Q events are 14 and 16 ps, in either order: 16 passes the extreme
    check, 14 (min for max) fails it."""
    case = make_case(tmp_path, good=DGOOD)

    def f(d):
        ev = d["corners"]["typ"]["delays"]["delay_ps"][:2]
        ds = [14e-12, 16e-12] if order == "up" else [16e-12, 14e-12]
        for e, x in zip(ev, ds):
            e["delay_s"] = x
        d["corners"]["typ"]["delays"]["delay_ps"] = ev
    jedit(case / "sim" / "pex" / DIV / "tran.json", f)
    table_edit(case, DIV, "typ", "delay_ps", reported)
    rep, lines = div_gate(case, tmp_path / "o", div_benches)
    ln = line_of(lines, DIV, "typ", "delay_ps is the worst transition")
    assert ln.startswith("PASS" if ok else "FAIL") and (ok or "min taken for max" in ln), ln


def test_divider_bench_rate_min_for_max_named(tmp_path, div_benches):
    """A reported rate at the bench's least passing frequency is named min for max."""
    case = make_case(tmp_path, DCASES / "rate_min_for_max", good=DGOOD)
    rep, lines = div_gate(case, tmp_path / "o", div_benches)
    ln = line_of(lines, DIV, "slow", "max_toggle_ghz")
    assert ln.startswith("FAIL") and "the least passing frequency (1 GHz)" in ln


# ---- the divider: the bench sees which clock edge moves the output -------------------------------

def test_divider_clock_sense_exchanged_changes_on_the_falling_edge(tmp_path, div_benches):
    """The divider's clock pair described the other way round (CKB its true pin, as a swapped
    clock sense in its description would drive it): the bench's own transient on good/'s netlists
    sees Q change on the falling edge of the clock it drives, and the gate's edge check fails at
    that corner, naming a swapped clock sense."""
    cells_dir = tmp_path / "cells"
    shutil.copytree(DCELLS, cells_dir)
    y = cells_dir / DIV / "cell.yaml"
    t = y.read_text()
    t = t.replace("CK:  {role: clock,   level: 2, complement: CKB}", "CK:  {role: clock_b, level: 2}")
    t = t.replace("CKB: {role: clock_b, level: 2}", "CKB: {role: clock,   level: 2, complement: CK}", 1)
    assert t != y.read_text() and "complement: CK}" in t
    y.write_text(t)
    s = bench.setup(DIV, "pex", DGOOD / "pex", cells_dir, state={"CKB": 1})
    assert s.logic.cell.pair("clock").true == "CKB"
    m = bench.run_deck(bench.tran_deck(s, "typ"), tmp_path / "t", bench.EDGE_NAMES)
    assert bench.output_edge(m) == "falling"
    b = copy.deepcopy(div_benches)
    b["typ"]["figures"]["output_edge"] = bench.output_edge(m)
    rep, out = crosscheck.evaluate(div_cell(), div_inputs(DGOOD), tmp_path / "o", b)
    assert failing(rep) == [(DIV, "typ", "delay_ps clock edge")]
    ln = line_of(out, DIV, "typ", "delay_ps clock edge")
    assert "falling clock edge" in ln and "swapped clock sense" in ln


def test_divider_netlist_with_clock_labels_exchanged_cannot_be_benched(tmp_path):
    """cml_div2's extracted netlist with its nets CK and CKB exchanged (swapped layout labels):
    its clock devices no longer pair with the CDL's, so the tail cannot be found and the bench
    refuses to run (the gate then fails every corner)."""
    case = make_case(tmp_path, good=DGOOD)
    p = case / "pex" / DIV / f"{DIV}.pex.spice"
    p.write_text("\n".join(" ".join({"CK": "CKB", "CKB": "CK"}.get(t, t) for t in ln.split())
                           for ln in p.read_text().splitlines()) + "\n")
    with pytest.raises(bench.BenchError, match="tail device QT_S cannot be found"):
        bench.run(DIV, "typ", "pex", case / "pex", tmp_path / "b", cells_dir=DCELLS)


def _div_synthetic(tmp_path: Path, name: str, delays: dict, on: str) -> dict[str, float]:
    """The bench's own .meas block of the divider's pattern on ideal waveforms: Q toggles
    ``delays[k]`` ps after rising edge k (``on`` "rising") or after falling edge k ("falling")."""
    p = bench.PATTERNS["divider"]
    lo, e = 2.25, 20.0
    w = {"ck": bench.pwl(p.clock, 0, 1.7, 1.45, e), "ckb": bench.pwl([(t, 1 - b) for t, b in p.clock], 1, 1.7, 1.45, e)}
    edges = [r if on == "rising" else f for r, f in p.edges]
    qev, q = [], 1
    for k, t in enumerate(edges):
        q = 1 - q
        qev.append((t + delays.get(k, 15.0), q))
    w["q"] = bench.pwl(qev, 1, 2.5, lo, e)
    w["qb"] = bench.pwl([(t, 1 - b) for t, b in qev], 0, 2.5, lo, e)
    lines = [f"* synthetic divider {on}"] + [f"V{n} {n} 0 {v}" for n, v in w.items()]
    lines += ["VL vl 0 DC 1", "RL vl 0 1k", "BQDF qdf 0 V=v(q)-v(qb)", "BCKDF ckdf 0 V=v(ck)-v(ckb)",
              f".tran 1p {p.stop}p 0 1p", *bench.meas_block(p), ".end", ""]
    names = bench.EDGE_NAMES + ["diff_pp", "se_least"] + (
        [bench.worst_name("delay_ps"), bench.least_name("delay_ps")] if on == "rising" else [])
    return bench.run_deck("\n".join(lines), tmp_path / name, names)


@pytest.mark.parametrize("on", ["rising", "falling"])
def test_divider_output_edge_from_ideal_waveforms(tmp_path, on):
    m = _div_synthetic(tmp_path, on, {}, on)
    assert bench.output_edge(m) == on
    if on == "rising":
        assert m["diff_pp"] == pytest.approx(0.5, abs=1e-3)
    else:                      # the 1s and 0s of the stimulus are missed: no positive swing
        assert m["diff_pp"] < 0


@pytest.mark.parametrize("slow_k,fast_k", [(1, 5), (5, 1), (3, 2)])
def test_divider_ck2q_worst_and_least_any_position(tmp_path, slow_k, fast_k):
    """One counted CK->Q is 30 ps, one 10 ps, the rest 15 ps, wherever they sit: worst 30, least 10
    (the first edge, from the DC start, is not counted)."""
    m = _div_synthetic(tmp_path, "w", {slow_k: 30.0, fast_k: 10.0, 0: 50.0}, "rising")
    assert m[bench.worst_name("delay_ps")] / bench.PS == pytest.approx(30.0, abs=0.5)
    assert m[bench.least_name("delay_ps")] / bench.PS == pytest.approx(10.0, abs=0.5)


def test_divider_output_edge_neither():
    assert bench.output_edge({k: -0.05 for k in bench.EDGE_NAMES}) == "neither"
    assert bench.output_edge({"edge_rise_flip": 0.05}) is None


# ---- the divider: the bench's own division rule and search ---------------------------------------

def _sine_meas(f: float, spacing: float = 1.0, n: int | None = None, amp_mv: float = 150.0) -> dict:
    T = 1 / f
    t0 = bench.SINE_SETTLE_IN * T
    n = bench.SINE_COUNT_IN if n is None else n
    m = {f"x{k}": t0 + 0.3 * T + (k - 1) * spacing * T for k in range(1, n + 1)}
    m["amp"] = amp_mv / 1e3
    return m


@pytest.mark.parametrize("meas,ok,msg", [
    (_sine_meas(30e9), True, "one input period apart"),
    (_sine_meas(30e9, n=bench.SINE_COUNT_IN - 1), False, "output crossings in"),
    (_sine_meas(30e9, spacing=0.5), False, "not one per input period"),
    (_sine_meas(30e9, spacing=1.45), False, "not one per input period"),
    (_sine_meas(30e9, amp_mv=100.2), True, "amplitude 100.2"),
    (_sine_meas(30e9, amp_mv=99.8), False, "below the floor of 100"),
])
def test_bench_sine_division_rule(meas, ok, msg):
    got, why = bench.sine_divides(meas, 30e9, 100.0)
    assert got is ok and msg in why


@pytest.mark.parametrize("true_ghz", [31.3, 31.6, 44.0])
def test_bench_rate_search_finds_the_greatest_passing(monkeypatch, tmp_path, true_ghz):
    """The bench's search on a divider that divides up to true_ghz: its rate is the greatest
    passing frequency it ran, within its resolution below the true one, never a lower one."""
    ran = []

    def fake(s, corner, ghz, out):
        ran.append(ghz)
        ok = ghz <= true_ghz
        return {"ghz": ghz, "divides": ok, "why": "", "power_mw": 2.0, "amplitude_mv": 150.0}
    monkeypatch.setattr(bench, "sine_run", fake)
    r = bench.rate_search(None, "slow", tmp_path)
    assert true_ghz - bench.RATE_RES_GHZ <= r["rate_ghz"] <= true_ghz < r["first_fail_ghz"]
    assert r["rate_ghz"] == max(g for g in ran if g <= true_ghz)
    assert ran[:6] == [1, 2, 4, 8, 16, 32]


# ---- the divider: completeness, text columns, the flattened CDL ----------------------------------

@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["rows"][1].__setitem__("max_toggle_ghz", "at least 120"), "not a number"),
    (lambda d: d["rows"][0].__setitem__("max_toggle_ghz", "n/a: a divider's figure (cml_div2's table)"), "not a number"),
    (lambda d: d["rows"][0].pop("ghz_per_mw"), "lacks columns"),
    (lambda d: d["rows"][0].__setitem__("ghz_per_mw", "n/a"), "not a number"),
])
def test_divider_table_needs_numbers(tmp_path, div_benches, edit_, msg):
    case = make_case(tmp_path, good=DGOOD)
    jedit(case / "measure" / f"{DIV}.json", edit_)
    rep, lines = div_gate(case, tmp_path / "o", div_benches)
    assert not rep["pass"] and any(msg in e for e in rep["errors"]), lines


@pytest.mark.parametrize("text,ok", [("n/a: a divider's figure (cml_div2's table)", True),
                                     ("not built: needs cml_div2", False), ("n/a: no logic", False)])
def test_latch_max_toggle_text(tmp_path, benches, text, ok):
    case = make_case(tmp_path)
    table_edit(case, LATCH, "typ", "max_toggle_ghz", text)
    rep, lines = gate(case, LATCH, tmp_path / "o", benches)
    assert rep["pass"] is ok and (ok or any("not a number" in e for e in rep["errors"])), lines


def test_divider_op_states_must_be_the_stated_ones(tmp_path, div_benches):
    case = make_case(tmp_path, good=DGOOD)
    jedit(case / "sim" / "pex" / DIV / "op.json", lambda d: d["states"].pop("CK0_Q0"))
    rep, lines = div_gate(case, tmp_path / "o", div_benches)
    assert not rep["pass"] and any("not the template's stated states" in e for e in rep["errors"]), lines


def test_divider_bench_without_power_or_rate_fails_those(tmp_path, div_benches):
    b = copy.deepcopy(div_benches)
    b["typ"].pop("power_at")
    b["slow"]["rate"]["bounded"] = False
    rep, lines = crosscheck.evaluate(div_cell(), div_inputs(DGOOD), tmp_path / "o", b)
    assert failing(rep) == sorted([(DIV, "typ", "power_mw at max_toggle_ghz"), (DIV, "typ", "ghz_per_mw"),
                                   (DIV, "slow", "max_toggle_ghz")])


def test_divider_cdl_is_flattened_alike_by_gate_and_bench():
    names = crosscheck.cdl_npns(div_cell())
    assert sorted(names) == sorted(DIV_DEVS)
    text, files = bench.cdl_flat(div_cell())
    assert [f.name for f in files] == [f"{DIV}.cdl", f"{LATCH}.cdl"]
    flat = [ln.split()[0] for ln in text.splitlines() if "npn13G2" in ln]
    assert sorted(flat) == sorted(DIV_DEVS)
    assert "QT_S NT_S VB NTE_S GND npn13G2" in text and "QD1_S QB QMB NA_S GND npn13G2" in text
    # the latch, without calls, reads as written
    assert [ln.split()[0] for ln in bench.cdl_flat(cell(LATCH))[0].splitlines()
            if "npn13G2" in ln] == ["QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT"]
