"""Headroom gate (lodeslice/gates/headroom.py): Vce and Vbc of every npn13G2 of cml_latch and
bias_ref at typ, slow and fast, read back against the stated values and the specification's
limits; judged on committed fixtures (tests/cases/headroom/: op_pass.json, the extracted operating
point; stated.yaml, stated values in the template's format) and on the planted faults
tests/faults/headroom/{vce,vbc}_one_device.patch."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import faultkit
from lodeslice import config
from lodeslice.gates import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
OP = CASES / "op_pass.json"
STATED = CASES / "stated.yaml"
LIM = config.spec()["headroom"]


def rep():
    return json.loads(OP.read_text())


def stated():
    return yaml.safe_load(STATED.read_text())["devices"]


def cli(*args, cwd=config.REPO):
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.headroom", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True)


def fails_of(stdout):
    return [l for l in stdout.splitlines() if l.startswith("FAIL ")]


def test_every_cdl_npn_is_judged():
    devs = headroom.cdl_npns()
    assert set(devs["cml_latch"]) == {"QD1", "QD2", "QX1", "QX2", "QC1", "QC2", "QT"}
    assert devs["bias_ref"] == ["QD"]
    fails, lines, _ = headroom.judge(rep(), stated())
    assert fails == []
    assert len([l for l in lines if not l.startswith("worst")]) == 8 * 3


def test_fixture_passes_cli():
    r = cli("--report", OP, "--stated", STATED)
    assert r.returncode == 0, r.stdout


def test_missing_report_fails(tmp_path):
    r = cli("--report", tmp_path / "none.json", "--stated", STATED)
    assert r.returncode == 1 and "missing report" in r.stdout


def test_truncated_report_fails(tmp_path):
    text = OP.read_text()
    p = tmp_path / "cut.json"
    p.write_text(text[: text.index('"e":', len(text) // 2) + 8])
    r = cli("--report", p, "--stated", STATED)
    assert r.returncode == 1 and "not valid JSON" in r.stdout


def test_missing_or_truncated_stated_fails(tmp_path):
    r = cli("--report", OP, "--stated", tmp_path / "none.yaml")
    assert r.returncode == 1 and "missing stated" in r.stdout
    text = STATED.read_text()
    p = tmp_path / "cut.yaml"
    p.write_text(text[: text.index("QT:") + 20])          # cut mid-line
    r = cli("--report", OP, "--stated", p)
    assert r.returncode == 1


def test_empty_stated_table_fails_every_value():
    fails, _, _ = headroom.judge(rep(), {})
    assert len(fails) == 8 * 3 * 2 and all("no stated value" in f for f in fails)


def test_template_without_stated_values_fails(tmp_path):
    t = yaml.safe_load(config.TEMPLATE_FILE.read_text())
    t["headroom"]["devices"] = {}
    p = tmp_path / "slice.yaml"
    p.write_text(yaml.safe_dump(t))
    r = cli("--report", OP, "--template", p)
    assert r.returncode == 1 and "no stated value" in r.stdout


def test_device_missing_from_report_fails():
    r = rep()
    del r["corners"]["fast"]["devices"]["cml_latch"]["QT"]
    fails, _, _ = headroom.judge(r, stated())
    assert fails and all("fast" in f and "QT" in f for f in fails)


def test_unknown_device_fails():
    r = rep()
    r["corners"]["typ"]["devices"]["cml_latch"]["QZ"] = r["corners"]["typ"]["devices"]["cml_latch"]["QT"]
    assert any("QZ" in f for f in headroom.judge(r, stated())[0])
    s = stated()
    s["bias_ref"]["QZ"] = s["bias_ref"]["QD"]
    assert any("QZ" in f for f in headroom.judge(rep(), s)[0])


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
        r, s = rep(), stated()
        _set(r, s, corner, cell, dev, q, LIM[key] + delta)
        fails, _, _ = headroom.judge(r, s)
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
        fails, _, _ = headroom.judge(r, s)
        if ok:
            assert fails == [], fails
        else:
            assert len(fails) == 1 and fails[0].startswith(f"slow cml_latch/QX1 {q}") and "differs" in fails[0]


def test_stated_value_past_the_limit_fails():
    s = stated()
    s["cml_latch"]["QT"]["vce"]["typ"] = LIM["vce_max_v"] + 0.01
    fails, _, _ = headroom.judge(rep(), s)
    assert any("stated" in f and "exceeds" in f for f in fails)


def test_worst_values_in_either_order():
    r, s = rep(), stated()
    _set(r, s, "typ", "cml_latch", "QD2", "vce", 1.30)
    _set(r, s, "fast", "cml_latch", "QX2", "vce", 1.20)
    _, _, w = headroom.judge(r, s)
    assert w["vce"] == (pytest.approx(1.30), "typ cml_latch/QD2 vce")
    r, s = rep(), stated()
    _set(r, s, "typ", "cml_latch", "QD2", "vce", 1.20)
    _set(r, s, "fast", "cml_latch", "QX2", "vce", 1.30)
    _, _, w = headroom.judge(r, s)
    assert w["vce"] == (pytest.approx(1.30), "fast cml_latch/QX2 vce")
    for first, second in (("QC1", "QT"), ("QT", "QC1")):
        r, s = rep(), stated()
        _set(r, s, "slow", "cml_latch", first, "vbc", 0.28)
        _set(r, s, "slow", "cml_latch", second, "vbc", 0.27)
        _, _, w = headroom.judge(r, s)
        assert w["vbc"] == (pytest.approx(0.28), f"slow cml_latch/{first} vbc")


def test_write_stated_prints_the_template_format():
    r = cli("--report", OP, "--write-stated")
    assert r.returncode == 0
    table = yaml.safe_load("\n".join(l for l in r.stdout.splitlines() if not l.startswith("#")))
    assert headroom.judge(rep(), table["devices"])[0] == []
    assert set(table["devices"]["cml_latch"]["QT"]["vce"]) == {"typ", "slow", "fast"}


@pytest.mark.parametrize("fault,corner,dev,q", [("vce_one_device", "fast", "QC2", "vce"),
                                                ("vbc_one_device", "slow", "QD1", "vbc")])
def test_planted_faults(tmp_path, fault, corner, dev, q):
    args = [sys.executable, "-m", "lodeslice.gates.headroom", "--report", "tests/cases/headroom/op_pass.json",
            "--stated", "tests/cases/headroom/stated.yaml"]
    clean = faultkit.project_copy(tmp_path / "clean")
    assert faultkit.run_in(clean, args).returncode == 0
    bad = faultkit.faulted_copy(tmp_path / "bad", "headroom", fault)
    r = faultkit.run_in(bad, args)
    fails = fails_of(r.stdout)
    assert r.returncode == 1 and fails, r.stdout
    assert all(f.startswith(f"FAIL {corner} cml_latch/{dev} {q}") and "exceeds the limit" in f for f in fails), fails


def test_worst_readback_in_either_order():
    for first, second in (("QD2", "QC1"), ("QC1", "QD2")):
        r, s = rep(), stated()
        for dev, off in ((first, 0.020), (second, -0.015)):
            m = headroom.quantity(r["corners"]["typ"]["devices"]["cml_latch"][dev], "vce", "x")
            s["cml_latch"][dev]["vce"]["typ"] = m - off
        fails, _, w = headroom.judge(r, s)
        assert fails == []
        assert w["readback"] == (pytest.approx(0.020), f"typ cml_latch/{first} vce")
