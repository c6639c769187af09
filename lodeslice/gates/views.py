"""Views gate (lode-slice specification, sections 5 and 6): each slice's committed LEF block.

    python -m lodeslice.gates.views --cells A B ... [--gds-dir D] [--cells-dir D]
                                    [--out D] [--only-compare]

For each cell, with inputs ``<gds-dir>/<cell>.gds`` (default $(BUILD)/gds) and
``<cells-dir>/<cell>/<cell>.lef``, ``.cdl`` and ``cell.yaml`` (default cells/):

1. the committed LEF parses strictly (lodeslice/views/lefread.py: a truncated or unparsed file
   fails);
2. the LEF regenerated from the GDS (written to <out>/../lef/<cell>.lef) equals the committed one
   byte for byte;
3. every PIN rectangle or polygon lies inside a metal shape (drawing datatype, merged over the
   hierarchy) of the same layer that carries a top-cell label with the pin's name on that
   metal's label layer; every OBS piece lies on metal of its layer; and, on every routing metal
   of the kit (Metal1 to TopMetal2, read from the kit's files as the writer reads them), the
   union of the LEF's PIN and OBS shapes covers all of that layer's metal in the GDS. A router
   sees of the block only its PIN and OBS shapes: metal that neither covers is free space to it.
   This is judged on the GDS and the committed LEF alone, so it holds whatever the writer does
   (check 2 cannot see a fault of the writer itself). "Covered" is exact, on the 1 nm database
   unit: with the OBS-on-metal rule, PIN and OBS together must be the metal itself, no shape
   less and none larger; a coarser OBS (metal plus the gaps between) would hide no metal from a
   router, but the writer writes the metal exactly and the gate holds it to that. Uncovered metal
   fails with the cell, the layer, its area in um2, its number of pieces, the box around it and
   the largest piece's box;
4. the LEF's pins are exactly the CDL's .SUBCKT ports, so are the pins of the cell's
   ``cell.yaml``, and each pin's DIRECTION and USE are those of its role there
   (lodeslice/cells.py, ``Cell.lef_table``);
5. MACRO name, CLASS BLOCK, FOREIGN, ORIGIN 0 0 and SIZE = the template's pitch x height (times
   the cell's height in slices); a row cell: CLASS CORE (a tap cell: CORE WELLTAP), SITE CoreSite,
   SIZE a whole number of sites by one row (lode-slice specification, template.row_cells);
6. the committed LEF loads in OpenROAD beside the kit's tech LEF (and, for a row cell, beside the
   kit's standard-cell LEF, where its site is defined) with no warning or error, and OpenROAD reads
   back the size and each pin's direction and use (lodeslice/views/orcheck.py).

Every check of every cell runs and is reported (<out>/report.txt); any failure, a missing input,
or an empty cell list exits 1. Each cell's verdict is recorded (lodeslice/verdict.py) with the
SHA-256 of its GDS, committed LEF, CDL and cell.yaml. ``--only-compare`` runs 1 and 2 alone (make
target ``lef``) and records no verdict.
"""
from __future__ import annotations

import argparse
import difflib
import sys
from pathlib import Path

import klayout.db as kdb

from lodeslice import cells, config, verdict
from lodeslice.views import cdl, kitlayers, lef, lefread, orcheck


def _label_regions(layout: kdb.Layout, cell: kdb.Cell, metal: kitlayers.Metal):
    """(merged metal region, {label name: region of the metal shapes under that label})."""
    li = layout.find_layer(kdb.LayerInfo(*metal.drawing))
    region = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    polys = list(region.each())
    by_name: dict[str, kdb.Region] = {}
    lab = layout.find_layer(kdb.LayerInfo(*metal.label))
    if lab is not None:
        for sh in cell.shapes(lab).each():
            if not sh.is_text():
                continue
            p = kdb.Point(sh.text.trans.disp.x, sh.text.trans.disp.y)
            r = by_name.setdefault(sh.text.string, kdb.Region())
            for poly in polys:
                if poly.inside(p):
                    r.insert(poly)
    return region, by_name


def _piece_regions(port: lefread.LefPort):
    for r in port.rects:
        yield f"RECT {' '.join(lef.fmt(v) for v in r)}", kdb.Region(kdb.Box(*r))
    for pts in port.polygons:
        yield "POLYGON", kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in pts]))


def _um2(area_nm2: int) -> str:
    """An area in nm2 as um2 with six decimals (exact: never 0.000000 for a non-empty area)."""
    a = int(area_nm2)
    return f"{a // 1_000_000}.{a % 1_000_000:06d}"


def _box_um(b: kdb.Box) -> str:
    return f"({lef.fmt(b.left)} {lef.fmt(b.bottom)} {lef.fmt(b.right)} {lef.fmt(b.top)}) um"


def uncovered(metal: kdb.Region, macro: lefread.LefMacro, layer: str) -> kdb.Region:
    """The part of ``metal`` (one layer's GDS metal) that no PIN or OBS shape of ``macro`` on
    ``layer`` covers."""
    cover = kdb.Region()
    ports = [p for pin in macro.pins.values() for p in pin.ports] + list(macro.obs)
    for port in ports:
        if port.layer == layer:
            for _, piece in _piece_regions(port):
                cover += piece
    return (metal - cover.merged()).merged()


def check_coverage(macro: lefread.LefMacro, top: str, metals: list[kitlayers.Metal],
                   regions) -> list[str]:
    """Every metal layer's GDS metal lies under the union of the LEF's PIN and OBS shapes on
    that layer; ``regions(name)`` gives the layer's merged GDS metal. Returns the failures."""
    fails = []
    for m in metals:
        left = uncovered(regions(m.name)[0], macro, m.name)
        if left.is_empty():
            continue
        pieces = sorted(left.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
        fails.append(f"{top} {m.name}: {_um2(left.area())} um2 of {m.name} metal in the GDS "
                     f"({len(pieces)} piece{'s' if len(pieces) != 1 else ''}, within "
                     f"{_box_um(left.bbox())}; the largest {_box_um(pieces[0].bbox())}) lies in "
                     f"no PIN or OBS shape of the LEF: a router would take it for free space")
    return fails


def check_geometry(macro: lefread.LefMacro, gds: Path, top: str) -> list[str]:
    """Pins on labelled metal of their layer, OBS on metal, and every metal of the GDS covered
    by PIN or OBS on its layer; returns the failures. A GDS that is missing, unreadable, not in
    1 nm database units or without the cell fails."""
    gds = Path(gds)
    if not gds.is_file():
        return [f"missing GDS: {gds}"]
    fails: list[str] = []
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except Exception as exc:  # klayout raises RuntimeError with the reader's message
        return [f"{gds}: cannot read GDS: {exc}"]
    if abs(layout.dbu - 0.001) > 1e-12:
        return [f"{gds}: database unit {layout.dbu} um; the LEF is compared in 1 nm units"]
    if not layout.has_cell(top):
        return [f"{gds}: no cell '{top}'"]
    cell = layout.cell(top)
    kit_metals = kitlayers.metals()
    metals = {m.name: m for m in kit_metals}
    cache: dict[str, tuple] = {}

    def regions(layer: str):
        if layer not in cache:
            cache[layer] = _label_regions(layout, cell, metals[layer])
        return cache[layer]

    for name in sorted(macro.pins):
        for port in macro.pins[name].ports:
            if port.layer not in metals:
                fails.append(f"PIN {name}: layer {port.layer} is not a routing metal of the kit")
                continue
            _, by_name = regions(port.layer)
            target = by_name.get(name, kdb.Region())
            for text, piece in _piece_regions(port):
                if target.is_empty():
                    fails.append(f"PIN {name} {port.layer} {text}: no {port.layer} shape in the GDS "
                                 f"carries the label '{name}'")
                elif not (piece - target).is_empty():
                    fails.append(f"PIN {name} {port.layer} {text}: not on the {port.layer} shape "
                                 f"labelled '{name}' in the GDS")
    for port in macro.obs:
        if port.layer not in metals:
            fails.append(f"OBS: layer {port.layer} is not a routing metal of the kit")
            continue
        metal, _ = regions(port.layer)
        for text, piece in _piece_regions(port):
            if not (piece - metal).is_empty():
                fails.append(f"OBS {port.layer} {text}: not on {port.layer} metal in the GDS")
    fails += check_coverage(macro, top, kit_metals, regions)
    return fails


def check_cell(cell: str, gds_dir: Path, cells_dir: Path, lef_out: Path,
               only_compare: bool = False) -> list[str]:
    fails: list[str] = []
    gds = gds_dir / f"{cell}.gds"
    committed = cells_dir / cell / f"{cell}.lef"
    macro = None
    try:
        macros = lefread.read(committed)
        if set(macros) != {cell}:
            fails.append(f"{committed}: holds MACROs {sorted(macros)}, expected only {cell}")
        macro = macros.get(cell)
    except lefread.LefReadError as exc:
        fails.append(f"committed LEF: {exc}")
    regen = lef_out / f"{cell}.lef"
    try:
        if not gds.is_file():
            raise lef.LefError(f"missing GDS: {gds}")
        text = lef.write_lef(gds, cell, regen, cdl_path=cells_dir / cell / f"{cell}.cdl",
                             cells_dir=cells_dir)
        if committed.is_file():
            old = committed.read_text()
            if old != text:
                diff = list(difflib.unified_diff(old.splitlines(), text.splitlines(),
                                                 str(committed), str(regen), lineterm="", n=1))
                fails.append("committed LEF differs from the regenerated one:\n    "
                             + "\n    ".join(diff[:40]) + ("\n    ..." if len(diff) > 40 else ""))
    except (lef.LefError, kitlayers.KitLayerError, cells.CellError, config.ConfigError) as exc:
        fails.append(f"regeneration: {exc}")
    if only_compare:
        return fails
    if macro is not None:
        t = config.template()
        try:
            desc = cells.get(cell, cells_dir)
        except cells.CellError as exc:
            fails.append(f"cell description: {exc}")
            desc = None
        want_size = (round(t["slice_pitch_um"] * 1000),
                     round(config.slice_height_um(t) * 1000) * (desc.slices if desc else 1))
        row = bool(desc and desc.is_row)
        if row:
            rc = config.spec()["template"]["row_cells"]
            site, row = round(rc["site_width_um"] * 1000), round(rc["row_height_um"] * 1000)
            w = macro.size[0] if macro.size else 0
            want_size = (w if w > 0 and w % site == 0 else -1, row)
            if macro.site != rc["site"]:
                fails.append(f"SITE {macro.site}, expected {rc['site']}")
        want_cls = lef.macro_class(desc.kind) if desc else "BLOCK"
        if macro.cls != want_cls:
            fails.append(f"CLASS {macro.cls}, expected {want_cls}")
        if macro.origin != (0, 0):
            fails.append(f"ORIGIN {macro.origin}, expected 0 0")
        if macro.foreign != cell:
            fails.append(f"FOREIGN {macro.foreign}, expected {cell}")
        if macro.size != want_size:
            fails.append(f"SIZE {macro.size} nm, expected the template's {want_size} nm")
        table = None
        try:
            table = cells.get(cell, cells_dir).lef_table()
        except cells.CellError as exc:
            fails.append(f"cell description: {exc}")
        try:
            ports = cdl.subckt_ports(cells_dir / cell / f"{cell}.cdl", cell)
            if set(macro.pins) != set(ports):
                fails.append(f"LEF pins {sorted(macro.pins)} are not the CDL ports {sorted(ports)}")
            if table is not None and set(table) != set(ports):
                fails.append(f"pins of {cell}/cell.yaml {sorted(table)} are not the CDL ports {sorted(ports)}")
        except cdl.CdlError as exc:
            fails.append(f"CDL: {exc}")
        if table is not None:
            for name, p in sorted(macro.pins.items()):
                if name in table and (p.direction, p.use) != table[name]:
                    fails.append(f"PIN {name}: DIRECTION {p.direction} USE {p.use}, its role in "
                                 f"cell.yaml says {table[name][0]} {table[name][1]}")
        try:
            fails += check_geometry(macro, gds, cell)
        except Exception as exc:  # noqa: BLE001 - a check that cannot run fails
            fails.append(f"geometry check could not run: {type(exc).__name__}: {exc}")
        fails += check_openroad(committed, cell, want_size, table, row=row)
    return fails


def check_openroad(path: Path, cell: str, size: tuple[int, int], table: dict | None,
                   row: bool = False) -> list[str]:
    """The LEF loads in OpenROAD beside the kit's tech LEF with no warning or error, and
    OpenROAD reads back the block's size and the cell's pin directions and uses (``table``; a
    cell without a readable description fails)."""
    try:
        r = orcheck.load([kitlayers.stdcell_lef(), path] if row else [path])
    except orcheck.OpenroadError as exc:
        return [f"OpenROAD load: {exc}"]
    fails = [f"OpenROAD load: {p}" for p in r["problems"]]
    m = r["masters"].get(cell)
    if m is None:
        return fails + [f"OpenROAD load: no master {cell} read back"]
    want_type = ("CORE", "CORE_WELLTAP") if row else ("BLOCK",)
    if m["type"] not in want_type or (m["width"], m["height"]) != tuple(size):
        fails.append(f"OpenROAD load: {cell} read back as {m['type']} {m['width']}x{m['height']} nm")
    if table is None:
        return fails + ["OpenROAD load: pins not compared: no cell description"]
    got = {n: (v["io"], v["sig"]) for n, v in m["pins"].items()}
    if got != table:
        fails.append(f"OpenROAD load: pins read back {sorted(got.items())}, cell.yaml {sorted(table.items())}")
    return fails


def inputs_of(cell: str, gds_dir: Path, cells_dir: Path) -> list[Path]:
    """The files the gate reads for one cell."""
    d = cells_dir / cell
    return [gds_dir / f"{cell}.gds", d / f"{cell}.lef", d / f"{cell}.cdl", d / "cell.yaml"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.views")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--gds-dir", type=Path, default=config.BUILD / "gds")
    ap.add_argument("--cells-dir", type=Path, default=config.CELLS_DIR)
    ap.add_argument("--out", type=Path, default=config.BUILD / "views")
    ap.add_argument("--lef-out", type=Path, default=None, help="regenerated LEFs (default <out>/../lef)")
    ap.add_argument("--only-compare", action="store_true")
    a = ap.parse_args(argv)
    lef_out = a.lef_out or a.out.parent / "lef"
    names = [c for c in a.cells if c.strip()]
    lines = []
    ok = bool(names)
    if not names:
        lines.append("FAIL: no cells given")
    for c in names:
        fails = check_cell(c, a.gds_dir, a.cells_dir, lef_out, a.only_compare)
        if not a.only_compare:
            verdict.record("views", c, not fails, "; ".join(fails) or "LEF, pins and ports agree",
                           inputs=inputs_of(c, a.gds_dir, a.cells_dir))
        if fails:
            ok = False
            lines += [f"FAIL {c}: {f}" for f in fails]
        else:
            what = "regenerated LEF equals committed" if a.only_compare else \
                ("LEF equals regenerated; pins on labelled metal; PIN and OBS cover all metal; "
                 "pins = CDL ports; size = template; loads in OpenROAD")
            lines.append(f"PASS {c}: {what}")
    lines.append(f"views gate: {'PASS' if ok else 'FAIL'} ({len(names)} cells)")
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / ("lef_compare.txt" if a.only_compare else "report.txt")).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__" and "--only-compare" in sys.argv:
    sys.exit(main())                      # no verdict: compares the LEF only
elif __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "views", verdict.argv_cells("--cells", [])))
