"""Rewrite tests/faults/views/lef_pin_moved.patch from the committed cml_latch LEF (run by hand
after `make lef-write` when the layout has moved pin D):

    .venv/bin/python tests/cases/views/make_fault.py

The patch moves the first rectangle of pin D 1 um to the right, off the Metal2 shape labelled D.
"""
from __future__ import annotations

import difflib
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(REPO))
from lodeslice.views import lef, lefread  # noqa: E402

LEF = "cells/cml_latch/cml_latch.lef"
OUT = REPO / "tests" / "faults" / "views" / "lef_pin_moved.patch"
HEAD = """deliberate test bug: planted fault lef_pin_moved (lode-slice specification, section 11).
Moves the rectangle of cml_latch pin D 1 um to the right in the committed LEF, off the Metal2
shape labelled D in the GDS; the views gate must fail. Never applied to the project itself.
Written by tests/cases/views/make_fault.py.

"""


def main() -> int:
    text = (REPO / LEF).read_text()
    m = lefread.read(REPO / LEF)["cml_latch"]
    x1, y1, x2, y2 = m.pins["D"].ports[0].rects[0]
    old = f"        RECT {lef.fmt(x1)} {lef.fmt(y1)} {lef.fmt(x2)} {lef.fmt(y2)} ;\n"
    new = f"        RECT {lef.fmt(x1 + 1000)} {lef.fmt(y1)} {lef.fmt(x2 + 1000)} {lef.fmt(y2)} ;\n"
    i = text.index("  PIN D\n")
    j = text.index(old, i)
    moved = text[:j] + new + text[j + len(old):]
    diff = difflib.unified_diff(text.splitlines(keepends=True), moved.splitlines(keepends=True),
                                f"a/{LEF}", f"b/{LEF}", n=3)
    OUT.write_text(HEAD + "".join(diff))
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
