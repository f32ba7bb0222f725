// ---------------------------------------------------------------------------
// toulane_sideband.sv    training requests to the partner TX
// ---------------------------------------------------------------------------

module toulane_sideband (
  input  logic        clk,
  input  logic        rst_n,

  // From the sequencer
  input  logic        issue,
  input  logic [1:0]  pattern,
  input  logic        repair,
  input  logic [3:0]  index,
  input  logic [15:0] timeout,

  // Pins
  output logic [1:0]  req_pattern,
  output logic        req_repair,
  output logic [3:0]  req_index,
  output logic        req_toggle,
  input  logic        ack_toggle,

  // Outcome of the last request, one cycle each
  output logic        acked,
  output logic        timed_out,
  output logic        busy
);

  typedef enum logic [1:0] {IDLE, RESYNC, SEND, WAIT} state_t;

  state_t      state;
  logic        ack_sync, ack_q;
  logic        edge_seen;
  logic [1:0]  next_pattern;
  logic        next_repair;
  logic [3:0]  next_index;
  logic [15:0] timer;

  toulane_sync ack_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ack_toggle),
    .q     (ack_sync)
  );

  assign busy = state != IDLE;

  // ---------------------------------------------------------------------------
  // Request and acknowledge
  // ---------------------------------------------------------------------------

  // After a time-out the toggles can be out of step, and a late answer to the
  // old request would then look like an answer to the new one. A new request
  // therefore waits in RESYNC until the acknowledge matches the request
  // toggle, and only an acknowledge edge seen after the new toggle counts.
  // The fields change one cycle before the toggle, so they are stable when
  // the partner sees it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      ack_q        <= 1'b0;
      edge_seen    <= 1'b0;
      next_pattern <= '0;
      next_repair  <= 1'b0;
      next_index   <= '0;
      timer        <= '0;
      req_pattern  <= '0;
      req_repair   <= 1'b0;
      req_index    <= '0;
      req_toggle   <= 1'b0;
      acked        <= 1'b0;
      timed_out    <= 1'b0;
    end else begin
      ack_q     <= ack_sync;
      acked     <= 1'b0;
      timed_out <= 1'b0;

      if (state != IDLE)
        timer <= timer + 16'd1;

      if (issue) begin
        next_pattern <= pattern;
        next_repair  <= repair;
        next_index   <= index;
        timer        <= '0;
        state        <= RESYNC;
      end else begin
        case (state)

          RESYNC: begin
            if (ack_sync == req_toggle) begin
              req_pattern <= next_pattern;
              req_repair  <= next_repair;
              req_index   <= next_index;
              state       <= SEND;
            end
          end

          SEND: begin
            req_toggle <= !req_toggle;
            edge_seen  <= 1'b0;
            state      <= WAIT;
          end

          WAIT: begin
            if (ack_sync != ack_q)
              edge_seen <= 1'b1;
            if ((edge_seen || ack_sync != ack_q) && ack_sync == req_toggle) begin
              acked <= 1'b1;
              state <= IDLE;
            end
          end

          default: ;
        endcase

        if (state != IDLE && timer >= timeout) begin
          timed_out <= 1'b1;
          state     <= IDLE;
        end
      end
    end
  end

endmodule
