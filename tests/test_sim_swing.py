"""Swing gate (lodeslice/gates/swing.py): single-ended and differential swing of Q/QB at typ and
slow against cells/cml_latch/stated.yaml, judged on the committed report fixture
tests/cases/sim/tran_pass.json (a run of the extracted netlists) and on copies of it."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config
from lodeslice.gates import swing
import faultkit

CASES = Path(__file__).parent / "cases" / "sim"
PASS = CASES / "tran_pass.json"


def rep():
    return json.loads(PASS.read_text())


def st():
    return swing.stated()


def cli(*args, cwd=config.REPO):
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.swing", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True)


def test_fixture_passes():
    fails, lines, out = swing.judge(rep(), st())
    assert fails == [] and set(out) == {"typ", "slow"}
    assert cli("--report", PASS).returncode == 0


def test_missing_report_fails(tmp_path):
    r = cli("--report", tmp_path / "none.json")
    assert r.returncode == 1 and "missing report" in r.stdout


def test_truncated_report_fails(tmp_path):
    text = PASS.read_text()
    p = tmp_path / "cut.json"
    p.write_text(text[: text.index('"vq"', len(text) // 3) + 10])
    r = cli("--report", p)
    assert r.returncode == 1 and "not valid JSON" in r.stdout


def test_missing_stated_value_fails(tmp_path):
    p = tmp_path / "stated.yaml"
    p.write_text("swing: {se_min_mv: 200}\n")
    r = cli("--report", PASS, "--stated", p)
    assert r.returncode == 1 and "diff_min_mv" in r.stdout
    r = cli("--report", PASS, "--stated", tmp_path / "none.yaml")
    assert r.returncode == 1 and "missing stated" in r.stdout


def _shift_one_high(r, corner, target_se):
    """Move one '1' sample of Q so that Q's single-ended swing at ``corner`` is ``target_se`` V."""
    s = r["corners"][corner]["samples"]
    lo = max(x["vq"] for x in s if x["vq"] < x["vqb"])
    one = [x for x in s if x["vq"] > x["vqb"]][2]
    one["vq"] = lo + target_se


@pytest.mark.parametrize("corner,other", [("typ", "slow"), ("slow", "typ")])
def test_se_just_below_at_one_corner_fails_other_within(corner, other):
    lim = st()["se_min_mv"] / 1e3
    r = rep()
    _shift_one_high(r, corner, lim - 1e-4)
    fails, _, out = swing.judge(r, st())
    assert len(fails) == 1 and fails[0].startswith(f"{corner}: single-ended")
    assert out[other]["se"] >= lim
    r = rep()
    _shift_one_high(r, corner, lim + 1e-4)                   # just above: passes
    assert swing.judge(r, st())[0] == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_differential_just_below_fails_just_above_passes(corner):
    s = st()
    for delta, ok in ((-1e-4, False), (1e-4, True)):
        r = rep()
        smp = r["corners"][corner]["samples"]
        zero_max = max(x["vq"] - x["vqb"] for x in smp if x["vq"] < x["vqb"])
        # shrink the differential swing by pulling every '1' to exactly the target, keeping SE
        target = s["diff_min_mv"] / 1e3 + delta
        one = [x for x in smp if x["vq"] > x["vqb"]][0]
        one["vqb"] = one["vq"] - (zero_max + target)
        fails, _, out = swing.judge(r, s)
        diff_fails = [f for f in fails if "differential" in f]
        assert (diff_fails == []) == ok, (delta, fails, out[corner])


def test_swing_of_takes_the_least_in_either_order():
    a = [{"vq": 2.5, "vqb": 2.25}, {"vq": 2.24, "vqb": 2.5}, {"vq": 2.48, "vqb": 2.26},
         {"vq": 2.26, "vqb": 2.49}]
    fwd, rev = swing.swing_of(a), swing.swing_of(list(reversed(a)))
    assert fwd == rev
    assert fwd["se_q"] == pytest.approx(2.48 - 2.26)       # lowest high minus highest low
    assert fwd["se_qb"] == pytest.approx(2.49 - 2.26)
    assert fwd["se"] == pytest.approx(min(fwd["se_q"], fwd["se_qb"]))
    assert fwd["diff"] == pytest.approx((2.48 - 2.26) - (2.26 - 2.49))


def test_worst_corner_reported_in_either_order():
    r = rep()
    fails, lines, out = swing.judge(r, st())
    worst = min(out, key=lambda c: out[c]["se"])
    assert f"at {worst}" in lines[-1]
    # swap the corners' samples: the worst line names the other corner
    r["corners"]["typ"]["samples"], r["corners"]["slow"]["samples"] = \
        r["corners"]["slow"]["samples"], r["corners"]["typ"]["samples"]
    fails2, lines2, out2 = swing.judge(r, st())
    other = "slow" if worst == "typ" else "typ"
    assert f"SE {out[worst]['se'] * 1e3:.1f} mV at {other}" in lines2[-1]


def test_no_zero_means_no_swing_and_fails():
    r = rep()
    for s in r["corners"]["typ"]["samples"]:
        s["vq"], s["vqb"] = max(s["vq"], s["vqb"]), min(s["vq"], s["vqb"])
    fails, _, _ = swing.judge(r, st())
    assert any("no swing" in f for f in fails)


def test_planted_fault_swing_one_corner(tmp_path):
    """tests/faults/swing/swing_one_corner.patch: slow just below the stated swing, typ within."""
    clean = faultkit.project_copy(tmp_path / "clean")
    r = faultkit.run_in(clean, [sys.executable, "-m", "lodeslice.gates.swing", "--report",
                                "tests/cases/sim/tran_pass.json"])
    assert r.returncode == 0, r.stdout + r.stderr
    bad = faultkit.faulted_copy(tmp_path / "bad", "swing", "swing_one_corner")
    r = faultkit.run_in(bad, [sys.executable, "-m", "lodeslice.gates.swing", "--report",
                              "tests/cases/sim/tran_pass.json"])
    assert r.returncode == 1
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL ")]
    assert len(fails) == 1 and "slow: single-ended swing 199.90 mV" in fails[0], r.stdout


def test_truncated_stated_fails(tmp_path):
    text = swing.STATED.read_text()
    p = tmp_path / "stated.yaml"
    p.write_text(text[: text.index("diff_min_mv") + 6])                 # cut mid-line
    r = cli("--report", PASS, "--stated", p)
    assert r.returncode == 1
