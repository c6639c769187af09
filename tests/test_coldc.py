"""Array DC gate (lodeslice/gates/coldc.py): its verdict on committed report fixtures just past
each limit, one instance at one corner failing while the rest pass, and a removed or truncated
extracted netlist of the array (its input), which fails the full run."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from lodeslice import cells
from lodeslice.gates import coldc
from lodeslice.gates.swing import stated

CASES = Path(__file__).resolve().parent / "cases" / "coldc"
GOOD = json.loads((CASES / "good.json").read_text())
ARRAY = cells.get("column")
DRIVE = coldc.drive(ARRAY)
SE = {n: stated(cells.get(c))["se_min_mv"] for n, c in coldc.instances(ARRAY).items() if n in DRIVE}


def _with(corner: str, inst: str, diff_mv: float) -> dict:
    rep = copy.deepcopy(GOOD)
    rep["corners"][corner]["diff_v"][inst] = diff_mv / 1e3
    return rep


def test_good_report_passes():
    assert coldc.judge(GOOD, SE) == ([], coldc.judge(GOOD, SE)[1])
    assert sorted(GOOD["d"]) == sorted(DRIVE), "the fixture drives the instances the array's cell.yaml names"


@pytest.mark.parametrize("corner", coldc.CORNERS)
@pytest.mark.parametrize("inst", sorted(DRIVE))
def test_one_instance_just_below_the_stated_swing_fails_the_rest_pass(corner, inst):
    sign = 1 if DRIVE[inst] else -1
    fails, _ = coldc.judge(_with(corner, inst, sign * (SE[inst] - 0.1)), SE)
    assert len(fails) == 1 and corner in fails[0] and inst in fails[0]
    assert coldc.judge(_with(corner, inst, sign * (SE[inst] + 0.1)), SE)[0] == []


@pytest.mark.parametrize("inst", sorted(DRIVE))
def test_an_instance_with_the_wrong_sign_fails(inst):
    sign = 1 if DRIVE[inst] else -1
    fails, _ = coldc.judge(_with("typ", inst, -sign * 300.0), SE)
    assert len(fails) == 1 and "wrong sign" in fails[0]


def test_outputs_exchanged_in_every_instance_fail():
    rep = copy.deepcopy(GOOD)
    for c in rep["corners"].values():
        c["diff_v"] = {k: -v for k, v in c["diff_v"].items()}
    assert len(coldc.judge(rep, SE)[0]) == len(DRIVE) * len(coldc.CORNERS)


def test_a_missing_corner_fails():
    rep = copy.deepcopy(GOOD)
    del rep["corners"]["slow"]
    with pytest.raises(Exception):
        coldc.judge(rep, SE)


def _netlist_case(tmp_path: Path, how: str, record_property) -> None:
    record_property("fault", f"input_garbled:coldc:{how}")
    from lodeslice import config
    src = config.BUILD / "pex" / "column" / "column.pex.spice"
    assert src.is_file(), f"the sign-off's extracted array {src} is missing (run `make signoff` first)"
    d = tmp_path / "pex" / "column"
    d.mkdir(parents=True)
    if how == "truncated":
        text = src.read_text()
        (d / "column.pex.spice").write_text(text[: len(text) // 2])
    v = tmp_path / "verdicts"
    assert coldc.main(["--cell", "column", "--build", str(tmp_path)]) == 1
    got = json.loads((v / "coldc" / "column.json").read_text())
    assert got["pass"] is False


def test_removed_netlist_fails(tmp_path, record_property, monkeypatch):
    monkeypatch.setenv("LODE_VERDICTS", str(tmp_path / "verdicts"))
    _netlist_case(tmp_path, "removed", record_property)


def test_truncated_netlist_fails(tmp_path, record_property, monkeypatch):
    monkeypatch.setenv("LODE_VERDICTS", str(tmp_path / "verdicts"))
    _netlist_case(tmp_path, "truncated", record_property)
