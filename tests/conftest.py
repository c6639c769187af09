"""Test-suite settings shared by every test module."""
from __future__ import annotations

import os
import tempfile

# Gates run by the tests (on fixtures, copies and planted faults) record their verdicts here, never
# over the build's own verdicts, which the report and the unmet list read (lodeslice/verdict.py).
os.environ.setdefault("LODE_VERDICTS", tempfile.mkdtemp(prefix="lode-verdicts-"))
