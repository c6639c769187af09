# column — notes

What the sources fix: the lode-slice specification, section 6, asks for DRC on a column array of
slices; section 2 fixes that rails and the bias track run through the slices so that they abut.

What was chosen here:
- The array is `bias_ref` at the bottom, `cml_latch` above it and a second `cml_latch` mirrored in
  y above that (`lodeslice/layout/column.py`, `STACK`). The slices touch only through the VCC and
  GND rails (Metal3) and the VB track (Metal4); no signal joins them.
- Each latch's pin labels carry its instance name (`X1_D`, `X2_Q`, ...), as in the hand-written
  `column.cdl`, which includes the slices' own CDL; the slices' inner-net labels are left out of the
  array, where they would read as pins.
- Gates on the array: DRC, LVS (with the port order of `column.v`), extraction with klayout-pex and
  the column DC test (`lodeslice/gates/coldc.py`): with nothing driving VB, both latches must swing
  with the sign of their D by at least the latch's stated swing, at typ, slow and fast.
