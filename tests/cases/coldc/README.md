# Fixture of the array DC gate

`good.json`: the report of `python -m lodeslice.gates.coldc --cell column`, copied from
`make signoff BUILD=/tmp/sign1` of 2026-12-17 (work tree on 884a1e4 with the changes of the issue
"cells as data"): the extracted column (bias_ref, two cml_latch, cml_buf) on its own bias at typ,
slow and fast, X1 and X3 given 1, X2 given 0. The tests change copies of it by one value.
