"""bias_ref slice: tail-current reference, R1 from VCC to VB and the diode QD (C = B = VB,
E = GND). cells/bias_ref/bias_ref.cdl is its independent, hand-written netlist; LVS compares the
two, this generator never reads it."""
from __future__ import annotations

import gdsfactory as gf

from lodeslice.layout.common import (
    PAD, Canvas, draw_frame, frame, hbt, nm, ring_tie, rppd, rppd_head)

# --- device sizes: equal to cells/bias_ref/bias_ref.cdl (LVS compares them) ----------------
R1_W_UM = 1.0          # R1: rppd width
R1_L_UM = 12.0         # R1: rppd length (the designer's knob; fits up to about 17 um)
QD_NX = 1              # QD: emitters of the diode-connected npn13G2

# --- placement (um) --------------------------------------------------------------------------
RING_UM = 0.5          # width of QD's substrate-tie ring; its left side sits under the GND rail
R1_DX_UM = 3.5         # R1 centre at this right of the slice centre
R1_P2_TRACK = 2        # R1's bottom pad (VB) on this track
B_DX_UM = 0.8          # QD's base stub at this right of its centre
VTRK = 4               # QD's collector/base pads this many tracks above/below its centre
R1_ROWS = 2            # rows of Via1 on each head of R1 (2 across: 4 Via1, 1.6 mA, for R1's ~0.66 mA)
R1_PATH_W = 400        # nm: Metal2 (and QD's collector Metal1 at twice this) on R1's current path


@gf.cell
def bias_ref(template: str | None = None) -> gf.Component:
    """bias_ref slice on the template's pitch and height.

    Args:
        template: path of a slice template (default: the project's template/slice.yaml).

    Ports: VCC, GND (Metal3 rails), VB (Metal4 rail), each running edge to edge in y.
    """
    f = frame(template)
    c = gf.Component()
    cv = Canvas(c)
    draw_frame(cv, f)
    T, xc = f.track, f.xc
    qd, r1 = hbt(QD_NX), rppd(R1_W_UM, R1_L_UM)

    # QD, centred in height on a track, its ring's left side under the GND rail's centre
    yq = f.nearest_track(f.height / 2)
    ring, rt = qd.term("ring"), nm(RING_UM)
    xq = f.gnd_x - ring.left - rt // 2
    cv.place(qd, xq, yq)
    ring_tie(cv, f, f.gnd_x, yq + ring.bottom + rt + 250, yq + ring.top - rt - 250)
    # R1: bottom pad on a track, body upwards
    y_p2 = f.track_center(R1_P2_TRACK)
    r1_bot = y_p2 - r1.term("P2").center().y
    xr = xc + nm(R1_DX_UM)
    cv.place(r1, xr - nm(R1_W_UM) // 2, r1_bot)
    y_p1 = r1_bot + r1.term("P1").center().y
    if r1_bot + r1.term("psd").top > f.height - f.edge_margin:
        raise ValueError(f"R1 (l={R1_L_UM} um) does not fit the slice height {f.height / 1000} um")

    # R1's heads: Via1 arrays (rows towards the body) under Metal2 plates
    x0 = xr - nm(R1_W_UM) // 2
    p_top = rppd_head(cv, r1, x0, r1_bot, "P1", ny=R1_ROWS)
    p_bot = rppd_head(cv, r1, x0, r1_bot, "P2", ny=R1_ROWS)
    hw = R1_PATH_W // 2

    # VB: QD collector (R1's current: a Metal1 plate, two Via1) and base, R1's bottom head, all to
    # a Metal2 spine at the VB rail, up to Metal4
    yc_, yb = yq + VTRK * T, yq - VTRK * T
    cstrip, bstrip = qd.term("C"), qd.term("B")
    cv.box("Metal1", xq - R1_PATH_W, yq + cstrip.bottom, xq + R1_PATH_W, yc_ + PAD // 2)
    cv.via_array("Via1", xq, yc_, 2, 1)
    xb = xq + nm(B_DX_UM)
    cv.box("Metal1", xb - 120, yb - PAD // 2 - 5, xb + 120, yq + bstrip.top)
    cv.via("Via1", xb, yb)
    cv.box("Metal2", xq - R1_PATH_W, yc_ - hw, xc + hw, yc_ + hw)
    cv.hwire("Metal2", xb, xc, yb)
    yv = (p_bot[1] + p_bot[3]) // 2
    cv.box("Metal2", xc - hw, p_bot[1], p_bot[2], p_bot[3])
    cv.box("Metal2", xc - hw, p_bot[1], xc + hw, yc_ + hw)
    cv.via("Via2", xc, yq, pad_hi=(300, 500))
    cv.via("Via3", xc, yq, pad_lo=(300, 500))
    # GND: QD emitter (R1's current) to the substrate tie's Metal2 under the GND rail
    cv.box("Metal2", f.gnd_x - 150, yq - 2 * hw, xq, yq + 2 * hw)
    # VCC: R1's top head to the VCC rail, two Via2 into it
    xv = (f.vcc_rail[0] + f.vcc_rail[1]) // 2
    yv = (p_top[1] + p_top[3]) // 2
    v = cv.via_array("Via2", xv, p_top[3] - PAD // 2, 2, 1)
    cv.box("Metal2", p_top[0], p_top[1], v[2], p_top[3])
    return c
