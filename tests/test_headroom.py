"""Headroom gate (lodeslice/gates/headroom.py): Vce and Vbc of every npn13G2 of a slice at typ,
slow and fast, read back against the template's stated values and the specification's limits;
judged on committed fixtures (tests/cases/headroom/op_pass.json and op_bias_ref.json: the extracted
operating points of cml_latch and bias_ref) and on the gate's inputs removed or cut mid-line in a
build folder of the test's own. (The planted faults vce_one_device and vbc_one_device on every
cell are in tests/test_faults.py.)"""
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
OPS = {"cml_latch": CASES / "op_pass.json", "bias_ref": CASES / "op_bias_ref.json"}
LIM = config.spec()["headroom"]


def rep(cell="cml_latch"):
    return json.loads(OPS[cell].read_text())


def stated():
    return {c: copy.deepcopy(headroom.stated_of(c)) for c in OPS}


def judge(r, s, cell="cml_latch"):
    return headroom.judge(r, cell, s[cell])


def test_every_cdl_npn_is_judged():
    assert set(headroom.cdl_npns("cml_latch")) == {"QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT"}
    assert headroom.cdl_npns("bias_ref") == ["QD"]
    for cell, n in (("cml_latch", 7), ("bias_ref", 1)):
        fails, lines, _ = judge(rep(cell), stated(), cell)
        assert fails == []
        assert len([l for l in lines if not l.startswith("worst")]) == n * 3


@pytest.mark.parametrize("cell", sorted(OPS))
def test_fixture_passes_in_a_build(tmp_path, cell):
    gatekit.lay(tmp_path, "op", cell, OPS[cell])
    r, v = gatekit.run_gate("headroom", cell, tmp_path)
    assert r.returncode == 0 and v["pass"] is True, r.stdout + r.stderr


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.garbled_report_fails(tmp_path, "headroom", "cml_latch", "op", OPS["cml_latch"], how, record_property)


def test_report_of_another_cell_fails(tmp_path):
    gatekit.lay(tmp_path, "op", "cml_latch", OPS["bias_ref"])
    r, v = gatekit.run_gate("headroom", "cml_latch", tmp_path)
    assert r.returncode == 1 and "a report of 'bias_ref'" in v["summary"]


def test_empty_stated_table_fails_every_value():
    fails, _, _ = headroom.judge(rep(), "cml_latch", {})
    assert len(fails) == 7 * 3 * 2 and all("no stated value" in f for f in fails)


def test_device_missing_from_report_fails():
    r = rep()
    del r["corners"]["fast"]["devices"]["cml_latch"]["QT"]
    fails, _, _ = judge(r, stated())
    assert fails and all("fast" in f and "QT" in f for f in fails)


def test_unknown_device_fails():
    r = rep()
    r["corners"]["typ"]["devices"]["cml_latch"]["QZ"] = r["corners"]["typ"]["devices"]["cml_latch"]["QT"]
    assert any("QZ" in f for f in judge(r, stated())[0])
    s = stated()
    s["bias_ref"]["QZ"] = s["bias_ref"]["QD"]
    assert any("QZ" in f for f in judge(rep("bias_ref"), s, "bias_ref")[0])


def _set(r, s, corner, cell, dev, q, value):
    """Make ``dev``'s ``q`` read ``value`` at ``corner`` (moving e for Vce, b for Vbc) and state it."""
    v = r["corners"][corner]["devices"][cell][dev]["v"]
    if q == "vce":
        v["e"] = v["c"] - value
    else:
        v["b"] = v["c"] + value
    s[cell][dev][q][corner] = value


@pytest.mark.parametrize("q,key,corner,cell,dev", [
    ("vce", "vce_max_v", "fast", "cml_latch", "QC2"),
    ("vce", "vce_max_v", "slow", "bias_ref", "QD"),
    ("vbc", "vbc_forward_max_v", "slow", "cml_latch", "QD1"),
    ("vbc", "vbc_forward_max_v", "typ", "cml_latch", "QT"),
])
def test_one_device_just_past_the_limit_fails_rest_within(q, key, corner, cell, dev):
    for delta, ok in ((1e-4, False), (-1e-4, True)):
        r, s = rep(cell), stated()
        _set(r, s, corner, cell, dev, q, LIM[key] + delta)
        fails, _, _ = judge(r, s, cell)
        if ok:
            assert fails == [], fails
        else:
            assert fails and all(f.startswith(f"{corner} {cell}/{dev} {q}") and "exceeds the limit" in f
                                 for f in fails), fails


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("q", ["vce", "vbc"])
def test_readback_just_past_tolerance_on_both_sides(sign, q):
    tol = LIM["readback_tol_v"]
    for delta, ok in ((1e-4, False), (-1e-4, True)):
        r, s = rep(), stated()
        measured = headroom.quantity(r["corners"]["slow"]["devices"]["cml_latch"]["QX1"], q, "x")
        s["cml_latch"]["QX1"][q]["slow"] = measured - sign * (tol + delta)
        fails, _, _ = judge(r, s)
        if ok:
            assert fails == [], fails
        else:
            assert len(fails) == 1 and fails[0].startswith(f"slow cml_latch/QX1 {q}") and "differs" in fails[0]


def test_stated_value_past_the_limit_fails():
    s = stated()
    s["cml_latch"]["QT"]["vce"]["typ"] = LIM["vce_max_v"] + 0.01
    fails, _, _ = judge(rep(), s)
    assert any("stated" in f and "exceeds" in f for f in fails)


def test_worst_values_in_either_order():
    r, s = rep(), stated()
    _set(r, s, "typ", "cml_latch", "QD2", "vce", 1.30)
    _set(r, s, "fast", "cml_latch", "QX2", "vce", 1.20)
    _, _, w = judge(r, s)
    assert w["vce"] == (pytest.approx(1.30), "typ cml_latch/QD2 vce")
    r, s = rep(), stated()
    _set(r, s, "typ", "cml_latch", "QD2", "vce", 1.20)
    _set(r, s, "fast", "cml_latch", "QX2", "vce", 1.30)
    _, _, w = judge(r, s)
    assert w["vce"] == (pytest.approx(1.30), "fast cml_latch/QX2 vce")
    for first, second in (("QC1", "QT"), ("QT", "QC1")):
        r, s = rep(), stated()
        _set(r, s, "slow", "cml_latch", first, "vbc", 0.28)
        _set(r, s, "slow", "cml_latch", second, "vbc", 0.27)
        _, _, w = judge(r, s)
        assert w["vbc"] == (pytest.approx(0.28), f"slow cml_latch/{first} vbc")


def test_worst_readback_in_either_order():
    for first, second in (("QD2", "QC1"), ("QC1", "QD2")):
        r, s = rep(), stated()
        for dev, off in ((first, 0.020), (second, -0.015)):
            m = headroom.quantity(r["corners"]["typ"]["devices"]["cml_latch"][dev], "vce", "x")
            s["cml_latch"][dev]["vce"]["typ"] = m - off
        fails, _, w = judge(r, s)
        assert fails == []
        assert w["readback"] == (pytest.approx(0.020), f"typ cml_latch/{first} vce")
