# cml_buf: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| 227.42 | 454.85 | 500.28 | 11.29 | not built: needs cml_div2 | 3.4691 | typ | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| 242.32 | 484.84 | 512.09 | 15.08 | not built: needs cml_div2 | 2.7448 | slow | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz needs cml_div2 (not built).
