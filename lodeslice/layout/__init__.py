"""Layout generators of the lode-slice slices and the column array (lode-slice specification,
sections 2 and 6). Each cell is a gdsfactory cell with a ``template`` path parameter; ``CELLS``
maps names to generators; ``python -m lodeslice.layout --out DIR`` writes DIR/<cell>.gds.

The generators (and gdsfactory with ihp-gdsfactory, slow to import) load on first use, so that
``lodeslice.layout.frame`` (the template's frame) stays light."""
from __future__ import annotations

import importlib

__all__ = ["CELLS", "bias_ref", "cml_latch", "column"]


_NAMES = ("bias_ref", "cml_latch", "column")


def _load() -> dict:
    mods = {n: importlib.import_module(f"lodeslice.layout.{n}") for n in _NAMES}
    cells = {n: getattr(m, n) for n, m in mods.items()}
    globals().update(cells)           # the package's names are the cells, not their modules
    globals()["CELLS"] = cells
    return cells


def __getattr__(name: str):
    if name in _NAMES or name == "CELLS":
        cells = _load()
        return cells if name == "CELLS" else cells[name]
    raise AttributeError(name)
