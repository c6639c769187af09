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

| gate | bias_ref | cml_latch | column | run |
|---|---|---|---|---|
| drc | pass | pass | pass | `python -m lodeslice.gates.drc --gds build/gds/bias_ref.gds --top bias_ref --out build/drc/bias_ref` at 1f782f07e874, 2026-12-17T10:23:50+00:00; `python -m lodeslice.gates.drc --gds build/gds/cml_latch.gds --top cml_latch --out build/drc/cml_latch` at 1f782f07e874, 2026-12-17T10:23:34+00:00; `python -m lodeslice.gates.drc --gds build/gds/column.gds --top column --out build/drc/column` at 1f782f07e874, 2026-12-17T10:24:07+00:00 |
| lvs | pass | pass | pass | `python -m lodeslice.gates.lvs --gds build/gds/bias_ref.gds --cdl cells/bias_ref/bias_ref.cdl --top bias_ref --out build/lvs/bias_ref` at 1f782f07e874, 2026-12-17T10:24:32+00:00; `python -m lodeslice.gates.lvs --gds build/gds/cml_latch.gds --cdl cells/cml_latch/cml_latch.cdl --top cml_latch --out build/lvs/cml_latch` at 1f782f07e874, 2026-12-17T10:24:19+00:00; `python -m lodeslice.gates.lvs --gds build/gds/column.gds --cdl cells/column/column.cdl --top column --out build/lvs/column` at 1f782f07e874, 2026-12-17T10:24:44+00:00 |
| pex | pass | pass | pass | `python -m lodeslice.gates.pex --cells cml_latch,bias_ref --arrays column` at 1f782f07e874, 2026-12-17T10:25:45+00:00 |
| coldc | — | — | pass | `python -m lodeslice.gates.coldc` at 1f782f07e874, 2026-12-17T10:25:50+00:00 |
| function | — | pass | — | `python -m lodeslice.gates.function --view pex` at 1f782f07e874, 2026-12-17T10:25:57+00:00 |
| swing | — | pass | — | `python -m lodeslice.gates.swing --view pex` at 1f782f07e874, 2026-12-17T10:25:58+00:00 |
| dcbias | pass | — | — | `python -m lodeslice.gates.dcbias --view pex` at 1f782f07e874, 2026-12-17T10:26:08+00:00 |
| headroom | pass | pass | — | `python -m lodeslice.gates.headroom --view pex` at 1f782f07e874, 2026-12-17T10:26:00+00:00 |
| measure | pass | pass | — | `python -m lodeslice.gates.measure --view pex` at 1f782f07e874, 2026-12-17T10:26:08+00:00 |
| views | pass | pass | — | `python -m lodeslice.gates.views --cells cml_latch bias_ref --gds-dir build/gds --lef-out build/lef --out build/views` at 1f782f07e874, 2026-12-17T10:26:02+00:00 |
| kitcopy | pass | pass | pass | `python -m lodeslice.gates.kitcopy --cells cml_latch bias_ref column --gds-dir build/gds --out build/kitcopy` at 1f782f07e874, 2026-12-17T10:26:07+00:00 |
| crosscheck | pass | pass | — | `python -m lodeslice.gates.crosscheck --measure-dir build/measure --sim-dir build/sim --pex-dir build/pex --out build/crosscheck` at 1f782f07e874, 2026-12-17T10:26:12+00:00 |

— : the gate does not apply to that cell (the unmet list names what is not built).

## Measured tables (after extraction, typ and slow)

### bias_ref: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | run |
|---|---|---|---|---|---|---|---|
| n/a: no logic | n/a: no logic | 498.74 | n/a: no logic | n/a: no logic | 1.31 | typ | op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |
| n/a: no logic | n/a: no logic | 512.26 | n/a: no logic | n/a: no logic | 0.9486 | slow | op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |

delay_ps: D->Q, largest over the sequence's transparent transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz needs cml_div2 (not built).

### cml_latch: measured table (pex view)

| swing_se_mv | swing_diff_mv | tail_current_ua | delay_ps | max_toggle_ghz | power_mw | corner | ck_to_q_ps | run |
|---|---|---|---|---|---|---|---|---|
| 237.4 | 474.94 | 498.74 | 7.84 | not built: needs cml_div2 | 1.2424 | typ | 10.31 | tran: `python -m lodeslice.sim.runs tran --view pex` at 1f782f07e874 2026-12-17T10:25:50+00:00; op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |
| 261.41 | 522.96 | 512.26 | 9.76 | not built: needs cml_div2 | 1.1406 | slow | 13.57 | tran: `python -m lodeslice.sim.runs tran --view pex` at 1f782f07e874 2026-12-17T10:25:50+00:00; op: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874 2026-12-17T10:25:58+00:00 |

delay_ps: D->Q, largest over the sequence's transparent transitions; ck_to_q_ps: CK->Q, largest; max_toggle_ghz needs cml_div2 (not built).

## Headroom (extracted operating point)

Run: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874, 2026-12-17T10:25:58+00:00. Operating point: D=1, CK=1 (latch transparent, QD1, QX2 side: D high), inputs from the bench's drivers.
Limits (lode-slice specification, section 2): Vce at most 1.4 V, Vbc at most 0.3 V; stated and measured agree within 0.025 V.

| cell | device | corner | Vce stated | Vce measured | Vbc stated | Vbc measured |
|---|---|---|---|---|---|---|
| bias_ref | QD | typ | 0.848 | 0.848 | 0.000 | 0.000 |
| bias_ref | QD | slow | 0.764 | 0.764 | 0.000 | 0.000 |
| bias_ref | QD | fast | 0.898 | 0.898 | 0.000 | 0.000 |
| cml_latch | QC1 | typ | 0.826 | 0.826 | 0.020 | 0.020 |
| cml_latch | QC1 | slow | 0.747 | 0.747 | 0.027 | 0.027 |
| cml_latch | QC1 | fast | 0.874 | 0.874 | 0.015 | 0.015 |
| cml_latch | QC2 | typ | 1.076 | 1.076 | -0.479 | -0.479 |
| cml_latch | QC2 | slow | 0.996 | 0.996 | -0.471 | -0.471 |
| cml_latch | QC2 | fast | 1.124 | 1.124 | -0.484 | -0.484 |
| cml_latch | QD1 | typ | 0.608 | 0.608 | 0.239 | 0.239 |
| cml_latch | QD1 | slow | 0.510 | 0.510 | 0.265 | 0.265 |
| cml_latch | QD1 | fast | 0.675 | 0.675 | 0.214 | 0.214 |
| cml_latch | QD2 | typ | 0.847 | 0.847 | -0.250 | -0.250 |
| cml_latch | QD2 | slow | 0.775 | 0.775 | -0.250 | -0.250 |
| cml_latch | QD2 | fast | 0.890 | 0.890 | -0.250 | -0.250 |
| cml_latch | QT | typ | 0.777 | 0.777 | 0.022 | 0.022 |
| cml_latch | QT | slow | 0.674 | 0.674 | 0.037 | 0.037 |
| cml_latch | QT | fast | 0.941 | 0.941 | -0.088 | -0.088 |
| cml_latch | QX1 | typ | 0.358 | 0.358 | 0.239 | 0.239 |
| cml_latch | QX1 | slow | 0.261 | 0.261 | 0.265 | 0.265 |
| cml_latch | QX1 | fast | 0.425 | 0.425 | 0.214 | 0.214 |
| cml_latch | QX2 | typ | 0.597 | 0.597 | -0.239 | -0.239 |
| cml_latch | QX2 | slow | 0.526 | 0.526 | -0.265 | -0.265 |
| cml_latch | QX2 | fast | 0.639 | 0.639 | -0.214 | -0.214 |

## bias_ref DC test

Run: `python -m lodeslice.sim.runs op --view pex` at 1f782f07e874, 2026-12-17T10:25:58+00:00. Deviation of the tail current from the stated value (cells/bias_ref/stated.yaml), limit 10 % (lode-slice specification, section 8):

| corner | deviation |
|---|---|
| fast | -2.62 % |
| slow | +2.45 % |
| typ | -0.25 % |

Verdict: pass; largest deviation 2.624 %.
