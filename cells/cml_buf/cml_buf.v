// cml_buf: behavioural model of lode-slice's CML clock buffer (cells/cml_buf/cml_buf.cdl).
// The function gate (lodeslice/gates/function.py) compares the extracted netlist with this model,
// bit by bit, on the same stimulus.
//
// Differential pins: a pair reads 1 when its true pin is high and its complement low, 0 the other
// way round; equal pins (or x/z) read x.
// Q follows A (the outputs sit one Vbe lower, at the level of cml_latch's clock pair); QB = ~Q.
// VB, VCC and GND are the bias and supply pins; they carry no logic.
`timescale 1ps/1ps
module cml_buf (A, AB, Q, QB, VB, VCC, GND);
  input  A, AB;
  output Q, QB;
  inout  VB, VCC, GND;
  wire a_ok = (A === 1'b1 && AB === 1'b0) || (A === 1'b0 && AB === 1'b1);
  wire state = a_ok ? A : 1'bx;
  assign Q  = state;
  assign QB = ~state;
endmodule
