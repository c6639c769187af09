# Fixtures of the simulation gates

* `tran_pass.json`: the report of `python -m lodeslice.sim.runs tran --view pex` (function
  transient of the extracted cml_latch biased by the extracted bias_ref, typ and slow), copied from
  a run on 2026-12-17. The function, swing and measure gates pass on it; the tests and the planted
  fault `tests/faults/swing/swing_one_corner.patch` change copies of it by one value.
* `cml_latch.pex.spice`, `bias_ref.pex.spice`: klayout-pex 0.6.12 2.5D CC netlists of the two slices
  (from `make pex` on the generated layouts, same day): the pex checks and a pex-view operating
  point run on them.
* `dcbias_*.json`, `bias_stated_500.yaml`: hand-made op reports holding only each corner's tail
  current, just past (+10.01 %, -10.01 %) and just within (+9.99 %, -9.99 %) the specification's
  bias_ref spread of 10 % around a stated 500 uA.

The operating-point fixtures of the headroom gate are in `tests/cases/headroom/`.
Regenerate `tran_pass.json` after a change of lodeslice/sim/bench.yaml (the function gate rejects a
report whose sequence or timing differs from the bench's as stale).
* `cml_latch.cdl`, `bias_ref.cdl`: the CDL from which the committed netlists were extracted (a
  snapshot of cells/<cell>/<cell>.cdl of 2026-12-17, latch loads l=1.6u); the pex checks of the
  committed netlists compare with these, so that a later retune in cells/ does not stale them.
