// ============================================================================
// ports_ansi.v   brk_c2_x1 with its directions in the header
// ============================================================================

`timescale 1ns/1ps

module brk_c2_x1 (input a, input b, output reg q);

endmodule

