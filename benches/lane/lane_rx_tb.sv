// ---------------------------------------------------------------------------
// lane_rx_tb.sv    RX lane logic on captured sample lines
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module lane_rx_tb;

  localparam int          LINE_BITS    = 24;
  localparam int          WORD_BITS    = 16;
  localparam logic [15:0] ALIGN_WORD   = 16'h0F35;
  localparam int          MAX_LINES    = 1 << 16;
  localparam int          SETTLE_WORDS = 1;

  // ---------------------------------------------------------------------------
  // Sample lines
  // ---------------------------------------------------------------------------

  logic [LINE_BITS-1:0] lines [MAX_LINES];
  string                samples_file;
  int                   cycles;

  // ---------------------------------------------------------------------------
  // Lane, aligner and checker
  // ---------------------------------------------------------------------------

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic [LINE_BITS-1:0] samples = '0;
  logic                 lock = 1'b1;
  logic                 align_enable = 1'b0;
  logic                 pick_load = 1'b0;
  logic signed [2:0]    pick_value = 3'sd0;
  int                   loaded_pick;
  logic                 pick_given = 1'b0;
  logic                 check_enable = 1'b0;

  logic [WORD_BITS-1:0] bits, word;
  logic                 bits_valid, word_valid, aligned, align_wrap;
  logic signed [2:0]    pick;
  logic                 locked, tracking, pick_wrap, sticky;
  logic [3:0]           rotation;
  logic                 seeded;
  logic [31:0]          errors, bits_checked;
  logic [WORD_BITS-1:0] gen_word;

  toulane_rx_lane lane (
    .clk          (clk),
    .rst_n        (rst_n),
    .samples      (samples),
    .lock         (lock),
    .sticky_clear (1'b0),
    .pick_load    (pick_load),
    .pick_value   (pick_value),
    .bits         (bits),
    .bits_valid   (bits_valid),
    .pick         (pick),
    .locked       (locked),
    .tracking     (tracking),
    .wrap         (pick_wrap),
    .sticky       (sticky)
  );

  toulane_align align (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (align_enable),
    .bits       (bits),
    .bits_valid (bits_valid),
    .word       (word),
    .word_valid (word_valid),
    .aligned    (aligned),
    .rotation   (rotation),
    .wrap       (align_wrap)
  );

  toulane_prbs prbs (
    .clk          (clk),
    .rst_n        (rst_n),
    .gen_load     (1'b0),
    .gen_seed     (7'h7F),
    .gen_step     (1'b0),
    .gen_word     (gen_word),
    .check_enable (check_enable),
    .check_word   (word),
    .check_valid  (word_valid),
    .check_seeded (seeded),
    .check_errors (errors),
    .check_bits   (bits_checked)
  );

  // ---------------------------------------------------------------------------
  // Clock, 4 ns per line
  // ---------------------------------------------------------------------------

  // Edge n (at 4n + 2 ns) captures line n. Each line is set up at the
  // falling edge before it.
  always #2 clk = !clk;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  int cycle = 0;
  int lock_cycle   = -1;
  int align_cycle  = -1;
  int sticky_cycle = -1;
  int settle_cycle = -1;
  int wraps_after_lock = 0;

  task automatic fail(input string message);
    $display("lane_rx_tb FAIL: %s", message);
    $fatal(1, message);
  endtask

  initial begin
    for (int i = 0; i < MAX_LINES; i++)
      lines[i] = 'x;

    if (!$value$plusargs("samples=%s", samples_file))
      fail("no +samples=<file>");
    if (!$value$plusargs("cycles=%d", cycles))
      fail("no +cycles=<n>");
    if (cycles < 1 || cycles > MAX_LINES - 2)
      fail($sformatf("+cycles=%0d out of range", cycles));
    $readmemh(samples_file, lines, 0, cycles - 1);

    // A pick found elsewhere is loaded at reset, and the lane skips LOCK
    if ($value$plusargs("pick=%d", loaded_pick)) begin
      if (loaded_pick < -2 || loaded_pick > 2)
        fail($sformatf("+pick=%0d out of range", loaded_pick));
      pick_given   = 1'b1;
      pick_value   = 3'(loaded_pick);
      lock         = 1'b0;
      align_enable = 1'b1;
      pick_load    = 1'b1;
    end

    for (int i = 0; i < cycles; i++)
      if ($isunknown(lines[i]))
        fail($sformatf("sample line %0d of %s is missing or not hex", i, samples_file));

    // Reset is released before edge 0, with line 0 in place
    rst_n   = 1'b0;
    samples = lines[0];
    #1 rst_n = 1'b1;

    // Two edges past the last line flush its word through the aligner
    wait (cycle == cycles + 2);

    if (lock_cycle < 0)
      fail($sformatf("lane did not lock in %0d cycles", cycles));
    if (align_cycle < 0)
      fail($sformatf("lane did not align in %0d cycles", cycles));
    if (sticky_cycle >= 0)
      fail($sformatf("pick clamp flag set at cycle %0d", sticky_cycle));
    if (wraps_after_lock > 0)
      fail($sformatf("pick wrapped %0d times after LOCK", wraps_after_lock));

    $display("pick_loaded = %0d", pick_given);
    $display("lock_cycle = %0d", lock_cycle);
    $display("align_cycle = %0d", align_cycle);
    $display("pick = %0d", pick);
    $display("rotation = %0d", rotation);
    $display("prbs_bits_checked = %0d", bits_checked);
    $display("prbs_errors = %0d", errors);
    $display("done");
    $finish;
  end

  // Next line at each falling edge, zeros past the end
  always @(negedge clk) begin
    cycle   <= cycle + 1;
    pick_load <= 1'b0;
    samples <= cycle + 1 < cycles ? lines[cycle + 1] : '0;
  end

  // ---------------------------------------------------------------------------
  // Training sequence
  // ---------------------------------------------------------------------------

  // Registers are observed 1 ns after the edge that loaded them, so cycle
  // is that edge. LOCK runs until the histogram is in and one word more,
  // ALIGN until aligned, and the check starts on the first aligned word
  // that is not the alignment word.
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if (locked && lock_cycle < 0) begin
        lock_cycle   = cycle;
        settle_cycle = cycle + 2 * SETTLE_WORDS;
      end
      if (!pick_given && lock && settle_cycle >= 0 && cycle >= settle_cycle) begin
        lock         = 1'b0;
        align_enable = 1'b1;
      end
      if (aligned && align_cycle < 0)
        align_cycle = cycle;
      if (word_valid && aligned && word != ALIGN_WORD)
        check_enable = 1'b1;
      if (sticky && sticky_cycle < 0)
        sticky_cycle = cycle;
      if (pick_wrap && !lock)
        wraps_after_lock++;
      if (word_valid)
        $display("word %0d %04h", cycle, word);
    end
  end

endmodule
