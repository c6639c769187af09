// capture_ff: behavioural model of lode-slice's negative-edge capture flip-flop
// (cells/capture_ff/capture_ff.cdl). Q takes D at each falling edge of CLK and holds otherwise.
// VDD and VSS are the supply pins; they carry no logic.
`timescale 1ps/1ps
module capture_ff (Q, D, CLK, VDD, VSS);
  output Q;
  input  D, CLK;
  inout  VDD, VSS;
  reg state;
  initial state = 1'bx;
  always @(negedge CLK) state <= D;
  assign Q = state;
endmodule
