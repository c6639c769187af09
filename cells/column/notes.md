# column — notes

What the sources fix: the lode-slice specification, section 6, asks for DRC on a column array of
slices; section 2 fixes that rails and the bias track run through the slices so that they abut.

What was chosen here:
- The array is `bias_ref` at the bottom, `cml_latch` above it, a second `cml_latch` mirrored in y
  above that and `cml_buf` on top (`lodeslice/layout/column.py`, `STACK`). The slices touch only
  through the VCC and GND rails (Metal3) and the VB track (Metal4); no signal joins them.
- Each logic slice's pin labels carry its instance name (`X1_D`, `X3_Q`, ...), as in the
  hand-written `column.cdl`, which includes the slices' own CDL; a slice labels only its ports.
- Gates on the array: DRC, LVS (with the port order of `column.v`), extraction with klayout-pex,
  the kit-copy XOR and the array DC test (`lodeslice/gates/coldc.py`): with nothing driving VB,
  every logic instance named in `cell.yaml` (`tests.dc.drive`) must show the sign of the value on
  its data input (a latch held transparent) by at least its cell's stated single-ended swing, at
  typ, slow and fast.
