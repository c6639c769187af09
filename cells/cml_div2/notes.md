# cml_div2 — notes

What the sources fix: the lode-slice specification, section 3 (a central release-1 slice, "master-slave
pair of cml_latch"), section 8 (after extraction, with a sine clock, it divides correctly from 1 GHz
up to at least 50 GHz at slow and 70 GHz at typ, at no less than 12 GHz per mW at slow, the power
being the divider's own, bias excluded) and section 2 (headroom of every npn13G2 at every static
input state and corner).

What was chosen here (inferred, not fixed by any source):
- Two `cml_latch` instances (the hand-written CDL includes the latch's): the master XM transparent
  while CK is low, the slave XS while CK is high; the slave takes the master's outputs crossed
  (D = QMB, DB = QM), the master the slave's outputs straight. Q changes at every rising edge of
  CK; the Verilog model (`cml_div2.v`) says the same, starting from an unknown state.
- No emitter followers between master and slave: both data pairs take the other latch's outputs at
  level 1 (their own output level). The planning notes on this machine found that followers make a
  third level whose Vbc limit pushes the supply past what the off devices' Vce allows.
- The clock pair is at level 2 (one Vbe down) and every bench drives it through `cml_buf`
  (`drivers:` in `cell.yaml`), so that the toggle rate is that of the column's input path: a sine
  into the buffer, not an ideal square clock into the divider.
- Layout: two slices of the template (`slices: 2` in `cell.yaml`; the LEF block is 24.5 x 40.32 um),
  the master as `cml_latch` draws it, the slave mirrored in y above it so that the two output rows
  face each other. The six nets between the latches run over them on Metal4 risers and Metal5
  tracks (`lodeslice/layout/cml_div2.py` says which and why); the rails run through both slices.
  Only the ports carry labels: CK/CKB on the master's clock pins, Q/QB on the slave's outputs.
- The stated tail device is the slave's QT (`QT_S`); the master's QT_M is its twin (LVS compares
  both with the CDL).

Maximum toggle rate (the method is in `lodeslice/sim/toggle.py`; the settings in `cell.yaml`,
`tests.toggle`): a differential sine of the bench's input swing (0.25 V) into cml_buf; a run divides
when it shows exactly 8 output periods in 16 input periods after 8 settling ones and an output
amplitude of at least 100 mV (the smallest excursion of Q-QB from zero between two of its
crossings). Every point of a fixed grid from 1 GHz up runs, then bisection to 0.5 GHz between the
last passing grid point below the first failure and that failure, at most 32 runs in all. The rate
is the highest frequency below which every run divided; a failing run below a passing one is a gap
and is named. The measured rate, power and band at typ and slow are in `measured.md` and
reports/column-core.md, each with its run; the targets it misses are on the unmet list.

What was tried (the toggle search after extraction; runs named in the table):

| design | rate typ | rate slow | power slow (two latches) | GHz/mW slow | run |
|---|---|---|---|---|---|
| the first latch (0.5 mA, loads 1 x 1.6 um, tail Nx=4) and the first cml_buf (~0.3 mA followers) | 43.4 GHz | 31.25 GHz | 2.275 mW | 13.74 | `python -m lodeslice.sim.toggle --cell cml_div2 --jobs 4` on the work tree of 051ccff with this issue's first changes, 2026-12-17 |
| the first latch, the redrawn cml_buf (~1.8 mA followers, stage 1 ~1.1 mA) | 44.4 GHz | 33.75 GHz | not kept | not kept | the same command in a scratch copy with the redrawn buffer, 2026-12-17 |
| the redrawn latch (~0.95 mA, loads 1 x 0.7 um, tail Nx=6 over RE 4.5 x 0.5 um) and the redrawn cml_buf | 71.56 GHz | 50.63 GHz | 4.212 mW | 12.02 | `make signoff BUILD=/tmp/ls_f3` (its toggle step), work tree on 051ccff with this issue's changes, 2026-12-17; the committed figures are in `measured.md` |

Before the redraw, scratch benches (two extracted latches with 3 fF per inter-latch net and an
ideal 0.3 V per side sine clock through emitter followers; not part of the project) mapped the
latch's tail current and loads: the rate rises with the tail current up to the typ power limit of
the latch (~0.95 mA at 2.5 V) and falls below ~237 mV of swing to the 100 mV amplitude floor; a
300 mV swing breaks the Vbc limit at slow; Nx=2 on one clock device, tried against a divide-by-3
at a weak 1 GHz sine, cost ~19 % of the rate and was dropped (through cml_buf the clock edges are
square and every run from 1 GHz divides). The latch's notes say what was chosen. The margins are
thin: 2 % at typ, 1 % at slow, 0.2 % on GHz per mW; extraction costs ~21 % of the schematic rate,
nearly all of it the capacitance on Q/QB (a shorter Q/QB route would need a new floorplan).

## Headroom

The template's headroom of cml_div2 (`headroom.cml_div2`: its 14 npn13G2, flattened names QD1_M ...
QT_S, at CK 0/1 x stored Q 0/1, typ, slow and fast) is stated from `lodeslice/design/divider.py`:
the master and slave are each the series-gated latch of `lodeslice/design/latch.py` on its
instance's nets (read from the CDL's XM/XS lines), each latch's loads also carrying the base
currents the other latch's data pair draws; with CK high the slave is transparent and the master
holds QM = not Q, with CK low the master is transparent (QM = Q) and the slave holds. The clock
levels are those of the bench's driver, cml_buf's equations (`lodeslice/design/buffer.py`), the
bias line bias_ref's (`lodeslice/design/bias.py`); device inputs come from single-device runs of
the kit's models (`lodeslice/design/devices.py`). Written by
`python -m lodeslice.design.headroom --write`. The op bench holds each state by a continuation
from its nodeset (lodeslice/sim/bench.py run_op). Read back from the extracted operating point:
within 0.5 mV. Worst static (the sizes in the CDL on 2026-12-17, 18:40 UTC): Vce 1.151 V (QC1_M,
off, fast), Vbc 0.246 V (QX1_S, slow); transient peaks (shown, not judged) within the limits
(1.160 V, 0.254 V).
