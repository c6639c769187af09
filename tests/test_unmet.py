"""The unmet list (lodeslice/unmet.py): it names every unbuilt cell, fault and figure of the
specification, never counts a missing verdict as met, and lists a figure just past its limit."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from lodeslice import config, unmet, verdict
from lodeslice.gates import dcbias

BUILT = ["bias_ref", "cml_latch"]


HEAD = verdict.head_commit()
SIM_CASES = Path(__file__).resolve().parent / "cases" / "sim"


def _write(build: Path, gate: str, cell: str, passed: bool, commit: str = HEAD, **extra) -> None:
    p = build / "verdicts" / gate / f"{cell}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"gate": gate, "cell": cell, "pass": passed, "summary": "x",
                             "run": {"command": "c", "git_commit": commit, "date": "d"}, **extra}))


def _all_pass(build: Path, spread: float = 2.0, power: float = 1.0) -> None:
    for cell in BUILT + ["column"]:
        for g in ("drc", "lvs", "pex", "kitcopy", "views", "crosscheck", "function", "swing", "headroom",
                  "coldc", "measure"):
            _write(build, g, cell, True)
    _write(build, "dcbias", "bias_ref", True, spread_pct=spread)
    m = build / "measure" / "cml_latch.json"
    m.parent.mkdir(parents=True, exist_ok=True)
    m.write_text(json.dumps({"rows": [{"corner": "typ", "power_mw": power}], "run": {}}))


def _items(build: Path) -> list[str]:
    return [f"{k}|{i}|{w}" for k, i, w in unmet.rows(build)]


def test_every_unbuilt_cell_is_listed(tmp_path):
    items = "\n".join(_items(tmp_path))
    for c in config.spec()["cells"]:
        if c["name"] not in BUILT:
            assert f"cell|{c['name']} " in items


def test_a_missing_verdict_is_listed_never_met(tmp_path):
    items = _items(tmp_path)
    assert any(i.startswith("gate|drc on cml_latch|no verdict") for i in items)
    assert any(i.startswith("gate|lvs on bias_ref|no verdict") for i in items)


def test_all_passing_verdicts_leave_no_gate_row(tmp_path):
    _all_pass(tmp_path)
    assert not [i for i in _items(tmp_path) if i.startswith("gate|")]


def test_a_failed_gate_is_listed(tmp_path):
    _all_pass(tmp_path)
    _write(tmp_path, "swing", "cml_latch", False)
    assert [i for i in _items(tmp_path) if i.startswith("gate|")] == ["gate|swing on cml_latch|failed: x"]


@pytest.mark.parametrize("case, listed", [("dcbias_high_one_corner", True), ("dcbias_low_one_corner", True),
                                          ("dcbias_edge_within", False)])
def test_bias_spread_from_the_real_gate_is_listed_when_past(tmp_path, monkeypatch, case, listed):
    """The dcbias gate itself writes the verdict that the unmet list reads (fixtures just past the
    10 % spread at one corner, high and low, and one just within)."""
    _all_pass(tmp_path)
    (tmp_path / "verdicts" / "dcbias" / "bias_ref.json").unlink()
    monkeypatch.setenv("LODE_VERDICTS", str(tmp_path / "verdicts"))
    dcbias.main(["--report", str(SIM_CASES / f"{case}.json"), "--stated", str(SIM_CASES / "bias_stated_500.yaml")])
    rows = [i for i in _items(tmp_path) if "bias_ref_spread_pct_max" in i]
    assert bool(rows) is listed
    if listed:
        assert "measured 10.01 %" in rows[0] and HEAD in rows[0]


def test_a_verdict_of_another_commit_is_stale(tmp_path):
    _all_pass(tmp_path)
    _write(tmp_path, "function", "cml_latch", True, commit="0" * 40)
    assert [i for i in _items(tmp_path) if i.startswith("gate|")] == [
        f"gate|function on cml_latch|failed: stale: made at commit {'0' * 40}, checkout is {HEAD}"]


def test_a_verdict_of_the_pre_layout_view_does_not_count(tmp_path):
    _all_pass(tmp_path)
    _write(tmp_path, "swing", "cml_latch", True, view="pre")
    assert any(i.startswith("gate|swing on cml_latch|failed: judged the 'pre' view") for i in _items(tmp_path))


@pytest.mark.parametrize("power, listed", [(2.51, True), (2.49, False)])
def test_latch_power_just_past_the_figure_is_listed(tmp_path, power, listed):
    _all_pass(tmp_path, power=power)
    assert any("cml_latch_power_mw_max" in i for i in _items(tmp_path)) is listed


def test_faults_without_a_patch_are_listed(tmp_path):
    items = "\n".join(_items(tmp_path))
    for f in config.spec()["faults"]:
        has_patch = (unmet.FAULTS_DIR / f["gate"] / f"{f['id']}.patch").is_file()
        if f["id"] != "input_garbled":
            assert (f"fault|{f['id']} " in items) is (not has_patch), f["id"]


def test_unreadable_verdict_is_listed(tmp_path):
    _all_pass(tmp_path)
    (tmp_path / "verdicts" / "drc" / "cml_latch.json").write_text('{"gate": "drc", "ce')
    assert any("unreadable" in i or "drc on cml_latch" in i for i in _items(tmp_path))


def test_the_list_prints_and_exits_zero(tmp_path, capsys):
    assert unmet.main(["--build", str(tmp_path)]) == 0
    assert "UNMET LIST" in capsys.readouterr().out
