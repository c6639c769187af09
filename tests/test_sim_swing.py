"""Swing gate (lodeslice/gates/swing.py): single-ended and differential swing of Q/QB at typ and
slow against the cell's stated minimum (cells/<cell>/cell.yaml), judged on the committed report
fixture tests/cases/sim/tran_pass.json (a run of the extracted cml_latch) and on copies of it; the
gate's report removed or cut mid-line in a build folder of the test's own."""
from __future__ import annotations

import dataclasses
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells
from lodeslice.gates import swing
from lodeslice.sim.report import ReportError

CASES = Path(__file__).parent / "cases" / "sim"
PASS = CASES / "tran_pass.json"
LATCH = cells.get("cml_latch")


def rep():
    return json.loads(PASS.read_text())


def st():
    return swing.stated(LATCH)


def test_fixture_passes(tmp_path):
    fails, lines, out = swing.judge(rep(), st())
    assert fails == [] and set(out) == {"typ", "slow"}
    gatekit.lay(tmp_path, "tran", "cml_latch", PASS)
    r, v = gatekit.run_gate("swing", "cml_latch", tmp_path)
    assert r.returncode == 0 and v["pass"] is True, r.stdout + r.stderr


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.garbled_report_fails(tmp_path, "swing", "cml_latch", "tran", PASS, how, record_property)


def test_missing_stated_value_fails():
    c = dataclasses.replace(LATCH, stated={"swing": {"se_min_mv": 200}})
    with pytest.raises(ReportError, match="diff_min_mv"):
        swing.stated(c)
    with pytest.raises(ReportError, match="swing"):
        swing.stated(dataclasses.replace(LATCH, stated={}))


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


# samples (vq, vqb): Q's swing 2.48 - 2.26 = 0.22 V and QB's 2.49 - 2.26 = 0.23 V; then the other
# way round, QB's 0.22 V and Q's 0.23 V
LEAST_Q = [(2.5, 2.25), (2.24, 2.5), (2.48, 2.26), (2.26, 2.49)]
LEAST_QB = [(2.5, 2.24), (2.25, 2.5), (2.49, 2.26), (2.26, 2.48)]


@pytest.mark.parametrize("least,data", [("q", LEAST_Q), ("qb", LEAST_QB)])
@pytest.mark.parametrize("reverse", [False, True])
def test_swing_of_takes_the_least_of_q_and_qb(least, data, reverse):
    """Q's swing smaller than QB's, then QB's smaller than Q's, each in both sample orders."""
    a = [{"vq": q, "vqb": qb} for q, qb in (reversed(data) if reverse else data)]
    out = swing.swing_of(a)
    assert (out["se_q"], out["se_qb"]) == pytest.approx((0.22, 0.23) if least == "q" else (0.23, 0.22))
    assert out["se"] == pytest.approx(0.22)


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
