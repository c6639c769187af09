"""cml_buf slice: the divider's two-stage CML clock buffer (cells/cml_buf/cml_buf.cdl is its
independent, hand-written netlist; LVS compares the two, this generator never reads it).

Floorplan (x centred on the VB rail):
  row 1   QF2  Q3 | Q4  QF1      stage 2 inside, followers outside (ring-sharing npn13G2)
  row 2        Q2 | Q1           stage 1, each collector tied on Metal1 straight up to the base
                                 of the stage-2 device above it (Q2 -> Q3, Q1 -> Q4)
  row 3          QT              stage-2 tail (Nx = TAIL_NX), base on the VB rail
The rings of the three rows overlap and are tied to GND once, under the GND rail. The resistors
fill the two zones beside rows 2 and 3, each in two columns:
  left    outer (under the GND rail): RF2 hanging from QB, RL2 below it;
          inner: RT1 standing on the GND bus, RL3 hanging from NQB above it
  right   outer (under the VCC rail): RF1 hanging from Q, RE below it (wider, reaching into the
          inner column's x);  inner, bottom to top: RL1, RS, RL4 hanging from NQ
RL3 and RL4 hang right under row 1, so that NQB and NQ (the followers' bases, the nodes of the
buffer that the divider's toggle rate feels most) stay short.
The resistors are wide enough for the process's current-density limits ("SG13G2 Process
Specification", sections 2.8 and 2.15; cells/cml_buf/notes.md), and every head carries its
current out on an array of Via1 (``rppd_head``) and, where its own plate goes on up, of Via2.
Routing: Metal2 plates and straps, Metal3 drops; wide straps where a resistor's current runs:
a GND bus (Metal2 and Metal3) along the bottom to the GND rail, a VCC strap (Metal2 and Metal3)
along the top from the VCC rail, the follower outputs dropping on wide Metal2 to the RF heads.
VB on the Metal4 rail. Only the ports carry labels.
"""
from __future__ import annotations

import gdsfactory as gf

from lodeslice.layout.common import (
    PAD, STUB, VIA_PITCH, WIRE, Canvas, Device, Frame, draw_frame, frame, hbt, nm, ring_tie, rppd,
    rppd_head, snap)

# --- device sizes: equal to cells/cml_buf/cml_buf.cdl (LVS compares them) ------------------
RL1_W_UM = 1.3         # RL1, RL2: stage-1 loads, rppd width (~1.4 mA at fast: 1.2 mA/um, section 2.8)
RL1_L_UM = 0.73        # RL1, RL2: rppd length (~200 ohm: stage-1 swing ~0.22 V at ~1.1 mA)
RT1_W_UM = 1.3         # RT1: stage-1 resistor tail, rppd width
RT1_L_UM = 7.145       # RT1: rppd length (~1.48 kohm: ~1.1 mA at typ); stands on the GND bus, NS1 on top
RL3_W_UM = 1.0         # RL3, RL4: stage-2 loads, rppd width
RL3_L_UM = 1.1         # RL3, RL4: rppd length (~350 ohm: output swing ~225 mV at ~640 uA)
RS_W_UM = 0.8          # RS: rppd width (between stage 2's emitters and the tail)
RS_L_UM = 3.35         # RS: rppd length (drops ~0.7 V at ~640 uA: the tail's Vce stays below the limit)
RE_W_UM = 3.0          # RE: rppd width (tail emitter resistor; Widlar with bias_ref: ~640 uA)
RE_L_UM = 0.5          # RE: rppd length
RF_W_UM = 2.1          # RF1, RF2: rppd width (follower pull-downs, ~2.2 mA at fast)
RF_L_UM = 7.105        # RF1, RF2: rppd length (~0.91 kohm: ~1.8 mA per follower at typ); hang from Q/QB
TAIL_NX = 4            # QT: emitters of the tail npn13G2 (all others Nx = 1)

# --- placement (um; tracks of the template) ----------------------------------------------------
RING_UM = 0.5          # width of an npn13G2's substrate-tie ring; neighbours share one
ROW_TRACKS = 15        # row pitch in tracks (rings of adjacent rows overlap, as in cml_latch)
B_DX_UM = 0.8          # base stubs at this beside the device centre
LINK_DX_UM = 0.6       # Metal1 link stage-1 collector -> stage-2 base, this beside the centre
OUTER_DX_UM = 10.8     # outer resistor columns (RF2 / RF1) centred at -/+ this from the slice centre
INNER_DX_UM = 7.41     # inner resistor columns (RT1 / RL1, RS) centred at -/+ this
LOAD2_DX_UM = 7.26     # RL3 / RL4 (in the inner columns) centred at -/+ this: NQB / NQ kept off the followers
RE_DX_UM = 10.35       # RE centre at this right of the slice centre
N1_DX_UM = 4.65        # N1 / N1B Metal3 drops at -/+ this from the slice centre
NS_DX_UM = 6.45        # NS Metal3 riser at this right of the slice centre
NS1_DX_UM = 6.15       # NS1 Metal2 drop (to RT1's top head) at this left of the slice centre
NT_DX_UM = 3.245       # QT collector vias centred at this right of the slice centre
NTE_DX_UM = 3.5        # NTE strap leaves QT's emitter pad at this right of the slice centre
RE_NTE_DX_UM = 0.58    # RE's NTE vias centred this left of RE's centre
VCCL_DX_UM = 9.3       # the left loads' VCC riser (Metal3) at this left of the slice centre
DROP_X_UM = (2.75, 3.95)   # QB drop (Metal2) from the slice's left edge; Q mirrors it
TRK_C = 4              # stage-2 collector tracks (NQB, NQ): tracks above row 1's centre
TRK_B = 4              # base pads: tracks below a row's centre
TRK_NS = 6             # stage-2 emitters (NS): tracks below row 1's centre
TRK_PIN_OUT = 8        # QB/Q pins: tracks below row 1's centre, on the output drops
EXT_SPACE = 310        # EXTBlock space (EXTB.b, EXTB.c) between resistors and to pSD, nm
WIDE_SPACE = 240       # Metal1..5 space next to a line wider than 0.39 um (Mn.e), nm

# --- widths of the straps that carry a resistor's current (nm; 2 mA/um on Metal2..5, section
# 2.15; every one with margin over the largest fast-corner current it carries) -----------------
BUS_W = 1200           # GND bus, Metal2 and Metal3 each: RF1 + RE (~2.8 mA) in parallel
DROP_W = 1200          # QB / Q drops (~2.2 mA)
S1_W = 800             # stage-1 paths: NS1, N1, N1B, the left loads' VCC (~1.4 mA)
S2_W = 400             # stage-2 paths: NS, NT, NTE, NQ, NQB (~0.64 mA)
FOLLOWER_M1_W = 2400   # Metal1 over a follower's collector up to its Via1 (1 mA/um on Metal1)
FOLLOWER_TRIM = 350    # ... its inner end this short of the strip's (away from NQB / NQ)
FOLLOWER_V2_UM = 3.3   # Via2 between the VCC straps over QF1, this from the slice's right edge


def via12(cv: Canvas, x: int, y: int) -> None:
    cv.via("Via1", x, y, pad_hi=(WIRE, 500))


def jump23(cv: Canvas, x: int, y: int) -> None:
    """Metal2 -> Metal3 at one point."""
    cv.via("Via2", x, y)


def stub(cv: Canvas, x: int, y_from: int, y_to: int) -> None:
    """Metal1 stub out of a device strip (at y_from) to a via centred at y_to."""
    a, b = min(y_from, y_to), max(y_from, y_to)
    ext = PAD // 2 + 5
    cv.box("Metal1", x - STUB // 2, a - (ext if y_to == a else 0), x + STUB // 2,
           b + (ext if y_to == b else 0))


def rows(f: Frame, t1: Device) -> tuple[int, int, int]:
    """Centres (nm) of rows 1..3: row 1 on the highest track that keeps its pSD edge_margin from
    the top edge, rows 2 and 3 ROW_TRACKS apart below it."""
    psd = t1.regions[(14, 0)].bbox()
    k = (f.height - f.edge_margin - psd.top - f.track // 2) // f.track
    y1 = f.track_center(k)
    return y1, y1 - ROW_TRACKS * f.track, y1 - 2 * ROW_TRACKS * f.track


def place_r(cv: Canvas, dev: Device, xc: int, y_p: int, pad: str) -> tuple[int, int]:
    """Place an rppd centred at x = xc with its pad ``pad`` (P1 top, P2 bottom) centred at y_p;
    returns its origin (the body's lower left corner)."""
    x0, y0 = xc - dev.term("body").width() // 2, y_p - dev.term(pad).center().y
    cv.place(dev, x0, y0)
    return x0, y0


def ext_below(dev: Device) -> int:
    """Distance from an rppd's P2 pad centre down to its EXTBlock edge (nm)."""
    return dev.term("P2").center().y - dev.regions[(111, 0)].bbox().bottom


def ext_above(dev: Device) -> int:
    """Distance from an rppd's P1 pad centre up to its EXTBlock edge (nm)."""
    return dev.regions[(111, 0)].bbox().top - dev.term("P1").center().y


def ext_box(dev: Device, x0: int, y0: int):
    return dev.regions[(111, 0)].bbox().moved(x0, y0)


@gf.cell
def cml_buf(template: str | None = None) -> gf.Component:
    """cml_buf slice on the template's pitch and height.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: A, AB (Metal2 pads on stage 1's bases), Q, QB (Metal2 pins on the followers'
    emitter drops), VCC, GND (Metal3 rails), VB (Metal4 rail), each rail edge to edge in y.
    """
    f = frame(template)
    c = gf.Component()
    cv = Canvas(c)
    draw_frame(cv, f)

    q1, qt = hbt(1), hbt(TAIL_NX)
    rl1, rt1 = rppd(RL1_W_UM, RL1_L_UM), rppd(RT1_W_UM, RT1_L_UM)
    rl3, rs = rppd(RL3_W_UM, RL3_L_UM), rppd(RS_W_UM, RS_L_UM)
    re_, rf = rppd(RE_W_UM, RE_L_UM), rppd(RF_W_UM, RF_L_UM)
    T, xc, dx = f.track, f.xc, nm(B_DX_UM)
    ring, rt = q1.term("ring"), nm(RING_UM)
    hp = ring.width() - rt                                    # pitch of ring-sharing neighbours
    y1, y2, y3 = rows(f, q1)
    psd1, psdt = q1.regions[(14, 0)].bbox(), qt.regions[(14, 0)].bbox()
    if y3 + psdt.bottom < f.edge_margin:
        raise ValueError(f"cml_buf needs more than {f.height / 1000} um of slice height")
    if f.vcc_rail[0] < xc + nm(OUTER_DX_UM) - nm(RF_W_UM) // 2 \
            or f.gnd_rail[1] > xc - nm(OUTER_DX_UM) + nm(RF_W_UM) // 2:
        raise ValueError("cml_buf: the outer resistor columns must lie under the rails")
    top_limit = y1 + psd1.bottom - EXT_SPACE                 # resistors' EXTBlock stays below row 1
    hw = PAD // 2                                              # half a via's landing (145)

    # ---- devices ----
    xf2, xq3, xq4, xf1 = (xc + k * hp // 2 for k in (-3, -1, 1, 3))   # row 1: QF2 Q3 Q4 QF1
    for x in (xf2, xq3, xq4, xf1):
        cv.place(q1, x, y1)
    xq2, xq1 = xq3, xq4                                       # row 2: Q2 under Q3, Q1 under Q4
    for x in (xq2, xq1):
        cv.place(q1, x, y2)
    tring = qt.term("ring")
    xqt = xc - snap((tring.left + tring.right) / 2)         # row 3: QT, ring centred
    cv.place(qt, xqt, y3)
    # substrate ties: Cont on QF2's ring, outer side, under the GND rail (all rings are merged)
    ring_tie(cv, f, xf2 + ring.left + rt // 2, y1 + ring.bottom + rt + 250, y1 + ring.top - rt - 250)
    cstrip, bstrip, estrip = q1.term("C"), q1.term("B"), q1.term("E")
    ctail, btail, etail = qt.term("C"), qt.term("B"), qt.term("E")

    # ---- the y of the resistor heads and straps ----
    y_c = y1 + TRK_C * T                                      # stage-2 collector tracks
    bus = (f.edge_margin, f.edge_margin + BUS_W)             # GND bus along the bottom
    VCC_Y = (y_c + S2_W // 2 + 900, f.height - f.edge_margin)   # VCC strap along the top, clear of NQ/NQB
    y_hi = top_limit - ext_above(rf)                          # top heads of RF1/RF2 and RL3/RL4
    y_lo = bus[1] + WIDE_SPACE + hw                           # lowest head above the bus (RL2: VCC)
    y_rt1 = f.edge_margin + ext_below(rt1)                    # RT1's bottom head (GND), in the bus
    y_nte = bus[1] + WIDE_SPACE + S2_W // 2 + 10              # RE's top head: NTE, its strap on it
    y_rl1 = y_nte + S2_W // 2 + WIDE_SPACE + hw               # RL1 bottom head (VCC)
    y_nt = y3 + ctail.center().y                              # RS bottom head (NT): on QT's collector strip

    # ---- resistors: left zone ----
    xo_l, xo_r = xc - nm(OUTER_DX_UM), xc + nm(OUTER_DX_UM)
    xi_l, xi_r = xc - nm(INNER_DX_UM), xc + nm(INNER_DX_UM)
    rf2 = place_r(cv, rf, xo_l, y_hi, "P1")                   # RF2: QB (top) - GND
    rl2p = place_r(cv, rl1, xo_l, y_lo, "P2")                 # RL2: VCC (bottom) - N1 (top)
    rt1p = place_r(cv, rt1, xi_l, y_rt1, "P2")                # RT1: GND (bottom) - NS1 (top)
    rl3p = place_r(cv, rl3, xc - nm(LOAD2_DX_UM), y_hi, "P1")  # RL3: VCC (bottom) - NQB (top)
    # ---- resistors: right zone ----
    rf1 = place_r(cv, rf, xo_r, y_hi, "P1")                   # RF1: Q (top) - GND
    xre = xc + nm(RE_DX_UM)
    rep = place_r(cv, re_, xre, y_nte, "P1")                  # RE: NTE (top) - GND (in the bus)
    rl1p = place_r(cv, rl1, xi_r, y_rl1, "P2")                # RL1: VCC (bottom) - N1B (top)
    rsp = place_r(cv, rs, xi_r, y_nt, "P2")                   # RS: NT (bottom) - NS (top)
    rl4p = place_r(cv, rl3, xc + nm(LOAD2_DX_UM), y_hi, "P1")  # RL4: VCC (bottom) - NQ (top)
    # the placement's own checks (the DRC gate judges the rest)
    exts = [ext_box(d, *p) for d, p in ((rf, rf2), (rl3, rl3p), (rt1, rt1p), (rl1, rl2p), (rf, rf1),
                                         (re_, rep), (rl1, rl1p), (rs, rsp), (rl3, rl4p))]
    for e in exts:
        if e.top > top_limit or e.bottom < f.edge_margin or e.left < f.edge_margin \
                or e.right > f.width - f.edge_margin:
            raise ValueError(f"cml_buf: a resistor's EXTBlock {e} leaves its zone")
    for i, a in enumerate(exts):
        for b in exts[i + 1:]:
            if not (a.enlarged(EXT_SPACE - 1, EXT_SPACE - 1) & b).empty():
                raise ValueError(f"cml_buf: resistors {a} and {b} closer than EXTB.b")
    row2_psd = y2 + psd1.bottom, xq2 + psd1.left, xq1 + psd1.right
    for e in exts:
        if e.top > row2_psd[0] - EXT_SPACE and row2_psd[1] - EXT_SPACE < e.right and e.left < row2_psd[2] + EXT_SPACE:
            raise ValueError(f"cml_buf: resistor {e} runs into row 2's pSD")

    # ---- resistor heads: Via1 arrays (rows beyond the first go towards the body unless the
    # neighbouring head is too close), Metal2 plates ----
    h = {}
    h["RF2.QB"] = rppd_head(cv, rf, *rf2, "P1", ny=2)
    h["RF2.GND"] = rppd_head(cv, rf, *rf2, "P2", ny=2)
    h["RF1.Q"] = rppd_head(cv, rf, *rf1, "P1", ny=2)
    h["RF1.GND"] = rppd_head(cv, rf, *rf1, "P2", ny=2)
    h["RT1.NS1"] = rppd_head(cv, rt1, *rt1p, "P1", ny=2)
    h["RT1.GND"] = rppd_head(cv, rt1, *rt1p, "P2", ny=2)
    h["RL2.VCC"] = rppd_head(cv, rl1, *rl2p, "P2", ny=2)
    h["RL2.N1"] = rppd_head(cv, rl1, *rl2p, "P1", ny=2, inward=False)
    h["RL1.VCC"] = rppd_head(cv, rl1, *rl1p, "P2", ny=2)
    h["RL1.N1B"] = rppd_head(cv, rl1, *rl1p, "P1", ny=2, inward=False)
    h["RL3.VCC"] = rppd_head(cv, rl3, *rl3p, "P2")
    h["RL3.NQB"] = rppd_head(cv, rl3, *rl3p, "P1")
    h["RL4.VCC"] = rppd_head(cv, rl3, *rl4p, "P2")
    h["RL4.NQ"] = rppd_head(cv, rl3, *rl4p, "P1")
    h["RS.NT"] = rppd_head(cv, rs, *rsp, "P2")
    h["RS.NS"] = rppd_head(cv, rs, *rsp, "P1")
    h["RE.GND"] = rppd_head(cv, re_, *rep, "P2", nx=4)
    # RE's top head: its three Via1 on the head's left part, clear of RF1's GND strap
    h["RE.NTE"] = rppd_head(cv, re_, *rep, "P1", nx=3, dx=-nm(RE_NTE_DX_UM))

    # ---- GND: the bus (Metal2 and Metal3) along the bottom, into the GND rail; RT1, RE and
    # RF1 on it; RF2 (under the rail) straight up into the rail ----
    g0, g1 = f.gnd_rail
    rf1g = h["RF1.GND"]
    cv.box("Metal2", g0 + 35, bus[0], rf1g[2], bus[1])
    cv.box("Metal3", g0, bus[0], f.vcc_rail[0] - WIDE_SPACE, bus[1])
    ym = (bus[0] + bus[1]) // 2
    cv.via_array("Via2", (g0 + g1) // 2, ym, 5, 2)
    cv.via_array("Via2", f.vcc_rail[0] - WIDE_SPACE - 1300, ym, 3, 2)
    cv.box("Metal2", rf1g[2] - DROP_W, bus[0], rf1g[2], rf1g[3])       # RF1's GND down to the bus
    rf2g, rt1g = h["RF2.GND"], h["RT1.GND"]
    if rt1g[3] > bus[1]:
        raise ValueError("cml_buf: RT1's bottom head leaves the GND bus")
    v = cv.via_array("Via2", (g0 + g1) // 2, (rf2g[1] + rf2g[3]) // 2, 5, 2)   # RF2 up into the rail
    cv.box("Metal2", v[0], rf2g[1], rf2g[2], rf2g[3])

    # ---- VCC: the strap (Metal2 and Metal3) across the top from the rail; followers' collectors
    # up to it; the left loads on a Metal3 riser (RL2 on a Metal2 strap to its foot, RL3 on a
    # Metal3 hop); the right loads on Metal3 straps to the rail ----
    v0, v1 = f.vcc_rail
    xvl = xc - nm(VCCL_DX_UM)                                 # the left loads' VCC riser
    yv = (VCC_Y[0] + VCC_Y[1]) // 2
    cv.box("Metal2", xvl - S1_W // 2, VCC_Y[0], v1 - 150, VCC_Y[1])
    cv.box("Metal3", xvl - S1_W // 2, VCC_Y[0], v0 + 100, VCC_Y[1])
    cv.via_array("Via2", (v0 + v1) // 2, yv, 4, 2)
    cv.via_array("Via2", xvl, yv, 2, 2)
    for xf, sgn in ((xf2, -1), (xf1, 1)):                      # followers' collectors: Metal1 from
        xi = xf - sgn * (cstrip.right - FOLLOWER_TRIM)        # the strip's inner end outwards,
        xo = xi + sgn * FOLLOWER_M1_W                         # wider than the strip (~2.2 mA)
        cv.box("Metal1", min(xi, xo), y1 + cstrip.bottom, max(xi, xo), VCC_Y[1] - 50)
        cv.via_array("Via1", (xi + xo) // 2, yv, 4, 2)
    for x in (xvl + S1_W // 2 + WIDE_SPACE + 2 * VIA_PITCH, f.width - nm(FOLLOWER_V2_UM)):
        cv.via_array("Via2", x, yv, 4, 2)                     # the two straps in parallel
    vl2, vl3 = h["RL2.VCC"], h["RL3.VCC"]
    cv.box("Metal2", vl2[0], vl2[1], xvl + S1_W // 2, vl2[1] + S1_W)
    cv.via_array("Via2", xvl, (vl2[1] + vl2[3]) // 2, 2, 2)
    cv.box("Metal3", xvl - S1_W // 2, vl2[1], xvl + S1_W // 2, VCC_Y[0] + 100)
    yl3 = (vl3[1] + vl3[3]) // 2
    cv.via_array("Via2", (vl3[0] + vl3[2]) // 2, yl3, 2, 1)
    cv.box("Metal3", xvl, yl3 - S2_W // 2, vl3[2], yl3 + S2_W // 2)
    vl1 = h["RL1.VCC"]                                         # RL1: Via2 on its plate, Metal3 to the rail
    cv.via_array("Via2", (vl1[0] + vl1[2]) // 2, (vl1[1] + vl1[3]) // 2, 3, 2)
    cv.box("Metal3", vl1[0], vl1[1], v0 + 100, vl1[1] + S1_W)
    vl4 = h["RL4.VCC"]
    cv.via_array("Via2", (vl4[0] + vl4[2]) // 2, (vl4[1] + vl4[3]) // 2, 2, 1)
    cv.box("Metal3", vl4[0], (vl4[1] + vl4[3]) // 2 - S2_W // 2, v0 + 100, (vl4[1] + vl4[3]) // 2 + S2_W // 2)

    # ---- outputs: followers' emitters drop on wide Metal2 to the RF top heads (QB left, Q right) ----
    y_pin = y1 - TRK_PIN_OUT * T
    d0, d1 = nm(DROP_X_UM[0]), nm(DROP_X_UM[1])
    for name, xf, (xa, xb), plate in (("QB", xf2, (d0, d1), h["RF2.QB"]),
                                      ("Q", xf1, (f.width - d1, f.width - d0), h["RF1.Q"])):
        if not (xf + estrip.left <= xa and xb <= xf + estrip.right):
            raise ValueError(f"cml_buf: the {name} drop leaves its follower's emitter pad")
        cv.box("Metal2", xa, plate[1], xb, y1 + estrip.bottom + 200)
        cv.box("Metal2", min(xa, plate[0]), plate[3] - DROP_W, max(xb, plate[2]), plate[3])
        # the pin where the array's link can stack its vias: QB beside the VCC riser over its drop
        xp = xb - hw - 55 if name == "QB" else (xa + xb) // 2
        cv.pin(name, "Metal2", xp - WIRE // 2, y_pin - 250, xp + WIRE // 2, y_pin + 250)

    # ---- row 1: stage-2 collectors on the NQB (left) / NQ (right) tracks (2 Via1 each), Metal3
    # drops straight down onto RL3's / RL4's top heads (2 Via2), the followers' bases on them ----
    yb, y_nst = y1 - TRK_B * T, y1 - TRK_NS * T
    for xq, xf, head in ((xq3, xf2, h["RL3.NQB"]), (xq4, xf1, h["RL4.NQ"])):
        xj = (head[0] + head[2]) // 2
        cv.box("Metal1", xq - 350, y1 + cstrip.bottom, xq + 350, y_c + hw)
        cv.via_array("Via1", xq, y_c, 2, 1)
        v = cv.via_array("Via2", xj, y_c, 2, 1)
        a, b = sorted((xq, xj))
        cv.box("Metal2", min(a - 350, v[0]), y_c - S2_W // 2, max(b + 350, v[2]), y_c + S2_W // 2)
        cv.via_array("Via2", xj, (head[1] + head[3]) // 2, 2, 1)
        cv.box("Metal3", xj - S2_W // 2, head[1], xj + S2_W // 2, y_c)
        xb = xf + dx if xf < xc else xf - dx                  # follower base, inner side
        stub(cv, xb, y1 + bstrip.top, yb)
        via12(cv, xb, yb)
        jump23(cv, xb, yb)
        a, b = sorted((xb, xj))
        cv.box("Metal3", a - (PAD + 10) // 2, yb - (PAD + 10) // 2, b + S2_W // 2, yb + (PAD + 10) // 2)

    # ---- stage-2 emitters (NS) down to their track, over to a Metal3 riser, down to RS's top ----
    for xq in (xq3, xq4):
        cv.box("Metal2", xq - S2_W // 2, y_nst - S2_W // 2, xq + S2_W // 2, y1 + estrip.bottom + 200)
    xns = xc + nm(NS_DX_UM)
    v_top = cv.via_array("Via2", xns - VIA_PITCH // 2, y_nst, 2, 1)
    cv.box("Metal2", xq3 - S2_W // 2, y_nst - S2_W // 2, v_top[2], y_nst + S2_W // 2)
    ns = h["RS.NS"]
    yns = (ns[1] + ns[3]) // 2
    v_bot = cv.via_array("Via2", xns + VIA_PITCH // 2, yns, 2, 1)
    cv.box("Metal2", v_bot[0], yns - S2_W // 2, ns[2], yns + S2_W // 2)
    cv.box("Metal3", xns - S2_W // 2, yns - S2_W // 2, xns + S2_W // 2, y_nst + S2_W // 2)

    # ---- row 2: stage 1. Collectors: Metal1 plates over the strips' outer halves (the links up to
    # the stage-2 bases), 2 x 2 Via1, Metal2 straps out to the N1 / N1B drops (Metal3), which
    # end on RL2's / RL1's top heads. Emitters: Metal2 risers to the NS1 strap, over to RT1 ----
    link, y_cs = nm(LINK_DX_UM), y2 + cstrip.center().y
    ycp = y_cs + 50 + VIA_PITCH // 2                           # the collector arrays' centre
    for xq, sgn, head in ((xq2, -1, h["RL2.N1"]), (xq1, 1, h["RL1.N1B"])):
        xl = xq + sgn * link                                  # collector -> stage-2 base, Metal1
        cv.box("Metal1", xl - STUB // 2, y2 + cstrip.top - 40, xl + STUB // 2, y1 + bstrip.bottom + 40)
        xa = xq + sgn * (cstrip.width() // 2 - 350)           # the array over the strip's outer part
        p = cv.via_array("Via1", xa, ycp, 2, 2)
        cv.box("Metal1", p[0] - (500 if sgn > 0 else 0), y2 + cstrip.bottom,   # 1.2 um of Metal1
               p[2] + (500 if sgn < 0 else 0), p[3])                         # up to the top row
        xdrop = xc + sgn * nm(N1_DX_UM)
        d = cv.via_array("Via2", xdrop, ycp, 2, 2)
        a, b = sorted((p[0], d[2]))
        cv.box("Metal2", min(a, d[0]), p[1], max(b, p[2]), p[1] + S1_W)
        db = cv.via_array("Via2", xdrop, (head[1] + head[3]) // 2, 2, 2)
        a, b = sorted((head[0], db[2]))
        cv.box("Metal2", min(a, db[0]), head[3] - S1_W, max(b, head[2]), head[3])
        cv.box("Metal3", xdrop - S1_W // 2, head[1], xdrop + S1_W // 2, p[3])
    ns1 = h["RT1.NS1"]
    y_ns1 = (y_nst - S2_W // 2 - WIDE_SPACE - S1_W + 40, y_nst - S2_W // 2 - WIDE_SPACE)  # NS1 strap
    if y_ns1[0] < (ycp + VIA_PITCH // 2 + hw) + WIDE_SPACE:
        raise ValueError("cml_buf: no room for the NS1 strap between row 2 and the NS track")
    for xq, sgn in ((xq2, 1), (xq1, -1)):                     # emitter risers, inner side
        xe = xq + sgn * estrip.right
        cv.box("Metal2", min(xe, xe - sgn * S1_W), y2 + estrip.top - 200, max(xe, xe - sgn * S1_W), y_ns1[1])
    x_ns1 = xc - nm(NS1_DX_UM)                                # NS1's drop to RT1's top head
    cv.box("Metal2", x_ns1 - S1_W // 2, y_ns1[0], xq1 - estrip.right + S1_W, y_ns1[1])
    cv.box("Metal2", x_ns1 - S1_W // 2, ns1[3] - S1_W, x_ns1 + S1_W // 2, y_ns1[1])
    cv.box("Metal2", ns1[0], ns1[3] - S1_W, x_ns1 + S1_W // 2, ns1[3])
    ypin_in = y2 - TRK_B * T
    for name, xb in (("AB", xq2 - dx), ("A", xq1 + dx)):
        stub(cv, xb, y2 + bstrip.top, ypin_in)
        via12(cv, xb, ypin_in)
        cv.pin(name, "Metal2", xb - WIRE // 2, ypin_in - 250, xb + WIRE // 2, ypin_in + 250)

    # ---- row 3: tail. Collector (NT): 2 Via1 on its strip, a Metal2 strap to RS's bottom head;
    # base down to the VB rail; emitter (NTE): a Metal2 strap to RE's top head ----
    xnt = xc + nm(NT_DX_UM)
    if not (xqt + ctail.left + 400 <= xnt <= xqt + ctail.right - 400):
        raise ValueError("cml_buf: the tail's collector vias miss its strip")
    nt = cv.via_array("Via1", xnt, y_nt, 2, 1)
    cv.box("Metal2", nt[0], y_nt - S2_W // 2, h["RS.NT"][2], y_nt + S2_W // 2)
    yvb = y3 - TRK_B * T
    stub(cv, xc, y3 + btail.top, yvb)
    cv.stack(xc, yvb, f.bias_metal)
    xe = xc + nm(NTE_DX_UM)
    if not (xqt + etail.left <= xe - S2_W // 2 and xe + S2_W // 2 <= xqt + etail.right):
        raise ValueError("cml_buf: the NTE strap leaves the tail's emitter pad")
    nte = h["RE.NTE"]
    cv.box("Metal2", xe - S2_W // 2, y_nte - S2_W // 2, xe + S2_W // 2, y3 + etail.bottom + 200)
    cv.box("Metal2", xe - S2_W // 2, y_nte - S2_W // 2, nte[2], y_nte + S2_W // 2)
    return c
