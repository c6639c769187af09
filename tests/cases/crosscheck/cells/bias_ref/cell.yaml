# bias_ref: what the gates and benches need to know of this cell (lodeslice/cells.py reads it).
# A cell without logic passes a stated DC test (lode-slice specification, section 6): the tail
# current that it sets in the probe cell's tail, at typ, slow and fast, within
# figures.bias_ref_spread_pct_max of the specification of the stated value.
kind: dc
pins:
  VCC: {role: supply}
  VB:  {role: bias_out}
  GND: {role: ground}
figures:                     # the specification's figures (section 8) that judge this cell
  spread_pct_max: bias_ref_spread_pct_max
stated:
  tail_current_ua: 500       # the tail current set in a tail of Nx=4 with RE = rppd 2 x 0.5 um
tests:
  dc:
    probe: cml_latch         # the DC test's bench: bias_ref driving this cell's tail, at its stated state
