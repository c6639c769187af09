"""Array DC gate (lodeslice/gates/coldc.py): its verdict on committed report fixtures just past
each limit, one instance at one corner failing while the rest pass, the divide runs (one extra
output edge, an amplitude just below the floor, at one corner while the other passes), and a
removed or truncated extracted netlist of the array (its input), which fails the full run."""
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
OBS = coldc.observe(ARRAY)
SE = {n: stated(cells.get(c))["se_min_mv"] for n, c in coldc.instances(ARRAY).items() if n in OBS}


def _with(corner: str, inst: str, diff_mv: float) -> dict:
    rep = copy.deepcopy(GOOD)
    rep["corners"][corner]["diff_v"][inst] = diff_mv / 1e3
    return rep


def test_good_report_passes():
    assert coldc.judge(GOOD, SE) == ([], coldc.judge(GOOD, SE)[1])
    assert GOOD["observe"] == OBS, "the fixture observes the instances the array's cell.yaml names"
    assert GOOD["d"] == coldc.drive(ARRAY)


def _sign(inst: str) -> int:
    """The sign the observation wants, or the fixture's own for a stored state (any)."""
    if OBS[inst] == "any":
        return 1 if GOOD["corners"]["typ"]["diff_v"][inst] > 0 else -1
    return 1 if OBS[inst] == "1" else -1


@pytest.mark.parametrize("corner", coldc.CORNERS)
@pytest.mark.parametrize("inst", sorted(OBS))
def test_one_instance_just_below_the_stated_swing_fails_the_rest_pass(corner, inst):
    sign = _sign(inst)
    fails, _ = coldc.judge(_with(corner, inst, sign * (SE[inst] - 0.1)), SE)
    assert len(fails) == 1 and corner in fails[0] and inst in fails[0]
    assert coldc.judge(_with(corner, inst, sign * (SE[inst] + 0.1)), SE)[0] == []


@pytest.mark.parametrize("inst", sorted(i for i in OBS if OBS[i] != "any"))
def test_an_instance_with_the_wrong_sign_fails(inst):
    fails, _ = coldc.judge(_with("typ", inst, -_sign(inst) * 300.0), SE)
    assert len(fails) == 1 and "wrong sign" in fails[0]


def test_a_stored_state_passes_either_sign_but_not_zero():
    inst = next(i for i in OBS if OBS[i] == "any")
    for v in (300.0, -300.0):
        assert coldc.judge(_with("typ", inst, v), SE)[0] == []
    fails, _ = coldc.judge(_with("typ", inst, 0.0), SE)
    assert len(fails) == 1 and inst in fails[0]


def test_outputs_exchanged_in_every_fixed_instance_fail():
    rep = copy.deepcopy(GOOD)
    for c in rep["corners"].values():
        c["diff_v"] = {k: -v for k, v in c["diff_v"].items()}
    fixed = [i for i in OBS if OBS[i] != "any"]
    assert len(coldc.judge(rep, SE)[0]) == len(fixed) * len(coldc.CORNERS)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("what", ["extra_edge", "amplitude"])
def test_divide_run_just_past_a_limit_at_one_corner_fails(corner, what):
    rep = copy.deepcopy(GOOD)
    m = rep["divide"]["corners"][corner]
    floor = rep["divide"]["settings"]["amplitude_floor_mv"]
    if what == "extra_edge":
        m["out_crossings"] += 1
    else:
        m["amplitude_v"] = (floor - 0.1) / 1e3
    fails, _ = coldc.judge(rep, SE)
    assert len(fails) == 1 and corner in fails[0] and "divide" in fails[0]
    if what == "amplitude":
        m["amplitude_v"] = (floor + 0.1) / 1e3
        assert coldc.judge(rep, SE)[0] == []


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
