"""The CMOS flip-flop bench (lodeslice/sim/ffbench.py), the comparison gate
(lodeslice/gates/ffcompare.py) and the independent bench (tests/bench_independent/ff_bench.py).

Fixtures: tests/cases/ffbench/, written by make_fixtures.py beside them (its text says from what).
The cross-check is tested on them (each figure just inside and just past the tolerance on each side,
a factor of 2, rise and fall exchanged, setup and hold exchanged, least for worst, each planted on
either side) and for real: the characterization's sequence run and the independent bench run on
the same netlists (ngspice, one thread each) at typ, the schematics and the kit flip-flop extracted
by klayout-pex from the kit's GDS where it lies (into a temporary build folder), and must agree.
The sign-off's own comparison of the extracted view (``make ffcompare``: both benches, every figure,
setup and hold included; the ffcompare gate fails on a disagreement) is read from the build by
test_signoff_figures_far_enough_apart. Nothing is skipped: a missing tool or file fails.
"""
from __future__ import annotations

import copy
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config, verdict
from lodeslice.gates import ffcompare
from lodeslice.sim import ffbench

REPO = config.REPO
CASES = REPO / "tests" / "cases" / "ffbench"
INDEP = REPO / "tests" / "bench_independent" / "ff_bench.py"
CELLS = ("capture_ff", "sg13g2_dfrbp_1")
KEYS = ffcompare.SEQUENCE_KEYS                 # the sequence run's figures (the real runs below)
ALL = ffcompare.FIGURE_KEYS                    # with setup and hold
FAULTS = ("swapped", "swapped_setup", "swapped_hold", "setup_hold", "minmax", "minmax_setup",
          "minmax_hold") + tuple(f"factor2_{k}" for k in ALL if k not in ("clk_to_q_ps", "setup_ps", "hold_ps"))


def jload(name: str) -> dict:
    return json.loads((CASES / name).read_text())


# ---- the cross-check on fixtures --------------------------------------------------------------
def test_fixture_sides_agree():
    assert ffcompare.crosscheck(jload("char.json"), jload("indep.json")) == []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("key", ALL)
@pytest.mark.parametrize("side", ("below", "above"))
def test_just_inside_passes_just_past_fails(cell, key, side):
    char = jload("char.json")
    assert ffcompare.crosscheck(char, jload(f"cross_{cell}_{key}_in_{side}.json")) == []
    bad = ffcompare.crosscheck(char, jload(f"cross_{cell}_{key}_past_{side}.json"))
    assert len(bad) == 1 and bad[0].startswith(f"{cell} {key}:"), bad


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fault", FAULTS)
def test_planted_faults_caught(cell, fault):
    bad = ffcompare.crosscheck(jload("char.json"), jload(f"cross_{cell}_{fault}.json"))
    assert bad and all(b.startswith(f"{cell} ") for b in bad), f"{fault} on {cell} not caught: {bad}"
    # and the same fault planted on the characterization's side
    bad2 = ffcompare.crosscheck(jload(f"cross_{cell}_{fault}.json"), jload("char.json"))
    assert bad2 and all(b.startswith(f"{cell} ") for b in bad2)


@pytest.mark.parametrize("kind", ("setup", "hold"))
def test_constraint_exchange_caught_figure_by_figure(kind):
    """Rise and fall of a constraint exchanged is caught on both figures (each differs from the
    other sense's by more than the tolerance), on either side."""
    for cell in CELLS:
        x = jload(f"cross_{cell}_swapped_{kind}.json")
        for a, b in ((jload("char.json"), x), (x, jload("char.json"))):
            bad = ffcompare.crosscheck(a, b)
            assert {m.split(":")[0] for m in bad} >= {f"{cell} {kind}_rise_ps", f"{cell} {kind}_fall_ps"}, bad


def test_constraint_tolerance_is_absolute():
    """Setup and hold: CROSS_CONSTRAINT_PS whatever the value; clk->Q: 1 % above its floor."""
    assert ffcompare.tolerance("hold_rise_ps", -38.7) == ffcompare.CROSS_CONSTRAINT_PS
    assert ffcompare.tolerance("setup_fall_ps", 500.0) == ffcompare.CROSS_CONSTRAINT_PS
    assert ffcompare.tolerance("clk_to_q_ps", 200.0) == pytest.approx(2.0)
    assert ffcompare.tolerance("clk_to_q_ps", 20.0) == ffcompare.CROSS_ABS_PS
    assert ffcompare.tolerance("energy_per_cycle_fj", 1.0) == ffcompare.CROSS_ABS_FJ


def test_crosscheck_missing_figure_or_cell():
    char, ind = jload("char.json"), jload("indep.json")
    x = copy.deepcopy(ind)
    del x["capture_ff"]["energy_per_cycle_fj"]
    assert ffcompare.crosscheck(char, x)
    x = copy.deepcopy(ind)
    del x["sg13g2_dfrbp_1"]
    assert ffcompare.crosscheck(char, x)


# ---- the gate on fixtures ----------------------------------------------------------------------
def base_report() -> dict:
    rep = jload("report_base.json")
    f = CASES / "input.txt"
    rep["inputs"] = {str(f): verdict.sha256(f)}
    return rep


def test_gate_base_fixture_passes():
    fails, lines, figs, unmet = ffcompare.judge(base_report())
    assert fails == [] and unmet == [], fails
    assert set(figs["ratios"]) == {"area_max", "energy_per_cycle_max", "clk_to_q_max"}


def _scale_to_ratio(rep: dict, key: str, ratio: float) -> dict:
    """The capture flip-flop's figure of ``key`` scaled so that its ratio is ``ratio``."""
    rep = copy.deepcopy(rep)
    cell, ref = rep["cell"], rep["reference"]
    if key == "energy_per_cycle_max":
        rep["cells"][cell]["energy_per_cycle_fj"] = ratio * rep["cells"][ref]["energy_per_cycle_fj"]
    elif key == "clk_to_q_max":
        worst = max(rep["cells"][ref]["clk_to_q_ps"].values())
        c = rep["cells"][cell]["clk_to_q_ps"]
        s = max(c, key=c.get)
        c[s] = ratio * worst
        other = "fall" if s == "rise" else "rise"
        c[other] = min(c[other], c[s])
    else:
        a = rep["area"]["cell"]
        a["area_with_taps_um2"] = ratio * rep["area"]["ref"]["area_um2"]
    return rep


@pytest.mark.parametrize("key", ("area_max", "energy_per_cycle_max", "clk_to_q_max"))
def test_gate_ratio_just_inside_and_just_past(key):
    lim = config.spec()["figures"]["capture_ff_vs_dfrbp_1"][key]
    fails, _, _, unmet = ffcompare.judge(_scale_to_ratio(base_report(), key, lim * 0.999))
    assert fails == [] and unmet == []
    fails, _, _, unmet = ffcompare.judge(_scale_to_ratio(base_report(), key, lim * 1.001))
    # section 8: a miss is named for the unmet list; the gate judged that it was measured
    assert [u["figure"] for u in unmet] == [f"capture_ff_vs_dfrbp_1.{key}"]
    assert fails == []


@pytest.mark.parametrize("case", ("no_hold", "no_area", "coarse", "at_bracket", "pre_view",
                                  "other_sequence", "input_changed", "no_energy", "one_load",
                                  "unnamed_constraints", "named_otherwise"))
def test_gate_incomplete_or_undecided_fails(case, tmp_path):
    rep = base_report()
    c = rep["cells"]["capture_ff"]
    if case == "no_hold":
        del c["timing"]["hold"]["fall"]
    elif case == "no_area":
        rep["area"]["cell"] = None
        rep["area"]["missing"] = "no GDS"
    elif case == "coarse":
        c["timing"]["setup"]["rise"]["resolution_s"] = 2e-12
    elif case == "at_bracket":
        c["timing"]["hold"]["rise"]["value_s"] = 600e-12
    elif case == "pre_view":
        rep["view"] = "pre"
    elif case == "other_sequence":
        rep["sequence"] = "1010101010101010"
    elif case == "input_changed":
        f = tmp_path / "input.txt"
        f.write_text("one\n")
        rep["inputs"] = {str(f): verdict.sha256(f)}
        f.write_text("two\n")
    elif case == "no_energy":
        del c["energy_per_cycle_fj"]
    elif case == "one_load":
        rep["load"] = "1 x sg13g2_inv_1 inputs"
    elif case == "unnamed_constraints":       # a report of the bench before it named them as Liberty
        del c["timing"]["naming"]
    elif case == "named_otherwise":
        c["timing"]["naming"] = "by D's transition before the edge"
    fails, _, _, _ = ffcompare.judge(rep)
    assert fails, case


@pytest.mark.parametrize("kind", ("clk_to_q", "setup", "hold"))
@pytest.mark.parametrize("larger", ("rise", "fall"))
def test_worse_of_rise_and_fall_is_the_larger_in_either_order(kind, larger):
    rep = base_report()
    c = rep["cells"]["capture_ff"]
    vals = {"rise": 30.0, "fall": 20.0} if larger == "rise" else {"rise": 20.0, "fall": 30.0}
    for s, x in vals.items():
        if kind == "clk_to_q":
            c["clk_to_q_ps"][s] = 100 + x
        else:
            c["timing"][kind][s]["value_s"] = x * 1e-12
    figs = ffcompare.cell_figures(rep, "capture_ff")
    assert figs[f"{kind}_ps"] == pytest.approx((100 if kind == "clk_to_q" else 0) + 30.0)
    assert figs[f"{kind}_{larger}_ps"] == figs[f"{kind}_ps"]


# ---- the gate's independent cross-check, on fixtures ------------------------------------------
def indep_case(tmp_path: Path) -> dict:
    """A report (report_base.json) whose cells both read one netlist file, and the independent
    bench's results of both cells (indep_result_<cell>.json) that read it, under ``tmp_path`` as
    a build folder. Returns the report."""
    rep = base_report()
    net = tmp_path / "netlist.spice"
    net.write_text((CASES / "capture_ff.pex.spice").read_text())
    h = verdict.sha256(net)
    rep["inputs"][str(net.resolve())] = h
    for c in CELLS:
        rep["cells"][c]["files"] = [str(net)]
        r = jload(f"indep_result_{c}.json")
        r["inputs"] = {str(net.resolve()): h}
        p = ffcompare.indep_path(c, rep["view"], tmp_path)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(r, indent=1) + "\n")
    return rep


def test_gate_independent_fixture_agrees(tmp_path):
    rep = indep_case(tmp_path)
    fails, _, figs, _ = ffcompare.judge(rep)
    assert fails == []
    f2, lines, ind, paths = ffcompare.independent(rep, figs, tmp_path)
    assert f2 == [], f2
    assert set(ind["cells"]) == set(CELLS) and all(set(ind["cells"][c]) == set(ALL) for c in CELLS)
    assert len(lines) == 2 * len(ALL) and len(paths) == 2


def _edit(tmp_path, cell, fn):
    p = ffcompare.indep_path(cell, "pex", tmp_path)
    r = json.loads(p.read_text())
    fn(r)
    p.write_text(json.dumps(r, indent=1) + "\n")


def _exchange(r, kind):
    """Rise and fall of ``kind`` exchanged, as the report named hold before it named it as Liberty."""
    r[f"{kind}_rise_ps"], r[f"{kind}_fall_ps"] = r[f"{kind}_fall_ps"], r[f"{kind}_rise_ps"]
    b = r["constraints"][kind]
    b["rise"], b["fall"] = b["fall"], b["rise"]


def _move(r, kind, tr, by):
    r[f"{kind}_{tr}_ps"] += by
    r["constraints"][kind][tr]["value_ps"] += by
    r[f"{kind}_ps"] = max(r[f"{kind}_rise_ps"], r[f"{kind}_fall_ps"])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", ("removed", "truncated", "missing_measurement", "other_view", "other_corner",
                                  "netlist_changed", "other_netlist", "hold_exchanged", "setup_exchanged",
                                  "hold_past_tolerance", "setup_past_tolerance", "not_its_bisection",
                                  "coarse", "at_bracket", "unnamed", "no_inputs", "clk_to_q_off"))
def test_gate_independent_fails(tmp_path, cell, case):
    rep = indep_case(tmp_path)
    p = ffcompare.indep_path(cell, "pex", tmp_path)
    t = ffcompare.CROSS_CONSTRAINT_PS
    if case == "removed":
        p.unlink()
    elif case == "truncated":
        text = p.read_text()
        p.write_text(text[: len(text) // 2])
    elif case == "missing_measurement":
        _edit(tmp_path, cell, lambda r: r.update(missing=["cqr17"]))
    elif case == "other_view":
        _edit(tmp_path, cell, lambda r: r.update(view="pre"))
    elif case == "other_corner":
        _edit(tmp_path, cell, lambda r: r.update(corner="slow"))
    elif case == "netlist_changed":
        (tmp_path / "netlist.spice").write_text("* changed\n")
    elif case == "other_netlist":
        other = tmp_path / "other.spice"
        other.write_text("* another netlist\n")
        _edit(tmp_path, cell, lambda r: r.update(inputs={str(other.resolve()): verdict.sha256(other)}))
    elif case == "hold_exchanged":
        _edit(tmp_path, cell, lambda r: _exchange(r, "hold"))
    elif case == "setup_exchanged":
        _edit(tmp_path, cell, lambda r: _exchange(r, "setup"))
    elif case == "hold_past_tolerance":
        _edit(tmp_path, cell, lambda r: _move(r, "hold", "rise", 1.2 * t))
    elif case == "setup_past_tolerance":
        _edit(tmp_path, cell, lambda r: _move(r, "setup", "fall", -1.2 * t))
    elif case == "not_its_bisection":
        _edit(tmp_path, cell, lambda r: r.update(hold_fall_ps=r["hold_fall_ps"] + 0.01))
    elif case == "coarse":
        _edit(tmp_path, cell, lambda r: r["constraints"]["setup"]["rise"].update(resolution_ps=0.4))
    elif case == "at_bracket":
        def f(r):
            b = r["constraints"]["hold"]["fall"]
            r["hold_fall_ps"] = b["value_ps"] = b["bracket_ps"][1]
        _edit(tmp_path, cell, f)
    elif case == "unnamed":
        _edit(tmp_path, cell, lambda r: r.pop("naming"))
    elif case == "no_inputs":
        _edit(tmp_path, cell, lambda r: r.pop("inputs"))
    elif case == "clk_to_q_off":
        _edit(tmp_path, cell, lambda r: r.update(clk_to_q_fall_ps=r["clk_to_q_fall_ps"] * 1.02))
    fails, _, figs, _ = ffcompare.judge(rep)
    f2, _, _, _ = ffcompare.independent(rep, figs, tmp_path)
    assert fails + f2, case
    if case not in ("netlist_changed",):       # a changed netlist also fails the report's inputs
        assert fails == [] and all(cell in x for x in f2), f2


def test_gate_independent_just_inside_passes(tmp_path):
    """Setup and hold moved just inside the tolerance, up and down: still agreement."""
    rep = indep_case(tmp_path)
    t = ffcompare.CROSS_CONSTRAINT_PS
    fc = {c: ffcompare.cell_figures(rep, c) for c in CELLS}

    def to(r, c, kind, tr, by):
        _move(r, kind, tr, fc[c][f"{kind}_{tr}_ps"] + by - r[f"{kind}_{tr}_ps"])

    for c, by in zip(CELLS, (0.98 * t, -0.98 * t)):
        _edit(tmp_path, c, lambda r: [to(r, c, k, tr, by) for k in ("setup", "hold") for tr in ("rise", "fall")])
    fails, _, figs, _ = ffcompare.judge(rep)
    f2, _, _, _ = ffcompare.independent(rep, figs, tmp_path)
    assert fails == [] and f2 == [], f2


@pytest.mark.parametrize("how", ("passes", "indep_removed", "indep_truncated"))
def test_gate_command_line_reads_the_independent_results(tmp_path, how, record_property):
    """The gate reads the independent bench's results at their fixed place under $LODE_BUILD:
    present and agreeing it passes; removed, or cut mid-line, it fails and records a failed verdict."""
    if how != "passes":
        record_property("fault", f"input_garbled:ffcompare:{how.split('_')[1]}")
    rep = indep_case(tmp_path)
    rp = ffcompare.report_path(tmp_path)
    rp.parent.mkdir(parents=True, exist_ok=True)
    rp.write_text(json.dumps(rep, indent=1))
    p = ffcompare.indep_path("sg13g2_dfrbp_1", "pex", tmp_path)
    if how == "indep_removed":
        p.unlink()
    elif how == "indep_truncated":
        text = p.read_text()
        p.write_text(text[: len(text) // 2])
    env = dict(os.environ, LODE_BUILD=str(tmp_path), LODE_VERDICTS=str(tmp_path / "verdicts"), PYTHONPATH=str(REPO))
    r = subprocess.run([sys.executable, "-m", "lodeslice.gates.ffcompare"], cwd=REPO, env=env,
                       capture_output=True, text=True)
    v = json.loads((tmp_path / "verdicts" / "ffcompare" / "capture_ff.json").read_text())
    if how == "passes":
        assert r.returncode == 0 and v["pass"] is True, r.stdout + r.stderr
        assert set(v["figures"]["independent"]["cells"]) == set(CELLS)
    else:
        assert r.returncode == 1 and v["pass"] is False, r.stdout + r.stderr


# ---- the independent bench's bisection, on a stand-in for ngspice ------------------------------
def _ff_bench():
    spec = importlib.util.spec_from_file_location("ff_bench_under_test", INDEP)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("larger", ("rise", "fall"))
def test_independent_bisection_and_worse_in_either_order(tmp_path, monkeypatch, larger):
    """ff_bench's own bisection finds known thresholds (a trial passes from its threshold on) to its
    resolution, names each by the constrained D transition it was given, and takes the larger of
    rise and fall as the worse, whichever is larger."""
    fb = _ff_bench()
    thr = {("setup", "rise"): 70.0, ("setup", "fall"): 40.0, ("hold", "rise"): 25.0, ("hold", "fall"): -10.0}
    if larger == "fall":
        thr = {(k, t): thr[(k, "fall" if t == "rise" else "rise")] for k, t in thr}
    ref = {"rise": 140.0, "fall": 150.0}

    def trial(d, corner, folder, kind, tr, x):
        cap = fb.constraint_stimulus(kind, tr, x)[1]
        q = "rise" if cap else "fall"
        ok = kind == "settled" or x >= thr[(kind, tr)]
        return {"x_ps": x, "captured": cap, "q_end_v": 1.2 * cap, "q_end_ok": ok,
                "clk_to_q_ps": ref[q] if ok else None}

    monkeypatch.setattr(fb, "trial", trial)
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=8) as pool:
        r = fb.constraint_figures({}, "x", "pex", tmp_path, "typ", pool)
    assert r["missing"] == []
    for (k, t), x in thr.items():
        b = r["constraints"][k][t]
        assert x <= r[f"{k}_{t}_ps"] == b["value_ps"] < x + b["resolution_ps"] <= x + 0.2
    for k in ("setup", "hold"):
        assert r[f"{k}_ps"] == r[f"{k}_{larger}_ps"] == max(r[f"{k}_rise_ps"], r[f"{k}_fall_ps"])
    # the captured value of each: setup of D rising and hold of D falling capture a 1
    assert [fb.constraint_stimulus(k, t, 0.0)[1] for k in ("setup", "hold") for t in ("rise", "fall")] == [1, 0, 0, 1]


@pytest.mark.parametrize("kind, tr, captured", [("setup", "rise", 1), ("setup", "fall", 0),
                                                ("hold", "rise", 0), ("hold", "fall", 1)])
def test_characterization_names_constraints_as_liberty(kind, tr, captured):
    """ffbench names setup and hold by the constrained transition of D: setup of D rising captures
    a 1 (D rises before the edge), hold of D rising holds a captured 0 (D rises after the edge), as
    the kit's Liberty's rise_constraint of hold_rising; the independent bench's own mapping agrees."""
    assert ffbench.constraint_case(kind, tr) == (1 - captured, captured)
    fb = _ff_bench()
    first, cap, ev = fb.constraint_stimulus(kind, tr, 10.0)
    assert cap == captured
    # D's last event is the constrained transition: to 1 for rise, to 0 for fall
    assert ev[-1][1] == (1 if tr == "rise" else 0)


def test_independent_bisection_without_bracket_is_missing(tmp_path, monkeypatch):
    fb = _ff_bench()

    def trial(d, corner, folder, kind, tr, x):        # never passes past the settled run
        ok = kind == "settled"
        return {"x_ps": x, "captured": 1, "q_end_v": 0.0, "q_end_ok": ok, "clk_to_q_ps": 150.0 if ok else None}

    monkeypatch.setattr(fb, "trial", trial)
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=8) as pool:
        r = fb.constraint_figures({}, "x", "pex", tmp_path, "typ", pool)
    assert len(r["missing"]) == 4 and "setup_rise_ps" not in r


# ---- the sign-off's comparison, read from the build ---------------------------------------------
def test_signoff_figures_far_enough_apart():
    """The sign-off's comparison (make ffcompare, the extracted view the report states): both
    benches agree on every figure, and each gap the cross-check must see is more than twice its
    tolerance: rise against fall of each constraint, setup against hold, each constraint against
    its double (its size); clk->Q and the worse clk->Q against rise and fall exchanged and against
    the least of the two."""
    rep = json.loads(ffcompare.report_path().read_text())
    assert rep["view"] == "pex"
    t = ffcompare.CROSS_CONSTRAINT_PS
    for cell in CELLS:
        fc = ffcompare.cell_figures(rep, cell)
        fi = json.loads(ffcompare.indep_path(cell, "pex").read_text())
        assert ffcompare.crosscheck({cell: fc}, {cell: {k: fi[k] for k in ALL}}) == []
        for kind in ("setup", "hold"):
            assert abs(fc[f"{kind}_rise_ps"] - fc[f"{kind}_fall_ps"]) > 2 * t
            for s in ("rise", "fall"):
                assert abs(fc[f"{kind}_{s}_ps"]) > 2 * t
        for s in ("rise", "fall"):
            assert abs(fc[f"setup_{s}_ps"] - fc[f"hold_{s}_ps"]) > 2 * t
        # clk->Q rise/fall exchanged, or the least of them for the worse: caught past the
        # tolerance plus the benches' own difference
        d = abs(fc["clk_to_q_rise_ps"] - fc["clk_to_q_fall_ps"])
        for s in ("rise", "fall"):
            k = f"clk_to_q_{s}_ps"
            assert d > ffcompare.tolerance(k, fi[k]) + abs(fc[k] - fi[k])


@pytest.mark.parametrize("how", ("removed", "truncated"))
def test_gate_command_line_on_removed_or_garbled_report(tmp_path, how, record_property):
    """The gate reads its report at its fixed place under $LODE_BUILD (no switch names another):
    removed, or cut mid-line, it fails and records a failed verdict."""
    record_property("fault", f"input_garbled:ffcompare:{how}")
    rep = tmp_path / "ffcompare" / "ffcompare.json"
    rep.parent.mkdir(parents=True)
    if how == "truncated":
        text = json.dumps(base_report(), indent=1)
        rep.write_text(text[: len(text) // 2])
    env = dict(os.environ, LODE_BUILD=str(tmp_path), LODE_VERDICTS=str(tmp_path / "verdicts"), PYTHONPATH=str(REPO))
    r = subprocess.run([sys.executable, "-m", "lodeslice.gates.ffcompare"], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    v = json.loads((tmp_path / "verdicts" / "ffcompare" / "capture_ff.json").read_text())
    assert v["pass"] is False


# ---- netlist handling ---------------------------------------------------------------------------
def test_pre_layout_zero_on_every_extracted_mos():
    text = (CASES / "capture_ff.pex.spice").read_text()
    out = ffbench.with_pre_layout0(text)
    mos = [l for l in out.splitlines() if "sg13_lv_" in l]
    assert len(mos) == 13 and all(l.endswith("pre_layout=0") for l in mos)
    with pytest.raises(ffbench.FFBenchError):
        ffbench.with_pre_layout0(text.replace("sg13_lv_pmos w=4.2e-07", "sg13_lv_pmos pre_layout=1 w=4.2e-07", 1))


def test_extracted_netlist_path_is_benched(tmp_path):
    """The bench takes an extracted netlist by path (a fixture in klayout-pex's form, written by
    hand from the CDL, numbered inner nets, coupling capacitors): its clk->Q at typ comes out and
    its deck carries pre_layout=0 on all 13 MOS."""
    f = ffbench.ff("capture_ff", "pex", netlist_path=CASES / "capture_ff.pex.spice")
    t = ffbench.settled_clk_to_q(f, "typ", tmp_path / "r", 1, 100e-12)
    assert 50e-12 < t < 400e-12
    deck = (tmp_path / "r" / "deck.sp").read_text()
    assert deck.count("pre_layout=0") == 13


# ---- the independent bench against the characterization, for real ---------------------------------
def _char(f, corner, folder):
    cm = config.spec()["comparison"]
    e = ffbench.energy_run(f, corner, folder, cm["sequences"][2], cm["clock_mhz"], cm["edge_ps"] * 1e-12)
    cq = {s: [x * 1e12 for x in e["clk_to_q_s"][s]] for s in ("rise", "fall")}
    out = {"clk_to_q_rise_ps": max(cq["rise"]), "clk_to_q_fall_ps": max(cq["fall"]),
           "energy_per_cycle_fj": e["energy_per_cycle_j"] * 1e15}
    out["clk_to_q_ps"] = max(out["clk_to_q_rise_ps"], out["clk_to_q_fall_ps"])
    return out


def _indep(cell, view, out, pex_dir):
    r = subprocess.run([sys.executable, str(INDEP), "--cell", cell, "--view", view, "--out", str(out),
                        "--pex-dir", str(pex_dir)], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return json.loads((out / f"ff_bench_{cell}_{view}.json").read_text())


@pytest.fixture(scope="module")
def kit_pex(tmp_path_factory):
    build = tmp_path_factory.mktemp("ffbuild")
    info = ffbench.extract(ffbench.reference_cell(), build)
    assert info["lvs"] == "kpex LVS: match" and info["devices"] == 34
    return build


@pytest.mark.parametrize("cell,view", [("capture_ff", "pre"), ("sg13g2_dfrbp_1", "pre"),
                                       ("sg13g2_dfrbp_1", "pex")])
def test_independent_bench_agrees(cell, view, tmp_path, kit_pex):
    f = ffbench.ff(cell, view, build=kit_pex)
    char = {cell: _char(f, "typ", tmp_path / "char")}
    ind = _indep(cell, view, tmp_path / "ind", kit_pex / "pex")
    assert ffcompare.crosscheck(char, {cell: {k: ind[k] for k in KEYS}}, keys=KEYS) == []
    # rise and fall differ by more than the tolerance (a swap would be seen), and so do least
    # and worst of the pair (min for max would be seen)
    d = abs(char[cell]["clk_to_q_rise_ps"] - char[cell]["clk_to_q_fall_ps"])
    assert d > 2 * max(ffcompare.CROSS_REL * char[cell]["clk_to_q_ps"], ffcompare.CROSS_ABS_PS)
