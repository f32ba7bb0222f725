// ---------------------------------------------------------------------------
// repair_tb.sv    shift repair onto the spare
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module repair_tb;

  logic           enable = 1'b0;
  logic [3:0]     index = '0;
  logic [255:0]   logical_in;
  logic [271:0]   physical_out;
  logic [255:0]   logical_out;

  // The RX side reads the TX side's physical lanes, so a round trip must
  // give the logical words back for every index.
  toulane_repair #(.WIDTH(16)) dut (
    .enable       (enable),
    .index        (index),
    .logical_in   (logical_in),
    .physical_out (physical_out),
    .physical_in  (physical_out),
    .logical_out  (logical_out)
  );

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  function automatic logic [15:0] physical(input int p);
    return physical_out[p*16 +: 16];
  endfunction

  initial begin
    bit ok_trip, ok_idle, ok_place;
    for (int l = 0; l < 16; l++)
      logical_in[l*16 +: 16] = 16'hA000 + 16'(l);

    #1;
    ok_place = physical(16) == '0;
    for (int p = 0; p < 16; p++)
      if (physical(p) != 16'hA000 + 16'(p))
        ok_place = 1'b0;
    report("no_repair_identity", ok_place && logical_out == logical_in, $sformatf("spare %h", physical(16)));

    ok_trip  = 1'b1;
    ok_idle  = 1'b1;
    ok_place = 1'b1;
    enable   = 1'b1;
    for (int i = 0; i < 16; i++) begin
      index = 4'(i);
      #1;
      if (logical_out != logical_in)
        ok_trip = 1'b0;
      if (physical(i) != '0)
        ok_idle = 1'b0;
      for (int l = 0; l < 16; l++)
        if (physical(l < i ? l : l + 1) != 16'hA000 + 16'(l))
          ok_place = 1'b0;
    end
    report("every_index_round_trip", ok_trip, "");
    report("failed_lane_idle", ok_idle, "");
    report("lanes_shift_toward_spare", ok_place, "");

    $display("bench done");
    $finish;
  end

endmodule
