// tap_row: substrate and well ties for lode-slice's tapless row cells (cells/tap_row/tap_row.cdl).
// No logic: VDD and VSS only.
`timescale 1ps/1ps
module tap_row (VDD, VSS);
  inout VDD, VSS;
endmodule
