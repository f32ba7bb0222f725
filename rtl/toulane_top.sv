// ---------------------------------------------------------------------------
// toulane_top.sv    slice logic, seventeen lanes and shared control
// ---------------------------------------------------------------------------

module toulane_top #(
  parameter  int TRIM_BITS  = 6,
  localparam int LANES      = 17,
  localparam int DATA_LANES = 16,
  localparam int SAMPLERS   = 12,
  localparam int LINE_BITS  = 24,
  localparam int WORD_BITS  = 16,
  localparam int TX_BITS    = 8
) (
  // Slice reset, asynchronous assert
  input  logic                                rst_n,

  // APB3 on the local clock
  input  logic                                pclk,
  input  logic [11:0]                         paddr,
  input  logic                                psel,
  input  logic                                penable,
  input  logic                                pwrite,
  input  logic [31:0]                         pwdata,
  output logic [31:0]                         prdata,
  output logic                                pready,
  output logic                                pslverr,
  input  logic                                train_start,

  // TX toward tx_ser2
  input  logic                                tx_clk250,
  input  logic [DATA_LANES*WORD_BITS-1:0]     tx_data,
  output logic                                tx_ready,
  output logic [LANES*TX_BITS-1:0]            tx_word,

  // RX from rx_demux, trim toward the samplers
  input  logic                                rx_clk250,
  input  logic [LANES*LINE_BITS-1:0]          rx_samples,
  output logic [LANES-1:0]                    cal,
  output logic [LANES*SAMPLERS*TRIM_BITS-1:0] trim,
  output logic [DATA_LANES*WORD_BITS-1:0]     rx_data,
  output logic                                rx_valid,

  // Sideband, requests of this RX to the partner TX
  output logic [1:0]                          sb_req_pattern,
  output logic                                sb_req_repair,
  output logic [3:0]                          sb_req_index,
  output logic                                sb_req_toggle,
  input  logic                                sb_req_ack,

  // Sideband, requests of the partner RX to this TX
  input  logic [1:0]                          sb_tx_pattern,
  input  logic                                sb_tx_repair,
  input  logic [3:0]                          sb_tx_index,
  input  logic                                sb_tx_toggle,
  output logic                                sb_tx_ack,

  // Training status on pclk
  output logic [3:0]                          train_state,
  output logic [3:0]                          fail_state,
  output logic                                train_active,
  output logic                                train_failed,
  output logic [LANES-1:0]                    lane_fail
);

  localparam logic [TRIM_BITS-1:0] TRIM_MID = TRIM_BITS'(1 << (TRIM_BITS - 1));

  assign prdata         = '0;
  assign pready         = 1'b1;
  assign pslverr        = 1'b0;
  assign tx_ready       = 1'b0;
  assign tx_word        = '0;
  assign cal            = '0;
  assign trim           = {LANES*SAMPLERS{TRIM_MID}};
  assign rx_data        = '0;
  assign rx_valid       = 1'b0;
  assign sb_req_pattern = '0;
  assign sb_req_repair  = 1'b0;
  assign sb_req_index   = '0;
  assign sb_req_toggle  = 1'b0;
  assign sb_tx_ack      = 1'b0;
  assign train_state    = '0;
  assign fail_state     = '0;
  assign train_active   = 1'b0;
  assign train_failed   = 1'b0;
  assign lane_fail      = '0;

endmodule
