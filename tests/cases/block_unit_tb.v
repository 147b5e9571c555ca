// ============================================================================
// block_unit_tb.v   Delay of one wrapped C-element
// ============================================================================

`timescale 1ns/1ps

module unit_tb;

  reg  a, b;
  wire q;
  real start;

  brk_c2_x1 dut (.a(a), .b(b), .q(q));

  initial begin
    a = 1'b0;
    b = 1'b0;
    #1 a = 1'b1;
    #1 b = 1'b1;
    start = $realtime;
    @(posedge q);
    $display("q rose %0.3f ns after b", $realtime - start);
    $finish;
  end

endmodule
