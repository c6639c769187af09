"""DRC cases of the row cells (lode-slice specification, section 6: a row array with each tapless
row cell between tap cells), built from the generators and written flat with
lodeslice.layout.common.write_flat.

    python -m lodeslice.layout.rowcases --out DIR [--case NAME ...]

Cases (top cell = file name):
  row_between_taps   tap_row, capture_ff, tap_row in one row
  tap_alone          tap_row by itself
  row_array          ROWS rows, odd rows mirrored in y so that neighbours share a rail; each row
                     is tap_row, then FFS_PER_TAP capture_ff, tap_row, ... (TAP_GROUPS groups), so
                     the taps stand at the largest spacing that LU.b allows (see lu_b_spacing)
  row_array_lub_fault  the same with one capture_ff more between the taps: one placement step
                     too far; the kit's DRC must flag LU.b

LU.b ("Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie", 20 um; the kit's
rule_decks/feol/7_2_latchup.drc) sizes the p+ ties (pSD Activ outside NWell) by LU_b in 0.5 um
octagon steps and flags every N+Activ polygon in the p-well that does not touch the result.
``lu_b_spacing`` repeats exactly that on a row of the cells and returns the largest number of
capture_ff between two taps for which no N+Activ polygon is flagged.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lodeslice.layout.capture_ff import capture_ff
from lodeslice.layout.common import write_flat
from lodeslice.layout.tap_row import ROW_H, tap_row

ROWS = 3               # rows of the array (at least 3: a mirrored row between two upright ones)
TAP_GROUPS = 2         # groups "tap_row + FFS_PER_TAP capture_ff" per row, closed by a tap_row
LU_B_UM = 20.0         # the kit's LU_b value (rule_decks/sg13g2_tech_default.json)
LU_B_STEP_UM = 0.5     # the deck's sizing step
FFS_MAX = 20           # search limit of lu_b_spacing


def _row(c: gf.Component, cells: list[gf.Component], y: int, mirrored: bool) -> int:
    """Place ``cells`` left to right, abutting, in a row whose bottom edge is at ``y`` (a
    mirrored row: its VDD rail at ``y``, its VSS rail at ``y + ROW_H``). Returns the row's width."""
    x = 0
    for cell in cells:
        w = round(cell.kdb_cell.bbox_per_layer(c.kcl.layer(189, 4)).width())
        t = kdb.Trans(kdb.Trans.M0, x, y + ROW_H) if mirrored else kdb.Trans(x, y)
        c.kdb_cell.insert(kdb.CellInstArray(cell.kdb_cell.cell_index(), t))
        x += w
    return x


def _row_cells(ffs: int, groups: int) -> list[gf.Component]:
    tap, ff = tap_row(), capture_ff()
    return ([tap] + [ff] * ffs) * groups + [tap]


def row_between_taps() -> gf.Component:
    """(a) capture_ff between two tap_row in one row."""
    c = gf.Component()
    _row(c, [tap_row(), capture_ff(), tap_row()], 0, False)
    return c


def tap_alone() -> gf.Component:
    """(b) tap_row alone."""
    c = gf.Component()
    _row(c, [tap_row()], 0, False)
    return c


def row_array(ffs: int | None = None, rows: int = ROWS, groups: int = TAP_GROUPS) -> gf.Component:
    """(c) ``rows`` rows (odd ones mirrored in y, sharing rails), each tap_row + ``ffs``
    capture_ff, ``groups`` times, closed by a tap_row; ``ffs`` defaults to lu_b_spacing()."""
    if ffs is None:
        ffs = lu_b_spacing()["ffs_max"]
    c = gf.Component()
    for r in range(rows):
        _row(c, _row_cells(ffs, groups), r * ROW_H, mirrored=bool(r % 2))
    return c


def row_array_lub_fault(rows: int = ROWS, groups: int = TAP_GROUPS) -> gf.Component:
    """(d) the array of (c) with one capture_ff more between its taps (one placement step)."""
    return row_array(lu_b_spacing()["ffs_max"] + 1, rows, groups)


# ---- LU.b, measured as the kit's deck measures it ----------------------------------------------
def _layer_region(cell: kdb.Cell, ly: kdb.Layout, ld: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(kdb.LayerInfo(*ld))
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


def lu_b_flagged(comp: gf.Component) -> tuple[int, kdb.Region, kdb.Region]:
    """The LU.b derivation of the kit's deck (main table) on a component: (flagged N+Activ
    polygons, nact_fet, sized ptap). pwell = extent - NWell; nactiv = Activ - pSD; ptap = Activ &
    pSD & pwell; flagged = (nactiv & pwell) not interacting ptap sized 40 x 0.5 um (octagon)."""
    cell, ly = comp.kdb_cell, comp.kcl.layout
    activ = _layer_region(cell, ly, (1, 0))
    psd = _layer_region(cell, ly, (14, 0))
    nwell = _layer_region(cell, ly, (31, 0))
    chip = kdb.Region(cell.bbox())
    pwell = chip - nwell
    ptap = (activ & psd) & pwell
    nact_fet = (activ - psd) & pwell
    sized = ptap.dup()
    dbu = ly.dbu
    steps = 0
    while steps * LU_B_STEP_UM < LU_B_UM:
        sized = sized.sized(round(LU_B_STEP_UM / dbu), 1)   # mode 1: octagon_limit
        steps += 1
    flagged = nact_fet.merged().not_interacting(sized)
    return flagged.count(), nact_fet, sized


def lu_b_spacing() -> dict:
    """Largest number of capture_ff between two tap_row (one row, ``tap + n ff + tap``) with no
    LU.b flag, found by the deck's own derivation; with the farthest N+Activ polygon's distance."""
    best = None
    for n in range(1, FFS_MAX + 1):
        c = gf.Component()
        _row(c, _row_cells(n, 1), 0, False)
        flagged, nact, _ = lu_b_flagged(c)
        if flagged:
            break
        best = n
    if best is None:
        raise ValueError("LU.b flags capture_ff even beside a tap_row")
    return {"ffs_max": best, "flagged_at": best + 1 if best < FFS_MAX else None}


CASES = {
    "row_between_taps": row_between_taps,
    "tap_alone": tap_alone,
    "row_array": row_array,
    "row_array_lub_fault": row_array_lub_fault,
}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.layout.rowcases",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--case", action="append", choices=sorted(CASES))
    a = ap.parse_args(argv)
    for name in a.case or list(CASES):
        print(write_flat(CASES[name](), name, a.out / f"{name}.gds"))
    print(json.dumps(lu_b_spacing()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
