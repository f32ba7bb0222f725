// ---------------------------------------------------------------------------
// toulane_repair.sv    shift repair of one lane onto the spare
// ---------------------------------------------------------------------------

module toulane_repair #(
  parameter  int WIDTH      = 16,
  localparam int DATA_LANES = 16,
  localparam int LANES      = 17
) (
  input  logic                        enable,
  input  logic [3:0]                  index,

  // TX side, logical to physical
  input  logic [DATA_LANES*WIDTH-1:0] logical_in,
  output logic [LANES*WIDTH-1:0]      physical_out,

  // RX side, physical to logical
  input  logic [LANES*WIDTH-1:0]      physical_in,
  output logic [DATA_LANES*WIDTH-1:0] logical_out
);

  // Logical lanes from index up move one place toward the spare. The failed
  // physical lane and an unused spare carry zeros.
  always_comb begin
    for (int p = 0; p < LANES; p++) begin
      if (enable && p == int'(index))
        physical_out[p*WIDTH +: WIDTH] = '0;
      else if (enable && p > int'(index))
        physical_out[p*WIDTH +: WIDTH] = logical_in[(p-1)*WIDTH +: WIDTH];
      else if (p < DATA_LANES)
        physical_out[p*WIDTH +: WIDTH] = logical_in[p*WIDTH +: WIDTH];
      else
        physical_out[p*WIDTH +: WIDTH] = '0;
    end

    for (int l = 0; l < DATA_LANES; l++) begin
      if (enable && l >= int'(index))
        logical_out[l*WIDTH +: WIDTH] = physical_in[(l+1)*WIDTH +: WIDTH];
      else
        logical_out[l*WIDTH +: WIDTH] = physical_in[l*WIDTH +: WIDTH];
    end
  end

endmodule
