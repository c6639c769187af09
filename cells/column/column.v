// column: structural model of lode-slice's column array (cells/column/column.cdl): bias_ref (X0),
// cml_buf (X1) clocking cml_div2 (X2) through the inner nets CK/CKB, and cml_latch (X3), joined by
// the VCC, GND and VB rails. The port order is the CDL's .SUBCKT order, which the LVS gate checks.
`timescale 1ps/1ps
module column (VCC, VB, GND, X1_A, X1_AB, X2_Q, X2_QB, X3_D, X3_DB, X3_CK, X3_CKB, X3_Q, X3_QB);
  inout  VCC, VB, GND;
  input  X1_A, X1_AB, X3_D, X3_DB, X3_CK, X3_CKB;
  output X2_Q, X2_QB, X3_Q, X3_QB;
  wire   CK, CKB;
  bias_ref  X0 (.VCC(VCC), .VB(VB), .GND(GND));
  cml_buf   X1 (.A(X1_A), .AB(X1_AB), .Q(CK), .QB(CKB), .VB(VB), .VCC(VCC), .GND(GND));
  cml_div2  X2 (.CK(CK), .CKB(CKB), .Q(X2_Q), .QB(X2_QB), .VB(VB), .VCC(VCC), .GND(GND));
  cml_latch X3 (.D(X3_D), .DB(X3_DB), .CK(X3_CK), .CKB(X3_CKB), .Q(X3_Q), .QB(X3_QB),
                .VB(VB), .VCC(VCC), .GND(GND));
endmodule
