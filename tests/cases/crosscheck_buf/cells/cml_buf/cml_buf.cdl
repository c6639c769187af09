* cml_buf: the divider's CML clock buffer on npn13G2 with rppd resistors (hand-written CDL).
* Input A/AB at level 1 (high = VCC, low = VCC - 0.25 V, as the column's input termination to
* VCC delivers). Differential pair Q1/Q2 (bases A/AB) with the rppd loads RL1/RL2 to VCC; its
* collectors NQB/NQ swing I_tail*RL (~215 mV) below VCC. Emitter followers QF1/QF2 (collectors on
* VCC) shift them one Vbe down to level 2, the level of cml_latch's clock pair CK/CKB, and drive
* Q/QB; rppd pull-downs RF1/RF2 to GND bias them (an npn current source under a level-2 node
* would exceed the Vce limit). Q follows A (A high: Q1 on, NQB low, QB low, Q high).
* Tail QT (Nx=4) over RE, base on VB from bias_ref: I_tail*RE = Vbe(QD) - Vbe(QT), ~500 uA, as
* in cml_latch. RS between the pair's common emitter NS and the tail's collector NT drops
* ~I_tail*RS = 0.7 V, so that the tail's Vce stays within the headroom limit although the pair
* sits only one level below the inputs (cells/cml_buf/notes.md has the design equations).
* Substrate ties to GND.
.SUBCKT cml_buf A AB Q QB VB VCC GND
RL1 VCC NQB GND rppd w=1u l=1.45u b=0 m=1
RL2 VCC NQ GND rppd w=1u l=1.45u b=0 m=1
Q1 NQB A NS GND npn13G2 le=900n we=70n Nx=1 m=1
Q2 NQ AB NS GND npn13G2 le=900n we=70n Nx=1 m=1
RS NS NT GND rppd w=0.5u l=2.4u b=0 m=1
QT NT VB NTE GND npn13G2 le=900n we=70n Nx=4 m=1
RE NTE GND GND rppd w=2u l=0.5u b=0 m=1
QF1 VCC NQ Q GND npn13G2 le=900n we=70n Nx=1 m=1
QF2 VCC NQB QB GND npn13G2 le=900n we=70n Nx=1 m=1
RF1 Q GND GND rppd w=0.5u l=10u b=0 m=1
RF2 QB GND GND rppd w=0.5u l=10u b=0 m=1
.ENDS cml_buf
