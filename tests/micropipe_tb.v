// ============================================================================
// micropipe_tb.v   Two clients and a consumer around the micropipeline
// ============================================================================

`timescale 1ns/1ps

module micropipe_tb;

  // Rounds of one token from each client
  parameter integer ROUNDS = 64;
  parameter integer SEED   = 7;

  reg        rn, req1, req2, ain;
  reg  [3:0] d1, d2;
  wire       ack1, ack2, rout;
  wire [3:0] q;

  micropipe dut (.rn(rn), .req1(req1), .d1(d1), .ack1(ack1),
                 .req2(req2), .d2(d2), .ack2(ack2),
                 .rout(rout), .q(q), .ain(ain));

  integer errors   = 0;
  integer sent1    = 0, sent2  = 0;
  integer got1     = 0, got2   = 0;
  integer ties     = 0, tie_g1 = 0, tie_g2 = 0;
  integer overlaps = 0;
  integer state    = SEED;

  initial $timeformat(-9, 3, " ns", 10);

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  // Grants at the mutex pins, whatever the routed net names are
  wire g1 = dut.u_mutex.g1;
  wire g2 = dut.u_mutex.g2;

  always @(g1 or g2)
    if (g1 === 1'b1 && g2 === 1'b1) begin
      overlaps = overlaps + 1;
      $display("FAIL %t: g1 and g2 high together", $realtime);
    end

  function integer draw;
    input integer range;
    begin
      state = (state * 1103515245 + 12345) & 32'h7fffffff;
      draw = (state >> 8) % range;
    end
  endfunction

  task report;
    begin
      $display("tokens %0d %0d ties %0d to_g1 %0d to_g2 %0d overlaps %0d errors %0d",
               got1, got2, ties, tie_g1, tie_g2, overlaps, errors);
      if (errors == 0 && overlaps == 0)
        $display("PASS");
      else
        $display("FAIL");
      $finish;
    end
  endtask

  // --------------------------------------------------------------------------
  // Consumer: each client's tokens must arrive once and in order
  // --------------------------------------------------------------------------

  reg [2:0] expect1 = 0, expect2 = 0;

  initial begin
    ain = 1'b0;
    forever begin
      @(posedge rout);
      #0.1;
      if (q[3] === 1'b0 && q[2:0] === expect1) begin
        got1 = got1 + 1;
        expect1 = expect1 + 1;
      end else if (q[3] === 1'b1 && q[2:0] === expect2) begin
        got2 = got2 + 1;
        expect2 = expect2 + 1;
      end else begin
        errors = errors + 1;
        $display("FAIL %t: token %b out of order, %0d next from client 1 and %0d from client 2",
                 $realtime, q, expect1, expect2);
      end
      #(0.5 + draw(40) * 0.1) ain = 1'b1;
      @(negedge rout);
      #(0.5 + draw(20) * 0.1) ain = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Clients: four-phase, data set up before the request
  // --------------------------------------------------------------------------

  task send1;
    begin
      wait (ack1 === 1'b0);
      d1 = {1'b0, sent1[2:0]};
      #0.2 req1 = 1'b1;
      wait (ack1 === 1'b1);
      sent1 = sent1 + 1;
      #0.3 req1 = 1'b0;
      wait (ack1 === 1'b0);
    end
  endtask

  task send2;
    begin
      wait (ack2 === 1'b0);
      d2 = {1'b1, sent2[2:0]};
      #0.2 req2 = 1'b1;
      wait (ack2 === 1'b1);
      sent2 = sent2 + 1;
      #0.3 req2 = 1'b0;
      wait (ack2 === 1'b0);
    end
  endtask

  // Both requests in one assignment. Their paths to the mutex are equally
  // deep, so r1 and r2 change in the same time step.
  task send_tie;
    begin
      wait (ack1 === 1'b0 && ack2 === 1'b0);
      d1 = {1'b0, sent1[2:0]};
      d2 = {1'b1, sent2[2:0]};
      #0.2 {req1, req2} = 2'b11;
      ties = ties + 1;
      wait (g1 === 1'b1 || g2 === 1'b1);
      #0.1;
      if (g1 === 1'b1 && g2 === 1'b0)
        tie_g1 = tie_g1 + 1;
      else if (g2 === 1'b1 && g1 === 1'b0)
        tie_g2 = tie_g2 + 1;
      fork
        begin
          wait (ack1 === 1'b1);
          sent1 = sent1 + 1;
          #0.3 req1 = 1'b0;
          wait (ack1 === 1'b0);
        end
        begin
          wait (ack2 === 1'b1);
          sent2 = sent2 + 1;
          #0.3 req2 = 1'b0;
          wait (ack2 === 1'b0);
        end
      join
    end
  endtask

  integer round;

  initial begin
    rn = 1'b0;
    {req1, req2} = 2'b00;
    d1 = 4'b0000;
    d2 = 4'b1000;
    #20 rn = 1'b1;
    #5;

    for (round = 0; round < ROUNDS; round = round + 1) begin
      case (round % 5)
        0: send_tie;
        1: fork send1; #0.001 send2; join
        2: fork #0.001 send1; send2; join
        3: fork send1; send2; join
        4: fork send1; #(1 + draw(30) * 0.1) send2; join
      endcase
      #(draw(30) * 0.1);
    end

    wait (got1 + got2 + errors >= sent1 + sent2);
    #10;

    if (sent1 != ROUNDS || got1 != ROUNDS) begin
      errors = errors + 1;
      $display("FAIL client 1: %0d sent and %0d received of %0d", sent1, got1, ROUNDS);
    end
    if (sent2 != ROUNDS || got2 != ROUNDS) begin
      errors = errors + 1;
      $display("FAIL client 2: %0d sent and %0d received of %0d", sent2, got2, ROUNDS);
    end
    if (ties == 0 || tie_g1 + tie_g2 != ties) begin
      errors = errors + 1;
      $display("FAIL ties: %0d forced, %0d to g1 alone and %0d to g2 alone",
               ties, tie_g1, tie_g2);
    end
    report;
  end

  // A hung handshake ends the run at a fixed simulated time
  initial begin
    #(ROUNDS * 200);
    errors = errors + 1;
    $display("FAIL hung at %t: %0d and %0d tokens sent, %0d and %0d received",
             $realtime, sent1, sent2, got1, got2);
    report;
  end

endmodule
