# bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 498.74 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| n/a: no logic | n/a: no logic | 512.26 | n/a: no logic | n/a: no logic | 0.9486 | slow | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz needs cml_div2 (not built).
