// ============================================================================
// ports_short.v   brk_c2_x1 with q left out of its header
// ============================================================================

`timescale 1ns/1ps

module brk_c2_x1 (a, b);

  input  a, b;
  output q;
  reg    q;
endmodule

