// ---------------------------------------------------------------------------
// sideband_tb.sv    training requests, acknowledge and time-out
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module sideband_tb;

  logic        pclk = 1'b0, tx_clk = 1'b0;
  logic        rst_n = 1'b0, partner_rst_n = 1'b0;
  logic        issue = 1'b0;
  logic [1:0]  pattern = '0;
  logic        repair = 1'b0;
  logic [3:0]  index = '0;
  logic [15:0] timeout = 16'd40;

  logic [1:0]  req_pattern;
  logic        req_repair, req_toggle;
  logic [3:0]  req_index;
  logic        acked, timed_out, busy;

  logic [1:0]  far_pattern;
  logic        far_repair, far_toggle;
  logic [3:0]  far_index;
  logic        ack_toggle, ack_wire;
  logic [1:0]  applied_pattern;
  logic        applied_repair;
  logic [3:0]  applied_index;

  // Forced acknowledge edges while force_ack is set
  logic        force_ack = 1'b0, forced_value = 1'b0;

  always #10 pclk   = !pclk;
  always #2  tx_clk = !tx_clk;

  toulane_sideband requester (
    .clk         (pclk),
    .rst_n       (rst_n),
    .issue       (issue),
    .pattern     (pattern),
    .repair      (repair),
    .index       (index),
    .timeout     (timeout),
    .req_pattern (req_pattern),
    .req_repair  (req_repair),
    .req_index   (req_index),
    .req_toggle  (req_toggle),
    .ack_toggle  (force_ack ? forced_value : ack_wire),
    .acked       (acked),
    .timed_out   (timed_out),
    .busy        (busy)
  );

  toulane_sideband_tx responder (
    .clk         (tx_clk),
    .rst_n       (partner_rst_n),
    .req_pattern (far_pattern),
    .req_repair  (far_repair),
    .req_index   (far_index),
    .req_toggle  (far_toggle),
    .ack_toggle  (ack_toggle),
    .pattern     (applied_pattern),
    .repair      (applied_repair),
    .index       (applied_index)
  );

  // ---------------------------------------------------------------------------
  // Wires with delay and per-bit skew
  // ---------------------------------------------------------------------------

  // Every wire is delayed by delay_ns plus its own skew. The skew stays
  // under one tx clock, the margin the two-flop synchroniser gives.
  real delay_ns = 0.0;
  real skew_ns [9];

  for (genvar b = 0; b < 2; b++) begin : pattern_wires
    always @(req_pattern[b]) far_pattern[b] <= #(delay_ns + skew_ns[b]) req_pattern[b];
  end
  for (genvar b = 0; b < 4; b++) begin : index_wires
    always @(req_index[b]) far_index[b] <= #(delay_ns + skew_ns[2 + b]) req_index[b];
  end
  always @(req_repair) far_repair <= #(delay_ns + skew_ns[6]) req_repair;
  always @(req_toggle) far_toggle <= #(delay_ns + skew_ns[7]) req_toggle;
  always @(ack_toggle) ack_wire   <= #(delay_ns + skew_ns[8]) ack_toggle;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  int          outcome_cycles;
  bit          got_ack, got_timeout;
  logic [1:0]  pattern_at_ack;
  logic [3:0]  index_at_ack;
  logic        repair_at_ack;

  // Issue one request and wait for its outcome, by count of pclk cycles
  task automatic request(input logic [1:0] p, input logic r, input logic [3:0] i);
    @(negedge pclk);
    pattern = p;
    repair  = r;
    index   = i;
    issue   = 1'b1;
    @(negedge pclk);
    issue   = 1'b0;
    outcome_cycles = 0;
    got_ack        = 1'b0;
    got_timeout    = 1'b0;
    while (!got_ack && !got_timeout && outcome_cycles < 2000) begin
      @(posedge pclk);
      #1;
      outcome_cycles++;
      got_ack     = acked;
      got_timeout = timed_out;
    end
    pattern_at_ack = applied_pattern;
    index_at_ack   = applied_index;
    repair_at_ack  = applied_repair;
  endtask

  initial begin
    int seed;
    bit ok;
    seed = 5;
    for (int b = 0; b < 9; b++)
      skew_ns[b] = 0.0;
    far_pattern = '0; far_index = '0; far_repair = 1'b0; far_toggle = 1'b0; ack_wire = 1'b0;

    repeat (2) @(negedge pclk);
    rst_n         = 1'b1;
    partner_rst_n = 1'b1;
    repeat (2) @(negedge pclk);

    // Plain request
    request(2'd2, 1'b1, 4'd9);
    report("request_acked", got_ack && pattern_at_ack == 2'd2 && repair_at_ack && index_at_ack == 4'd9,
           $sformatf("ack %0d after %0d cycles, applied %0d %0d %0d", got_ack, outcome_cycles,
                     pattern_at_ack, repair_at_ack, index_at_ack));

    // Partner in reset: the time-out falls exactly on its count
    partner_rst_n = 1'b0;
    request(2'd1, 1'b0, 4'd0);
    report("ack_timeout_count", got_timeout && !got_ack && outcome_cycles >= 40 && outcome_cycles <= 42,
           $sformatf("timed out %0d after %0d cycles", got_timeout, outcome_cycles));

    // Three more requests while the partner stays in reset
    ok = 1'b1;
    repeat (3) begin
      request(2'd3, 1'b0, 4'd0);
      if (!got_timeout || got_ack)
        ok = 1'b0;
    end
    report("stuck_three_restarts", ok, "");

    // The partner leaves reset and answers the old toggle late. The new
    // request must be acknowledged only once the partner applies it.
    partner_rst_n = 1'b1;
    request(2'd2, 1'b1, 4'd3);
    report("late_ack_not_taken", got_ack && pattern_at_ack == 2'd2 && repair_at_ack && index_at_ack == 4'd3,
           $sformatf("ack %0d, applied %0d %0d %0d", got_ack, pattern_at_ack, repair_at_ack, index_at_ack));

    // Acknowledge edges with no request outstanding are ignored, and so is
    // an edge back to the old level during a request
    force_ack    = 1'b1;
    forced_value = ack_wire;
    ok = 1'b1;
    repeat (4) begin
      repeat (3) @(negedge pclk);
      forced_value = !forced_value;
      repeat (3) @(posedge pclk) if (acked) ok = 1'b0;
    end
    forced_value = ack_wire;
    repeat (4) @(negedge pclk);
    force_ack = 1'b0;
    report("spurious_ack_ignored", ok, "");

    // Wire delay swept from 0 to 20 word clocks with fixed-seed skew
    ok = 1'b1;
    timeout = 16'd200;
    for (int d = 0; d <= 20; d++) begin
      delay_ns = 8.0 * d;
      for (int b = 0; b < 9; b++)
        skew_ns[b] = 0.001 * ($urandom(seed) % 3500);
      request(2'(d % 4), d[0], 4'(d % 16));
      if (!got_ack || pattern_at_ack != 2'(d % 4) || repair_at_ack != d[0] || index_at_ack != 4'(d % 16)) begin
        ok = 1'b0;
        $display("delay %0d words: ack %0d timeout %0d applied %0d %0d %0d", d, got_ack, got_timeout,
                 pattern_at_ack, repair_at_ack, index_at_ack);
      end
    end
    report("delay_sweep", ok, "0 to 20 word clocks");

    $display("bench done");
    $finish;
  end

endmodule
