# Views cases (lodeslice/views, lodeslice/gates/views.py)

`synth.py` makes a synthetic slice GDS at run time (never committed): the template's footprint,
VCC/GND rails on the template's supply metals, VB on the bias metal, the signal pins on Metal2
(one L-shaped; the pins are those of the cell's `cells/<cell>/cell.yaml`), unlabelled Metal1/Metal2
(OBS), and options for the refusal cases (a label that is no pin, among them a label on an inner
net of the CDL, a pin without label, a label off metal, a shape outside the footprint).
`realgds.py` builds the project's slices with the layout generator once per test session.
The planted fault lef_pin_moved is made on every slice by tests/faultlib.py (tests/test_faults.py).
