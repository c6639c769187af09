"""Shared drawing kit of the slice generators: layers, a 5 nm-grid canvas, the kit's devices.

Every coordinate is handled in integer nanometres and checked to lie on the manufacturing grid
(lode-slice specification, section 2: ``template.grid_um``). The devices come from ihp-gdsfactory
2.0.1 (``npn13G2`` at the kit's only LVS-recognised emitter, 0.07 x 0.9 um, and ``rppd``),
flattened and snapped to the grid, then copied flat into each slice (lode-slice specification,
section 1: its rectangles can land off the grid). Everything else (substrate-tie contacts, vias,
routes, rails, pins) is drawn here, never taken from ihp-gdsfactory.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lodeslice.layout.frame import GRID, Frame, frame, nm, on_grid, snap  # noqa: F401


# GDS layer/datatype of the kit (libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.label": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.label": (67, 25),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),   # the slice's outline: 0..slice_pitch_um x 0..height
}
VIA_BELOW = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
             "Via4": ("Metal4", "Metal5")}

# Kit rules used by the drawing (SG13G2 DRC deck, sg13g2_maximal.drc)
VIA = 190            # Via1..Via3 size (V1.a / Vn.a)
VIA_ENC = 50         # metal endcap enclosure of a via (V1.c1, M2.c1 ...), used on every side
PAD = VIA + 2 * VIA_ENC   # 290: a via's landing square
WIRE = 300           # width of every drawn M2/M3 route (Mn.a 0.20, Mn.b 0.21 space)
STUB = 240           # width of an M1 stub drawn out of a device's terminal strip (M1.a 0.16)
CONT = 160           # Cont size (Cnt.a); space Cnt.b 0.18

VIA_PITCH = VIA + 220  # 410: neighbouring cuts of an array at the minimum space (V1.b, Vn.b 0.22)

# emitter of npn13G2: the only size the kit's LVS recognises (lode-slice specification, section 1)
HBT_WE_UM = 0.07
HBT_LE_UM = 0.9


# ---------------------------------------------------------------------------------------------
# canvas
class Canvas:
    """Draws boxes, vias, labels and pins into a gdsfactory component, in nm on the 5 nm grid."""

    def __init__(self, comp: gf.Component):
        self.c = comp
        self.kcl = comp.kcl

    def li(self, name: str) -> int:
        return self.kcl.layer(*L[name])

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        for v in (x0, y0, x1, y1):
            on_grid(v)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: {(x0, y0, x1, y1)}")
        self.c.shapes(self.li(layer)).insert(kdb.Box(x0, y0, x1, y1))

    def rect(self, layer: str, xc: int, yc: int, w: int, h: int) -> None:
        """Box of size w x h centred on (xc, yc); w and h even numbers of grid steps."""
        self.box(layer, xc - w // 2, yc - h // 2, xc + w // 2, yc + h // 2)

    def hwire(self, layer: str, x0: int, x1: int, y: int, w: int = WIRE) -> None:
        """Horizontal wire whose ends reach PAD/2 past the via centres x0 and x1."""
        a, b = min(x0, x1), max(x0, x1)
        self.box(layer, a - PAD // 2 - 5, y - w // 2, b + PAD // 2 + 5, y + w // 2)

    def vwire(self, layer: str, x: int, y0: int, y1: int, w: int = WIRE) -> None:
        a, b = min(y0, y1), max(y0, y1)
        self.box(layer, x - w // 2, a - PAD // 2 - 5, x + w // 2, b + PAD // 2 + 5)

    def via(self, cut: str, x: int, y: int, pad_lo: tuple[int, int] | None = None,
            pad_hi: tuple[int, int] = (PAD + 10, PAD + 10)) -> None:
        """One via with landing pads on the metals below and above (PAD+10 square; on Metal1
        as wide as a stub, so that it adds no ledge to the stub it sits on)."""
        lo, hi = VIA_BELOW[cut]
        if pad_lo is None:
            pad_lo = (STUB, PAD + 10) if cut == "Via1" else (PAD + 10, PAD + 10)
        self.rect(cut, x, y, VIA, VIA)
        self.rect(lo, x, y, *pad_lo)
        self.rect(hi, x, y, *pad_hi)

    def stack(self, x: int, y: int, top: str) -> None:
        """Vias from Metal1 up to ``top`` at one point, with pads of legal area on each metal."""
        cuts = {"Metal2": ["Via1"], "Metal3": ["Via1", "Via2"], "Metal4": ["Via1", "Via2", "Via3"]}[top]
        for cut in cuts:
            self.via(cut, x, y, pad_lo=(STUB, PAD + 10) if cut == "Via1" else (WIRE, 500),
                     pad_hi=(WIRE, 500))

    def via_array(self, cut: str, xc: int, yc: int, nx: int, ny: int) -> tuple[int, int, int, int]:
        """``nx`` x ``ny`` cuts at VIA_PITCH centred on (xc, yc), and one landing box on the metal
        below and the metal above that encloses every cut by VIA_ENC on all four sides (the
        endcap enclosure, V1.c1 / M2.c1 ..., more than the side enclosure); returns that box.
        An array of more than 3 rows and more than 3 columns would need the wider space of
        V1.b1 / Vn.b1 and is refused."""
        if nx < 1 or ny < 1 or (nx > 3 and ny > 3):
            raise ValueError(f"{cut} array {nx} x {ny}: at most 3 rows or 3 columns (V1.b1)")
        x0, y0 = xc - (nx - 1) * VIA_PITCH // 2, yc - (ny - 1) * VIA_PITCH // 2
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, x0 + i * VIA_PITCH, y0 + j * VIA_PITCH, VIA, VIA)
        e = VIA // 2 + VIA_ENC
        box = (x0 - e, y0 - e, x0 + (nx - 1) * VIA_PITCH + e, y0 + (ny - 1) * VIA_PITCH + e)
        lo, hi = VIA_BELOW[cut]
        self.box(lo, *box)
        self.box(hi, *box)
        return box

    def label(self, text: str, metal: str, x: int, y: int) -> None:
        """A net label on the metal's label layer (the kit's LVS reads datatype 25 only)."""
        self.c.shapes(self.li(metal + ".label")).insert(kdb.Text(text, kdb.Trans(on_grid(x), on_grid(y))))

    def pin(self, name: str, metal: str, x0: int, y0: int, x1: int, y1: int,
            orientation: float = 90) -> None:
        """A pin: metal shape, the same shape on the pin layer, the label at its centre, a port."""
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + ".pin", x0, y0, x1, y1)
        xc, yc = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        self.label(name, metal, xc, yc)
        w = (x1 - x0) if orientation in (90, 270) else (y1 - y0)
        self.c.add_port(name=name, center=(xc / 1000, yc / 1000), width=w / 1000,
                        orientation=orientation, layer=L[metal], port_type="electrical")

    def place(self, dev: "Device", x: int, y: int) -> None:
        """Copy a device's (snapped) shapes flat into the canvas with its origin at (x, y)."""
        on_grid(x), on_grid(y)
        t = kdb.Trans(x, y)
        for layer, region in dev.regions.items():
            self.c.shapes(self.kcl.layer(*layer)).insert(region.transformed(t))
        for layer, texts in dev.texts.items():
            for txt in texts:
                self.c.shapes(self.kcl.layer(*layer)).insert(txt.transformed(t))


# ---------------------------------------------------------------------------------------------
# frame: rails, substrate ties
def draw_frame(cv: Canvas, f: Frame) -> None:
    """The slice outline (prBoundary) and the rails, edge to edge in y (VCC and GND on the
    supply/ground metal, VB on the bias metal), each a pin with its label."""
    h = f.height
    cv.box("prBoundary", 0, 0, f.width, h)
    cv.pin("GND", f.ground_metal, f.gnd_rail[0], 0, f.gnd_rail[1], h)
    cv.pin("VCC", f.supply_metal, f.vcc_rail[0], 0, f.vcc_rail[1], h)
    cv.pin("VB", f.bias_metal, f.vb_rail[0], 0, f.vb_rail[1], h)


def ring_tie(cv: Canvas, f: Frame, x: int, y0: int, y1: int) -> None:
    """Substrate ties to GND on an npn13G2's p+ substrate-tie ring (Activ + pSD, drawn by the
    device): a column of Cont on the ring's vertical side centred at x, from y0 to y1, under
    Metal1, Via1, Metal2 and Via2 up to the GND rail, which must cover x."""
    if not (f.gnd_rail[0] + WIRE // 2 <= x <= f.gnd_rail[1] - WIRE // 2):
        raise ValueError(f"substrate tie at x={x / 1000} um is not under the GND rail")
    w = CONT + 2 * VIA_ENC                                   # 0.26: Metal1 over the Cont column
    cv.box("Metal1", x - w // 2, y0 - PAD // 2 - 5, x + w // 2, y1 + PAD // 2 + 5)
    cv.box("Metal2", x - WIRE // 2, y0 - PAD // 2 - 5, x + WIRE // 2, y1 + PAD // 2 + 5)
    y = y0
    while y <= y1:
        cv.rect("Cont", x, y, CONT, CONT)
        cv.rect("Via1", x, y, VIA, VIA)
        cv.rect("Via2", x, y, VIA, VIA)
        y += 500


# ---------------------------------------------------------------------------------------------
# devices
@dataclass
class Device:
    """A kit device's shapes (flat, snapped) and its terminal boxes, all relative to its origin."""
    name: str
    regions: dict
    texts: dict
    terms: dict    # name -> kdb.Box

    def term(self, name: str) -> kdb.Box:
        return self.terms[name]


def _activate():
    import ihp
    ihp.PDK.activate()
    return ihp


_activate()   # the cells' ports use the kit's layer names; the process's $PDK names another kit


def _flat_snapped(comp, drop=((8, 2), (63, 0))):
    """(layer -> snapped merged Region, layer -> [Text]) of a gdsfactory component, flattened."""
    cell = comp.kdb_cell
    ly = comp.kcl.layout
    regions, texts = {}, {}
    for idx in ly.layer_indexes():
        info = ly.get_info(idx)
        key = (info.layer, info.datatype)
        it = cell.begin_shapes_rec(idx)
        r = kdb.Region(it)
        if not r.is_empty() and key not in drop:
            regions[key] = r.snapped(GRID, GRID).merged()
        tl = []
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tx = s.text.transformed(it.trans())
                tl.append(kdb.Text(tx.string, kdb.Trans(snap(tx.x), snap(tx.y))))
            it.next()
        if tl and key == (63, 0):
            # the kit's DRC recognises an npn13G2 by its TEXT "npn13G2" on TRANS and the text "E"
            # on its emitter's Metal2 pin shape (10/2), both kept
            texts[key] = tl
    return regions, texts


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    return sorted((p.bbox() for p in region.each()), key=lambda b: (b.bottom, b.left))


@functools.cache
def hbt(nx: int) -> Device:
    """npn13G2 with ``nx`` emitters of 0.07 x 0.9 um: snapped shapes and its terminals.

    Terminals: "C" (Metal1 strip above the emitters), "B" (Metal1 strip below), "E" (Metal2
    pad over the emitters), "ring" (outer box of its substrate-tie ring, Activ)."""
    ihp = _activate()
    comp = ihp.cells.npn13G2(emitter_width=HBT_WE_UM, emitter_length=HBT_LE_UM, Nx=nx)
    regions, texts = _flat_snapped(comp)
    m1 = _boxes(regions[L["Metal1"]])
    terms = {"B": m1[0], "C": m1[-1], "E": regions[L["Metal2"]].bbox(),
             "ring": regions[L["Activ"]].bbox()}
    return Device(f"npn13G2_nx{nx}", regions, texts, terms)


@functools.cache
def rppd(w_um: float, l_um: float) -> Device:
    """rppd of width w and length l (body from y=0 to y=l): terminals "P1" (top, Metal1 pad) and
    "P2" (bottom), "body" (the resistor body) and "psd" (its pSD outline)."""
    ihp = _activate()
    comp = ihp.cells.rppd(dx=w_um, dy=l_um)
    regions, texts = _flat_snapped(comp)
    m1 = _boxes(regions[L["Metal1"]])
    terms = {"P2": m1[0], "P1": m1[-1], "psd": regions[L["pSD"]].bbox(),
             "body": kdb.Box(0, 0, nm(w_um), nm(l_um))}
    return Device(f"rppd_w{w_um}_l{l_um}", regions, texts, terms)


def rppd_fit(dev: "Device", pad: str = "P1") -> int:
    """How many Via1 fit side by side on an rppd head's Metal1 (its width less the endcaps)."""
    w = dev.term(pad).width()
    return max((w - 2 * VIA_ENC + VIA_PITCH - VIA) // VIA_PITCH, 0)


def rppd_head(cv: Canvas, dev: "Device", x0: int, y0: int, pad: str, ny: int = 1, nx: int | None = None,
              inward: bool = True, dx: int = 0, overhang: bool = False) -> tuple[int, int, int, int]:
    """The current path out of one head of an rppd placed with its origin at (x0, y0): an array
    of Via1 on the head, ``nx`` across (default: as many as fit on the head's Metal1) and ``ny``
    rows, the first row on the head's Cont bar and the others towards the body (``inward``) or
    away from it, each VIA_PITCH from the last; Metal1 over the head's full width out to the last
    row, and a Metal2 plate over the array (VIA_ENC round every cut), which is returned. ``dx``
    moves the array along the head from its centre (it must stay on the head's Metal1, unless
    ``overhang``: then the Metal1 landing reaches past the head's ends as far as the array needs,
    over the resistor's EXTBlock, so that one more Via1 fits in a row).

    What a head can carry ("SG13G2 Process Specification", section 2.15, 11 years at 105 C):
    0.4 mA per Via1, 0.3 mA per 0.16 x 0.16 um of Cont; the Cont bar of an rppd head is
    (w - 0.14) x 0.16 um. Each cell's notes give the count per head and its current."""
    hb = dev.term(pad).moved(x0, y0)
    fit = rppd_fit(dev, pad) + (1 if overhang else 0)
    nx = fit if nx is None else nx
    if not 1 <= nx <= fit:
        raise ValueError(f"{dev.name}: {nx} Via1 across its head, {fit} fit")
    sgn = (-1 if pad == "P1" else 1) * (1 if inward else -1)      # P1 is the top head
    yc = hb.center().y + sgn * (ny - 1) * VIA_PITCH // 2
    xc = hb.center().x + dx
    half = (nx - 1) * VIA_PITCH // 2 + VIA // 2 + VIA_ENC
    if not overhang and (xc - half < hb.left or xc + half > hb.right):
        raise ValueError(f"{dev.name}: its Via1 array leaves the head's Metal1")
    box = cv.via_array("Via1", xc, yc, nx, ny)
    cv.box("Metal1", min(hb.left, box[0]), min(hb.bottom, box[1]), max(hb.right, box[2]),
           max(hb.top, box[3]))
    return box


# ---------------------------------------------------------------------------------------------
# output
def write_flat(comp: gf.Component, name: str, path: Path) -> Path:
    """Write ``comp`` flattened as top cell ``name`` (dbu 1 nm), checking every vertex's grid."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    top.copy_tree(comp.kdb_cell)
    top.flatten(-1, True)
    for idx in ly.layer_indexes():
        r = kdb.Region(top.shapes(idx))
        off = [p for p in r.each() for pt in p.each_point_hull() if pt.x % GRID or pt.y % GRID]
        if off:
            raise ValueError(f"{name}: off-grid vertex on layer {ly.get_info(idx)}: {off[0]}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False      # the same layout gives the same bytes
    ly.write(str(path), opt)
    return path
