"""Views of a slice (lode-slice specification, section 5): the LEF block and what checks it.

``kitlayers`` reads the kit's layer names and numbers from the kit's own files (never retyped),
``lef`` writes a slice's LEF block from its GDS (each pin's DIRECTION and USE from its role in the
cell's ``cell.yaml``, read by lodeslice/cells.py), ``lefread`` parses that LEF back strictly,
``cdl`` reads a hand-written CDL's ports.
"""
