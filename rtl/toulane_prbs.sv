// ---------------------------------------------------------------------------
// toulane_prbs.sv    parallel PRBS7 generator and checker
// ---------------------------------------------------------------------------

module toulane_prbs #(
  localparam int WORD_BITS = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // Generator
  input  logic                 gen_load,
  input  logic [6:0]           gen_seed,
  input  logic                 gen_step,
  output logic [WORD_BITS-1:0] gen_word,

  // Checker
  input  logic                 check_enable,
  input  logic [WORD_BITS-1:0] check_word,
  input  logic                 check_valid,
  output logic                 check_seeded,
  output logic [31:0]          check_errors,
  output logic [31:0]          check_bits
);

  // ---------------------------------------------------------------------------
  // x^7 + x^6 + 1, sixteen steps
  // ---------------------------------------------------------------------------

  // State bit 0 is the latest bit sent. Each new bit is state[6] ^ state[5]
  // and is shifted in at bit 0.
  // Returns the next state above the sixteen bits.
  function automatic logic [WORD_BITS+6:0] advance(input logic [6:0] state);
    logic [6:0]           s;
    logic [WORD_BITS-1:0] out;
    s = state;
    for (int i = 0; i < WORD_BITS; i++) begin
      out[i] = s[6] ^ s[5];
      s      = {s[5:0], out[i]};
    end
    return {s, out};
  endfunction

  // ---------------------------------------------------------------------------
  // Generator
  // ---------------------------------------------------------------------------

  logic [6:0]           gen_state, gen_next;
  logic [WORD_BITS-1:0] gen_bits;

  assign {gen_next, gen_bits} = advance(gen_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gen_state <= 7'h7F;
      gen_word  <= '0;
    end else if (gen_load) begin
      gen_state <= gen_seed == '0 ? 7'h7F : gen_seed;
    end else if (gen_step) begin
      gen_state <= gen_next;
      gen_word  <= gen_bits;
    end
  end

  // ---------------------------------------------------------------------------
  // Checker
  // ---------------------------------------------------------------------------

  // The first word after enable seeds the reference from its last seven
  // bits, and the reference then runs free. A bit error in a later word is
  // counted once. A bit error among those seven bits of the seed word gives
  // a wrong reference, and about half of every later bit is then counted.
  logic [6:0]           check_state, check_next;
  logic [WORD_BITS-1:0] expected;
  logic [4:0]           word_errors;
  logic [6:0]           seed;

  assign {check_next, expected} = advance(check_state);

  always_comb begin
    word_errors = '0;
    for (int i = 0; i < WORD_BITS; i++)
      word_errors = word_errors + 5'(expected[i] ^ check_word[i]);
    for (int j = 0; j < 7; j++)
      seed[j] = check_word[WORD_BITS-1-j];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_state  <= '0;
      check_seeded <= 1'b0;
      check_errors <= '0;
      check_bits   <= '0;
    end else if (!check_enable) begin
      check_seeded <= 1'b0;
    end else if (check_valid) begin
      if (!check_seeded) begin
        check_state  <= seed;
        check_seeded <= 1'b1;
        check_errors <= '0;
        check_bits   <= '0;
      end else begin
        check_state  <= check_next;
        if (check_errors <= 32'hFFFF_FFFF - 32'(WORD_BITS))
          check_errors <= check_errors + 32'(word_errors);
        else
          check_errors <= 32'hFFFF_FFFF;
        if (check_bits <= 32'hFFFF_FFFF - 32'(WORD_BITS))
          check_bits <= check_bits + 32'(WORD_BITS);
        else
          check_bits <= 32'hFFFF_FFFF;
      end
    end
  end

endmodule
