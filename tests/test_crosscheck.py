"""Cross-check gate (lodeslice/gates/crosscheck.py) and the independent bench
(tests/bench_independent/bench.py).

Fixtures (tests/cases/crosscheck/, written by its make_fixtures.py from the characterization's
own pre-layout output): good/ passes; delay_halved/, polarity_swapped/, min_for_max/,
power_doubled/ and tail_halved/ fail. The bench runs for real (ngspice, one thread) on the
pre-layout view; where a test needs fixed bench figures it reuses the results of one run.
"""
from __future__ import annotations

import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from faultkit import REPO
from lodeslice.gates import crosscheck

PY = sys.executable
CASES = REPO / "tests" / "cases" / "crosscheck"
sys.path.insert(0, str(REPO / "tests" / "bench_independent"))
import bench  # noqa: E402


def gate(case: Path, out: Path, *extra):
    return subprocess.run([PY, "-m", "lodeslice.gates.crosscheck", "--measure-dir", str(case / "measure"),
                           "--sim-dir", str(case / "sim"), "--out", str(out), *extra],
                          cwd=REPO, capture_output=True, text=True)


@pytest.fixture(scope="module")
def bench_pre(tmp_path_factory):
    """One real run of the independent bench on the pre-layout view, both corners."""
    d = tmp_path_factory.mktemp("bench")
    for c in crosscheck.corners():
        r = subprocess.run([PY, str(crosscheck.BENCH), "--corner", c, "--view", "pre", "--out", str(d)],
                           cwd=REPO, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    return d


def case_copy(tmp_path: Path, name: str = "good") -> Path:
    dst = tmp_path / name
    shutil.copytree(CASES / name, dst)
    return dst


def edit(case: Path, cell: str, corner: str, key: str, value) -> None:
    p = case / "measure" / f"{cell}.json"
    d = json.loads(p.read_text())
    next(r for r in d["rows"] if r["corner"] == corner)[key] = value
    p.write_text(json.dumps(d, indent=1))


def bench_fig(bench_dir: Path, corner: str, cell: str, key: str) -> float:
    return json.loads((bench_dir / f"bench_{corner}.json").read_text())["figures"][cell][key]


# ---- fixtures: the good one passes with a real bench run, the bad ones fail --------------------

def test_good_fixture_passes(tmp_path):
    r = gate(CASES / "good", tmp_path / "out")
    assert r.returncode == 0, r.stdout + r.stderr
    rep = json.loads((tmp_path / "out" / "crosscheck.json").read_text())
    assert rep["pass"] and len(rep["checks"]) == 20 and all(c["ok"] for c in rep["checks"])
    figs = {c["figure"] for c in rep["checks"]}
    assert {"swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "ck_to_q_ps", "power_mw"} <= figs


@pytest.mark.parametrize("name,msg", [
    ("delay_halved", "FAIL cml_latch typ delay_ps: "),
    ("polarity_swapped", "opposite sign: output polarity exchanged"),
    ("min_for_max", "it is the least: min taken for max"),
    ("power_doubled", "FAIL bias_ref slow power_mw"),
    ("tail_halved", "FAIL cml_latch typ tail_current_ua"),
])
def test_bad_fixture_fails(tmp_path, name, msg):
    r = gate(CASES / name, tmp_path / "out")
    assert r.returncode == 1, r.stdout
    assert msg in r.stdout, r.stdout


def test_fixtures_differ_from_good_only_where_planted():
    """Each faulty fixture is good/ with the one planted change."""
    good = {f: json.loads((CASES / "good" / "measure" / f).read_text()) for f in ("cml_latch.json", "bias_ref.json")}
    for name in ("delay_halved", "polarity_swapped", "min_for_max", "power_doubled", "tail_halved"):
        diffs = []
        for f, g in good.items():
            b = json.loads((CASES / name / "measure" / f).read_text())
            for rg, rb in zip(g["rows"], b["rows"]):
                diffs += [(f, rg["corner"], k) for k in rg if rg[k] != rb[k]]
        assert len(diffs) == 1, (name, diffs)


# ---- just past each tolerance (bench figures fixed from one real run) ------------------------

@pytest.mark.parametrize("cell,key,corner", [
    ("cml_latch", "delay_ps", "typ"), ("cml_latch", "ck_to_q_ps", "slow"),
    ("cml_latch", "swing_se_mv", "slow"), ("cml_latch", "swing_diff_mv", "typ"),
    ("cml_latch", "tail_current_ua", "slow"), ("cml_latch", "power_mw", "typ"),
    ("bias_ref", "power_mw", "slow"), ("bias_ref", "tail_current_ua", "typ"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_just_past_tolerance_fails_just_inside_passes(tmp_path, bench_pre, cell, key, corner, side):
    b = bench_fig(bench_pre, corner, cell, key)
    _, tol = crosscheck.within(b, b, key)
    case = case_copy(tmp_path)
    for frac, want in ((1.02, 1), (0.98, 0)):
        v = b + side * tol * frac
        edit(case, cell, corner, key, v)
        r = gate(case, tmp_path / f"o{frac}", "--bench-dir", str(bench_pre))
        line = next(ln for ln in r.stdout.splitlines() if ln.startswith(("PASS", "FAIL"))
                    and f" {cell} {corner} {key}:" in ln)
        assert line.startswith("FAIL" if want else "PASS"), line


# ---- worst and least selections, unequal inputs in both orders --------------------------------

@pytest.mark.parametrize("ds", [[8.0, 10.0, 9.0], [10.0, 8.0, 9.0], [9.0, 8.0, 10.0]])
def test_worst_of_both_orders(ds):
    hi, lo = crosscheck.worst_of([{"delay_s": d * 1e-12} for d in ds], "t")
    assert (round(hi, 9), round(lo, 9)) == (10.0, 8.0)


@pytest.mark.parametrize("order", ["up", "down"])
@pytest.mark.parametrize("reported,ok", [(10.0, True), (8.0, False)])
def test_reported_worst_transition_both_orders(tmp_path, bench_pre, order, reported, ok):
    """The characterization's D->Q transitions are 8 and 10 ps (in either order): reporting 10
    passes the extreme check, reporting 8 (min for max) fails it."""
    case = case_copy(tmp_path)
    p = case / "sim" / "pre" / "tran.json"
    t = json.loads(p.read_text())
    ds = [8e-12, 10e-12] if order == "up" else [10e-12, 8e-12]
    t["corners"]["typ"]["d_to_q"] = [{"delay_s": d, "sense": s} for d, s in zip(ds, ("rise", "fall"))]
    p.write_text(json.dumps(t))
    edit(case, "cml_latch", "typ", "delay_ps", reported)
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    line = next(ln for ln in r.stdout.splitlines() if "typ delay_ps is the worst transition" in ln)
    assert line.startswith("PASS" if ok else "FAIL"), line
    if not ok:
        assert "min taken for max" in line


def _synthetic_meas(tmp_path: Path, name: str, waves: dict[str, str]) -> dict[str, float]:
    """Run the bench's own .meas block on ideal waveforms of q, qb, d, db, ck, ckb."""
    lines = ["* synthetic waveforms for the bench's .meas selections"]
    for node in ("q", "qb", "d", "db", "ck", "ckb"):
        lines.append(f"V{node} {node} 0 {waves[node]}")
    lines += ["VL vl 0 DC 1", "RL vl 0 1k",
              "BQDF qdf 0 V=v(q)-v(qb)", "BDDF ddf 0 V=v(d)-v(db)", "BCKDF ckdf 0 V=v(ck)-v(ckb)",
              ".save v(q) v(qb) v(qdf) v(ddf) v(ckdf) i(vl)",
              f".tran 1p {bench.STOP_PS}p 0 1p", *bench.meas_block(), ".end", ""]
    return bench.run_deck("\n".join(lines), tmp_path / name, bench.TRAN_NAMES)


def _waves(d2q: dict[int, float], c2q: dict[int, float], q_hi: float, qb_hi: float) -> dict[str, str]:
    """Ideal levels: D, CK as in the bench; Q follows with the given delay (ps) after each D edge
    in the transparent phase (keyed by the D edge's time) and each rising CK edge (keyed by its
    time). Q's high level is q_hi, QB's is qb_hi; both lows are 2.25 V."""
    lo = 2.25
    e = 20.0
    d = bench.pwl(bench.D_EDGES, 0, 2.5, 2.25, e)
    db = bench.pwl([(t, 1 - b) for t, b in bench.D_EDGES], 1, 2.5, 2.25, e)
    ck = bench.pwl(bench.CK_EDGES, 1, 1.7, 1.45, e)
    ckb = bench.pwl([(t, 1 - b) for t, b in bench.CK_EDGES], 0, 1.7, 1.45, e)
    qev = [(t + dl, b) for (t, b) in bench.D_EDGES if t in d2q for dl in [d2q[t]]]
    qev += [(t + c2q[t], b) for t, b in [(2000, 0), (3600, 1)]]
    qev.sort()
    q = bench.pwl(qev, 0, q_hi, lo, e)
    qb = bench.pwl([(t, 1 - b) for t, b in qev], 1, qb_hi, lo, e)
    return {"q": q, "qb": qb, "d": d, "db": db, "ck": ck, "ckb": ckb}


@pytest.mark.parametrize("rise,fall", [(30.0, 50.0), (50.0, 30.0)])
def test_bench_d2q_worst_and_least_both_orders(tmp_path, rise, fall):
    d2q = {400: rise, 800: fall, 1000: rise, 3900: fall}
    m = _synthetic_meas(tmp_path, "d2q", _waves(d2q, {2000: 40.0, 3600: 40.0}, 2.5, 2.5))
    assert m["d2q_worst"] / bench.PS == pytest.approx(50.0, abs=0.5)
    assert m["d2q_least"] / bench.PS == pytest.approx(30.0, abs=0.5)
    assert m["dq_r1"] / bench.PS == pytest.approx(rise, abs=0.5)


@pytest.mark.parametrize("cf,cr", [(20.0, 60.0), (60.0, 20.0)])
def test_bench_c2q_worst_and_least_both_orders(tmp_path, cf, cr):
    d2q = {400: 30.0, 800: 30.0, 1000: 30.0, 3900: 30.0}
    m = _synthetic_meas(tmp_path, "c2q", _waves(d2q, {2000: cf, 3600: cr}, 2.5, 2.5))
    assert m["c2q_worst"] / bench.PS == pytest.approx(60.0, abs=0.5)
    assert m["c2q_least"] / bench.PS == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("q_hi,qb_hi", [(2.5, 2.45), (2.45, 2.5)])
def test_bench_swing_least_both_orders(tmp_path, q_hi, qb_hi):
    """Q swings 250 mV and QB 200 mV, or the other way round: the least is 200 mV both times."""
    d2q = {400: 30.0, 800: 30.0, 1000: 30.0, 3900: 30.0}
    m = _synthetic_meas(tmp_path, "sw", _waves(d2q, {2000: 30.0, 3600: 30.0}, q_hi, qb_hi))
    assert m["se_least"] == pytest.approx(0.200, abs=1e-4)
    assert max(m["se_q"], m["se_qb"]) == pytest.approx(0.250, abs=1e-4)
    # differential: lowest Q-QB at a 1 minus highest at a 0 = 450 mV either way
    assert m["diff_pp"] == pytest.approx(0.450, abs=1e-4)


def test_bench_diff_sign_follows_d_not_q(tmp_path):
    """Q and QB exchanged in the waveform: the bench's differential swing turns negative."""
    d2q = {400: 30.0, 800: 30.0, 1000: 30.0, 3900: 30.0}
    w = _waves(d2q, {2000: 30.0, 3600: 30.0}, 2.5, 2.5)
    w["q"], w["qb"] = w["qb"], w["q"]
    m = bench.run_deck("\n".join(["* swapped"] + [f"V{n} {n} 0 {w[n]}" for n in ("q", "qb", "d", "db", "ck", "ckb")]
                                 + ["VL vl 0 DC 1", "RL vl 0 1k", "BQDF qdf 0 V=v(q)-v(qb)",
                                    "BDDF ddf 0 V=v(d)-v(db)", "BCKDF ckdf 0 V=v(ck)-v(ckb)",
                                    f".tran 1p {bench.STOP_PS}p 0 1p",
                                    *[ln for ln in bench.meas_block() if "TRIG" not in ln and "2q_" not in ln],
                                    ".end", ""]),
                       tmp_path / "swap", ["diff_pp", "se_least"])
    assert m["diff_pp"] == pytest.approx(-0.5, abs=1e-3)


# ---- an extracted netlist with Q and QB exchanged fails against the good table ----------------

def test_netlist_polarity_exchanged_fails(tmp_path):
    pex = tmp_path / "pex"
    for cell in ("bias_ref", "cml_latch"):
        (pex / cell).mkdir(parents=True)
        text = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
        if cell == "cml_latch":
            # the nets labelled Q and QB exchanged (as a swapped pair of layout labels would
            # give): every device line's Q becomes QB and the other way round
            out = []
            for ln in text.splitlines():
                if ln[:1] in ("R", "Q"):
                    ln = " ".join({"Q": "QB", "QB": "Q"}.get(t, t) for t in ln.split())
                out.append(ln)
            assert out != text.splitlines()
            text = "\n".join(out) + "\n"
        (pex / cell / f"{cell}.pex.spice").write_text(text)
    case = case_copy(tmp_path)
    for cell in ("bias_ref", "cml_latch"):
        p = case / "measure" / f"{cell}.json"
        p.write_text(p.read_text().replace('"view": "pre"', '"view": "pex"'))
    (case / "sim" / "pex").mkdir()
    t = (case / "sim" / "pre" / "tran.json").read_text().replace('"view": "pre"', '"view": "pex"')
    (case / "sim" / "pex" / "tran.json").write_text(t)
    r = gate(case, tmp_path / "out", "--pex-dir", str(pex))
    assert r.returncode == 1
    assert "opposite sign: output polarity exchanged" in r.stdout, r.stdout


# ---- missing, truncated and incomplete inputs -------------------------------------------------

@pytest.mark.parametrize("what", ["measure/cml_latch.json", "measure/bias_ref.json", "sim/pre/tran.json"])
def test_missing_input(tmp_path, bench_pre, what):
    case = case_copy(tmp_path)
    (case / what).unlink()
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and "missing" in r.stdout


@pytest.mark.parametrize("what", ["measure/cml_latch.json", "measure/bias_ref.json", "sim/pre/tran.json"])
def test_truncated_input(tmp_path, bench_pre, what):
    case = case_copy(tmp_path)
    p = case / what
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and "truncated" in r.stdout


def test_missing_or_truncated_bench_result(tmp_path, bench_pre):
    b = tmp_path / "bench"
    shutil.copytree(bench_pre, b)
    (b / "bench_slow.json").unlink()
    r = gate(CASES / "good", tmp_path / "o", "--bench-dir", str(b))
    assert r.returncode == 1 and "missing bench result slow" in r.stdout
    text = (b / "bench_typ.json").read_text()
    (b / "bench_typ.json").write_text(text[: len(text) // 2])
    r = gate(CASES / "good", tmp_path / "o2", "--bench-dir", str(b))
    assert r.returncode == 1 and "truncated" in r.stdout


def test_missing_netlist_fails(tmp_path):
    """The bench cannot run (pex view, no extracted netlist): the gate fails."""
    case = case_copy(tmp_path)
    for cell in ("bias_ref", "cml_latch"):
        p = case / "measure" / f"{cell}.json"
        p.write_text(p.read_text().replace('"view": "pre"', '"view": "pex"'))
    (case / "sim" / "pex").mkdir()
    (case / "sim" / "pex" / "tran.json").write_text(
        (case / "sim" / "pre" / "tran.json").read_text().replace('"view": "pre"', '"view": "pex"'))
    r = gate(case, tmp_path / "o", "--pex-dir", str(tmp_path / "nopex"))
    assert r.returncode == 1 and "missing netlist" in r.stdout


def test_truncated_netlist_fails(tmp_path):
    """An extracted netlist cut mid-line (no .ENDS): the bench cannot run, the gate fails."""
    pex = tmp_path / "pex"
    for cell in ("bias_ref", "cml_latch"):
        (pex / cell).mkdir(parents=True)
        text = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
        if cell == "cml_latch":
            text = text[: text.index("\nQC1 ") + 7]
        (pex / cell / f"{cell}.pex.spice").write_text(text)
    case = case_copy(tmp_path)
    for cell in ("bias_ref", "cml_latch"):
        p = case / "measure" / f"{cell}.json"
        p.write_text(p.read_text().replace('"view": "pre"', '"view": "pex"'))
    (case / "sim" / "pex").mkdir()
    (case / "sim" / "pex" / "tran.json").write_text(
        (case / "sim" / "pre" / "tran.json").read_text().replace('"view": "pre"', '"view": "pex"'))
    r = gate(case, tmp_path / "o", "--pex-dir", str(pex))
    assert r.returncode == 1 and "truncated" in r.stdout


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["rows"].pop(), "corners"),
    (lambda d: d["rows"][0].pop("power_mw"), "lacks columns"),
    (lambda d: d["rows"][0].__setitem__("delay_ps", "n/a"), "not a number"),
    (lambda d: d["rows"][0].__setitem__("max_toggle_ghz", None), "not a number"),
    (lambda d: d["rows"].append(copy.deepcopy(d["rows"][0])), "twice"),
    (lambda d: d.__setitem__("view", "pex"), "different views"),
])
def test_incomplete_table(tmp_path, bench_pre, edit_, msg):
    case = case_copy(tmp_path)
    p = case / "measure" / "cml_latch.json"
    d = json.loads(p.read_text())
    edit_(d)
    p.write_text(json.dumps(d))
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and msg in r.stdout, r.stdout


def test_bench_missing_measurement_fails(tmp_path):
    """A deck whose .meas cannot be found (a crossing that never happens) is an error."""
    deck = "\n".join(["* flat", "V1 a 0 DC 1", "R1 a 0 1k", ".tran 1p 10p",
                      ".meas tran x TRIG v(a) VAL=2 RISE=1 TARG v(a) VAL=3 RISE=1", ".end", ""])
    with pytest.raises(bench.BenchError, match="missing measurements"):
        bench.run_deck(deck, tmp_path / "d", ["x"])
