// ---------------------------------------------------------------------------
// toulane_sideband_tx.sv    TX answer to the partner's requests
// ---------------------------------------------------------------------------

module toulane_sideband_tx (
  input  logic       clk,
  input  logic       rst_n,

  // Pins from the partner RX
  input  logic [1:0] req_pattern,
  input  logic       req_repair,
  input  logic [3:0] req_index,
  input  logic       req_toggle,
  output logic       ack_toggle,

  // Request in force
  output logic [1:0] pattern,
  output logic       repair,
  output logic [3:0] index
);

  logic toggle_sync, seen, apply;

  toulane_sync toggle_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (req_toggle),
    .q     (toggle_sync)
  );

  // The fields are held since before the toggle, so they are sampled here
  // without synchronisers. The acknowledge follows a cycle after they apply.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen       <= 1'b0;
      apply      <= 1'b0;
      ack_toggle <= 1'b0;
      pattern    <= '0;
      repair     <= 1'b0;
      index      <= '0;
    end else begin
      apply <= 1'b0;
      if (toggle_sync != seen) begin
        seen    <= toggle_sync;
        apply   <= 1'b1;
        pattern <= req_pattern;
        repair  <= req_repair;
        index   <= req_index;
      end
      if (apply)
        ack_toggle <= seen;
    end
  end

endmodule
