"""Fixtures name only files that the repository holds (the fresh-machine issue): a report copied
from a build named that build's netlists by absolute paths, which exist only where it ran, and a
checkout's own files by that checkout's folder. Every committed JSON under tests/ that records
``inputs`` ({name: sha256}) must name each by a relative name (lodeslice/verdict.py ``key``) of a
committed file whose content has the recorded hash; ``$(BUILD)/...`` and ``{CASES}/...`` are
placeholders that the tests fill in when they lay a fixture out.

The simulation gates bind their verdicts to the files a report names (lodeslice/sim/report.py
``report_inputs``): a named file that is missing, or whose content differs from the one the report
was made from, fails the gate, each tested here on a copy of a fixture laid into a build of the
test's own, for each gate that reads such a report (exit 1, the last line printed FAIL, the
recorded verdict a failure: the gate-exit issue)."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import config, verdict

REPO = config.REPO
SIM = REPO / "tests" / "cases" / "sim"
HEAD = REPO / "tests" / "cases" / "headroom"


def _committed_json() -> list[str]:
    out = subprocess.run(["git", "ls-files", "tests"], cwd=REPO, capture_output=True, text=True, check=True)
    files = [f for f in out.stdout.split() if f.endswith(".json")]
    assert files, "no committed JSON under tests/"
    return files


def _placeholder(name: str) -> bool:
    return name.startswith("$(") or name.startswith("{")


def test_every_fixture_names_committed_files_with_their_hashes():
    committed = set(subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True,
                                   check=True).stdout.split())
    bad, seen = [], 0
    for f in _committed_json():
        rec = json.loads((REPO / f).read_text()).get("inputs")
        if not isinstance(rec, dict):
            continue
        for name, h in rec.items():
            seen += 1
            if _placeholder(name):
                continue
            if Path(name).is_absolute():
                bad.append(f"{f}: absolute input {name}")
            elif name not in committed:
                bad.append(f"{f}: input {name} is not a committed file")
            elif h is None or verdict.sha256(REPO / name) != h:
                bad.append(f"{f}: input {name} differs from the content it was recorded with")
    assert seen > 50, f"only {seen} recorded inputs read: the walk found too little"
    assert bad == [], "\n".join(bad)


def _rebound(src: Path, dst_dir: Path) -> tuple[dict, Path]:
    """A copy of the fixture ``src`` whose first recorded netlist is a copy in ``dst_dir``."""
    rep = json.loads(src.read_text())
    name = next(n for n in rep["inputs"] if n.endswith(".pex.spice"))
    copy = dst_dir / Path(name).name
    dst_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(verdict.where(name), copy)
    rep["inputs"] = {(str(copy) if n == name else n): h for n, h in rep["inputs"].items()}
    return rep, copy


# (gate, cell, the report it reads that names the netlist, other reports it needs laid out)
GATES = [
    ("swing", "cml_latch", ("tran", SIM / "tran_pass.json"), []),
    ("function", "cml_latch", ("tran", SIM / "tran_pass.json"), []),
    ("measure", "cml_latch", ("tran", SIM / "tran_pass.json"),
     [("op", "cml_latch", HEAD / "op_pass.json"), ("op", "bias_ref", HEAD / "op_bias_ref.json")]),
    ("headroom", "cml_latch", ("tran", SIM / "tran_pass.json"), [("op", "cml_latch", HEAD / "op_pass.json")]),
    ("toggle", "cml_div2", ("toggle", REPO / "tests" / "cases" / "toggle" / "run.json"), []),
    ("function", "cml_div2", ("tran", SIM / "tran_div2.json"), []),
]


@pytest.mark.parametrize("how", ["control", "missing", "changed"])
@pytest.mark.parametrize("gate, cell, main, others", GATES, ids=[f"{g}-{c}-{m[0]}" for g, c, m, _ in GATES])
def test_a_named_netlist_missing_or_changed_fails_the_gate(tmp_path, gate, cell, main, others, how):
    build = tmp_path / "build"
    kind, src = main
    rep, netlist = _rebound(src, tmp_path / "netlists")
    for k, c, s in others:
        gatekit.lay(build, k, c, s)
    dst = gatekit.lay(build, kind, cell, src)
    dst.write_text(json.dumps(rep, indent=1) + "\n")
    if how == "missing":
        netlist.unlink()
    elif how == "changed":
        netlist.write_text(netlist.read_text() + "* one more comment line\n")
    r, v = gatekit.run_gate(gate, cell, build)
    last = (r.stdout.strip().splitlines() or [""])[-1]
    if how == "control":
        assert r.returncode == 0 and v["pass"] is True and "FAIL" not in last, r.stdout + r.stderr
        assert str(netlist) in v["inputs"]
        return
    assert r.returncode == 1, r.stdout + r.stderr
    assert v["pass"] is False and "FAIL" in last, (last, v.get("summary"))
    assert ("is missing" if how == "missing" else "changed since") in v["summary"], v["summary"]
