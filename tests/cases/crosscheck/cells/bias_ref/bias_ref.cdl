* bias_ref: tail-current reference of the lode-slice column (hand-written CDL).
* A Widlar pair split across slices: R1 feeds the diode QD; each slice's tail device,
* whose base is VB and whose emitter resistor is RE (cml_latch), sets its current by
* I_tail * RE = Vbe(QD) - Vbe(tail). The supply and resistor corners enter only through
* the logarithm of QD's current, which cancels most of the thermal voltage's drift
* (cells/bias_ref/notes.md).
* Substrate ties to GND.
.SUBCKT bias_ref VCC VB GND
R1 VCC VB GND rppd w=1u l=12u b=0 m=1
QD VB VB GND GND npn13G2 le=900n we=70n Nx=1 m=1
.ENDS bias_ref
