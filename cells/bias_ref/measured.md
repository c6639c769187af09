# bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 498.74 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |
| n/a: no logic | n/a: no logic | 512.26 | n/a: no logic | n/a: no logic | 0.9486 | slow | op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |

delay_ps: D->Q, largest over the sequence's transparent transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz needs cml_div2 (not built).
