// ============================================================================
// ports_reordered.v   brk_c2_x1 with its header ports reordered
// ============================================================================

`timescale 1ns/1ps

module brk_c2_x1 (q, b, a);

  input  a, b;
  output q;
  reg    q;
endmodule

