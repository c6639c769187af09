# cml_latch — notes

What the sources fix: the lode-slice specification, section 3 (a central release-1 slice) and
section 2 (headroom: Vce at most `headroom.vce_max_v`, base-collector forward bias at most
`vbc_forward_max_v`, at every corner including the fast corner's +10 % supply).

What was chosen here (inferred, not fixed by any source):
- Series gating in three levels: data pair QD1/QD2 and cross-coupled pair QX1/QX2 on the rppd loads
  RL1/RL2; clock pair QC1/QC2 one Vbe lower; tail QT (Nx=4) over RE, its base on VB from `bias_ref`.
- Swing: the on device's base-collector forward bias equals the single-ended swing, and the slow
  corner raises the swing with the load resistance (the kit's res_wcs section raises rppd's sheet
  resistance from 260 to 286 ohm/sq), so the loads are sized for a swing below 250 mV at typ; the
  measured swing and each device's Vbc are in `measured.md` and reports/column-core.md.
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
