# bias_ref — notes

What the sources fix: the lode-slice specification, section 3, names `bias_ref` as the column's
tail current reference with rppd; section 2 fixes its headroom limits; section 8 fixes the spread of
the tail current over typ, slow and fast (`bias_ref_spread_pct_max`).

What was chosen here (inferred, not fixed by any source):
- Topology: one half of a Widlar source. R1 (rppd) feeds the diode-connected npn13G2 QD; every tail
  device of the column (QT of `cml_latch`, Nx=6, emitter resistor RE; QT of `cml_buf`, Nx=4) is the
  other half, with its base on VB. Then I_tail * RE = Vbe(QD) - Vbe(QT) = VT ln(Nx I_QD / I_tail):
  ~950 uA in cml_latch (RE 4.5 x 0.5 um; the stated value of the DC test, whose probe it is), ~640 uA
  in cml_buf's second stage (RE 3 x 0.5 um). RE and R1 are both rppd, and
  the supply and resistor corners reach the tail current only through the logarithm of QD's current,
  which offsets most of the thermal voltage's rise with temperature.
- A ground offset between bias_ref and a tail shifts that tail's current by offset / RE (about 1 %
  per 0.5 mV): GND is a wide rail through the column.
- Measured figures (tail current per corner, its spread, power) are in `measured.md` and in
  reports/column-core.md, each with the run that made it; the gates judge the extracted netlist only.

## Headroom

bias_ref's one npn13G2, the diode QD, is stated in the template (`headroom.bias_ref`) at each of its
probe's (cml_latch's) six static states and every corner, from `lodeslice/design/bias.py`:
V(VB) solves Ie(QD at Vbe = Vce = V(VB)) = (VCC - V(VB)) / R1 - the tails' base currents; its Vce is
V(VB) and its Vbc is 0 by construction. The Vbe comes from a single-device run of the kit's
npn13G2 (`lodeslice/design/devices.py`), R1 from a run of one rppd of its size; the figures are
written by `python -m lodeslice.design.headroom --write`. Read back in the probe's bench: within
0.3 mV. Its transient peaks are read from the probe's function run.

## Current density of R1's path

"SG13G2 Process Specification" (Rev. 1.2), sections 2.8 and 2.15: R1 (1 x 12 um) carries
0.656 mA at fast (extracted operating point; 0.66 mA per um of width, within 1.2). Each of its
heads now has 4 Via1 (2 x 2, 1.6 mA; the Cont bar of a 1 um head carries 1.61 mA) under a Metal2
plate: the top head (VCC) on a 0.7 um Metal2 strap to the VCC rail with 2 Via2 into it (0.8 mA),
the bottom head (VB) on a 0.7 um strap to the VB spine, which is 0.4 um wide up to QD's collector;
QD's collector takes R1's current on 0.8 um of Metal1 and 2 Via1, its emitter leaves on a 0.8 um
Metal2 strap to the substrate tie's column under the GND rail. Before, each head had one Via1 and
the path was 0.3 um of Metal2. DRC, LVS, extraction and headroom PASS on this work tree.
