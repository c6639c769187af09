# cml_buf: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| 211.31 | 422.65 | 637.3 | 7.0 | n/a: a divider's figure (cml_div2's table) | 12.4682 | typ | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95 2026-12-18T07:14:59+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95 2026-12-18T07:15:04+00:00 |
| 218.16 | 436.39 | 636.26 | 9.03 | n/a: a divider's figure (cml_div2's table) | 9.1431 | slow | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95 2026-12-18T07:14:59+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95 2026-12-18T07:15:04+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz: a divider's figure, in cml_div2's table.
