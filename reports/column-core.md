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

| gate | cml_latch | bias_ref | cml_buf | column | run |
|---|---|---|---|---|---|
| drc | pass | pass | pass | pass | `python -m lodeslice.gates.drc --gds build/gds/bias_ref.gds --top bias_ref --out build/drc/bias_ref` at 9cd9921aa736, 2026-12-17T17:04:27+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_buf.gds --top cml_buf --out build/drc/cml_buf` at 9cd9921aa736, 2026-12-17T17:04:31+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_latch.gds --top cml_latch --out build/drc/cml_latch` at 9cd9921aa736, 2026-12-17T17:04:29+00:00; `python -m lodeslice.gates.drc --gds build/gds/column.gds --top column --out build/drc/column` at 9cd9921aa736, 2026-12-17T17:04:41+00:00 |
| lvs | pass | pass | pass | pass | `python -m lodeslice.gates.lvs --gds build/gds/bias_ref.gds --cdl cells/bias_ref/bias_ref.cdl --top bias_ref --out build/lvs/bias_ref` at 9cd9921aa736, 2026-12-17T17:04:22+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_buf.gds --cdl cells/cml_buf/cml_buf.cdl --top cml_buf --out build/lvs/cml_buf` at 9cd9921aa736, 2026-12-17T17:04:29+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_latch.gds --cdl cells/cml_latch/cml_latch.cdl --top cml_latch --out build/lvs/cml_latch` at 9cd9921aa736, 2026-12-17T17:04:23+00:00; `python -m lodeslice.gates.lvs --gds build/gds/column.gds --cdl cells/column/column.cdl --top column --out build/lvs/column` at 9cd9921aa736, 2026-12-17T17:04:31+00:00 |
| pex | pass | pass | pass | pass | `python -m lodeslice.gates.pex --cells  --arrays column` at 9cd9921aa736, 2026-12-17T17:04:35+00:00; `python -m lodeslice.gates.pex --cells bias_ref --arrays ` at 9cd9921aa736, 2026-12-17T17:04:19+00:00; `python -m lodeslice.gates.pex --cells cml_buf --arrays ` at 9cd9921aa736, 2026-12-17T17:04:31+00:00; `python -m lodeslice.gates.pex --cells cml_latch --arrays ` at 9cd9921aa736, 2026-12-17T17:04:22+00:00 |
| coldc | — | — | — | pass | `python -m lodeslice.gates.coldc --cell column` at 9cd9921aa736, 2026-12-17T17:04:36+00:00 |
| function | pass | — | pass | — | `python -m lodeslice.gates.function --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:44+00:00; `python -m lodeslice.gates.function --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:42+00:00 |
| swing | pass | — | pass | — | `python -m lodeslice.gates.swing --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:44+00:00; `python -m lodeslice.gates.swing --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:42+00:00 |
| dcbias | — | pass | — | — | `python -m lodeslice.gates.dcbias --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:36+00:00 |
| headroom | pass | pass | pass | — | `python -m lodeslice.gates.headroom --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:36+00:00; `python -m lodeslice.gates.headroom --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:36+00:00; `python -m lodeslice.gates.headroom --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:36+00:00 |
| measure | pass | pass | pass | — | `python -m lodeslice.gates.measure --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:36+00:00; `python -m lodeslice.gates.measure --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:44+00:00; `python -m lodeslice.gates.measure --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:42+00:00 |
| views | pass | pass | pass | — | `python -m lodeslice.gates.views --cells bias_ref --gds-dir build/gds --lef-out build/lef --out build/views/bias_ref` at 9cd9921aa736, 2026-12-17T17:04:11+00:00; `python -m lodeslice.gates.views --cells cml_buf --gds-dir build/gds --lef-out build/lef --out build/views/cml_buf` at 9cd9921aa736, 2026-12-17T17:04:24+00:00; `python -m lodeslice.gates.views --cells cml_latch --gds-dir build/gds --lef-out build/lef --out build/views/cml_latch` at 9cd9921aa736, 2026-12-17T17:04:14+00:00 |
| kitcopy | pass | pass | pass | pass | `python -m lodeslice.gates.kitcopy --cells bias_ref cml_buf cml_latch column --gds-dir build/gds --out build/kitcopy` at 9cd9921aa736, 2026-12-17T17:04:29+00:00 |
| crosscheck | pass | pass | pass | — | `python -m lodeslice.gates.crosscheck --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:38+00:00; `python -m lodeslice.gates.crosscheck --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:47+00:00; `python -m lodeslice.gates.crosscheck --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:46+00:00 |

— : the gate does not apply to that cell (the unmet list names what is not built).

## Measured tables (after extraction, typ and slow)

### cml_latch: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ck_to_q_ps | run |
|---|---|---|---|---|---|---|---|---|
| 237.4 | 474.94 | 498.74 | 7.84 | not built: needs cml_div2 | 1.2424 | typ | 10.31 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| 261.41 | 522.96 | 512.26 | 9.76 | not built: needs cml_div2 | 1.1406 | slow | 13.57 | tran: `python -m lodeslice.sim.runs tran --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz needs cml_div2 (not built).

### bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 498.74 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| n/a: no logic | n/a: no logic | 512.26 | n/a: no logic | n/a: no logic | 0.9486 | slow | op: `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz needs cml_div2 (not built).

### cml_buf: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| 227.42 | 454.85 | 500.28 | 11.29 | not built: needs cml_div2 | 3.4691 | typ | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |
| 242.32 | 484.84 | 512.09 | 15.08 | not built: needs cml_div2 | 2.7448 | slow | tran: `python -m lodeslice.sim.runs tran --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00; op: `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736 2026-12-17T17:04:35+00:00 |

delay_ps: data input to output, largest over the sequence's transitions; max_toggle_ghz needs cml_div2 (not built).

## Headroom (extracted operating point)

Limits (lode-slice specification, section 2): Vce at most 1.4 V, Vbc at most 0.3 V; stated and measured agree within 0.025 V.

| cell | state | device | corner | Vce stated | Vce measured | Vbc stated | Vbc measured | run |
|---|---|---|---|---|---|---|---|---|
| cml_latch | D=1, CK=1 | QC1 | typ | 0.826 | 0.826 | 0.020 | 0.020 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QC1 | slow | 0.747 | 0.747 | 0.027 | 0.027 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QC1 | fast | 0.874 | 0.874 | 0.015 | 0.015 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QC2 | typ | 1.076 | 1.076 | -0.479 | -0.479 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QC2 | slow | 0.996 | 0.996 | -0.471 | -0.471 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QC2 | fast | 1.124 | 1.124 | -0.484 | -0.484 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD1 | typ | 0.608 | 0.608 | 0.239 | 0.239 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD1 | slow | 0.510 | 0.510 | 0.265 | 0.265 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD1 | fast | 0.675 | 0.675 | 0.214 | 0.214 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD2 | typ | 0.847 | 0.847 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD2 | slow | 0.775 | 0.775 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QD2 | fast | 0.890 | 0.890 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QT | typ | 0.777 | 0.777 | 0.022 | 0.022 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QT | slow | 0.674 | 0.674 | 0.037 | 0.037 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QT | fast | 0.941 | 0.941 | -0.088 | -0.088 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX1 | typ | 0.358 | 0.358 | 0.239 | 0.239 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX1 | slow | 0.261 | 0.261 | 0.265 | 0.265 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX1 | fast | 0.425 | 0.425 | 0.214 | 0.214 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX2 | typ | 0.597 | 0.597 | -0.239 | -0.239 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX2 | slow | 0.526 | 0.526 | -0.265 | -0.265 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_latch | D=1, CK=1 | QX2 | fast | 0.639 | 0.639 | -0.214 | -0.214 | `python -m lodeslice.sim.runs op --cell cml_latch` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| bias_ref | D=1, CK=1 (in the bench of cml_latch) | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| bias_ref | D=1, CK=1 (in the bench of cml_latch) | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| bias_ref | D=1, CK=1 (in the bench of cml_latch) | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 | `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q1 | typ | 0.630 | 0.630 | 0.197 | 0.197 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q1 | slow | 0.567 | 0.567 | 0.171 | 0.171 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q1 | fast | 0.653 | 0.653 | 0.227 | 0.227 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q2 | typ | 0.826 | 0.826 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q2 | slow | 0.736 | 0.736 | -0.248 | -0.248 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q2 | fast | 0.881 | 0.881 | -0.250 | -0.250 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q3 | typ | 0.614 | 0.614 | 0.233 | 0.233 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q3 | slow | 0.521 | 0.521 | 0.254 | 0.254 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q3 | fast | 0.680 | 0.680 | 0.210 | 0.210 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q4 | typ | 0.847 | 0.847 | -0.196 | -0.196 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q4 | slow | 0.772 | 0.772 | -0.166 | -0.166 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | Q4 | fast | 0.890 | 0.890 | -0.227 | -0.227 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF1 | typ | 0.830 | 0.830 | 0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF1 | slow | 0.745 | 0.745 | -0.004 | -0.004 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF1 | fast | 0.883 | 0.883 | 0.000 | -0.000 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF2 | typ | 1.057 | 1.057 | -0.234 | -0.234 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF2 | slow | 0.988 | 0.988 | -0.256 | -0.256 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QF2 | fast | 1.089 | 1.089 | -0.210 | -0.210 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QT | typ | 0.923 | 0.923 | -0.125 | -0.125 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QT | slow | 0.657 | 0.657 | 0.054 | 0.054 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |
| cml_buf | A=1 | QT | fast | 1.209 | 1.209 | -0.357 | -0.357 | `python -m lodeslice.sim.runs op --cell cml_buf` at 9cd9921aa736, 2026-12-17T17:04:35+00:00 |

## bias_ref DC test

Run: `python -m lodeslice.sim.runs op --cell bias_ref` at 9cd9921aa736, 2026-12-17T17:04:35+00:00. Deviation of the tail current that bias_ref sets in cml_latch from the stated value (cells/bias_ref/cell.yaml), limit 10 % (lode-slice specification, section 8):

| corner | deviation |
|---|---|
| fast | -2.62 % |
| slow | +2.45 % |
| typ | -0.25 % |

Verdict: pass; largest deviation 2.624 %.

## CI time

Each figure is the time `.ci/run` printed of its own run (`ci: finished in N s`), in a fresh
`git clone` beside a copy of shared/, with `HOME=$(mktemp -d) CI=true bash .ci/run`, on this
8-core kind of machine (the Python 3.12 environment installed from PyPI inside the run). The
specification's bound is 60 minutes (section 1, `tools.ci_minutes_max`).

| cores | time | run |
|---|---|---|
| 8 | 365 s (`make test` 360 s: the environment, the sign-off, and 780 tests in 280 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at f619cfe, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 700 s (`make test` 695 s: the environment, the sign-off, and 780 tests in 507 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at cf6ca73, 2026-12-17, status 0 |

Both stay well inside the 60 minutes; the 2-core time is one measurement, taken once, with other
work of the session on the machine's other cores.
