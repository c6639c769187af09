"""Shared pieces of the DRC and LVS gates (lode-slice specification, section 6).

A gate never passes by default: every reader here raises ``GateError`` on a missing file, an
unreadable or truncated one, a missing section or a line it does not understand, and the gate
turns that into a failed verdict. Nothing here reads the kit tool's exit code as a verdict.
"""
from __future__ import annotations

import json
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from lodeslice import config


class GateError(RuntimeError):
    """An input or report that the gate could not read or did not understand."""


# ---- files ------------------------------------------------------------------------------------

def read_text(path: Path, what: str) -> str:
    """The whole text of ``path``; a missing, empty or undecodable file is a GateError."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"missing {what}: {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise GateError(f"unreadable {what}: {path}: {exc}") from exc
    if not text.strip():
        raise GateError(f"empty {what}: {path}")
    return text


def sha256(path: Path) -> str:
    from lodeslice.verdict import sha256 as _sha256     # one hash for the gates and the verdicts
    return _sha256(Path(path))


def fresh_dir(path: Path) -> Path:
    """An empty folder at ``path``: a stale report of an earlier run is never read."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


# ---- layout -----------------------------------------------------------------------------------

def read_layout(gds: Path, top: str):
    """(klayout.db Layout, its cell ``top``) of the GDS; a missing or unreadable file or a top cell
    that is not in it raises GateError."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise GateError(f"missing GDS: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # klayout raises RuntimeError on a truncated or garbled stream
        raise GateError(f"unreadable GDS {gds}: {exc}") from exc
    cell = ly.cell(top)
    if cell is None:
        raise GateError(f"top cell '{top}' is not in {gds} (cells: "
                        f"{sorted(c.name for c in ly.each_cell())[:20]})")
    return ly, cell


def check_layout(gds: Path, top: str) -> dict:
    """Read the GDS with klayout.db and check that ``top`` is a cell of it with shapes.

    Returns a summary (top cells, shape count of ``top``); raises GateError on a missing or
    unreadable file, a top cell that is not in it, or a top cell without any shape (a check on
    an empty cell would pass without checking anything)."""
    ly, cell = read_layout(gds, top)
    shapes = 0
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            shapes += 1
            it.next()
    if shapes == 0:
        raise GateError(f"top cell '{top}' of {gds} has no shapes")
    return {"top_cells": sorted(c.name for c in ly.top_cells()), "shapes": shapes,
            "dbu_um": ly.dbu}


# ---- netlists ---------------------------------------------------------------------------------

def _cdl_statements(text: str) -> list[str]:
    """CDL/SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise GateError("a continuation line '+' before any statement")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def cdl_ports(cdl: Path, cell: str) -> list[str]:
    """The ports of ``.SUBCKT cell`` in the hand-written CDL, in order.

    A missing file, no or a repeated ``.SUBCKT cell``, no matching ``.ENDS`` (a truncated file),
    a repeated port or no port at all raise GateError."""
    text = read_text(cdl, "CDL")
    found: list[str] | None = None
    open_cell: str | None = None
    ended = False
    for s in _cdl_statements(text):
        f = s.split()
        key = f[0].upper()
        if key == ".SUBCKT":
            if len(f) < 2:
                raise GateError(f"{cdl}: a .SUBCKT line without a name: '{s}'")
            if open_cell is not None:
                raise GateError(f"{cdl}: .SUBCKT {f[1]} opens inside .SUBCKT {open_cell}")
            open_cell = f[1]
            if f[1].lower() == cell.lower():
                if found is not None:
                    raise GateError(f"{cdl}: .SUBCKT {cell} appears twice")
                found = [p for p in f[2:] if "=" not in p]
        elif key == ".ENDS":
            if open_cell is None:
                raise GateError(f"{cdl}: .ENDS without .SUBCKT")
            if len(f) > 1 and f[1].lower() != open_cell.lower():
                raise GateError(f"{cdl}: .ENDS {f[1]} closes .SUBCKT {open_cell}")
            if open_cell.lower() == cell.lower():
                ended = True
            open_cell = None
    if found is None:
        raise GateError(f"{cdl}: no .SUBCKT {cell}")
    if not ended:
        raise GateError(f"{cdl}: .SUBCKT {cell} has no .ENDS (truncated?)")
    if open_cell is not None:
        raise GateError(f"{cdl}: .SUBCKT {open_cell} has no .ENDS (truncated?)")
    if not found:
        raise GateError(f"{cdl}: .SUBCKT {cell} has no ports")
    if len({p.upper() for p in found}) != len(found):
        raise GateError(f"{cdl}: .SUBCKT {cell} repeats a port: {found}")
    return found


_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)


def cdl_files(cdl: Path) -> list[Path]:
    """The CDL and every file it ``.INCLUDE``s, recursively (a relative path is read from the
    including file's folder), each once, in the order first met: the files a gate that reads
    this CDL depends on. A file that is missing or unreadable is listed and not followed (the
    gate that reads it fails on it; its missing hash fails the verdict)."""
    out: list[Path] = []

    def walk(p: Path) -> None:
        p = Path(p).resolve() if Path(p).exists() else Path(p)
        if p in out:
            return
        out.append(p)
        try:
            text = p.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError):
            return
        for m in _INCLUDE.finditer(text):
            inc = Path(m.group(1).strip("'\""))
            walk(inc if inc.is_absolute() else p.parent / inc)

    walk(Path(cdl))
    return out


_MODULE = re.compile(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", re.S)


def verilog_ports(v: Path, cell: str) -> list[str]:
    """The port list of ``module cell (...)`` in the cell's Verilog model, in order: the
    positional interface that benches and parents instantiate (the port-order reference).

    Only the non-ANSI header form ``module name (a, b, c);`` and the ANSI form with directions
    are read; anything else, a missing ``endmodule`` or a repeated port raises GateError."""
    text = read_text(v, "Verilog model")
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = [m for m in _MODULE.finditer(text) if m.group(1) == cell]
    if not mods:
        raise GateError(f"{v}: no complete 'module {cell} (...);' header")
    if len(mods) > 1:
        raise GateError(f"{v}: module {cell} appears twice")
    if not re.search(r"\bendmodule\b", text[mods[0].end():]):
        raise GateError(f"{v}: module {cell} has no endmodule (truncated?)")
    ports: list[str] = []
    for item in mods[0].group(2).split(","):
        words = item.replace("\n", " ").split()
        if not words:
            raise GateError(f"{v}: empty entry in the port list of module {cell}")
        name = words[-1]
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise GateError(f"{v}: port list entry '{item.strip()}' of module {cell} not understood")
        ports.append(name)
    if len(set(ports)) != len(ports):
        raise GateError(f"{v}: module {cell} repeats a port: {ports}")
    return ports


# ---- running the kit's decks ------------------------------------------------------------------

def kit_tool(kind: str) -> Path:
    """The kit's run_drc.py or run_lvs.py (lode-slice specification, section 1)."""
    rel = config.spec()["tools"][kind]
    p = config.kit_dir() / rel
    if not p.is_file():
        raise GateError(f"the kit's {kind} runner is missing: {p}")
    return p


def run_tool(cmd: list[str], cwd: Path, out_file: Path) -> int:
    """Run ``cmd`` with its stdout and stderr into ``out_file``; return its exit code.

    The exit code is recorded, never taken as a verdict."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(config.pdk_root()))
    if shutil.which("klayout", path=env.get("PATH")) is None:
        raise GateError("the kit's decks need 'klayout' on PATH; it is not there")
    with open(out_file, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    return r.returncode


def command_text(cmd: list[str]) -> str:
    return " ".join(shlex.quote(c) for c in cmd)


# ---- verdicts ---------------------------------------------------------------------------------

def write_verdict(out: Path, verdict: dict) -> Path:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    p = out / "verdict.json"
    tmp = out / "verdict.json.tmp"
    tmp.write_text(json.dumps(verdict, indent=2, sort_keys=False) + "\n")
    tmp.replace(p)
    return p


def clear_verdict(out: Path) -> None:
    """Remove an earlier run's verdict before anything else, so that a crash of this run can
    never leave an old 'pass' behind."""
    p = Path(out) / "verdict.json"
    if p.exists() or p.is_symlink():
        p.unlink()


def guarded(gate: str, cell: str, out: Path, fn, inputs) -> int:
    """Run ``fn() -> verdict`` and finish; an unexpected exception is a failed verdict too.

    ``inputs``: the files the gate reads (design files, netlists, the reference model); their
    hashes bind the recorded verdict to them (lodeslice/verdict.py). A verdict that names its own
    ``inputs`` (for instance files found only while it ran) adds them."""
    from lodeslice import verdict as verdicts
    clear_verdict(out)
    verdicts.path(gate, cell).unlink(missing_ok=True)   # an old recorded pass never outlives this run
    try:
        verdict = fn()
    except Exception as exc:  # a crash of the gate itself is never a pass
        import traceback
        verdict = {"gate": gate, "cell": cell, "pass": False, "errors": None,
                   "reasons": [f"the gate crashed: {type(exc).__name__}: {exc}"],
                   "traceback": traceback.format_exc()}
    return finish(verdict, out, inputs)


def finish(verdict: dict, out: Path, inputs) -> int:
    """Write the verdict to ``out``/verdict.json and record it (lodeslice/verdict.py) with the
    hashes of ``inputs`` (and of the verdict's own ``inputs`` list, if any), print a one-line
    summary and return the exit code. Only full runs exist: every verdict is recorded."""
    from lodeslice import verdict as verdicts     # the unmet list's and the report's copy
    files = [str(Path(p)) for p in (inputs or [])]
    files += [str(Path(p)) for p in verdict.get("inputs", []) if str(Path(p)) not in files]
    verdict["inputs"] = verdicts.hashes(files)
    for what in ("gds", "cdl"):     # the hash the gate took when it read the file, against now
        at_start, f = verdict.get(f"{what}_sha256"), verdict.get(what)
        now = verdict["inputs"].get(verdicts.key(f)) if f else None
        if at_start and now and at_start != now and verdict["pass"]:
            verdict["pass"] = False
            verdict.setdefault("reasons", []).append(f"the {what} {f} changed while the gate ran")
    gone = sorted(f for f, h in verdict["inputs"].items() if h is None)
    if gone and verdict["pass"]:
        verdict["pass"] = False
        verdict.setdefault("reasons", []).append(f"input(s) missing: {gone}")
    if not files:
        verdict["pass"] = False
        verdict.setdefault("reasons", []).append("no input files named: the verdict is bound to nothing")
    write_verdict(out, verdict)
    verdicts.record(verdict["gate"], str(verdict.get("cell")), verdict["pass"],
                    "; ".join(verdict.get("reasons", [])) or "no finding", inputs=files,
                    errors=verdict.get("errors"))
    status = "PASS" if verdict["pass"] else "FAIL"
    line = f"{verdict['gate']} {verdict.get('cell')}: {status}"
    if verdict.get("errors") is not None:
        line += f" errors={verdict['errors']}"
    print(line)
    for r in verdict.get("reasons", []):
        print(f"  - {r}", file=sys.stderr if not verdict["pass"] else sys.stdout)
    return 0 if verdict["pass"] else 1


def runner_args_problems(cmd: list[str], tool: Path, want: list[str], runner: str, flags: dict,
                         valued: set, spec: str, also: list[str] = ()) -> list[str]:
    """What in the command line ``cmd`` of a kit runner differs from the specification's run: the
    kit decks' Python and the runner ``tool`` first, then exactly the arguments ``want``, each
    once, and ``also`` (arguments the caller judges itself), nothing else. ``flags``: the runner's
    switches that turn something off or on, each with what it does; ``valued``: its switches that
    take a value; ``runner`` and ``spec`` name the runner and the specification's run in the text."""
    from lodeslice import config
    probs: list[str] = []
    if cmd[:1] != [config.klayout_python()]:
        probs.append(f"the command line runs {cmd[:1]}, not the kit decks' Python {config.klayout_python()}")
    if cmd[1:2] != [str(tool)]:
        probs.append(f"the command line runs {cmd[1:2]}, not the kit's runner {tool}")
    args = cmd[2:]
    for a in args:
        if a in want or a in also:
            continue
        key = a.split("=", 1)[0]
        what = flags.get(key) or (f"a switch of {runner} with a value" if key in valued
                                  else f"not a switch of {runner} as written")
        probs.append(f"the command line has '{a}' ({what}), which the specification's run ({spec}) "
                     f"does not have")
    for w in want:
        n = args.count(w)
        if n != 1:
            probs.append(f"the command line has '{w}' {n} time(s), the specification's run once")
    return probs


# the kit decks' logs (KLayout's Ruby logger): a header line, then one
# '<time>: Memory Usage (<n>K) : <message>' per line
DECK_LOG_LINE = re.compile(r"^\d{4}-\d{2}-\d{2} \d{2}:\d{2}:\d{2} [+-]\d{4}: Memory Usage \(\d+K\) : (.*)$")
DECK_LOG_HEAD = re.compile(r"^# Logfile created on .* by logger\.rb/\S+$")


def deck_messages(log: Path, what: str) -> list[str]:
    """The messages of a kit deck's log; a line of another form raises GateError."""
    out = []
    for n, l in enumerate(read_text(log, what).splitlines(), 1):
        if n == 1 and DECK_LOG_HEAD.match(l):
            continue
        m = DECK_LOG_LINE.match(l)
        if not m:
            raise GateError(f"{what} ({log}), line {n} not understood: '{l.strip()[:200]}'")
        out.append(m.group(1).rstrip())
    return out


def switch_section(msgs: list[str], start: str, end: str, what: str, log: Path) -> tuple[int, int]:
    """(index of ``start``, index of the first ``end`` after it) in a deck log's messages: the
    section where the deck logs its switches. Either missing raises GateError."""
    try:
        i = msgs.index(start)
        return i, msgs.index(end, i)
    except ValueError:
        raise GateError(f"{what} ({log}) has no switch section ('{start}' .. '{end}'): "
                        f"what ran cannot be read") from None
