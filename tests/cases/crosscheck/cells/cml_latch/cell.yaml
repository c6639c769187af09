# cml_latch: what the gates and benches need to know of this cell (lodeslice/cells.py reads it).
# Headroom is stated in the slice template (lode-slice specification, section 2), not here.
kind: latch
pins:                        # every .SUBCKT port of cml_latch.cdl, with its role
  D:   {role: data,    level: 1, complement: DB}   # data pair: level 1 (the CML supply's level)
  DB:  {role: data_b,  level: 1}
  CK:  {role: clock,   level: 2, complement: CKB}  # clock pair: level 2, one Vbe below (transparent while CK > CKB)
  CKB: {role: clock_b, level: 2}
  Q:   {role: out,     level: 1, complement: QB}
  QB:  {role: out_b,   level: 1}
  VB:  {role: bias_in}
  VCC: {role: supply}
  GND: {role: ground}
bias: bias_ref               # drives VB in every bench
stated:
  # lode-slice specification, section 6 (signoff.swing: min stated). rppd loads of ~500 ohm and a
  # ~500 uA tail give ~250 mV single-ended (~500 mV peak-to-peak differential); the stated minimum
  # keeps 20 % of margin for corners and extraction.
  swing:
    se_min_mv: 200           # single-ended: lowest Q (or QB) high level minus highest low level, over the run
    diff_min_mv: 400         # differential peak-to-peak: lowest (Q-QB) at a 1 minus highest (Q-QB) at a 0
  tail_device: QT            # the tail npn13G2 (CDL name): its emitter current is the tail current
