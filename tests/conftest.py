"""Test-suite settings shared by every test module."""
from __future__ import annotations

import os
import tempfile

# Gates run by the tests (on fixtures, copies and planted faults) record their verdicts here, never
# over the build's own verdicts, which the report and the unmet list read (lodeslice/verdict.py).
# One folder per process: each pytest-xdist worker imports this file itself and gets its own (the
# workers inherit the controller's environment, so a folder set there would be shared, and a gate
# run of one worker would clear another's verdicts while it runs).
os.environ["LODE_VERDICTS"] = tempfile.mkdtemp(prefix=f"lode-verdicts-{os.environ.get('PYTEST_XDIST_WORKER', 'main')}-")
