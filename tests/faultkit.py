"""Planted faults: copy the project, apply one deliberate-bug patch to the copy, run a gate there.

A planted fault (lode-slice specification, section 11) is a patch file under
``tests/faults/<gate>/<id>.patch`` whose first lines say it is a deliberate test bug. It is never
applied to the project itself: ``project_copy`` makes a copy of the tracked and untracked
(not ignored) files, and ``apply_patch`` patches that copy. A patch that does not apply cleanly is
an error, never a silent pass.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
FAULTS = REPO / "tests" / "faults"
CASES = REPO / "tests" / "cases"
BANNER = "deliberate test bug"


def project_files() -> list[str]:
    out = subprocess.run(
        ["git", "ls-files", "--cached", "--others", "--exclude-standard"],
        cwd=REPO, check=True, capture_output=True, text=True).stdout
    return [f for f in out.splitlines() if f and (REPO / f).is_file()]


def project_copy(dest: Path) -> Path:
    """Copy the project's source files (not build output, not the venv) to ``dest``."""
    dest = Path(dest)
    for rel in project_files():
        target = dest / rel
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / rel, target)
    # the copy shares the project's venv (read only), never its build folder
    if (REPO / ".venv").exists() and not (dest / ".venv").exists():
        os.symlink(REPO / ".venv", dest / ".venv")
    return dest


def fault_patch(gate: str, fault_id: str) -> Path:
    p = FAULTS / gate / f"{fault_id}.patch"
    if not p.is_file():
        raise FileNotFoundError(f"planted fault {gate}/{fault_id}: no patch at {p}")
    head = "\n".join(p.read_text().splitlines()[:3]).lower()
    if BANNER not in head:
        raise ValueError(f"{p}: its first lines must say it is a {BANNER}")
    return p


def apply_patch(copy: Path, patch: Path) -> None:
    """Apply ``patch`` to the copy; a patch that fails to apply raises."""
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                       cwd=copy, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"patch {patch.name} did not apply:\n{r.stdout}\n{r.stderr}")


def faulted_copy(tmp: Path, gate: str, fault_id: str) -> Path:
    copy = project_copy(Path(tmp) / "proj")
    apply_patch(copy, fault_patch(gate, fault_id))
    return copy


def run_in(copy: Path, args: list[str]) -> subprocess.CompletedProcess:
    """Run a command in the copy with its own build folder."""
    env = dict(os.environ, LODE_BUILD=str(Path(copy) / "build"), PYTHONPATH=str(copy))
    return subprocess.run(args, cwd=copy, env=env, capture_output=True, text=True)


# ---- helpers shared by the gates' tests ---------------------------------------------------------

def gate_env(root: Path) -> dict:
    """Environment for a gate run in ``root`` (the project or a copy), with its own build folder."""
    return dict(os.environ, PYTHONPATH=str(root), LODE_BUILD=str(Path(root) / "build"))


def read_verdict(out: Path) -> dict:
    p = Path(out) / "verdict.json"
    assert p.is_file(), f"the gate wrote no verdict in {out}"
    import json
    return json.loads(p.read_text())


def cut_mid_line(src: Path, dst: Path, marker: str | None = None) -> None:
    """Copy ``src`` to ``dst`` cut in the middle of a line: the line holding ``marker`` (the last
    such), or the line at the middle of the file."""
    text = Path(src).read_text()
    if marker is not None:
        cut = text.rindex(marker) + len(marker) // 2
    else:
        cut = len(text) // 2
        while text[cut - 1] == "\n" or text[cut] == "\n":
            cut += 1
    Path(dst).write_text(text[:cut])
    assert not Path(dst).read_text().endswith("\n")


def makefile_vars(*names: str) -> dict[str, list[str]]:
    """The words of each named variable of the main Makefile (CELLS, ARRAYS, ...)."""
    import re
    text = (REPO / "Makefile").read_text()
    out = {}
    for name in names:
        m = re.search(rf"^{name}\s*:?=\s*(.*)$", text, re.M)
        assert m, f"the Makefile defines no {name}"
        out[name] = m.group(1).split("#")[0].split()
    return out


def build_gds(root: Path) -> subprocess.CompletedProcess:
    """Build every layout of the project (or copy) at ``root`` into its build/gds."""
    import sys
    out = Path(root) / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    return run_in(root, [sys.executable, "-m", "lodeslice.layout", "--out", str(out)])
