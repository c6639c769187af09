# cml_buf: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| 211.3 | 422.62 | 637.35 | 6.84 | n/a: a divider's figure (cml_div2's table) | 12.5334 | typ | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at d9e71363bb51 2026-12-18T00:54:56+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at d9e71363bb51 2026-12-18T00:54:57+00:00 |
| 217.95 | 435.96 | 636.42 | 8.82 | n/a: a divider's figure (cml_div2's table) | 9.3402 | slow | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at d9e71363bb51 2026-12-18T00:54:56+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at d9e71363bb51 2026-12-18T00:54:57+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz: a divider's figure, in cml_div2's table.
