// cml_div2: behavioural model of lode-slice's CML divide-by-2 (cells/cml_div2/cml_div2.cdl):
// a master-slave pair of cml_latch. The function gate (lodeslice/gates/function.py) compares the
// extracted netlist with this model on the same clock, from the first output edge on (the state
// at power-up is unknown, as in the circuit).
//
// Differential pins: a pair reads 1 when its true pin is high and its complement low, 0 the other
// way round; equal pins (or x/z) read x.
// Q changes state at every rising edge of the clock pair (CK goes above CKB) and holds otherwise.
// VB, VCC and GND are the bias and supply pins; they carry no logic.
`timescale 1ps/1ps
module cml_div2 (CK, CKB, Q, QB, VB, VCC, GND);
  input  CK, CKB;
  output Q, QB;
  inout  VB, VCC, GND;
  reg state;
  wire ck = (CK === 1'b1 && CKB === 1'b0) ? 1'b1 : (CK === 1'b0 && CKB === 1'b1) ? 1'b0 : 1'bx;
  initial state = 1'bx;
  always @(posedge ck) state <= ~state;
  assign Q  = state;
  assign QB = ~state;
endmodule
