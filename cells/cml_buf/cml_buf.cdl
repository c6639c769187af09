* cml_buf: the divider's CML clock buffer on npn13G2 with rppd resistors (hand-written CDL).
* Two gain stages and emitter followers; Q follows A (A high: Q1 on, N1B low, Q4 off, NQ high).
* Stage 1: differential pair Q1/Q2, bases A/AB at level 1 (high = VCC, low = VCC - 0.25 V, as
*   the column's input termination to VCC delivers), loads RL1/RL2 to VCC, resistor tail RT1
*   from the common emitter NS1 to GND (no npn under NS1: a tail device there would see
*   VCC - Vbe, past the Vce limit): I1 = (VCC - Vbe)/RT1 ~1.1 mA. Its outputs N1/N1B swing
*   ~0.22 V below VCC (level 1) on ~200 ohm loads.
* Stage 2: differential pair Q3/Q4 (bases N1/N1B), loads RL3/RL4 to VCC; tail QT (Nx=4) over
*   RE (w=3u, wider than cml_latch's), base on VB from bias_ref: I_tail*RE = Vbe(QD) - Vbe(QT),
*   ~640 uA; loads ~350 ohm (swing ~0.23 V).
*   RS between the pair's common emitter NS and the tail's collector NT drops ~0.7 V, so that
*   the tail's Vce stays within the headroom limit. The second stage squares the edges of a
*   slow input (a sine) that one stage alone would pass with ~1/3 of its transition time.
* Emitter followers QF1/QF2 (collectors on VCC) shift NQ/NQB one Vbe down to level 2, the level
*   of cml_latch's clock pair CK/CKB, and drive Q/QB; rppd pull-downs RF1/RF2 to GND bias them
*   (an npn current source under a level-2 node would exceed the Vce limit); RF = ~0.9 kohm,
*   ~1.8 mA per follower at typ, so that Q/QB fall fast into the divider's clock bases.
* Widths: RF1/RF2, RT1, RL1/RL2 and RS are wide enough for the rppd current density of the
*   "SG13G2 Process Specification" (section 2.8: at most 1.2 mA per um of width) at the fast
*   corner, each long enough to keep its typ resistance (cells/cml_buf/notes.md).
* Design equations and numbers: cells/cml_buf/notes.md. Substrate ties to GND.
.SUBCKT cml_buf A AB Q QB VB VCC GND
RL1 VCC N1B GND rppd w=1.3u l=0.73u b=0 m=1
RL2 VCC N1 GND rppd w=1.3u l=0.73u b=0 m=1
Q1 N1B A NS1 GND npn13G2 le=900n we=70n Nx=1 m=1
Q2 N1 AB NS1 GND npn13G2 le=900n we=70n Nx=1 m=1
RT1 NS1 GND GND rppd w=1.3u l=7.145u b=0 m=1
RL3 VCC NQB GND rppd w=1u l=1.1u b=0 m=1
RL4 VCC NQ GND rppd w=1u l=1.1u b=0 m=1
Q3 NQB N1 NS GND npn13G2 le=900n we=70n Nx=1 m=1
Q4 NQ N1B NS GND npn13G2 le=900n we=70n Nx=1 m=1
RS NS NT GND rppd w=0.8u l=3.35u b=0 m=1
QT NT VB NTE GND npn13G2 le=900n we=70n Nx=4 m=1
RE NTE GND GND rppd w=3u l=0.5u b=0 m=1
QF1 VCC NQ Q GND npn13G2 le=900n we=70n Nx=1 m=1
QF2 VCC NQB QB GND npn13G2 le=900n we=70n Nx=1 m=1
RF1 Q GND GND rppd w=2.1u l=7.105u b=0 m=1
RF2 QB GND GND rppd w=2.1u l=7.105u b=0 m=1
.ENDS cml_buf
