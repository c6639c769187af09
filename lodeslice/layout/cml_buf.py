"""cml_buf slice: the divider's two-stage CML clock buffer (cells/cml_buf/cml_buf.cdl is its
independent, hand-written netlist; LVS compares the two, this generator never reads it).

Floorplan (x centred on the VB rail; the QB half on the left mirrors the Q half on the right
except for the tails' resistors: RT1 on the left, RS and RE on the right):
  row 1   QF2  Q3 | Q4  QF1      stage 2 inside, followers outside (ring-sharing npn13G2)
  row 2        Q2 | Q1           stage 1, each collector tied on Metal1 straight up to the base
                                 of the stage-2 device above it (Q2 -> Q3, Q1 -> Q4)
  row 3          QT              stage-2 tail (Nx = TAIL_NX), base on the VB rail
The rings of the three rows overlap and are tied to GND once, under the GND rail. Beside rows
2 and 3 (under the rails) run the follower pull-downs RF2 (left) and RF1 (right); between them
and the devices, the resistor columns: RL3 over RL2 and RT1 on the left, RL4 over RL1, RS and
RE on the right. Routing: Metal1 stubs out of the device strips, Metal2 horizontal, Metal3
vertical, VB on the Metal4 rail, VCC on the top Metal2 track and at the VCC rail, GND on a
Metal2 bus along the bottom. Only the ports carry labels.
"""
from __future__ import annotations

import gdsfactory as gf

from lodeslice.layout.common import (
    PAD, STUB, WIRE, Canvas, Device, Frame, draw_frame, frame, hbt, nm, ring_tie, rppd, snap)

# --- device sizes: equal to cells/cml_buf/cml_buf.cdl (LVS compares them) ------------------
RL1_W_UM = 1.0         # RL1, RL2: stage-1 loads, rppd width
RL1_L_UM = 0.5         # RL1, RL2: rppd length (~200 ohm: stage-1 swing ~0.22 V at ~1.1 mA)
RT1_W_UM = 0.5         # RT1: stage-1 resistor tail, rppd width
RT1_L_UM = 2.6         # RT1: rppd length (~1.46 kohm: ~1.1 mA at typ); hangs from NS1, bottom pad to GND on Metal3
RL3_W_UM = 1.0         # RL3, RL4: stage-2 loads, rppd width
RL3_L_UM = 1.1         # RL3, RL4: rppd length (~350 ohm: output swing ~225 mV at ~640 uA)
RS_W_UM = 0.5          # RS: rppd width (between stage 2's emitters and the tail)
RS_L_UM = 2.0          # RS: rppd length (drops ~0.7 V at ~640 uA: the tail's Vce stays below the limit)
RE_W_UM = 3.0          # RE: rppd width (tail emitter resistor; Widlar with bias_ref: ~640 uA)
RE_L_UM = 0.5          # RE: rppd length
RF_W_UM = 0.5          # RF1, RF2: rppd width (follower pull-downs)
RF_L_UM = 1.5          # RF1, RF2: rppd length (~0.9 kohm: ~1.8 mA per follower at typ); hang from Q/QB
TAIL_NX = 4            # QT: emitters of the tail npn13G2 (all others Nx = 1)

# --- placement (um; tracks of the template) ----------------------------------------------------
RING_UM = 0.5          # width of an npn13G2's substrate-tie ring; neighbours share one
ROW_TRACKS = 15        # row pitch in tracks (rings of adjacent rows overlap, as in cml_latch)
B_DX_UM = 0.8          # base stubs at this beside the device centre
LINK_DX_UM = 0.6       # Metal1 link stage-1 collector -> stage-2 base, this beside the centre
ERISE_DX_UM = 0.55     # stage-1 emitter risers (to NS1), this beside the centre (inner side)
RF_DX_UM = 10.95       # RF2/RF1 centres at -/+ this from the slice centre
STACK_DX_UM = 9.35     # RL3-over-RL2 / RL4-over-RL1 columns, the VCC riser and the QB/Q drops
RT1_DX_UM = -7.1       # RT1 centre at this from the slice centre
RS_DX_UM = 7.4         # RS centre (and the NT Metal3 riser) at this from the slice centre
RE_DX_UM = 8.35        # RE centre at this from the slice centre
N1_DX_UM = 5.05        # N1/N1B Metal3 drops at -/+ this from the slice centre
NT_STUB_DX_UM = 3.25   # QT collector via at this from the slice centre
VCC_VIA_DX_UM = 10.3   # the right load column's VCC via to the rail at this from the centre
TRK_C = 4              # stage-2 collector tracks (NQB, NQ): tracks above row 1's centre
TRK_VCC = 6            # VCC track: tracks above row 1's centre
TRK_B = 4              # base pads: tracks below a row's centre
TRK_NS = 6             # stage-2 emitters (NS): tracks below row 1's centre
TRK_PIN_OUT = 8        # QB/Q pins: tracks below row 1's centre, on the output drops
TRK_N1 = 3             # N1/N1B vias on the Metal1 links: tracks above row 2's centre
TRK_RS = 5             # RS top pad (NS): tracks above row 2's centre
TRK_RL = 1             # RL3/RL4 top pads (NQB, NQ): tracks above row 2's centre
TRK_RF = 3             # RF1/RF2 top pads (Q, QB): tracks above row 2's centre; bottom pads to GND
TRK_NS1 = 5            # RT1 top pad (NS1): tracks above row 2's centre; its bottom pad drops to GND on Metal3
TRK_GND = 1            # GND bus (bottom pads of RF, RT1, RE): this track from the bottom edge
EXT_SPACE = 310        # EXTBlock space (EXTB.b) between stacked resistors, nm


def via12(cv: Canvas, x: int, y: int) -> None:
    cv.via("Via1", x, y, pad_hi=(WIRE, 500))


def jump13(cv: Canvas, x: int, y: int) -> None:
    """Metal1 -> Metal3 at one point (Via1 + Via2, pads of legal area)."""
    cv.via("Via1", x, y, pad_hi=(WIRE, 500))
    cv.via("Via2", x, y, pad_lo=(WIRE, 500))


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


def place_r(cv: Canvas, dev: Device, w_um: float, xc: int, y_p: int, pad: str) -> tuple[int, int]:
    """Place an rppd centred at x = xc with its pad ``pad`` (P1 top, P2 bottom) centred at y_p;
    returns the centres (y) of its P1 and P2 pads."""
    y0 = y_p - dev.term(pad).center().y
    cv.place(dev, xc - nm(w_um) // 2, y0)
    return y0 + dev.term("P1").center().y, y0 + dev.term("P2").center().y


def ext_below(dev: Device) -> int:
    """Distance from an rppd's P2 pad centre down to its EXTBlock edge (nm)."""
    return dev.term("P2").center().y - dev.regions[(111, 0)].bbox().bottom


def ext_above(dev: Device) -> int:
    """Distance from an rppd's P1 pad centre up to its EXTBlock edge (nm)."""
    return dev.regions[(111, 0)].bbox().top - dev.term("P1").center().y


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
    top_limit = y1 + psd1.bottom - EXT_SPACE                 # resistors' EXTBlock stays below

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

    # ---- resistors ----
    y_gnd = f.track_center(TRK_GND)                          # GND bus: bottom pads on it
    xrf2, xrf1 = xc - nm(RF_DX_UM), xc + nm(RF_DX_UM)
    y_rf1 = y2 + TRK_RF * T                                    # RF top pads (Q, QB); they hang from them
    y_rfg = [place_r(cv, rf, RF_W_UM, x, y_rf1, "P1")[1] for x in (xrf2, xrf1)][0]
    if y_rfg - ext_below(rf) < y_gnd + nm(1.0):
        raise ValueError("cml_buf: RF1/RF2 run into the GND bus")
    xrt1 = xc + nm(RT1_DX_UM)
    y_ns1 = y2 + TRK_NS1 * T                                   # RT1 top pad: NS1 (hangs from it)
    _, y_rt1g = place_r(cv, rt1, RT1_W_UM, xrt1, y_ns1, "P1")  # RT1 bottom pad: GND, down on Metal3
    if y_rt1g - ext_below(rt1) < y_gnd + nm(1.0):
        raise ValueError("cml_buf: RT1 runs into the GND bus")
    xre = xc + nm(RE_DX_UM)
    y_nte, _ = place_r(cv, re_, RE_W_UM, xre, y_gnd, "P2")     # RE top pad: NTE
    xrs = xc + nm(RS_DX_UM)
    y_rs1 = y2 + TRK_RS * T
    _, y_nt = place_r(cv, rs, RS_W_UM, xrs, y_rs1, "P1")       # RS: NS on top, NT below
    xsl, xsr = xc - nm(STACK_DX_UM), xc + nm(STACK_DX_UM)
    y_rl3 = y2 + TRK_RL * T                                   # RL3/RL4 top pads: NQB/NQ
    y_rl1 = y_rl3 - (rl3.term("P1").center().y - rl3.term("P2").center().y) \
        - ext_below(rl3) - EXT_SPACE - ext_above(rl1)         # RL2/RL1 top pads: VCC
    for x in (xsl, xsr):
        _, y_vl3 = place_r(cv, rl3, RL3_W_UM, x, y_rl3, "P1")   # bottom pad: VCC
        _, y_n1 = place_r(cv, rl1, RL1_W_UM, x, y_rl1, "P1")    # bottom pad: N1 / N1B
    for dev, y_top in ((rt1, y_ns1), (rs, y_rs1), (rl3, y_rl3), (rf, y_rf1)):
        if y_top + ext_above(dev) > top_limit:
            raise ValueError(f"cml_buf: a resistor's top pad at {y_top / 1000} um runs into row 1")

    cstrip, bstrip, estrip = q1.term("C"), q1.term("B"), q1.term("E")

    # ---- row 1: stage-2 collectors on the NQB (left) / NQ (right) tracks, down on Metal3 to
    # the followers' bases and to the loads' top pads ----
    y_c, y_vcc = y1 + TRK_C * T, y1 + TRK_VCC * T
    yb, y_ns = y1 - TRK_B * T, y1 - TRK_NS * T
    xj1, xj2 = xc - hp, xc + hp
    for xq, xj, xf, xs in ((xq3, xj1, xf2, xsl), (xq4, xj2, xf1, xsr)):
        stub(cv, xq, y1 + cstrip.bottom, y_c)
        cv.via("Via1", xq, y_c)
        cv.hwire("Metal2", xq, xj, y_c)
        jump23(cv, xj, y_c)
        cv.vwire("Metal3", xj, y_c, y_rl3)
        xb = xf + dx if xf < xc else xf - dx                  # follower base, inner side
        stub(cv, xb, y1 + bstrip.top, yb)
        via12(cv, xb, yb)
        jump23(cv, xj, yb)
        cv.hwire("Metal2", xb, xj, yb)
        jump23(cv, xj, y_rl3)
        cv.hwire("Metal2", xs, xj, y_rl3)
        via12(cv, xs, y_rl3)
    # stage-2 emitters (NS) down to their track and on to RS's top pad
    for xq in (xq3, xq4):
        cv.box("Metal2", xq - WIRE // 2, y_ns, xq + WIRE // 2, y1)
    cv.hwire("Metal2", xq3, xrs, y_ns)
    cv.vwire("Metal2", xrs, y_rs1, y_ns)
    via12(cv, xrs, y_rs1)

    # ---- row 2: stage 1 ----
    link, rise = nm(LINK_DX_UM), nm(ERISE_DX_UM)
    y_n1via = y2 + TRK_N1 * T
    for xq, sgn, xdrop in ((xq2, -1, xc - nm(N1_DX_UM)), (xq1, 1, xc + nm(N1_DX_UM))):
        xl = xq + sgn * link                                  # collector -> stage-2 base, Metal1
        cv.box("Metal1", xl - STUB // 2, y2 + cstrip.top - 40, xl + STUB // 2, y1 + bstrip.bottom + 40)
        via12(cv, xl, y_n1via)                                # N1 / N1B down to the loads
        cv.hwire("Metal2", xl, xdrop, y_n1via)
        jump23(cv, xdrop, y_n1via)
        cv.vwire("Metal3", xdrop, y_n1via, y_n1)
        jump23(cv, xdrop, y_n1)
        xs = xsl if sgn < 0 else xsr
        cv.hwire("Metal2", xs, xdrop, y_n1)
        via12(cv, xs, y_n1)
        xe = xq - sgn * rise                                  # emitter riser to NS1
        cv.box("Metal2", xe - WIRE // 2, y2, xe + WIRE // 2, y_ns1 + PAD // 2 + 5)
    cv.hwire("Metal2", xrt1, xq1 - rise, y_ns1)
    via12(cv, xrt1, y_ns1)
    ypin_in = y2 - TRK_B * T
    for name, xb in (("AB", xq2 - dx), ("A", xq1 + dx)):
        stub(cv, xb, y2 + bstrip.top, ypin_in)
        via12(cv, xb, ypin_in)
        cv.pin(name, "Metal2", xb - WIRE // 2, ypin_in - 250, xb + WIRE // 2, ypin_in + 250)

    # ---- VCC: followers' collectors on the top track; the load columns' middle pads (RL3/RL4
    # bottom, RL2/RL1 top) joined on Metal1, to the top track (left) or the rail (right) ----
    xv = xc + nm(RF_DX_UM)
    for x in (xv, xc + nm(VCC_VIA_DX_UM)):
        if not (f.vcc_rail[0] + WIRE // 2 <= x <= f.vcc_rail[1] - WIRE // 2):
            raise ValueError("cml_buf: a VCC via is not under the VCC rail")
    for xf in (xf2, xf1):
        stub(cv, xf, y1 + cstrip.bottom, y_vcc)
        cv.via("Via1", xf, y_vcc)
    cv.hwire("Metal2", xsl, xv, y_vcc)
    jump23(cv, xv, y_vcc)
    y_vj = snap((y_vl3 + y_rl1) / 2)
    wpad = rl1.term("P1").width()
    for xs in (xsl, xsr):
        cv.box("Metal1", xs - wpad // 2, y_rl1, xs + wpad // 2, y_vl3)
    jump13(cv, xsl, y_vj)
    cv.vwire("Metal3", xsl, y_vj, y_vcc)
    jump23(cv, xsl, y_vcc)
    via12(cv, xsr, y_vj)
    xvr = xc + nm(VCC_VIA_DX_UM)
    cv.hwire("Metal2", xsr, xvr, y_vj)
    jump23(cv, xvr, y_vj)

    # ---- outputs: followers' emitters down to the RF top pads (QB left, Q right) ----
    y_pin = y1 - TRK_PIN_OUT * T
    for name, xf, xo, xr in (("QB", xf2, xsl, xrf2), ("Q", xf1, xsr, xrf1)):
        if not (xf + estrip.left + WIRE // 2 <= xo <= xf + estrip.right - WIRE // 2):
            raise ValueError(f"cml_buf: the {name} drop misses its follower's emitter")
        cv.box("Metal2", xo - WIRE // 2, y_rf1 - PAD // 2 - 5, xo + WIRE // 2, y1)
        via12(cv, xr, y_rf1)
        cv.hwire("Metal2", xr, xo, y_rf1)
        cv.pin(name, "Metal2", xo - WIRE // 2, y_pin - 250, xo + WIRE // 2, y_pin + 250)

    # ---- row 3: tail. Collector (NT) on its strip to the RS riser; base down to the VB rail;
    # emitter (NTE) to RE's top pad ----
    ctail, btail, etail = qt.term("C"), qt.term("B"), qt.term("E")
    xs_nt = xc + nm(NT_STUB_DX_UM)
    if not (xqt + ctail.left + STUB // 2 <= xs_nt <= xqt + ctail.right - STUB // 2):
        raise ValueError("cml_buf: the tail's collector via misses its strip")
    y_ntt = y3 + ctail.center().y
    cv.via("Via1", xs_nt, y_ntt, pad_lo=(STUB, ctail.height()), pad_hi=(500, WIRE))
    cv.hwire("Metal2", xs_nt, xrs, y_ntt)
    jump23(cv, xrs, y_ntt)
    cv.vwire("Metal3", xrs, y_ntt, y_nt)
    jump13(cv, xrs, y_nt)
    yvb = y3 - TRK_B * T
    stub(cv, xc, y3 + btail.top, yvb)
    cv.stack(xc, yvb, f.bias_metal)
    cv.hwire("Metal2", xqt + etail.right - PAD // 2, xre, y3)
    cv.vwire("Metal2", xre, y_nte, y3)
    via12(cv, xre, y_nte)

    # ---- GND: bottom pads of RF2, RT1, RE, RF1 on a Metal2 bus, to the GND rail ----
    xg = xrf2
    if not (f.gnd_rail[0] + WIRE // 2 <= xg <= f.gnd_rail[1] - WIRE // 2):
        raise ValueError("cml_buf: the GND via is not under the GND rail")
    via12(cv, xre, y_gnd)
    # RF2's bottom pad up to the GND rail above it; RF1's (under the VCC rail) down on Metal2 to the bus
    jump13(cv, xrf2, y_rfg)
    via12(cv, xrf1, y_rfg)
    cv.vwire("Metal2", xrf1, y_gnd, y_rfg)
    cv.hwire("Metal2", xrf2, xrf1, y_gnd)
    jump23(cv, xg, y_gnd)
    # RT1's bottom pad (it hangs from NS1) down on Metal3 to the GND bus
    jump13(cv, xrt1, y_rt1g)
    cv.vwire("Metal3", xrt1, y_gnd, y_rt1g)
    jump23(cv, xrt1, y_gnd)
    return c
