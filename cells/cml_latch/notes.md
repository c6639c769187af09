# cml_latch — notes

What the sources fix: the lode-slice specification, section 3 (a central release-1 slice) and
section 2 (headroom: Vce at most `headroom.vce_max_v`, base-collector forward bias at most
`vbc_forward_max_v`, at every corner including the fast corner's +10 % supply).

What was chosen here (inferred, not fixed by any source):
- Series gating in three levels: data pair QD1/QD2 and cross-coupled pair QX1/QX2 on the rppd loads
  RL1/RL2; clock pair QC1/QC2 one Vbe lower; tail QT (Nx=6) over RE (rppd 4.5 x 0.5 um), its base
  on VB from `bias_ref`: about 950 uA (I_tail * RE = Vbe(QD) - Vbe(QT)), loads rppd 1 x 0.7 um.
- Swing: the on device's base-collector forward bias equals the single-ended swing, and the slow
  corner raises the swing with the load resistance (the kit's res_wcs section raises rppd's sheet
  resistance from 260 to 286 ohm/sq), so the loads are sized for a swing below 250 mV at typ; the
  measured swing and each device's Vbc are in `measured.md` and reports/column-core.md.
- Sized for the divider (cml_div2, two of these latches): the first drawing (tail Nx=4 over a
  2 x 0.5 um RE, ~500 uA, loads 1 x 1.6 um) divided only up to 43.4 GHz at typ and 31.25 GHz at
  slow after extraction (cells/cml_div2/notes.md). A schematic and then extracted search of the
  tail current and the loads (two extracted latches plus 3 fF per inter-latch net, an ideal 0.3 V
  per side sine clock; scratch benches, not part of the project) found the rate rising with the
  tail current until the typ power limit (figures.cml_latch_power_mw_max 2.5 mW: ~0.95 mA at
  2.5 V) and falling below ~237 mV of swing to the 100 mV amplitude floor of the toggle test; a
  300 mV swing breaks the 0.30 V Vbc limit at slow. Chosen: ~0.95 mA (Nx=6 so that the Widlar
  relation needs an RE the generator can draw: rppd no shorter than 0.5 um), ~237 mV at typ.
  QT's ring is 15.55 um wide and sits 4 um right of the slice centre (QT_DX_UM), RE on its left.
  Extraction costs ~21 % of the schematic rate, nearly all of it the capacitance on Q/QB.
- The clock inputs are taken at level 2: the slice that drives them (a buffer with emitter-follower
  outputs) shifts them down one Vbe. The benches drive them through their own emitter followers.
- CML supply 2.5 V (template): every device's Vce and Vbc at typ, slow and fast are stated in the
  template and read back from the extracted operating point (reports/column-core.md, headroom).
- The tail emitter net is named NTE, not NE: ngspice reads `ne` as an operator in expressions.
- Only the ports carry text labels. The inner nets (NA, NB, NT, NTE of the CDL) are unlabelled:
  a label on a label layer makes its net a pin, and the slice's layout pins must equal its CDL
  ports. The extractor numbers the inner nets; the benches pair them with the CDL's by topology.
- What the gates need to know of the cell (its kind, pin roles and levels, its bias cell, the
  stated swing and tail device) is in `cell.yaml` beside this file.

## Headroom

The template's headroom of cml_latch (`template/slice.yaml`, `headroom.cml_latch`: every npn13G2 at
each of the six static states D0/D1 x CK1 and D0/D1 x CK0 x stored Q0/Q1, at typ, slow and fast) is
stated from the design equations in `lodeslice/design/latch.py`, solved with the bench's input
levels and bias in `lodeslice/design/system.py` and `lodeslice/design/bias.py`, and written by
`python -m lodeslice.design.headroom --write` (tests/test_headroom.py checks that the template
equals what they give now). In order: supply VCC = cml_supply_v x cml_scale; tail
Ie(QT) * RE = V(VB) - Vbe(QT) with bias_ref's V(VB) = Vbe(QD) (so I * RE = Vbe(QD) - Vbe(QT));
clock pair, then data and cross-coupled pairs, each common emitter at the voltage where the two
emitter currents add up to the current of the device below; loads V(Q), V(QB) = VCC - RL * (the
collector currents and base currents on them). The pair under the clock device that is off floats
on that device's current (exp(-dV/VT) of the tail: tens of nA at typ): its common emitter sits one
Vbe at that small current below the higher of its bases, which sets the off clock device's Vce
(the worst static Vce, QC1/QC2 off: 1.124 V at fast). Every Vbe is read at the device's own
current and Vce from a single-device ngspice run of the kit's npn13G2 of its Nx at the corner
(`lodeslice/design/devices.py`: Early effect and self-heating included), every rppd from a run of
one resistor of its CDL size. No figure is taken from the cell's own run.

Read back (headroom gate, extracted netlist, every state and corner): within 0.5 mV of the stated
figures. Transient peaks over the function run are shown beside them and not judged (section 2
binds the limits at the static states): the data pair's Vbc reaches 0.304 V at typ and 0.300 V at
slow while it switches (0.237 / 0.249 V static), which the gate prints as past the limit and the
unmet list carries. (Figures of the sizes in the CDL on 2026-12-17, 18:40 UTC.)

## Current density of the load and tail paths

What binds: "SG13G2 Process Specification" (Rev. 1.2), section 2.8 (Rppd: 1.2 mA per um of width)
and section 2.15 (Maximum Current Densities: 0.3 mA per 0.16 x 0.16 um contact, 0.4 mA per
Via1..Via4, 2 mA/um on Metal2..Metal5, 1 mA/um on Metal1). The loads (1 x 0.7 um) carry 0.949 mA
at fast when conducting (0.95 mA/um: within 2.8, not resized), the tail resistor RE (4.5 x 0.5 um)
0.950 mA (0.21 mA/um). Before, each head reached Metal2 through one Via1 (2.4 times its rating)
and the outputs' riser and tracks were 0.3 um (0.6 mA).

Heads now (Cont bar (w - 0.14) x 0.16 um: 1.61 mA on a load head, 8.17 mA on RE's):
- RL1, RL2, top head (QB / Q): 3 Via1 in one row (1.2 mA), the Metal1 landing 1.11 um wide,
  reaching 55 nm past each end of the 1 um head (over the EXTBlock; `rppd_head(..., overhang=True)`),
  3 Via2 above it into a 0.5 um Metal3 riser to the collector track, 3 Via2 into the track.
- RL1, RL2, bottom head (VCC): 3 Via1 and 3 Via2 onto a 0.6 um Metal3 line to the VCC rail (RL1's
  current crosses the slice on it); it replaces the former 0.3 um Metal2 VCC track at the top heads.
- RE: 4 Via1 on each head (1.6 mA); the top head (NTE) on a 0.6 um Metal2 strap to QT's emitter
  pad; the bottom head (GND) on a 0.6 um plate under the GND rail with 4 Via2 (2 x 2) into it.
- Widths: the QB / Q collector tracks and the risers 0.5 um of Metal2 / Metal3 (1.0 mA for 0.95);
  RE's straps 0.6 um.

The loads were turned round (QB / Q on the top head, VCC on the bottom one), so that the riser no
longer runs over the VCC head and track, and it sits 0.25 um towards the centre, off QD1's / QD2's
emitter pads (NA). Why so frugal: the divider's rate at slow is set by the capacitance on the
latches' outputs. With the old netlists of everything else, +0.2 fF on each of cml_div2's four
output nets lowers its output amplitude at 50.625 GHz (slow) by 4.2 mV, against a 2.1 mV margin
over the 100 mV floor. A first drawing with two rows of 2 Via1 / Via2 per head and 0.6 um tracks
and risers added 0.35 fF to each output and brought the slow rate to 49.69 GHz (11.80 GHz/mW). As
drawn now the extracted outputs carry 0.095 / 0.100 fF more than before (Q 3.61 fF, QB 3.47 fF);
the divider toggles to 50.625 GHz at slow again (12.02 GHz/mW), its output amplitude there 100.2 mV
against the 100 mV floor (102.1 mV before; cells/cml_buf/notes.md has the buffer's part). Results of this work tree: DRC, LVS, extraction PASS (cml_latch and cml_div2);
headroom PASS (read back within 0.5 mV); function PASS (64/64 typ and slow); swing PASS (235.8 /
471.8 mV typ, 244.6 / 489.4 mV slow).

Left as they are (not resistor heads, and each would add capacitance on the outputs): the
collector stubs of QD1/QX1/QD2/QX2 (0.24 um Metal1, one Via1 each, up to 0.95 mA) and of QC1/QC2,
the NA / NB / NT emitter tracks (0.3 um Metal2, up to 0.95 mA), the tail collector stubs.
