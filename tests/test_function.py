"""Function gate (lodeslice/gates/function.py): a logic cell's extracted netlist against its
Verilog model, judged on a committed report (tests/cases/sim/tran_pass.json: a run of the
extracted cml_latch biased by the extracted bias_ref) and on the model itself; the gate's inputs
removed or cut mid-line in a build folder of the test's own."""
from __future__ import annotations

import dataclasses
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells
from lodeslice.gates import function
from lodeslice.sim import bench, kinds, verilog

CASES = Path(__file__).parent / "cases" / "sim"
PASS = CASES / "tran_pass.json"
LATCH = cells.get("cml_latch")


def rep():
    return json.loads(PASS.read_text())


def with_model(tmp_path: Path, text: str) -> cells.Cell:
    """The latch's description with its Verilog model replaced (a folder of the test's own)."""
    d = tmp_path / "cell"
    d.mkdir(exist_ok=True)
    (d / "cml_latch.v").write_text(text)
    return dataclasses.replace(LATCH, folder=d)


def test_fixture_passes():
    fails, lines = function.judge(rep(), LATCH)
    assert fails == [], fails
    assert sum("64/64 agree" in l for l in lines) == 2


def test_the_gate_passes_on_the_fixture_in_a_build(tmp_path):
    gatekit.lay(tmp_path, "tran", "cml_latch", PASS)
    r, v = gatekit.run_gate("function", "cml_latch", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert v["pass"] is True and v["mode"] == "full" and str(tmp_path / "sim") in " ".join(v["inputs"])


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.garbled_report_fails(tmp_path, "function", "cml_latch", "tran", PASS, how, record_property)


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_model_fails(tmp_path, how):
    text = LATCH.verilog.read_text()
    c = dataclasses.replace(LATCH, folder=tmp_path)
    if how == "truncated":
        (tmp_path / "cml_latch.v").write_text(text[: text.index("always @*") + 12])
    with pytest.raises(verilog.ModelError):
        function.judge(rep(), c)


def test_report_of_another_cell_fails():
    r = rep()
    r["cell"] = "bias_ref"
    assert any("report is of cell" in f for f in function.judge(r, LATCH)[0])


def test_missing_corner_fails():
    r = rep()
    del r["corners"]["slow"]
    fails, _ = function.judge(r, LATCH)
    assert any("slow" in f for f in fails)


def test_missing_sample_fails():
    r = rep()
    r["corners"]["typ"]["samples"].pop()
    fails, _ = function.judge(r, LATCH)
    assert any("63 samples" in f for f in fails)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_a_missing_output_change_fails(corner):
    """An expected output change without its crossing (recorded as missing by the run) fails."""
    r = rep()
    r["corners"][corner]["missing"] = [{"k": 5, "cause": "clock", "what": "no rising output crossing"}]
    fails, _ = function.judge(r, LATCH)
    assert len(fails) == 1 and corner in fails[0] and "bit 5" in fails[0]


def _set_vdiff(r, corner, k, vdiff):
    s = r["corners"][corner]["samples"][k]
    s["vq"] = s["vqb"] + vdiff


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_sample_just_undecided_at_one_corner_fails(corner, level):
    """|Q-QB| just below the decision threshold at one sample (a 1, then a 0) of one corner fails;
    just above it passes."""
    thr = bench.settings()["function"]["decide_min_v"]
    smp = rep()["corners"][corner]["samples"]
    k = next(i for i, s in enumerate(smp) if (s["vq"] > s["vqb"]) == bool(level))
    sign = 1 if level else -1
    r = rep()
    _set_vdiff(r, corner, k, sign * (thr - 1e-4))
    fails, _ = function.judge(r, LATCH)
    assert len(fails) == 1 and f"{corner} sample {k}" in fails[0] and "undecided" in fails[0]
    r = rep()
    _set_vdiff(r, corner, k, sign * (thr + 1e-4))            # just inside: decided and correct
    assert function.judge(r, LATCH)[0] == []


@pytest.mark.parametrize("corner,k", [("typ", 2), ("slow", 3)])
def test_one_wrong_bit_at_one_corner_fails(corner, k):
    r = rep()
    s = r["corners"][corner]["samples"][k]
    s["vq"], s["vqb"] = s["vqb"], s["vq"]
    fails, _ = function.judge(r, LATCH)
    assert len(fails) == 1 and f"{corner} sample {k}" in fails[0]


def test_stale_report_fails():
    r = rep()
    r["sequence"]["value"] = "0" + r["sequence"]["value"][1:]
    assert any("stale" in f for f in function.judge(r, LATCH)[0])
    r = rep()
    r["timing_s"]["clock_period"] *= 2
    assert any("stale" in f for f in function.judge(r, LATCH)[0])


# ---- the Verilog model -------------------------------------------------------------------------
def test_model_follows_while_transparent_and_holds_while_not(tmp_path):
    bits = bench.sequence(1, 64)
    tm = bench.timing()
    exp = verilog.expected(LATCH, bits, tm, tmp_path)
    for k in range(64):
        if k % 2 == 0:
            assert exp[k] == bits[k]                 # transparent: Q = D
        else:
            assert exp[k] == bits[k - 1]             # holding: the bit captured at the falling edge
    assert any(exp[k] != bits[k] for k in range(1, 64, 2))    # hold is exercised


def test_broken_model_fails(tmp_path):
    c = with_model(tmp_path, LATCH.verilog.read_text().replace("else if (!ck_off)", "else if (1'b1)"))
    with pytest.raises(verilog.ModelError):         # never holds: x while the clock is low
        verilog.expected(c, bench.sequence(1, 64), bench.timing(), tmp_path / "run")
    c = with_model(tmp_path, "module cml_latch(D); inpu D; endmodule\n")
    with pytest.raises(verilog.ModelError, match="iverilog"):
        verilog.expected(c, bench.sequence(1, 64), bench.timing(), tmp_path / "run2")


def test_transparent_model_fails_the_gate(tmp_path):
    """A model that is always transparent disagrees with the extracted latch at the hold samples."""
    c = with_model(tmp_path, LATCH.verilog.read_text().replace("if (ck_on)", "if (ck_on || ck_off)"))
    fails, _ = function.judge(rep(), c)
    assert any("never holds" in f for f in fails)
    assert any("typ sample 1: output 1, model 0" in f for f in fails)


# ---- the kinds' expected changes ----------------------------------------------------------------
def test_expected_changes_of_a_latch_and_a_buffer():
    tm = bench.timing()
    bits = [1, 1, 0, 1, 0, 0, 1]
    lat = kinds.expected_changes("latch", bits, tm)
    assert [(c.k, c.cause, c.sense) for c in lat] == [(0, "data", 1), (2, "data", -1), (3, "clock", 1),
                                                     (4, "data", -1), (6, "data", 1)]
    buf = kinds.expected_changes("buffer", bits, tm)
    assert [(c.k, c.cause) for c in buf] == [(0, "data"), (2, "data"), (3, "data"), (4, "data"), (6, "data")]
    with pytest.raises(kinds.KindError):
        kinds.expected_changes("nokind", bits, tm)


# ---- the divider: clock only, an unknown start, compared from the first output change on -------
DIV = cells.get("cml_div2")
DIV_PASS = CASES / "tran_div2.json"


def div_rep():
    return json.loads(DIV_PASS.read_text())


def _shift(rep: dict, corner: str, by: int) -> dict:
    """The corner's samples moved ``by`` places (the output changing one clock edge later, on the
    falling edge instead of the rising one)."""
    s = rep["corners"][corner]["samples"]
    vals = [(x["vq"], x["vqb"]) for x in s]
    for i, x in enumerate(s):
        j = min(max(i - by, 0), len(s) - 1)
        x["vq"], x["vqb"] = vals[j]
    return rep


def test_divider_fixture_passes():
    fails, lines = function.judge(div_rep(), DIV)
    assert fails == [], fails
    assert sum("model started at" in l for l in lines) == 2


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_divider_changing_on_the_other_clock_edge_fails(corner):
    fails, _ = function.judge(_shift(div_rep(), corner, 1), DIV)
    assert fails and all(f.startswith(corner) for f in fails)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_divider_either_start_state_passes(corner):
    """The same run with Q and QB exchanged (the other start state, the same ratio and edge)."""
    rep = div_rep()
    for x in rep["corners"][corner]["samples"]:
        x["vq"], x["vqb"] = x["vqb"], x["vq"]
    assert function.judge(rep, DIV)[0] == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_divider_dividing_by_4_fails(corner):
    rep = div_rep()
    s = rep["corners"][corner]["samples"]
    hi = dict(max(s, key=lambda x: x["vq"] - x["vqb"]))
    lo = dict(min(s, key=lambda x: x["vq"] - x["vqb"]))
    for k, x in enumerate(s):                      # 1 1 1 1 0 0 0 0 ...: one output period per 4 clocks
        src = hi if (k // 4) % 2 == 0 else lo
        x["vq"], x["vqb"] = src["vq"], src["vqb"]
    fails, _ = function.judge(rep, DIV)
    assert fails and any("model" in f for f in fails) and all(f.startswith(corner) for f in fails)


def test_divider_that_never_changes_fails():
    rep = div_rep()
    s = rep["corners"]["typ"]["samples"]
    for x in s:
        x["vq"], x["vqb"] = s[0]["vq"], s[0]["vqb"]
    fails, _ = function.judge(rep, DIV)
    assert any("never changes" in f for f in fails)


def test_divider_missing_output_change_fails():
    rep = div_rep()
    rep["corners"]["slow"]["missing"] = [{"k": 5, "cause": "clock", "what": "2 output crossings between ..."}]
    fails, _ = function.judge(rep, DIV)
    assert len(fails) == 1 and fails[0].startswith("slow")


def test_divider_extra_crossings_are_listed():
    """analyse_tran's interval count: one output crossing between two rising clock edges."""
    from lodeslice.sim import runs
    tm = bench.Timing(period=400e-12, edge=20e-12, sample_before=10e-12, bits=8)
    rises = [ch.t_in for ch in kinds.expected_changes("divider", [0] * 8, tm)]
    good = [(t + 15e-12, 1 if i % 2 else -1) for i, t in enumerate(rises)]
    assert runs.extra_crossings(good, rises, tm) == []
    extra = good + [(rises[1] + 100e-12, 1)]
    got = runs.extra_crossings(sorted(extra), rises, tm)
    assert len(got) == 1 and got[0]["k"] == 3 and "2 output crossings" in got[0]["what"]
    missing = [c for c in good if c[0] < rises[2] or c[0] > rises[3]]
    got = runs.extra_crossings(missing, rises, tm)
    assert len(got) == 1 and "0 output crossings" in got[0]["what"]


# ---- a row flip-flop: single-ended CMOS Q against the model, two samples per bit --------------
FF = cells.get("capture_ff")
FF_PASS = CASES / "tran_capture_ff.json"


def ff_rep():
    return json.loads(FF_PASS.read_text())


def test_row_ff_fixture_passes():
    fails, lines = function.judge(ff_rep(), FF)
    assert fails == [], fails
    assert sum("128/128 agree" in l for l in lines) == 2


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_row_ff_capturing_on_the_rising_edge_fails(corner):
    """Q one sample late (taken at the inactive edge instead of the active one) at one corner."""
    rep = ff_rep()
    s = rep["corners"][corner]["samples"]
    vals = [x["vq"] for x in s]
    for i, x in enumerate(s):
        x["vq"] = vals[max(i - 1, 0)]
    fails, _ = function.judge(rep, FF)
    assert fails and all(f.startswith(corner) for f in fails)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("frac, ok", [(0.79, False), (0.81, True)])
def test_row_ff_level_just_past_the_decision_threshold(corner, frac, ok):
    rep = ff_rep()
    cr = rep["corners"][corner]
    i = next(i for i, x in enumerate(cr["samples"]) if x["vq"] > cr["vdd_v"] / 2)
    cr["samples"][i]["vq"] = frac * cr["vdd_v"]
    fails, _ = function.judge(rep, FF)
    assert (fails == []) == ok, fails
    if not ok:
        assert len(fails) == 1 and "undecided" in fails[0] and fails[0].startswith(corner)


def test_row_ff_stale_period_fails():
    rep = ff_rep()
    rep["timing_s"]["clock_period"] *= 2
    assert "stale" in function.judge(rep, FF)[0][0]


def test_row_ff_wrong_active_edge_fails():
    rep = ff_rep()
    rep["timing_s"]["active_edge"] = "rising"
    assert "active edge" in function.judge(rep, FF)[0][0]


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_row_ff_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.lay(tmp_path, "tran", "capture_ff", FF_PASS, how)
    r, v = gatekit.run_gate("function", "capture_ff", tmp_path)
    assert r.returncode == 1 and v["pass"] is False
