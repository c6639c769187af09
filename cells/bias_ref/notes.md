# bias_ref — notes

What the sources fix: the lode-slice specification, section 3, names `bias_ref` as the column's
tail current reference with rppd; section 2 fixes its headroom limits; section 8 fixes the spread of
the tail current over typ, slow and fast (`bias_ref_spread_pct_max`).

What was chosen here (inferred, not fixed by any source):
- Topology: one half of a Widlar source. R1 (rppd) feeds the diode-connected npn13G2 QD; every tail
  device of the column (QT of `cml_latch`, Nx=4, emitter resistor RE) is the other half, with its base
  on VB. Then I_tail * RE = Vbe(QD) - Vbe(QT) = VT ln(4 I_QD / I_tail). RE and R1 are both rppd, and
  the supply and resistor corners reach the tail current only through the logarithm of QD's current,
  which offsets most of the thermal voltage's rise with temperature.
- A ground offset between bias_ref and a tail shifts that tail's current by offset / RE (about 1 %
  per 0.5 mV): GND is a wide rail through the column.
- Measured figures (tail current per corner, its spread, power) are in `measured.md` and in
  reports/column-core.md, each with the run that made it; the gates judge the extracted netlist only.
