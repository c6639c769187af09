# Cross-check fixtures: the buffer kind (lodeslice/gates/crosscheck.py)

Written by `../crosscheck/make_fixtures.py` (its `buffer_fixtures`). The buffer slice cml_buf was
still being drawn when they were made: no extracted netlist, and no stated static state for it in
the slice template. So they are of the **pre-layout** view (the hand-written CDL), on the test's own
copy of the cells the buffer's bench uses:

* `cells/cml_buf/` and `cells/bias_ref/`: copies of `cell.yaml` and the CDL from `cells/` at the
  time they were made (the registry is pointed here; the project's cells are not touched);
* `state.yaml`: the static state the fixtures were made at (data high, `A: 1`), given to the
  characterization and to the bench in place of the template's `headroom.cml_buf.state`.

`good/` holds `measure/cml_buf.json` (view pre, from `lodeslice.gates.measure.rows`) and
`sim/pre/cml_buf/{tran,op}.json` (`lodeslice.sim.runs.run_tran` / `run_op`, view pre). The tests
run the independent bench on the same copy (pre view) and pass every check; each overlay holds the
one file of `good/` it changes:

| folder | planted change | fails |
|---|---|---|
| delay_halved | typ `delay_ps` halved (3.99 -> 2.0 ps: within 2 ps, outside a third of the value) | typ delay_ps and its extreme check |
| min_for_max | slow `delay_ps` = the least A->Q transition | slow extreme check ("min taken for max") |
| polarity_swapped | typ `swing_diff_mv` with its sign exchanged | typ swing_diff_mv ("opposite sign") |
| power_doubled | slow `power_mw` doubled | slow power_mw |
| tail_from_ground_pin | typ `tail_current_ua` = the ground pin's current (tail and the followers' pull-downs, about twice the tail) | typ tail_current_ua |
| follower_vce_doubled | fast, QF1 (an emitter follower): Vce doubled | fast QF1 vce |

These fixtures were not remade when `../crosscheck/` was remade on the extractions with numbered
inner nets (`make_fixtures.py --no-buffer`, 2026-12-17): cml_buf still had no extracted netlist
(`build/pex/cml_buf/` absent) and no stated state in the slice template (`headroom.cml_buf`
absent), so they stay on the pre-layout view, made from the copies in `cells/`. Those copies are of
the one-stage buffer (Q1/Q2, QT, followers QF1/QF2; five npn13G2); `cells/cml_buf/cml_buf.cdl` has
since been rewritten as two gain stages (seven npn13G2), so a run of `make_fixtures.py` without
`--no-buffer` would copy that CDL here and the buffer tests' device list (`BUF_DEVS` in
tests/test_crosscheck.py) would have to follow it. The bench's pre view maps the CDL copy onto
itself by topology, like any netlist.

Once cml_buf has an extracted netlist and its stated state, its sign-off cross-check runs on it like
any other cell (`python -m lodeslice.gates.crosscheck --cell cml_buf`); these fixtures then may be
remade on the extracted view like `../crosscheck/`.
