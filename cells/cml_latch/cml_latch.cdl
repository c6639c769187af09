* cml_latch: series-gated CML D latch on npn13G2 with rppd loads (hand-written CDL).
* Level 1 (data levels): QD1/QD2 data pair and QX1/QX2 cross-coupled pair, collectors on the
* rppd loads RL1/RL2. Level 2 (one Vbe below): QC1/QC2 clock pair. Level 3: tail QT over RE,
* base on VB from bias_ref. Transparent while CK is above CKB; holds while it is below.
* CK/CKB are taken at level 2 (the driving slice shifts them down by one Vbe).
* Substrate ties to GND.
.SUBCKT cml_latch D DB CK CKB Q QB VB VCC GND
RL1 VCC QB GND rppd w=1u l=0.7u b=0 m=1
RL2 VCC Q GND rppd w=1u l=0.7u b=0 m=1
QD1 QB D NA GND npn13G2 le=900n we=70n Nx=1 m=1
QD2 Q DB NA GND npn13G2 le=900n we=70n Nx=1 m=1
QX1 QB Q NB GND npn13G2 le=900n we=70n Nx=1 m=1
QX2 Q QB NB GND npn13G2 le=900n we=70n Nx=1 m=1
QC1 NA CK NT GND npn13G2 le=900n we=70n Nx=1 m=1
QC2 NB CKB NT GND npn13G2 le=900n we=70n Nx=1 m=1
QT NT VB NTE GND npn13G2 le=900n we=70n Nx=6 m=1
RE NTE GND GND rppd w=4.5u l=0.5u b=0 m=1
.ENDS cml_latch
