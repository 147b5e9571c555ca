// ============================================================================
// brk_mutex2_x1.v   Behavioural model from the cell's statetable
// ============================================================================

`timescale 1ns/1ps
`celldefine

module brk_mutex2_x1 (r1, r2, g1, g2);

  input  r1, r2;
  output g1, g2;
  reg    IG1, IG2;

  assign g1 = IG1;
  assign g2 = IG2;

  // The nodes power up as x. Inputs that one process changes in one
  // time step reach the block together, because the block runs only
  // once that process waits.
  always @* begin
    if (r1 === 1'b0 && r2 === 1'b0) begin
      IG1 = 1'b0;
      IG2 = 1'b0;
    end else if (r1 === 1'b1 && r2 === 1'b0) begin
      IG1 = 1'b1;
      IG2 = 1'b0;
    end else if (r1 === 1'b0 && r2 === 1'b1) begin
      IG1 = 1'b0;
      IG2 = 1'b1;
    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b0 && IG2 === 1'b0) begin
      IG1 = 1'b1;
      IG2 = 1'b0;
    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b1 && IG2 === 1'b0) begin
    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b0 && IG2 === 1'b1) begin
    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b1 && IG2 === 1'b1) begin
      IG1 = 1'bx;
      IG2 = 1'bx;
    end else begin
      IG1 = 1'bx;
      IG2 = 1'bx;
    end
  end

endmodule

`endcelldefine
