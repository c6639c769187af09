# Cross-check fixtures (lodeslice/gates/crosscheck.py)

Written by `make_fixtures.py` beside this file (its docstring says how) from the characterization's
own run on the extracted netlists of cml_latch and bias_ref, into a temporary build folder; rerun
it after the netlists, the CDL, the bench conditions (`lodeslice/sim/bench.yaml`), the
characterization or the measured table change. The tests (tests/test_crosscheck.py) call the gate's
functions with these paths, never the build's.

## This set

* Netlists: klayout-pex 0.6.12 (KPEX/2.5D) extractions dated 2026-12-17 15:35 (their header lines)
  of the layouts that label their ports only. Their inner nets are therefore numbered: cml_latch's
  `\$21`, `\$28`, `\$7`, `\$5` (NA, NB, NT and NTE of the CDL, as that extraction's own
  `cml_latch.nets.json` records; not kept here), and its `.SUBCKT` has the nine CDL ports only;
  bias_ref has no inner net. Taken from a fresh extraction outside the project's build
  (`/tmp/me/build/pex/<cell>/<cell>.pex.spice`), only the `.pex.spice` kept.
* Made with `.venv/bin/python tests/cases/crosscheck/make_fixtures.py --pex /tmp/me/build/pex
  --no-buffer` on the working tree of 884a1e4 (the reports say `+dirty`), 2026-12-17 15:57;
  `--no-buffer` left `../crosscheck_buf/` as it was (its README says why). The same six runs, made
  by hand beforehand in another temporary build, gave the same figures, and the gate
  (`python -m lodeslice.gates.crosscheck --cell C` there) passed on both cells.
* The characterization names the numbered nets after its own rule (`ls_n21` ..., in op.json's
  device nets); the independent bench after its own (`pexn21` ..., tests/bench_independent/README.md)
  and pairs the CDL's devices with them by topology.
* Every figure equals that of the previous set, which was extracted from a layout that still
  labelled NA, NB, NT and NTE (they were ports there): only the net names and the run dates differ.

The tables' `max_toggle_ghz` of cml_latch (here and in `../crosscheck_buf/`, cml_buf's) read
"not built: needs cml_div2" when made; a text substitution (sed, run by the helper session that
added the divider kind) replaced it with what lodeslice/gates/measure.py
writes now, "n/a: a divider's figure (cml_div2's table)" (the gate's ALLOWED_TEXT), nothing else.

`cells/` holds the descriptions and hand-written CDL of cml_latch and bias_ref as committed at
051ccff, which these netlists were extracted against; the tests read the two cells from there
(the project's `cells/` resized cml_latch afterwards). The command-line test alone reads the
project's `cells/` (the gate's command takes no folder), so it fails until `good/` is made again
from an extraction of the current layout.

`good/` is a build folder as the gate reads it at its fixed places:

| file | from |
|---|---|
| `measure/cml_latch.json`, `measure/bias_ref.json` | `python -m lodeslice.gates.measure --cell C` |
| `sim/pex/cml_latch/tran.json` | `python -m lodeslice.sim.runs tran --cell cml_latch` |
| `sim/pex/cml_latch/op.json`, `sim/pex/bias_ref/op.json` | `python -m lodeslice.sim.runs op --cell C` |
| `verdicts/dcbias/bias_ref.json` | `python -m lodeslice.gates.dcbias --cell bias_ref` |
| `pex/<cell>/<cell>.pex.spice` | the extracted netlists the above ran on (the bench runs them too) |

(The temporary folder's path reads `$(BUILD)` or `$(VERDICTS)` in the copied reports.)

Each other folder is an overlay: the one file of `good/` it changes, at the same path; a test
copies `good/` and lays the overlay over it.

| folder | planted change | must |
|---|---|---|
| delay_halved | cml_latch typ `delay_ps` halved | fail (value, and not the largest transition) |
| polarity_swapped | cml_latch slow `swing_diff_mv` with its sign exchanged | fail (opposite sign) |
| min_for_max | cml_latch typ `delay_ps` = least D->Q transition, not the largest | fail (extreme check) |
| power_doubled | bias_ref slow `power_mw` doubled | fail |
| tail_halved | cml_latch typ `tail_current_ua` halved | fail |

The headroom and DC-test faults are in `../crosscheck_headroom/`, the buffer kind's fixtures in
`../crosscheck_buf/` (their READMEs list them).

## What the gate reads (as lodeslice/gates/measure.py and lodeslice/sim/runs.py write it)

`measure/<cell>.json`: `{"cell", "view": "pex", "rows": [{"corner": "typ" | "slow", "swing_se_mv",
"swing_diff_mv", "tail_current_ua", "delay_ps", ["ck_to_q_ps",] "max_toggle_ghz", "power_mw",
"run"}, ...]}`; every column of spec `views.measured_table_columns` and every compared column of the
cell's kind in every row; a string only where the gate's `ALLOWED_TEXT` allows it for the kind
("n/a: a divider's figure..." for max_toggle_ghz of a latch or buffer; "n/a..." for the swing, delay and toggle
rate of a cell without logic).

`sim/pex/<cell>/tran.json` (cells with logic): per corner `samples`, `delays` keyed by column
(`delay_ps`, `ck_to_q_ps`: events with `delay_s`), `missing` (expected changes without a delay; any
fails the extreme check) and `power_w`; the gate checks each reported delay is the largest of its
column's events.

`sim/pex/<cell>/op.json`: `{"kind": "op", "cell", "view", "bench_logic", "state", "corners":
{<typ|slow|fast>: {"devices": {<cell>: {<CDL device>: {"v": {"c", "b", "e"}}}}, "tail_current_a",
...}}}`; the gate takes Vce = c - e and Vbc = b - c of every npn13G2 of the cell's CDL, and fails a
missing or extra device, corner or cell, and a state or bench cell other than the bench's.

`verdicts/dcbias/<cell>.json` (cells without logic): `{"gate": "dcbias", "cell", "view",
"deviation_pct": {<corner>: percent}, "spread_pct": percent}`; each deviation is compared with
(I_bench - I_stated) / I_stated x 100 (I_stated: the cell's `stated.tail_current_ua`), spread_pct
with the largest |bench deviation|.
