// row_between_taps: structural model of capture_ff's DRC, LVS and extraction case
// (cells/capture_ff/row_between_taps.cdl): capture_ff between two tap_row. The port order is the
// CDL's .SUBCKT order, which the LVS gate checks.
`timescale 1ps/1ps
module row_between_taps (Q, D, CLK, VDD, VSS);
  output Q;
  input  D, CLK;
  inout  VDD, VSS;
  tap_row    XT0 (.VDD(VDD), .VSS(VSS));
  capture_ff XF  (.Q(Q), .D(D), .CLK(CLK), .VDD(VDD), .VSS(VSS));
  tap_row    XT1 (.VDD(VDD), .VSS(VSS));
endmodule
