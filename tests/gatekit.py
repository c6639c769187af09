"""Running a simulation gate from its command line on a build folder of a test's own, with one of
its inputs present, removed or cut mid-line: the gate reads its inputs from fixed places under
``$LODE_BUILD`` (no mode reads another file), so a test lays them out there."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def lay(build: Path, kind: str, cell: str, src: Path | None, how: str = "present") -> Path:
    """Put a report of ``kind`` (tran, op) for ``cell`` into build/sim/pex/<cell>/: a copy of
    ``src``, or nothing (``removed``), or ``src`` cut in the middle of a line (``truncated``)."""
    dst = Path(build) / "sim" / "pex" / cell / f"{kind}.json"
    dst.parent.mkdir(parents=True, exist_ok=True)
    if how == "removed":
        dst.unlink(missing_ok=True)
    elif how == "truncated":
        text = Path(src).read_text()
        cut = len(text) // 2
        while text[cut - 1] == "\n" or text[cut] == "\n":
            cut += 1
        dst.write_text(text[:cut])
    else:
        shutil.copy(src, dst)
    return dst


def run_gate(gate: str, cell: str, build: Path, *extra: str) -> tuple[subprocess.CompletedProcess, dict]:
    """Run ``python -m lodeslice.gates.<gate> --cell <cell>`` on ``build``; (process, verdict)."""
    v = Path(build) / "verdicts"
    env = dict(os.environ, LODE_BUILD=str(build), LODE_VERDICTS=str(v), PYTHONPATH=str(REPO))
    r = subprocess.run([sys.executable, "-m", f"lodeslice.gates.{gate}", "--cell", cell, *extra],
                       cwd=REPO, env=env, capture_output=True, text=True)
    p = v / gate / f"{cell}.json"
    return r, (json.loads(p.read_text()) if p.is_file() else {})


def garbled_report_fails(tmp_path: Path, gate: str, cell: str, kind: str, src: Path, how: str,
                         record_property) -> dict:
    """The gate on its report ``kind`` of ``cell`` removed or cut mid-line (``how``) in a build of
    the test's own: it must exit 1, record a failed verdict and say why. Records the test as the
    input_garbled case of the gate (the unmet list reads it)."""
    record_property("fault", f"input_garbled:{gate}:{how}")
    lay(tmp_path, kind, cell, src, how)
    r, v = run_gate(gate, cell, tmp_path)
    assert r.returncode == 1 and v["pass"] is False, r.stdout + r.stderr
    assert ("missing report" if how == "removed" else "not valid JSON") in v["summary"], v["summary"]
    return v
