"""The project's slices built by the layout generator (python -m lodeslice.layout) into one
temporary folder per test session, shared by the views and kit-copy tests. A generator failure
raises: a test that needs the real slices fails, never skips."""
from __future__ import annotations

import atexit
import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]


@functools.cache
def built(cells: tuple[str, ...]) -> Path:
    d = Path(tempfile.mkdtemp(prefix="lode_gds_"))
    atexit.register(shutil.rmtree, d, True)
    procs = {c: subprocess.Popen([sys.executable, "-m", "lodeslice.layout", "--out", str(d), "--cell", c],
                                 cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for c in cells}
    bad = []
    for c, p in procs.items():
        out, _ = p.communicate()
        if p.returncode != 0 or not (d / f"{c}.gds").is_file():
            bad.append(f"{c}: exit {p.returncode}\n{out}")
    if bad:
        raise RuntimeError("layout generator failed:\n" + "\n".join(bad))
    return d
