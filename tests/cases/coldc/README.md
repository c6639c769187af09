# Fixture of the array DC gate

`good.json`: the report of `python -m lodeslice.gates.coldc --cell column` (from
`make signoff` at 029a1dd, 2026-12-17; the netlist and CDL it names are in `../sim/netlists/`): the extracted column (bias_ref, cml_buf, cml_div2, cml_latch, the buffer clocking
the divider) on its own bias at typ, slow and fast, X1 (the buffer) and X3 (the latch) given 1, X2
(the divider) observed in whichever state it holds; and its divide runs at 20 GHz, typ and slow.
The tests change copies of it by one value.
