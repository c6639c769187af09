"""Verdict files (lodeslice/verdict.py): a gate run from the command line never leaves an old pass
behind, and a crash is recorded as a failure with the run that made it. A recorded verdict counts
as sign-off (``load_all``, ``not_signoff``) only when it was made by a full run, at the checkout's
commit on a clean work tree, with its inputs recorded and unchanged since."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config, verdict


def _run(args: list[str], verdicts: Path, **env) -> subprocess.CompletedProcess:
    e = dict(os.environ, LODE_VERDICTS=str(verdicts), PYTHONPATH=str(config.REPO), **env)
    return subprocess.run([sys.executable, "-m", *args], cwd=config.REPO, env=e, capture_output=True, text=True)


def test_a_crash_replaces_an_old_pass_with_a_failure(tmp_path):
    v = tmp_path / "verdicts"
    old = v / "coldc" / "column.json"
    old.parent.mkdir(parents=True)
    old.write_text(json.dumps({"gate": "coldc", "cell": "column", "pass": True, "summary": "old"}))
    r = _run(["lodeslice.gates.coldc", "--cell", "column", "--build", str(tmp_path / "b")], v,
             PDK_ROOT=str(tmp_path / "nokit"))
    assert r.returncode == 1, r.stdout + r.stderr
    got = json.loads(old.read_text())
    assert got["pass"] is False and got["summary"] != "old"
    assert got["run"]["command"].startswith("python -m lodeslice.gates.coldc")
    assert got["run"]["git_commit"] and got["run"]["date"]


def test_a_cell_without_a_verdict_after_the_run_is_a_failure(tmp_path):
    """The kit-copy gate asked for a cell whose GDS is missing records it as failed."""
    v = tmp_path / "verdicts"
    r = _run(["lodeslice.gates.kitcopy", "--cells", "cml_latch", "--gds-dir", str(tmp_path / "none"),
              "--out", str(tmp_path / "out")], v)
    assert r.returncode == 1
    assert json.loads((v / "kitcopy" / "cml_latch.json").read_text())["pass"] is False


# ---- what counts as sign-off -------------------------------------------------------------------

@pytest.fixture
def store(tmp_path, monkeypatch):
    """A verdict folder of its own and one input file."""
    monkeypatch.setenv("LODE_VERDICTS", str(tmp_path / "verdicts"))
    f = tmp_path / "in.gds"
    f.write_bytes(b"layout bytes\n")
    return tmp_path / "verdicts", f


def _record(inputs, *, mode="full", commit=None, passed=True, gate="drc", cell="x") -> None:
    head = verdict.head_commit()
    assert head != "unknown"
    run = {"command": "test", "date": "2026-01-01T00:00:00+00:00",
           "git_commit": head if commit is None else commit}
    verdict.record(gate, cell, passed, "made by the test", inputs=inputs, mode=mode, run=run)


def _loaded(base: Path, gate="drc", cell="x") -> dict:
    return verdict.load_all(base)[(gate, cell)]


def test_full_run_on_unchanged_inputs_at_head_is_signoff(store):
    base, f = store
    _record([f])
    v = _loaded(base)
    assert v["pass"] is True and v["summary"] == "made by the test"
    assert v["mode"] == "full" and v["inputs"] == {str(f.resolve()): verdict.sha256(f)}


def test_a_failure_stays_a_failure(store):
    base, f = store
    _record([f], passed=False)
    assert _loaded(base)["pass"] is False


@pytest.mark.parametrize("mode", ["parse-only", "check-only", "report", ""])
def test_another_mode_is_refused(store, mode):
    base, f = store
    _record([f], mode=mode)
    v = _loaded(base)
    assert v["pass"] is False and "not a full run" in v["summary"]


def test_a_verdict_without_a_mode_is_refused(store):
    base, f = store
    _record([f])
    p = base / "drc" / "x.json"
    d = json.loads(p.read_text())
    del d["mode"]
    p.write_text(json.dumps(d))
    assert _loaded(base)["pass"] is False


def test_a_dirty_work_tree_is_refused(store):
    base, f = store
    _record([f], commit=verdict.head_commit() + "+dirty")
    v = _loaded(base)
    assert v["pass"] is False and "work tree that differed" in v["summary"]


def test_another_commit_is_refused(store):
    base, f = store
    other = "0" * 40
    assert other != verdict.head_commit()
    _record([f], commit=other)
    v = _loaded(base)
    assert v["pass"] is False and "stale" in v["summary"]


def test_no_commit_is_refused(store):
    base, f = store
    _record([f], commit="")
    assert _loaded(base)["pass"] is False


def test_no_inputs_is_refused(store):
    base, _ = store
    _record([])
    v = _loaded(base)
    assert v["pass"] is False and "no input hashes" in v["summary"]


def test_a_missing_input_is_refused(store):
    base, f = store
    _record([f])
    f.unlink()
    v = _loaded(base)
    assert v["pass"] is False and "missing" in v["summary"]


def test_an_input_missing_at_record_time_is_a_failure(store):
    base, f = store
    gone = f.parent / "never.gds"
    _record([f, gone])
    raw = json.loads((base / "drc" / "x.json").read_text())
    assert raw["pass"] is False and raw["inputs"][str(gone.resolve())] is None
    assert _loaded(base)["pass"] is False


@pytest.mark.parametrize("how", ["one byte", "appended", "emptied"])
def test_a_changed_input_is_refused(store, how):
    base, f = store
    _record([f])
    data = f.read_bytes()
    f.write_bytes({"one byte": data[:-2] + b"X\n", "appended": data + b"\n", "emptied": b""}[how])
    v = _loaded(base)
    assert v["pass"] is False and "changed" in v["summary"]


def test_each_of_several_inputs_is_bound(store):
    base, f = store
    g = f.parent / "in.cdl"
    g.write_text(".SUBCKT x a\n.ENDS x\n")
    _record([f, g])
    assert _loaded(base)["pass"] is True
    g.write_text(".SUBCKT x a b\n.ENDS x\n")
    v = _loaded(base)
    assert v["pass"] is False and str(g.resolve()) in v["summary"]


def test_an_unreadable_verdict_is_a_failure(store):
    base, f = store
    _record([f])
    p = base / "drc" / "x.json"
    p.write_text(p.read_text()[:40])
    v = _loaded(base)
    assert v["pass"] is False and "unreadable" in v["summary"]


def test_not_signoff_with_an_explicit_head(store):
    """The same rules with the checkout's commit given (independent of this work tree)."""
    _, f = store
    h = verdict.hashes([f])
    v = {"gate": "drc", "cell": "x", "pass": True, "mode": "full", "inputs": h,
         "run": {"git_commit": "abc"}}
    assert verdict.not_signoff(v, "abc") is None
    assert "not a full run" in verdict.not_signoff(dict(v, mode="parse-only"), "abc")
    assert "differed" in verdict.not_signoff(dict(v, run={"git_commit": "abc+dirty"}), "abc")
    assert "stale" in verdict.not_signoff(v, "def")
    assert "no input hashes" in verdict.not_signoff(dict(v, inputs={}), "abc")
    assert "no input hashes" in verdict.not_signoff({k: x for k, x in v.items() if k != "inputs"}, "abc")
    assert "changed" in verdict.not_signoff(dict(v, inputs={str(f.resolve()): "0" * 64}), "abc")
    assert "missing" in verdict.not_signoff(dict(v, inputs={str(f.parent / "gone"): "0" * 64}), "abc")
    assert "missing" in verdict.not_signoff(dict(v, inputs={str(f.resolve()): None}), "abc")


def test_a_run_records_the_dirty_marker():
    """run_info keeps '+dirty' exactly when the tracked work tree differs from HEAD."""
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=config.REPO,
                           capture_output=True, text=True).stdout.strip() != ""
    c = verdict.run_info(["x"])["git_commit"]
    assert c.startswith(verdict.head_commit()) and c.endswith("+dirty") == dirty


# ---- how inputs are named: the same in every checkout --------------------------------------------

def test_a_repository_file_is_named_relative_to_the_root(tmp_path, monkeypatch):
    f = config.REPO / "cells" / "cml_latch" / "cml_latch.cdl"
    assert verdict.key(f) == "cells/cml_latch/cml_latch.cdl"
    monkeypatch.chdir(tmp_path)          # read back from another folder: the root, not the folder
    assert verdict.where("cells/cml_latch/cml_latch.cdl") == f
    assert verdict.hashes([f]) == {"cells/cml_latch/cml_latch.cdl": verdict.sha256(f)}


def test_a_build_or_outside_file_is_named_absolute(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "BUILD", config.REPO / "build")
    inside_build = config.REPO / "build" / "pex" / "x" / "x.pex.spice"
    assert verdict.key(inside_build) == str(inside_build)
    outside = tmp_path / "b" / "x.spice"
    assert verdict.key(outside) == str(outside.resolve())
    assert verdict.where(str(outside)) == outside


def test_stale_names_missing_and_changed_inputs(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("a\n")
    b.write_text("b\n")
    rec = verdict.hashes([a, b])
    assert verdict.stale(rec, "r") == []
    b.write_text("b changed\n")
    a.unlink()
    got = verdict.stale(rec, "r")
    assert len(got) == 2 and "missing" in got[0] and "changed" in got[1], got


# ---- exit code, printed line and recorded verdict agree ------------------------------------------

def test_run_gate_never_exits_0_over_a_recorded_failure(store, capsys):
    def main():
        verdict.record("swing", "x", False, "a failure the main did not return")
        return 0
    assert verdict.run_gate(main, "swing", ["x"]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].endswith("FAIL (recorded verdict a failure for x)")


def test_run_gate_passes_what_was_recorded_as_passed(store):
    _, f = store

    def main():
        verdict.record("swing", "x", True, "ok", inputs=[f])
        return 0
    assert verdict.run_gate(main, "swing", ["x"]) == 0


def test_record_prints_fail_when_an_input_is_missing(store, capsys):
    _, f = store
    f.unlink()
    verdict.record("swing", "x", True, "ok", inputs=[f])
    assert "FAIL swing x: input(s) missing" in capsys.readouterr().out
    assert json.loads(verdict.path("swing", "x").read_text())["pass"] is False


def test_report_prints_fail_when_an_input_is_missing(store, capsys):
    _, f = store
    f.unlink()
    assert verdict.report("swing", "x", [], ["a line"], "src", inputs=[f]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-1] == "swing gate on x (src): FAIL" and any("input(s) missing" in x for x in out)
    assert json.loads(verdict.path("swing", "x").read_text())["pass"] is False
