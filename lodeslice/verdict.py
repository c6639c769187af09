"""One verdict file per gate and cell, so that the unmet list and the report read every gate alike.

``record`` writes ``$LODE_BUILD/verdicts/<gate>/<cell>.json`` with ``gate``, ``cell``, ``pass``,
``summary``, the run (command, commit, date), the ``mode`` of the run, the SHA-256 of every input
file the gate read (``inputs``) and the gate's own details. ``$LODE_VERDICTS``, where set, names
another folder: the test suite sets it so that the gates it runs on fixtures and planted faults
never overwrite the build's verdicts.

A verdict is sign-off only when ``load_all`` finds all of these: mode ``full`` (the gate ran its
whole check; no mode that skips work exists in lodeslice/), made at the checkout's commit on a
work tree equal to it (no ``+dirty``), at least one input recorded, and every input file still
present with the recorded hash. Anything else is returned as failed, with the reason.

How an input is named (``key``): a file of the repository outside a build folder (a cell's CDL,
a test's fixture) by its path relative to the repository's root, so that a record reads the same in
every checkout and on every machine; any other file (the build's, the process kit's) by its
absolute path. ``where`` turns a recorded name back into the file; every reader of recorded inputs
goes through it, never through the current folder.

``run_gate`` is how a gate runs from the command line: it deletes the gate's earlier verdicts first,
so that a crash can never leave an old pass behind; any exception the gate did not handle becomes
a recorded failure; a cell left without a verdict after the run is recorded as failed; and the exit
code is never 0 while a verdict it recorded is a failure (the last line printed then says FAIL).
"""
from __future__ import annotations

import hashlib
import json
import os
import subprocess
import sys
import traceback
from datetime import datetime, timezone
from pathlib import Path
from typing import Callable

from lodeslice import config


def folder() -> Path:
    return Path(os.environ["LODE_VERDICTS"]) if os.environ.get("LODE_VERDICTS") else config.BUILD / "verdicts"


def path(gate: str, cell: str) -> Path:
    return folder() / gate / f"{cell}.json"


def run_info(argv: list[str] | None = None) -> dict:
    """Command, commit (with '+dirty' when the work tree differs from it) and date of this run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=config.REPO, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=config.REPO,
                               capture_output=True, text=True).stdout.strip() != ""
    except OSError:
        commit, dirty = "unknown", True
    if argv is None:
        spec = getattr(sys.modules.get("__main__"), "__spec__", None)
        argv = ["python", "-m", spec.name, *sys.argv[1:]] if spec else list(sys.argv)
    return {"command": " ".join(argv),
            "git_commit": commit + ("+dirty" if dirty else ""),
            "date": datetime.now(timezone.utc).isoformat(timespec="seconds")}


FULL = "full"


def sha256(p: Path) -> str:
    h = hashlib.sha256()
    with open(p, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def key(p) -> str:
    """The recorded name of an input file (module text): relative to the repository's root for a
    file of the repository outside the build folder (``$LODE_BUILD``, and the default build/),
    absolute otherwise."""
    p = Path(p).resolve()
    builds = (Path(config.BUILD).resolve(), config.REPO / "build")
    if p.is_relative_to(config.REPO) and not any(p.is_relative_to(b) for b in builds):
        return p.relative_to(config.REPO).as_posix()
    return str(p)


def where(name) -> Path:
    """The file a recorded input name stands for: a relative name lies in the repository."""
    p = Path(name)
    return p if p.is_absolute() else config.REPO / p


def hashes(inputs) -> dict[str, str | None]:
    """{recorded name (``key``): sha256, or None where the file is missing} of the given input
    files (paths as the gate opened them: absolute, or relative to the current folder)."""
    out: dict[str, str | None] = {}
    for p in inputs or []:
        p = Path(p).resolve()
        out[key(p)] = sha256(p) if p.is_file() else None
    return out


def missing(inputs) -> list[str]:
    """The recorded names of the given input files that are not there."""
    return sorted(k for k, v in hashes(inputs).items() if v is None)


def stale(recorded: dict | None, what: str) -> list[str]:
    """What is wrong with the inputs ``what`` (a report, a verdict) recorded with their hashes
    ({name: sha256}): a name whose file is missing now, or whose content differs from the one the
    report was made from. An empty list: every input is there, unchanged."""
    out = []
    for name, h in sorted((recorded or {}).items()):
        f = where(name)
        if h is None or not f.is_file():
            out.append(f"{what}: its input {name} is missing")
        elif sha256(f) != h:
            out.append(f"{what}: its input {name} changed since it was made (stale)")
    return out


def record(gate: str, cell: str, passed: bool, summary: str, *, inputs=(), mode: str = FULL,
           **details) -> Path:
    """Write one verdict. ``inputs``: the files the gate read (design files, netlists, reports);
    their hashes bind the verdict to them. A missing input makes the verdict a failure whatever
    ``passed`` says."""
    out = path(gate, cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    h = hashes(inputs)
    gone = sorted(k for k, v in h.items() if v is None)
    if gone and passed:
        passed, summary = False, f"input(s) missing at record time: {gone}; {summary}"
        print(f"FAIL {gate} {cell}: input(s) missing at record time: {gone}")
    body = {"gate": gate, "cell": cell, "pass": bool(passed), "summary": summary,
            "mode": mode, "inputs": h,
            "run": details.pop("run", None) or run_info(), **details}
    out.write_text(json.dumps(body, indent=1, sort_keys=True, default=str) + "\n")
    return out


def run_gate(main: Callable[[], int], gate: str, cells: list[str]) -> int:
    """Run a gate's ``main`` as its command line does (see the module text)."""
    for cell in cells:
        path(gate, cell).unlink(missing_ok=True)
    try:
        rc = main()
    except Exception as exc:  # noqa: BLE001 - any crash of a gate is its failure, recorded
        tb = traceback.format_exc(limit=3)
        print(f"FAIL {gate}: crashed: {type(exc).__name__}: {exc}\n{tb}", file=sys.stderr)
        for cell in cells:
            record(gate, cell, False, f"the gate crashed: {type(exc).__name__}: {exc}")
        return 1
    unrecorded = [c for c in cells if not path(gate, c).is_file()]
    for cell in unrecorded:
        record(gate, cell, False, "the gate ran but recorded no verdict for this cell")
    failed = []
    for cell in cells:
        try:
            ok = json.loads(path(gate, cell).read_text()).get("pass") is True
        except (OSError, ValueError, AttributeError):
            ok = False
        if not ok:
            failed.append(cell)
    if failed and rc == 0:
        # the recorded verdict rules: a gate never exits 0 over a failure it recorded
        print(f"{gate} gate: FAIL (recorded verdict a failure for {', '.join(failed)})")
        return 1
    return 1 if unrecorded else rc


def argv_cells(flag: str, default: list[str]) -> list[str]:
    """The cells named after ``flag`` on the command line (comma- or space-separated, up to the
    next option), or ``default``."""
    args = sys.argv[1:]
    if flag not in args:
        return list(default)
    out = []
    for a in args[args.index(flag) + 1:]:
        if a.startswith("--"):
            break
        out += [c for c in a.split(",") if c]
    return out


def head_commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=config.REPO, capture_output=True,
                              text=True).stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def not_signoff(v: dict, head: str | None = None) -> str | None:
    """Why a verdict read from disk is not a sign-off verdict, or None when it is (module text)."""
    head = head or head_commit()
    made = str((v.get("run") or {}).get("git_commit", ""))
    if v.get("mode") != FULL:
        return f"made in mode {v.get('mode')!r}, not a full run"
    if made.endswith("+dirty"):
        return f"made on a work tree that differed from commit {made.removesuffix('+dirty')[:12]}"
    if made != head:
        return f"stale: made at commit {made or 'unknown'}, checkout is {head}"
    if v.get("view", "pex") != "pex":
        return f"judged the '{v['view']}' view, not the extracted one"
    inputs = v.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        return "no input hashes recorded: not bound to its inputs"
    for f, h in sorted(inputs.items()):
        if h is None or not where(f).is_file():
            return f"input {f} missing"
        if sha256(where(f)) != h:
            return f"input {f} changed since the verdict was made"
    return None


def load_all(base: Path) -> dict[tuple[str, str], dict]:
    """Every verdict under ``base`` (a verdicts folder), keyed by (gate, cell). A verdict that cannot
    be read or is not sign-off (``not_signoff``) is returned as failed, with the reason in its
    summary."""
    head = head_commit()
    out: dict[tuple[str, str], dict] = {}
    for p in sorted(Path(base).glob("*/*.json")):
        try:
            v = json.loads(p.read_text())
            key = (str(v["gate"]), str(v["cell"]))
        except (ValueError, KeyError, TypeError) as exc:
            out[(p.parent.name, p.stem)] = {"pass": False, "summary": f"unreadable verdict {p}: {exc}"}
            continue
        why = not_signoff(v, head)
        if why:
            v = dict(v, **{"pass": False, "summary": why})
        out[key] = v
    return out


def report(gate: str, cell: str, fails: list[str], lines: list[str], source: str, *, inputs=(),
           **details) -> int:
    """Print a simulation gate's lines and failures and its one-line verdict, record it, and return
    its exit code (0 only without a failure). An input that is missing now is a failure here,
    before anything is printed, so that the line printed, the exit code and the record agree."""
    gone = missing(inputs)
    if gone:
        fails = [*fails, f"input(s) missing: {gone}"]
    for line in lines:
        print(line)
    for x in fails:
        print("FAIL", x)
    print(f"{gate} gate on {cell} ({source}):", "FAIL" if fails else "PASS")
    record(gate, cell, not fails, "; ".join(fails) or "; ".join(lines[-2:]), inputs=inputs, **details)
    return 1 if fails else 0
