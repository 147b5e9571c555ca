// ============================================================================
// ports_noheader.v   brk_c2_x1 declarations without a module header
// ============================================================================

`timescale 1ns/1ps

  input  a, b;
  output q;
  reg    q;

endmodule

