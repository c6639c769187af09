"""Column DC gate (lodeslice/gates/coldc.py): its verdict on committed report fixtures just past
each limit, one latch at one corner failing while the rest pass, and missing or truncated inputs."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from lodeslice.gates import coldc
from lodeslice.gates.swing import stated

CASES = Path(__file__).resolve().parent / "cases" / "coldc"
GOOD = json.loads((CASES / "good.json").read_text())
SE_MIN = stated()["se_min_mv"]


def _run(tmp_path: Path, rep: dict | str) -> int:
    p = tmp_path / "coldc.json"
    p.write_text(rep if isinstance(rep, str) else json.dumps(rep))
    return coldc.main(["--report", str(p), "--build", str(tmp_path)])


def _with(corner: str, inst: str, diff_mv: float) -> dict:
    rep = copy.deepcopy(GOOD)
    rep["corners"][corner]["diff_v"][inst] = diff_mv / 1e3
    return rep


def test_good_report_passes(tmp_path):
    assert _run(tmp_path, GOOD) == 0


@pytest.mark.parametrize("corner", coldc.CORNERS)
@pytest.mark.parametrize("inst", list(coldc.LATCHES))
def test_one_latch_just_below_the_stated_swing_fails_the_rest_pass(tmp_path, corner, inst):
    sign = 1 if coldc.LATCHES[inst] else -1
    rep = _with(corner, inst, sign * (SE_MIN - 0.1))
    fails, _ = coldc.judge(rep, SE_MIN)
    assert len(fails) == 1 and corner in fails[0] and inst in fails[0]
    assert _run(tmp_path, rep) == 1
    assert coldc.judge(_with(corner, inst, sign * (SE_MIN + 0.1)), SE_MIN)[0] == []


@pytest.mark.parametrize("inst", list(coldc.LATCHES))
def test_a_latch_with_the_wrong_sign_fails(tmp_path, inst):
    sign = 1 if coldc.LATCHES[inst] else -1
    rep = _with("typ", inst, -sign * 300.0)
    fails, _ = coldc.judge(rep, SE_MIN)
    assert len(fails) == 1 and "wrong sign" in fails[0]
    assert _run(tmp_path, rep) == 1


def test_outputs_exchanged_in_both_latches_fail(tmp_path):
    rep = copy.deepcopy(GOOD)
    for c in rep["corners"].values():
        c["diff_v"] = {k: -v for k, v in c["diff_v"].items()}
    assert len(coldc.judge(rep, SE_MIN)[0]) == 2 * len(coldc.CORNERS)


def test_a_missing_corner_fails(tmp_path):
    rep = copy.deepcopy(GOOD)
    del rep["corners"]["slow"]
    assert _run(tmp_path, rep) == 1


def test_removed_report_fails(tmp_path):
    assert coldc.main(["--report", str(tmp_path / "absent.json"), "--build", str(tmp_path)]) == 1


def test_truncated_report_fails(tmp_path):
    text = (CASES / "good.json").read_text()
    assert _run(tmp_path, text[: len(text) // 2]) == 1


def test_missing_extracted_netlist_fails(tmp_path):
    """Simulating without the column's extracted netlist fails, never passes or skips."""
    assert coldc.main(["--build", str(tmp_path)]) == 1
