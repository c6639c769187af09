# cml_buf — notes

## What the sources fix

- lode-slice specification, section 3: `cml_buf` is a release-1 logic slice, the CML clock buffer of
  the divider column (`div8_column`: input termination, cml_buf, three cml_div2, ...).
- Section 2 and `headroom`: every npn13G2, followers included, keeps Vce <= 1.40 V and its
  base-collector forward bias <= 0.30 V at every corner (typ 2.5 V / 25 C, slow 2.25 V / 125 C,
  fast 2.75 V / -40 C, section 4) and in every static input state (here A=1 and A=0).
- The slice template: pitch 24.5 um, 48 tracks (20.16 um), VCC/GND on Metal3 rails, VB on the
  Metal4 rail, every non-rail shape `edge_margin_um` from the top/bottom edges.
- `cell.yaml` (beside this file): swing at least 200 mV single-ended / 400 mV differential at typ
  and slow; a 1 GHz sine at the input comes out with each 20-80 % transition at most 0.35 times
  the input's (`tests.sine.edge_ratio_max`); the tail device is `QT`.
- The kit's LVS recognises npn13G2 only at we=70n le=900n; rppd sizes compare exactly.

## Levels (chosen, and what the benches drive)

- Inputs A/AB at **level 1**: high = VCC, low = VCC - 0.25 V. This is what the column's input
  termination to VCC delivers (a 250 mV single-ended swing hanging from VCC), and what every
  bench here drives (ideal sources; the sine is VCC - 0.125 V +/- 0.125 V).
- Outputs Q/QB at **level 2**: one Vbe (of a follower at ~300 uA) below level 1, the level that
  cml_latch's clock pair CK/CKB expects (cml_latch.cdl; its bench shifts CK with the same
  300 uA followers). Q high = VCC - Vbe(QF) = 1.670 V at typ, swing ~215 mV.

## Topology (and why it differs from the single stage first suggested)

    stage 1   Q1/Q2 (bases A/AB)   loads RL1/RL2 to VCC   resistor tail RT1: NS1 -> GND
    stage 2   Q3/Q4 (bases N1/N1B) loads RL3/RL4 to VCC   RS: NS -> NT, tail QT (Nx=4, base VB) over RE
    output    followers QF1/QF2 (collectors VCC, bases NQ/NQB) -> Q/QB, pull-downs RF1/RF2 to GND

1. **Why two stages.** The single stage (pair + RS + tail + followers) was built first, drawn,
   signed off and extracted (DRC/LVS/kpex clean). With a level-1 input the on device's Vbc equals
   the swing, so the swing cannot be raised, and the pair's transfer only reaches 20-80 % over
   ~92 mV (typ) / ~123 mV (slow) of A-AB (ideal tanh: 2*2*VT*atanh(0.6) = 71 / 95 mV). A 1 GHz sine
   of +/-0.25 V differential crosses that window at 1.57 mV/ps, so its output edges were 64.9 ps (typ)
   and **86.6 ps (slow)** against the input's 204.8 ps: ratio 0.32 / **0.42**, which misses
   `edge_ratio_max` 0.35 at slow (even an ideal tanh gives 0.30 at 125 C). A second gain stage
   narrows the window to 31 mV (typ) / 63 mV (slow) and gives 0.13 / 0.23 after extraction.
2. **Why a resistor tail in stage 1.** Stage 1's common emitter NS1 sits one Vbe below level 1
   (VCC - Vbe = 1.67 V at typ, 1.87 V at fast). An npn tail there needs a series resistor of
   ~2.6 kohm at 250 uA (and a second Nx=2 device); it did not fit the slice beside stage 2's
   resistors. A resistor from NS1 to GND has no headroom at all to respect, and its current,
   I1 = (VCC - Vbe)/RT1, sets stage 1's swing I1*RL1 = (VCC - Vbe)*RL1/RT1: the rppd ratio
   cancels the sheet-resistance corner, only VCC - Vbe moves it (1.51 / 1.67 / 1.87 V at
   slow / typ / fast). Stage 1 only has to switch stage 2 fully; the output swing and the
   bias_ref-referenced tail current are stage 2's.
3. **Stage 2** is the suggested single stage: tail QT (Nx=4) with RE = rppd 2 x 0.5 um as in
   cml_latch, so bias_ref sets ~500 uA (I_T*RE = Vbe(QD) - Vbe(QT)); RS between the pair's common
   emitter and the tail's collector keeps QT's Vce within the limit.
4. **Followers** QF1/QF2 with rppd pull-downs (an npn current source under a level-2 node would see
   Vce ~ 1.6-1.8 V, past the limit).

Q follows A: A high -> Q1 on -> N1B low -> Q4 off -> NQ high -> Q high (the Verilog model's
function, checked by the function gate below: 64/64 samples at typ and slow).

## Sizes and design equations

(These figures and the simulation tables below are of the first drawing, which passed the gates
of its issue. The divider redrew the buffer with more current: see "Redesign for the divider's
clock" at the end; the current sizes are those of `cml_buf.cdl`.)

rppd resistance, from the kit's model (resistors_mod.lib): R = rsh*l/(w + 0.006 um) + 2*35 ohm*um/w,
rsh = 260 / 286 / 234 ohm/sq at typ / slow (res_wcs) / fast (res_bcs).

| device | size | R typ / slow / fast (ohm) | role |
|---|---|---|---|
| Q1, Q2, Q3, Q4, QF1, QF2 | npn13G2 we=70n le=900n Nx=1 | | pairs, followers |
| QT | npn13G2 Nx=4 | | stage-2 tail |
| RL1, RL2 | rppd w=0.5 l=1.05 | 680 / 734 / 626 | stage-1 loads |
| RT1 | rppd w=0.5 l=11 | 5792 / 6357 / 5227 | stage-1 resistor tail |
| RL3, RL4 | rppd w=1 l=1.45 | 445 / 482 / 407 | stage-2 loads |
| RS | rppd w=0.5 l=2.4 | 1373 / 1497 / 1250 | series, NS -> NT |
| RE | rppd w=2 l=0.5 | 82 / 89 / 76 | tail emitter (= cml_latch's RE) |
| RF1, RF2 | rppd w=0.5 l=10 | 5278 / 5792 / 4765 | follower pull-downs |

Equations (Vbe of a device at its current; V(NTE) = I_T * RE_eff ~ 0.05 V):
- Stage 1: I1 = (VCC - Vbe1)/RT1 = (2.5 - 0.83)/5792 = 289 uA (sim 292); swing
  dV1 = I1*RL1 = 196 mV typ, 175 mV slow, 224 mV fast (sim Vbc of the on device: 0.197 / 0.171 / 0.227).
- Stage 2: I_T from bias_ref ~500 uA (sim 499 / 509 / 490 uA); dV2 = Ic(on)*RL3 = 222 mV typ,
  241 mV slow, 199 mV fast (sim NQ - NQB = Vbc(Q3 on) = 0.220 / 0.239 / 0.199; at slow the off
  device still carries 8 uA of the 509 uA, stage 1's 171 mV at 125 C leaving it 1.5 %).
- Output swing: dV2 minus the followers' Vbe difference, VT*ln(I_Fhigh/I_Flow) ~ 5 mV:
  215 / 228 / 195 mV single-ended.
- Headroom, on/off devices of a pair: Vbc(on) = dV (its base at the stage's high level, its
  collector one swing lower), Vce(on) = Vbe - dV; Vce(off) = Vbe(on), Vbc(off) = -dV(previous).
  Window: dV2(typ) >= 0.20 V (swing) and dV2(slow) = 1.085 dV2(typ) <= 0.25 V (Vbc aim) ->
  dV2(typ) in 0.20..0.23 V: chosen 0.222 V.
- Tail: Vce(QT) = VCC - Vbe3 - I_T*RS - V(NTE); Vbc(QT) = VB - (VCC - Vbe3 - I_T*RS).
  Fast Vce <= 1.30 needs I_T*RS >= 2.75 - 0.89 - 0.05 - 1.30 = 0.51 V (fast R); slow Vbc <= 0.25
  needs I_T*RS <= 2.25 - 0.775 - 0.764 + 0.25 = 0.96 V (slow R). RS = 1373 ohm: 0.61 V fast,
  0.76 V slow -> Vce 1.209 V fast, Vbc +0.051 V slow (typ Vce 0.917 by the equation, 0.924 sim).
- Followers: Vce = VCC - V(out) = Vbe_F (+ dV2 on the low side) <= 0.88 + 0.20 = 1.08 V (fast);
  Vbc = V(base) - VCC <= 0. I_F = V(out)/RF = 1.670 V / 5278 ohm = 316 uA (sim 320 / 279 uA).
- Power: VCC*(I1 + I_T + I_F1 + I_F2) = 2.5 V * 1.391 mA = 3.48 mW typ (bias_ref excluded).

## Simulations

Scratch folder `/tmp/cmlbuf` (never the repo), ngspice 45, the kit's `.spiceinit` beside each
deck (decks written with `lodeslice.sim.deck.Deck`, which copies it), `PDK=ihp-sg13g2`,
`set num_threads=1`, models `.lib cornerHBT.lib hbt_typ|hbt_wcs|hbt_bcs`, `.lib cornerRES.lib
res_typ|res_wcs|res_bcs`, `.temp 25|125|-40`. Every log checked with `lodeslice.sim.runner.check_log`
(no singular-matrix or convergence message in any final run). CDL converted with
`lodeslice.sim.cdl.convert`. Bench: cml_buf biased by bias_ref's CDL (own supply), loaded by one
cml_latch (its CK/CKB on Q/QB, D=1 static at level 1) plus 5 fF on each of Q and QB, separate
supplies and 0 V ground sources for buffer, bias_ref and latch. Extracted view: the kpex netlist
(2.5D CC) with its unnamed nets renamed (\$N -> pexN) in a scratch copy, devices mapped to their
CDL names by topology. Scripts (scratch, 2026-12-17): `op.py pre|pex` (operating points, 3 corners
x 2 states), `tran.py` (1 GHz sine and 2 GHz square with 20 ps edges), `hf.py` (20-50 GHz sine),
`ac.py`, `dcsweep.py`, `latchop.py`, `abut.py` (abutment array).

### Static headroom, Vce / Vbc (V) — pre-layout; the extracted netlist gives identical values
(CC extraction adds capacitances only; max difference 0.000 V)

| device | typ A=1 | typ A=0 | slow A=1 | slow A=0 | fast A=1 | fast A=0 |
|---|---|---|---|---|---|---|
| Q1 | 0.630 / +0.197 | 0.826 / -0.249 | 0.567 / +0.171 | 0.736 / -0.248 | 0.653 / +0.227 | 0.881 / -0.250 |
| Q2 | 0.826 / -0.249 | 0.630 / +0.197 | 0.736 / -0.248 | 0.567 / +0.171 | 0.881 / -0.250 | 0.653 / +0.227 |
| Q3 | 0.627 / +0.220 | 0.847 / -0.196 | 0.535 / +0.239 | 0.772 / -0.167 | 0.691 / +0.199 | 0.890 / -0.227 |
| Q4 | 0.847 / -0.196 | 0.627 / +0.220 | 0.772 / -0.167 | 0.535 / +0.239 | 0.890 / -0.227 | 0.691 / +0.199 |
| QT | 0.924 / -0.126 | 0.924 / -0.126 | 0.659 / +0.051 | 0.659 / +0.051 | 1.209 / -0.357 | 1.209 / -0.357 |
| QF1 | 0.830 / -0.000 | 1.044 / -0.221 | 0.745 / -0.004 | 0.974 / -0.241 | 0.883 / -0.000 | 1.078 / -0.199 |
| QF2 | 1.044 / -0.221 | 0.830 / -0.000 | 0.974 / -0.241 | 0.745 / -0.004 | 1.078 / -0.199 | 0.883 / -0.000 |
| Ic (uA) Q1/Q2/Q3/Q4/QT/QF1/QF2 | 292/0/498/0/499/320/279 | 0/292/0/498/499/279/320 | 235/0/499/8/509/259/218 | 0/235/8/499/509/218/259 | 364/0/490/0/490/399/358 | 0/364/0/490/490/358/399 |
| I(VCC), P | 1391 uA, 3.478 mW | same | 1224 uA, 2.754 mW | same | 1611 uA, 4.431 mW | same |

Worst: Vce 1.209 V (QT, fast), Vbc +0.239 V (Q3/Q4 on, slow): inside the limits (1.40 / 0.30) and
the aims (1.30 / 0.25). Transient peaks over the extracted runs (sine and 20 ps-edge square, all
corners): Vce 1.211 V (QT, fast), 1.092 V (followers); Vbc +0.250 V (Q3/Q4, slow, 20 ps square
edges; 0.240 V with the sine), +0.228 V (Q1/Q2, fast), +0.091 V (QT, slow sine crossing).
The load latch, driven by this buffer, keeps its own figures (QC1 Vbc 0.017 / 0.030 / 0.007 V,
CK=1, typ / slow / fast, `latchop.py`).

### Transient (extracted cml_buf; load latch from its CDL; the project's extracted latch gives the same within 0.5 ps)

| corner | input | swing SE / diff (mV) | Q 20-80 % rise / fall (ps) | input 20-80 % (ps) | delay A->Q, diff. 0-crossings (ps) | delay, single-ended 50 % (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| typ | 1 GHz sine | 214.8 / 429.7 | 26.7 / 25.9 | 204.8 | 15.5..19.0 | 15.0..19.3 | 3.46 |
| slow | 1 GHz sine | 228.1 / 456.3 | 48.2 / 47.5 | 204.8 | 20.7..24.2 | 20.2..24.4 | 2.74 |
| fast | 1 GHz sine | 195.4 / 390.8 | 16.2 / 15.1 | 204.8 | 11.4..15.2 | 10.9..15.6 | 4.41 |
| typ | square, 20 ps edges | 214.8 / 429.6 | 8.5 / 8.2 | 12.0 | 11.5..11.9 | 11.0..12.3 | 3.48 |
| slow | square, 20 ps edges | 227.9 / 455.9 | 13.0 / 13.8 | 12.0 | 15.8..16.3 | 15.2..16.8 | 2.75 |
| fast | square, 20 ps edges | 195.4 / 390.8 | 6.5 / 5.2 | 12.0 | 8.7..9.1 | 8.1..9.4 | 4.43 |

Pre-layout: sine edges 25.7 / 47.1 ps (typ / slow), square delay 10.1..10.5 / 14.1..14.6 ps.

The project's own bench and gates, run in the scratch build (`LODE_BUILD=/tmp/cmlbuf/build`,
bias_ref's and cml_latch's extracted netlists copied there from the project's build):
`python -m lodeslice.sim.runs tran --cell cml_buf --view pex --corners typ,slow` (2026-12-17T16:02Z),
then `python -m lodeslice.gates.function --cell cml_buf`: PASS (64/64 samples at typ and slow;
sine ratio 0.131 typ, 0.231 slow, at most 0.35) and `python -m lodeslice.gates.swing --cell cml_buf`:
PASS (215.0 / 429.9 mV typ, 228.7 / 457.5 mV slow). Its delays A->Q: 10.7..11.1 ps (typ),
14.4..14.8 ps (slow); power 3.475 / 2.750 mW.

### High-frequency amplitude (sine +/-0.25 V differential; Q - QB peak-to-peak, mV)

| | 20 GHz | 40 GHz | 50 GHz |
|---|---|---|---|
| pre-layout typ / slow | 460 / 422 | 385 / 221 | 309 / 162 |
| extracted typ / slow | 457 / 388 | 330 / 182 | 251 / 128 |

Small signal at the input crossing: gain 8.7 (typ) / 4.8 (slow), -3 dB at 12.6 / 10.0 GHz
extracted (stage 1: 2.9 / 1.9, pole ~11-14 GHz: RL1 with stage 2's input capacitance).

### Alternatives simulated (2026-12-17), for the record
- Single stage (the first design, drawn and signed off): edges 64.9 / 86.6 ps extracted (ratio
  0.32 / 0.42: fails at slow); 40 GHz 386 / 289 mV; 2.75 mW typ.
- Stage 1 with an npn tail (Nx=2, 250 uA, RS1 of l=4.75 um): edges 23.6 / 36.3 ps pre-layout,
  40 GHz 378 / 243 mV; did not fit the slice (RS1 and RE1 beside stage 2's resistors).
- Stage 1 resistor tail with more current (the knob if the divider needs more amplitude at
  40-50 GHz): RT1 l=5.4 um, RL1 1 x 1.0 um (~570 uA): 40 GHz 434 / 275 mV pre-layout, edges
  28.5 / 51.5 ps, 4.18 mW typ, 5.39 mW fast. RT1 l=7.3, RL1 1 x 1.45 (~430 uA): 419 / 255 mV,
  3.83 mW, but one of its operating points reported a singular matrix during gmin stepping, which
  the project's runner rejects. Chosen: the lowest power that meets the brief (RT1 l=11).

## Layout

`lodeslice/layout/cml_buf.py`: three rows of npn13G2 with overlapping substrate-tie rings (one tie
column under the GND rail, on QF2's ring): row 1 QF2 Q3 | Q4 QF1, row 2 Q2 | Q1 (under Q3/Q4, each
collector joined on Metal1 straight up to the base above it), row 3 QT centred (base on the VB rail
at the slice centre). The resistors as first drawn: follower pull-downs RF2/RF1 under the rails;
RL3 over RL2 and RT1 on the left, RL4 over RL1, RS and RE on the right. They were placed anew for
the process's current-density limits (last section: "Current density of the resistor paths"). Labels only on
the ports (A, AB, Q, QB on Metal2; rails).

- DRC (`python -m lodeslice.gates.drc`, kit run_drc.py --no_density): PASS, 0 errors.
- LVS (`python -m lodeslice.gates.lvs`, deep mode, with the port-order wrapper): PASS, 16 devices
  each side, port order equal to cml_buf.v and matched by the wrapper.
- klayout-pex 2.5D CC: its LVS log says "Congratulations! Netlists match."; 92 coupling
  capacitors; wiring ~2 fF on each internal node.
- Abutment: a scratch array of 15 slices (bias_ref, cml_latch, cml_buf, plain and mirrored, every
  top/bottom pairing of cml_buf with each of them and with itself): DRC PASS, 0 errors.

## Change after the design runs: stage-2 loads 1.45 -> 1.55 um

The column's DC test (`lodeslice/gates/coldc.py`) asks every logic instance of the array for at
least its cell's stated single-ended swing at typ, slow and fast. With RL3/RL4 at 1.45 um the
buffer's swing at fast was 195.1 mV (below the stated 200 mV; `make signoff BUILD=/tmp/sign1`,
2026-12-17, work tree on 884a1e4). The loads were lengthened to 1.55 um (+7 %), the stated minimum
left as it was: the array then shows 206.1 mV at fast. The tables above are of the 1.45 um loads;
the figures of the 1.55 um loads are in `measured.md` and reports/column-core.md (each with its
run), and in the template's stated headroom, typed from the extracted operating point of that
sign-off run: Q3's Vbc rises to 0.233 / 0.254 / 0.210 V (typ / slow / fast), still inside the
0.30 V limit, above the 0.25 V aim of this design at slow.

## Open items

- The first drawing's open items (headroom typed from one extracted state; the 40 GHz amplitude at
  slow) were taken up by the divider issue: the headroom is stated from design equations at A=0 and
  A=1 (below), and the buffer was redrawn for the divider's clock (last section).
- The LEF (`cml_buf.lef`) and the measured table (`measured.md`) are written by the project's
  views and report steps.

## Headroom

The template's headroom of cml_buf (`headroom.cml_buf`: every npn13G2 at A=1 and A=0, typ, slow and
fast) is stated from the design equations in `lodeslice/design/buffer.py` (stage 1 on its resistor
tail, V(NS1) / RT1 = Ie(Q1) + Ie(Q2); loads; tail Ie(QT) * RE = V(VB) - Vbe(QT); stage 2 sharing
Ic(QT) by the solved pair split (stage 1's ~0.2 V leaves the off device a share); V(NT) = V(NS) -
Ic(QT) * RS; followers Ie(QF) = V(Q) / RF), with the bench and bias in `lodeslice/design/system.py`
and `lodeslice/design/bias.py`, device inputs from single-device runs of the kit's models
(`lodeslice/design/devices.py`), written by `python -m lodeslice.design.headroom --write`. The
state A=0 is now stated and read back as well. Read back from the extracted operating point: within
0.5 mV. Worst static (the sizes in the CDL on 2026-12-17, 18:40 UTC): Vce 1.151 V (QF2 off, fast),
Vbc 0.259 V (Q1 on, fast). The transient peaks (shown by the headroom gate, not judged) stay
within the limits (1.135 V, 0.243 V).

## Redesign for the divider's clock (the divider issue)

cml_div2's toggle rate is measured with a sine into this buffer, which drives the divider's two
clock pairs and ~20 um of wiring. The first drawing's followers (~0.3 mA through 10 um rppd
pull-downs) gave slow falling edges: its clock at the divider's pins fell to 99 mV (typ) / 53 mV
(slow) peak-to-peak differential at 80 GHz. Redrawn (scratch benches of the divider's CDL plus 3 fF
per clock net first, then the project's own extraction and toggle search; not part of the
project):

| device | first drawing | now | effect |
|---|---|---|---|
| RL1/RL2 | rppd 0.5 x 1.05 um | 1 x 0.5 um | stage-1 loads ~200 ohm |
| RT1 | 0.5 x 11 um | 0.5 x 2.6 um | stage 1 ~0.29 -> ~1.1 mA |
| RL3/RL4 | 1 x 1.55 um | 1 x 1.1 um | stage-2 loads ~350 ohm |
| RS | 0.5 x 2.4 um | 0.5 x 2 um | still drops ~0.7 V |
| RE | 2 x 0.5 um | 3 x 0.5 um | stage-2 tail ~500 -> ~640 uA (same Widlar relation, Nx=4) |
| RF1/RF2 | 0.5 x 10 um | 0.5 x 1.5 um | followers ~0.3 -> ~1.8 mA (typ) |

Clock at the divider's CK/CKB after extraction (peak-to-peak differential, mV): 449 / 374 / 276 at
40 / 60 / 80 GHz typ, 369 / 239 / 158 at slow (first drawing: 265 / 153 / 99 and 144 / 81 / 53).
Stage 1's current gave the most per mW, then stage 2's, then the followers'; stage 2's swing
cannot rise (its on device's Vbc equals it). A ~1 mA stage-2 tail (Nx=8) does not fit beside the
row-3 resistors. The buffer's own power is now ~12.5 mW at typ (~70 % in the followers); it is
outside the divider's efficiency figure (section 8 counts the divider's own power). With the
landed 0.5 mA latches the divider's rate rose only from 43.4 / 31.25 to 44.4 / 33.75 GHz (the
latches set it); with the redrawn latches it is what cml_div2's measured table says.

The headroom of every static state is stated from the design equations (section "Headroom"
above) and read back by the headroom gate; the 1 GHz sine test, the function and the swing gates
pass on the extracted netlist (their figures: `measured.md`). The current density of the
resistors and their paths: next section.

## Current density of the resistor paths

What binds: "SG13G2 Process Specification" (Rev. 1.2), section 2.8 (Rppd: at most 1.2 mA per um of
resistor width) and section 2.15 (Maximum Current Densities, 11 years at 105 C: 0.3 mA per
0.16 x 0.16 um contact, 0.4 mA per Via1..Via4, Metal1 1 mA/um for w > 0.36 um, Metal2..Metal5
2 mA/um for w > 0.3 um). The fast corner (2.75 V, -40 C) carries the largest currents.

What was wrong: RF1/RF2 (0.5 um wide) carried up to 2.17 mA at fast (4.3 mA/um), RT1 1.37 mA
(2.7 mA/um), the conducting stage-1 load 1.37 mA on 1 um; every rppd head reached Metal2 through
one Via1 (up to 5.4 times its rating) and one Cont bar of (w - 0.14) x 0.16 um (0.675 mA on a
0.5 um head); the output drops and the GND bus were 0.3 um of Metal2 at up to 2.8 mA.

### Sizes

Each widened resistor keeps its typ resistance (the kit's model, R = rsh * l / (w + 0.006 um) +
2 * 35 ohm*um / w, rsh 260 / 286 / 234 ohm/sq at typ / slow / fast; lengths to the 5 nm grid).
The contact term does not follow the sheet corner, so a wider resistor of the same typ value is up
to ~1 % higher at slow and ~1 % lower at fast (the temperature coefficient is left out here).

| device | was (w x l, um) | now (w x l, um) | R typ / slow / fast (ohm), was -> now | current at fast (mA) | mA per um |
|---|---|---|---|---|---|
| RF1, RF2 | 0.5 x 1.5 | 2.1 x 7.105 | 910.8 / 987.8 / 833.7 -> 910.5 / 998.2 / 822.8 | 2.202 | 1.049 |
| RT1 | 0.5 x 2.6 | 1.3 x 7.145 | 1476.0 / 1609.6 / 1342.4 -> 1476.3 / 1618.5 / 1334.0 | 1.378 | 1.060 |
| RL1, RL2 | 1 x 0.5 | 1.3 x 0.73 | 199.2 / 212.1 / 186.3 -> 199.2 / 213.7 / 184.6 | 1.377 | 1.060 |
| RS | 0.5 x 2 | 0.8 x 3.35 | 1167.7 / 1270.4 / 1064.9 -> 1168.1 / 1276.2 / 1060.1 | 0.637 | 0.797 |
| RL3, RL4 | 1 x 1.1 | unchanged | | 0.638 | 0.638 |
| RE | 3 x 0.5 | unchanged | | 0.637 | 0.212 |

Currents: the extracted operating point of the gate's op runs (`make headroom-cml_buf` at d86453b),
each resistor through a 0 V source added in a scratch copy of the deck, the larger of the states
A=1 and A=0 (the sign-off's current-density gate, `make density-cml_buf`, now reads the same
currents from the op report's own probes and judges them with the heads' contacts and vias). At typ / slow they are RF 1.745 / 1.386 mA (1.756 / 1.426 before), RT1 1.098 / 0.880
(1.105 / 0.895), RL1/RL2 1.096 / 0.874 (1.103 / 0.889), RS 0.637 / 0.634. RF is 2.1 um wide, not
2.0: at the extracted 2.20 mA, 2.0 um would leave 8 % below the 1.2 mA/um limit; every resistor
now stays at least 11.7 % below it (RF 12.6 %).

### Heads

Every head carries its resistor's whole current out of its Cont bar, through an array of Via1
under a Metal2 plate (`rppd_head` in lodeslice/layout/common.py: the first row on the Cont bar,
more rows towards the body, or away from it where the body is too short for both heads' rows),
and, where that plate goes on up alone, through an array of Via2:

| head | fast current (mA) | Cont bar (mA) | Via1 | Via2 |
|---|---|---|---|---|
| RF1, RF2: Q / QB | 2.20 | 3.68 | 10 (2 x 5) | (plate joins the follower's emitter pad) |
| RF1, RF2: GND | 2.20 | 3.68 | 10 (2 x 5) | RF2: 10 into the GND rail; RF1: on the GND bus |
| RT1: NS1, GND | 1.38 | 2.18 | 6 (2 x 3) | (NS1 strap; GND bus) |
| RL1, RL2: N1B / N1 | 1.38 | 2.18 | 6 (2 x 3) | 4 (2 x 2) into the Metal3 drop |
| RL1, RL2: VCC | 1.38 | 2.18 | 6 (2 x 3) | RL1: 6 into its Metal3 strap; RL2: 4 into the VCC riser |
| RL3, RL4: NQB / NQ, VCC | 0.64 | 1.61 | 2 | 2 |
| RS: NS / NT | 0.64 | 1.24 | 2 | NS: 2; (NT joins QT's collector) |
| RE: NTE / GND | 0.64 | 5.36 | 3 / 4 | (QT's emitter pad; GND bus) |

(Cont rated at 0.3 mA per 0.0256 um2 of Cont on the head; 0.4 mA per via. The counts were checked
on the GDS with a scratch script that follows the chain from each head as the checking gate of this
issue is to judge it: not the project's gate, which was written in parallel.)

### Metal widths on the resistors' paths

Chosen for 2 mA/um on Metal2/Metal3 and 1 mA/um on Metal1 with margin over the current each
carries: QB / Q drops from the followers' emitter pads to the RF heads, and their joins over the
plates, 1.2 um of Metal2 (2.20 mA); GND bus along the bottom 1.2 um of Metal2 and 1.2 um of Metal3
in parallel, into the GND rail (RF1 + RE, 2.84 mA); RF1's GND strap 1.2 um; VCC along the top
1.01 um of Metal2 and of Metal3 in parallel with Via2 arrays between them (both followers and the
left loads, up to 3.6 mA), the followers' collectors on 2.4 um of Metal1 with 8 Via1; stage-1
paths (NS1 risers and strap, N1 / N1B straps and drops, RT1's head hop, the left loads' VCC riser)
0.8 um (1.38 mA); stage 2 (NS, NT, NTE, NQ, NQB) 0.4 um (0.64 mA); the stage-1 collectors leave
their strips on 2 x 2 Via1 under 1.2 um of Metal1, QT's collector on 2 Via1, Q3/Q4's on 2 Via1.

Left as they are: the npn13G2's own terminal metal (the kit cell's 0.24 um Metal1 collector and
base strips: the followers' 1.85 um collector strip at 2.2 mA and the stage-1 strips at 1.4 mA are
above 1 mA/um of Metal1, inside the device cell), the A/AB and VB connections (base currents).

### Floorplan now

Left of the devices, in two columns: under the GND rail RF2 hanging from QB (its GND head straight
up into the rail) with RL2 below it; beside it RT1 standing on the GND bus with RL3 hanging from
NQB above it. Right: under the VCC rail RF1 hanging from Q with RE (3 um wide) below it on the GND
bus; beside it, bottom to top, RL1, RS (its NT head level with QT's collector strip) and RL4
hanging from NQ. RL3 and RL4 sit right under row 1 because NQB and NQ (the followers' bases) are the
buffer's nodes that the divider's toggle rate feels most: with the old netlists of everything
else, +1 fF on each of NQ and NQB lowers the output amplitude at the slow rate limit by 5.6 mV
(+1 fF on each of N1/N1B by 1.4 mV, on each of Q/QB by 1.0 mV; more on NS or NS1 raises it). A
first placement with RL3 at the bottom left (NQB +1.7 fF) cost the divider 0.6 GHz at slow; the
one drawn gives NQ/NQB 0.2 fF less wiring capacitance than before (extracted: 2.10 / 2.06 fF, was 2.30 / 2.28).

### Results (this work tree, `make ... JOBS=3`)

DRC, LVS, extraction: PASS (cml_buf, cml_latch, cml_div2, bias_ref; column DRC and LVS PASS).
Headroom (template rewritten by `python -m lodeslice.design.headroom --write` from the new CDL):
PASS, read back within 0.5 mV; worst Vce 1.152 V (QF2, fast), Vbc 0.257 V (Q1, fast). Function
PASS (64/64 samples typ and slow; 1 GHz sine ratio 0.156 typ, 0.269 slow, at most 0.35); swing PASS
(211.3 / 422.6 mV typ, 218.2 / 436.4 mV slow); measure PASS: delay 7.0 ps typ, 9.03 ps slow (6.84 /
8.82 before), power 12.47 / 9.14 mW (12.53 / 9.34 before). The divider clocked through it
(`make toggle-cml_div2 JOBS=3`): 71.5625 GHz typ, 50.625 GHz slow, 12.02 GHz/mW, as before; the
output amplitude at 50.625 GHz slow is 100.2 mV against the 100 mV floor (102.1 mV before), so the
slow figure now has less room. `measured.md` is the sign-off's table and was not rewritten here.

