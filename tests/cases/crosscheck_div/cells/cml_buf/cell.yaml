# cml_buf: what the gates and benches need to know of this cell (lodeslice/cells.py reads it).
# Headroom is stated in the slice template (lode-slice specification, section 2), not here.
kind: buffer
pins:                        # every .SUBCKT port of cml_buf.cdl, with its role
  A:   {role: data,   level: 1, complement: AB}   # level 1: what the column's input termination to VCC delivers
  AB:  {role: data_b, level: 1}
  Q:   {role: out,    level: 2, complement: QB}   # level 2: one Vbe down, for cml_latch's clock pair
  QB:  {role: out_b,  level: 2}
  VB:  {role: bias_in}
  VCC: {role: supply}
  GND: {role: ground}
bias: bias_ref               # drives VB in every bench
stated:
  swing:
    se_min_mv: 200           # as cml_latch's clock pair needs it fully switched (cells/cml_buf/notes.md)
    diff_min_mv: 400
  tail_device: QT            # the tail npn13G2 (CDL name): its emitter current is the tail current
tests:
  sine:                      # a slow-edged sine in comes out with square edges (issue: cml_buf)
    freq_ghz: 1.0            # the sine's frequency; amplitude: the bench's input swing, level 1
    periods: 4               # simulated periods (a count, never a time limit)
    settle_periods: 1        # periods before the edges are measured
    edge_ratio_max: 0.35     # each output 20-80 % transition at most this times the input's
