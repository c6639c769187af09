# Fixtures of the simulation gates

* `tran_pass.json`: the report of `python -m lodeslice.sim.runs tran --cell cml_latch` (the
  function transient of the extracted cml_latch biased by the extracted bias_ref, typ and slow),
  copied from `make signoff BUILD=/tmp/ls_f3` of 2026-12-17 (work tree on 051ccff with the changes
  of the divider issue: the latch with 0.7 um loads, an Nx=6 tail over a 4.5 um wide RE); its
  `inputs` name that run's netlists, which are the two below. The function, swing and measure
  gates pass on it; the tests change copies of it by one value.
* `cml_latch.pex.spice`, `bias_ref.pex.spice`: the klayout-pex 2.5D CC netlists of that build
  (`python -m lodeslice.gates.pex --cells ...` on the generated layouts, which label only their
  ports: inner nets are numbered by the extractor).
* `tran_div2.json`: the report of `python -m lodeslice.sim.runs tran --cell cml_div2` (the extracted
  cml_div2 clocked through the extracted cml_buf, typ and slow), copied from `make signoff` at
  029a1dd on 2026-12-17 (the sign-off run of the fresh-machine issue); the function gate passes on
  it, and tests/test_function.py changes copies of it (the output on the other clock edge, divided
  by 4, never changing, Q and QB exchanged).
* `tran_capture_ff.json`: the report of `python -m lodeslice.sim.ffbench tran --cell capture_ff`
  (the CMOS bench of the row flip-flop: its extraction in its case between two tap_row, four
  sg13g2_inv_1 inputs of load, typ and slow) from the same sign-off run; the function gate passes on
  it, and tests/test_function.py changes copies of it.
* `netlists/`: the klayout-pex netlists and the CDL (snapshots of cells/<cell>/<cell>.cdl) that the
  reports of that sign-off run read: `tran_div2.json`, `tran_capture_ff.json`, the toggle gate's
  `../toggle/run.json` and the array DC gate's `../coldc/good.json` name these.
* `dcbias_*.json`: hand-made op reports of bias_ref holding only each corner's tail current, just
  past (+10.01 %, -10.01 %) and just within (+9.99 %, -9.99 %) the specification's bias_ref spread
  of 10 % around the stated 950 uA (cells/bias_ref/cell.yaml).
* `cml_latch.cdl`, `bias_ref.cdl`: the CDL from which the committed netlists were extracted (a
  snapshot of cells/<cell>/<cell>.cdl of the same build); the pex checks of the committed netlists
  compare with these, so that a later retune in cells/ does not stale them.

The operating-point fixtures of the headroom gate (`tests/cases/headroom/op_pass.json`, cml_latch,
and `op_bias_ref.json`, bias_ref in the bench of its probe cml_latch) come from
`python -m lodeslice.sim.runs op --cell cml_latch` and `--cell bias_ref` on the same layouts.
Every fixture names its inputs by files that the repository holds, with the hashes the run
recorded (tests/test_fixture_inputs.py checks this; the gates fail a report whose named input is
missing or has other content). A report copied from a build names that build's files by absolute
paths: `python tests/cases/bind_inputs.py --copy-into tests/cases/sim/netlists FIXTURE.json`
renames each to a committed file of the same content, copying a netlist that the repository does
not hold yet (commit it). Regenerate `tran_pass.json` after a change of lodeslice/sim/bench.yaml (the function gate rejects a
report whose sequence or timing differs from the bench's as stale).
