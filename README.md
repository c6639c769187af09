# lode-slice

Full-custom cells for a retiming and clock-divide column in IHP SG13G2: current-mode logic (CML)
slices on the SiGe HBT npn13G2 with rppd loads, drawn as pitch-matched slices of one column, each
signed off in the kit's own DRC and LVS, extracted with klayout-pex and simulated in ngspice 45.
Everything that binds the project is in the lode-slice specification (`spec/`, copied from the
shared specification by `make spec`; cite it by section).

## Two commands

On a fresh machine of the project's kind (the process kit under `$PDK_ROOT`, ngspice 45, KLayout,
Icarus Verilog, OpenROAD and Yosys on `PATH`, a Python 3.12 from pyenv), these do all set-up:

    make          # builds the Python 3.12 environment, then builds and signs off every built cell
    make test     # the same sign-off, then the test suite (planted faults, garbled inputs, limits)

Both use every core: each gate on each cell is its own make job (`make -k -j$(nproc)`, one run
folder per job under `build/`), and the tests run in pytest-xdist workers, each in its own
folder. `bash .ci/run` installs what the tests use, runs `make test`, prints each gate's time and
the total, runs the issues' cases (`../shared/cases/c-*/`, each of which must pass; a missing one
fails CI), and prints the unmet list (`make unmet`): every figure, cell, corner, view, row and
fault of the specification not yet built or not met, the planted faults read from the test run's
results (`build/test-results.xml`), and the faults found in the product and not mended
(`reports/finds.yaml`). A release waits until that list is empty.

A verdict counts as sign-off only when it comes from a full run of its gate on the current inputs:
each verdict records the SHA-256 of every file it read, the commit of a clean work tree and its
mode, and the report and the unmet list refuse anything else (`lodeslice/verdict.py`). A file of the
repository is recorded by its path from the repository's root, a file of the build or the kit by
its absolute path. A simulation report records the netlists and CDL it read the same way, and a gate
that judges the report fails when one of them is missing or no longer has the recorded content. A
gate's exit code, its last printed line and its recorded verdict agree: a gate that records a
failure never exits 0. No gate has a mode that skips work; the tests judge fixtures through the
gates' Python functions or lay them out in a build folder of their own, and every fixture names
only files that the repository holds (`tests/test_fixture_inputs.py`).

"Signed off in the kit's own DRC" means the kit's `run_drc.py` with the specification's options and
nothing else (`--no_density`, section 6), and the DRC gate (`lodeslice/gates/drc.py`) checks that
this is the run it got: its command line holds only the runner, the layout, the top cell, those
options, the run folder and the thread count, and the kit's logs must show the tables main and
sg13g2_maximal run on that layout in deep mode with the kit's own rule values, every rule family
the main deck logs enabled (FEOL, BEOL, off-grid, angle, pin, forbidden, recommended; the
pre-check subset off) and every rule table of the kit's deck started; any other switch, a log line
it does not understand, a missing family line or an option it does not know fails the gate. The
LVS gate (`lodeslice/gates/lvs.py`) does the same for `run_lvs.py`: nothing but the layout, the
CDL, the top cell, `--run_mode=deep` and the run folder, and the deck's log must show deep mode,
every other switch at the runner's default, the netlist options in their default state and the
comparison in strict port mode.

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
| `cells/<cell>/` | everything about one cell: `cell.yaml` (its kind, pins with roles and levels, bias cell, stated figures, test settings), hand-written CDL, Verilog model, LEF, notes and measured table |
| `lodeslice/cells.py` | reads the cell folders; every gate, bench, report and list takes its cells from here |
| `lodeslice/layout/` | the layout generators, registered in `lodeslice/layout/__init__.py` (`GENERATORS`) |
| `lodeslice/gates/` | one module per gate: DRC, LVS, extraction, function, swing, toggle rate, DC test, headroom, current density, measure, array DC, views, kit-copy, cross-check, flip-flop comparison; none names a cell |
| `lodeslice/sim/` | deck writer, ngspice runner, parsers, the benches and what each kind of cell does (`kinds.py`) |
| `lodeslice/unmet.py` | the unmet list |
| `mk/` | one Makefile fragment per step; `make drc`, `make lvs`, `make drc-<cell>`, ... rerun one step |
| `tests/` | pytest; `tests/faults/table.yaml` the fixed fault list of section 11 on every cell, `tests/faults/<gate>/` planted-fault patches, `tests/cases/` test inputs written here |
| `reports/finds.yaml` | faults found in the product and not mended, each with why it stands; the unmet list prints each |
| `reports/column-core.md` | the template's numbers, measured tables and headroom, each with the run that made it |

## Cells built

`bias_ref`, `cml_buf`, `cml_latch` and `cml_div2` (release 1) and the column array `column`
(`bias_ref`, `cml_buf`, `cml_div2` of two slices and `cml_latch`, abutted; the buffer's outputs
wired to the divider's clock), with its own hand-written CDL (`cells/column/column.cdl`, which
includes the slices' CDL) so that DRC, LVS, extraction and the array's own DC and divide test judge
the array as well. `cml_div2` is clocked through `cml_buf` in every bench, and its maximum toggle
rate is searched after extraction at typ and slow (`make toggle`: `lodeslice/sim/toggle.py` runs
the search, `lodeslice/gates/toggle.py` judges it and fails a corner whose lowest run lies above
the specification's lower end, "from 1 GHz up", whatever the cell's grid says; the rate, its band and GHz per mW go into its
measured table and reports/column-core.md, and each section 8 target it misses onto the unmet
list). Everything else of the specification is on the unmet list.

Current density (`make density`, `lodeslice/gates/density.py`): every resistor of each slice, and
the contacts and vias on its current path, against the limits of "SG13G2 Process Specification"
(Rev. 1.2), section 2.8 (rppd: 1.2 mA per um of width) and section 2.15 (0.3 mA per 0.16 x 0.16 um
contact, 0.4 mA per Via1 to Via4), written in `lodeslice/gates/density.yaml`. The currents come from
the extracted operating point (a 0 V source in series with each rppd, at every stated static state
and at typ, slow and fast), the widths, contacts and vias from the built GDS; each layout resistor
is paired with its CDL name through the extraction's own device record. A contact bar on a
resistor head is rated by its area in 0.16 x 0.16 um contacts. A set of vias is judged where the
current through it is known from the resistors alone: from a head's Metal1 landing up, for as long
as the shape above joins nothing but such landings (then with the sum of their currents, which
can only over-state the current where two of them flow in opposite directions); parallel vias are
taken to share their current equally. Where a path joins a transistor's terminal, a pin or a
label, the vias beyond it are not judged, and the gate lists them. Not judged at all: metal line
widths, and the column array in its own operating point (its resistors are the slices' drawn
resistors, judged in the slices' benches). The transistors' side of the paths and the metal widths
are on the unmet list as faults found and not mended (`reports/finds.yaml`): cml_latch's
collectors reach Metal2 through a 0.24 um Metal1 stub and one Via1 at up to 0.95 mA, past the
0.36 mA and 0.4 mA that section 2.15 allows; three Via1 each were tried and cost the divider its
slow-corner GHz per mW (11.95 against 12), so they were not kept. The process specification rates every figure for 105 C;
the slow corner runs at 125 C and is judged against the same figures, which the gate prints.

Row cells (the kit's CoreSite rows, 1.2 V CMOS): `capture_ff`, the negative-edge flip-flop of
"Design and Analysis of Low Power Master Slave Flip-Flops", section 3 (11 transistors and a local
clock inverter; no ties of its own), and `tap_row`, the substrate and well ties of the tapless row
cells. A tapless cell is judged by DRC, LVS and extraction between two tap_row (its `tests.case`,
drawn by `lodeslice/layout/rowcases.py`, with its hand-written CDL beside the cell's); a row array
of three rows, odd ones flipped, with the taps at the largest spacing the kit's latch-up rule LU.b
allows, is a DRC case of its own. The kit's LU.b counts a p+ tie diffusion as a tie whether or
not it has a contact, and LVS does not see a lost tie contact while another tap ties the same well,
so the DRC gate adds a check of its own on every layout it judges (the row cases included): each
p+ and n+ tie diffusion must have a Cont under Metal1, or the gate fails and lists the uncontacted
ties with their boxes (`lodeslice/gates/drc.py`, `tie_check`). `make ffcompare` extracts the kit's
sg13g2_dfrbp_1 where it lies and runs both flip-flops on one bench (`lodeslice/sim/ffbench.py`)
and, beside it, on the independent bench (`tests/bench_independent/ff_bench.py`, setup and hold
included); the gate `lodeslice/gates/ffcompare.py` judges the section 8 ratios and fails when the
two benches disagree on a figure (setup and hold named as in Liberty, by the constrained transition
of D); their LEF carries `SITE CoreSite` and loads in OpenROAD beside the kit's LEF. Their Liberty,
the Verilog with delays and the routed block are on the unmet list.

The views gate (`make views`, `lodeslice/gates/views.py`) judges the committed LEF of every slice
and row cell against its built GDS: the LEF equals the one regenerated from the GDS, each PIN shape
lies on the GDS metal labelled with its name, each OBS shape lies on metal of its layer, and on
every routing metal of the kit (Metal1 to TopMetal2) the PIN and OBS shapes together cover all of
that layer's metal in the GDS, exactly on the 1 nm database unit; metal left uncovered fails the
gate, which names the cell, the layer, the uncovered area in um2 and a box around it. That last
comparison reads only the GDS and the committed LEF, so it also catches a LEF writer that leaves
metal out, which the byte-for-byte comparison with the regenerated LEF cannot see. The pins must
be the CDL's ports with the directions and uses of their roles in `cell.yaml`, the size the
template's, and the LEF must load in OpenROAD without a warning.

## Adding a cell

A folder `cells/<cell>/` with its `cell.yaml` (a cell of several slices says `slices:`; a cell whose
input pair every bench drives through another cell says `drivers:`), CDL, Verilog model and notes; a generator
`lodeslice/layout/<cell>.py`; one line in `GENERATORS` (`lodeslice/layout/__init__.py`); its stated
headroom in `template/slice.yaml`; its rows in `tests/faults/table.yaml`. The Makefile, the gates,
the benches, the report and the unmet list find it from there.
