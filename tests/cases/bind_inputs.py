"""Bind a report fixture to files that the repository holds.

    python tests/cases/bind_inputs.py [--copy-into DIR] FIXTURE.json ...

A report of a gate or a bench records the files it read in its top-level ``inputs`` ({name:
sha256}). A report copied from a build names that build's files by absolute paths, which exist only
on the machine and in the folder where it ran. This rewrites each such name to the repository's
name (relative to its root, lodeslice/verdict.py ``key``) of a committed file with the recorded
hash, in this order of preference: a file of the same name in the fixture's own case folder
(tests/cases/<case>/), then in tests/cases/sim/ (the snapshots of the simulation fixtures), then
under tests/, then anywhere in the repository. An input that no
committed file matches is copied from where the report names it (only when it is still there with
the recorded hash) into DIR, with ``--copy-into DIR``; DIR's new files must then be committed. Any
other input that cannot be matched is an error (exit 1): nothing is guessed and no hash is changed.
Names in the form ``$(BUILD)/...`` are left as they are (placeholders that the tests fill in).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


def sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def committed() -> dict[str, list[str]]:
    """{sha256: [repository names]} of every committed file."""
    names = subprocess.run(["git", "ls-files", "--cached"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.split()
    out: dict[str, list[str]] = {}
    for n in names:
        p = REPO / n
        if p.is_file():
            out.setdefault(sha(p), []).append(n)
    return out


def case_folder(fixture: Path) -> str:
    rel = fixture.resolve().relative_to(REPO).parts
    return "/".join(rel[:3]) + "/" if rel[:2] == ("tests", "cases") and len(rel) > 3 else "tests/"


def pick(name: str, h: str, fixture: Path, by_hash: dict[str, list[str]]) -> str | None:
    base = Path(name).name
    cands = by_hash.get(h, [])
    for prefix in (case_folder(fixture), "tests/cases/sim/", "tests/", ""):
        for c in sorted(cands):
            if c.startswith(prefix) and Path(c).name == base:
                return c
    return sorted(cands)[0] if cands else None


def bind(fixture: Path, copy_into: Path | None, by_hash: dict[str, list[str]]) -> list[str]:
    data = json.loads(fixture.read_text())
    rec = data.get("inputs")
    if not isinstance(rec, dict):
        return [f"{fixture}: no top-level inputs mapping"]
    errors, new = [], {}
    for name, h in rec.items():
        if name.startswith("$(") or not isinstance(h, str):
            new[name] = h
            if not isinstance(h, str):
                errors.append(f"{fixture}: input {name} was recorded missing")
            continue
        got = pick(name, h, fixture, by_hash)
        if got is None and copy_into is not None and Path(name).is_file() and sha(Path(name)) == h:
            dst = copy_into / Path(name).name
            if dst.exists() and sha(dst) != h:
                errors.append(f"{fixture}: {dst} exists with other content than {name}")
                continue
            copy_into.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(name, dst)
            got = dst.resolve().relative_to(REPO).as_posix()
            by_hash.setdefault(h, []).append(got)
        if got is None:
            errors.append(f"{fixture}: no committed file has the content of input {name}")
            continue
        new[got] = h
    if not errors:
        data["inputs"] = new
        fixture.write_text(json.dumps(data, indent=1) + "\n")
    return errors


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python tests/cases/bind_inputs.py")
    ap.add_argument("--copy-into", type=Path, default=None)
    ap.add_argument("fixtures", nargs="+", type=Path)
    a = ap.parse_args(argv)
    by_hash = committed()
    errors = []
    for f in a.fixtures:
        errors += bind(f, a.copy_into.resolve() if a.copy_into else None, by_hash)
    for e in errors:
        print("error:", e)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
