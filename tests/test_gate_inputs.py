"""Inputs of the simulation gates that live in the project rather than in the build: the headroom
gate's CDL, the function gate's Verilog model and the benches' settings file, the swing gate's cell
description. Each removed, then truncated mid-line, in a copy of the project, must make its gate
fail; the unmodified copy passes, its verdict recorded as a full run bound to that file's hash.

The gates judge the simulation reports of the real build (``$(BUILD)/sim/pex/<cell>/``, made by
the sign-off), copied into the copy's own build folder; the gates run in their only mode, the full
one (no switch points them at another report)."""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

import faultkit
from lodeslice import config

CASES = [
    ("headroom", "cml_latch", "cells/cml_latch/cml_latch.cdl", "op"),
    ("headroom", "bias_ref", "cells/bias_ref/bias_ref.cdl", "op"),
    ("function", "cml_latch", "lodeslice/sim/bench.yaml", "tran"),
    ("function", "cml_latch", "cells/cml_latch/cml_latch.v", "tran"),
    ("swing", "cml_latch", "cells/cml_latch/cell.yaml", "tran"),
]


def _report(cell: str, kind: str) -> Path:
    return config.BUILD / "sim" / "pex" / cell / f"{kind}.json"


def _reports(cell: str, kind: str) -> list[tuple[str, str]]:
    """(cell, kind) of every report the gate reads: the headroom gate also reads the function
    transient that holds the cell's devices (its own, or its probe's), for their peaks."""
    out = [(cell, kind)]
    if kind == "op":
        from lodeslice.gates import headroom
        out.append((headroom.tran_cell(cell), "tran"))
    return out


def _copy(base, cell: str, kind: str) -> Path:
    copy = faultkit.project_copy(base.mktemp("inp") / "proj")
    for c, k in _reports(cell, kind):
        rep = _report(c, k)
        assert rep.is_file(), f"run the sign-off first: the build has no report {rep}"
        dst = copy / "build" / "sim" / "pex" / c / f"{k}.json"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(rep, dst)
    return copy


def _gate(copy: Path, gate: str, cell: str):
    env = dict(faultkit.gate_env(copy), LODE_VERDICTS=str(copy / "verdicts"))
    import subprocess
    return subprocess.run([sys.executable, "-m", f"lodeslice.gates.{gate}", "--cell", cell], cwd=copy,
                          env=env, capture_output=True, text=True)


def _recorded(copy: Path, gate: str, cell: str) -> dict:
    p = copy / "verdicts" / gate / f"{cell}.json"
    assert p.is_file(), f"the gate recorded no verdict {p}"
    return json.loads(p.read_text())


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory


@pytest.fixture(scope="module")
def unmodified(base):
    """Each case's gate on an unmodified copy: (exit, output, recorded verdict)."""
    out = {}
    for gate, cell, _, kind in CASES:
        if (gate, cell) in out:
            continue
        copy = _copy(base, cell, kind)
        r = _gate(copy, gate, cell)
        out[(gate, cell)] = (r.returncode, r.stdout + r.stderr, _recorded(copy, gate, cell), copy)
    return out


@pytest.mark.parametrize("gate, cell, rel, kind", CASES)
def test_unmodified_copy_passes(unmodified, gate, cell, rel, kind):
    code, text, rec, copy = unmodified[(gate, cell)]
    assert code == 0, text
    assert rec["pass"] is True and rec["mode"] == "full"
    # bound to the file: the copy's, or the project's that the simulation report names (the
    # report was made in the project and carries the hashes of what it read)
    bound = [f for f in rec["inputs"] if f == rel or f.endswith("/" + rel)]
    assert bound, f"the verdict is not bound to {rel}: inputs {sorted(rec['inputs'])}"


def _undecided(unmodified, gate, cell):
    code, text, _, _ = unmodified[(gate, cell)]
    assert code == 0, f"undecided: the unmodified copy fails the {gate} gate too:\n{text[-1500:]}"


@pytest.mark.parametrize("gate, cell, rel, kind", CASES)
def test_removed_input_fails(base, unmodified, gate, cell, rel, kind):
    _undecided(unmodified, gate, cell)
    copy = _copy(base, cell, kind)
    (copy / rel).unlink()
    r = _gate(copy, gate, cell)
    assert r.returncode != 0, r.stdout
    assert _recorded(copy, gate, cell)["pass"] is False


@pytest.mark.parametrize("gate, cell, rel, kind", CASES)
def test_truncated_input_fails(base, unmodified, gate, cell, rel, kind):
    _undecided(unmodified, gate, cell)
    copy = _copy(base, cell, kind)
    p = copy / rel
    text = p.read_text()
    cut = text.index("\n", len(text) // 2) - 3
    p.write_text(text[:cut])
    r = _gate(copy, gate, cell)
    assert r.returncode != 0, r.stdout
    assert _recorded(copy, gate, cell)["pass"] is False
