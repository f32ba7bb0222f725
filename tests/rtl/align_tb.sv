// ---------------------------------------------------------------------------
// align_tb.sv    word aligner at every rotation
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module align_tb;

  localparam logic [15:0] ALIGN_WORD = 16'h0F35;
  localparam int          LEAD_BITS  = 160;
  localparam int          MAX_BITS   = 8192;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic [15:0] bits = '0;
  logic        bits_valid = 1'b0;
  logic [15:0] word;
  logic        word_valid, aligned, wrap;
  logic [3:0]  rotation;

  toulane_align dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (enable),
    .bits       (bits),
    .bits_valid (bits_valid),
    .word       (word),
    .word_valid (word_valid),
    .aligned    (aligned),
    .rotation   (rotation),
    .wrap       (wrap)
  );

  always #2 clk = !clk;

  // ---------------------------------------------------------------------------
  // Bit streams
  // ---------------------------------------------------------------------------

  logic stream [MAX_BITS];
  int   length;

  function automatic void add_prbs(input logic [6:0] seed, input int count);
    logic [6:0] s = seed;
    for (int i = 0; i < count; i++) begin
      logic next = s[6] ^ s[5];
      s = {s[5:0], next};
      stream[length++] = next;
    end
  endfunction

  function automatic void add_word(input logic [15:0] value);
    for (int i = 0; i < 16; i++)
      stream[length++] = value[i];
  endfunction

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  // Feeds the stream two clocks per word and compares every output word with
  // the stream from start onwards. Returns the rotation seen, or -1.
  task automatic run(input int start, output int found, output int wrong, output int words_out,
                     output bit wrap_seen);
    int expect_bit;
    rst_n  = 1'b0;
    enable = 1'b0;
    @(negedge clk);
    rst_n  = 1'b1;
    enable = 1'b1;
    found      = -1;
    wrong      = 0;
    words_out  = 0;
    wrap_seen  = 1'b0;
    expect_bit = -1;
    for (int k = 0; 16 * k + 15 < length; k++) begin
      for (int i = 0; i < 16; i++)
        bits[i] = stream[16 * k + i];
      bits_valid = 1'b1;
      @(negedge clk);
      bits_valid = 1'b0;
      if (word_valid) begin
        logic [15:0] expected = '0;
        if (expect_bit < 0) begin
          found      = rotation;
          wrap_seen  = wrap;
          // The first word out is the alignment word that ends in this raw
          // word, or in the one before for a wrapped rotation.
          expect_bit = 16 * (k - (wrap ? 1 : 0)) + rotation;
        end
        for (int i = 0; i < 16; i++)
          expected[i] = stream[expect_bit + i];
        if (word != expected || (expect_bit - start) % 16 != 0 || expect_bit < start)
          wrong++;
        expect_bit += 16;
        words_out++;
      end
      @(negedge clk);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int found, wrong, words_out, misses;
    bit wrap_seen;

    // Outputs known straight after reset, before any clock edge
    rst_n = 1'b0;
    #1;
    report("reset_known", !$isunknown({word, word_valid, aligned, rotation, wrap}),
           $sformatf("word %h valid %b aligned %b rotation %0d wrap %b", word, word_valid, aligned, rotation, wrap));

    // Alignment word three times at each offset
    misses = 0;
    for (int offset = 0; offset < 16; offset++) begin
      length = 0;
      add_prbs(7'h7F, LEAD_BITS + offset);
      repeat (3) add_word(ALIGN_WORD);
      add_prbs(7'h55, 160);
      run(LEAD_BITS + offset, found, wrong, words_out, wrap_seen);
      $display("offset %0d rotation %0d wrap %0d words %0d wrong %0d", offset, found, wrap_seen, words_out, wrong);
      if (found != offset || wrong != 0 || wrap_seen != (offset != 0) || words_out < 10)
        misses++;
    end
    report("all_rotations", misses == 0, $sformatf("%0d of 16 offsets wrong", misses));

    // PRBS7 alone
    length = 0;
    add_prbs(7'h7F, 6400);
    run(0, found, wrong, words_out, wrap_seen);
    report("no_alignment_word", found < 0 && words_out == 0 && !aligned,
           $sformatf("aligned %0d words out %0d", aligned, words_out));

    // A single copy at word framing matches one raw word only
    length = 0;
    add_prbs(7'h7F, LEAD_BITS);
    add_word(ALIGN_WORD);
    add_prbs(7'h55, 320);
    run(LEAD_BITS, found, wrong, words_out, wrap_seen);
    report("single_copy", found < 0 && !aligned, $sformatf("aligned %0d rotation %0d", aligned, found));

    // Dropping enable clears the alignment
    length = 0;
    add_prbs(7'h7F, LEAD_BITS + 5);
    repeat (3) add_word(ALIGN_WORD);
    add_prbs(7'h55, 64);
    run(LEAD_BITS + 5, found, wrong, words_out, wrap_seen);
    enable = 1'b0;
    @(negedge clk);
    report("disable_clears", found == 5 && !aligned, $sformatf("rotation %0d aligned %0d", found, aligned));

    $display("bench done");
    $finish;
  end

endmodule
