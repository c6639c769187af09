"""column: the array of lode-slice specification, section 6 — bias_ref at the bottom, one
cml_latch above it, a second cml_latch mirrored in y above that and cml_buf on top, abutted so
that the rails run continuously through the four slices."""
from __future__ import annotations

import importlib

import gdsfactory as gf
import klayout.db as kdb

from lodeslice.layout.common import L, frame

# bottom to top; True = mirrored in y
STACK = (("bias_ref", False), ("cml_latch", False), ("cml_latch", True), ("cml_buf", False))


@gf.cell
def column(template: str | None = None) -> gf.Component:
    """Column array: STACK's slices abutted in y on the template's pitch.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: VCC, GND (Metal3) and VB (Metal4), the rails at the column's bottom edge.
    """
    f = frame(template)
    c = gf.Component()
    for i, (name, mirrored) in enumerate(STACK):
        s = getattr(importlib.import_module(f"lodeslice.layout.{name}"), name)(template=template)
        if mirrored:
            t = kdb.Trans(kdb.Trans.M0, 0, (i + 1) * f.height)
        else:
            t = kdb.Trans(0, i * f.height)
        _place_renamed(c, s, t, f"X{i}_")
    for name, rail, metal in (("GND", f.gnd_rail, f.ground_metal), ("VCC", f.vcc_rail, f.supply_metal),
                              ("VB", f.vb_rail, f.bias_metal)):
        c.add_port(name=name, center=((rail[0] + rail[1]) / 2000, 0.0), width=(rail[1] - rail[0]) / 1000,
                   orientation=270, layer=L[metal], port_type="electrical")
    return c


RAILS = ("VCC", "GND", "VB")


def _place_renamed(c: gf.Component, s: gf.Component, t: kdb.Trans, prefix: str) -> None:
    """Copy slice ``s`` flat into ``c`` at ``t``. Every pin label but the rails' gets ``prefix``
    (the CDL instance name of the slice, cells/column/column.cdl), so that the two latches' pins
    stay apart in the array; the labels of a slice's inner nets (NA, NT, ...) are left out, since
    in the array they would read as pins of the column."""
    ly = c.kdb_cell.layout()
    pins = {p.name for p in s.ports}
    for idx in ly.layer_indexes():
        label_layer = ly.get_info(idx).datatype == 25
        it = s.kdb_cell.begin_shapes_rec(idx)
        while not it.at_end():
            sh = it.shape()
            tt = kdb.ICplxTrans(t) * it.trans()
            if sh.is_text():
                text = sh.text.transformed(tt)
                if label_layer and text.string not in RAILS:
                    if text.string not in pins:
                        it.next()
                        continue
                    text.string = prefix + text.string
                c.kdb_cell.shapes(idx).insert(text)
            else:
                c.kdb_cell.shapes(idx).insert(sh.polygon.transformed(tt) if not sh.is_box()
                                              else sh.box.transformed(tt))
            it.next()

