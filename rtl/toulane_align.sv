// ---------------------------------------------------------------------------
// toulane_align.sv    word alignment on the alignment word
// ---------------------------------------------------------------------------

module toulane_align #(
  localparam int          WORD_BITS  = 16,
  localparam logic [15:0] ALIGN_WORD = 16'h0F35
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // Search while enabled, drop alignment when not
  input  logic                 enable,

  // Picked bits from the lane
  input  logic [WORD_BITS-1:0] bits,
  input  logic                 bits_valid,

  // Aligned word, bit 0 first in time
  output logic [WORD_BITS-1:0] word,
  output logic                 word_valid,
  output logic                 aligned,
  output logic [3:0]           rotation,
  output logic                 wrap
);

  // ---------------------------------------------------------------------------
  // Rotation match
  // ---------------------------------------------------------------------------

  // A raw word holding the alignment word that starts r bits into it is
  // the alignment word rotated left by r.
  logic       found;
  logic [3:0] found_rotation;

  always_comb begin
    found          = 1'b0;
    found_rotation = '0;
    for (int r = 0; r < WORD_BITS; r++) begin
      if (bits == WORD_BITS'((ALIGN_WORD << r) | (ALIGN_WORD >> (WORD_BITS - r)))) begin
        found          = 1'b1;
        found_rotation = 4'(r);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Rotated word
  // ---------------------------------------------------------------------------

  // With rotation 0 the raw word is passed as it is. Any other rotation
  // takes the tail of the previous raw word and the head of this one, so the
  // word leaves one word later and wrap is asserted.
  logic [WORD_BITS-1:0]   previous;
  logic [2*WORD_BITS-1:0] pair;
  logic [3:0]             use_rotation;
  logic [WORD_BITS-1:0]   rotated;

  assign use_rotation = aligned ? rotation : found_rotation;
  assign pair         = {bits, previous};
  assign rotated      = use_rotation == '0 ? bits : WORD_BITS'(pair >> use_rotation);

  // ---------------------------------------------------------------------------
  // Search and output
  // ---------------------------------------------------------------------------

  logic       seen;
  logic [3:0] seen_rotation;
  logic       confirm;

  assign confirm = enable && !aligned && found && seen && seen_rotation == found_rotation;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous      <= '0;
      seen          <= 1'b0;
      seen_rotation <= '0;
      aligned       <= 1'b0;
      rotation      <= '0;
      wrap          <= 1'b0;
      word          <= '0;
      word_valid    <= 1'b0;
    end else begin
      word_valid <= 1'b0;

      if (!enable) begin
        seen    <= 1'b0;
        aligned <= 1'b0;
      end

      if (bits_valid) begin
        previous <= bits;

        if (enable && !aligned) begin
          seen          <= found;
          seen_rotation <= found_rotation;
        end

        if (confirm) begin
          aligned  <= 1'b1;
          rotation <= found_rotation;
          wrap     <= found_rotation != '0;
        end

        if (enable && (aligned || confirm)) begin
          word       <= rotated;
          word_valid <= 1'b1;
        end
      end
    end
  end

endmodule
