"""DC test of a cell without logic (lodeslice/gates/dcbias.py): the tail current that bias_ref sets
at typ, slow and fast against its stated value and the specification's spread
(figures.bias_ref_spread_pct_max), judged on committed fixtures (tests/cases/sim/dcbias_*.json,
tests/cases/headroom/op_bias_ref.json) laid into a build folder of the test's own, and on the
gate's report removed or cut mid-line there."""
from __future__ import annotations

import dataclasses
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells, config
from lodeslice.gates import dcbias
from lodeslice.gates.dcbias import spread_pct
from lodeslice.sim.report import ReportError

CASES = Path(__file__).parent / "cases" / "sim"
OP = Path(__file__).parent / "cases" / "headroom" / "op_bias_ref.json"
BIAS = cells.get("bias_ref")


def test_spread_limit_is_the_specifications():
    assert dcbias.spread_limit(BIAS) == config.spec()["figures"]["bias_ref_spread_pct_max"] == 10
    assert dcbias.stated_ua(BIAS) == 950
    with pytest.raises(cells.CellError):
        dcbias.spread_limit(dataclasses.replace(BIAS, figures={}))


def test_extracted_fixture_passes(tmp_path):
    gatekit.lay(tmp_path, "op", "bias_ref", OP)
    r, v = gatekit.run_gate("dcbias", "bias_ref", tmp_path)
    assert r.returncode == 0 and v["pass"] is True, r.stdout
    assert v["spread_pct"] == pytest.approx(max(abs(x) for x in v["deviation_pct"].values()), abs=1e-3)


@pytest.mark.parametrize("case,corner,sign", [("dcbias_high_one_corner", "slow", "+"),
                                              ("dcbias_low_one_corner", "fast", "-")])
def test_just_past_at_one_corner_fails_rest_within(tmp_path, case, corner, sign):
    gatekit.lay(tmp_path, "op", "bias_ref", CASES / f"{case}.json")
    r, v = gatekit.run_gate("dcbias", "bias_ref", tmp_path)
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL ")]
    assert r.returncode == 1 and len(fails) == 1, r.stdout
    assert fails[0].startswith(f"FAIL {corner}:") and f"{sign}10.010 %" in fails[0]
    assert v["spread_pct"] == 10.01


def test_just_within_on_both_sides_passes(tmp_path):
    gatekit.lay(tmp_path, "op", "bias_ref", CASES / "dcbias_edge_within.json")
    r, v = gatekit.run_gate("dcbias", "bias_ref", tmp_path)
    assert r.returncode == 0, r.stdout


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.garbled_report_fails(tmp_path, "dcbias", "bias_ref", "op", OP, how, record_property)


def test_missing_corner_fails():
    rep = json.loads((CASES / "dcbias_edge_within.json").read_text())
    del rep["corners"]["fast"]
    fails, _, _ = dcbias.judge(rep, dcbias.stated_ua(BIAS), 10.0)
    assert len(fails) == 1 and "fast" in fails[0]


def test_missing_stated_fails():
    with pytest.raises(ReportError, match="tail_current_ua"):
        dcbias.stated_ua(dataclasses.replace(BIAS, stated={"tail_current": 500}))
    with pytest.raises(ReportError, match="positive"):
        dcbias.stated_ua(dataclasses.replace(BIAS, stated={"tail_current_ua": 0}))


def test_worst_corner_in_either_order():
    rep = {"kind": "op", "corners": {"typ": {"tail_current_a": 520e-6}, "slow": {"tail_current_a": 470e-6},
                                     "fast": {"tail_current_a": 505e-6}}}
    _, lines, dev = dcbias.judge(rep, 500.0, 10.0)
    assert lines[-1].startswith("worst: -6.00 % at slow")
    rep["corners"]["typ"]["tail_current_a"], rep["corners"]["slow"]["tail_current_a"] = 470e-6, 520e-6
    _, lines, dev = dcbias.judge(rep, 500.0, 10.0)
    assert lines[-1].startswith("worst: -6.00 % at typ")


# ---- the spread written to the verdict (read by the report and the unmet list) -------------------


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "slow", "typ"), ("slow", "fast", "typ")])
def test_spread_is_the_largest_magnitude_in_any_order(order):
    dev = {"typ": -0.25, "slow": 2.45, "fast": -2.62}
    assert spread_pct({c: dev[c] for c in order}) == 2.62
    dev = {"typ": 0.1, "slow": 3.0, "fast": -2.9}
    assert spread_pct({c: dev[c] for c in order}) == 3.0


def test_spread_of_no_corner_is_an_error():
    with pytest.raises(ReportError):
        spread_pct({})
