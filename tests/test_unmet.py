"""The unmet list (lodeslice/unmet.py): it names every unbuilt cell, fault and figure of the
specification, never counts a missing verdict as met, lists a figure just past its limit, and reads
the planted faults from the results of the test run (JUnit XML), listing every one whose test did
not run or did not pass."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from lodeslice import cells, config, unmet, verdict

HEAD = verdict.head_commit()
SIM_CASES = Path(__file__).resolve().parent / "cases" / "sim"


def _write(build: Path, gate: str, cell: str, passed: bool, commit: str = HEAD, **extra) -> None:
    p = build / "verdicts" / gate / f"{cell}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    inp = build / "input.txt"
    inp.write_text("an input\n")
    body = {"gate": gate, "cell": cell, "pass": passed, "summary": "x", "mode": "full",
            "inputs": verdict.hashes([inp]), "run": {"command": "c", "git_commit": commit, "date": "d"}}
    body.update(extra)
    p.write_text(json.dumps(body))


def _all_pass(build: Path, spread: float = 2.0, power: float = 1.0) -> None:
    for c in cells.all_cells():
        for g in unmet.gates_of(c):
            _write(build, g, c.name, True)
    _write(build, "dcbias", "bias_ref", True, spread_pct=spread)
    m = build / "measure" / "cml_latch.json"
    m.parent.mkdir(parents=True, exist_ok=True)
    m.write_text(json.dumps({"rows": [{"corner": "typ", "power_mw": power}], "run": {}}))


def _items(build: Path, results: Path | None = None) -> list[str]:
    return [f"{k}|{i}|{w}" for k, i, w in unmet.rows(build, results)]


def gate_rows(build: Path) -> list[str]:
    return [i for i in _items(build) if i.startswith("gate|")]


def test_every_unbuilt_cell_is_listed(tmp_path):
    items = "\n".join(_items(tmp_path))
    built = set(cells.names())
    for c in config.spec()["cells"]:
        assert (f"cell|{c['name']} " in items) is (c["name"] not in built)


def test_a_missing_verdict_is_listed_never_met(tmp_path):
    items = _items(tmp_path)
    assert any(i.startswith("gate|drc on cml_latch|no verdict") for i in items)
    assert any(i.startswith("gate|lvs on bias_ref|no verdict") for i in items)


def test_all_passing_verdicts_leave_no_gate_row(tmp_path):
    if "+dirty" in verdict.run_info()["git_commit"]:
        pytest.fail("undecided: the work tree differs from its commit, so no verdict is sign-off")
    _all_pass(tmp_path)
    assert gate_rows(tmp_path) == []


def test_a_failed_gate_is_listed(tmp_path):
    _all_pass(tmp_path)
    _write(tmp_path, "swing", "cml_latch", False)
    assert "gate|swing on cml_latch|failed: x" in gate_rows(tmp_path)


@pytest.mark.parametrize("change, why", [
    ({"git_commit": "0" * 40}, "stale: made at commit"),
    ({"git_commit": HEAD + "+dirty"}, "work tree that differed"),
    ({"mode": "parse-only"}, "not a full run"),
    ({"view": "pre"}, "judged the 'pre' view"),
    ({"inputs": {}}, "no input hashes"),
])
def test_a_verdict_that_is_not_sign_off_is_listed(tmp_path, change, why):
    _all_pass(tmp_path)
    extra = {k: v for k, v in change.items() if k != "git_commit"}
    _write(tmp_path, "function", "cml_latch", True, commit=change.get("git_commit", HEAD), **extra)
    rows = [i for i in gate_rows(tmp_path) if i.startswith("gate|function on cml_latch")]
    assert len(rows) == 1 and why in rows[0], rows


def test_a_changed_input_makes_a_verdict_stale(tmp_path):
    _all_pass(tmp_path)
    (tmp_path / "input.txt").write_text("changed\n")
    assert any("changed since the verdict" in i for i in gate_rows(tmp_path))


@pytest.mark.parametrize("case, listed", [("dcbias_high_one_corner", True), ("dcbias_low_one_corner", True),
                                          ("dcbias_edge_within", False)])
def test_bias_spread_from_the_real_gate_is_listed_when_past(tmp_path, case, listed):
    """The dcbias gate itself writes the verdict that the unmet list reads (fixtures just past the
    10 % spread at one corner, high and low, and one just within)."""
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import gatekit
    gatekit.lay(tmp_path, "op", "bias_ref", SIM_CASES / f"{case}.json")
    gatekit.run_gate("dcbias", "bias_ref", tmp_path)
    rows = [i for i in _items(tmp_path) if "bias_ref_spread_pct_max" in i]
    if listed:
        assert any("measured 10.01 %" in r for r in rows), rows
    else:
        assert not any("measured" in r for r in rows), rows


@pytest.mark.parametrize("power, listed", [(2.51, True), (2.49, False)])
def test_latch_power_just_past_the_figure_is_listed(tmp_path, power, listed):
    _all_pass(tmp_path, power=power)
    assert any("cml_latch_power_mw_max" in i and "measured" in i for i in _items(tmp_path)) is listed


def test_every_figure_of_the_specification_is_read():
    assert not [r for r in unmet.figure_rows(Path("/nonexistent"), {}) if "does not read yet" in r[2]]
    for k in ("div8_cml_input_ghz", "div8_column_input_ghz"):
        assert any(k in r[1] for r in unmet.figure_rows(Path("/nonexistent"), {}))


# ---- planted faults from the test results ------------------------------------------------------
def _junit(path: Path, cases: dict[str, str]) -> Path:
    """A JUnit XML file with one test case per fault key, of the given outcome."""
    body = []
    for i, (key, outcome) in enumerate(cases.items()):
        inner = {"passed": "", "failed": "<failure message='x'/>", "skipped": "<skipped/>",
                 "error": "<error message='x'/>"}[outcome]
        body.append(f"<testcase classname='t' name='c{i}'><properties><property name='fault' value='{key}'/>"
                    f"</properties>{inner}</testcase>")
    path.write_text("<testsuites><testsuite name='pytest'>" + "".join(body) + "</testsuite></testsuites>")
    return path


def _expected_keys() -> list[str]:
    keys = []
    for r in unmet.fault_table():
        f = next(x for x in config.spec()["faults"] if x["id"] == r["fault"])
        if r.get("applies") and f["gate"] in unmet.GATES_BUILT and r.get("how") != "gate_not_built":
            keys.append(f"{r['fault']}:{r['cell']}")
    for g in unmet.GATES_BUILT:
        keys += [f"input_garbled:{g}:removed", f"input_garbled:{g}:truncated"]
    return keys


def test_faults_all_caught_leave_only_unbuilt_gates(tmp_path):
    res = _junit(tmp_path / "r.xml", {k: "passed" for k in _expected_keys()})
    rows = [i for i in _items(tmp_path, res) if i.startswith("fault|")]
    assert rows and all("not built" in r for r in rows), rows


@pytest.mark.parametrize("outcome", ["failed", "skipped", "error", "absent"])
def test_one_fault_whose_test_did_not_pass_is_listed(tmp_path, outcome):
    keys = _expected_keys()
    one = keys[0]
    cases = {k: "passed" for k in keys}
    if outcome == "absent":
        del cases[one]
    else:
        cases[one] = outcome
    rows = [i for i in _items(tmp_path, _junit(tmp_path / "r.xml", cases))
            if i.startswith("fault|") and "not built" not in i]
    assert len(rows) == 1, rows
    assert ("did not run" if outcome == "absent" else "did not pass") in rows[0]


def test_missing_or_truncated_results_list_every_fault(tmp_path):
    rows = [i for i in _items(tmp_path, tmp_path / "none.xml") if i.startswith("fault|")]
    assert sum("no test results" in r for r in rows) == len(_expected_keys())
    res = _junit(tmp_path / "r.xml", {k: "passed" for k in _expected_keys()})
    res.write_text(res.read_text()[:200])
    rows = [i for i in _items(tmp_path, res) if i.startswith("fault|")]
    assert sum("no test results" in r for r in rows) == len(_expected_keys())


def test_unreadable_verdict_is_listed(tmp_path):
    _all_pass(tmp_path)
    (tmp_path / "verdicts" / "drc" / "cml_latch.json").write_text('{"gate": "drc", "ce')
    assert any("unreadable" in i or "drc on cml_latch" in i for i in _items(tmp_path))


def test_the_list_prints_and_exits_zero(tmp_path, capsys):
    assert unmet.main(["--build", str(tmp_path)]) == 0
    assert "UNMET LIST" in capsys.readouterr().out


def test_finds_are_listed(tmp_path):
    """Every fault of reports/finds.yaml is a row; the committed file is read as it is."""
    p = tmp_path / "finds.yaml"
    p.write_text("finds:\n  - {what: a fault, status: not mended because}\n  - {what: another, status: why}\n")
    assert unmet.find_rows(p) == [("find", "a fault", "not mended because"), ("find", "another", "why")]
    rows = unmet.find_rows()
    assert rows and all(k == "find" for k, _, _ in rows)
    assert not [w for _, i, w in rows if "cannot be read" in w or "without both" in w or "has no list" in w]


@pytest.mark.parametrize("text, why", [(None, "cannot be read"), ("finds: [", "cannot be read"),
                                       ("other: 1\n", "has no list"), ("finds:\n  - {what: x}\n", "without both")])
def test_finds_missing_or_garbled_is_a_row(tmp_path, text, why):
    p = tmp_path / "finds.yaml"
    if text is not None:
        p.write_text(text)
    rows = unmet.find_rows(p)
    assert len(rows) == 1 and why in rows[0][2], rows
