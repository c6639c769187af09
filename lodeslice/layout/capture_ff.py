"""capture_ff: the negative-edge master-slave capture flip-flop as a row cell of the kit's rows
(cells/capture_ff/capture_ff.cdl is its independent, hand-written netlist; LVS compares the two,
this generator never reads it). No ties: tap_row supplies them (lode-slice specification, section 2).

Floorplan. Ten sites wide; the row frame (rails, NWell, pSD) of lodeslice.layout.tap_row. Nine
contact columns c0..c8, HP apart from the gate columns between them (pitch 2 HP = 0.51 um), the
same x in the NMOS row (bottom, Activ from N_Y0 up) and the PMOS row (top, Activ down to P_Y1):

  column   c0   g1      c1  .   c2    g2   c3    g3  c4   g4       c5   g5    c6   g6  c7    g7  c8
  NMOS     D   MN1:CLK  M   |  CLKB  MNC  VSS  MN2  N  MN3:CLKB  S    |     F   MN5  VSS  MN4  Q
  PMOS     D   MP1:CLKB M   |  CLKB  MPC  VDD  MP2  N  MP3:CLK   S   MPF    F   MP5  VDD  MP4  Q
  ("|": the Activ is broken; MPF has no NMOS under it)

Gates (GatPoly, vertical, L = 0.13 um). g2, g3, g6, g7 are shared by the NMOS and PMOS of an
inverter. g1 and g4 are cut in two: the lower half of g1 (CLK) runs on a horizontal poly strap
(Y_C1) into g2, the upper half (CLKB) jogs right to a contact beside c2; the lower half of g4
(CLKB) jogs right at Y_B into g5 (MPF), the upper half (CLK) is contacted at Y_CLK. g7 is
contacted on a pad jogged left (X_G7C) so that its Metal1 clears Q's strap.

Metal1 (horizontal in the middle of the cell, between the NMOS and PMOS rows):
  D, M, Q: vertical straps over their columns (D and Q are pins);
  Y_B    CLKB: from c2's NMOS contact to g4's lower half
  Y_M    M: from M's strap to g3
  Y_S    S: from the via on S's Metal2 to g7
  Y_CLK  CLK (pin): g2 to g4's upper half
  Y_Q    Q: from Q's strap to g6
  Y_G1   CLKB: g1's upper half to c2's PMOS contacts
  VSS/VDD: stubs from c3 and c7 to the rails.
Metal2 (vertical, one column each): CLKB (c2), N (c4), S (c5), F (c6) join their NMOS and PMOS
contacts where Metal1 would cross another net.
Only the ports carry labels: D, CLK, Q, VDD, VSS (Metal1 label and pin layers).
"""
from __future__ import annotations

import gdsfactory as gf

from lodeslice.layout.common import CONT, Canvas
from lodeslice.layout.tap_row import ROW_H, SITE, kbox, row_frame

ACTIV = (1, 0)
GATPOLY = (5, 0)

# --- device sizes: equal to cells/capture_ff/capture_ff.cdl (LVS compares them) ---------------
L_GATE = 130           # every MOS, L = 0.13 um
W_MIN = 420            # MN1, MN2, MN3, MN5, MNC, MP1, MP3, MP5, MPF
W_MN4 = 740
W_P2 = 640             # MPC, MP2 (the chain's first two PMOS)
W_MP4 = 1120

# --- cell ---------------------------------------------------------------------------------------
SITES = 10             # width in CoreSites

# --- columns (nm) -------------------------------------------------------------------------------
HP = 255               # contact column to gate column (Cont 0.16 + 2 x Cnt.f 0.11 + L, halved)
X0 = 360               # c0: Activ edge at X0 - ACT_X = 0.21 um from the cell edge (Act.b 0.21 / 2)
ACT_X = 150            # Activ past a column's contact centre (Cont/2 + Cnt.c 0.07)
GHW = L_GATE // 2

# --- rows (nm) -----------------------------------------------------------------------------------
N_Y0 = 480             # NMOS Activ bottom: pSD.j 0.30 above a tie's pSD under the VSS rail
P_Y1 = ROW_H - N_Y0    # PMOS Activ top: pSD.i 0.30 below the pSD top
ENDCAP = 180           # Gat.c
CONT_ENC = 70          # Cnt.c (Activ), Cnt.d (GatPoly)
M1_END = 50            # M1.c1: Metal1 endcap over a Cont
M1_W = 160             # M1.a
VIA_PAD = (320, 290)   # Metal1 under a Via1 (x, y): V1.c/V1.c1 and M1.d 0.09 um2
M2_W = 200             # Metal2 line (M2.a), 0.005 past Via1 in x, 0.05 in y at its ends
VIA = 190

# Metal1 tracks in the middle (centres, nm)
Y_C1 = 1100            # poly strap g1 (lower) -> g2 (CLK)
Y_B = 1120             # CLKB route and the contact on g4's lower half (Cnt.e 0.14 above the NMOS)
Y_M = 1500             # M route and its contact on g3
Y_S = 1530             # S route (via on S's Metal2) ...
Y_G7C = 1460           # ... and its contact on g7 (pad jogged left to X_G7C)
X_G7C_FROM_C7 = 170    # that contact: this right of c7 (0.18 from Q's strap on c8)
Y_CLK = 1940           # CLK pin line, contacts on g2 and g4's upper half
Y_Q = 1940             # Q route and its contact on g6
Y_G1 = 2440            # g1's upper half: jog pad, right of c1 by G1C_FROM_C1 (0.18 clear of M)
G1C_FROM_C1 = 340
POLY_PAD = CONT + 2 * CONT_ENC   # 300


def col(k: int) -> int:
    """x (nm) of column k: contacts on even k (c0 = 0), gates on odd k."""
    return X0 + k * HP


# NMOS and PMOS diffusion: (first contact column, last contact column, width) pieces; a piece
# of another width starts where the Activ steps (STEP_*), at least Act.c 0.23 from the wider gate
N_PIECES = [(0, 2, W_MIN), (4, 10, W_MIN), (12, 16, W_MIN)]
P_PIECES = [(0, 2, W_MIN), (4, 16, W_MIN)]
STEP_C4 = col(7) + GHW + 230     # PMOS 0.64 -> 0.42 between g3 and g4 (at c4)
STEP_C7 = col(15) - GHW - 230    # 0.42 -> MN4/MP4 between g6 and g7 (at c7)

# contacts (x column -> list of y centres) for NMOS and PMOS
N_CY = N_Y0 + CONT_ENC + CONT // 2                       # 630
P_CY = P_Y1 - CONT_ENC - CONT // 2                       # 3150
P_CY2 = P_CY - CONT - 180                                # 2810 (second contact, Cnt.b 0.18)
P_CY3 = P_CY2 - CONT - 180                               # 2470
N_CY2 = N_CY + CONT + 180                                # 970
N_CONTS = {k: [N_CY] for k in (0, 2, 4, 6, 8, 10, 12, 14)} | {16: [N_CY, N_CY2]}
P_CONTS = ({k: [P_CY] for k in (0, 2, 8, 10, 12, 14)} | {4: [P_CY, P_CY2], 6: [P_CY, P_CY2]}
           | {16: [P_CY, P_CY2, P_CY3]})


def _m1(cv: Canvas, x0: int, y0: int, x1: int, y1: int) -> None:
    cv.box("Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _poly(cv: Canvas, x0: int, y0: int, x1: int, y1: int) -> None:
    kbox(cv, GATPOLY, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _vpoly(cv: Canvas, k: int, y0: int, y1: int) -> None:
    """A gate line on column k from y0 to y1."""
    _poly(cv, col(k) - GHW, y0, col(k) + GHW, y1)


def _poly_contact(cv: Canvas, x: int, y: int) -> None:
    """Cont on a GatPoly pad (Cnt.d) at (x, y); the Metal1 over it is drawn by the caller."""
    kbox(cv, GATPOLY, x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
    cv.rect("Cont", x, y, CONT, CONT)


def _hpad(cv: Canvas, x: int, y: int) -> None:
    """Metal1 over a Cont at (x, y) with endcaps in x (260 x 160)."""
    _m1(cv, x - CONT // 2 - M1_END, y - M1_W // 2, x + CONT // 2 + M1_END, y + M1_W // 2)


def _via(cv: Canvas, x: int, y: int) -> None:
    """Via1 at (x, y) with its Metal1 pad (VIA_PAD); the Metal2 is the caller's line."""
    cv.rect("Via1", x, y, VIA, VIA)
    cv.rect("Metal1", x, y, *VIA_PAD)


def _m2_column(cv: Canvas, k: int, ys: list[int]) -> None:
    """Metal2 on column k through vias at every y of ys (Via1 with Metal1 pads)."""
    x = col(k)
    for y in ys:
        _via(cv, x, y)
    ext = VIA // 2 + 50
    cv.box("Metal2", x - M2_W // 2, min(ys) - ext, x + M2_W // 2, max(ys) + ext)


@gf.cell
def capture_ff(template: str | None = None) -> gf.Component:
    """capture_ff row cell (negative-edge master-slave flip-flop, 13 MOS), SITES sites wide.

    Args:
        template: accepted for the generators' common interface; a row cell reads only the
            specification's row site (template.row_cells).

    Ports: D, CLK, Q (Metal1 pins), VDD, VSS (Metal1 rails, edge to edge in x).
    """
    del template
    c = gf.Component()
    cv = Canvas(c)
    width = SITES * SITE
    row_frame(cv, width)
    if col(16) + ACT_X > width - (X0 - ACT_X):
        raise ValueError("capture_ff: the columns do not fit SITES sites")

    # ---- Activ ----
    for k0, k1, w in N_PIECES:
        kbox(cv, ACTIV, col(k0) - ACT_X, N_Y0, col(k1) + ACT_X, N_Y0 + w)
    kbox(cv, ACTIV, STEP_C7, N_Y0, col(16) + ACT_X, N_Y0 + W_MN4)                 # MN4
    for k0, k1, w in P_PIECES:
        kbox(cv, ACTIV, col(k0) - ACT_X, P_Y1 - w, col(k1) + ACT_X, P_Y1)
    kbox(cv, ACTIV, col(4) - ACT_X, P_Y1 - W_P2, STEP_C4, P_Y1)                     # MPC, MP2
    kbox(cv, ACTIV, STEP_C7, P_Y1 - W_MP4, col(16) + ACT_X, P_Y1)                   # MP4
    for k, ys in N_CONTS.items():
        for y in ys:
            cv.rect("Cont", col(k), y, CONT, CONT)
    for k, ys in P_CONTS.items():
        for y in ys:
            cv.rect("Cont", col(k), y, CONT, CONT)

    n_bot, p_top = N_Y0 - ENDCAP, P_Y1 + ENDCAP
    # ---- gates (g1..g7 on columns 1, 5, 7, 9, 11, 13, 15) ----
    # g1: lower half (MN1, CLK) on the poly strap Y_C1 into g2; upper half (MP1, CLKB) jogs right
    _vpoly(cv, 1, n_bot, Y_C1 + GHW)
    _poly(cv, col(1) - GHW, Y_C1 - GHW, col(5) + GHW, Y_C1 + GHW)
    _vpoly(cv, 1, Y_G1 - GHW, p_top)
    x_g1c = col(2) + G1C_FROM_C1
    _poly(cv, col(1) - GHW, Y_G1 - GHW, x_g1c, Y_G1 + GHW)
    _poly_contact(cv, x_g1c, Y_G1)
    # g2 (MNC, MPC: CLK), contacted under the CLK pin
    _vpoly(cv, 5, n_bot, p_top)
    _poly_contact(cv, col(5), Y_CLK)
    # g3 (MN2, MP2: M)
    _vpoly(cv, 7, n_bot, p_top)
    _poly_contact(cv, col(7), Y_M)
    # g4: lower half (MN3, CLKB) jogs right at Y_B into g5 (MPF); upper half (MP3, CLK)
    _vpoly(cv, 9, n_bot, Y_B)
    _poly_contact(cv, col(9), Y_B)
    _poly(cv, col(9), Y_B - GHW, col(11) + GHW, Y_B + GHW)
    _vpoly(cv, 11, Y_B - GHW, p_top)
    _vpoly(cv, 9, Y_CLK, p_top)
    _poly_contact(cv, col(9), Y_CLK)
    # g6 (MN5, MP5: Q) and g7 (MN4, MP4: S, contacted on a pad jogged left)
    _vpoly(cv, 13, n_bot, p_top)
    _poly_contact(cv, col(13), Y_Q)
    _vpoly(cv, 15, n_bot, p_top)
    x_g7c = col(14) + X_G7C_FROM_C7
    _poly_contact(cv, x_g7c, Y_G7C)

    # ---- Metal1 ----
    n_m1 = N_CY - CONT // 2 - M1_END          # 500: bottom of a contact's Metal1
    p_m1 = P_CY + CONT // 2 + M1_END          # 3280
    hw = M1_W // 2
    # supplies: c3 and c7 to the rails
    for k in (6, 14):
        _m1(cv, col(k) - hw, 0, col(k) + hw, n_m1 + CONT + 2 * M1_END)
        _m1(cv, col(k) - hw, min(P_CONTS[k]) - CONT // 2 - M1_END, col(k) + hw, ROW_H)
    # D (pin), M and Q (pin): straps
    cv.pin("D", "Metal1", col(0) - hw, n_m1, col(0) + hw, p_m1)
    _m1(cv, col(2) - hw, n_m1, col(2) + hw, p_m1)
    cv.pin("Q", "Metal1", col(16) - hw, n_m1, col(16) + hw, p_m1, orientation=0)
    # M: strap -> g3
    _m1(cv, col(2) - hw, Y_M - hw, col(7) + CONT // 2 + M1_END, Y_M + hw)
    # CLKB: NMOS contact (c2) up to Y_B, across to g4's lower half; PMOS contacts (c2) down to
    # g1's upper-half pad
    _m1(cv, col(4) - hw, n_m1, col(4) + hw, Y_B + hw)
    _m1(cv, col(4) - hw, Y_B - hw, col(9) + CONT // 2 + M1_END, Y_B + hw)
    _m1(cv, col(4) - hw, Y_G1 - CONT // 2 - M1_END, col(4) + hw, p_m1)
    _m1(cv, x_g1c - CONT // 2, Y_G1 - CONT // 2 - M1_END, col(4) + hw, Y_G1 + CONT // 2 + M1_END)
    # CLK (pin): g2 to g4's upper half
    cv.pin("CLK", "Metal1", col(5) - CONT // 2 - M1_END, Y_CLK - hw,
           col(9) + CONT // 2 + M1_END, Y_CLK + hw, orientation=90)
    # Q: strap -> g6
    _hpad(cv, col(13), Y_Q)
    _m1(cv, col(13), Y_Q - hw, col(16), Y_Q + hw)
    # S: via on its Metal2 (c5) at Y_S, across to the jogged pad on g7
    vx, vy = VIA_PAD
    _m1(cv, col(10) - vx // 2, Y_S - vy // 2, x_g7c + CONT // 2, Y_S + vy // 2)
    _m1(cv, x_g7c - CONT // 2, Y_G7C - CONT // 2 - M1_END, x_g7c + CONT // 2, Y_S)
    # ---- Metal2: CLKB, N, S, F join their NMOS and PMOS contacts ----
    _m2_column(cv, 4, [N_CY, P_CY])
    _m2_column(cv, 8, [N_CY, P_CY])
    _m2_column(cv, 10, [N_CY, Y_S, P_CY])
    _m2_column(cv, 12, [N_CY, P_CY])
    return c
