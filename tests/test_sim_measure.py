"""Measured table (lodeslice/gates/measure.py) from the committed fixtures of the extracted runs,
laid into a build folder of the test's own; its inputs removed or cut mid-line there."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells, config
from lodeslice.gates import measure

TRAN = Path(__file__).parent / "cases" / "sim" / "tran_pass.json"
OP = Path(__file__).parent / "cases" / "headroom" / "op_pass.json"
OP_BIAS = Path(__file__).parent / "cases" / "headroom" / "op_bias_ref.json"
LATCH = cells.get("cml_latch")


def lay(tmp_path, tran="present", op="present"):
    gatekit.lay(tmp_path, "tran", "cml_latch", TRAN, tran)
    gatekit.lay(tmp_path, "op", "cml_latch", OP, op)
    gatekit.lay(tmp_path, "op", "bias_ref", OP_BIAS)


def test_table_has_every_column_at_typ_and_slow(tmp_path):
    lay(tmp_path)
    for cell in ("cml_latch", "bias_ref"):
        r, v = gatekit.run_gate("measure", cell, tmp_path)
        assert r.returncode == 0 and v["pass"] is True, r.stdout + r.stderr
        d = json.loads((tmp_path / "measure" / f"{cell}.json").read_text())
        assert [row["corner"] for row in d["rows"]] == ["typ", "slow"]
        for row in d["rows"]:
            assert set(config.spec()["views"]["measured_table_columns"]) <= set(row)
            assert "not built" in str(row["max_toggle_ghz"]) or "n/a" in str(row["max_toggle_ghz"])
            assert row["run"]
        assert (tmp_path / "measure" / f"{cell}.md").read_text().count("| typ |") == 1
    latch = json.loads((tmp_path / "measure" / "cml_latch.json").read_text())["rows"]
    for row in latch:
        assert 100 < row["swing_se_mv"] < 400 and 0 < row["delay_ps"] < 100 and 0 < row["power_mw"] < 10
        assert row["delay_ps"] < row["ck_to_q_ps"] < 100


@pytest.mark.parametrize("what", ["tran", "op"])
@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_inputs_fail(tmp_path, what, how, record_property):
    record_property("fault", f"input_garbled:measure:{how}")
    lay(tmp_path, **{what: how})
    r, v = gatekit.run_gate("measure", "cml_latch", tmp_path)
    assert r.returncode == 1 and v["pass"] is False
    assert ("missing report" if how == "removed" else "not valid JSON") in v["summary"]
    assert not (tmp_path / "measure" / "cml_latch.json").exists()


def test_no_transition_is_an_error_not_a_zero():
    tran = json.loads(TRAN.read_text())
    tran["corners"]["slow"]["delays"]["delay_ps"] = []
    with pytest.raises(measure.ReportError, match="no transitions"):
        measure.rows(LATCH, json.loads(OP.read_text()), tran)


def test_a_missing_transition_fails_the_table():
    """A change that the run could not measure is never left out of the largest delay."""
    tran = json.loads(TRAN.read_text())
    tran["corners"]["typ"]["missing"] = [{"k": 7, "cause": "data", "what": "no falling output crossing"}]
    with pytest.raises(measure.ReportError, match="missing"):
        measure.rows(LATCH, json.loads(OP.read_text()), tran)


def test_worst_delay_is_the_largest_in_either_order():
    ev = [{"delay_s": 8e-12}, {"delay_s": 11e-12}, {"delay_s": 9e-12}]
    assert measure.worst_delay(ev, "x") == 11e-12
    assert measure.worst_delay(list(reversed(ev)), "x") == 11e-12


def test_views_must_agree():
    tran = json.loads(TRAN.read_text())
    tran["view"] = "pre"
    with pytest.raises(measure.ReportError, match="view"):
        measure.rows(LATCH, json.loads(OP.read_text()), tran)
