"""bias_ref DC test (lodeslice/gates/dcbias.py): the tail current set by bias_ref at typ, slow and
fast against the stated value and the specification's spread (figures.bias_ref_spread_pct_max),
judged on committed fixtures (tests/cases/sim/dcbias_*.json, tests/cases/headroom/op_pass.json)."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config
from lodeslice.gates import dcbias
from lodeslice.gates.dcbias import spread_pct
from lodeslice.sim.report import ReportError

CASES = Path(__file__).parent / "cases" / "sim"
OP = Path(__file__).parent / "cases" / "headroom" / "op_pass.json"
STATED = CASES / "bias_stated_500.yaml"


def cli(*args):
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.dcbias", *map(str, args)],
                          cwd=config.REPO, capture_output=True, text=True)


def test_spread_limit_is_the_specifications():
    assert config.spec()["figures"]["bias_ref_spread_pct_max"] == 10


def test_extracted_fixture_passes():
    r = cli("--report", OP, "--stated", STATED)
    assert r.returncode == 0, r.stdout


@pytest.mark.parametrize("case,corner,sign", [("dcbias_high_one_corner", "slow", "+"),
                                              ("dcbias_low_one_corner", "fast", "-")])
def test_just_past_at_one_corner_fails_rest_within(case, corner, sign):
    r = cli("--report", CASES / f"{case}.json", "--stated", STATED)
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL ")]
    assert r.returncode == 1 and len(fails) == 1, r.stdout
    assert fails[0].startswith(f"FAIL {corner}:") and f"{sign}10.010 %" in fails[0]


def test_just_within_on_both_sides_passes():
    r = cli("--report", CASES / "dcbias_edge_within.json", "--stated", STATED)
    assert r.returncode == 0, r.stdout


def test_missing_report_fails(tmp_path):
    r = cli("--report", tmp_path / "none.json", "--stated", STATED)
    assert r.returncode == 1 and "missing report" in r.stdout


def test_truncated_report_fails(tmp_path):
    text = OP.read_text()
    p = tmp_path / "cut.json"
    p.write_text(text[: text.index('"tail_current_a"') + 22])
    r = cli("--report", p, "--stated", STATED)
    assert r.returncode == 1 and "not valid JSON" in r.stdout


def test_missing_corner_fails():
    rep = json.loads((CASES / "dcbias_edge_within.json").read_text())
    del rep["corners"]["fast"]
    fails, _, _ = dcbias.judge(rep, 500.0)
    assert len(fails) == 1 and "fast" in fails[0]


def test_missing_stated_fails(tmp_path):
    r = cli("--report", OP, "--stated", tmp_path / "none.yaml")
    assert r.returncode == 1 and "missing stated" in r.stdout
    p = tmp_path / "s.yaml"
    p.write_text("tail_current: 500\n")
    r = cli("--report", OP, "--stated", p)
    assert r.returncode == 1 and "tail_current_ua" in r.stdout


def test_worst_corner_in_either_order():
    rep = {"kind": "op", "corners": {"typ": {"tail_current_a": 520e-6}, "slow": {"tail_current_a": 470e-6},
                                     "fast": {"tail_current_a": 505e-6}}}
    _, lines, dev = dcbias.judge(rep, 500.0)
    assert lines[-1].startswith("worst: -6.00 % at slow")
    rep["corners"]["typ"]["tail_current_a"], rep["corners"]["slow"]["tail_current_a"] = 470e-6, 520e-6
    _, lines, dev = dcbias.judge(rep, 500.0)
    assert lines[-1].startswith("worst: -6.00 % at typ")


def test_truncated_stated_fails(tmp_path):
    p = tmp_path / "stated.yaml"
    p.write_text("tail_curr")                                             # cut mid-line
    r = cli("--report", OP, "--stated", p)
    assert r.returncode == 1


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
