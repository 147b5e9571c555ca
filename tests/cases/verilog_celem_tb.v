// ============================================================================
// verilog_celem_tb.v   Icarus testbench for the C-element models
// ============================================================================

`timescale 1ns/1ps

module verilog_celem_tb;

  reg        a, b, c, d, rn, sn;
  wire [5:0] q;
  integer    checks = 0;
  integer    errors = 0;

  // Devices under test
  brk_c2_x1   c2   (.a(a), .b(b), .q(q[5]));
  brk_c2a_x1  c2a  (.a(a), .b(b), .q(q[4]));
  brk_c2r_x1  c2r  (.a(a), .b(b), .rn(rn), .q(q[3]));
  brk_c2s_x1  c2s  (.a(a), .b(b), .sn(sn), .q(q[2]));
  brk_c3_x1   c3   (.a(a), .b(b), .c(c), .q(q[1]));
  brk_c4rs_x1 c4rs (.a(a), .b(b), .c(c), .d(d), .rn(rn), .sn(sn), .q(q[0]));

  // Apply {a, b, c, d, rn, sn}, then compare every q
  task step(input [5:0] levels, input [5:0] wanted);
    begin
      {a, b, c, d, rn, sn} = levels;
      #1;
      if (q !== wanted) begin
        errors = errors + 1;
        $display("FAIL step %0d: inputs %b give q %b, expected %b",
                 checks, levels, q, wanted);
      end
      checks = checks + 1;
    end
  endtask

  // Columns of q: c2 c2a c2r c2s c3 c4rs. Cell c2a has plus input b, and
  // c4rs has plus input d with both reset and set.
  initial begin
    // Power-up and first rise
    step(6'bxxxxxx, 6'bxxxxxx);
    step(6'b100011, 6'bxxxxxx);
    step(6'b110011, 6'b1111xx);
    step(6'b111011, 6'b11111x);
    step(6'b111111, 6'b111111);

    // Fall, with plus inputs left high
    step(6'b011111, 6'b101111);
    step(6'b001111, 6'b000011);
    step(6'b000111, 6'b000000);

    // Hold both ways
    step(6'b100111, 6'b000000);
    step(6'b110111, 6'b111100);
    step(6'b100111, 6'b111100);

    // Reset held against the inputs, then released
    step(6'b100101, 6'b110100);
    step(6'b110101, 6'b110100);
    step(6'b110111, 6'b111100);
    step(6'b000111, 6'b000000);

    // Set, then reset and set together
    step(6'b000110, 6'b000101);
    step(6'b000111, 6'b000000);
    step(6'b000100, 6'b00010x);
    step(6'b000110, 6'b000101);
    step(6'b000111, 6'b000000);

    // Unknown input
    step(6'b010111, 6'b000000);
    step(6'bx10111, 6'bxxxx00);
    step(6'b110111, 6'b111100);
    step(6'bx10111, 6'bxxxx00);
    step(6'b010111, 6'bx0xx00);
    step(6'b000111, 6'b000000);

    $display("verilog_celem_tb: %0d checks, %0d errors", checks, errors);
    $finish;
  end

endmodule
