// ============================================================================
// verilog_mutex_tb.v   Icarus testbench for the mutex model
// ============================================================================

`timescale 1ns/1ps

module verilog_mutex_tb;

  reg     r1, r2;
  wire    g1, g2;
  integer checks = 0;
  integer errors = 0;
  integer both = 0;

  brk_mutex2_x1 dut (.r1(r1), .r2(r2), .g1(g1), .g2(g2));

  // Both grants high at any time
  always @(g1 or g2)
    if (g1 === 1'b1 && g2 === 1'b1)
      both = both + 1;

  task expect_grants(input [1:0] wanted, input [8*24-1:0] what);
    begin
      #1;
      checks = checks + 1;
      if ({g1, g2} !== wanted) begin
        errors = errors + 1;
        $display("FAIL %0s: grants %b%b, expected %b", what, g1, g2, wanted);
      end
    end
  endtask

  initial begin
    // Power-up
    #1;
    checks = checks + 1;
    if ({g1, g2} !== 2'bxx) begin
      errors = errors + 1;
      $display("FAIL power-up: grants %b%b, expected xx", g1, g2);
    end
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle");

    // One request, then the other waits and takes over
    r1 = 1;                  expect_grants(2'b10, "r1 alone");
    r2 = 1;                  expect_grants(2'b10, "r2 waits");
    r1 = 0;                  expect_grants(2'b01, "handover to r2");
    r1 = 1;                  expect_grants(2'b01, "r1 waits");
    r2 = 0;                  expect_grants(2'b10, "handover to r1");
    r1 = 0;                  expect_grants(2'b00, "idle again");

    // Ties in one time step, from one process and from two
    r1 = 1; r2 = 1;          expect_grants(2'b10, "tie, r1 first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle after tie");
    r2 = 1; r1 = 1;          expect_grants(2'b10, "tie, r2 first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle after tie");
    fork r1 = 1; r2 = 1; join expect_grants(2'b10, "forked tie, r1 first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle after fork");
    fork r2 = 1; r1 = 1; join expect_grants(2'b10, "forked tie, r2 first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle after fork");

    // Requests 1 ps apart
    r2 = 1; #0.001 r1 = 1;   expect_grants(2'b01, "r2 1 ps first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle");
    r1 = 1; #0.001 r2 = 1;   expect_grants(2'b10, "r1 1 ps first");
    r1 = 0; r2 = 0;          expect_grants(2'b00, "idle");

    // An unknown request
    r1 = 1'bx;               expect_grants(2'bxx, "r1 unknown");
    r1 = 0;                  expect_grants(2'b00, "idle after unknown");

    $display("checks %0d errors %0d both %0d", checks, errors, both);
    $finish;
  end

endmodule
