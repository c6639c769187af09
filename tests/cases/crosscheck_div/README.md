# Cross-check fixtures of the divider kind (cml_div2)

`good/` is a build folder as the gate reads it at its fixed places, copied from the
characterization's own run in a temporary build (`/tmp/cc_build`, 2026-12-17 17:55-18:03, work
tree on 051ccff, dirty), the temporary paths replaced by `$(BUILD)` / `$(VERDICTS)`:

| file | from |
|---|---|
| `pex/{cml_div2,cml_buf,bias_ref}/<cell>.pex.spice` | `make pex-bias_ref pex-cml_latch pex-cml_buf pex-cml_div2 BUILD=/tmp/cc_build` (klayout-pex 2.5D; kpex LVS: match) |
| `sim/pex/cml_div2/tran.json` | `python -m lodeslice.sim.runs tran --cell cml_div2` |
| `sim/pex/cml_div2/op.json` | `python -m lodeslice.sim.runs op --cell cml_div2` (four states CK1_Q1, CK1_Q0, CK0_Q1, CK0_Q0) |
| `measure/cml_div2.json` | `python -m lodeslice.gates.measure --cell cml_div2` (after `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 3`: typ 43.4375 GHz, slow 31.25 GHz) |

`cells/` holds the descriptions and hand-written CDL those netlists were extracted against
(cml_div2 as it stood; cml_latch, cml_buf and bias_ref as committed at 051ccff): the project's
`cells/` moved on afterwards (cml_latch resized at 18:10 the same day), and a fixture stays bound
to what it was made from. The tests read the cells from here (`cellreg.get(name, cells/)`), and
the gate hands this folder to the bench (`--cells-dir`).

Each other folder is an overlay written by `make_overlays.py` beside this file: the files of
`good/` it changes.

| folder | planted change | must fail |
|---|---|---|
| delay_halved | typ `delay_ps` (CK->Q) halved | typ delay_ps (half the bench's value), its extreme check |
| clock_sense_swapped | slow CK->Q events of tran.json measured from the falling clock edge before each change (t_in half a period earlier, delay half a period longer), the table's slow delay_ps their largest | slow delay_ps, slow delay_ps clock edge (swapped clock sense) |
| rate_doubled | slow `max_toggle_ghz` doubled (`ghz_per_mw` with it, the same power) | slow max_toggle_ghz (twice) |
| rate_halved | slow `max_toggle_ghz` halved (likewise) | slow max_toggle_ghz (half) |
| rate_min_for_max | slow `max_toggle_ghz` = 1 GHz, the least passing frequency of the search (likewise) | slow max_toggle_ghz (min taken for max) |
| ghz_per_mw_doubled | typ `ghz_per_mw` doubled | typ power at the rate and typ ghz_per_mw |
| vce_doubled_state | fast, state CK0_Q1: QT_S's Vce doubled (its emitter moved) | that check alone |
| master_slave_swapped | typ, state CK1_Q1: QD1_M and QD1_S exchanged | their Vce and Vbc (another device's value) |
