"""A small synthetic slice GDS for the views tests, made at run time (never committed).

It has the template's footprint, vertical VCC/GND rails on the template's supply metals, a VB
track on the bias metal, the cell's signal pins on Metal2, an L-shaped Metal2 pin, and Metal1
that carries no label (it must come out as OBS); with ``every_metal``, also one unlabelled box on
each routing metal of the kit (Metal1 to TopMetal2: OBS on every layer). Used where helper layout
is not needed: the LEF writer's and the views gate's own behaviour.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from lodeslice import cells, config
from lodeslice.views import kitlayers


def make(path: Path, cell: str = "cml_latch", *, extra_label: str | None = None,
         drop_label: str | None = None, label_off_metal: str | None = None,
         outside: bool = False, every_metal: bool = False) -> Path:
    t = config.template()
    w = round(t["slice_pitch_um"] * 1000)
    h = round(config.slice_height_um() * 1000)
    if w < 24000 or h < 14000:
        raise ValueError(f"synthetic slice needs a footprint of at least 24 x 14 um, template gives {w} x {h} nm")
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    mets = {m.name: m for m in kitlayers.metals()}

    def box(metal, x1, y1, x2, y2, name=None, at=None):
        m = mets[metal]
        top.shapes(ly.layer(*m.drawing)).insert(kdb.Box(x1, y1, x2, y2))
        if name:
            px, py = at or ((x1 + x2) // 2, (y1 + y2) // 2)
            top.shapes(ly.layer(*m.label)).insert(kdb.Text(name, kdb.Trans(px, py)))

    table = cells.get(cell).lef_table()
    rails = {"VCC": t["supply_metal"], "GND": t["ground_metal"], "VB": t["bias_track_metal"]}
    x = 1000
    for name in ("VCC", "GND", "VB"):
        if name in table and name != drop_label:
            box(rails[name], x, 0, x + 2000, h, name)
        x += 4000
    y = 1000
    for name in sorted(n for n in table if n not in rails):
        if name == drop_label:
            continue
        if name == "Q":  # an L-shaped pin: two overlapping boxes, merged into one shape
            box("Metal2", 14000, y, 14400, y + 1500, None)
            box("Metal2", 14000, y, 16000, y + 400, name, at=(14200, y + 1000))
        else:
            box("Metal2", 14000, y, 14400, y + 1000, name)
        y += 1800
    if label_off_metal:
        top.shapes(ly.layer(*mets["Metal2"].label)).insert(kdb.Text(label_off_metal, kdb.Trans(20000, 12000)))
    if extra_label:
        box("Metal2", 20000, 1000, 20400, 2000, extra_label)
    # unlabelled metal: obstruction
    box("Metal1", 18000, 1000, 23000, 1160)
    box("Metal1", 18000, 3000, 18160, 9000)
    box("Metal2", 22000, 8000, 22400, 12000)
    if every_metal:  # one unlabelled box per routing metal, clear of the shapes above
        for i, m in enumerate(kitlayers.metals()):
            box(m.name, 20500, 3000 + 1200 * i, 21500, 3800 + 1200 * i)
    # a device-like layer (Activ) inside the footprint, or outside it on request
    a = kitlayers.drawing_layers(["Activ"])["Activ"]
    top.shapes(ly.layer(*a)).insert(kdb.Box(18500, 5000, 19500, 6000))
    if outside:
        top.shapes(ly.layer(*a)).insert(kdb.Box(w - 100, 100, w + 100, 300))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
