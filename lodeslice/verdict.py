"""One verdict file per gate and cell, so that the unmet list reads every gate the same way.

``record`` writes ``$LODE_BUILD/verdicts/<gate>/<cell>.json`` with ``gate``, ``cell``, ``pass``,
``summary`` and the gate's own details. A gate records its verdict whatever it decided, a failure
to read its input included. ``$LODE_VERDICTS``, where set, names another folder: the test suite
sets it so that the gates it runs on planted faults never overwrite the build's verdicts.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

from lodeslice import config


def record(gate: str, cell: str, passed: bool, summary: str, **details) -> Path:
    base = Path(os.environ["LODE_VERDICTS"]) if os.environ.get("LODE_VERDICTS") else config.BUILD / "verdicts"
    out = base / gate / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = {"gate": gate, "cell": cell, "pass": bool(passed), "summary": summary, **details}
    out.write_text(json.dumps(body, indent=1, sort_keys=True, default=str) + "\n")
    return out
