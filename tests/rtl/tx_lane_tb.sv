// ---------------------------------------------------------------------------
// tx_lane_tb.sv    TX word select and byte order
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module tx_lane_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic [1:0]  pattern = 2'd0;
  logic [15:0] user_word = '0;
  logic [7:0]  tx_word;

  toulane_tx_lane dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .pattern   (pattern),
    .user_word (user_word),
    .tx_word   (tx_word)
  );

  always #2 clk = !clk;

  // First PRBS7 words from seed 7f, bit 0 first, as the Python model gives them
  localparam logic [15:0] FIRST_WORD  = 16'h3040;
  localparam logic [15:0] SECOND_WORD = 16'h4F14;

  // ---------------------------------------------------------------------------
  // Word phase and capture
  // ---------------------------------------------------------------------------

  // load is high every second cycle. The byte out after a load edge is the
  // low byte of a word and the next one its high byte.
  logic [15:0] sent [$];
  logic [7:0]  low_byte;

  always @(negedge clk)
    if (rst_n)
      load <= !load;

  always @(posedge clk) begin
    #1;
    if (load)
      low_byte = tx_word;
    else if (rst_n && low_byte !== 8'hxx)
      sent.push_back({tx_word, low_byte});
  end

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic words(input int count);
    sent.delete();
    while (sent.size() < count)
      @(posedge clk);
    @(negedge clk);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    report("reset_known", tx_word === 8'h00, $sformatf("%h", tx_word));
    low_byte = 8'hxx;
    rst_n    = 1'b1;

    pattern = 2'd0;
    words(4);
    report("idle_zeros", sent[3] == 16'h0000, $sformatf("%h", sent[3]));

    pattern   = 2'd3;
    user_word = 16'hA55A;
    words(4);
    report("user_low_byte_first", sent[3] == 16'hA55A, $sformatf("%h", sent[3]));

    pattern = 2'd2;
    words(4);
    report("align_word", sent[3] == 16'h0F35, $sformatf("%h", sent[3]));

    // Entering PRBS sends one idle word, then the sequence from the seed
    pattern = 2'd1;
    words(6);
    begin
      int first;
      first = -1;
      for (int i = 0; i < 6; i++)
        if (first < 0 && sent[i] == FIRST_WORD)
          first = i;
      report("prbs_from_seed", first > 0 && sent[first - 1] == 16'h0000 && sent[first + 1] == SECOND_WORD,
             $sformatf("first word at %0d of %h %h %h %h", first, sent[0], sent[1], sent[2], sent[3]));
    end

    pattern = 2'd3;
    words(3);
    pattern = 2'd1;
    words(4);
    report("prbs_restarts", sent.size() >= 4 && (sent[1] == FIRST_WORD || sent[2] == FIRST_WORD),
           $sformatf("%h %h %h", sent[0], sent[1], sent[2]));

    $display("bench done");
    $finish;
  end

endmodule
