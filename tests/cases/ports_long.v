// ============================================================================
// ports_long.v   brk_c2_x1 with an extra port c in its header
// ============================================================================

`timescale 1ns/1ps

module brk_c2_x1 (a, b, c, q);

  input  a, b, c;
  output q;
  reg    q;
endmodule

