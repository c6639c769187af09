// bias_ref: Verilog model of lode-slice's tail-current reference (cells/bias_ref/bias_ref.cdl).
// A cell without logic (lode-slice specification, section 6): its model only declares the pins;
// its check is the stated DC test (lodeslice/gates/dcbias.py, cells/bias_ref/stated.yaml).
`timescale 1ps/1ps
module bias_ref (VCC, VB, GND);
  inout VCC, VB, GND;
endmodule
