// cml_latch: behavioural model of lode-slice's series-gated CML D latch
// (cells/cml_latch/cml_latch.cdl). The function gate (lodeslice/gates/function.py) compares the
// extracted netlist with this model, bit by bit, on the same stimulus.
//
// Differential pins: a pair reads 1 when its true pin is high and its complement low, 0 the other
// way round; equal pins (or x/z) read x.
// Transparent (Q follows D) while CK is above CKB; holds while CK is below CKB.
// VB, VCC and GND are the bias and supply pins; they carry no logic.
`timescale 1ps/1ps
module cml_latch (D, DB, CK, CKB, Q, QB, VB, VCC, GND);
  input  D, DB, CK, CKB;
  output Q, QB;
  inout  VB, VCC, GND;
  reg state;
  wire d_ok  = (D === 1'b1 && DB === 1'b0) || (D === 1'b0 && DB === 1'b1);
  wire ck_on = (CK === 1'b1 && CKB === 1'b0);
  wire ck_off = (CK === 1'b0 && CKB === 1'b1);
  initial state = 1'bx;
  always @* begin
    if (ck_on)
      state = d_ok ? D : 1'bx;       // transparent
    else if (!ck_off)
      state = 1'bx;                  // clock pair undefined: state unknown
    // ck_off: hold
  end
  assign Q  = state;
  assign QB = ~state;
endmodule
