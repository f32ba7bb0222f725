// ---------------------------------------------------------------------------
// train_tb.sv    slice training on one taps file
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module train_tb;

  localparam int LANES      = 17;
  localparam int DATA_LANES = 16;
  localparam int SAMPLERS   = 12;
  localparam int TRIM_BITS  = 7;

  // Lane status word: pick in bits 2:0, signed
  localparam logic [11:0] LANE_STATUS = 12'h800;

  slice_loopback #(.TRIM_BITS(TRIM_BITS)) loop ();

  // ---------------------------------------------------------------------------
  // Trace of one lane
  // ---------------------------------------------------------------------------

  // Words are counted from train_start. The pick is read inside the slice,
  // because a register read takes longer than a word.
  int trace_lane;
  int trace_words;
  bit tracing;

  initial begin
    trace_lane  = -1;
    trace_words = 0;
    tracing     = 1'b0;
    void'($value$plusargs("trace_lane=%d", trace_lane));
  end

  always @(posedge loop.tx_clk250) begin
    if (!tracing && loop.train_start && trace_words == 0)
      tracing = 1'b1;
    if (tracing && trace_lane >= 0 && loop.tx_ready) begin
      $display("trace %0d %0d %0d", trace_words, loop.train_state,
               $signed(loop.dut.pick[trace_lane*3 +: 3]));
      trace_words++;
    end
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  int limit_words;
  int settle_words;
  int check_words;
  int words;
  bit ended;

  initial begin
    limit_words  = 4000;
    settle_words = 16;
    check_words  = 400;
    void'($value$plusargs("limit_words=%d", limit_words));
    void'($value$plusargs("settle_words=%d", settle_words));
    void'($value$plusargs("check_words=%d", check_words));

    loop.reset_slice();
    loop.train(limit_words, words, ended);
    $display("train_words = %0d", words);
    $display("train_active = %0d", loop.train_active);
    $display("train_failed = %0d", loop.train_failed);
    $display("fail_state = %0d", loop.fail_state);
    $display("lane_fail = %0d", loop.lane_fail);

    // User data after training
    loop.clear_check();
    if (loop.train_active) begin
      loop.run_words(settle_words);
      loop.checking = 1'b1;
      loop.run_words(check_words);
      loop.checking = 1'b0;
    end
    tracing = 1'b0;
    $display("words_checked = %0d", loop.rx_words);
    $display("bit_errors = %0d", loop.rx_bit_errors);
    for (int lane = 0; lane < DATA_LANES; lane++)
      $display("lane %0d errors %0d", lane, loop.lane_errors[lane]);

    // Picks and codes the logic found
    for (int lane = 0; lane < LANES; lane++) begin
      logic [31:0] status;
      bit          done, error;
      loop.apb_read(LANE_STATUS + 12'(4 * lane), status, done, error);
      if (!done || error)
        $display("pick %0d unread", lane);
      else
        $display("pick %0d %0d status %08x", lane, $signed(status[2:0]), status);
    end
    for (int lane = 0; lane < LANES; lane++) begin
      $write("trim %0d", lane);
      for (int k = 0; k < SAMPLERS; k++)
        $write(" %0d", loop.trim[(lane * SAMPLERS + k) * TRIM_BITS +: TRIM_BITS]);
      $write("\n");
    end
    $display("train_tb done");
    $finish;
  end

endmodule
