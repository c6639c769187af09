"""tap_row: the substrate and well ties of lode-slice's tapless row cells, and the row frame that
every row cell shares (lode-slice specification, sections 2 and 3: row cells carry no ties and
the process kit has no tap cell). cells/tap_row/tap_row.cdl is its hand-written netlist.

Row frame (the kit's rows; site and row height from the specification's ``template.row_cells``):
  y = ROW_H ...  VDD rail, Metal1, RAIL_HW either side of the top edge (the kit's LEF: 3.56 to 4.00)
                 NWell from NWELL_Y0 up to ROW_H + NWELL_TOP_EXT, NWELL_SIDE_EXT past each side
                 pSD over the PMOS half, PSD_Y0 to PSD_Y1, PSD_SIDE_EXT past each side
  y = 0 .......  VSS rail, Metal1, RAIL_HW either side of the bottom edge
The rails, wells and pSD strip line up with the kit's cells, so a row cell abuts them and itself,
and rows flipped in y share their rails (odd rows mirrored: VDD on VDD, VSS on VSS).

tap_row, one site wide, draws beside the frame:
  p+ tie under the VSS rail: Activ TIE_W tall centred on y = 0 across the site, pSD around it
    (TIE_PSD above and below, TIE_PSD_SIDE left and right), one Cont on the rail: the kit's LVS connects the p-well to VSS through
    it (a short, no device: ptap1 appears only with a "sub!" text and a substrate marker, which this
    cell does not draw).
  n+ tie under the VDD rail: Activ TIE_W tall centred on y = ROW_H, no pSD, inside the NWell, one Cont
    on the rail (likewise a short from the n-well to VDD; ntap1 needs a "well" text).
Only VDD and VSS are labelled (Metal1 label and pin layers, on the rails).
"""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as kdb

from lodeslice import config
from lodeslice.layout.common import CONT, Canvas, nm

# --- the kit's rows (lode-slice specification, section 2, template.row_cells) -----------------
SITE = nm(config.spec()["template"]["row_cells"]["site_width_um"])       # 480 nm
ROW_H = nm(config.spec()["template"]["row_cells"]["row_height_um"])      # 3780 nm

# --- the row frame, as the kit's cells draw it (rails from the kit's LEF) ---------------------
RAIL_HW = 220          # Metal1 rail half-width: RECT 0 -0.22 W 0.22 and 0 3.56 W 4.00
NWELL_Y0 = 1750        # NWell bottom (NW.c 0.31 above, NW.d 0.31 below it are kept by the cells)
NWELL_TOP_EXT = 390    # NWell past the top edge (NW.e: 0.24 around the n+ tie under the rail)
NWELL_SIDE_EXT = 240   # NWell past the left and right edges (abutting cells' NWell merge)
PSD_Y0 = 1760          # pSD over the PMOS half: bottom ...
PSD_Y1 = 3600          # ... and top (pSD.d1: 0.03 below the n+ tie at ROW_H - TIE_W/2)
PSD_SIDE_EXT = 70      # pSD past the left and right edges

# --- the ties -------------------------------------------------------------------------------
TIE_W = 300            # tie Activ height, centred on the rail's axis (Cnt.c 0.07 around the Cont)
TIE_PSD = 30           # pSD past the p+ tie's Activ, top and bottom (pSD.c1 0.03; no more: pSD.j
                       # keeps it 0.30 from the NMOS gates of the cells beside and across the rail)
TIE_PSD_SIDE = 110     # pSD past the p+ tie's Activ, left and right (pSD.k: 0.25 um2 on one site)
TAP_SITES = 1          # width of tap_row in sites

NWELL = (31, 0)
ACTIV = (1, 0)


def kbox(cv: Canvas, layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int) -> None:
    """A box on a layer that common.L does not name (NWell), on the grid."""
    for v in (x0, y0, x1, y1):
        if v % 5:
            raise ValueError(f"off-grid {v}")
    cv.c.shapes(cv.kcl.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))


def row_frame(cv: Canvas, width: int, psd: bool = True) -> None:
    """Outline, VDD/VSS rails (pins, labelled at their centres), NWell and (when ``psd``) the pSD
    strip over the PMOS half, for a row cell ``width`` nm wide."""
    if width % SITE:
        raise ValueError(f"row cell width {width} nm is not a whole number of {SITE} nm sites")
    cv.box("prBoundary", 0, 0, width, ROW_H)
    cv.pin("VSS", "Metal1", 0, -RAIL_HW, width, RAIL_HW, orientation=270)
    cv.pin("VDD", "Metal1", 0, ROW_H - RAIL_HW, width, ROW_H + RAIL_HW, orientation=90)
    kbox(cv, NWELL, -NWELL_SIDE_EXT, NWELL_Y0, width + NWELL_SIDE_EXT, ROW_H + NWELL_TOP_EXT)
    if psd:
        cv.box("pSD", -PSD_SIDE_EXT, PSD_Y0, width + PSD_SIDE_EXT, PSD_Y1)


@gf.cell
def tap_row(template: str | None = None) -> gf.Component:
    """tap_row: a p+ substrate tie to VSS and an n+ well tie to VDD under the rails, one site wide.

    Args:
        template: accepted for the generators' common interface; a row cell reads only the
            specification's row site (template.row_cells).

    Ports: VDD, VSS (Metal1 rails, edge to edge in x).
    """
    del template
    c = gf.Component()
    cv = Canvas(c)
    w = TAP_SITES * SITE
    row_frame(cv, w, psd=False)
    xc = w // 2
    # p+ substrate tie to VSS
    kbox(cv, ACTIV, 0, -TIE_W // 2, w, TIE_W // 2)
    cv.box("pSD", -TIE_PSD_SIDE, -TIE_W // 2 - TIE_PSD, w + TIE_PSD_SIDE, TIE_W // 2 + TIE_PSD)
    cv.rect("Cont", xc, 0, CONT, CONT)
    # n+ well tie to VDD (in the NWell of the row frame, outside every pSD)
    kbox(cv, ACTIV, 0, ROW_H - TIE_W // 2, w, ROW_H + TIE_W // 2)
    cv.rect("Cont", xc, ROW_H, CONT, CONT)
    return c
