"""The CMOS flip-flop bench (lodeslice/sim/ffbench.py), the comparison gate
(lodeslice/gates/ffcompare.py) and the independent bench (tests/bench_independent/ff_bench.py).

Fixtures: tests/cases/ffbench/, written by make_fixtures.py beside them (its text says from what).
The cross-check is tested on them (each figure just inside and just past the tolerance on each side,
a factor of 2, rise and fall exchanged, least for worst) and for real: the characterization's
sequence run and the independent bench run on the same netlists (ngspice, one thread each) at typ,
the schematics and the kit flip-flop extracted by klayout-pex from the kit's GDS where it lies
(into a temporary build folder), and must agree. Nothing is skipped: a missing tool or file fails.
"""
from __future__ import annotations

import copy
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
KEYS = ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_ps", "energy_per_cycle_fj")


def jload(name: str) -> dict:
    return json.loads((CASES / name).read_text())


# ---- the cross-check on fixtures --------------------------------------------------------------
def test_fixture_sides_agree():
    assert ffcompare.crosscheck(jload("char.json"), jload("indep.json")) == []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("side", ("below", "above"))
def test_just_inside_passes_just_past_fails(cell, key, side):
    char = jload("char.json")
    assert ffcompare.crosscheck(char, jload(f"cross_{cell}_{key}_in_{side}.json")) == []
    bad = ffcompare.crosscheck(char, jload(f"cross_{cell}_{key}_past_{side}.json"))
    assert len(bad) == 1 and bad[0].startswith(f"{cell} {key}:"), bad


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fault", ("factor2", "swapped", "minmax"))
def test_planted_faults_caught(cell, fault):
    bad = ffcompare.crosscheck(jload("char.json"), jload(f"cross_{cell}_{fault}.json"))
    assert bad, f"{fault} on {cell} not caught"
    # and the same fault planted on the characterization's side
    bad2 = ffcompare.crosscheck(jload(f"cross_{cell}_{fault}.json"), jload("char.json"))
    assert bad2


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
                                  "other_sequence", "input_changed", "no_energy", "one_load"))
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
    fails, _, _, _ = ffcompare.judge(rep)
    assert fails, case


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
    assert ffcompare.crosscheck(char, {cell: {k: ind[k] for k in KEYS}}) == []
    # rise and fall differ by more than the tolerance (a swap would be seen), and so do least
    # and worst of the pair (min for max would be seen)
    d = abs(char[cell]["clk_to_q_rise_ps"] - char[cell]["clk_to_q_fall_ps"])
    assert d > 2 * max(ffcompare.CROSS_REL * char[cell]["clk_to_q_ps"], ffcompare.CROSS_ABS_PS)
