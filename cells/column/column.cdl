* column: the column array of the lode-slice specification, section 6 (hand-written CDL).
* bias_ref at the bottom (X0), cml_latch above it (X1), a second cml_latch mirrored in y above that
* (X2) and cml_buf on top (X3), joined by abutment only: the VCC and GND rails and the VB track run
* through the four slices. The logic slices' signal pins are the array's pins, prefixed with their
* instance name.
.INCLUDE ../bias_ref/bias_ref.cdl
.INCLUDE ../cml_latch/cml_latch.cdl
.INCLUDE ../cml_buf/cml_buf.cdl
.SUBCKT column VCC VB GND X1_D X1_DB X1_CK X1_CKB X1_Q X1_QB X2_D X2_DB X2_CK X2_CKB X2_Q X2_QB
+ X3_A X3_AB X3_Q X3_QB
X0 VCC VB GND bias_ref
X1 X1_D X1_DB X1_CK X1_CKB X1_Q X1_QB VB VCC GND cml_latch
X2 X2_D X2_DB X2_CK X2_CKB X2_Q X2_QB VB VCC GND cml_latch
X3 X3_A X3_AB X3_Q X3_QB VB VCC GND cml_buf
.ENDS column
