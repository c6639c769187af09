module npnt (C, B, E);
  inout C, B, E;
endmodule
