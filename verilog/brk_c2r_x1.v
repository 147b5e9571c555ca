// ============================================================================
// brk_c2r_x1.v   Behavioural model of a Muller C-element
// ============================================================================

`timescale 1ns/1ps
`celldefine

module brk_c2r_x1 (a, b, rn, q);

  input  a, b, rn;
  output q;
  reg    q;
  reg    rise, fall;

  // q powers up as x and holds until rise or fall is asserted. An x on
  // rise or fall makes q x, even where q would hold. The terms
  // are formed inside the block, so that inputs that change in one time
  // step are seen together and no half-applied change is latched.
  always @* begin
    rise = rn & a & b;
    fall = ~rn | (~a & ~b);
    if (rise === 1'b1)
      q = 1'b1;
    else if (fall === 1'b1)
      q = 1'b0;
    else if (rise !== 1'b0 || fall !== 1'b0)
      q = 1'bx;
  end

endmodule

`endcelldefine
