"""Run ngspice in batch mode, one thread, in the deck's own folder.

A run that crashes, exits non-zero, reports a convergence failure or leaves out an expected
output file raises ``SimError``; there is no partial success. Runs are limited by count (the
deck fixes its steps), never by seconds.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from lodeslice import config


class SimError(RuntimeError):
    """ngspice crashed, did not converge or left out an output."""


# messages with which ngspice says a run did not complete
_FAIL = [
    re.compile(p, re.I) for p in (
        r"temperature limiting function received nan", r"timestep too small", r"no convergence", r"iteration limit reached",
        r"simulation\(s\) aborted", r"run simulation\(s\) aborted", r"singular matrix",
        r"gmin stepping failed", r"source stepping failed", r"transient op failed",
        r"^error[: ]", r"fatal error", r"could not find", r"unknown subckt", r"unknown model",
        r"cannot open", r"can't find", r"no such vector", r"is not a valid", r"segmentation",
        r"too few parameters", r"unable to find definition",
    )
]
# lines that contain one of the words above but do not mean failure
_BENIGN = [re.compile(p, re.I) for p in (r"^note: ", r"warning: can't find the initialization file")]


@dataclass
class RunResult:
    folder: Path
    deck: Path
    log: Path
    seconds: float
    stdout: str


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice not found on PATH")
    return exe


def run_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = config.spec()["kit"]["name"]          # the shell's $PDK may name another kit
    env["PDK_ROOT"] = str(config.pdk_root())
    env["OMP_NUM_THREADS"] = "1"
    return env


# a failed first attempt at the operating point is excused only when a later stepping method
# reports that it completed (ngspice then goes on from the converged point)
_RECOVERED = re.compile(r"(true gmin stepping|source stepping|gmin stepping) completed", re.I)
_EXCUSABLE = [re.compile(p, re.I) for p in (
    r"^warning: dynamic gmin stepping failed$",
    r"^the temperature limiting function received nan\.?$",   # self-heating, during stepping only
)]


# a singular matrix met inside a stepping attempt (between ngspice's "Starting ... stepping" and
# that attempt's end) is excused on the same terms: only when a later stepping method completed
_STEP_START = re.compile(r"^note: starting (dynamic gmin|true gmin|gmin|source) stepping", re.I)
_STEP_END = re.compile(r"stepping (completed|failed)", re.I)
_IN_STEPPING = re.compile(r"^warning: singular matrix:", re.I)


def check_log(text: str, where: str) -> None:
    lines = [l.strip() for l in text.splitlines()]
    stepping = False
    for i, s in enumerate(lines):
        if _STEP_START.search(s):
            stepping = True
        elif _STEP_END.search(s):
            stepping = False
        if stepping and _IN_STEPPING.search(s):
            if any(_RECOVERED.search(l) for l in lines[i + 1:]):
                continue
            raise SimError(f"{where}: ngspice reports '{s}' during a stepping attempt and no stepping "
                           f"method recovered")
        if any(b.search(s) for b in _BENIGN):
            continue
        if any(x.search(s) for x in _EXCUSABLE):
            if any(_RECOVERED.search(l) for l in lines[i + 1:]):
                continue
            raise SimError(f"{where}: ngspice reports '{s}' and no stepping method recovered")
        for f in _FAIL:
            if f.search(s):
                raise SimError(f"{where}: ngspice reports '{s}'")


def run(deck: Path, outputs: list[str] | None = None) -> RunResult:
    """Run ``ngspice -b deck`` in the deck's folder; check its log and its output files."""
    deck = Path(deck)
    folder = deck.parent
    if not (folder / ".spiceinit").is_file():
        raise SimError(f"{folder}: no .spiceinit beside the deck")
    for o in outputs or []:
        p = folder / o
        if p.exists():
            p.unlink()  # a stale output never stands in for a fresh one
    log = folder / (deck.stem + ".log")
    t0 = time.monotonic()
    proc = subprocess.run([ngspice_exe(), "-b", deck.name], cwd=folder, env=run_env(),
                          capture_output=True, text=True)
    dt = time.monotonic() - t0
    text = proc.stdout + "\n" + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with {proc.returncode}; log {log}")
    check_log(text, str(deck))
    for o in outputs or []:
        p = folder / o
        if not p.is_file() or p.stat().st_size == 0:
            raise SimError(f"{deck}: expected output {o} missing or empty; log {log}")
    return RunResult(folder, deck, log, dt, text)
