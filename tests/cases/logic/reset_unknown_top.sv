// ---------------------------------------------------------------------------
// reset_unknown_top.sv    slice stand-in with five unknown output bits
// ---------------------------------------------------------------------------

// Known answer for the reset test. rx_data[37] is never driven, sb_req_index
// floats on its two upper bits, tx_word[0] is unknown only in reset and
// lane_fail[16] only after it, so the test must report five unknown bits of
// 1909.
module toulane_top #(
  parameter int TRIM_BITS = 7
) (
  input  logic          rst_n,
  input  logic          pclk,
  input  logic [11:0]   paddr,
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [31:0]   pwdata,
  output logic [31:0]   prdata,
  output logic          pready,
  output logic          pslverr,
  input  logic          train_start,
  input  logic          tx_clk250,
  input  logic [255:0]  tx_data,
  output logic          tx_ready,
  output logic [135:0]  tx_word,
  input  logic          rx_clk250,
  input  logic [407:0]  rx_samples,
  output logic [16:0]   cal,
  output logic [17*12*TRIM_BITS-1:0] trim,
  output logic [255:0]  rx_data,
  output logic          rx_valid,
  output logic [1:0]    sb_req_pattern,
  output logic          sb_req_repair,
  output logic [3:0]    sb_req_index,
  output logic          sb_req_toggle,
  input  logic          sb_req_ack,
  input  logic [1:0]    sb_tx_pattern,
  input  logic          sb_tx_repair,
  input  logic [3:0]    sb_tx_index,
  input  logic          sb_tx_toggle,
  output logic          sb_tx_ack,
  output logic [3:0]    train_state,
  output logic [3:0]    fail_state,
  output logic          train_active,
  output logic          train_failed,
  output logic [16:0]   lane_fail
);

  logic floating_bit;

  assign prdata         = '0;
  assign pready         = 1'b1;
  assign pslverr        = 1'b0;
  assign tx_ready       = 1'b0;
  assign tx_word        = {135'd0, rst_n ? 1'b0 : 1'bx};
  assign cal            = '0;
  assign trim           = '0;
  assign rx_data        = {218'd0, floating_bit, 37'd0};
  assign rx_valid       = 1'b0;
  assign sb_req_pattern = '0;
  assign sb_req_repair  = 1'b0;
  assign sb_req_index   = 4'bzz00;
  assign sb_req_toggle  = 1'b0;
  assign sb_tx_ack      = 1'b0;
  assign train_state    = '0;
  assign fail_state     = '0;
  assign train_active   = 1'b0;
  assign train_failed   = 1'b0;
  assign lane_fail      = {rst_n ? 1'bx : 1'b0, 16'd0};

endmodule
