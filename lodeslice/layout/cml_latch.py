"""cml_latch slice: series-gated CML D latch (cells/cml_latch/cml_latch.cdl is its independent,
hand-written netlist; LVS compares the two, this generator never reads it).

Floorplan (x centred on the VB rail, rows of npn13G2 sharing their substrate-tie rings; the QB
half on the left is the mirror image of the Q half on the right):
  row 1   QD1 QX1 | QX2 QD2      collectors: QB track (left), Q track (right)
  row 2   RL1 QC1 | QC2 RL2      clock pair under the cross-coupled pair, loads outside it
  row 3   RE    QT               tail (Nx = TAIL_NX) centred, its emitter resistor to the left
Routing: Metal1 stubs out of the device strips, Metal2 horizontal on the template's tracks,
Metal3 vertical, VB on the Metal4 rail. The cross-coupled bases cross over the centre on two
Metal2 tracks, one track apart (the one place the halves differ). The loads' and the tail
resistor's current (~0.95 mA) leaves each rppd head on 3 or more Via1 and Via2 and runs on
Metal2/Metal3 at least 0.5 um wide (cells/cml_latch/notes.md); the loads' VCC heads sit on a
Metal3 line to the VCC rail.
"""
from __future__ import annotations

import gdsfactory as gf

from lodeslice.layout.common import (
    PAD, STUB, WIRE, Canvas, Device, Frame, draw_frame, frame, hbt, nm, ring_tie, rppd, rppd_head,
    snap)

# --- device sizes: equal to cells/cml_latch/cml_latch.cdl (LVS compares them) --------------
RL_W_UM = 1.0          # RL1, RL2: rppd width
RL_L_UM = 0.7          # RL1, RL2: rppd length (the designer's knob; the body grows downwards)
RE_W_UM = 4.5          # RE: rppd width
RE_L_UM = 0.5          # RE: rppd length
TAIL_NX = 6            # QT: emitters of the tail npn13G2 (all others Nx = 1)

# Only the cell's ports (the .SUBCKT ports of cells/cml_latch/cml_latch.cdl) carry a label on a
# label layer: the extractor makes every labelled top-level net a pin, and a slice's layout pins
# must equal its CDL ports. The inner nets (NA, NB, NT, NTE of the CDL) stay unlabelled; LVS
# pairs them by topology.

# --- placement (um; tracks of the template) ----------------------------------------------------
RING_UM = 0.5          # width of an npn13G2's substrate-tie ring; neighbours share one
ROW_TRACKS = 15        # row pitch in tracks (6.3 um; rings of adjacent rows overlap)
RL_DX_UM = 7.3         # RL1/RL2 centres at -/+ this from the slice centre
RE_DX_UM = 8.0         # RE centre at this left of the slice centre
QT_DX_UM = 4.0         # QT ring centre at this right of the slice centre (room for RE on the left)
B_DX_UM = 0.8          # base stubs at this beside the device centre
XC_JOG_DX_UM = 1.5     # cross-coupled routes drop onto the collector tracks this beyond QX1/QX2
TRK_C = 4              # collector tracks (Q, QB): this many tracks above row 1's centre
TRK_XC = (8, 6)        # cross-coupled routes QX1.B->Q and QX2.B->QB: tracks above row 1's centre
TRK_B = 4              # base pads: tracks below a row's centre
TRK_NB, TRK_NA = 6, 8  # emitter tracks below row 1's centre (NT: TRK_NB below row 2's)

# --- the loads' and the tail resistor's current paths (~0.95 mA at fast; "SG13G2 Process
# Specification", section 2.15: 0.4 mA per Via1..Via4, 2 mA per um of Metal2..Metal5) ---------
RL_VIAS = (3, 1)       # Via1 and Via2 on each load head: across (the Metal1 landing reaching past
                       # the 1 um head, so that 3 fit in one row: 1.2 mA), rows
RE_VIAS = 4            # Via1 on each head of RE (one row), Via2 from its bottom plate to GND
PATH_W = 600           # nm: Metal2 / Metal3 width on those paths (RE's straps, the loads' VCC line)
OUT_W = 500            # nm: the QB / Q tracks and risers (1.0 mA), no wider: they load the outputs
RISER_DX = 250         # nm: the risers this far towards the centre from the loads' centres


def via12(cv: Canvas, x: int, y: int) -> None:
    cv.via("Via1", x, y, pad_hi=(WIRE, 500))


def jump13(cv: Canvas, x: int, y: int) -> None:
    """Metal1 -> Metal3 at one point (Via1 + Via2, pads of legal area)."""
    cv.via("Via1", x, y, pad_hi=(WIRE, 500))
    cv.via("Via2", x, y, pad_lo=(WIRE, 500))


def stub(cv: Canvas, x: int, y_from: int, y_to: int) -> None:
    """Metal1 stub out of a device strip (at y_from) to a via centred at y_to."""
    a, b = min(y_from, y_to), max(y_from, y_to)
    ext = PAD // 2 + 5
    cv.box("Metal1", x - STUB // 2, a - (ext if y_to == a else 0), x + STUB // 2,
           b + (ext if y_to == b else 0))


def xc_base_route(cv: Canvas, x_qx1: int, x_qx2: int, y_b: int, y_c: int, y_x1: int, y_x2: int) -> None:
    """The cross-coupled pair's bases: QX1.B to Q's collector track, QX2.B to QB's.

    Each base pad (y_b, inner side of its device) rises on Metal3 to its crossing track (y_x1 or
    y_x2, Metal2), crosses the centre, and drops on Metal3 onto the other half's collector track
    (y_c) XC_JOG_DX_UM beyond the other device."""
    dx, jog = nm(B_DX_UM), nm(XC_JOG_DX_UM)
    # QX1 base -> Q (right half)
    xb, xj = x_qx1 + dx, x_qx2 + jog
    jump13(cv, xb, y_b)
    cv.vwire("Metal3", xb, y_b, y_x1)
    cv.via("Via2", xb, y_x1)
    cv.hwire("Metal2", xb, xj, y_x1)
    cv.via("Via2", xj, y_x1)
    cv.vwire("Metal3", xj, y_x1, y_c)
    cv.via("Via2", xj, y_c)
    # QX2 base -> QB (left half), the mirror image one crossing track lower
    xb, xj = x_qx2 - dx, x_qx1 - jog
    jump13(cv, xb, y_b)
    cv.vwire("Metal3", xb, y_b, y_x2)
    cv.via("Via2", xb, y_x2)
    cv.hwire("Metal2", xb, xj, y_x2)
    cv.via("Via2", xj, y_x2)
    cv.vwire("Metal3", xj, y_x2, y_c)
    cv.via("Via2", xj, y_c)


def rows(f: Frame, t1: Device, tt: Device) -> tuple[int, int, int]:
    """Centres (nm) of rows 1..3: on track centres, the stack centred in the slice height."""
    rp = ROW_TRACKS * f.track
    psd1, psdt = t1.regions[(14, 0)].bbox(), tt.regions[(14, 0)].bbox()
    stack = 2 * rp + psd1.top - psdt.bottom
    y3 = f.nearest_track((f.height - stack) / 2 - psdt.bottom)
    y1 = y3 + 2 * rp
    if y3 + psdt.bottom < f.edge_margin or y1 + psd1.top > f.height - f.edge_margin:
        raise ValueError(f"cml_latch needs more than {f.height / 1000} um of slice height")
    return y1, y3 + rp, y3


@gf.cell
def cml_latch(template: str | None = None) -> gf.Component:
    """cml_latch slice on the template's pitch and height.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: D, DB, CK, CKB, Q, QB (Metal2 pins on track centres, each reachable from a free
    Metal3 column), VCC, GND (Metal3 rails), VB (Metal4 rail), each rail edge to edge in y.
    """
    f = frame(template)
    c = gf.Component()
    cv = Canvas(c)
    draw_frame(cv, f)

    q1, qt = hbt(1), hbt(TAIL_NX)
    rl, re_ = rppd(RL_W_UM, RL_L_UM), rppd(RE_W_UM, RE_L_UM)
    T, xc, dx = f.track, f.xc, nm(B_DX_UM)
    ring, rt = q1.term("ring"), nm(RING_UM)
    hp = ring.width() - rt                                    # pitch of ring-sharing neighbours
    y1, y2, y3 = rows(f, q1, qt)

    # ---- devices ----
    x1, x2, x3, x4 = (xc + k * hp // 2 for k in (-3, -1, 1, 3))   # QD1 QX1 QX2 QD2
    for x in (x1, x2, x3, x4):
        cv.place(q1, x, y1)
    for x in (x2, x3):                                            # QC1 QC2
        cv.place(q1, x, y2)
    tring = qt.term("ring")
    xqt = xc + nm(QT_DX_UM) - snap((tring.left + tring.right) / 2)  # QT origin: ring QT_DX_UM right of centre
    cv.place(qt, xqt, y3)
    # substrate ties: Cont on QD1's ring, outer side, under the GND rail (all rings are merged)
    ring_tie(cv, f, x1 + ring.left + rt // 2, y1 + ring.bottom + rt + 250, y1 + ring.top - rt - 250)

    # emitter resistor: top pad on the track above QT's centre, body downwards
    y_ne = y3 + T
    re_top = y_ne - re_.term("P1").center().y + nm(RE_L_UM)
    xre = xc - nm(RE_DX_UM)
    cv.place(re_, xre - nm(RE_W_UM) // 2, re_top - nm(RE_L_UM))
    # loads: top pad (QB / Q) on a track of row 2, body downwards (the length is free above RE)
    y_rl = y2 + TRK_C * T
    rl_top = y_rl - rl.term("P1").center().y + nm(RL_L_UM)
    rl_bot = rl_top - nm(RL_L_UM)
    if rl_bot + rl.term("psd").bottom < re_top + re_.term("psd").top - nm(RE_L_UM) + 310:  # pSD.b
        raise ValueError(f"cml_latch: RL_L_UM = {RL_L_UM} um runs into RE")
    xr1, xr2 = xc - nm(RL_DX_UM), xc + nm(RL_DX_UM)
    for xr in (xr1, xr2):
        cv.place(rl, xr - nm(RL_W_UM) // 2, rl_bot)

    # ---- row 1: collectors on the QB (left) and Q (right) tracks ----
    yc_ = y1 + TRK_C * T
    cstrip, bstrip = q1.term("C"), q1.term("B")
    for x in (x1, x2, x3, x4):
        stub(cv, x, y1 + cstrip.bottom, yc_)
        cv.via("Via1", x, yc_)
    cv.hwire("Metal2", x1, x2, yc_, w=OUT_W)                  # QB
    cv.hwire("Metal2", x3, x4, yc_, w=OUT_W)                  # Q
    cv.pin("QB", "Metal2", xc - hp - 300, yc_ - WIRE // 2, xc - hp + 300, yc_ + WIRE // 2)
    cv.pin("Q", "Metal2", xc + hp - 300, yc_ - WIRE // 2, xc + hp + 300, yc_ + WIRE // 2)
    # bases: data pair outside (pins D, DB), cross-coupled pair inside
    yb = y1 - TRK_B * T
    for xb in (x1 - dx, x2 + dx, x3 - dx, x4 + dx):
        stub(cv, xb, y1 + bstrip.top, yb)
    for name, xb in (("D", x1 - dx), ("DB", x4 + dx)):
        via12(cv, xb, yb)
        cv.pin(name, "Metal2", xb - WIRE // 2, yb - 250, xb + WIRE // 2, yb + 250)
    xc_base_route(cv, x2, x3, yb, yc_, y1 + TRK_XC[0] * T, y1 + TRK_XC[1] * T)
    # emitters: NB (QX1, QX2) on the upper track, NA (QD1, QD2) on the lower one
    y_nb, y_na = y1 - TRK_NB * T, y1 - TRK_NA * T
    for x, ye in ((x1, y_na), (x2, y_nb), (x3, y_nb), (x4, y_na)):
        cv.box("Metal2", x - WIRE // 2, ye, x + WIRE // 2, y1)
    cv.hwire("Metal2", x2, x3, y_nb)
    cv.hwire("Metal2", x1, x4, y_na)

    # ---- row 2: clock pair (QC1 -> NA, QC2 -> NB) ----
    for x, ye in ((x2, y_na), (x3, y_nb)):
        stub(cv, x, y2 + cstrip.bottom, ye)
        cv.via("Via1", x, ye)
    ybc, y_nt = y2 - TRK_B * T, y2 - TRK_NB * T
    for name, xb in (("CK", x2 - dx), ("CKB", x3 + dx)):
        stub(cv, xb, y2 + bstrip.top, ybc)
        via12(cv, xb, ybc)
        cv.pin(name, "Metal2", xb - WIRE // 2, ybc - 250, xb + WIRE // 2, ybc + 250)
    for x in (x2, x3):                                        # emitters down to NT
        cv.box("Metal2", x - WIRE // 2, y_nt, x + WIRE // 2, y2)
    cv.hwire("Metal2", x2, x3, y_nt)

    # ---- loads: one row of 3 Via1 and 3 Via2 on each head. The top heads (QB / Q) rise on
    # Metal3 (a little towards the centre, off QD1's / QD2's emitter pads) to the collector
    # tracks, 3 Via2 into them; the bottom heads (VCC) sit on a Metal3 line to the VCC rail,
    # which no output crosses ----
    for xr, sgn in ((xr1, 1), (xr2, -1)):
        x0 = xr - nm(RL_W_UM) // 2
        p = rppd_head(cv, rl, x0, rl_bot, "P1", nx=RL_VIAS[0], ny=RL_VIAS[1], overhang=True)
        cv.via_array("Via2", xr, (p[1] + p[3]) // 2, *RL_VIAS)
        xu = xr + sgn * RISER_DX
        cv.box("Metal3", xu - OUT_W // 2, p[1], xu + OUT_W // 2, yc_)
        cv.via_array("Via2", xu, yc_, 3, 1)
        v = rppd_head(cv, rl, x0, rl_bot, "P2", nx=RL_VIAS[0], ny=RL_VIAS[1], overhang=True)
        cv.via_array("Via2", xr, (v[1] + v[3]) // 2, *RL_VIAS)
    yv = v[3] - PATH_W // 2 - 50                              # the VCC line: PATH_W of Metal3, below the heads
    cv.box("Metal3", v[0] - (xr2 - xr1), yv - PATH_W // 2, f.vcc_rail[0] + 100, yv + PATH_W // 2)

    # ---- row 3: tail ----
    ctail, btail, etail = qt.term("C"), qt.term("B"), qt.term("E")
    for x in (xc - 925, xc + 925):                            # collector up to NT
        stub(cv, x, y3 + ctail.bottom, y_nt)
        cv.via("Via1", x, y_nt)
    yvb = y3 - TRK_B * T                                      # base down to the VB rail
    stub(cv, xc, y3 + btail.top, yvb)
    cv.stack(xc, yvb, f.bias_metal)
    # emitter -> RE top (NE); RE bottom -> the GND rail (Via2 array into it)
    x0 = xre - nm(RE_W_UM) // 2
    p = rppd_head(cv, re_, x0, re_top - nm(RE_L_UM), "P1", nx=RE_VIAS)
    cv.box("Metal2", p[0], y_ne - PATH_W // 2, xqt + etail.left + PAD, y_ne + PATH_W // 2)
    p = rppd_head(cv, re_, x0, re_top - nm(RE_L_UM), "P2", nx=RE_VIAS)
    y_re2 = (p[1] + p[3]) // 2
    g = cv.via_array("Via2", f.gnd_x, y_re2, 2, 2)
    cv.box("Metal2", g[0], g[1], p[2], g[3])
    return c
