// column: structural model of lode-slice's column array (cells/column/column.cdl): bias_ref (X0)
// under two cml_latch (X1, X2) and a cml_buf (X3), joined by the VCC, GND and VB rails only. The
// port order is the CDL's .SUBCKT order, which the LVS gate checks.
`timescale 1ps/1ps
module column (VCC, VB, GND, X1_D, X1_DB, X1_CK, X1_CKB, X1_Q, X1_QB,
               X2_D, X2_DB, X2_CK, X2_CKB, X2_Q, X2_QB, X3_A, X3_AB, X3_Q, X3_QB);
  inout  VCC, VB, GND;
  input  X1_D, X1_DB, X1_CK, X1_CKB, X2_D, X2_DB, X2_CK, X2_CKB, X3_A, X3_AB;
  output X1_Q, X1_QB, X2_Q, X2_QB, X3_Q, X3_QB;
  bias_ref  X0 (.VCC(VCC), .VB(VB), .GND(GND));
  cml_latch X1 (.D(X1_D), .DB(X1_DB), .CK(X1_CK), .CKB(X1_CKB), .Q(X1_Q), .QB(X1_QB),
                .VB(VB), .VCC(VCC), .GND(GND));
  cml_latch X2 (.D(X2_D), .DB(X2_DB), .CK(X2_CK), .CKB(X2_CKB), .Q(X2_Q), .QB(X2_QB),
                .VB(VB), .VCC(VCC), .GND(GND));
  cml_buf   X3 (.A(X3_A), .AB(X3_AB), .Q(X3_Q), .QB(X3_QB), .VB(VB), .VCC(VCC), .GND(GND));
endmodule
