# cml_latch — notes

What the sources fix: the lode-slice specification, section 3 (a central release-1 slice) and
section 2 (headroom: Vce at most `headroom.vce_max_v`, base-collector forward bias at most
`vbc_forward_max_v`, at every corner including the fast corner's +10 % supply).

What was chosen here (inferred, not fixed by any source):
- Series gating in three levels: data pair QD1/QD2 and cross-coupled pair QX1/QX2 on the rppd loads
  RL1/RL2; clock pair QC1/QC2 one Vbe lower; tail QT (Nx=4) over RE, its base on VB from `bias_ref`.
- Swing about 240 mV single-ended at typ: the on device's base-collector forward bias equals the
  swing, and the slow corner raises the swing with the load resistance (rppd +11 %), so 250 mV at typ
  would leave only a few mV of margin to 0.30 V at slow.
- The clock inputs are taken at level 2: the slice that drives them (a buffer with emitter-follower
  outputs) shifts them down one Vbe. The benches drive them through their own emitter followers.
- CML supply 2.5 V (template): the tail's Vce stays near 0.7–0.9 V and its base-collector junction
  near zero at every corner; the off clock device sees the largest Vce, about 1.1 V at fast.
- The tail emitter net is named NTE, not NE: ngspice reads `ne` as an operator in expressions.
