# Fixtures of the simulation gates

* `tran_pass.json`: the report of `python -m lodeslice.sim.runs tran --cell cml_latch` (the
  function transient of the extracted cml_latch biased by the extracted bias_ref, typ and slow),
  run on 2026-12-17 on `cml_latch.pex.spice` and `bias_ref.pex.spice` below (its `inputs` name the
  run's own copies of them). The function, swing and measure gates pass on it; the tests change
  copies of it by one value.
* `cml_latch.pex.spice`, `bias_ref.pex.spice`: klayout-pex 0.6.12 2.5D CC netlists of the two slices
  extracted on 2026-12-17 (`python -m lodeslice.gates.pex --cells cml_latch,bias_ref --arrays ""`
  on the generated layouts, which label only their ports: inner nets are numbered by the extractor).
* `dcbias_*.json`: hand-made op reports of bias_ref holding only each corner's tail current, just
  past (+10.01 %, -10.01 %) and just within (+9.99 %, -9.99 %) the specification's bias_ref spread
  of 10 % around the stated 500 uA (cells/bias_ref/cell.yaml).
* `cml_latch.cdl`, `bias_ref.cdl`: the CDL from which the committed netlists were extracted (a
  snapshot of cells/<cell>/<cell>.cdl of 2026-12-17, latch loads l=1.6u); the pex checks of the
  committed netlists compare with these, so that a later retune in cells/ does not stale them.

The operating-point fixtures of the headroom gate (`tests/cases/headroom/op_pass.json`, cml_latch,
and `op_bias_ref.json`, bias_ref in the bench of its probe cml_latch) come from
`python -m lodeslice.sim.runs op --cell cml_latch` and `--cell bias_ref` on the same netlists and day.
Regenerate `tran_pass.json` after a change of lodeslice/sim/bench.yaml (the function gate rejects a
report whose sequence or timing differs from the bench's as stale).
