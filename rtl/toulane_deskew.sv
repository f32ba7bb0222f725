// ---------------------------------------------------------------------------
// toulane_deskew.sv    slice alignment of the lane rotations
// ---------------------------------------------------------------------------

module toulane_deskew #(
  localparam int LANES     = 17,
  localparam int WORD_BITS = 16,
  localparam int MAX_DELAY = 2
) (
  input  logic                         clk,
  input  logic                         rst_n,

  // Delays are taken on load and held until the next one
  input  logic                         load,
  input  logic [LANES-1:0]             usable,
  input  logic [LANES*4-1:0]           rotation,

  // Aligned words of every lane, one tick per word
  input  logic                         tick,
  input  logic [LANES*WORD_BITS-1:0]   words_in,
  output logic [LANES*WORD_BITS-1:0]   words_out,

  output logic [LANES*2-1:0]           delay,
  output logic [4:0]                   reference,
  output logic                         reference_found
);

  // ---------------------------------------------------------------------------
  // Word delay of each lane
  // ---------------------------------------------------------------------------

  // A lane whose word starts u bits into the raw frame delivers it
  // ceil(u/16) words late. The rotations give u only modulo 16, so each is
  // unwrapped against the first usable lane, taking the difference in -8..7,
  // which holds for any skew within the 2 UI the lanes are trained over.
  logic [4:0]        first;
  logic              found;
  logic signed [5:0] unwrapped [LANES];
  logic [1:0]        late      [LANES];
  logic [1:0]        latest;

  always_comb begin
    first = '0;
    found = 1'b0;
    for (int l = LANES - 1; l >= 0; l--) begin
      if (usable[l]) begin
        first = 5'(l);
        found = 1'b1;
      end
    end

    latest = '0;
    for (int l = 0; l < LANES; l++) begin
      logic signed [3:0] difference;
      difference   = $signed(rotation[l*4 +: 4] - rotation[first*4 +: 4]);
      unwrapped[l] = $signed({2'b00, rotation[first*4 +: 4]}) + 6'(difference);
      if (unwrapped[l] <= 0)
        late[l] = 2'd0;
      else if (unwrapped[l] <= 16)
        late[l] = 2'd1;
      else
        late[l] = 2'd2;
      if (usable[l] && late[l] > latest)
        latest = late[l];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay           <= '0;
      reference       <= '0;
      reference_found <= 1'b0;
    end else if (load) begin
      reference       <= first;
      reference_found <= found;
      for (int l = 0; l < LANES; l++)
        delay[l*2 +: 2] <= usable[l] ? latest - late[l] : 2'd0;
    end
  end

  // ---------------------------------------------------------------------------
  // Delay lines
  // ---------------------------------------------------------------------------

  logic [LANES*WORD_BITS-1:0] previous, older;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      older    <= '0;
    end else if (tick) begin
      previous <= words_in;
      older    <= previous;
    end
  end

  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      case (delay[l*2 +: 2])
        2'd1:    words_out[l*WORD_BITS +: WORD_BITS] = previous[l*WORD_BITS +: WORD_BITS];
        2'd2:    words_out[l*WORD_BITS +: WORD_BITS] = older[l*WORD_BITS +: WORD_BITS];
        default: words_out[l*WORD_BITS +: WORD_BITS] = words_in[l*WORD_BITS +: WORD_BITS];
      endcase
    end
  end

endmodule
