"""Kit-copy gate (lode-slice specification, section 6): no slice equals a kit cell.

    python -m lodeslice.gates.kitcopy --cells A B ... [--gds-dir D]
                                      [--kit ihp-sg13g2] [--pdk-root P] [--out D] [--full-xor]

Compared: every cell (top cells and their subcells) of every GDS under
``$PDK_ROOT/<kit>/libs.ref/*/gds/*.gds``; the libraries KIT_LIBRARIES must each be there with at
least one GDS, or the gate fails (a kit that lost a library would otherwise pass by comparing
less). The kit must be the specification's kit; any other name fails.

Layers: Activ, GatPoly and Metal1, drawing datatype, as the kit's layer properties name them,
flattened through the hierarchy and merged.

Equality rule. A slice S equals a kit cell K when, for some orientation O of the eight
(rotations by 90 degrees, with and without mirroring; the specification's plain alignment is O =
R0, the other seven catch a turned or mirrored copy), after moving O(K) so that the lower-left
corner of the bounding box of its three layers together lies on that of S's, the XOR of S and
O(K) is empty on each of the three layers. Both S and K must have at least one shape on the
three layers: a slice with none of them has nothing to compare and FAILS the gate as undecided
(it is never "equal" to an empty kit cell, nor a pass); a kit cell with none of them is counted
as compared and can never be equal.

Cost. An empty XOR on each layer implies equal bounding boxes on each layer after the alignment;
kit cells whose per-layer bounding boxes (read from the hierarchy, exact) differ from S's for
every orientation are therefore decided unequal without flattening them. The others are
flattened and XORed. ``--full-xor`` flattens and XORs every kit cell in every orientation
(slow: the SRAM top cells hold millions of shapes); the tests run it on the stdcell library to
show that both give the same verdicts.

Any equal pair, a missing or unreadable GDS, a missing kit or library, a slice with none of the
three layers, or an empty cell list exits 1. Report: <out>/kitcopy.json and kitcopy.txt. Each
cell's verdict is recorded (lodeslice/verdict.py) with the SHA-256 of the files compared: the
cell's GDS and every kit GDS.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lodeslice import config, verdict
from lodeslice.views import kitlayers

LAYERS = ("Activ", "GatPoly", "Metal1")
# the kit's libraries that carry GDS; each must be present (lode-slice compares against all of
# them and against any other library folder found beside them)
KIT_LIBRARIES = ("sg13g2_io", "sg13g2_pr", "sg13g2_sram", "sg13g2_stdcell")
ORIENTATIONS = [(r, m) for m in (False, True) for r in range(4)]


class KitCopyError(RuntimeError):
    pass


def _oname(o) -> str:
    """KLayout's name of the orientation (r0, r90, ..., m0, m45, m90, m135)."""
    return str(kdb.Trans(o[0], o[1], 0, 0)).split()[0]


@dataclass
class Shape3:
    """A cell's three layers, flattened and merged, and their bounding boxes."""
    regions: tuple[kdb.Region, kdb.Region, kdb.Region]

    @property
    def boxes(self):
        return tuple(r.bbox() for r in self.regions)

    @property
    def union(self) -> kdb.Box:
        b = kdb.Box()
        for x in self.boxes:
            b += x
        return b

    def empty(self) -> bool:
        return all(r.is_empty() for r in self.regions)


def kit_libraries(kit: str, pdk_root: Path) -> list[Path]:
    want = config.spec()["kit"]["name"]
    if kit != want:
        raise KitCopyError(f"kit '{kit}' is not the specification's kit '{want}'")
    ref = pdk_root / kit / "libs.ref"
    if not ref.is_dir():
        raise KitCopyError(f"kit library folder not found: {ref}")
    missing = [lib for lib in KIT_LIBRARIES if not sorted((ref / lib / "gds").glob("*.gds"))]
    if missing:
        raise KitCopyError(f"kit libraries without GDS under {ref}: {missing}")
    files = sorted(ref.glob("*/gds/*.gds"))
    return files


def layer_indices(layout: kdb.Layout, lds) -> list:
    return [layout.find_layer(kdb.LayerInfo(*ld)) for ld in lds]


def flatten(cell: kdb.Cell, idx) -> Shape3:
    return Shape3(tuple(kdb.Region(cell.begin_shapes_rec(i)).merged() if i is not None else kdb.Region()
                        for i in idx))


def read_slice(gds: Path, top: str, lds) -> Shape3:
    if not gds.is_file():
        raise KitCopyError(f"missing GDS: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:
        raise KitCopyError(f"{gds}: cannot read GDS: {exc}") from exc
    if not ly.has_cell(top):
        raise KitCopyError(f"{gds}: no cell '{top}'")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise KitCopyError(f"{gds}: database unit {ly.dbu}, expected 0.001 um")
    return flatten(ly.cell(top), layer_indices(ly, lds))


def _moved(o, boxes, union) -> tuple:
    """Per-layer boxes of a kit cell in orientation o, aligned to put the union's lower left at
    the origin."""
    t = kdb.Trans(o[0], o[1], 0, 0)
    u = t.trans(union)
    shift = kdb.Trans(-u.left, -u.bottom)
    return tuple((shift * t).trans(b) if not b.empty() else kdb.Box() for b in boxes)


def compare(slice3: Shape3, kcell: kdb.Cell, kidx, full: bool) -> tuple[str | None, bool]:
    """(orientation name if equal else None, whether an XOR was run)."""
    kboxes = tuple(kcell.bbox(i) if i is not None else kdb.Box() for i in kidx)
    kunion = kdb.Box()
    for b in kboxes:
        kunion += b
    if kunion.empty():
        return None, False      # no Activ/GatPoly/Metal1: never equal (documented rule)
    su = slice3.union
    sb = tuple(b.moved(-su.left, -su.bottom) if not b.empty() else kdb.Box() for b in slice3.boxes)
    kflat = None
    ran = False
    for o in ORIENTATIONS:
        if not full and _moved(o, kboxes, kunion) != sb:
            continue
        if kflat is None:
            kflat = flatten(kcell, kidx)
        ran = True
        t = kdb.Trans(o[0], o[1], 0, 0)
        u = t.trans(kunion)
        move = kdb.Trans(su.left - u.left, su.bottom - u.bottom) * t
        if all((s ^ k.transformed(move)).is_empty() for s, k in zip(slice3.regions, kflat.regions)):
            return _oname(o), True
    return None, ran


def run(cells: list[str], gds_dir: Path, kit: str, pdk_root: Path, full: bool) -> dict:
    t0 = time.monotonic()
    lds = [kitlayers.drawing_layers(list(LAYERS))[n] for n in LAYERS]
    result = {"layers": {n: list(ld) for n, ld in zip(LAYERS, lds)}, "kit": kit,
              "rule": "equal = every one of Activ, GatPoly, Metal1 XOR empty after aligning the "
                      "three layers' joint bounding-box lower-left corners, in any of 8 "
                      "orientations; both cells must have some of the three layers",
              "mode": "full-xor" if full else "bbox-prefilter+xor",
              "slices": {}, "libraries": [], "errors": []}
    if not cells:
        result["errors"].append("no cells given")
    slices: dict[str, Shape3] = {}
    for c in cells:
        try:
            s = read_slice(gds_dir / f"{c}.gds", c, lds)
            if s.empty():
                raise KitCopyError(f"{c}: no {'/'.join(LAYERS)} shapes: nothing to compare, "
                                   "undecided (never counted as equal to an empty kit cell)")
            slices[c] = s
            result["slices"][c] = {"equal_to": [], "xor_runs": 0}
        except KitCopyError as exc:
            result["errors"].append(str(exc))
    try:
        files = kit_libraries(kit, pdk_root)
    except KitCopyError as exc:
        result["errors"].append(str(exc))
        files = []
    result["kit_files"] = [str(f) for f in files]
    total = empty = 0
    names = set()
    for f in files:
        ly = kdb.Layout()
        try:
            ly.read(str(f))
        except Exception as exc:
            result["errors"].append(f"{f}: cannot read kit GDS: {exc}")
            continue
        kidx = layer_indices(ly, lds)
        n = 0
        for kc in ly.each_cell():
            n += 1
            names.add(kc.name)
            if all(kc.bbox(i).empty() for i in kidx if i is not None):
                empty += 1
            for c, s in slices.items():
                eq, ran = compare(s, kc, kidx, full)
                result["slices"][c]["xor_runs"] += int(ran)
                if eq:
                    result["slices"][c]["equal_to"].append(
                        {"kit_cell": kc.name, "file": str(f.relative_to(pdk_root)), "orientation": eq})
        if n == 0:
            result["errors"].append(f"{f}: no cells")
        total += n
        result["libraries"].append({"file": str(f.relative_to(pdk_root)), "cells": n})
    if files and total == 0:
        result["errors"].append("no kit cells compared")
    result["kit_cells_compared"] = total
    result["kit_cell_names_distinct"] = len(names)
    result["kit_cells_without_the_three_layers"] = empty
    result["kit_gds_files"] = len(files)
    result["seconds"] = round(time.monotonic() - t0, 1)
    equal = sum(len(v["equal_to"]) for v in result["slices"].values())
    result["pass"] = not result["errors"] and equal == 0 and bool(slices) and total > 0
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.kitcopy")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--gds-dir", type=Path, default=config.BUILD / "gds")
    ap.add_argument("--kit", default=config.spec()["kit"]["name"])
    ap.add_argument("--pdk-root", type=Path, default=config.pdk_root())
    ap.add_argument("--out", type=Path, default=config.BUILD / "kitcopy")
    ap.add_argument("--full-xor", action="store_true")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells if c.strip()]
    try:
        r = run(cells, a.gds_dir, a.kit, a.pdk_root, a.full_xor)
    except (kitlayers.KitLayerError, config.ConfigError) as exc:
        r = {"errors": [str(exc)], "pass": False, "slices": {}, "kit_cells_compared": 0}
    lines = [f"ERROR {e}" for e in r["errors"]]
    for c, v in r["slices"].items():
        if v["equal_to"]:
            for e in v["equal_to"]:
                lines.append(f"FAIL {c}: equals kit cell {e['kit_cell']} ({e['file']}, {e['orientation']})")
        else:
            lines.append(f"PASS {c}: equals none of {r['kit_cells_compared']} kit cells "
                         f"({v['xor_runs']} flattened and XORed, the rest unequal by bounding boxes)")
    lines.append(f"kit-copy gate: {'PASS' if r['pass'] else 'FAIL'}; kit cells compared "
                 f"{r.get('kit_cells_compared', 0)} from {r.get('kit_gds_files', 0)} GDS files "
                 f"({r.get('kit_cell_names_distinct', 0)} distinct names, "
                 f"{r.get('kit_cells_without_the_three_layers', 0)} without any of {', '.join(LAYERS)}); "
                 f"{r.get('seconds', 0)} s")
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "kitcopy.json").write_text(json.dumps(r, indent=1, sort_keys=True) + "\n")
    (a.out / "kitcopy.txt").write_text("\n".join(lines) + "\n")
    for c in cells:
        v = r["slices"].get(c)
        ok = bool(r["pass"] or (v is not None and not v["equal_to"] and not r["errors"]))
        verdict.record("kitcopy", c, ok, "; ".join(r["errors"]) or
                       (f"equals none of {r['kit_cells_compared']} kit cells" if ok else "equals a kit cell"),
                       inputs=[a.gds_dir / f"{c}.gds", *r.get("kit_files", [])])
    print("\n".join(lines))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "kitcopy", verdict.argv_cells("--cells", [])))
