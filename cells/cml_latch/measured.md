# cml_latch: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ck_to_q_ps | run |
|---|---|---|---|---|---|---|---|---|
| 235.82 | 471.79 | 952.99 | 5.37 | n/a: a divider's figure (cml_div2's table) | 2.3731 | typ | 7.01 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:57+00:00 |
| 244.59 | 489.36 | 953.9 | 6.5 | n/a: a divider's figure (cml_div2's table) | 2.1222 | slow | 9.03 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:57+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz: a divider's figure, in cml_div2's table.
