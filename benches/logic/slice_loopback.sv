// ---------------------------------------------------------------------------
// slice_loopback.sv    slice looped back through the model channel
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module slice_loopback #(
  parameter int LANES      = 17,
  parameter int DATA_LANES = 16,
  parameter int SAMPLERS   = 12,
  parameter int TRIM_BITS  = 7
);

  localparam int          REQUEST_BITS = 8;
  localparam int          PRBS_WORDS   = 127;
  localparam int          LANE_PHASE   = 5;
  localparam logic [15:0] MARKER       = 16'hC5A3;

  // ---------------------------------------------------------------------------
  // Clocks and reset
  // ---------------------------------------------------------------------------

  // rx_clk250 follows tx_clk250 by 1 ns and can be stopped. pclk runs at
  // 50 MHz from its own source.
  logic pclk        = 1'b0;
  logic tx_clk250   = 1'b0;
  logic rx_clk250;
  logic rx_clock_on = 1'b1;
  logic rx_source   = 1'b0;
  logic rst_n       = 1'b0;

  always #10 pclk      = !pclk;
  always #2  tx_clk250 = !tx_clk250;

  always @(tx_clk250)
    rx_source <= #1 tx_clk250;

  assign rx_clk250 = rx_source & rx_clock_on;

  // ---------------------------------------------------------------------------
  // Slice
  // ---------------------------------------------------------------------------

  logic [11:0]                         paddr       = '0;
  logic                                psel        = 1'b0;
  logic                                penable     = 1'b0;
  logic                                pwrite      = 1'b0;
  logic [31:0]                         pwdata      = '0;
  logic [31:0]                         prdata;
  logic                                pready, pslverr;
  logic                                train_start = 1'b0;
  logic [DATA_LANES*16-1:0]            tx_data     = '0;
  logic                                tx_ready;
  logic [LANES*8-1:0]                  tx_word;
  logic [LANES*24-1:0]                 rx_samples;
  logic [LANES-1:0]                    cal;
  logic [LANES*SAMPLERS*TRIM_BITS-1:0] trim;
  logic [DATA_LANES*16-1:0]            rx_data;
  logic                                rx_valid;
  logic [1:0]                          sb_req_pattern;
  logic                                sb_req_repair, sb_req_toggle, sb_tx_ack;
  logic [3:0]                          sb_req_index;
  logic                                sb_req_ack;
  logic [1:0]                          sb_tx_pattern;
  logic                                sb_tx_repair, sb_tx_toggle;
  logic [3:0]                          sb_tx_index;
  logic [3:0]                          train_state, fail_state;
  logic                                train_active, train_failed;
  logic [LANES-1:0]                    lane_fail;

  toulane_top #(.TRIM_BITS(TRIM_BITS)) dut (
    .rst_n          (rst_n),
    .pclk           (pclk),
    .paddr          (paddr),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .train_start    (train_start),
    .tx_clk250      (tx_clk250),
    .tx_data        (tx_data),
    .tx_ready       (tx_ready),
    .tx_word        (tx_word),
    .rx_clk250      (rx_clk250),
    .rx_samples     (rx_samples),
    .cal            (cal),
    .trim           (trim),
    .rx_data        (rx_data),
    .rx_valid       (rx_valid),
    .sb_req_pattern (sb_req_pattern),
    .sb_req_repair  (sb_req_repair),
    .sb_req_index   (sb_req_index),
    .sb_req_toggle  (sb_req_toggle),
    .sb_req_ack     (sb_req_ack),
    .sb_tx_pattern  (sb_tx_pattern),
    .sb_tx_repair   (sb_tx_repair),
    .sb_tx_index    (sb_tx_index),
    .sb_tx_toggle   (sb_tx_toggle),
    .sb_tx_ack      (sb_tx_ack),
    .train_state    (train_state),
    .fail_state     (fail_state),
    .train_active   (train_active),
    .train_failed   (train_failed),
    .lane_fail      (lane_fail)
  );

  model_channel #(.LANES(LANES), .SAMPLERS(SAMPLERS), .TRIM_BITS(TRIM_BITS)) channel (
    .tx_clk     (tx_clk250),
    .rx_clk     (rx_clk250),
    .rst_n      (rst_n),
    .tx_words   (tx_word),
    .trim_codes (trim),
    .cal        (cal),
    .rx_lines   (rx_samples)
  );

  // ---------------------------------------------------------------------------
  // Sideband loop
  // ---------------------------------------------------------------------------

  // Every request bit and the acknowledge have their own transport delay, a
  // common part plus a per-bit skew. ack_stuck holds the acknowledge low as
  // a partner in reset does.
  logic [REQUEST_BITS-1:0] request, request_late;
  logic                    ack_late;
  logic                    ack_stuck = 1'b0;
  real                     request_delay [REQUEST_BITS];
  real                     ack_delay;

  assign request = {sb_req_toggle, sb_req_index, sb_req_repair, sb_req_pattern};
  assign {sb_tx_toggle, sb_tx_index, sb_tx_repair, sb_tx_pattern} = request_late;
  assign sb_req_ack = ack_late & !ack_stuck;

  initial begin
    for (int i = 0; i < REQUEST_BITS; i++)
      request_delay[i] = 0.0;
    ack_delay = 0.0;
  end

  for (genvar i = 0; i < REQUEST_BITS; i++) begin : request_line
    initial request_late[i] = 1'b0;
    always @(request[i])
      request_late[i] <= #(request_delay[i]) request[i];
  end

  initial ack_late = 1'b0;
  always @(sb_tx_ack)
    ack_late <= #(ack_delay) sb_tx_ack;

  // Common delay in word clocks of 8 ns, skew up to skew_ns on every bit
  task automatic set_sideband(input int words, input real skew_ns, inout int seed);
    for (int i = 0; i < REQUEST_BITS; i++)
      request_delay[i] = 8.0 * words + skew_ns * real'($urandom(seed) % 1000) / 1000.0;
    ack_delay = 8.0 * words + skew_ns * real'($urandom(seed) % 1000) / 1000.0;
  endtask

  // ---------------------------------------------------------------------------
  // APB
  // ---------------------------------------------------------------------------

  localparam int APB_WAIT = 200;

  // Bench signals change on falling edges, so the slice never races them.
  task automatic apb_write(input logic [11:0] address, input logic [31:0] data, output bit done);
    @(negedge pclk);
    paddr   = address;
    pwdata  = data;
    pwrite  = 1'b1;
    psel    = 1'b1;
    @(negedge pclk);
    penable = 1'b1;
    done    = 1'b0;
    for (int cycle = 0; cycle < APB_WAIT && !done; cycle++) begin
      @(posedge pclk);
      done = pready;
    end
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [11:0] address, output logic [31:0] data, output bit done,
                          output bit error);
    @(negedge pclk);
    paddr   = address;
    pwrite  = 1'b0;
    psel    = 1'b1;
    @(negedge pclk);
    penable = 1'b1;
    done    = 1'b0;
    error   = 1'b0;
    data    = '0;
    for (int cycle = 0; cycle < APB_WAIT && !done; cycle++) begin
      @(posedge pclk);
      done  = pready;
      data  = prdata;
      error = pslverr;
    end
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // User data
  // ---------------------------------------------------------------------------

  // Lane l sends PRBS7 word t + 5 l of one stream of 127 words, so a word
  // identifies its time and a lane on the wrong place shows as errors.
  logic [15:0] prbs_table [PRBS_WORDS];
  int          tx_time;
  logic        send_marker = 1'b0;
  int          marker_sent;

  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int t = 0; t < PRBS_WORDS; t++)
      for (int i = 0; i < 16; i++) begin
        prbs_table[t][i] = state[6] ^ state[5];
        state = {state[5:0], prbs_table[t][i]};
      end
    tx_time     = 0;
    marker_sent = 0;
  end

  always @(posedge tx_clk250) begin
    if (tx_ready) begin
      for (int lane = 0; lane < DATA_LANES; lane++)
        tx_data[lane*16 +: 16] <= send_marker ? MARKER
                                              : prbs_table[(tx_time + LANE_PHASE * lane) % PRBS_WORDS];
      if (send_marker)
        marker_sent <= marker_sent + 1;
      tx_time <= (tx_time + 1) % PRBS_WORDS;
    end
  end

  // ---------------------------------------------------------------------------
  // Received data check
  // ---------------------------------------------------------------------------

  // Lane 0 gives the stream time, and every lane is checked against it. A
  // word with the marker on every lane is counted as a marker and skipped,
  // and a marker on only some lanes is a split marker.
  bit          checking = 1'b0;
  longint      rx_words;
  longint      rx_bit_errors;
  longint      lane_errors [DATA_LANES];
  int          markers_whole;
  int          markers_split;
  int          unplaced_words;

  task automatic clear_check();
    rx_words       = 0;
    rx_bit_errors  = 0;
    markers_whole  = 0;
    markers_split  = 0;
    unplaced_words = 0;
    for (int lane = 0; lane < DATA_LANES; lane++)
      lane_errors[lane] = 0;
  endtask

  always @(posedge rx_clk250) begin
    if (checking && rx_valid) begin
      int marker_lanes;
      int time_index;
      marker_lanes = 0;
      for (int lane = 0; lane < DATA_LANES; lane++)
        marker_lanes += int'(rx_data[lane*16 +: 16] == MARKER);
      if (marker_lanes == DATA_LANES) begin
        markers_whole++;
      end else begin
        if (marker_lanes > 0)
          markers_split++;
        time_index = -1;
        for (int t = 0; t < PRBS_WORDS; t++)
          if (prbs_table[t] == rx_data[15:0])
            time_index = t;
        if (time_index < 0) begin
          unplaced_words++;
          rx_bit_errors += 16 * DATA_LANES;
        end else begin
          for (int lane = 0; lane < DATA_LANES; lane++) begin
            int wrong;
            wrong = $countones(rx_data[lane*16 +: 16]
                               ^ prbs_table[(time_index + LANE_PHASE * lane) % PRBS_WORDS]);
            lane_errors[lane] += wrong;
            rx_bit_errors     += wrong;
          end
        end
      end
      rx_words++;
    end
  end

  // ---------------------------------------------------------------------------
  // Training
  // ---------------------------------------------------------------------------

  localparam int STATE_ACTIVE = 7;
  localparam int STATE_FAILED = 8;

  // Word clocks are counted on tx_clk250 from the edge that raises
  // train_start, which is held for five of them.
  task automatic reset_slice();
    rst_n = 1'b0;
    repeat (4) @(posedge pclk);
    @(negedge pclk);
    rst_n = 1'b1;
    repeat (4) @(posedge pclk);
  endtask

  task automatic train(input int limit_words, output int words, output bit ended);
    @(negedge pclk);
    train_start = 1'b1;
    words = 0;
    ended = 1'b0;
    while (words < limit_words && !ended) begin
      repeat (2) @(posedge tx_clk250);
      words++;
      if (words == 5)
        train_start = 1'b0;
      ended = words > 5 && (train_active || train_failed);
    end
    train_start = 1'b0;
  endtask

  task automatic run_words(input int count);
    repeat (2 * count) @(posedge tx_clk250);
  endtask

endmodule
