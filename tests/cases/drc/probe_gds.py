"""Draw the DRC probe cell ``m1pair``: two 1 x 1 um Metal1 squares side by side, GAP nm apart.

    python tests/cases/drc/probe_gds.py GAP OUT.gds

M1.b (Metal1 space) is 180 nm: GAP 180 is at the limit (clean), 175 just past it (one M1.b item).
"""
import sys

import klayout.db as kdb

gap, out = int(sys.argv[1]), sys.argv[2]
ly = kdb.Layout()
ly.dbu = 0.001
t = ly.create_cell("m1pair")
m1 = ly.layer(8, 0)
t.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
t.shapes(m1).insert(kdb.Box(1000 + gap, 0, 2000 + gap, 1000))
ly.write(out)
