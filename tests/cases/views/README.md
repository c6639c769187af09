# Views cases (lodeslice/views, lodeslice/gates/views.py)

`synth.py` makes a synthetic slice GDS at run time (never committed): the template's footprint,
VCC/GND rails on the template's supply metals, VB on the bias metal, the signal pins on Metal2
(one L-shaped), unlabelled Metal1/Metal2 (OBS), and options for the refusal cases (a label that
is no pin, a pin without label, a label off metal, a shape outside the footprint).
`realgds.py` builds the project's slices with the layout generator once per test session.
The planted fault is `tests/faults/views/lef_pin_moved.patch` (pin D of cml_latch moved 1 um
off its Metal2 shape in the committed LEF); regenerate it when the layout moves that pin.
