"""Headroom (lode-slice specification, section 2): the stated figures of the slice template against
the design equations that state them (lodeslice/design/), and the headroom gate
(lodeslice/gates/headroom.py): Vce and Vbc of every npn13G2 of a slice at every stated static
state and at typ, slow and fast, read back against the template and the specification's limits,
with the transient peaks beside them. Judged on committed fixtures (tests/cases/headroom/: the
extracted operating points op_*.json of cml_latch (op_pass.json), bias_ref, cml_buf and cml_div2
at every state, and the function transients tran_*.json with their peaks) and on the gate's inputs
removed or cut mid-line in a build folder of the test's own. (The planted fault vce_one_device on
every cell is in tests/test_faults.py.)"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import config
from lodeslice.gates import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
OPS = {"cml_latch": CASES / "op_pass.json", "bias_ref": CASES / "op_bias_ref.json",
       "cml_buf": CASES / "op_cml_buf.json", "cml_div2": CASES / "op_cml_div2.json"}
TRANS = {"cml_latch": CASES / "tran_cml_latch.json", "cml_buf": CASES / "tran_cml_buf.json",
         "cml_div2": CASES / "tran_cml_div2.json"}
LIM = config.spec()["headroom"]
CORNERS = [c["name"] for c in config.spec()["corners"]]


def rep(cell="cml_latch"):
    return json.loads(OPS[cell].read_text())


def tran(cell="cml_latch"):
    return json.loads(TRANS[headroom.tran_cell(cell)].read_text())


def stated():
    return {c: copy.deepcopy(headroom.stated_of(c)) for c in OPS}


def judge(r, s, cell="cml_latch"):
    return headroom.judge(r, cell, s[cell])


def states(cell):
    return list(headroom.stated_of(cell)["states"])


# ---- the stated figures come from the design equations, now ----------------------------------

def test_template_equals_what_the_design_equations_give_now():
    """template/slice.yaml headroom: equal to `python -m lodeslice.design.headroom` (no drift)."""
    from lodeslice.design import headroom as design
    diffs = [d for cell in design.slices() for d in design.differences(cell, design.entry(cell))]
    assert diffs == [], "run `python -m lodeslice.design.headroom --write`:\n" + "\n".join(diffs[:20])
    for cell in design.slices():
        assert headroom.stated_of(cell)["stated_from"] == "design_equations"


def test_every_static_input_state_is_stated():
    assert states("cml_latch") == ["D1_CK1", "D0_CK1", "D1_CK0_Q1", "D1_CK0_Q0", "D0_CK0_Q1", "D0_CK0_Q0"]
    assert states("cml_buf") == ["A1", "A0"]
    assert states("cml_div2") == ["CK1_Q1", "CK1_Q0", "CK0_Q1", "CK0_Q0"]
    assert states("bias_ref") == states("cml_latch")          # read in its probe's bench
    held = headroom.stated_of("cml_div2")["states"]["CK1_Q1"]["stored"]
    assert held == {"Q": 1, "QB": 0, "QM": 0, "QMB": 1}      # slave transparent: Q = not QM


# ---- the gate on the fixtures ----------------------------------------------------------------

def test_every_cdl_npn_is_judged_at_every_state_and_corner():
    assert set(headroom.cdl_npns("cml_latch")) == {"QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT"}
    assert headroom.cdl_npns("bias_ref") == ["QD"]
    assert len(headroom.cdl_npns("cml_div2")) == 14 and "QT_S" in headroom.cdl_npns("cml_div2")
    for cell in OPS:
        n = len(headroom.cdl_npns(cell))
        fails, lines, _ = judge(rep(cell), stated(), cell)
        assert fails == [], fails
        assert len([l for l in lines if not l.startswith("worst")]) == n * len(states(cell)) * 3


@pytest.mark.parametrize("cell", sorted(OPS))
def test_transient_peaks_are_shown(cell):
    fails, lines, w = headroom.peaks(tran(cell), cell)
    assert fails == []
    n = len(headroom.cdl_npns(cell))
    assert len([l for l in lines if l.startswith("transient ")]) == n * 2       # typ and slow
    assert w["vce"] is not None and w["vbc"] is not None


@pytest.mark.parametrize("cell", sorted(OPS))
def test_fixture_passes_in_a_build(tmp_path, cell):
    gatekit.lay(tmp_path, "op", cell, OPS[cell])
    tc = headroom.tran_cell(cell)
    gatekit.lay(tmp_path, "tran", tc, TRANS[tc])
    r, v = gatekit.run_gate("headroom", cell, tmp_path)
    assert r.returncode == 0 and v["pass"] is True, r.stdout + r.stderr
    assert "worst Vce" in r.stdout and "largest transient Vce" in r.stdout


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.lay(tmp_path, "tran", "cml_latch", TRANS["cml_latch"])
    gatekit.garbled_report_fails(tmp_path, "headroom", "cml_latch", "op", OPS["cml_latch"], how, record_property)


@pytest.mark.parametrize("how", ["removed", "truncated"])
@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_removed_or_truncated_transient_report_fails(tmp_path, how, cell):
    gatekit.lay(tmp_path, "op", cell, OPS[cell])
    gatekit.lay(tmp_path, "tran", "cml_latch", TRANS["cml_latch"], how)
    r, v = gatekit.run_gate("headroom", cell, tmp_path)
    assert r.returncode == 1 and v["pass"] is False
    assert "transient peaks" in v["summary"]
    assert ("missing report" if how == "removed" else "not valid JSON") in v["summary"]


def test_report_of_another_cell_fails(tmp_path):
    gatekit.lay(tmp_path, "op", "cml_latch", OPS["bias_ref"])
    gatekit.lay(tmp_path, "tran", "cml_latch", TRANS["cml_latch"])
    r, v = gatekit.run_gate("headroom", "cml_latch", tmp_path)
    assert r.returncode == 1 and "a report of 'bias_ref'" in v["summary"]


def test_one_state_report_fails():
    r = rep()
    del r["states"]
    fails, _, _ = judge(r, stated())
    assert fails and "missing states" in fails[0]


def test_empty_stated_table_fails_every_value():
    s = stated()
    s["cml_latch"]["devices"] = {}
    fails, _, _ = judge(rep(), s)
    assert len(fails) == 7 * 6 * 3 * 2 and all("no stated value" in f for f in fails)


@pytest.mark.parametrize("what", ["state", "corner", "device"])
def test_missing_state_corner_or_device_fails(what):
    r = rep()
    if what == "state":
        del r["states"]["D0_CK0_Q1"]
    elif what == "corner":
        del r["states"]["D1_CK0_Q0"]["corners"]["fast"]
    else:
        del r["states"]["D0_CK1"]["corners"]["slow"]["devices"]["cml_latch"]["QT"]
    fails, _, _ = judge(r, stated())
    assert fails
    key = {"state": "D0_CK0_Q1", "corner": "D1_CK0_Q0", "device": "D0_CK1"}[what]
    assert all(key in f for f in fails), fails


def test_unstated_or_relabelled_state_fails():
    r = rep()
    r["states"]["D1_CK9"] = r["states"]["D1_CK1"]
    assert any("D1_CK9" in f and "does not state" in f for f in judge(r, stated())[0])
    r = rep()
    r["states"]["D1_CK0_Q1"]["stored"] = {"Q": 0, "QB": 1}
    assert any("D1_CK0_Q1" in f and "the template states" in f for f in judge(r, stated())[0])


def test_unknown_device_fails():
    r = rep()
    devs = r["states"]["D1_CK1"]["corners"]["typ"]["devices"]["cml_latch"]
    devs["QZ"] = devs["QT"]
    assert any("QZ" in f for f in judge(r, stated())[0])
    s = stated()
    s["bias_ref"]["devices"]["QZ"] = s["bias_ref"]["devices"]["QD"]
    assert any("QZ" in f for f in judge(rep("bias_ref"), s, "bias_ref")[0])


def _set(r, s, state, corner, cell, dev, q, value, stated_too=True):
    """Make ``dev``'s ``q`` read ``value`` at ``state`` and ``corner`` (moving e for Vce, b for Vbc)
    and, with ``stated_too``, state it."""
    v = r["states"][state]["corners"][corner]["devices"][cell][dev]["v"]
    if q == "vce":
        v["e"] = v["c"] - value
    else:
        v["b"] = v["c"] + value
    if stated_too:
        s[cell]["devices"][dev][state][q][corner] = value


@pytest.mark.parametrize("q,key,state,corner,cell,dev", [
    ("vce", "vce_max_v", "D1_CK0_Q0", "fast", "cml_latch", "QC2"),
    ("vce", "vce_max_v", "D0_CK1", "slow", "bias_ref", "QD"),
    ("vce", "vce_max_v", "CK0_Q1", "typ", "cml_div2", "QT_M"),
    ("vbc", "vbc_forward_max_v", "D0_CK0_Q1", "slow", "cml_latch", "QD1"),
    ("vbc", "vbc_forward_max_v", "A0", "typ", "cml_buf", "QT"),
    ("vbc", "vbc_forward_max_v", "CK1_Q0", "fast", "cml_div2", "QX2_S"),
])
def test_one_device_just_past_the_limit_fails_rest_within(q, key, state, corner, cell, dev):
    for delta, ok in ((1e-4, False), (-1e-4, True)):
        r, s = rep(cell), stated()
        _set(r, s, state, corner, cell, dev, q, LIM[key] + delta)
        s[cell]["devices"][dev][state][q][corner] = min(LIM[key], LIM[key] + delta)
        fails, _, _ = judge(r, s, cell)
        if ok:
            assert fails == [], fails
        else:
            assert len(fails) == 1 and fails[0].startswith(f"{corner} {cell}/{dev} {q} =") \
                and f"at {state} exceeds the limit" in fails[0], fails


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("q", ["vce", "vbc"])
def test_readback_just_past_tolerance_on_both_sides(sign, q):
    tol = LIM["readback_tol_v"]
    for delta, ok in ((1e-4, False), (-1e-4, True)):
        r, s = rep(), stated()
        measured = headroom.quantity(r["states"]["D0_CK0_Q0"]["corners"]["slow"]["devices"]["cml_latch"]["QX1"], q, "x")
        s["cml_latch"]["devices"]["QX1"]["D0_CK0_Q0"][q]["slow"] = measured - sign * (tol + delta)
        fails, _, _ = judge(r, s)
        if ok:
            assert fails == [], fails
        else:
            assert len(fails) == 1 and fails[0].startswith(f"slow cml_latch/QX1 {q} at D0_CK0_Q0") \
                and "differs" in fails[0], fails


def test_stated_value_past_the_limit_fails():
    s = stated()
    s["cml_latch"]["devices"]["QT"]["D1_CK1"]["vce"]["typ"] = LIM["vce_max_v"] + 0.01
    fails, _, _ = judge(rep(), s)
    assert any("stated" in f and "exceeds" in f for f in fails)


@pytest.mark.parametrize("q,hi,lo", [("vce", 1.30, 1.20), ("vbc", 0.28, 0.27)])
def test_worst_static_value_in_either_order(q, hi, lo):
    a, b = ("D1_CK1", "typ", "QD2"), ("D0_CK0_Q1", "fast", "QX2")
    for first, second in ((a, b), (b, a)):
        r, s = rep(), stated()
        _set(r, s, first[0], first[1], "cml_latch", first[2], q, hi)
        _set(r, s, second[0], second[1], "cml_latch", second[2], q, lo)
        _, _, w = judge(r, s)
        assert w[q] == (pytest.approx(hi), f"{first[1]} cml_latch/{first[2]} {q} at {first[0]}")
        assert w["per_corner"][second[1]][q] == (pytest.approx(lo), f"{second[1]} cml_latch/{second[2]} {q} at {second[0]}")


def test_worst_readback_in_either_order():
    for first, second in ((("QD2", "D1_CK1"), ("QC1", "D0_CK0_Q0")), (("QC1", "D0_CK0_Q0"), ("QD2", "D1_CK1"))):
        r, s = rep(), stated()
        for (dev, st), off in ((first, 0.020), (second, -0.015)):
            m = headroom.quantity(r["states"][st]["corners"]["typ"]["devices"]["cml_latch"][dev], "vce", "x")
            s["cml_latch"]["devices"][dev][st]["vce"]["typ"] = m - off
        fails, _, w = judge(r, s)
        assert fails == []
        assert w["readback"] == (pytest.approx(0.020), f"typ cml_latch/{first[0]} vce at {first[1]}")


# ---- transient peaks ---------------------------------------------------------------------------

def test_missing_peaks_fail():
    t = tran()
    del t["corners"]["slow"]["peaks"]["cml_latch"]["QC1"]
    fails, _, _ = headroom.peaks(t, "cml_latch")
    assert fails and all("slow" in f and "QC1" in f and "not reported" in f for f in fails)
    t = tran()
    del t["corners"]["typ"]["peaks"]
    assert any("not reported" in f for f in headroom.peaks(t, "cml_latch")[0])


def test_peak_past_a_limit_is_reported_not_failed():
    """Section 2 binds the limits at the static states; a transient peak past one is reported."""
    t = tran()
    t["corners"]["typ"]["peaks"]["cml_latch"]["QT"]["vce_max_v"] = LIM["vce_max_v"] + 1e-4
    fails, lines, w = headroom.peaks(t, "cml_latch")
    assert fails == []
    assert any("typ cml_latch/QT vce" in x for x in w["past_limit"])
    assert any(l.startswith("REPORTED, NOT JUDGED") and "cml_latch/QT vce" in l for l in lines)


@pytest.mark.parametrize("q", ["vce", "vbc"])
def test_worst_peak_in_either_order(q):
    for first, second in ((("typ", "QC1"), ("slow", "QD2")), (("slow", "QD2"), ("typ", "QC1"))):
        t = tran()
        t["corners"][first[0]]["peaks"]["cml_latch"][first[1]][f"{q}_max_v"] = 1.31 if q == "vce" else 0.351
        t["corners"][second[0]]["peaks"]["cml_latch"][second[1]][f"{q}_max_v"] = 1.30 if q == "vce" else 0.350
        _, _, w = headroom.peaks(t, "cml_latch")
        assert w[q][0] == pytest.approx(1.31 if q == "vce" else 0.351)
        assert w[q][1].startswith(f"transient {first[0]} cml_latch/{first[1]} {q}")
