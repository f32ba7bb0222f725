// ---------------------------------------------------------------------------
// reset_tb.sv    slice outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int LANES      = 17;
  localparam int DATA_LANES = 16;
  localparam int SAMPLERS   = 12;
  localparam int TRIM_BITS  = 7;

  // ---------------------------------------------------------------------------
  // Inputs held at known values
  // ---------------------------------------------------------------------------

  logic                                rst_n       = 1'b0;
  logic                                pclk        = 1'b0;
  logic                                tx_clk250   = 1'b0;
  logic                                rx_clk250   = 1'b0;
  logic [11:0]                         paddr       = '0;
  logic                                psel        = 1'b0;
  logic                                penable     = 1'b0;
  logic                                pwrite      = 1'b0;
  logic [31:0]                         pwdata      = '0;
  logic                                train_start = 1'b0;
  logic [DATA_LANES*16-1:0]            tx_data     = '0;
  logic [LANES*24-1:0]                 rx_samples  = '0;
  logic                                sb_req_ack  = 1'b0;
  logic [1:0]                          sb_tx_pattern = '0;
  logic                                sb_tx_repair  = 1'b0;
  logic [3:0]                          sb_tx_index   = '0;
  logic                                sb_tx_toggle  = 1'b0;

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  logic [31:0]                         prdata;
  logic                                pready, pslverr, tx_ready, rx_valid;
  logic [LANES*8-1:0]                  tx_word;
  logic [LANES-1:0]                    cal;
  logic [LANES*SAMPLERS*TRIM_BITS-1:0] trim;
  logic [DATA_LANES*16-1:0]            rx_data;
  logic [1:0]                          sb_req_pattern;
  logic                                sb_req_repair, sb_req_toggle, sb_tx_ack;
  logic [3:0]                          sb_req_index;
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

  always #10 pclk      = !pclk;
  always #2  tx_clk250 = !tx_clk250;
  always #2  rx_clk250 = !rx_clk250;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  // A bit is counted unknown once, whichever check finds it. Ports are
  // numbered in the order inspect_all takes them.
  localparam int MAX_BITS = 4096;

  int           total_bits;
  int           unknown_bits;
  bit [MAX_BITS-1:0] unknown_seen [32];
  int                port;

  task automatic inspect(input string name, input logic [MAX_BITS-1:0] value, input int width,
                         input int pass);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        if (!unknown_seen[port][i]) begin
          unknown_seen[port][i] = 1'b1;
          unknown_bits++;
        end
        count++;
      end
    if (pass == 0)
      total_bits += width;
    if (count > 0)
      $display("%s: %0d of %0d bits unknown at check %0d", name, count, width, pass);
    port++;
  endtask

  task automatic inspect_all(input int pass);
    port = 0;
    inspect("prdata",         MAX_BITS'(prdata),         $bits(prdata),         pass);
    inspect("pready",         MAX_BITS'(pready),         $bits(pready),         pass);
    inspect("pslverr",        MAX_BITS'(pslverr),        $bits(pslverr),        pass);
    inspect("tx_ready",       MAX_BITS'(tx_ready),       $bits(tx_ready),       pass);
    inspect("tx_word",        MAX_BITS'(tx_word),        $bits(tx_word),        pass);
    inspect("cal",            MAX_BITS'(cal),            $bits(cal),            pass);
    inspect("trim",           MAX_BITS'(trim),           $bits(trim),           pass);
    inspect("rx_data",        MAX_BITS'(rx_data),        $bits(rx_data),        pass);
    inspect("rx_valid",       MAX_BITS'(rx_valid),       $bits(rx_valid),       pass);
    inspect("sb_req_pattern", MAX_BITS'(sb_req_pattern), $bits(sb_req_pattern), pass);
    inspect("sb_req_repair",  MAX_BITS'(sb_req_repair),  $bits(sb_req_repair),  pass);
    inspect("sb_req_index",   MAX_BITS'(sb_req_index),   $bits(sb_req_index),   pass);
    inspect("sb_req_toggle",  MAX_BITS'(sb_req_toggle),  $bits(sb_req_toggle),  pass);
    inspect("sb_tx_ack",      MAX_BITS'(sb_tx_ack),      $bits(sb_tx_ack),      pass);
    inspect("train_state",    MAX_BITS'(train_state),    $bits(train_state),    pass);
    inspect("fail_state",     MAX_BITS'(fail_state),     $bits(fail_state),     pass);
    inspect("train_active",   MAX_BITS'(train_active),   $bits(train_active),   pass);
    inspect("train_failed",   MAX_BITS'(train_failed),   $bits(train_failed),   pass);
    inspect("lane_fail",      MAX_BITS'(lane_fail),      $bits(lane_fail),      pass);
  endtask

  // Casting a narrow vector up fills with zeros, so an X stays in its own
  // bit and the fill is never counted.
  initial begin
    total_bits   = 0;
    unknown_bits = 0;
    for (int p = 0; p < 32; p++)
      unknown_seen[p] = '0;

    // In reset with every clock running
    repeat (8) @(posedge pclk);
    inspect_all(0);

    // Released, idle
    @(negedge pclk);
    rst_n = 1'b1;
    repeat (32) @(posedge pclk);
    inspect_all(1);

    $display("reset_output_bits = %0d", total_bits);
    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("reset_tb done");
    $finish;
  end

endmodule
