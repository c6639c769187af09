"""Layout generators of the lode-slice slices and arrays (lode-slice specification, sections 2
and 6). Each cell is a gdsfactory cell with a ``template`` path parameter, in a module of its own
name; ``GENERATORS`` below is the one place where they are registered (a new cell adds one line);
``CELLS`` maps names to generators; ``python -m lodeslice.layout --out DIR`` writes DIR/<cell>.gds.

The generators (and gdsfactory with ihp-gdsfactory, slow to import) load on first use, so that
``lodeslice.layout.frame`` (the template's frame) stays light."""
from __future__ import annotations

import importlib

# the registry: one line per generator (module lodeslice.layout.<name>, function <name>)
GENERATORS = (
    "bias_ref",
    "cml_latch",
    "cml_buf",
    "cml_div2",
    "column",
    "capture_ff",
    "tap_row",
)

__all__ = ["CELLS", "GENERATORS", *GENERATORS]


def _load() -> dict:
    mods = {n: importlib.import_module(f"lodeslice.layout.{n}") for n in GENERATORS}
    cells = {n: getattr(m, n) for n, m in mods.items()}
    globals().update(cells)           # the package's names are the cells, not their modules
    globals()["CELLS"] = cells
    return cells


def __getattr__(name: str):
    if name in GENERATORS or name == "CELLS":
        cells = _load()
        return cells if name == "CELLS" else cells[name]
    raise AttributeError(name)
