"""Views of a slice (lode-slice specification, section 5): the LEF block and what checks it.

``kitlayers`` reads the kit's layer names and numbers from the kit's own files (never retyped),
``pins`` holds the explicit per-cell pin direction table, ``lef`` writes a slice's LEF block from
its GDS, ``lefread`` parses that LEF back strictly, ``cdl`` reads a hand-written CDL's ports.
"""
