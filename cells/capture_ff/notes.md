# capture_ff notes

## Layout

Generator: `lodeslice/layout/capture_ff.py` (its docstring gives the floorplan; every dimension is a
named constant there). The rails, NWell and pSD come from the shared row frame in
`lodeslice/layout/tap_row.py`.

- Row cell of the kit's rows: 10 CoreSites, 4.80 x 3.78 um = 18.14 um2. VSS and VDD are Metal1 rails
  0.44 um wide centred on the bottom and top edges, as the kit's LEF draws them (0 -0.22 W 0.22 and
  0 3.56 W 4.00). NWell spans 1.75 um up to 0.39 um above the top edge and 0.24 um past each side;
  pSD spans 1.76 to 3.60 um and 0.07 um past each side. These are the kit's y values, so the cell
  abuts kit cells and itself, and mirrored rows share rails.
- 13 MOS, all L = 0.13 um. The widths are the CDL's, none changed: 0.42 um, except MPC and MP2 at
  0.64 um, MN4 at 0.74 um and MP4 at 1.12 um. The NMOS row starts at y = 0.48 um and the PMOS row
  ends at 3.30 um. These two limits come from pSD.j and pSD.i: the pSD of a tie under a rail
  (tap_row, or a kit cell in this row or the mirrored one) must stay 0.30 um from every gate.
- No substrate or well ties (lode-slice specification, section 2). Alone the cell fails the kit's
  LU.a and LU.b, so its DRC case is the cell between two tap_row. That case is
  `lodeslice/layout/rowcases.py`, `row_between_taps`.
- Pins: D (Metal1 strap over its contact column, left edge), Q (Metal1 strap on the right edge) and
  CLK (a Metal1 line over the contacts of g2 and of g4's upper half, mid-cell). Each pin has its
  shape on Metal1, on 8/2 and a label on 8/25. VDD and VSS are labelled on the rails. No other net
  is labelled.
- Metal2 is used inside the cell, in four vertical lines (CLKB, N, S, F). Each joins that net's
  NMOS and PMOS contacts where a Metal1 line would have to cross another net. A router sees them as
  obstructions over columns c2, c4, c5 and c6.

Checks run on the drawn cell (in /tmp, outside the build, on this working tree):
- The kit's DRC (`run_drc.py --no_density`) on the cell alone reports only LU.a x2 and LU.b x3, as
  expected for a cell with no ties. Between two tap_row it reports 0 errors.
- The kit's LVS (deep) against `capture_ff.cdl` alone does not match. The 13 devices, their W, L
  and every signal net agree. What differs: the NMOS bodies sit on the p-well net and the PMOS
  bodies on the n-well net, and neither well is tied to VSS or VDD inside the cell. No label can
  name the p-well in the kit's deck (only NWell has a connected label layer, 31/25).
- Two runs show that this comes only from the missing ties. First, the same layout against a copy
  of the CDL with the bodies on two inner nets matches, port-order wrapper included. Second, the
  row tap_row + capture_ff + tap_row against a CDL that instantiates the unchanged
  `capture_ff.cdl` and `tap_row.cdl` matches, port-order wrapper included. The CDL was not
  changed, because bodies on VSS and VDD is what holds wherever the cell is legally placed.
- The kit-copy XOR (Activ, GatPoly, Metal1) equals none of the 4346 kit cells.

## Circuit

What "Design and Analysis of Low Power Master Slave Flip-Flops", section 3, fixes: transmission
gates in both latches; no feedback in the master; in the slave, feedback through an inverter and a
PMOS gated by the complemented clock, closed only while the slave is not transparent; negative edge
(the master transparent while the clock is high, the slave producing Q while it is low); 11
transistors, 5 of them clocked (the specification's cells list). What was inferred (the paper's
Figure 8 is missing): the feedback node F = not Q and the PMOS MPF between S and F; the local clock
inverter MNC/MPC (CLKB), which the paper's count leaves out; all sizes (kit-like widths, L = 0.13
um, a first cut). Section 4 of the same paper gives its bench (400 MHz, 100 ps edges, 16-cycle
sequences, 1.3 V in 130 nm); lode-slice runs it at 1.2 V (typ).

The sign-off runs the cell after extraction (in its case between two tap_row, MOS at
pre_layout=0): the function gate (typ and slow, 128/128 samples) and the comparison with
sg13g2_dfrbp_1 (area ratio 0.349, energy per cycle 0.496, clock-to-Q 0.705 against the section 8
targets 0.5, 0.5 and 1.0; all met, energy by a small margin) are in reports/column-core.md with
their runs, every figure of both cells (setup and hold included) beside the independent bench's
(tests/bench_independent/ff_bench.py), which the ffcompare gate compares. The figures below were made earlier on the hand-written CDL (schematic, converted by
lodeslice.sim.cdl, the model's default pre_layout=1), before the cell was drawn: the capture
limit, hold at fast and the sizing trials have not been re-run after extraction. Runs on a work tree at
9d97b28 with uncommitted changes (`+dirty`), LODE_BUILD=/tmp/ff_build; bench
lodeslice/sim/ffbench.py (four sg13g2_inv_1 inputs on Q from the kit's SPICE; D and CLK ideal
ramps; one ngspice thread per run, Gear integration, 1 ps step bound). Setup and hold are named
here as in Liberty, by the constrained transition of D (setup: D's transition before the active
edge; hold: D's transition after it). The bench of these runs printed hold by the value captured
(its "rise" the hold of a captured 1, i.e. of D falling after the edge); the hold figures below are
those runs' figures under the Liberty names.

- Function: `python -m lodeslice.sim.ffbench tran --cell capture_ff --view pre`. The seed-1 64-bit
  sequence, one bit per clock period, D changing a quarter period before each falling edge, clock
  period 1000 ps (100 ps edges), Q sampled 10 ps before every edge (128 samples). Typ (1.20 V,
  25 C) and slow (1.08 V, 125 C): 128/128 samples agree with the Verilog model (the bench's own
  check, Q >= 0.8 VDD is 1 and <= 0.2 VDD is 0; the function gate decides). Margin of the period at
  slow: the shortest period at which Q is at full level before every edge (inactive ones too) is
  665.5 ps at slow (1.503 GHz), so 1000 ps is 1.50x that.
- Capture limit (`python -m lodeslice.sim.ffbench sizing --cell capture_ff --view pre`; 32 bits of
  the seed-1 sequence, edges 20 % of the period, D a quarter period before each active edge, Q at
  full level and correct before every active edge): 2.327 GHz at slow (429.7 ps), 3.710 GHz at typ.
  The column needs 2.5 GHz at slow (section 8: div8_column_input_ghz slow 20, divided by 8), so
  these sizes miss it at slow; see "Sizing" below. At the limit Q's fall does not reach 0.2 VDD in
  time: S rises through TG2 against MPF, which stays on until CLKB rises.
- Comparison at typ on the section 10 bench (1111010110010000 at 400 MHz, 100 ps edges, RESET_B of
  sg13g2_dfrbp_1 tied high, Q_N open), schematic of both cells (`compare --view pre`): clk->Q
  rise/fall 142.7/147.8 ps (dfrbp_1 229.6/203.8 ps), ratio of the worse 0.644; energy per cycle
  21.00 fJ (13.94 fJ supply + 7.06 fJ VDD x input charge, of which CLK 4.16 fC and D 1.72 fC per
  cycle) against 44.84 fJ, ratio 0.468; setup of D rising/falling before the edge 39.0/73.1 ps,
  hold of D rising/falling after the edge -1.8/40.4 ps (push-out criterion 10 %, 12-step
  bisections, 0.24 ps). sg13g2_dfrbp_1 extracted (klayout-pex from the
  kit's GDS, pre_layout=0) gives 44.14 fJ and clk->Q 203.7/192.2 ps on the same bench.
- Hold at fast (1.32 V, -40 C): 30.2 ps for D falling after the edge (a captured 1 held, Q
  rising), -4.2 ps for D rising after the edge (a captured 0 held); clk->Q 102.5/104.1 ps. The positive hold is a race: after CLK falls, TG1's PMOS (gate CLKB) stays on
  for the clock inverter's delay while TG2 already conducts, so a D that changes just after the
  edge reaches the master. The cell's own clk->Q at fast (about 100 ps) covers it between two
  capture_ff; a faster driver of D must not.
- The slave holds a low S only through the PMOS MPF (F = 0 passes no firmer than a PMOS
  threshold): S is left where TG2 and the clock feedthrough put it (-0.12 V at typ just after CLK
  rises) and is not restored. Q's fall clk->Q depends on that level by about 2 ps (149.9 ps after
  1.5 ns of holding, 147.8 ps in the 400 MHz sequence).

Sizing (a report; the CDL was not edited, and the drawn cell keeps the first sizes: the trial
sizes need the layout redrawn, which was not done; the slow capture limit below 2.5 GHz stays a
known shortfall for the divide-by-8 column, whose figure is not measured yet). Trials on copies of
the CDL outside the project
(slow capture limit as above; typ energy and clk->Q on the section 10 bench, schematic):

| trial | slow capture | typ energy/cycle | typ clk->Q rise/fall |
|---|---|---|---|
| the CDL as it is | 2.327 GHz | 21.00 fJ | 142.7/147.8 ps |
| MN5, MP5, MPF at 0.15 um | 2.510 GHz | 19.64 fJ | 133.2/142.1 ps |
| MPF alone at 0.15 um | 2.467 GHz | 20.26 fJ | 135.6/144.5 ps |
| MN5, MP5, MPF 0.15 um; MN3, MP3 0.64 um | 2.716 GHz | 20.88 fJ | 130.5/132.2 ps |
| the same and MP2 0.84 um | 2.876 GHz | 21.07 fJ | 130.6/125.3 ps |
| the same as row 4 and MN4 1.00 um | 2.790 GHz | 21.20 fJ | 135.4/127.4 ps |

The last-but-one (MN5, MP5 and MPF at 0.15 um, MN3 and MP3 at 0.64 um, MP2 at 0.84 um) is the
proposed change: it captures at 2.876 GHz at slow (15 % above the 2.5 GHz the column needs) at an
energy ratio of 0.470 to dfrbp_1's schematic, and its hold at fast is -6.2/31.4 ps for D
rising/falling after the edge (clk->Q 94.1/90.1 ps, setup 35.8/63.4 ps for D rising/falling). The energy margin (0.470 against 0.50) is small and must be
re-checked after extraction. The retention below depends on M (TG1's junctions, INV1's gates,
MP2 among them) and was not re-run for the trial sizes.

## Retention

The master's M floats while CLK is low (TG1 off, no master feedback), and the slave is
transparent then, so a value lost on M reaches Q without another edge. Run: `python -m
lodeslice.sim.ffbench retention --cell capture_ff --corners slow --view pre` (schematic, CDL as
it is), slow: 1.08 V, 125 C, mos_ss. The value is captured at a falling edge, D changes to the
opposite value 0.25 ns later (the worst case: TG1's leakage pulls M towards D) and CLK stays low.
Each run goes to a fixed stop time (1 us, then 10 us, then 100 us, step bound stop/20000, until Q
goes wrong; a count of runs, never a time limit).

- A captured 0 is lost first: M crosses VDD/2 after 11.9 us, Q goes wrong (crosses VDD/2) after
  13.0 us.
- A captured 1: Q goes wrong after 53.3 us (M crosses VDD/2 after 60.1 us).

Limit of use: at slow the clock must not stay low for more than 11.9 us (a 0 is lost after that);
allow a factor of 10 and keep it below about 1 us. A clock held high is not limited this way (the
master then follows D and the slave holds through MPF). The kit's corners pair mos_ff with -40 C,
so a fast process at 125 C (more leakage) is not among the runs.

After extraction (the cell in its case between two tap_row, MOS at pre_layout=0): `python -m
lodeslice.sim.ffbench retention --cell capture_ff --corners slow --view pex`, 2026-12-17, work tree
on 9d97b28 with the changes of the capture flip-flop issue (LODE_BUILD=/tmp/ls_r3): a captured 0 is
lost first, M crossing VDD/2 after 10.9 us and Q going wrong after 11.8 us; a captured 1: Q wrong
after 56.6 us (M after 62.5 us). Limit of use, stated from the extracted run: at slow the clock
must not stay low for more than 10.9 us; keep it below about 1 us.
