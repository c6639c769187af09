"""Cross-check gate (lodeslice/gates/crosscheck.py) and the independent bench
(tests/bench_independent/bench.py).

Fixtures (tests/cases/crosscheck/, written by its make_fixtures.py from the characterization's
own pre-layout output): good/ passes; delay_halved/, polarity_swapped/, min_for_max/,
power_doubled/ and tail_halved/ fail; so do the headroom and DC-test faults of
tests/cases/crosscheck_headroom/ (written by the same script). The bench runs for real (ngspice,
one thread) on the pre-layout view; where a test needs fixed bench figures it reuses the results
of one run (typ and slow in full, fast its DC deck alone, as the gate runs it).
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
HCASES = REPO / "tests" / "cases" / "crosscheck_headroom"
# typ, slow: 6 + 2 figures, 2 extremes; every corner: Vce, Vbc of 7 + 1 npn13G2 and the DC test's
# deviation; once: the DC test's spread
N_CHECKS = 2 * (6 + 2 + 2) + 3 * (2 * (7 + 1) + 1) + 1
sys.path.insert(0, str(REPO / "tests" / "bench_independent"))
import bench  # noqa: E402


def gate(case: Path, out: Path, *extra):
    return subprocess.run([PY, "-m", "lodeslice.gates.crosscheck", "--measure-dir", str(case / "measure"),
                           "--sim-dir", str(case / "sim"), "--out", str(out),
                           "--dcbias", str(case / "verdicts" / "dcbias" / "bias_ref.json"), *extra],
                          cwd=REPO, capture_output=True, text=True)


@pytest.fixture(scope="module")
def bench_pre(tmp_path_factory):
    """One real run of the independent bench on the pre-layout view: typ and slow in full, fast
    its DC deck alone (as the gate runs it)."""
    d = tmp_path_factory.mktemp("bench")
    for c in crosscheck.all_corners():
        dc = [] if c in crosscheck.corners() else ["--dc-only"]
        r = subprocess.run([PY, str(crosscheck.BENCH), "--corner", c, "--view", "pre", "--out", str(d), *dc],
                           cwd=REPO, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    return d


def to_pex(case: Path) -> None:
    """Turn a pre-layout case into a pex one (every input's view), for benches on a netlist."""
    for cell in ("bias_ref", "cml_latch"):
        p = case / "measure" / f"{cell}.json"
        p.write_text(p.read_text().replace('"view": "pre"', '"view": "pex"'))
    (case / "sim" / "pex").mkdir()
    for f in ("tran.json", "op.json"):
        (case / "sim" / "pex" / f).write_text(
            (case / "sim" / "pre" / f).read_text().replace('"view": "pre"', '"view": "pex"'))
    p = case / "verdicts" / "dcbias" / "bias_ref.json"
    p.write_text(p.read_text().replace('"view": "pre"', '"view": "pex"'))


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
    assert rep["pass"] and len(rep["checks"]) == N_CHECKS == 72 and all(c["ok"] for c in rep["checks"])
    figs = {c["figure"] for c in rep["checks"]}
    assert {"swing_se_mv", "swing_diff_mv", "tail_current_ua", "delay_ps", "ck_to_q_ps", "power_mw"} <= figs
    # every Vce and Vbc of every npn13G2 at typ, slow and fast, and the DC test at each corner
    hk = {(c["corner"], c["cell"], c["figure"]) for c in rep["checks"] if c["figure"].endswith((" vce", " vbc"))}
    devs = {"cml_latch": ["QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT"], "bias_ref": ["QD"]}
    assert hk == {(k, cell, f"{d} {q}") for k in ("typ", "slow", "fast") for cell, ds in devs.items()
                  for d in ds for q in ("vce", "vbc")}
    assert {c["corner"] for c in rep["checks"] if c["figure"] == "tail deviation_pct (dcbias)"} == {"typ", "slow", "fast"}
    assert [c["corner"] for c in rep["checks"] if c["figure"] == "tail spread_pct (dcbias)"] == ["all"]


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

def test_netlist_polarity_exchanged_fails_headroom_unmapped(tmp_path):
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
    to_pex(case)
    r = gate(case, tmp_path / "out", "--pex-dir", str(pex))
    assert r.returncode == 1
    assert "opposite sign: output polarity exchanged" in r.stdout, r.stdout
    # the bench cannot find QD1 (QB D NA) in a netlist whose Q and QB are exchanged: no headroom
    # figures (listed as missing), and every headroom check fails, none passes
    assert "FAIL cml_latch typ QD1 vce: " in r.stdout and "did not measure" in r.stdout
    assert not any(ln.startswith("PASS") and ln.split(":")[0].endswith((" vce", " vbc"))
                   for ln in r.stdout.splitlines()), r.stdout


# ---- missing, truncated and incomplete inputs -------------------------------------------------

INPUTS = ["measure/cml_latch.json", "measure/bias_ref.json", "sim/pre/tran.json", "sim/pre/op.json",
          "verdicts/dcbias/bias_ref.json"]


@pytest.mark.parametrize("what", INPUTS)
def test_missing_input(tmp_path, bench_pre, what):
    case = case_copy(tmp_path)
    (case / what).unlink()
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and "missing" in r.stdout


@pytest.mark.parametrize("what", INPUTS)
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
    to_pex(case)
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
    to_pex(case)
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


# ---- headroom (Vce, Vbc of every npn13G2) and the DC test's deviation, typ, slow, fast ---------

def op_edit(case: Path, corner: str, cell: str, dev: str, q: str, value: float) -> None:
    """Set one device's Vce (by its emitter) or Vbc (by its base) in the case's op.json."""
    p = case / "sim" / "pre" / "op.json"
    d = json.loads(p.read_text())
    v = d["corners"][corner]["devices"][cell][dev]["v"]
    if q == "vce":
        v["e"] = v["c"] - value
    else:
        v["b"] = v["c"] + value
    p.write_text(json.dumps(d, indent=1))


def dev_edit(case: Path, corner: str, value: float) -> None:
    p = case / "verdicts" / "dcbias" / "bias_ref.json"
    d = json.loads(p.read_text())
    d["deviation_pct"][corner] = value
    p.write_text(json.dumps(d, indent=1))


def result_line(stdout: str, cell: str, corner: str, figure: str) -> str:
    return next(ln for ln in stdout.splitlines() if ln.startswith(("PASS", "FAIL"))
                and f" {cell} {corner} {figure}:" in ln)


HFIXTURES = [
    # name, the failing checks (cell, corner, figure), what the gate names
    ("vce_doubled_one", [("cml_latch", "fast", "QT vce")], "twice the bench's value"),
    ("vce_vbc_exchanged", [("cml_latch", "slow", "QX1 vce"), ("cml_latch", "slow", "QX1 vbc")],
     "Vce and Vbc exchanged"),
    ("vbc_sign_flipped", [("cml_latch", "fast", "QC1 vbc")], "sign flipped"),
    ("devices_swapped", [("cml_latch", "typ", f"{d} {q}") for d in ("QD1", "QD2") for q in ("vce", "vbc")],
     "another device's value"),
    ("fast_tail_doubled", [("bias_ref", "fast", "tail deviation_pct (dcbias)")], "2 x the bench's"),
    ("dev_sign_flipped", [("bias_ref", "typ", "tail deviation_pct (dcbias)")], "opposite sign"),
]


@pytest.mark.parametrize("name,failing,msg", HFIXTURES)
def test_headroom_fixture_fails_only_where_planted(tmp_path, bench_pre, name, failing, msg):
    """One device (or one pair) at one corner wrong while every other check agrees."""
    r = gate(HCASES / name, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1, r.stdout
    rep = json.loads((tmp_path / "o" / "crosscheck.json").read_text())
    assert not rep["errors"] and len(rep["checks"]) == N_CHECKS
    bad = sorted((c["cell"], c["corner"], c["figure"]) for c in rep["checks"] if not c["ok"])
    assert bad == sorted(failing), bad
    for cell, corner, fig in failing:
        assert msg in result_line(r.stdout, cell, corner, fig), r.stdout


def test_headroom_fixtures_differ_from_good_only_where_planted():
    good = {f: json.loads((CASES / "good" / f).read_text()) for f in INPUTS}
    for name, failing, _ in HFIXTURES:
        changed = [f for f in INPUTS if json.loads((HCASES / name / f).read_text()) != good[f]]
        assert changed == (["verdicts/dcbias/bias_ref.json"] if "dcbias" in failing[0][2] else ["sim/pre/op.json"]), name
        if changed == ["sim/pre/op.json"]:
            a, b = good["sim/pre/op.json"]["corners"], json.loads((HCASES / name / changed[0]).read_text())["corners"]
            diffs = [(k, cell, d) for k in a for cell in a[k]["devices"] for d in a[k]["devices"][cell]
                     if a[k]["devices"][cell][d] != b[k]["devices"][cell][d]]
            assert sorted(diffs) == sorted({(k, cell, f.split()[0]) for cell, k, f in failing}), (name, diffs)
        else:
            a = good["verdicts/dcbias/bias_ref.json"]["deviation_pct"]
            b = json.loads((HCASES / name / changed[0]).read_text())["deviation_pct"]
            assert [k for k in a if a[k] != b[k]] == [failing[0][1]], name


def test_headroom_fixture_wrong_in_the_good_bench_direction(tmp_path, bench_pre):
    """The planted values are what the fault says, measured against the bench: doubled,
    exchanged, sign flipped, another device's, a doubled current."""
    def h(corner, cell, dev):
        return json.loads((bench_pre / f"bench_{corner}.json").read_text())["headroom"][cell][dev]

    def rep(name, corner, cell, dev):
        v = json.loads((HCASES / name / "sim" / "pre" / "op.json").read_text())["corners"][corner]["devices"][cell][dev]["v"]
        return {"vce": v["c"] - v["e"], "vbc": v["b"] - v["c"]}
    tol = crosscheck.HEADROOM_TOL_V
    assert rep("vce_doubled_one", "fast", "cml_latch", "QT")["vce"] == pytest.approx(2 * h("fast", "cml_latch", "QT")["vce"], abs=tol)
    x = rep("vce_vbc_exchanged", "slow", "cml_latch", "QX1")
    b = h("slow", "cml_latch", "QX1")
    assert x["vce"] == pytest.approx(b["vbc"], abs=tol) and x["vbc"] == pytest.approx(b["vce"], abs=tol)
    # the hardest exchange: Vce and Vbc of QX1 at slow differ by a few mV, more than the tolerance
    assert 3 * tol < abs(b["vce"] - b["vbc"]) < 10 * tol
    assert rep("vbc_sign_flipped", "fast", "cml_latch", "QC1")["vbc"] == pytest.approx(-h("fast", "cml_latch", "QC1")["vbc"], abs=tol)
    assert abs(h("fast", "cml_latch", "QC1")["vbc"]) > 10 * tol


@pytest.mark.parametrize("corner,cell,dev,q", [
    ("fast", "cml_latch", "QC1", "vbc"), ("slow", "cml_latch", "QX1", "vce"),
    ("typ", "cml_latch", "QT", "vce"), ("fast", "bias_ref", "QD", "vbc"), ("slow", "bias_ref", "QD", "vce"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_headroom_just_past_tolerance_fails_just_inside_passes(tmp_path, bench_pre, corner, cell, dev, q, side):
    b = json.loads((bench_pre / f"bench_{corner}.json").read_text())["headroom"][cell][dev][q]
    tol = crosscheck.HEADROOM_TOL_V
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = case_copy(tmp_path / f"c{frac}")
        op_edit(case, corner, cell, dev, q, b + side * tol * frac)
        r = gate(case, tmp_path / f"o{frac}", "--bench-dir", str(bench_pre))
        assert result_line(r.stdout, cell, corner, f"{dev} {q}").startswith(want), r.stdout
        rep = json.loads((tmp_path / f"o{frac}" / "crosscheck.json").read_text())
        assert sum(not c["ok"] for c in rep["checks"]) == (1 if want == "FAIL" else 0)


@pytest.mark.parametrize("corner", ["fast", "typ"])
@pytest.mark.parametrize("side", [+1, -1])
def test_deviation_just_past_tolerance_fails_just_inside_passes(tmp_path, bench_pre, corner, side):
    i = bench_fig(bench_pre, corner, "bias_ref", "tail_current_ua")
    stated = crosscheck.stated_tail_ua(crosscheck.BIAS_STATED)
    bd = (i - stated) / stated * 100
    tol = crosscheck.DEVIATION_TOL_PCT
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = case_copy(tmp_path / f"c{frac}")
        dev_edit(case, corner, bd + side * tol * frac)
        r = gate(case, tmp_path / f"o{frac}", "--bench-dir", str(bench_pre))
        assert result_line(r.stdout, "bias_ref", corner, "tail deviation_pct (dcbias)").startswith(want), r.stdout


def test_other_stated_tail_current_fails(tmp_path, bench_pre):
    """The deviation is judged against cells/bias_ref/stated.yaml: another stated value fails
    every corner."""
    st = tmp_path / "stated.yaml"
    st.write_text("tail_current_ua: 250\n")
    r = gate(CASES / "good", tmp_path / "o", "--bench-dir", str(bench_pre), "--bias-stated", str(st))
    assert r.returncode == 1
    for c in ("typ", "slow", "fast"):
        assert result_line(r.stdout, "bias_ref", c, "tail deviation_pct (dcbias)").startswith("FAIL")


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["corners"].pop("fast"), "corners"),
    (lambda d: d["corners"]["slow"]["devices"]["cml_latch"].pop("QC2"), "CDL has"),
    (lambda d: d["corners"]["typ"]["devices"]["bias_ref"].__setitem__("QX9", {"v": {"c": 1, "b": 1, "e": 0}}), "CDL has"),
    (lambda d: d["corners"]["fast"]["devices"]["cml_latch"]["QT"]["v"].pop("e"), "V(e)"),
    (lambda d: d["corners"]["fast"]["devices"]["cml_latch"]["QT"]["v"].__setitem__("b", None), "V(b)"),
    (lambda d: d.__setitem__("view", "pex"), "view"),
])
def test_incomplete_op(tmp_path, bench_pre, edit_, msg):
    case = case_copy(tmp_path)
    p = case / "sim" / "pre" / "op.json"
    d = json.loads(p.read_text())
    edit_(d)
    p.write_text(json.dumps(d))
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and msg in r.stdout and "op.json" in r.stdout, r.stdout


@pytest.mark.parametrize("edit_,msg", [
    (lambda d: d["deviation_pct"].pop("fast"), "deviation_pct corners"),
    (lambda d: d["deviation_pct"].__setitem__("slow", "n/a"), "not a number"),
    (lambda d: d.__setitem__("view", "pex"), "view"),
    (lambda d: d.__setitem__("spread_pct", "2.6"), "spread_pct is"),
    (lambda d: d.pop("spread_pct"), "has no spread_pct"),
])
def test_incomplete_dcbias_verdict(tmp_path, bench_pre, edit_, msg):
    case = case_copy(tmp_path)
    p = case / "verdicts" / "dcbias" / "bias_ref.json"
    d = json.loads(p.read_text())
    edit_(d)
    p.write_text(json.dumps(d))
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    assert r.returncode == 1 and msg in r.stdout, r.stdout


def test_missing_or_truncated_fast_bench_result(tmp_path, bench_pre):
    b = tmp_path / "bench"
    shutil.copytree(bench_pre, b)
    (b / "bench_fast.json").unlink()
    r = gate(CASES / "good", tmp_path / "o", "--bench-dir", str(b))
    assert r.returncode == 1 and "missing bench result fast" in r.stdout
    text = (bench_pre / "bench_fast.json").read_text()
    (b / "bench_fast.json").write_text(text[: len(text) // 2])
    r = gate(CASES / "good", tmp_path / "o2", "--bench-dir", str(b))
    assert r.returncode == 1 and "truncated" in r.stdout


@pytest.mark.parametrize("corner,cell,dev,q", [("fast", "cml_latch", "QT", "vbc"), ("typ", "bias_ref", "QD", "vce")])
def test_bench_result_lacking_one_device_fails_it(tmp_path, bench_pre, corner, cell, dev, q):
    """The bench's result lacks one figure (None, as when ngspice could not measure it): that
    check fails, the others still pass."""
    b = tmp_path / "bench"
    shutil.copytree(bench_pre, b)
    p = b / f"bench_{corner}.json"
    d = json.loads(p.read_text())
    d["headroom"][cell][dev][q] = None
    d["missing"] = [f"dc:{bench.meas_name(q, cell, dev)}"]
    p.write_text(json.dumps(d))
    r = gate(CASES / "good", tmp_path / "o", "--bench-dir", str(b))
    assert r.returncode == 1
    line = result_line(r.stdout, cell, corner, f"{dev} {q}")
    assert line.startswith("FAIL") and "did not measure" in line
    rep = json.loads((tmp_path / "o" / "crosscheck.json").read_text())
    assert sum(not c["ok"] for c in rep["checks"]) == 1 and len(rep["checks"]) == N_CHECKS


def test_bench_result_without_headroom_fails(tmp_path, bench_pre):
    """A bench result of the old kind (no headroom section) fails every headroom check."""
    b = tmp_path / "bench"
    shutil.copytree(bench_pre, b)
    p = b / "bench_slow.json"
    d = json.loads(p.read_text())
    d.pop("headroom")
    p.write_text(json.dumps(d))
    r = gate(CASES / "good", tmp_path / "o", "--bench-dir", str(b))
    assert r.returncode == 1
    rep = json.loads((tmp_path / "o" / "crosscheck.json").read_text())
    bad = [c for c in rep["checks"] if not c["ok"]]
    assert len(bad) == 16 and {c["corner"] for c in bad} == {"slow"}


# ---- the largest difference reported, unequal inputs in both orders ----------------------------

@pytest.mark.parametrize("order", [+1, -1])
def test_largest_headroom_difference_both_orders(order):
    items = [{"reported": 0.500, "bench": 0.5004, "figure": "QA vce"},
             {"reported": 0.300, "bench": 0.3009, "figure": "QB vce"},
             {"reported": -0.20, "bench": -0.2001, "figure": "QC vbc"}][::order]
    hm = crosscheck.largest_miss(items)
    assert hm["figure"] == "QB vce" and hm["difference"] == pytest.approx(0.0009)


# ---- the bench's own headroom measurement: sense and device naming --------------------------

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


def _pex_from_cdl(tmp_path: Path, latch_text: str) -> Path:
    pex = tmp_path / "pex"
    for cell in ("bias_ref", "cml_latch"):
        (pex / cell).mkdir(parents=True)
        text = latch_text if cell == "cml_latch" else (REPO / "cells" / cell / f"{cell}.cdl").read_text()
        (pex / cell / f"{cell}.pex.spice").write_text(text)
    return pex


def test_bench_maps_devices_by_nets_not_order(tmp_path):
    """The latch's devices renamed X$n and written in reverse order: each CDL device is still
    found by its terminal nets."""
    text = (REPO / "cells" / "cml_latch" / "cml_latch.cdl").read_text().splitlines()
    head = [ln for ln in text if not ln[:1] in ("Q", "R") and not ln.startswith(".ENDS")]
    devs = [ln for ln in text if ln[:1] in ("Q", "R")]
    body = [f"X${i} " + " ".join(ln.split()[1:]) for i, ln in enumerate(reversed(devs), 1)]
    pex = _pex_from_cdl(tmp_path, "\n".join(head + body + [".ENDS cml_latch", ""]))
    m = bench.device_map("cml_latch", "pex", pex)
    assert sorted(m) == ["QC1", "QC2", "QD1", "QD2", "QT", "QX1", "QX2"]
    assert m["QD1"]["nets"] == {"c": "qb", "b": "d", "e": "na"}
    assert m["QT"]["instance"] == next(b.split()[0] for b in body if b.split()[1:4] == ["NT", "VB", "NTE"])
    assert len({v["instance"] for v in m.values()}) == 7


@pytest.mark.parametrize("mutate,msg", [
    (lambda t: t.replace("QC2 NB CKB NT", "QC2 NB CK NT"), "matches 0"),       # a base moved
    (lambda t: t.replace("QX2 Q QB NB GND npn13G2 le=900n we=70n Nx=1 m=1\n", ""), "npn13G2 in the pex netlist"),
    (lambda t: t.replace("QD2 Q DB NA", "QD2 QB D NA"), "matches 2"),            # two devices, one set of nets
])
def test_bench_device_map_errors(tmp_path, mutate, msg):
    text = (REPO / "cells" / "cml_latch" / "cml_latch.cdl").read_text()
    t2 = mutate(text)
    assert t2 != text
    pex = _pex_from_cdl(tmp_path, t2)
    with pytest.raises(bench.MappingError, match=msg):
        bench.device_map("cml_latch", "pex", pex)


def test_bench_dc_only_run(bench_pre):
    """The fast corner's bench result: the DC deck alone, nothing missing, every device's
    Vce and Vbc a number, the transient figures absent."""
    d = json.loads((bench_pre / "bench_fast.json").read_text())
    assert d["decks"] == ["dc"] and d["missing"] == [] and d["corner"] == "fast"
    assert d["figures"]["cml_latch"]["delay_ps"] is None
    assert isinstance(d["figures"]["bias_ref"]["tail_current_ua"], float)
    assert sorted(d["headroom"]["cml_latch"]) == ["QC1", "QC2", "QD1", "QD2", "QT", "QX1", "QX2"]
    assert all(isinstance(v[q], float) for cell in d["headroom"].values() for v in cell.values() for q in ("vce", "vbc"))
    for c in ("typ", "slow"):
        assert json.loads((bench_pre / f"bench_{c}.json").read_text())["decks"] == ["tran", "dc"]


# ---- the DC test's spread (largest |deviation|): worst value, both orders ---------------------

@pytest.mark.parametrize("devs", [{"typ": -0.25, "slow": 2.45, "fast": -2.62},
                                  {"typ": -2.62, "slow": -0.25, "fast": 2.45},
                                  {"typ": 2.45, "slow": -2.62, "fast": -0.25}])
def test_spread_is_largest_magnitude_any_order(devs):
    v, where = crosscheck.spread(devs)
    assert v == pytest.approx(2.62) and devs[where] == -2.62


@pytest.mark.parametrize("value,ok,msg", [
    ("largest", True, ""),
    ("least", False, "min taken for max"),
    ("signed", False, "largest signed deviation"),
])
def test_spread_reported_min_for_max_fails(tmp_path, bench_pre, value, ok, msg):
    """good/'s deviations are -0.25 (typ), +2.45 (slow), -2.62 % (fast): the spread is 2.62; the
    least magnitude (0.25) or the largest signed value (2.45) fails."""
    case = case_copy(tmp_path)
    p = case / "verdicts" / "dcbias" / "bias_ref.json"
    d = json.loads(p.read_text())
    dv = d["deviation_pct"]
    d["spread_pct"] = {"largest": max(abs(x) for x in dv.values()), "least": min(abs(x) for x in dv.values()),
                       "signed": max(dv.values())}[value]
    p.write_text(json.dumps(d))
    r = gate(case, tmp_path / "o", "--bench-dir", str(bench_pre))
    line = result_line(r.stdout, "bias_ref", "all", "tail spread_pct (dcbias)")
    assert line.startswith("PASS" if ok else "FAIL") and msg in line, line
    assert (r.returncode == 0) == ok


@pytest.mark.parametrize("side", [+1, -1])
def test_spread_just_past_tolerance(tmp_path, bench_pre, side):
    stated = crosscheck.stated_tail_ua(crosscheck.BIAS_STATED)
    b = max(abs((bench_fig(bench_pre, c, "bias_ref", "tail_current_ua") - stated) / stated * 100)
            for c in ("typ", "slow", "fast"))
    for frac, want in ((1.02, "FAIL"), (0.98, "PASS")):
        case = case_copy(tmp_path / f"c{frac}")
        p = case / "verdicts" / "dcbias" / "bias_ref.json"
        d = json.loads(p.read_text())
        d["spread_pct"] = b + side * crosscheck.DEVIATION_TOL_PCT * frac
        p.write_text(json.dumps(d))
        r = gate(case, tmp_path / f"o{frac}", "--bench-dir", str(bench_pre))
        assert result_line(r.stdout, "bias_ref", "all", "tail spread_pct (dcbias)").startswith(want)


def test_bench_run_missing_one_headroom_measurement(tmp_path, monkeypatch):
    """ngspice's output lacks one headroom measurement (as a cut-short log would): the bench
    records it None and missing, and the gate fails that check."""
    real = bench.run_deck
    gone = bench.meas_name("vbc", "cml_latch", "QC1")

    def cut(text, folder, names):
        got = real(text, folder, names)
        if gone in got:
            raise bench.MissingMeasurements("cut", {k: v for k, v in got.items() if k != gone}, [gone])
        return got
    monkeypatch.setattr(bench, "run_deck", cut)
    out = tmp_path / "b"
    out.mkdir()
    res = bench.run("fast", "pre", None, out, dc_only=True)
    assert res["missing"] == [f"dc:{gone}"] and res["headroom"]["cml_latch"]["QC1"]["vbc"] is None
    assert res["headroom"]["cml_latch"]["QC1"]["vce"] is not None
    assert bench.main(["--corner", "fast", "--view", "pre", "--out", str(tmp_path / "b2"), "--dc-only"]) == 2
