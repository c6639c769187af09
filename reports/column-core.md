# lode-slice column core: report

Written by `make report` (`python -m lodeslice.report`) from the build of `make signoff`; each figure names the run that made it. The unmet list (`make unmet`) names what is not built.

## Template (`template/slice.yaml`)

| field | value |
|---|---|
| slice pitch | 24.5 um |
| slice height | 48 tracks of 0.42 um = 20.16 um |
| supply metal (VCC) | Metal3 |
| ground metal (GND) | Metal3 |
| bias track metal (VB) | Metal4 |
| CML supply, nominal | 2.5 V |
| CMOS supply | 1.2 V |
| CML supply at typ (25 C, hbt_typ, res_typ) | 2.5 V |
| CML supply at slow (125 C, hbt_wcs, res_wcs) | 2.25 V |
| CML supply at fast (-40 C, hbt_bcs, res_bcs) | 2.75 V |

## Sign-off verdicts

From `make signoff` in this build (each gate's verdict under the build folder; runs below).

| gate | cml_latch | cml_div2 | bias_ref | cml_buf | capture_ff | tap_row | column | run |
|---|---|---|---|---|---|---|---|---|
| drc | pass | pass | pass | pass | pass | pass | pass | `python -m lodeslice.gates.drc --gds build/gds/bias_ref.gds --top bias_ref --out build/drc/bias_ref` at 62bb69153b95, 2026-12-18T07:14:29+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_buf.gds --top cml_buf --out build/drc/cml_buf` at 62bb69153b95, 2026-12-18T07:14:29+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_div2.gds --top cml_div2 --out build/drc/cml_div2` at 62bb69153b95, 2026-12-18T07:14:18+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_latch.gds --top cml_latch --out build/drc/cml_latch` at 62bb69153b95, 2026-12-18T07:14:17+00:00; `python -m lodeslice.gates.drc --gds build/gds/column.gds --top column --out build/drc/column` at 62bb69153b95, 2026-12-18T07:14:32+00:00; `python -m lodeslice.gates.drc --gds build/gds/rows/row_between_taps.gds --top row_between_taps --case-of capture_ff --out build/drc/capture_ff` at 62bb69153b95, 2026-12-18T07:14:37+00:00; `python -m lodeslice.gates.drc --gds build/gds/tap_row.gds --top tap_row --out build/drc/tap_row` at 62bb69153b95, 2026-12-18T07:14:34+00:00 |
| lvs | pass | pass | pass | pass | pass | pass | pass | `python -m lodeslice.gates.lvs --gds build/gds/bias_ref.gds --cdl cells/bias_ref/bias_ref.cdl --top bias_ref --out build/lvs/bias_ref` at 62bb69153b95, 2026-12-18T07:14:41+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_buf.gds --cdl cells/cml_buf/cml_buf.cdl --top cml_buf --out build/lvs/cml_buf` at 62bb69153b95, 2026-12-18T07:14:41+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_div2.gds --cdl cells/cml_div2/cml_div2.cdl --top cml_div2 --out build/lvs/cml_div2` at 62bb69153b95, 2026-12-18T07:14:07+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_latch.gds --cdl cells/cml_latch/cml_latch.cdl --top cml_latch --out build/lvs/cml_latch` at 62bb69153b95, 2026-12-18T07:14:10+00:00; `python -m lodeslice.gates.lvs --gds build/gds/column.gds --cdl cells/column/column.cdl --top column --out build/lvs/column` at 62bb69153b95, 2026-12-18T07:14:44+00:00; `python -m lodeslice.gates.lvs --gds build/gds/rows/row_between_taps.gds --cdl cells/capture_ff/row_between_taps.cdl --top row_between_taps --case-of capture_ff --out build/lvs/capture_ff` at 62bb69153b95, 2026-12-18T07:14:46+00:00; `python -m lodeslice.gates.lvs --gds build/gds/rows/row_between_taps.gds --cdl cells/capture_ff/row_between_taps.cdl --top row_between_taps --case-of tap_row --out build/lvs/tap_row` at 62bb69153b95, 2026-12-18T07:14:48+00:00 |
| pex | pass | pass | pass | pass | pass | — | pass | `python -m lodeslice.gates.pex --cells  --arrays column` at 62bb69153b95, 2026-12-18T07:14:31+00:00; `python -m lodeslice.gates.pex --cells bias_ref --arrays ` at 62bb69153b95, 2026-12-18T07:14:03+00:00; `python -m lodeslice.gates.pex --cells capture_ff --arrays ` at 62bb69153b95, 2026-12-18T07:14:19+00:00; `python -m lodeslice.gates.pex --cells cml_buf --arrays ` at 62bb69153b95, 2026-12-18T07:14:06+00:00; `python -m lodeslice.gates.pex --cells cml_div2 --arrays ` at 62bb69153b95, 2026-12-18T07:14:13+00:00; `python -m lodeslice.gates.pex --cells cml_latch --arrays ` at 62bb69153b95, 2026-12-18T07:14:07+00:00 |
| coldc | — | — | — | — | — | — | pass | `python -m lodeslice.gates.coldc --cell column` at 62bb69153b95, 2026-12-18T07:14:56+00:00 |
| function | pass | pass | — | pass | pass | — | — | `python -m lodeslice.gates.function --cell capture_ff` at 62bb69153b95, 2026-12-18T07:15:20+00:00; `python -m lodeslice.gates.function --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:13+00:00; `python -m lodeslice.gates.function --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:09+00:00; `python -m lodeslice.gates.function --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:05+00:00 |
| swing | pass | pass | — | pass | — | — | — | `python -m lodeslice.gates.swing --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:13+00:00; `python -m lodeslice.gates.swing --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:09+00:00; `python -m lodeslice.gates.swing --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:05+00:00 |
| toggle | — | pass | — | — | — | — | — | `python -m lodeslice.gates.toggle --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:51+00:00 |
| dcbias | — | — | pass | — | — | — | — | `python -m lodeslice.gates.dcbias --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:08+00:00 |
| headroom | pass | pass | pass | pass | — | — | — | `python -m lodeslice.gates.headroom --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:08+00:00; `python -m lodeslice.gates.headroom --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:15+00:00; `python -m lodeslice.gates.headroom --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:10+00:00; `python -m lodeslice.gates.headroom --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:06+00:00 |
| density | pass | pass | pass | pass | — | — | — | `python -m lodeslice.gates.density --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:08+00:00; `python -m lodeslice.gates.density --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:08+00:00; `python -m lodeslice.gates.density --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:07+00:00; `python -m lodeslice.gates.density --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:07+00:00 |
| measure | pass | pass | pass | pass | — | — | — | `python -m lodeslice.gates.measure --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:08+00:00; `python -m lodeslice.gates.measure --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:15+00:00; `python -m lodeslice.gates.measure --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:50+00:00; `python -m lodeslice.gates.measure --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:08+00:00 |
| views | pass | pass | pass | pass | pass | pass | — | `python -m lodeslice.gates.views --cells bias_ref --gds-dir build/gds --lef-out build/lef --out build/views/bias_ref` at 62bb69153b95, 2026-12-18T07:14:42+00:00; `python -m lodeslice.gates.views --cells capture_ff --gds-dir build/gds --lef-out build/lef --out build/views/capture_ff` at 62bb69153b95, 2026-12-18T07:14:42+00:00; `python -m lodeslice.gates.views --cells cml_buf --gds-dir build/gds --lef-out build/lef --out build/views/cml_buf` at 62bb69153b95, 2026-12-18T07:14:42+00:00; `python -m lodeslice.gates.views --cells cml_div2 --gds-dir build/gds --lef-out build/lef --out build/views/cml_div2` at 62bb69153b95, 2026-12-18T07:14:08+00:00; `python -m lodeslice.gates.views --cells cml_latch --gds-dir build/gds --lef-out build/lef --out build/views/cml_latch` at 62bb69153b95, 2026-12-18T07:14:09+00:00; `python -m lodeslice.gates.views --cells tap_row --gds-dir build/gds --lef-out build/lef --out build/views/tap_row` at 62bb69153b95, 2026-12-18T07:14:43+00:00 |
| kitcopy | pass | pass | pass | pass | pass | pass | pass | `python -m lodeslice.gates.kitcopy --cells bias_ref cml_buf cml_div2 cml_latch column capture_ff tap_row --gds-dir build/gds --out build/kitcopy` at 62bb69153b95, 2026-12-18T07:15:00+00:00 |
| crosscheck | pass | pass | pass | pass | — | — | — | `python -m lodeslice.gates.crosscheck --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:22+00:00; `python -m lodeslice.gates.crosscheck --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:24+00:00; `python -m lodeslice.gates.crosscheck --cell cml_div2` at 62bb69153b95, 2026-12-18T07:17:09+00:00; `python -m lodeslice.gates.crosscheck --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:27+00:00 |
| ffcompare | — | — | — | — | pass | — | — | `python -m lodeslice.gates.ffcompare` at 62bb69153b95, 2026-12-18T07:19:04+00:00 |

— : the gate does not apply to that cell (the unmet list names what is not built).

## Measured tables (after extraction, typ and slow)

### cml_latch: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ck_to_q_ps | run |
|---|---|---|---|---|---|---|---|---|
| 235.82 | 471.79 | 952.99 | 5.37 | n/a: a divider's figure (cml_div2's table) | 2.3731 | typ | 7.01 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:57+00:00 |
| 244.59 | 489.36 | 953.9 | 6.5 | n/a: a divider's figure (cml_div2's table) | 2.1222 | slow | 9.03 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95 2026-12-18T07:14:57+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz: a divider's figure, in cml_div2's table.

### cml_div2: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ghz_per_mw | band_gaps_ghz | run |
|---|---|---|---|---|---|---|---|---|---|
| 233.98 | 467.96 | 948.6 | 8.85 | 71.5625 | 4.7287 | typ | 15.133 | none | tran: `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:50+00:00; toggle: `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 8` at 62bb69153b95 2026-12-18T07:14:46+00:00 |
| 238.24 | 476.47 | 943.8 | 11.26 | 50.625 | 4.2103 | slow | 12.021 | none | tran: `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:44+00:00; op: `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95 2026-12-18T07:14:50+00:00; toggle: `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 8` at 62bb69153b95 2026-12-18T07:14:46+00:00 |

delay_ps: CK->Q (the clock pair's crossing to Q-QB's), largest over the run; max_toggle_ghz: the highest sine clock rate below which every run divides by 2 (toggle search), ghz_per_mw: that rate over the divider's own power there, band_gaps_ghz: failing runs below a passing one.

### bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 952.99 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95 2026-12-18T07:15:01+00:00 |
| n/a: no logic | n/a: no logic | 953.9 | n/a: no logic | n/a: no logic | 0.9487 | slow | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95 2026-12-18T07:15:01+00:00 |

No delay or toggle figure: a cell without logic.

### cml_buf: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| 211.31 | 422.65 | 637.3 | 7.0 | n/a: a divider's figure (cml_div2's table) | 12.4682 | typ | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95 2026-12-18T07:14:59+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95 2026-12-18T07:15:04+00:00 |
| 218.16 | 436.39 | 636.26 | 9.03 | n/a: a divider's figure (cml_div2's table) | 9.1431 | slow | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95 2026-12-18T07:14:59+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95 2026-12-18T07:15:04+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz: a divider's figure, in cml_div2's table.

## Headroom (extracted operating point)

Limits (lode-slice specification, section 2): Vce at most 1.4 V, Vbc at most 0.3 V; stated (from the design equations, lodeslice/design/) and measured agree within 0.025 V. Peaks: the largest Vce and Vbc over the function transient (typ, slow), reported beside the static figures.

| cell | state | device | corner | Vce stated | Vce measured | Vbc stated | Vbc measured | run |
|---|---|---|---|---|---|---|---|---|
| cml_latch | D1_CK1 | QD1 | typ | 0.641 | 0.641 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QD1 | slow | 0.565 | 0.565 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QD1 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QD2 | typ | 0.878 | 0.878 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QD2 | slow | 0.813 | 0.813 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QD2 | fast | 0.914 | 0.914 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX1 | typ | 0.391 | 0.391 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX1 | slow | 0.316 | 0.316 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX1 | fast | 0.440 | 0.440 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX2 | typ | 0.628 | 0.628 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX2 | slow | 0.564 | 0.564 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QX2 | fast | 0.663 | 0.663 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC1 | typ | 0.826 | 0.826 | 0.051 | 0.051 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC1 | slow | 0.747 | 0.747 | 0.066 | 0.066 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC1 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC2 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC2 | slow | 0.996 | 0.996 | -0.432 | -0.432 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QC2 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK1 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD1 | typ | 0.878 | 0.878 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD1 | slow | 0.813 | 0.813 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD1 | fast | 0.914 | 0.914 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD2 | typ | 0.641 | 0.641 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD2 | slow | 0.565 | 0.565 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QD2 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX1 | typ | 0.628 | 0.628 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX1 | slow | 0.564 | 0.564 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX1 | fast | 0.663 | 0.663 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX2 | typ | 0.391 | 0.391 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX2 | slow | 0.316 | 0.316 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QX2 | fast | 0.440 | 0.440 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC1 | typ | 0.826 | 0.826 | 0.051 | 0.051 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC1 | slow | 0.747 | 0.747 | 0.066 | 0.066 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC1 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC2 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC2 | slow | 0.996 | 0.996 | -0.432 | -0.432 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QC2 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK1 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD1 | typ | 0.391 | 0.391 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD1 | slow | 0.315 | 0.315 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD1 | fast | 0.440 | 0.440 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD2 | typ | 0.627 | 0.627 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD2 | slow | 0.563 | 0.563 | -0.248 | -0.248 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QD2 | fast | 0.663 | 0.663 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX1 | typ | 0.642 | 0.642 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX1 | slow | 0.567 | 0.567 | 0.247 | 0.247 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX1 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX2 | typ | 0.878 | 0.878 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX2 | slow | 0.814 | 0.814 | -0.247 | -0.247 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QX2 | fast | 0.914 | 0.914 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC1 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC1 | slow | 0.997 | 0.997 | -0.433 | -0.432 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC1 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC2 | typ | 0.825 | 0.825 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC2 | slow | 0.746 | 0.746 | 0.067 | 0.067 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QC2 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q1 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD1 | typ | 0.627 | 0.627 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD1 | slow | 0.562 | 0.562 | 0.003 | 0.003 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD1 | fast | 0.663 | 0.663 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD2 | typ | 0.391 | 0.391 | -0.013 | -0.013 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD2 | slow | 0.316 | 0.316 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QD2 | fast | 0.440 | 0.440 | -0.027 | -0.027 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX1 | typ | 0.878 | 0.878 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX1 | slow | 0.814 | 0.814 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX1 | fast | 0.914 | 0.914 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX2 | typ | 0.642 | 0.642 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX2 | slow | 0.568 | 0.568 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QX2 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC1 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC1 | slow | 0.997 | 0.997 | -0.433 | -0.433 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC1 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC2 | typ | 0.825 | 0.825 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC2 | slow | 0.745 | 0.745 | 0.068 | 0.068 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QC2 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D1_CK0_Q0 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD1 | typ | 0.391 | 0.391 | -0.013 | -0.013 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD1 | slow | 0.316 | 0.316 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD1 | fast | 0.440 | 0.440 | -0.027 | -0.027 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD2 | typ | 0.627 | 0.627 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD2 | slow | 0.562 | 0.562 | 0.003 | 0.003 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QD2 | fast | 0.663 | 0.663 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX1 | typ | 0.642 | 0.642 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX1 | slow | 0.568 | 0.568 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX1 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX2 | typ | 0.878 | 0.878 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX2 | slow | 0.814 | 0.814 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QX2 | fast | 0.914 | 0.914 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC1 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC1 | slow | 0.997 | 0.997 | -0.433 | -0.433 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC1 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC2 | typ | 0.825 | 0.825 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC2 | slow | 0.745 | 0.745 | 0.068 | 0.068 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QC2 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q1 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD1 | typ | 0.627 | 0.627 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD1 | slow | 0.563 | 0.563 | -0.248 | -0.248 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD1 | fast | 0.663 | 0.663 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD2 | typ | 0.391 | 0.391 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD2 | slow | 0.315 | 0.315 | 0.249 | 0.249 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QD2 | fast | 0.440 | 0.440 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX1 | typ | 0.878 | 0.878 | -0.237 | -0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX1 | slow | 0.814 | 0.814 | -0.247 | -0.247 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX1 | fast | 0.914 | 0.914 | -0.223 | -0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX2 | typ | 0.642 | 0.642 | 0.237 | 0.237 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX2 | slow | 0.567 | 0.567 | 0.247 | 0.247 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QX2 | fast | 0.691 | 0.691 | 0.223 | 0.223 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC1 | typ | 1.076 | 1.076 | -0.448 | -0.448 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC1 | slow | 0.997 | 0.997 | -0.433 | -0.432 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC1 | fast | 1.124 | 1.124 | -0.461 | -0.461 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC2 | typ | 0.825 | 0.825 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC2 | slow | 0.746 | 0.746 | 0.067 | 0.067 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QC2 | fast | 0.873 | 0.873 | 0.039 | 0.039 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QT | typ | 0.754 | 0.754 | 0.052 | 0.052 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QT | slow | 0.644 | 0.644 | 0.075 | 0.075 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_latch | D0_CK0_Q0 | QT | fast | 0.923 | 0.923 | -0.065 | -0.065 | `python -m lodeslice.sim.runs op --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:57+00:00 |
| cml_div2 | CK1_Q1 | QD1_M | typ | 0.665 | 0.665 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD1_M | slow | 0.592 | 0.592 | 0.004 | 0.004 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD1_M | fast | 0.714 | 0.714 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_M | typ | 0.430 | 0.430 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_M | slow | 0.351 | 0.351 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_M | fast | 0.492 | 0.492 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_M | typ | 0.878 | 0.878 | -0.235 | -0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_M | slow | 0.813 | 0.813 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_M | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_M | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_M | slow | 0.573 | 0.573 | 0.240 | 0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_M | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_M | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_M | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_M | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_M | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_M | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_M | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_M | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_M | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_M | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD1_S | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD1_S | slow | 0.571 | 0.571 | 0.242 | 0.242 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD1_S | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_S | typ | 0.879 | 0.879 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_S | slow | 0.817 | 0.817 | -0.244 | -0.244 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QD2_S | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_S | typ | 0.430 | 0.430 | 0.236 | 0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_S | slow | 0.350 | 0.350 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX1_S | fast | 0.492 | 0.492 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_S | typ | 0.666 | 0.666 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_S | slow | 0.595 | 0.595 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QX2_S | fast | 0.714 | 0.714 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_S | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_S | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC1_S | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_S | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_S | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QC2_S | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_S | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_S | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q1 | QT_S | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_M | typ | 0.430 | 0.430 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_M | slow | 0.351 | 0.351 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_M | fast | 0.492 | 0.492 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_M | typ | 0.665 | 0.665 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_M | slow | 0.592 | 0.592 | 0.004 | 0.004 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_M | fast | 0.714 | 0.714 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_M | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_M | slow | 0.573 | 0.573 | 0.240 | 0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_M | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_M | typ | 0.878 | 0.878 | -0.235 | -0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_M | slow | 0.813 | 0.813 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_M | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_M | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_M | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_M | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_M | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_M | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_M | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_M | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_M | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_M | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_S | typ | 0.879 | 0.879 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_S | slow | 0.817 | 0.817 | -0.244 | -0.244 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD1_S | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_S | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_S | slow | 0.571 | 0.571 | 0.242 | 0.242 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QD2_S | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_S | typ | 0.666 | 0.666 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_S | slow | 0.595 | 0.595 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX1_S | fast | 0.714 | 0.714 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_S | typ | 0.430 | 0.430 | 0.236 | 0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_S | slow | 0.350 | 0.350 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QX2_S | fast | 0.492 | 0.492 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_S | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_S | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC1_S | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_S | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_S | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QC2_S | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_S | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_S | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK1_Q0 | QT_S | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_M | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_M | slow | 0.571 | 0.571 | 0.242 | 0.242 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_M | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_M | typ | 0.879 | 0.879 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_M | slow | 0.817 | 0.817 | -0.244 | -0.244 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_M | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_M | typ | 0.430 | 0.430 | 0.236 | 0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_M | slow | 0.350 | 0.350 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_M | fast | 0.492 | 0.492 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_M | typ | 0.666 | 0.666 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_M | slow | 0.595 | 0.595 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_M | fast | 0.714 | 0.714 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_M | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_M | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_M | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_M | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_M | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_M | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_M | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_M | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_M | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_S | typ | 0.430 | 0.430 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_S | slow | 0.351 | 0.351 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD1_S | fast | 0.492 | 0.492 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_S | typ | 0.665 | 0.665 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_S | slow | 0.592 | 0.592 | 0.004 | 0.004 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QD2_S | fast | 0.714 | 0.714 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_S | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_S | slow | 0.573 | 0.573 | 0.240 | 0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX1_S | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_S | typ | 0.878 | 0.878 | -0.235 | -0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_S | slow | 0.813 | 0.813 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QX2_S | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_S | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_S | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC1_S | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_S | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_S | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QC2_S | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_S | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_S | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q1 | QT_S | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_M | typ | 0.879 | 0.879 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_M | slow | 0.817 | 0.817 | -0.244 | -0.244 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_M | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_M | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_M | slow | 0.571 | 0.571 | 0.242 | 0.242 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_M | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_M | typ | 0.666 | 0.666 | -0.236 | -0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_M | slow | 0.595 | 0.595 | -0.246 | -0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_M | fast | 0.714 | 0.714 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_M | typ | 0.430 | 0.430 | 0.236 | 0.236 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_M | slow | 0.350 | 0.350 | 0.246 | 0.246 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_M | fast | 0.492 | 0.492 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_M | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_M | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_M | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_M | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_M | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_M | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_M | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_M | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_M | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_S | typ | 0.665 | 0.665 | 0.001 | 0.001 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_S | slow | 0.592 | 0.592 | 0.004 | 0.004 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD1_S | fast | 0.714 | 0.714 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_S | typ | 0.430 | 0.430 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_S | slow | 0.351 | 0.351 | -0.002 | -0.002 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QD2_S | fast | 0.492 | 0.492 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_S | typ | 0.878 | 0.878 | -0.235 | -0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_S | slow | 0.813 | 0.813 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX1_S | fast | 0.914 | 0.914 | -0.222 | -0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_S | typ | 0.643 | 0.643 | 0.235 | 0.235 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_S | slow | 0.573 | 0.573 | 0.240 | 0.240 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QX2_S | fast | 0.692 | 0.692 | 0.222 | 0.222 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_S | typ | 1.126 | 1.126 | -0.460 | -0.460 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_S | slow | 1.062 | 1.062 | -0.467 | -0.467 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC1_S | fast | 1.152 | 1.152 | -0.438 | -0.438 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_S | typ | 0.912 | 0.912 | -0.037 | -0.037 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_S | slow | 0.841 | 0.841 | -0.030 | -0.030 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QC2_S | fast | 0.952 | 0.952 | -0.041 | -0.041 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_S | typ | 0.666 | 0.666 | 0.140 | 0.140 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_S | slow | 0.548 | 0.548 | 0.172 | 0.172 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| cml_div2 | CK0_Q0 | QT_S | fast | 0.844 | 0.844 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:50+00:00 |
| bias_ref | D1_CK1 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK1 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK1 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK1 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK1 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK1 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q1 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q1 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q1 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q0 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q0 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D1_CK0_Q0 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q1 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q1 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q1 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q0 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q0 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| bias_ref | D0_CK0_Q0 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00 |
| cml_buf | A1 | Q1 | typ | 0.669 | 0.669 | 0.218 | 0.218 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q1 | slow | 0.624 | 0.624 | 0.185 | 0.185 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q1 | fast | 0.675 | 0.675 | 0.257 | 0.257 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q2 | typ | 0.886 | 0.886 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q2 | slow | 0.808 | 0.808 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q2 | fast | 0.931 | 0.931 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q3 | typ | 0.633 | 0.633 | 0.225 | 0.225 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q3 | slow | 0.549 | 0.549 | 0.239 | 0.239 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q3 | fast | 0.690 | 0.690 | 0.208 | 0.208 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q4 | typ | 0.857 | 0.857 | -0.216 | -0.216 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q4 | slow | 0.783 | 0.783 | -0.179 | -0.179 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | Q4 | fast | 0.898 | 0.898 | -0.256 | -0.256 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QT | typ | 0.861 | 0.861 | -0.055 | -0.055 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QT | slow | 0.604 | 0.604 | 0.116 | 0.116 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QT | fast | 1.142 | 1.142 | -0.285 | -0.285 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF1 | typ | 0.916 | 0.916 | -0.001 | -0.001 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF1 | slow | 0.847 | 0.847 | -0.006 | -0.006 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF1 | fast | 0.955 | 0.955 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF2 | typ | 1.126 | 1.126 | -0.225 | -0.225 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF2 | slow | 1.065 | 1.065 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A1 | QF2 | fast | 1.152 | 1.152 | -0.208 | -0.208 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q1 | typ | 0.886 | 0.886 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q1 | slow | 0.808 | 0.808 | -0.249 | -0.249 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q1 | fast | 0.931 | 0.931 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q2 | typ | 0.669 | 0.669 | 0.218 | 0.218 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q2 | slow | 0.624 | 0.624 | 0.185 | 0.185 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q2 | fast | 0.675 | 0.675 | 0.257 | 0.257 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q3 | typ | 0.857 | 0.857 | -0.216 | -0.216 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q3 | slow | 0.783 | 0.783 | -0.179 | -0.179 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q3 | fast | 0.898 | 0.898 | -0.256 | -0.256 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q4 | typ | 0.633 | 0.633 | 0.225 | 0.225 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q4 | slow | 0.549 | 0.549 | 0.239 | 0.239 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | Q4 | fast | 0.690 | 0.690 | 0.208 | 0.208 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QT | typ | 0.861 | 0.861 | -0.055 | -0.055 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QT | slow | 0.604 | 0.604 | 0.116 | 0.116 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QT | fast | 1.142 | 1.142 | -0.285 | -0.285 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF1 | typ | 1.126 | 1.126 | -0.225 | -0.225 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF1 | slow | 1.065 | 1.065 | -0.240 | -0.240 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF1 | fast | 1.152 | 1.152 | -0.208 | -0.208 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF2 | typ | 0.916 | 0.916 | -0.001 | -0.001 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF2 | slow | 0.847 | 0.847 | -0.006 | -0.006 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |
| cml_buf | A0 | QF2 | fast | 0.955 | 0.955 | -0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:04+00:00 |

| cell | device | corner | largest Vce | largest Vbc | run |
|---|---|---|---|---|---|
| cml_latch | QD1 | typ | 0.962 | 0.304 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QD2 | typ | 0.961 | 0.304 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QX1 | typ | 0.913 | 0.293 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QX2 | typ | 0.912 | 0.293 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QC1 | typ | 1.103 | 0.145 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QC2 | typ | 1.169 | 0.128 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QT | typ | 0.757 | 0.138 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QD1 | slow | 0.884 | 0.300 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QD2 | slow | 0.884 | 0.300 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QX1 | slow | 0.844 | 0.290 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QX2 | slow | 0.844 | 0.290 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QC1 | slow | 1.035 | 0.148 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QC2 | slow | 1.064 | 0.141 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_latch | QT | slow | 0.648 | 0.145 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD1_M | typ | 0.921 | 0.236 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD2_M | typ | 0.922 | 0.236 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX1_M | typ | 0.901 | 0.253 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX2_M | typ | 0.901 | 0.254 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC1_M | typ | 1.156 | 0.047 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC2_M | typ | 1.158 | 0.054 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QT_M | typ | 0.670 | 0.188 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD1_S | typ | 0.935 | 0.238 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD2_S | typ | 0.935 | 0.238 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX1_S | typ | 0.899 | 0.240 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX2_S | typ | 0.899 | 0.240 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC1_S | typ | 1.156 | 0.055 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC2_S | typ | 1.157 | 0.045 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QT_S | typ | 0.670 | 0.188 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD1_M | slow | 0.843 | 0.241 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD2_M | slow | 0.844 | 0.241 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX1_M | slow | 0.834 | 0.253 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX2_M | slow | 0.834 | 0.253 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC1_M | slow | 1.099 | 0.049 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC2_M | slow | 1.091 | 0.054 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QT_M | slow | 0.550 | 0.218 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD1_S | slow | 0.857 | 0.245 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QD2_S | slow | 0.856 | 0.245 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX1_S | slow | 0.832 | 0.251 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QX2_S | slow | 0.832 | 0.251 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC1_S | slow | 1.092 | 0.056 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QC2_S | slow | 1.098 | 0.047 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_div2 | QT_S | slow | 0.550 | 0.218 | `python -m lodeslice.sim.runs tran --cell cml_div2` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| bias_ref | QD | typ | 0.858 | 0.000 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| bias_ref | QD | slow | 0.773 | 0.000 | `python -m lodeslice.sim.runs tran --cell cml_latch` at 62bb69153b95, 2026-12-18T07:14:44+00:00 |
| cml_buf | Q1 | typ | 0.956 | 0.217 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q2 | typ | 0.956 | 0.218 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q3 | typ | 0.925 | 0.234 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q4 | typ | 0.922 | 0.235 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QT | typ | 0.862 | -0.031 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QF1 | typ | 1.137 | 0.002 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QF2 | typ | 1.137 | 0.003 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q1 | slow | 0.870 | 0.184 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q2 | slow | 0.870 | 0.185 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q3 | slow | 0.815 | 0.242 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | Q4 | slow | 0.812 | 0.243 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QT | slow | 0.604 | 0.132 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QF1 | slow | 1.069 | -0.004 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |
| cml_buf | QF2 | slow | 1.069 | -0.004 | `python -m lodeslice.sim.runs tran --cell cml_buf` at 62bb69153b95, 2026-12-18T07:14:59+00:00 |

## Current density

Limits of "SG13G2 Process Specification" (Rev. 1.2), sections 2.8 and 2.15, rated at 105 C: rppd 1.2 mA per um of width, 0.3 mA per 0.16 x 0.16 um contact, 0.4 mA per via. Each resistor at its largest current over the stated static states and typ, slow and fast (the slow corner runs at 125 C, above the rating). Vias: each set judged on the resistor's path, its count and rating; a set that also carries another resistor's current is judged on the sum; shapes that join other current are not judged (the gate's text says which; reports/finds.yaml).

### cml_latch

Run: `python -m lodeslice.gates.density --cell cml_latch` at 62bb69153b95, 2026-12-18T07:15:07+00:00.

| resistor | largest current (mA) | at | width (um) | mA/um | head contact rated (mA) | vias on its path |
|---|---|---|---|---|---|---|
| RE | 0.954 | D0_CK0_Q0 slow | 4.50 | 0.212 | 8.17 | Via1 x4 (1.6 mA), Via1 x4 (1.6 mA), Via2 x4 (1.6 mA) |
| RL1 | 0.949 | D1_CK1 fast | 1.00 | 0.949 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |
| RL2 | 0.949 | D0_CK1 fast | 1.00 | 0.949 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |

### cml_div2

Run: `python -m lodeslice.gates.density --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:07+00:00.

| resistor | largest current (mA) | at | width (um) | mA/um | head contact rated (mA) | vias on its path |
|---|---|---|---|---|---|---|
| RE_M | 0.949 | CK0_Q0 typ | 4.50 | 0.211 | 8.17 | Via1 x4 (1.6 mA), Via1 x4 (1.6 mA), Via2 x4 (1.6 mA) |
| RE_S | 0.949 | CK0_Q0 typ | 4.50 | 0.211 | 8.17 | Via1 x4 (1.6 mA), Via1 x4 (1.6 mA), Via2 x4 (1.6 mA) |
| RL1_M | 0.946 | CK0_Q1 fast | 1.00 | 0.946 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |
| RL1_S | 0.946 | CK1_Q1 fast | 1.00 | 0.946 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |
| RL2_M | 0.946 | CK0_Q0 fast | 1.00 | 0.946 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |
| RL2_S | 0.946 | CK1_Q0 fast | 1.00 | 0.946 | 1.61 | Via1 x3 (1.2 mA), Via1 x3 (1.2 mA), Via2 x3 (1.2 mA), Via2 x3 (1.2 mA) |

### bias_ref

Run: `python -m lodeslice.gates.density --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:08+00:00.

| resistor | largest current (mA) | at | width (um) | mA/um | head contact rated (mA) | vias on its path |
|---|---|---|---|---|---|---|
| R1 | 0.656 | D0_CK0_Q0 fast | 1.00 | 0.656 | 1.61 | Via1 x4 (1.6 mA), Via1 x4 (1.6 mA), Via2 x2 (0.8 mA) |

### cml_buf

Run: `python -m lodeslice.gates.density --cell cml_buf` at 62bb69153b95, 2026-12-18T07:15:08+00:00.

| resistor | largest current (mA) | at | width (um) | mA/um | head contact rated (mA) | vias on its path |
|---|---|---|---|---|---|---|
| RE | 0.637 | A0 fast | 3.00 | 0.212 | 5.36 | Via1 x4 (1.6 mA), Via1 x3 (1.2 mA), Via2 x16 (6.4 mA) |
| RF1 | 2.202 | A1 fast | 2.10 | 1.049 | 3.67 | Via1 x10 (4.0 mA), Via1 x10 (4.0 mA), Via2 x16 (6.4 mA) |
| RF2 | 2.202 | A0 fast | 2.10 | 1.049 | 3.67 | Via1 x10 (4.0 mA), Via1 x10 (4.0 mA), Via2 x10 (4.0 mA) |
| RL1 | 1.377 | A1 fast | 1.30 | 1.060 | 2.17 | Via1 x6 (2.4 mA), Via1 x6 (2.4 mA), Via2 x6 (2.4 mA), Via2 x4 (1.6 mA) |
| RL2 | 1.377 | A0 fast | 1.30 | 1.060 | 2.17 | Via1 x6 (2.4 mA), Via1 x6 (2.4 mA), Via2 x4 (1.6 mA), Via2 x4 (1.6 mA) |
| RL3 | 0.638 | A1 fast | 1.00 | 0.638 | 1.61 | Via1 x2 (0.8 mA), Via1 x2 (0.8 mA), Via2 x2 (0.8 mA), Via2 x2 (0.8 mA) |
| RL4 | 0.638 | A0 fast | 1.00 | 0.638 | 1.61 | Via1 x2 (0.8 mA), Via1 x2 (0.8 mA), Via2 x2 (0.8 mA), Via2 x2 (0.8 mA) |
| RS | 0.637 | A0 fast | 0.80 | 0.797 | 1.24 | Via1 x2 (0.8 mA), Via1 x2 (0.8 mA), Via2 x2 (0.8 mA) |
| RT1 | 1.378 | A0 fast | 1.30 | 1.060 | 2.17 | Via1 x6 (2.4 mA), Via1 x6 (2.4 mA), Via2 x16 (6.4 mA) |

## cml_div2 maximum toggle rate

Run: `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 8` at 62bb69153b95, 2026-12-18T07:14:46+00:00; judged by `python -m lodeslice.gates.toggle --cell cml_div2` at 62bb69153b95, 2026-12-18T07:15:51+00:00. Input: a differential sine of 0.25 V swing into cml_buf; a run divides when it shows 8 output periods in 16 input periods after 8 settling ones, with an output amplitude of at least 100 mV. Grid 1, 2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 100, 110, 120 GHz, then bisection to 0.5 GHz, at most 32 runs (lodeslice/sim/toggle.py).

| corner | rate (GHz) | target (GHz) | power at the rate (mW) | GHz per mW | target | gaps (GHz) | runs |
|---|---|---|---|---|---|---|---|
| slow | 50.625 | 50 | 4.2112 | 12.021 | 12 | none | 27 |
| typ | 71.5625 | 70 | 4.7289 | 15.133 | — | none | 27 |

Band (each run in frequency order; + divides, - does not):

- slow: 1+ 2+ 5+ 10+ 15+ 20+ 25+ 30+ 35+ 40+ 45+ 50+ 50.625+ 50.9375- 51.25- 52.5- 55- 60- 65- 70- 75- 80- 85- 90- 100- 110- 120-
- typ: 1+ 2+ 5+ 10+ 15+ 20+ 25+ 30+ 35+ 40+ 45+ 50+ 55+ 60+ 65+ 70+ 71.25+ 71.5625+ 71.875- 72.5- 75- 80- 85- 90- 100- 110- 120-

Targets not met (on the unmet list): none.

## capture_ff beside sg13g2_dfrbp_1

Run: `python -m lodeslice.sim.ffbench compare --cell capture_ff --view pex` at 62bb69153b95, 2026-12-18T07:15:08+00:00; judged by `python -m lodeslice.gates.ffcompare` at 62bb69153b95, 2026-12-18T07:19:04+00:00. Both cells extracted (view pex), MOS at pre_layout=0, on one bench (lodeslice/sim/ffbench.py): typ, 1.2 V, the sequence 1111010110010000 at 400 MHz with 100 ps edges, load 4 x sg13g2_inv_1 inputs; sg13g2_dfrbp_1 with RESET_B tied high. Energy per cycle counts the cell's supply and VDD times the positive charge into D and CLK (section 8).

| figure | capture_ff | sg13g2_dfrbp_1 | ratio | target (section 8) |
|---|---|---|---|---|
| area (um2; capture_ff with its share of its tap cell) | 18.371 | 52.618 | 0.349 | at most 0.5 |
| energy per cycle (fJ) | 21.911 | 44.135 | 0.496 | at most 0.5 |
| clock-to-Q, worse edge (ps) | 143.53 | 203.73 | 0.705 | at most 1.0 |
| clock-to-Q, Q rising (ps) | 143.53 | 203.73 | | |
| clock-to-Q, Q falling (ps) | 141.99 | 192.15 | | |
| setup, D rising before the edge (ps) | 34.81 | 128.08 | | |
| setup, D falling before the edge (ps) | 72.90 | 122.22 | | |
| hold, D rising after the edge (ps) | 5.52 | -38.67 | | |
| hold, D falling after the edge (ps) | 38.72 | -31.35 | | |

Setup and hold: bisection with the specification's push-out criterion (liberty.setup_hold_pushout 0.1); rise/fall: the constrained transition of D, as in Liberty (rise_constraint, fall_constraint): for setup D's transition before the active edge, for hold D's transition after it (the hold of D rising holds a captured 0). Targets not met (on the unmet list): none.

Each figure beside the independent bench's (tests/bench_independent/ff_bench.py: its own decks, ngspice .meas measurement and setup/hold bisection, on the same extracted netlists; run `python tests/bench_independent/ff_bench.py --cell capture_ff --reference --view pex --setup-hold --jobs 8 --out build/ffcompare/indep --pex-dir build/pex` at 62bb69153b95, 2026-12-18T07:15:08+00:00), as the ffcompare gate compared them (lode-slice specification, section 5): clk->Q within 1 % of the independent value or 0.5 ps, energy within 1 % of the independent value or 0.05 fJ, setup and hold within 0.5 ps (lodeslice/gates/ffcompare.py says why). Difference: characterization minus independent.

| figure | capture_ff | independent | difference | sg13g2_dfrbp_1 | independent | difference |
|---|---|---|---|---|---|---|
| clock-to-Q, worse edge (ps) | 143.53 | 143.52 | +0.00 | 203.73 | 203.72 | +0.01 |
| energy per cycle (fJ) | 21.911 | 21.898 | +0.013 | 44.135 | 44.130 | +0.005 |
| clock-to-Q, Q rising (ps) | 143.53 | 143.52 | +0.00 | 203.73 | 203.72 | +0.01 |
| clock-to-Q, Q falling (ps) | 141.99 | 141.99 | -0.00 | 192.15 | 192.14 | +0.02 |
| setup, D rising before the edge (ps) | 34.81 | 34.77 | +0.05 | 128.08 | 127.93 | +0.15 |
| setup, D falling before the edge (ps) | 72.90 | 72.85 | +0.05 | 122.22 | 122.07 | +0.15 |
| hold, D rising after the edge (ps) | 5.52 | 5.47 | +0.05 | -38.67 | -38.67 | -0.00 |
| hold, D falling after the edge (ps) | 38.72 | 38.67 | +0.05 | -31.35 | -31.45 | +0.10 |
| setup, worse of D rising and falling (ps) | 72.90 | 72.85 | +0.05 | 128.08 | 127.93 | +0.15 |
| hold, worse of D rising and falling (ps) | 38.72 | 38.67 | +0.05 | -31.35 | -31.45 | +0.10 |

## bias_ref DC test

Run: `python -m lodeslice.sim.runs op --cell bias_ref` at 62bb69153b95, 2026-12-18T07:15:01+00:00. Deviation of the tail current that bias_ref sets in cml_latch from the stated value (cells/bias_ref/cell.yaml), limit 10 % (lode-slice specification, section 8):

| corner | deviation |
|---|---|
| fast | +0.00 % |
| slow | +0.41 % |
| typ | +0.32 % |

Verdict: pass; largest deviation 0.411 %.

## CI time

Each figure is the time `.ci/run` printed of its own run (`ci: finished in N s`), in a fresh
`git clone` beside a copy of shared/, with `HOME=$(mktemp -d) CI=true bash .ci/run`, on this
8-core kind of machine (the Python 3.12 environment installed from PyPI inside the run). The
specification's bound is 60 minutes (section 1, `tools.ci_minutes_max`).

| cores | time | run |
|---|---|---|
| 6 (`taskset -c 2-7`, so `nproc` and the jobs are 6) | 1007 s (`make test` 972 s: the environment, the sign-off with the current-density gate, and 1487 tests in 585 s; then the issues' three cases in 28 s) | `HOME=$(mktemp -d) CI=true taskset -c 2-7 bash .ci/run` at a5b5658, 2026-12-18, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 2058 s (`make test` 1982 s: the same, 1487 tests in 1171 s; the cases in 70 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at a5b5658, 2026-12-18, status 0 |
| 8 | 1002 s (`make test` 969 s: the environment, the sign-off with the row cells and both flip-flop benches, and 1260 tests in 605 s; then the issues' three cases in 26 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at 67468bf, 2026-12-18, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 1942 s (`make test` 1865 s: the same, 1260 tests in 1012 s; the cases in 72 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at 67468bf, 2026-12-18, status 0 |
| 8 | 481 s (`make test` 477 s: the environment, the sign-off with cml_div2 and its toggle search, and 1021 tests in 299 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at 867d134, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 1119 s (`make test` 1114 s: the same, 1021 tests in 751 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at 867d134, 2026-12-17, status 0 |
| 8 | 365 s (`make test` 360 s: the environment, the sign-off, and 780 tests in 280 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at f619cfe, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 700 s (`make test` 695 s: the environment, the sign-off, and 780 tests in 507 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at cf6ca73, 2026-12-17, status 0 |

The first two rows are of the commit that mended the current-density, DRC and LVS switch and LEF
coverage issues (two fresh clones, run on separate cores and overlapping for 7 minutes); the next
two of the commit that mended the fresh-machine, gate-exit, tap-contact, flip-flop cross-check,
toggle lower-end and hold-naming issues; the next two of the divider issue's last commit before
that; the last two of the issue before it (before cml_div2). All stay inside the 60 minutes; each
2-core time is one measurement, taken once (at a5b5658 with the 6-core run on the other cores for
its first 7 minutes; at 67468bf and at 867d134 with nothing else of the session running; at
cf6ca73 with other work of the session on the machine's other cores).
