// ---------------------------------------------------------------------------
// deskew_tb.sv    slice alignment of lane rotations with a marker word
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module deskew_tb;

  localparam int          LANES      = 17;
  localparam logic [15:0] ALIGN_WORD = 16'h0F35;
  localparam int          WORDS      = 40;
  localparam int          MARKER     = 12;

  logic                clk = 1'b0;
  logic                rst_n = 1'b0;
  logic                enable = 1'b0;
  logic                load = 1'b0;
  logic [LANES-1:0]    usable = '0;
  logic [LANES*16-1:0] bits = '0;
  logic                bits_valid = 1'b0;
  logic [LANES*16-1:0] words, words_out;
  logic [LANES-1:0]    word_valid, aligned;
  logic [LANES*4-1:0]  rotation;
  logic [LANES*2-1:0]  delay;
  logic [4:0]          reference;
  logic                reference_found;
  logic                tick;

  always #2 clk = !clk;

  for (genvar l = 0; l < LANES; l++) begin : lanes
    toulane_align align (
      .clk        (clk),
      .rst_n      (rst_n),
      .enable     (enable),
      .bits       (bits[l*16 +: 16]),
      .bits_valid (bits_valid),
      .word       (words[l*16 +: 16]),
      .word_valid (word_valid[l]),
      .aligned    (aligned[l]),
      .rotation   (rotation[l*4 +: 4]),
      .wrap       ()
    );
  end

  assign tick = word_valid[0];

  toulane_deskew dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .load            (load),
    .usable          (usable),
    .rotation        (rotation),
    .tick            (tick),
    .words_in        (words),
    .words_out       (words_out),
    .delay           (delay),
    .reference       (reference),
    .reference_found (reference_found)
  );

  // ---------------------------------------------------------------------------
  // Sent words and received frames
  // ---------------------------------------------------------------------------

  // Four alignment words, then word n carries 16'h5A00 + n, with one marker
  // word 16'hC3C3 at n = MARKER. Lane l receives the stream offset[l] bits
  // late, cut into raw words of the receiver's own framing.
  int offset [LANES];

  function automatic logic [15:0] sent_word(input int n);
    if (n < 0)
      return 16'h0000;
    if (n < 4)
      return ALIGN_WORD;
    if (n == MARKER)
      return 16'hC3C3;
    return 16'h5A00 + 16'(n);
  endfunction

  function automatic logic sent_bit(input int k);
    logic [15:0] w;
    if (k < 0)
      return 1'b0;
    w = sent_word(k / 16);
    return w[k % 16];
  endfunction

  function automatic logic [15:0] raw_word(input int l, input int k);
    logic [15:0] w;
    for (int i = 0; i < 16; i++)
      w[i] = sent_bit(16 * k + i - offset[l]);
    return w;
  endfunction

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  // Runs one configuration and counts ticks on which a usable lane differs
  // from the reference lane, and whether the marker came out on all
  // usable lanes together
  int  mismatches, marker_ticks;

  task automatic run(input logic [LANES-1:0] use_lanes);
    int ref_lane;
    rst_n      = 1'b0;
    enable     = 1'b0;
    usable     = '0;
    @(negedge clk);
    rst_n      = 1'b1;
    enable     = 1'b1;
    mismatches   = 0;
    marker_ticks = 0;
    ref_lane     = -1;
    for (int l = LANES - 1; l >= 0; l--)
      if (use_lanes[l])
        ref_lane = l;

    for (int k = 0; k < WORDS; k++) begin
      for (int l = 0; l < LANES; l++)
        bits[l*16 +: 16] = raw_word(l, k);
      bits_valid = 1'b1;
      @(negedge clk);
      bits_valid = 1'b0;
      if (k > 10 && tick) begin
        bit marker_on_all;
        marker_on_all = 1'b1;
        for (int l = 0; l < LANES; l++) begin
          if (!use_lanes[l])
            continue;
          if (words_out[l*16 +: 16] != words_out[ref_lane*16 +: 16])
            mismatches++;
          if (words_out[l*16 +: 16] != 16'hC3C3)
            marker_on_all = 1'b0;
        end
        if (marker_on_all)
          marker_ticks++;
      end
      if (k == 8) begin
        usable = use_lanes & aligned;
        load   = 1'b1;
      end
      @(negedge clk);
      load = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int seed;
    bit ok;
    seed = 11;

    // Word start swept over sixteen bit positions, skews of -4..+3 bits, so
    // any two lanes lie within the 7 bits the unwrap allows
    ok = 1'b1;
    for (int start = 0; start < 16; start++) begin
      for (int draw = 0; draw < 6; draw++) begin
        for (int l = 0; l < LANES; l++)
          offset[l] = 16 + start + int'($urandom(seed) % 8) - 4;
        run('1);
        if (mismatches != 0 || marker_ticks != 1 || !reference_found || reference != 0) begin
          ok = 1'b0;
          $display("start %0d draw %0d: %0d mismatches, marker seen %0d times", start, draw, mismatches, marker_ticks);
        end
      end
    end
    report("word_start_sweep_17_lanes", ok, "16 starts, 6 skew draws each");

    // The case that defeats a median: the first lane at rotation 15, the
    // others 0, +1, -1, +2 and -2 bits from it
    for (int l = 0; l < LANES; l++)
      offset[l] = 31 + (l % 5 == 1 ? 1 : l % 5 == 2 ? -1 : l % 5 == 3 ? 2 : l % 5 == 4 ? -2 : 0);
    run('1);
    report("wrap_against_reference", mismatches == 0 && marker_ticks == 1,
           $sformatf("%0d mismatches, marker %0d, delays %h", mismatches, marker_ticks, delay));

    // A flagged lane far out is left out and keeps delay 0, and sixteen
    // lanes are aligned as after a repair
    for (int l = 0; l < LANES; l++)
      offset[l] = 20 + l % 7 - 3;
    offset[5] = 40;
    run(17'h1FFDF);
    report("flagged_lane_left_out", mismatches == 0 && marker_ticks == 1 && delay[10 +: 2] == 2'd0,
           $sformatf("%0d mismatches, marker %0d", mismatches, marker_ticks));

    // With lane 0 flagged the reference is lane 1
    for (int l = 0; l < LANES; l++)
      offset[l] = 29 + l % 5 - 2;
    run(17'h1FFFE);
    report("first_lane_flagged", mismatches == 0 && marker_ticks == 1 && reference == 5'd1,
           $sformatf("reference %0d, %0d mismatches", reference, mismatches));

    // No usable lane
    run('0);
    report("no_usable_lane", !reference_found && delay == '0, $sformatf("found %0d", reference_found));

    $display("bench done");
    $finish;
  end

endmodule
