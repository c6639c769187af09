"""column: the array of lode-slice specification, section 6 — bias_ref at the bottom, cml_buf
above it, cml_div2 (two slices) above that and cml_latch on top, abutted so that the rails run
continuously through the five slices.

The buffer clocks the divider, as in the column's use: its Q/QB pins are joined to cml_div2's
CK/CKB (LINKS) by a via stack at each buffer pin up to Metal4, a Metal4 riser to a Metal5 track just
above the buffer's pins, the track across, and a Metal4 riser up to the divider's clock pin, which
the divider's own Metal4 riser of that net meets there. No other wire joins two slices. The
linked pins carry no label in the array (they are inner nets of it); every other signal pin is
a pin of the array, named with its slice's instance name as prefix (X1_A, ...), as in
cells/column/column.cdl."""
from __future__ import annotations

import importlib

import gdsfactory as gf
import klayout.db as kdb

from lodeslice.layout.common import L, WIRE, Canvas, frame, nm, snap

# bottom to top: (generator, mirrored in y, height in slices); instance X<i> is STACK[i]
STACK = (("bias_ref", False, 1), ("cml_buf", False, 1), ("cml_div2", False, 2), ("cml_latch", False, 1))
# (instance, pin) -> (instance, pin) joined in the array
LINKS = (((1, "Q"), (2, "CK")), ((1, "QB"), (2, "CKB")))
LINK_TRACK_UM = 1.0    # the links' Metal5 track: this above the buffer's output pins


@gf.cell
def column(template: str | None = None) -> gf.Component:
    """Column array: STACK's slices abutted in y on the template's pitch.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: VCC, GND (Metal3) and VB (Metal4), the rails at the column's bottom edge.
    """
    f = frame(template)
    c = gf.Component()
    cv = Canvas(c)
    linked = {a for pair in LINKS for a in pair}
    pins: dict[tuple[int, str], tuple[int, int]] = {}
    y0 = 0
    for i, (name, mirrored, n) in enumerate(STACK):
        s = getattr(importlib.import_module(f"lodeslice.layout.{name}"), name)(template=template)
        h = n * f.height
        t = kdb.Trans(kdb.Trans.M0, 0, y0 + h) if mirrored else kdb.Trans(0, y0)
        skip = {p for (k, p) in linked if k == i}
        _place_renamed(c, s, t, f"X{i}_", skip)
        for p in s.ports:
            pt = t * kdb.Point(snap(p.center[0] * 1000), snap(p.center[1] * 1000))
            pins[(i, p.name)] = (pt.x, pt.y)
        y0 += h
    for (a, b) in LINKS:
        (xa, ya), (xb, yb) = pins[a], pins[b]
        xa, ya = _free_spot(c, xa, ya)
        y_t = ya + nm(LINK_TRACK_UM)
        if not ya < y_t < yb:
            raise ValueError(f"column: link {a}->{b} cannot rise from {ya} to {yb} nm")
        cv.via("Via2", xa, ya, pad_lo=(WIRE, 500), pad_hi=(WIRE, 500))
        cv.via("Via3", xa, ya, pad_lo=(WIRE, 500), pad_hi=(WIRE, 500))
        cv.vwire("Metal4", xa, ya, y_t)
        cv.via("Via4", xa, y_t, pad_lo=(WIRE, 500), pad_hi=(500, WIRE))
        cv.hwire("Metal5", xa, xb, y_t)
        cv.via("Via4", xb, y_t, pad_lo=(WIRE, 500), pad_hi=(500, WIRE))
        cv.vwire("Metal4", xb, y_t, yb)
    for name, rail, metal in (("GND", f.gnd_rail, f.ground_metal), ("VCC", f.vcc_rail, f.supply_metal),
                              ("VB", f.vb_rail, f.bias_metal)):
        c.add_port(name=name, center=((rail[0] + rail[1]) / 2000, 0.0), width=(rail[1] - rail[0]) / 1000,
                   orientation=270, layer=L[metal], port_type="electrical")
    return c


RAILS = ("VCC", "GND", "VB")
SPOT_STEP, SPOT_TRIES = 100, 40      # nm, count: the search for a link's via stack beside its pin
M3_SPACE = 210                       # M3.b


def _free_spot(c: gf.Component, x: int, y: int) -> tuple[int, int]:
    """The point nearest the pin's centre (x, y), on a grid of SPOT_STEP, where a via stack from
    the pin's own Metal2 up to Metal4 fits: its Metal2 pad inside the Metal2 shape under the pin,
    its Metal3 pad clear of every Metal3 shape already drawn (a slice may run a Metal3 route of
    another net over its pin)."""
    ly = c.kdb_cell.layout()
    m2 = kdb.Region(c.kdb_cell.begin_shapes_rec(ly.layer(*L["Metal2"]))).merged()
    m3 = kdb.Region(c.kdb_cell.begin_shapes_rec(ly.layer(*L["Metal3"]))).merged()
    mine = m2.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
    steps = sorted(((i, j) for i in range(-SPOT_TRIES, SPOT_TRIES + 1) for j in range(-SPOT_TRIES, SPOT_TRIES + 1)),
                   key=lambda ij: (ij[0] ** 2 + ij[1] ** 2, ij))
    for i, j in steps:
        sx, sy = x + i * SPOT_STEP, y + j * SPOT_STEP
        pad = kdb.Region(kdb.Box(sx - WIRE // 2, sy - 250, sx + WIRE // 2, sy + 250))
        if (pad - mine).is_empty() and m3.interacting(pad.sized(M3_SPACE)).is_empty():
            return sx, sy
    raise ValueError(f"column: no free spot for a via stack on the pin at ({x}, {y}) nm")


def _place_renamed(c: gf.Component, s: gf.Component, t: kdb.Trans, prefix: str, skip: set) -> None:
    """Copy slice ``s`` flat into ``c`` at ``t``. Every pin label but the rails' gets ``prefix``
    (the CDL instance name of the slice, cells/column/column.cdl), so that the slices' pins stay
    apart in the array; the labels of pins in ``skip`` (joined to another slice: inner nets of the
    array) and of a slice's inner nets are left out, since in the array they would read as pins."""
    ly = c.kdb_cell.layout()
    pins = {p.name for p in s.ports} - set(skip)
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
