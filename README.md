# lode-slice

Full-custom cells for a retiming and clock-divide column in IHP SG13G2: current-mode logic (CML)
slices on the SiGe HBT npn13G2 with rppd loads, drawn as pitch-matched slices of one column, each
signed off in the kit's own DRC and LVS, extracted with klayout-pex and simulated in ngspice 45.
Everything that binds the project is in the lode-slice specification (`spec/`, copied from the
shared specification by `make spec`; cite it by section).

## Two commands

On a fresh machine of the project's kind (the process kit under `$PDK_ROOT`, ngspice 45, KLayout,
Icarus Verilog, OpenROAD and Yosys on `PATH`, a Python 3.12 from pyenv), these do all set-up:

    make          # builds the Python 3.12 environment, then builds and signs off every built slice
    make test     # the same sign-off, then the test suite (planted faults, garbled inputs, limits)

`bash .ci/run` installs what the tests use, runs `make test` and prints the unmet list
(`make unmet`): every figure, cell, corner, view, row and fault of the specification not yet built
or not met. A release waits until that list is empty.

## Layout route

Layout is drawn with gdsfactory 9.51 and ihp-gdsfactory 2.0.1 (installed `--no-deps` into the
Python 3.12 environment `.venv`, lode-slice specification, section 1). The HBTs come from
ihp-gdsfactory's `npn13G2` with the kit's 0.07 um emitter width, flattened and snapped to the 5 nm
grid; vias, taps, rails and routing are drawn by the project.

## Layout of the repository

| where | what |
|---|---|
| `spec/` | the lode-slice specification, copied by `make spec` |
| `template/slice.yaml` | the slice template (section 2): pitch, height in tracks, rails, supplies, headroom |
| `cells/<cell>/` | one cell's hand-written CDL, Verilog model, LEF, notes and measured table |
| `lodeslice/layout/` | the layout generators |
| `lodeslice/gates/` | one module per gate: DRC, LVS, extraction, function, swing, DC bias, headroom, views, kit-copy, cross-check |
| `lodeslice/sim/` | deck writer, ngspice runner and parsers |
| `lodeslice/unmet.py` | the unmet list |
| `mk/` | one Makefile fragment per step; `make gds`, `make drc`, `make lvs`, ... rerun one step |
| `tests/` | pytest; `tests/faults/<gate>/` planted-fault patches, `tests/cases/` test inputs written here |
| `reports/column-core.md` | the template's numbers, measured tables and headroom, each with the run that made it |

## Cells built

`bias_ref` and `cml_latch` (release 1) and the column array `column` (`bias_ref` under two
`cml_latch`, the upper one mirrored, joined by abutment only), with its own hand-written CDL
(`cells/column/column.cdl`, which includes the slices' CDL) so that DRC, LVS and extraction judge the
array as well. Everything else of the specification is on the unmet list.
