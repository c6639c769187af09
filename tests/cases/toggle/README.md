# Fixtures of the toggle gate

`run.json`: the report of `python -m lodeslice.sim.toggle --cell cml_div2` (the toggle search on the
extracted cml_div2, clocked through the extracted cml_buf and biased by the extracted bias_ref, at
typ and slow), copied from `make signoff` at 029a1dd on 2026-12-17; the netlists and CDL it names
are in `../sim/netlists/` (tests/cases/sim/README.md). tests/test_toggle.py judges it as it is, lays it out removed or
cut mid-line, and takes its layout (settings, input, run) for the reports that it synthesizes with
a known band (lodeslice/sim/toggle.py's search on synthetic pass/fail functions).
