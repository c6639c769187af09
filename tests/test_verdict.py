"""Verdict files (lodeslice/verdict.py): a gate run from the command line never leaves an old pass
behind, and a crash is recorded as a failure with the run that made it."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

from lodeslice import config


def _run(args: list[str], verdicts: Path, **env) -> subprocess.CompletedProcess:
    e = dict(os.environ, LODE_VERDICTS=str(verdicts), PYTHONPATH=str(config.REPO), **env)
    return subprocess.run([sys.executable, "-m", *args], cwd=config.REPO, env=e, capture_output=True, text=True)


def test_a_crash_replaces_an_old_pass_with_a_failure(tmp_path):
    v = tmp_path / "verdicts"
    old = v / "coldc" / "column.json"
    old.parent.mkdir(parents=True)
    old.write_text(json.dumps({"gate": "coldc", "cell": "column", "pass": True, "summary": "old"}))
    r = _run(["lodeslice.gates.coldc", "--build", str(tmp_path / "b")], v, PDK_ROOT=str(tmp_path / "nokit"))
    assert r.returncode == 1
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
