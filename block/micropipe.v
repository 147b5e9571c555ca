// ============================================================================
// micropipe.v   Four-stage micropipeline with two clients through the mutex
// ============================================================================

module micropipe (rn, req1, d1, ack1, req2, d2, ack2, rout, q, ain);

  input        rn;
  input        req1, req2;
  input  [3:0] d1, d2;
  output       ack1, ack2;
  output       rout;
  output [3:0] q;
  input        ain;

  wire         rst;
  wire         r1, r2, g1, g2;
  wire         mrn, mr;
  wire   [3:0] s0, s1, s2, s3;
  wire         rq1, rq2, rq3, rq4;
  wire         an1, an2, an3, an4;
  wire         c1, c2, c3;
  wire         lt1, lt2, lt3, lt4;

  // --------------------------------------------------------------------------
  // Arbitration and merge
  // --------------------------------------------------------------------------

  // A request is held by its own acknowledge, so that the other grant can
  // rise only once stage 1 has returned to zero
  sg13g2_or2_1   u_r1   (.A(req1), .B(ack1), .X(r1));
  sg13g2_or2_1   u_r2   (.A(req2), .B(ack2), .X(r2));

  brk_mutex2_x1  u_mutex (.r1(r1), .r2(r2), .g1(g1), .g2(g2));

  sg13g2_a22oi_1 u_mrg  (.A1(g1), .A2(req1), .B1(g2), .B2(req2), .Y(mrn));
  sg13g2_inv_1   u_mrgi (.A(mrn), .Y(mr));

  sg13g2_mux2_1  u_dm0  (.A0(d2[0]), .A1(d1[0]), .S(g1), .X(s0[0]));
  sg13g2_mux2_1  u_dm1  (.A0(d2[1]), .A1(d1[1]), .S(g1), .X(s0[1]));
  sg13g2_mux2_1  u_dm2  (.A0(d2[2]), .A1(d1[2]), .S(g1), .X(s0[2]));
  sg13g2_mux2_1  u_dm3  (.A0(d2[3]), .A1(d1[3]), .S(g1), .X(s0[3]));

  // Acknowledge rises with the grant and stage 1 full, and falls with stage 1
  brk_c2a_x1     u_ack1 (.a(c1), .b(g1), .q(ack1));
  brk_c2a_x1     u_ack2 (.a(c1), .b(g2), .q(ack2));

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  // Stages 2 and 4 reset through their inputs: the stage before is held
  // empty by rn, and a high rst holds the inverted acknowledge low
  sg13g2_inv_1   u_rst  (.A(rn), .Y(rst));

  // --------------------------------------------------------------------------
  // Stage 1
  // --------------------------------------------------------------------------

  sg13g2_dlygate4sd3_1 u_dly1 (.A(mr), .X(rq1));
  sg13g2_inv_1   u_an1  (.A(c2), .Y(an1));
  brk_c2r_x1     u_ctl1 (.a(rq1), .b(an1), .rn(rn), .q(c1));
  sg13g2_inv_1   u_lt1  (.A(c1), .Y(lt1));

  sg13g2_dlhq_1  u_l1_0 (.D(s0[0]), .GATE(lt1), .Q(s1[0]));
  sg13g2_dlhq_1  u_l1_1 (.D(s0[1]), .GATE(lt1), .Q(s1[1]));
  sg13g2_dlhq_1  u_l1_2 (.D(s0[2]), .GATE(lt1), .Q(s1[2]));
  sg13g2_dlhq_1  u_l1_3 (.D(s0[3]), .GATE(lt1), .Q(s1[3]));

  // --------------------------------------------------------------------------
  // Stage 2
  // --------------------------------------------------------------------------

  sg13g2_dlygate4sd3_1 u_dly2 (.A(c1), .X(rq2));
  sg13g2_nor2_1  u_an2  (.A(c3), .B(rst), .Y(an2));
  brk_c2_x1      u_ctl2 (.a(rq2), .b(an2), .q(c2));
  sg13g2_inv_1   u_lt2  (.A(c2), .Y(lt2));

  sg13g2_dlhq_1  u_l2_0 (.D(s1[0]), .GATE(lt2), .Q(s2[0]));
  sg13g2_dlhq_1  u_l2_1 (.D(s1[1]), .GATE(lt2), .Q(s2[1]));
  sg13g2_dlhq_1  u_l2_2 (.D(s1[2]), .GATE(lt2), .Q(s2[2]));
  sg13g2_dlhq_1  u_l2_3 (.D(s1[3]), .GATE(lt2), .Q(s2[3]));

  // --------------------------------------------------------------------------
  // Stage 3
  // --------------------------------------------------------------------------

  sg13g2_dlygate4sd3_1 u_dly3 (.A(c2), .X(rq3));
  sg13g2_inv_1   u_an3  (.A(rout), .Y(an3));
  brk_c2r_x1     u_ctl3 (.a(rq3), .b(an3), .rn(rn), .q(c3));
  sg13g2_inv_1   u_lt3  (.A(c3), .Y(lt3));

  sg13g2_dlhq_1  u_l3_0 (.D(s2[0]), .GATE(lt3), .Q(s3[0]));
  sg13g2_dlhq_1  u_l3_1 (.D(s2[1]), .GATE(lt3), .Q(s3[1]));
  sg13g2_dlhq_1  u_l3_2 (.D(s2[2]), .GATE(lt3), .Q(s3[2]));
  sg13g2_dlhq_1  u_l3_3 (.D(s2[3]), .GATE(lt3), .Q(s3[3]));

  // --------------------------------------------------------------------------
  // Stage 4
  // --------------------------------------------------------------------------

  sg13g2_dlygate4sd3_1 u_dly4 (.A(c3), .X(rq4));
  sg13g2_nor2_1  u_an4  (.A(ain), .B(rst), .Y(an4));
  brk_c2_x1      u_ctl4 (.a(rq4), .b(an4), .q(rout));
  sg13g2_inv_1   u_lt4  (.A(rout), .Y(lt4));

  sg13g2_dlhq_1  u_l4_0 (.D(s3[0]), .GATE(lt4), .Q(q[0]));
  sg13g2_dlhq_1  u_l4_1 (.D(s3[1]), .GATE(lt4), .Q(q[1]));
  sg13g2_dlhq_1  u_l4_2 (.D(s3[2]), .GATE(lt4), .Q(q[2]));
  sg13g2_dlhq_1  u_l4_3 (.D(s3[3]), .GATE(lt4), .Q(q[3]));

endmodule
