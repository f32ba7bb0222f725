// ---------------------------------------------------------------------------
// channel_tb.sv    model channel on a random TX stream
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module channel_tb;

  parameter int LANES     = 17;
  parameter int SAMPLERS  = 12;
  parameter int TRIM_BITS = 7;

  logic                                clk = 1'b0;
  logic                                rst_n = 1'b0;
  logic [LANES*8-1:0]                  tx_words = '0;
  logic [LANES*SAMPLERS*TRIM_BITS-1:0] trim_codes;
  logic [LANES-1:0]                    cal = '0;
  logic [LANES*24-1:0]                 rx_lines;

  int                                  words;
  int                                  tx_file;
  int                                  seed;
  int                                  code;
  int                                  code_after;
  int                                  code_word;

  model_channel #(.LANES(LANES), .SAMPLERS(SAMPLERS), .TRIM_BITS(TRIM_BITS)) channel (
    .tx_clk     (clk),
    .rx_clk     (clk),
    .rst_n      (rst_n),
    .tx_words   (tx_words),
    .trim_codes (trim_codes),
    .cal        (cal),
    .rx_lines   (rx_lines)
  );

  always #2 clk = !clk;

  task automatic set_codes(input int value);
    for (int i = 0; i < LANES * SAMPLERS; i++)
      trim_codes[i*TRIM_BITS +: TRIM_BITS] = TRIM_BITS'(value);
  endtask

  // Words are changed on the falling edge, so the channel's rising edge
  // takes the word of the cycle before it. Every code changes to code_after
  // with word code_word.
  initial begin
    string tx_path;
    words      = 200;
    seed       = 7;
    code       = 1 << (TRIM_BITS - 1);
    code_after = code;
    code_word  = -1;
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("code_after=%d", code_after));
    void'($value$plusargs("code_word=%d", code_word));
    set_codes(code);
    if (!$value$plusargs("tx_dump=%s", tx_path))
      $fatal(1, "no +tx_dump file");
    tx_file = $fopen(tx_path, "w");

    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    for (int w = 0; w < words; w++) begin
      if (w == code_word)
        set_codes(code_after);
      for (int lane = 0; lane < LANES; lane++)
        tx_words[lane*8 +: 8] = 8'($random(seed));
      $fwrite(tx_file, "%0d", w);
      for (int lane = 0; lane < LANES; lane++)
        $fwrite(tx_file, " %0d", tx_words[lane*8 +: 8]);
      $fwrite(tx_file, "\n");
      @(negedge clk);
    end
    $fclose(tx_file);
    $display("channel_tb done");
    $finish;
  end

endmodule
