# Kit-copy cases (lodeslice/gates/kitcopy.py)

Nothing is committed here: every case is a tiny GDS that `tests/test_kitcopy.py` makes at run
time in a temporary folder from one kit cell's Activ, GatPoly and Metal1 (sg13g2_dfrbp_1 of the
kit's stdcell library), named like a slice, with a Metal3 rail beside it (a layer the comparison
ignores). The kit's geometry never enters the repository.

| case | made how | must |
|---|---|---|
| copy | the three layers moved by (7, 3) um | fail: equal to sg13g2_dfrbp_1 (r0) |
| turned / mirrored copy | the same, turned by 90/180 degrees or mirrored | fail |
| notched copy | a 10 nm square cut out of one Metal1 shape, bounding boxes unchanged | pass (XOR not empty; the XOR runs) |
| two layers | Activ and Metal1 only | pass (GatPoly differs) |
| empty | none of the three layers | fail as undecided, never "equal" |
| missing / truncated GDS | a slice GDS removed or cut in half | fail |
| wrong kit | `--kit nokit` | fail |
| missing library | a PDK root of links to the kit's libraries with one left out | fail |
| truncated kit GDS | the stdcell GDS cut in half in such a root | fail |

Equality rule and the bounding-box shortcut: see the docstring of lodeslice/gates/kitcopy.py;
`test_prefilter_agrees_with_full_xor` runs the full XOR of every stdcell in every orientation.
