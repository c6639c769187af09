# Independent bench

`bench.py` re-simulates one cell for the cross-check gate (lodeslice/gates/crosscheck.py, lode-slice
specification, section 5), from the cell's description alone (cells/<cell>/cell.yaml through
lodeslice/cells.py: kind, pin roles and levels, bias cell, probe, tail device); no cell is named in
it. It shares no code with the characterization (lodeslice/sim, lodeslice/gates/measure.py): its own
netlist reading, net naming, device mapping by topology, tail-current probe, deck writer, stimulus and
measurement. It reads lodeslice/config.py (corners, supply, the template's stated static state of
each logic cell), lodeslice/cells.py and lodeslice/sim/bench.yaml (input swing, edge, load, follower
size and current), which define the figures. All figures, worst and least values included, are
ngspice `.meas` results; Python only reads them back. One ngspice thread per run, no random numbers,
the transient bounded by its step count (1 ps steps).

    .venv/bin/python tests/bench_independent/bench.py --cell cml_latch --corner typ --out /tmp/x
    .venv/bin/python tests/bench_independent/bench.py --cell cml_latch --corner fast --out /tmp/x --dc-only
    .venv/bin/python tests/bench_independent/bench.py --cell bias_ref --corner slow --out /tmp/x
    .venv/bin/python tests/bench_independent/bench.py --cell cml_buf --corner typ --view pre --out /tmp/x

(The last needs the buffer's stated static state in the slice template, `headroom.cml_buf.state`;
until it is stated there the bench refuses to run it, exit 1. `--view pex`, the default, runs `<pex-dir>/<cell>/<cell>.pex.spice`, `--pex-dir` defaulting to
`$LODE_BUILD/pex`; `--view pre` runs the hand-written CDL.) It writes `<out>/bench_<corner>.json`:
the cell's figures named as its measured table's columns, the headroom (Vce, Vbc of every npn13G2
of both bench cells), the raw measurements, the bench's cells and static state, and `inputs`, the
files it read (the gate binds its verdict to them). Exit 0; 2 when some measurement could not be
made (its figure None, listed under `missing`); 1 when it cannot run (a missing or truncated
netlist, a cell it cannot bench, ngspice failing).

By kind:

* latch (cml_latch): data pair at level 1 from ideal sources, clock pair at level 2 through the
  bench's own emitter followers; its own 4.4 ns pattern (four transparent D->Q transitions, two
  rising and two falling; two CK->Q edges, one per sense; two data changes while holding); figures
  swing_se_mv, swing_diff_mv, tail_current_ua, delay_ps (worst D->Q), ck_to_q_ps (worst CK->Q),
  power_mw, with the least delays beside the worst;
* buffer (cml_buf): data pair only, level 1; its own 2.2 ns pattern of six data changes (three
  rises, three falls, holds of 200 to 500 ps); figures swing_se_mv, swing_diff_mv,
  tail_current_ua, delay_ps (worst A->Q), power_mw;
* dc (bias_ref): benched as the bias cell of its probe (`tests.dc.probe`), the DC deck alone;
  figures tail_current_ua (the probe's tail, which it sets) and power_mw (its own supply).

The tail current is the emitter current of the logic cell's stated tail device
(`stated.tail_device`), read through a 0 V source that the bench inserts itself, in its own copy of
the netlist, at that device's emitter (the device found by the mapping below). The logic cell's
ground-pin current is measured beside it (`ground_current_ua`): for cml_latch the two agree within
0.01 %; for cml_buf the ground pin also returns the followers' pull-down currents and is about
twice the tail.

At the DC point (the template's stated static state of the logic cell, `headroom.<cell>.state`,
from the bench's own drivers) it measures Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2
of both bench cells, each device named by the hand-written CDL and found in the run netlist by the
mapping below. A device that cannot be named leaves the headroom out (listed as missing, exit 2);
the tail is then still looked for alone. `--dc-only` runs the DC deck alone (the gate uses it at
fast, where only the tail current and headroom are cross-checked). Each deck's `.spiceinit` is the
kit's with `set num_threads=1` appended.

## Net names and the device mapping

The slices label their ports only, so klayout-pex names every inner net by a number (`\$21`, as in
`tests/cases/crosscheck/good/pex/cml_latch/cml_latch.pex.spice`). In its own copy of each netlist
the bench names such a net `pexn<number>` (`\$21` -> `pexn21`) and a net `gnd` `cellgnd` (ngspice's
`gnd` is its global ground, even inside a subcircuit); other nets keep their names, compared
case-blind. Two nets that would come out under one name (`\$21` beside a net already called
`pexn21`, `gnd` beside `cellgnd`, or the tail probe's node `xtp_<emitter>` beside an existing net)
are a clash, and a name ngspice cannot address is refused: the bench does not run (exit 1).
The names of inner nets are never compared with the CDL's; the rule is the bench's own (the
characterization has another, `ls_n<number>`).

The mapping (`map_devices`) pairs the CDL's devices, npn13G2 and rppd (the resistors fix the nets
they share), with the netlist's by topology, starting from the CDL's ports, known by name on both
sides. Repeatedly, in the order of the CDL's device names: a CDL device whose known nets leave
exactly one unpaired netlist device of the same model and size (npn13G2: le, we, Nx, m; rppd: w,
l, b, m; compared as numbers, so `900n` = `9e-07`) that agrees with them (each known net on the
same terminal, substrate included; no unknown net on a netlist net already taken; a resistor's two
ends either way round) is paired with it, and its other nets become known. A CDL device with no
candidate, candidates that stay equal, a net paired two ways, or another count of a model's
devices is an error, never a guess; the order of either netlist's lines plays no part. A rewired
device (a base moved to another net) or a device of another size therefore fails the mapping: no
headroom figures, listed as missing. The tail, looked for alone, is paired by the same procedure
with the devices that have no candidate set aside; it must be paired and no net paired two ways,
or the bench cannot run.

The stimulus, sample times and measured quantities of each kind are in the module's docstring.

## The divider (cml_div2)

* Its hand-written CDL `.INCLUDE`s `../cml_latch/cml_latch.cdl` and calls it twice (XM, XS); the
  bench reads it flat with its own reader (`cdl_flat`): devices `<device>_<M|S>` (`QT_S`, the
  stated tail), inner nets `<net>_<M|S>`, the calls' ports on the caller's nets. The extracted
  netlist is flat already; the pairing by topology (below) then works unchanged.
* Its clock pair is driven as its `drivers:` says: the bench's level-1 sources on cml_buf's data
  pair, cml_buf's outputs on CK/CKB, cml_buf biased from the same VB line on its own supply (VX),
  so that the divider's supply current (VL) is its own. `ckdf` is read at the divider's pins.
* Transient: its own 500 ps clock (the characterization's is 400 ps), six rising edges from a
  forced start (Q = 1); CK->Q worst and least over the last five; swing from samples 15 ps before
  every edge, their 1s and 0s from the forced start and one toggle per rising edge. `output_edge`
  says on which clock edge the output changes (rising, falling or neither), from the same samples.
* States: every state the slice template states (`headroom.cml_div2.states`, held levels of Q, QB,
  QM, QMB included), each led into by the bench's own continuation (a 2 mA sink on each net stated
  0, twice a tail current or more, scaled from 1 to 0 in a 40-step DC sweep, read at 0) and checked
  to hold. (A 400 uA sink held every state of the first divider, 500 uA tails, and none at fast of
  the resized one, 950 uA tails: the forced circuit kept its balanced solution.) A `.nodeset` alone lands on
  the balanced point, and a transient that settles after a kick leaves the leakage-set emitters
  of a holding latch's off pair 22 mV off after 3 ns; neither is used.
* `--rate` (the gate passes it at slow): its own toggle-rate search, `--power-at-ghz F` (the gate
  passes the table's max_toggle_ghz of typ and of slow): one sine run at F, the divider's power
  there. The sine (the bench's input swing, level 1) drives cml_buf's data pair; 12 settling and
  20 counted input periods at 240 steps per period; a run divides when Q-QB crosses zero once per
  input period (20 crossings, each 0.6 to 1.4 input periods after the last) with an amplitude at
  or above the cell's `tests.toggle.amplitude_floor_mv`. Grid 1, 2, 4 ... 128 GHz upwards to the
  first failure, then bisection to 0.25 GHz; the rate is the greatest frequency below which every
  run divided. On cml_div2 at slow it finds 31.5 GHz in 12 runs (the characterization: 31.25 GHz).

    .venv/bin/python tests/bench_independent/bench.py --cell cml_div2 --corner slow --out /tmp/x --rate --power-at-ghz 31.25

`--cells-dir D` reads the cells' descriptions from D instead of cells/ (the tests' fixtures keep
the descriptions and CDL their netlists were extracted against; the gate passes it only for a cell
whose description it read from such a folder).

## The flip-flops (ff_bench.py)

`ff_bench.py` re-simulates capture_ff and the kit's sg13g2_dfrbp_1 for the ffcompare gate
(lodeslice/gates/ffcompare.py): clk->Q and energy per cycle on the comparison sequence, and with
`--setup-hold` setup and hold of D rising and falling by its own bisection, named as Liberty names
them (the constrained transition of D: before the active edge for setup, after it for hold). Like
bench.py it shares no code with the characterization (lodeslice/sim/ffbench.py): its own netlist
reading, decks, PWL writer, bisection and ngspice `.meas` measurement. `make ffcompare` runs it on
both extracted netlists beside the characterization:

    .venv/bin/python tests/bench_independent/ff_bench.py --cell capture_ff --reference --view pex \
        --setup-hold --jobs 3 --out build/ffcompare/indep --pex-dir build/pex

The stimulus, the pass criterion of a trial and the bisection are in the module's docstring.
