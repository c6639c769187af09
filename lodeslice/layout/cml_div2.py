"""cml_div2: CML divide-by-2 of two cml_latch slices abutted in y (cells/cml_div2/cml_div2.cdl is
its independent, hand-written netlist; LVS compares the two, this generator never reads it).

Floorplan (two slices of the template, one pitch wide, twice its height):
  slice 0 (bottom)   master XM, as cml_latch draws it
  slice 1 (top)      slave XS, cml_latch mirrored in y, so that both latches' output rows face
                     the boundary between them and the loop's wires stay short
The rails (VCC, GND on the supply metal, VB on the bias metal) run through both slices.
Wiring between the latches, over them (neither latch draws Metal4 off the VB rail, nor Metal5):
at each latch pin a via stack from its Metal2 pin up to Metal4; a Metal4 riser at the pin's x to
the net's own Metal5 track; the track across to the other pin's x; a Metal4 riser down to it. Two
nets whose risers would share a column one above the other are ordered on their tracks; where
that order would close a cycle (the loop's feedback Q, and CK), one end jogs on Metal5 at the
pin's own height to a free column beside it (JOG_UM).
Nets (CDL): QMB = XM.QB-XS.D, QM = XM.Q-XS.DB, Q = XS.Q-XM.D, QB = XS.QB-XM.DB,
CK = XM.CKB-XS.CK, CKB = XM.CK-XS.CKB. Ports: CK and CKB on the master's clock pins, Q and QB
on the slave's output pins (Metal2, as cml_latch's), VCC, GND (Metal3 rails) and VB (Metal4).
"""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as kdb

from lodeslice.layout.cml_latch import cml_latch
from lodeslice.layout.common import L, PAD, WIRE, Canvas, draw_frame, frame, nm, snap

JOG_UM = 0.95           # a jogged riser's column: this far beside its pin, away from the other pin
TRACK_MARGIN_UM = 0.6   # the loop's tracks keep this from the output pins' rows
CLOCK_TRACK_UM = 0.9    # the clock tracks: this and twice this above the master's clock pins


def _copy(c: gf.Component, s: gf.Component, t: kdb.Trans) -> None:
    """Copy a latch flat into ``c`` at ``t``, without its labels (the divider labels its ports)."""
    ly = c.kdb_cell.layout()
    for idx in ly.layer_indexes():
        if ly.get_info(idx).datatype == 25:
            continue
        it = s.kdb_cell.begin_shapes_rec(idx)
        while not it.at_end():
            sh = it.shape()
            tt = kdb.ICplxTrans(t) * it.trans()
            if sh.is_text():
                c.kdb_cell.shapes(idx).insert(sh.text.transformed(tt))
            elif sh.is_box():
                c.kdb_cell.shapes(idx).insert(sh.box.transformed(tt))
            else:
                c.kdb_cell.shapes(idx).insert(sh.polygon.transformed(tt))
            it.next()


def _stack(cv: Canvas, x: int, y: int, to_m5: bool) -> None:
    """Metal2 pin -> Metal4 (and on to Metal5) at one point, pads of legal area."""
    cv.via("Via2", x, y, pad_lo=(WIRE, 500), pad_hi=(WIRE, 500))
    cv.via("Via3", x, y, pad_lo=(WIRE, 500), pad_hi=(WIRE, 500))
    if to_m5:
        cv.via("Via4", x, y, pad_lo=(WIRE, 500), pad_hi=(500, WIRE))


def _route(cv: Canvas, a: tuple[int, int], b: tuple[int, int], y_t: int,
           col_a: int | None = None, col_b: int | None = None) -> None:
    """Pin a -> pin b: risers on Metal4 at col_a / col_b (default: the pins' x; otherwise a
    Metal5 jog at the pin's height), the Metal5 track at y_t between them."""
    for (x, y), col in ((a, col_a), (b, col_b)):
        jog = col is not None and col != x
        _stack(cv, x, y, jog)
        cx = col if jog else x
        if jog:
            cv.hwire("Metal5", x, cx, y)
            cv.via("Via4", cx, y, pad_lo=(WIRE, 500), pad_hi=(500, WIRE))
        cv.vwire("Metal4", cx, y, y_t)
        cv.via("Via4", cx, y_t, pad_lo=(WIRE, 500), pad_hi=(500, WIRE))
    xa = col_a if col_a is not None else a[0]
    xb = col_b if col_b is not None else b[0]
    cv.hwire("Metal5", xa, xb, y_t)


@gf.cell
def cml_div2(template: str | None = None) -> gf.Component:
    """cml_div2 on the template's pitch, two slices high.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: CK, CKB, Q, QB (Metal2 pins), VCC, GND (Metal3 rails) and VB (Metal4 rail), the rails
    edge to edge in y.
    """
    f = frame(template)
    H = f.height
    c = gf.Component()
    cv = Canvas(c)
    lat = cml_latch(template=template)
    _copy(c, lat, kdb.Trans(0, 0))                       # master
    _copy(c, lat, kdb.Trans(kdb.Trans.M0, 0, 2 * H))      # slave, mirrored in y
    # the frame of the two slices: outline and rails over the full height, with their labels
    cv.box("prBoundary", 0, 0, f.width, 2 * H)
    cv.pin("GND", f.ground_metal, f.gnd_rail[0], 0, f.gnd_rail[1], 2 * H)
    cv.pin("VCC", f.supply_metal, f.vcc_rail[0], 0, f.vcc_rail[1], 2 * H)
    cv.pin("VB", f.bias_metal, f.vb_rail[0], 0, f.vb_rail[1], 2 * H)

    pin = {p.name: (snap(p.center[0] * 1000), snap(p.center[1] * 1000)) for p in lat.ports}
    m = dict(pin)                                              # master pins
    s = {k: (x, 2 * H - y) for k, (x, y) in pin.items()}      # slave pins
    jog = nm(JOG_UM)
    # the loop's four tracks between the two output rows: QMB < QB < QM < Q (the order that keeps
    # the risers sharing a column apart: QMB/QB at XM.QB's x, QM/Q at XM.Q's, QB/QM at XM.DB's)
    lo, hi = m["Q"][1] + nm(TRACK_MARGIN_UM), s["Q"][1] - nm(TRACK_MARGIN_UM)
    if hi - lo < 3 * (WIRE + 400):
        raise ValueError("cml_div2: the output rows are too close for the loop's four tracks")
    y_t = [snap(lo + i * (hi - lo) / 3) for i in range(4)]
    _route(cv, m["QB"], s["D"], y_t[0])                                    # QMB
    _route(cv, s["QB"], m["DB"], y_t[1])                                   # QB
    _route(cv, m["Q"], s["DB"], y_t[2])                                    # QM
    _route(cv, s["Q"], m["D"], y_t[3], col_b=m["D"][0] + jog)              # Q: jog beside XM.D
    # clock: CK = XM.CKB - XS.CK (jog beside XS.CK), CKB = XM.CK - XS.CKB; CK's track below CKB's
    y_ck = m["CK"][1] + nm(CLOCK_TRACK_UM)
    _route(cv, m["CKB"], s["CK"], y_ck, col_b=s["CK"][0] + jog)
    _route(cv, m["CK"], s["CKB"], y_ck + nm(CLOCK_TRACK_UM))
    # port labels on the Metal2 pins
    for name, (x, y) in (("CK", m["CKB"]), ("CKB", m["CK"]), ("Q", s["Q"]), ("QB", s["QB"])):
        cv.label(name, "Metal2", x, y)
        c.add_port(name=name, center=(x / 1000, y / 1000), width=WIRE / 1000, orientation=90,
                   layer=L["Metal2"], port_type="electrical")
    return c
