"""Function gate (lodeslice/gates/function.py): the extracted cml_latch against its Verilog model,
judged on committed report fixtures (tests/cases/sim/tran_pass.json: a run of the extracted
netlists) and on the model itself."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config
from lodeslice.gates import function
from lodeslice.sim import bench, verilog

CASES = Path(__file__).parent / "cases" / "sim"
PASS = CASES / "tran_pass.json"


def rep():
    return json.loads(PASS.read_text())


def cli(*args):
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.function", *map(str, args)],
                          cwd=config.REPO, capture_output=True, text=True)


def test_fixture_passes():
    fails, lines = function.judge(rep())
    assert fails == [], fails
    assert any("64/64 agree" in l for l in lines)
    assert cli("--report", PASS).returncode == 0


def test_missing_report_fails(tmp_path):
    r = cli("--report", tmp_path / "none.json")
    assert r.returncode == 1 and "missing report" in r.stdout


def test_truncated_report_fails(tmp_path):
    text = PASS.read_text()
    p = tmp_path / "cut.json"
    p.write_text(text[: text.index('"vqb"', len(text) // 2) + 9])      # mid-line
    r = cli("--report", p)
    assert r.returncode == 1 and "not valid JSON" in r.stdout


def test_missing_corner_fails():
    r = rep()
    del r["corners"]["slow"]
    fails, _ = function.judge(r)
    assert any("slow" in f for f in fails)


def test_missing_sample_fails():
    r = rep()
    r["corners"]["typ"]["samples"].pop()
    fails, _ = function.judge(r)
    assert any("63 samples" in f for f in fails)


def _set_vdiff(r, corner, k, vdiff):
    s = r["corners"][corner]["samples"][k]
    s["vq"] = s["vqb"] + vdiff


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_sample_just_undecided_at_one_corner_fails(corner, level):
    """|Q-QB| just below the decision threshold at one sample (a 1, then a 0) of one corner fails;
    just above it passes."""
    thr = bench.settings()["function"]["decide_min_v"]
    assert function.judge(rep())[0] == []
    smp = rep()["corners"][corner]["samples"]
    k = next(i for i, s in enumerate(smp) if (s["vq"] > s["vqb"]) == bool(level))
    sign = 1 if level else -1
    r = rep()
    _set_vdiff(r, corner, k, sign * (thr - 1e-4))
    fails, _ = function.judge(r)
    assert len(fails) == 1 and f"{corner} sample {k}" in fails[0] and "undecided" in fails[0]
    r = rep()
    _set_vdiff(r, corner, k, sign * (thr + 1e-4))            # just inside: decided and correct
    assert function.judge(r)[0] == []


@pytest.mark.parametrize("corner,k", [("typ", 2), ("slow", 3)])
def test_one_wrong_bit_at_one_corner_fails(corner, k):
    r = rep()
    s = r["corners"][corner]["samples"][k]
    s["vq"], s["vqb"] = s["vqb"], s["vq"]
    fails, _ = function.judge(r)
    assert len(fails) == 1 and f"{corner} sample {k}" in fails[0]


def test_stale_report_fails():
    r = rep()
    r["sequence"]["value"] = "0" + r["sequence"]["value"][1:]
    assert any("stale" in f for f in function.judge(r)[0])
    r = rep()
    r["timing_s"]["clock_period"] *= 2
    assert any("stale" in f for f in function.judge(r)[0])


# ---- the Verilog model -------------------------------------------------------------------------
def test_model_follows_while_transparent_and_holds_while_not(tmp_path):
    bits = bench.sequence(1, 64)
    tm = bench.timing()
    exp = verilog.expected(bits, tm, tmp_path)
    for k in range(64):
        if k % 2 == 0:
            assert exp[k] == bits[k]                 # transparent: Q = D
        else:
            assert exp[k] == bits[k - 1]             # holding: the bit captured at the falling edge
    assert any(exp[k] != bits[k] for k in range(1, 64, 2))    # hold is exercised


def test_broken_model_fails(tmp_path):
    m = tmp_path / "m.v"
    m.write_text((config.CELLS_DIR / "cml_latch" / "cml_latch.v").read_text().replace(
        "else if (!ck_off)", "else if (1'b1)"))     # never holds: x while the clock is low
    with pytest.raises(verilog.ModelError):
        verilog.expected(bench.sequence(1, 64), bench.timing(), tmp_path / "run", m)
    m.write_text("module cml_latch(D); inpu D; endmodule\n")
    with pytest.raises(verilog.ModelError, match="iverilog"):
        verilog.expected(bench.sequence(1, 64), bench.timing(), tmp_path / "run2", m)


def test_model_missing_fails(tmp_path):
    r = cli("--report", PASS, "--model", tmp_path / "none.v")
    assert r.returncode == 1 and "missing Verilog model" in r.stdout


def test_transparent_model_fails_the_gate(tmp_path):
    """A model that is always transparent disagrees with the extracted latch at the hold samples."""
    m = tmp_path / "m.v"
    m.write_text((config.CELLS_DIR / "cml_latch" / "cml_latch.v").read_text().replace(
        "if (ck_on)", "if (ck_on || ck_off)"))
    r = cli("--report", PASS, "--model", m)
    assert r.returncode == 1 and "hold" in r.stdout


def test_truncated_model_fails(tmp_path):
    text = (config.CELLS_DIR / "cml_latch" / "cml_latch.v").read_text()
    m = tmp_path / "m.v"
    m.write_text(text[: text.index("always @*") + 12])                # cut mid-line
    r = cli("--report", PASS, "--model", m)
    assert r.returncode == 1 and "iverilog failed" in r.stdout
