* column: the column array of the lode-slice specification, section 6 (hand-written CDL).
* bias_ref at the bottom (X0), cml_buf above it (X1), cml_div2 (two slices, X2) above that and
* cml_latch on top (X3), joined by abutment: the VCC and GND rails and the VB track run through the
* five slices. The buffer clocks the divider (its Q/QB on the divider's CK/CKB: the nets CK/CKB,
* inner nets of the array); every other signal pin of a slice is a pin of the array, prefixed with
* its instance name.
.INCLUDE ../bias_ref/bias_ref.cdl
.INCLUDE ../cml_buf/cml_buf.cdl
.INCLUDE ../cml_div2/cml_div2.cdl
.SUBCKT column VCC VB GND X1_A X1_AB X2_Q X2_QB X3_D X3_DB X3_CK X3_CKB X3_Q X3_QB
X0 VCC VB GND bias_ref
X1 X1_A X1_AB CK CKB VB VCC GND cml_buf
X2 CK CKB X2_Q X2_QB VB VCC GND cml_div2
X3 X3_D X3_DB X3_CK X3_CKB X3_Q X3_QB VB VCC GND cml_latch
.ENDS column
