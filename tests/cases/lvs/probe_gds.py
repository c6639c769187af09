"""Draw the LVS probe cell ``npnt``: the kit's own npn13G2 PCell (SG13_dev, the kit's defaults
we=0.07u le=0.9u Nx=1), flattened, its text labels replaced by C and B on Metal1 text (8/25) and E
on Metal2 text (10/25), at the places the PCell put its own labels.

    python tests/cases/lvs/probe_gds.py OUT.gds

Used by tests/test_lvs.py and by make_fixtures.py (which made the stored runs of this folder).
"""
import os
import sys

P = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's SG13_dev library

ly = kdb.Layout()
ly.dbu = 0.001
top = ly.create_cell("npnt")
pc = ly.create_cell("npn13G2", "SG13_dev", {})   # the kit's defaults: we=0.07u le=0.9u Nx=1
assert pc is not None, "the kit's PCell npn13G2 did not load"
top.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans()))
top.flatten(True)
txt = ly.layer(63, 0)
where = {s.text.string: (s.text.x, s.text.y) for s in top.shapes(txt).each() if s.is_text()}
top.shapes(txt).clear()
for name, layer in (("C", (8, 25)), ("B", (8, 25)), ("E", (10, 25))):
    x, y = where[name]
    top.shapes(ly.layer(*layer)).insert(kdb.Text(name, kdb.Trans(x, y)))
ly.write(sys.argv[1])
