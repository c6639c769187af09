# cml_latch: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ck_to_q_ps | run |
|---|---|---|---|---|---|---|---|---|
| 237.4 | 474.94 | 498.74 | 7.84 | not built: needs cml_div2 | 1.2424 | typ | 10.31 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| 261.41 | 522.96 | 512.26 | 9.76 | not built: needs cml_div2 | 1.1406 | slow | 13.57 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz needs cml_div2 (not built).
