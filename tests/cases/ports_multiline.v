// ============================================================================
// ports_multiline.v   brk_c2_x1 with a header over several lines
// ============================================================================

`timescale 1ns/1ps

module brk_c2_x1 (
    a,    // first input
    b,    /* second input */
    q
);

  input  a, b;
  output q;
  reg    q;
endmodule

