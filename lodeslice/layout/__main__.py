"""python -m lodeslice.layout --out DIR [--cell NAME ...] [--template PATH]

Writes DIR/<cell>.gds for each cell (default: all), top cell named <cell>, flattened, every
vertex on the 5 nm grid."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from lodeslice.config import ConfigError
from lodeslice.layout import GENERATORS
from lodeslice.layout.frame import frame


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.layout", description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, type=Path, help="output folder")
    ap.add_argument("--cell", action="append", default=None, help="cell name (repeatable); default all")
    ap.add_argument("--template", default=None, help="slice template (default template/slice.yaml)")
    a = ap.parse_args(argv)
    known = GENERATORS
    names = a.cell or list(known)
    bad = [n for n in names if n not in known]
    if bad:
        ap.error(f"unknown cell(s) {bad}; known: {list(known)}")
    try:
        frame(a.template)                 # a bad template fails here, before the heavy imports
        from lodeslice.layout import CELLS
        from lodeslice.layout.common import write_flat
        for n in names:
            p = write_flat(CELLS[n](template=a.template), n, a.out / f"{n}.gds")
            print(p)
    except ConfigError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
