# bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 952.99 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95 2026-12-18T07:15:01+00:00 |
| n/a: no logic | n/a: no logic | 953.9 | n/a: no logic | n/a: no logic | 0.9487 | slow | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95 2026-12-18T07:15:01+00:00 |

No delay or toggle figure: a cell without logic.
