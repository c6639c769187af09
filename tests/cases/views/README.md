# Views cases (lodeslice/views, lodeslice/gates/views.py)

`synth.py` makes a synthetic slice GDS at run time (never committed): the template's footprint,
VCC/GND rails on the template's supply metals, VB on the bias metal, the signal pins on Metal2
(one L-shaped; the pins are those of the cell's `cells/<cell>/cell.yaml`), unlabelled Metal1/Metal2
(OBS), on request (`every_metal`) an unlabelled box on every routing metal of the kit (the views
gate's coverage tests, one layer at a time), and options for the refusal cases (a label that is no
pin, among them a label on an inner net of the CDL, a pin without label, a label off metal, a shape
outside the footprint).
`realgds.py` builds the project's slices with the layout generator once per test session.
The planted fault lef_pin_moved is made on every slice by tests/faultlib.py (tests/test_faults.py).
The deliberate-test-bug patch `tests/faults/views/obs_upper_metal_left_out.patch` (a LEF writer
that leaves the non-pin metal of Metal3 and above out of OBS) is applied to a project copy by
tests/test_views.py, which regenerates cml_div2's LEF there with it and runs the views gate.
