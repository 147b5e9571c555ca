// ============================================================================
// micropipe_tb.v   Two clients and a consumer around the micropipeline
// ============================================================================

`timescale 1ns/1ps

module micropipe_tb;

  // Rounds of one token from each client
  parameter integer ROUNDS = 64;
  parameter integer SEED   = 7;

  reg        rn, ain;
  reg  [1:2] req;
  reg  [3:0] data [1:2];
  wire [1:2] ack;
  wire       rout;
  wire [3:0] q;

  micropipe dut (.rn(rn), .req1(req[1]), .d1(data[1]), .ack1(ack[1]),
                 .req2(req[2]), .d2(data[2]), .ack2(ack[2]),
                 .rout(rout), .q(q), .ain(ain));

  integer errors   = 0;
  integer sent [1:2];
  integer got  [1:2];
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
               got[1], got[2], ties, tie_g1, tie_g2, overlaps, errors);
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

  reg [2:0] expected [1:2];
  integer   client;

  initial begin
    ain = 1'b0;
    got[1] = 0;
    got[2] = 0;
    expected[1] = 0;
    expected[2] = 0;
    forever begin
      @(posedge rout);
      #0.1;
      client = q[3] === 1'b1 ? 2 : 1;
      if (^q !== 1'bx && q[2:0] === expected[client]) begin
        got[client] = got[client] + 1;
        expected[client] = expected[client] + 1;
      end else begin
        errors = errors + 1;
        $display("FAIL %t: token %b out of order, %0d next from client 1 and %0d from client 2",
                 $realtime, q, expected[1], expected[2]);
      end
      #(0.5 + draw(40) * 0.1) ain = 1'b1;
      @(negedge rout);
      #(0.5 + draw(20) * 0.1) ain = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Clients: four-phase, data set up before the request
  // --------------------------------------------------------------------------

  task automatic offer (input integer client);
    begin
      wait (ack[client] === 1'b0);
      data[client] = {client == 2, sent[client][2:0]};
    end
  endtask

  task automatic finish (input integer client);
    begin
      wait (ack[client] === 1'b1);
      sent[client] = sent[client] + 1;
      #0.3 req[client] = 1'b0;
      wait (ack[client] === 1'b0);
    end
  endtask

  task automatic send (input integer client);
    begin
      offer(client);
      #0.2 req[client] = 1'b1;
      finish(client);
    end
  endtask

  // Both requests in one assignment. Their paths to the mutex are equally
  // deep, so r1 and r2 change in the same time step.
  task send_tie;
    begin
      fork offer(1); offer(2); join
      #0.2 req = 2'b11;
      ties = ties + 1;
      wait (g1 === 1'b1 || g2 === 1'b1);
      #0.1;
      if (g1 === 1'b1 && g2 === 1'b0)
        tie_g1 = tie_g1 + 1;
      else if (g2 === 1'b1 && g1 === 1'b0)
        tie_g2 = tie_g2 + 1;
      fork finish(1); finish(2); join
    end
  endtask

  integer round, each;

  initial begin
    rn = 1'b0;
    req = 2'b00;
    data[1] = 4'b0000;
    data[2] = 4'b1000;
    sent[1] = 0;
    sent[2] = 0;
    #20 rn = 1'b1;
    #5;

    for (round = 0; round < ROUNDS; round = round + 1) begin
      case (round % 5)
        0: send_tie;
        1: fork send(1); #0.001 send(2); join
        2: fork #0.001 send(1); send(2); join
        3: fork send(1); send(2); join
        4: fork send(1); #(1 + draw(30) * 0.1) send(2); join
      endcase
      #(draw(30) * 0.1);
    end

    wait (got[1] + got[2] + errors >= sent[1] + sent[2]);
    #10;

    for (each = 1; each <= 2; each = each + 1)
      if (sent[each] != ROUNDS || got[each] != ROUNDS) begin
        errors = errors + 1;
        $display("FAIL client %0d: %0d sent and %0d received of %0d",
                 each, sent[each], got[each], ROUNDS);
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
             $realtime, sent[1], sent[2], got[1], got[2]);
    report;
  end

endmodule
