"""Measured table (lodeslice/gates/measure.py) from the committed fixtures of the extracted runs."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config
from lodeslice.gates import measure

TRAN = Path(__file__).parent / "cases" / "sim" / "tran_pass.json"
OP = Path(__file__).parent / "cases" / "headroom" / "op_pass.json"


def cli(tmp_path, tran=TRAN, op=OP):
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.measure", "--tran", str(tran), "--op", str(op),
                           "--out", str(tmp_path / "m")], cwd=config.REPO, capture_output=True, text=True)


def test_table_has_every_column_at_typ_and_slow(tmp_path):
    r = cli(tmp_path)
    assert r.returncode == 0, r.stdout
    for cell in ("cml_latch", "bias_ref"):
        d = json.loads((tmp_path / "m" / f"{cell}.json").read_text())
        assert [row["corner"] for row in d["rows"]] == ["typ", "slow"]
        for row in d["rows"]:
            assert set(config.spec()["views"]["measured_table_columns"]) <= set(row)
            assert "not built" in str(row["max_toggle_ghz"]) or "n/a" in str(row["max_toggle_ghz"])
            assert row["run"]
        assert (tmp_path / "m" / f"{cell}.md").read_text().count("| typ |") == 1
    latch = json.loads((tmp_path / "m" / "cml_latch.json").read_text())["rows"]
    for row in latch:
        assert 100 < row["swing_se_mv"] < 400 and 0 < row["delay_ps"] < 100 and 0 < row["power_mw"] < 10


def test_missing_inputs_fail(tmp_path):
    assert cli(tmp_path, tran=tmp_path / "none.json").returncode == 1
    assert cli(tmp_path, op=tmp_path / "none.json").returncode == 1


def test_truncated_inputs_fail(tmp_path):
    for name, src in (("tran", TRAN), ("op", OP)):
        text = src.read_text()
        p = tmp_path / f"{name}.json"
        p.write_text(text[: len(text) // 2 + 3])
        r = cli(tmp_path, **{name: p})
        assert r.returncode == 1 and "not valid JSON" in r.stdout


def test_no_transition_is_an_error_not_a_zero():
    tran = json.loads(TRAN.read_text())
    tran["corners"]["slow"]["d_to_q"] = []
    with pytest.raises(measure.ReportError, match="no transitions"):
        measure.rows(tran, json.loads(OP.read_text()))


def test_worst_delay_is_the_largest_in_either_order():
    ev = [{"delay_s": 8e-12}, {"delay_s": 11e-12}, {"delay_s": 9e-12}]
    assert measure.worst_delay(ev, "x") == 11e-12
    assert measure.worst_delay(list(reversed(ev)), "x") == 11e-12


def test_views_must_agree():
    tran = json.loads(TRAN.read_text())
    tran["view"] = "pre"
    with pytest.raises(measure.ReportError, match="view"):
        measure.rows(tran, json.loads(OP.read_text()))
