"""LEF block of a slice from its GDS (lode-slice specification, section 5).

    python -m lodeslice.views.lef --gds X.gds --top T --out cells/T/T.lef

* MACRO T, CLASS BLOCK, ORIGIN 0 0, SIZE = the template's slice_pitch_um BY
  slice_height_tracks x track_um times the cell's height in slices (``slices`` of its
  cell.yaml, 1 unless it says otherwise; never measured from the drawing); every drawn shape must lie
  inside that box, or the LEF would lie about the footprint.
* A row cell (the kit's rows, lode-slice specification, section 2: kind row_ff or tap): CLASS CORE
  (a tap cell: CORE WELLTAP), SITE CoreSite, SIZE = its placement boundary (prBoundary), which must
  start at 0,0, be a whole number of sites wide and one row high (spec template.row_cells); its
  metal lies inside it in x, and in y inside it or within RAIL_OVERHANG_UM of its edges (the
  rails that abutting rows share, as the kit's cells draw them); its wells and implants may reach
  past it, shared with its neighbours as the kit's cells draw them.
* One PIN per port of the cell (its ``cells/<cell>/cell.yaml``, read by lodeslice/cells.py; the
  DIRECTION and USE come from each pin's role there, never from the name). A pin's geometry is
  the merged metal (drawing datatype) of the whole hierarchy under each label that the top cell
  carries on that metal's label layer (the kit's stream map: ``NAME <metal>/PIN``). One PORT per
  distinct shape. Only ports are labelled: a label on a label layer that is not a port (an inner
  net of the CDL, which the extractor would make a pin, or a name the CDL does not know), a pin
  label with no metal under it, a port with no label, or one metal shape that carries two pin
  names is an error.
* OBS: on each metal used, the rest of that metal (merged metal minus the pins' shapes).
* Determinism: coordinates are exact integers of the GDS's 1 nm database unit printed with three
  decimals; pins sorted by name, PORTs by (layer order, first rectangle), rectangles by
  coordinates; no dates or paths. The committed LEF equals the regenerated one byte for byte.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from lodeslice import cells, config
from lodeslice.views import cdl, kitlayers

DBU_UM = 0.001
# how far a row cell's shared rails and wells may reach past its row edge: half of the kit's
# 0.44 um Metal1 rails (sg13g2_stdcell.lef: RECT 0 -0.22 W 0.22)
RAIL_OVERHANG_UM = 0.22
PRBOUNDARY = (189, 4)


class LefError(RuntimeError):
    """The GDS cannot be turned into a truthful LEF block."""


def fmt(v: int) -> str:
    """An integer in nm as um with exactly three decimals (exact, no float rounding)."""
    sign = "-" if v < 0 else ""
    v = abs(int(v))
    return f"{sign}{v // 1000}.{v % 1000:03d}"


@dataclass
class Shape:
    """A pin or obstruction piece: a box (x1, y1, x2, y2) or a polygon's points, in nm."""
    box: tuple[int, int, int, int] | None = None
    points: tuple[tuple[int, int], ...] | None = None

    def key(self):
        if self.box is not None:
            return (0, self.box)
        return (1, self.points)

    def lef(self) -> str:
        if self.box is not None:
            x1, y1, x2, y2 = self.box
            return f"RECT {fmt(x1)} {fmt(y1)} {fmt(x2)} {fmt(y2)} ;"
        return "POLYGON " + " ".join(f"{fmt(x)} {fmt(y)}" for x, y in self.points) + " ;"


def _pieces(region: kdb.Region) -> list[Shape]:
    """A region as sorted rectangles (horizontal trapezoid decomposition; any piece that is not
    a box is written as a POLYGON with its points from the lowest-leftmost one)."""
    out: list[Shape] = []
    for poly in region.merged().each():
        for sp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = sp.bbox()
            if sp.is_box():
                out.append(Shape(box=(b.left, b.bottom, b.right, b.top)))
            else:
                pts = [(p.x, p.y) for p in sp.each_point()]
                i = pts.index(min(pts))
                out.append(Shape(points=tuple(pts[i:] + pts[:i])))
    out.sort(key=Shape.key)
    return out


@dataclass
class Port:
    layer: kitlayers.Metal
    shapes: list[Shape] = field(default_factory=list)


@dataclass
class Block:
    name: str
    width: int
    height: int
    pins: dict[str, list[Port]]
    directions: dict[str, tuple[str, str]]
    obs: list[Port]
    kind: str = ""            # the cell's kind (row cells: CORE class and SITE)


def _label_layer_index(layout: kdb.Layout, ld: tuple[int, int]):
    return layout.find_layer(kdb.LayerInfo(*ld))


def extract(gds: Path, top: str, template_path: Path | None = None,
            kit: Path | None = None, cdl_path: Path | None = None,
            cells_dir: Path | None = None) -> Block:
    gds = Path(gds)
    cells_dir = Path(cells_dir) if cells_dir else config.CELLS_DIR
    cdl_path = Path(cdl_path) if cdl_path else cells_dir / top / f"{top}.cdl"
    desc = cells.get(top, cells_dir)
    table = desc.lef_table()
    try:
        internal = cdl.subckt_nets(cdl_path, top) - set(table)
    except cdl.CdlError as exc:
        raise LefError(str(exc)) from exc
    if not gds.is_file():
        raise LefError(f"missing GDS: {gds}")
    t = config.load_template(template_path) if template_path else config.template()
    width = round(t["slice_pitch_um"] / DBU_UM)
    height = round(config.slice_height_um(t) / DBU_UM) * desc.slices
    overhang = 0

    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except Exception as exc:  # klayout raises RuntimeError with the reader's message
        raise LefError(f"{gds}: cannot read GDS: {exc}") from exc
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{gds}: database unit {layout.dbu} um, expected {DBU_UM} um")
    if not layout.has_cell(top):
        raise LefError(f"{gds}: no cell named '{top}'")
    cell = layout.cell(top)
    bb = cell.bbox()
    if bb.empty():
        raise LefError(f"{gds}: cell '{top}' is empty")
    if desc.is_row:
        width, height = row_box(layout, cell, gds, top)
        overhang = round(RAIL_OVERHANG_UM / DBU_UM)
        # a row cell's wells and implants reach past its box, shared with its neighbours as the
        # kit's cells draw them (NWell 0.24 um past each side); what the LEF describes is its metal
        bb = kdb.Box()
        for m in kitlayers.metals(kit):
            li_m = layout.find_layer(kdb.LayerInfo(*m.drawing))
            if li_m is not None:
                bb += kdb.Region(cell.begin_shapes_rec(li_m)).bbox()
    if bb.left < 0 or bb.bottom < -overhang or bb.right > width or bb.top > height + overhang:
        raise LefError(f"{gds}: cell '{top}' extends to {bb} (nm), outside the template's "
                       f"0,0;{width},{height} footprint")

    metals = kitlayers.metals(kit)
    pin_ports: dict[str, list[Port]] = {}
    obs: list[Port] = []
    seen_labels: set[str] = set()
    for m in metals:
        li = layout.find_layer(kdb.LayerInfo(*m.drawing))
        region = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
        polys = list(region.each())
        lab_li = _label_layer_index(layout, m.label)
        owner: dict[int, str] = {}
        if lab_li is not None:
            labels = []
            for sh in cell.shapes(lab_li).each():
                if sh.is_text():
                    tx = sh.text
                    labels.append((tx.string, tx.trans.disp.x, tx.trans.disp.y))
            for name, x, y in sorted(labels):
                if name in internal:
                    raise LefError(f"{gds}: label '{name}' on {m.name} at ({fmt(x)}, {fmt(y)}) names "
                                   f"an inner net of {cdl_path.name}: only ports are labelled (the "
                                   f"extractor makes every labelled net a pin; pins {sorted(table)})")
                if name not in table:
                    raise LefError(f"{gds}: label '{name}' on {m.name} at ({fmt(x)}, {fmt(y)}) "
                                   f"is neither a pin of {top} (pins: {sorted(table)}) nor a net of {cdl_path.name}")
                seen_labels.add(name)
                hits = [i for i, p in enumerate(polys) if p.inside(kdb.Point(x, y))]
                if not hits:
                    raise LefError(f"{gds}: label '{name}' at ({fmt(x)}, {fmt(y)}) has no "
                                   f"{m.name} shape under it")
                for i in hits:
                    if owner.get(i, name) != name:
                        raise LefError(f"{gds}: one {m.name} shape carries labels "
                                       f"'{owner[i]}' and '{name}'")
                    owner[i] = name
        pin_region = kdb.Region()
        for i in sorted(owner, key=lambda i: (owner[i], polys[i].bbox().left, polys[i].bbox().bottom)):
            pr = kdb.Region(polys[i])
            pin_region += pr
            pin_ports.setdefault(owner[i], []).append(Port(m, _pieces(pr)))
        rest = region - pin_region
        if not rest.is_empty():
            obs.append(Port(m, _pieces(rest)))

    missing = sorted(set(table) - seen_labels)
    if missing:
        raise LefError(f"{gds}: pins {missing} of {top} have no label on any metal")
    for name in pin_ports:
        pin_ports[name].sort(key=lambda p: (p.layer.order, p.shapes[0].key()))
    return Block(top, width, height, pin_ports, table, obs, desc.kind)


def row_box(layout: kdb.Layout, cell: kdb.Cell, gds: Path, top: str) -> tuple[int, int]:
    """(width, height) of a row cell's placement boundary: one prBoundary box at 0,0, a whole
    number of sites wide and one row high (lode-slice specification, template.row_cells)."""
    rc = config.spec()["template"]["row_cells"]
    site, row = round(rc["site_width_um"] / DBU_UM), round(rc["row_height_um"] / DBU_UM)
    li = layout.find_layer(kdb.LayerInfo(*PRBOUNDARY))
    boxes = list(kdb.Region(cell.begin_shapes_rec(li)).merged().each()) if li is not None else []
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError(f"{gds}: cell '{top}' needs one prBoundary box {PRBOUNDARY}, found {len(boxes)} shapes")
    b = boxes[0].bbox()
    if (b.left, b.bottom) != (0, 0) or b.height() != row or b.width() % site or b.width() <= 0:
        raise LefError(f"{gds}: prBoundary of '{top}' is {b} (nm): a row cell starts at 0,0, is one row "
                       f"({row} nm) high and a whole number of {site} nm sites wide")
    return b.width(), b.height()


def macro_class(kind: str) -> str:
    """BLOCK for a slice, CORE for a row cell (CORE WELLTAP for the tap cell)."""
    return {"tap": "CORE WELLTAP", "row_ff": "CORE"}.get(kind, "BLOCK")


def site_name() -> str:
    return str(config.spec()["template"]["row_cells"]["site"])


def render(block: Block, source_name: str) -> str:
    out = [
        f"# LEF block of {block.name}, written by python -m lodeslice.views.lef from {source_name}.",
        "# Generated: do not edit (lode-slice specification, section 5).",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block.name}",
        f"  CLASS {macro_class(block.kind)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {block.name} 0 0 ;",
        f"  SIZE {fmt(block.width)} BY {fmt(block.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    if block.kind in cells.ROW_KINDS:
        out.append(f"  SITE {site_name()} ;")
    for name in sorted(block.pins):
        direction, use = block.directions[name]
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        for port in block.pins[name]:
            out += ["    PORT", f"      LAYER {port.layer.name} ;"]
            out += [f"        {s.lef()}" for s in port.shapes]
            out.append("    END")
        out.append(f"  END {name}")
    if block.obs:
        out.append("  OBS")
        for port in sorted(block.obs, key=lambda p: p.layer.order):
            out.append(f"    LAYER {port.layer.name} ;")
            out += [f"      {s.lef()}" for s in port.shapes]
        out.append("  END")
    out += [f"END {block.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_lef(gds: Path, top: str, out: Path, template_path: Path | None = None,
              cdl_path: Path | None = None, cells_dir: Path | None = None) -> str:
    text = render(extract(gds, top, template_path, cdl_path=cdl_path, cells_dir=cells_dir),
                  Path(gds).name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.views.lef", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--template", type=Path, default=None, help="slice template (default: the project's)")
    ap.add_argument("--cdl", type=Path, default=None, help="the cell's CDL (default <cells-dir>/T/T.cdl)")
    ap.add_argument("--cells-dir", type=Path, default=None,
                    help="folder of the cell folders (default: the project's cells/)")
    a = ap.parse_args(argv)
    try:
        write_lef(a.gds, a.top, a.out, a.template, a.cdl, a.cells_dir)
    except (LefError, kitlayers.KitLayerError, cells.CellError, config.ConfigError) as exc:
        print(f"lef: error: {exc}", file=sys.stderr)
        return 1
    print(f"lef: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
