"""Inputs of the simulation gates that live in the project rather than in the build: the headroom
gate's CDL and the benches' settings file. Each removed, then truncated mid-line, in a copy of the
project, must make its gate fail (the build's reports are read from the real build)."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

import faultkit
from lodeslice import config

OP = config.BUILD / "sim" / "pex" / "op.json"
TRAN = config.BUILD / "sim" / "pex" / "tran.json"

CASES = [
    ("headroom", "cells/cml_latch/cml_latch.cdl", ["--report", str(OP)]),
    ("headroom", "cells/bias_ref/bias_ref.cdl", ["--report", str(OP)]),
    ("function", "lodeslice/sim/bench.yaml", ["--report", str(TRAN)]),
    ("swing", "cells/cml_latch/stated.yaml", ["--report", str(TRAN)]),
]


def _gate(copy: Path, gate: str, args: list[str]):
    return faultkit.run_in(copy, [sys.executable, "-m", f"lodeslice.gates.{gate}", *args])


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    assert OP.is_file() and TRAN.is_file(), "run `make signoff` first: the build has no reports"
    return tmp_path_factory


@pytest.mark.parametrize("gate, rel, args", CASES)
def test_unmodified_copy_passes(base, gate, rel, args):
    copy = faultkit.project_copy(base.mktemp("inp") / "proj")
    r = _gate(copy, gate, args)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("gate, rel, args", CASES)
def test_removed_input_fails(base, gate, rel, args):
    copy = faultkit.project_copy(base.mktemp("inp") / "proj")
    (copy / rel).unlink()
    r = _gate(copy, gate, args)
    assert r.returncode != 0, r.stdout


@pytest.mark.parametrize("gate, rel, args", CASES)
def test_truncated_input_fails(base, gate, rel, args):
    copy = faultkit.project_copy(base.mktemp("inp") / "proj")
    p = copy / rel
    text = p.read_text()
    cut = text.index("\n", len(text) // 2) - 3
    p.write_text(text[:cut])
    r = _gate(copy, gate, args)
    assert r.returncode != 0, r.stdout
