# cml_div2: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ghz_per_mw | band_gaps_ghz | run |
|---|---|---|---|---|---|---|---|---|---|
| 233.98 | 467.96 | 948.6 | 8.85 | 71.5625 | 4.7287 | typ | 15.133 | none | tran: `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:50+00:00; toggle: `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 8` at 62bb69153b95 2026-12-18T07:14:46+00:00 |
| 238.24 | 476.47 | 943.8 | 11.26 | 50.625 | 4.2103 | slow | 12.021 | none | tran: `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:50+00:00; toggle: `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 8` at 62bb69153b95 2026-12-18T07:14:46+00:00 |

delay_ps: CK->Q (the clock pair's crossing to Q-QB's), largest over the run; max_toggle_ghz: the highest sine clock rate below which every run divides by 2 (toggle search), ghz_per_mw: that rate over the divider's own power there, band_gaps_ghz: failing runs below a passing one.
