// ---------------------------------------------------------------------------
// trim_tb.sv    trim search against model samplers
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_tb;

  localparam int SAMPLERS = 12;
  localparam int STEP_UV  = 1900;
  localparam int LAG      = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [7:0]  settle_lines = 8'd4;
  logic [23:0] samples = '0;
  logic        code_load = 1'b0;
  logic [71:0] code_value = '0;
  logic        cal;
  logic [71:0] code;
  logic [59:0] count;
  logic [11:0] fail;
  logic        done;

  toulane_trim dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .run          (run),
    .settle_lines (settle_lines),
    .samples      (samples),
    .code_load    (code_load),
    .code_value   (code_value),
    .cal          (cal),
    .code         (code),
    .count        (count),
    .fail         (fail),
    .done         (done)
  );

  always #2 clk = !clk;

  // ---------------------------------------------------------------------------
  // Model samplers
  // ---------------------------------------------------------------------------

  // Sampler k decides 1 when its noise exceeds offset - (code - 32) * step,
  // with the code and cal of LAG edges before, as the channel of the logic
  // bench applies them. Outside cal the inputs are random data.
  int          offset_uv [SAMPLERS];
  int          noise_uv = 0;
  int          seed = 17;
  logic [71:0] code_seen [LAG];
  logic        cal_seen  [LAG];

  function automatic int code_of(input logic [71:0] codes, input int k);
    return int'(codes[k*6 +: 6]);
  endfunction

  always @(posedge clk) begin
    logic [23:0] line;
    for (int i = 0; i < 24; i++) begin
      int k, noise;
      k     = i % SAMPLERS;
      noise = noise_uv == 0 ? 0 : $dist_normal(seed, 0, noise_uv);
      if (cal_seen[LAG-1])
        line[i] = noise > offset_uv[k] - (code_of(code_seen[LAG-1], k) - 32) * STEP_UV;
      else
        line[i] = $urandom(seed) % 2;
    end
    samples <= line;
    for (int j = LAG - 1; j > 0; j--) begin
      code_seen[j] = code_seen[j-1];
      cal_seen[j]  = cal_seen[j-1];
    end
    code_seen[0] = code;
    cal_seen[0]  = cal;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic search();
    int cycles;
    @(negedge clk);
    run = 1'b1;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!done && cycles < 1000);
    run = 1'b0;
    @(negedge clk);
  endtask

  function automatic int residual(input int k);
    return offset_uv[k] - (code_of(code, k) - 32) * STEP_UV;
  endfunction

  function automatic int magnitude(input int v);
    return v < 0 ? -v : v;
  endfunction

  // Worst residual over the twelve samplers and any failure
  int worst;
  bit any_fail, count_wrong;

  task automatic judge();
    worst       = 0;
    any_fail    = fail != '0;
    count_wrong = 1'b0;
    for (int k = 0; k < SAMPLERS; k++) begin
      int c;
      if (magnitude(residual(k)) > worst)
        worst = magnitude(residual(k));
      c = int'(count[k*5 +: 5]);
      if (noise_uv == 0 && c != (residual(k) < 0 ? 16 : 0))
        count_wrong = 1'b1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  bit ok;

  initial begin
    for (int j = 0; j < LAG; j++) begin
      code_seen[j] = '0;
      cal_seen[j]  = 1'b0;
    end
    repeat (2) @(negedge clk);
    report("reset_mid_code", code == {12{6'd32}} && !cal && !done, $sformatf("%h", code));
    rst_n = 1'b1;

    // Noiseless, offsets across the range in steps that are not a multiple of the trim step
    ok = 1'b1;
    for (int set = 0; set < 10; set++) begin
      for (int k = 0; k < SAMPLERS; k++)
        offset_uv[k] = -55000 + ((k * 10 + set) * 937) % 110000;
      search();
      judge();
      if (worst > STEP_UV || any_fail || count_wrong) begin
        ok = 1'b0;
        $display("set %0d: worst %0d uV, fail %b, count wrong %0d", set, worst, fail, count_wrong);
      end
    end
    report("noiseless_sweep", ok, "");

    // With noise no sampler in range fails, and the code stays within two steps
    for (int n = 0; n < 2; n++) begin
      noise_uv = n == 0 ? 500 : 2000;
      ok = 1'b1;
      for (int set = 0; set < 10; set++) begin
        for (int k = 0; k < SAMPLERS; k++)
          offset_uv[k] = -55000 + ((k * 10 + set) * 937) % 110000;
        search();
        judge();
        if (worst > 2 * STEP_UV || any_fail) begin
          ok = 1'b0;
          $display("noise %0d set %0d: worst %0d uV, fail %b", noise_uv, set, worst, fail);
        end
      end
      report(n == 0 ? "noise_500uv" : "noise_2mv", ok, "");
    end
    noise_uv = 0;

    // Offsets beyond the range are flagged at the code they end on
    for (int k = 0; k < SAMPLERS; k++)
      offset_uv[k] = k % 3 == 0 ? 70000 : k % 3 == 1 ? -70000 : 1000 * k;
    search();
    ok = 1'b1;
    for (int k = 0; k < SAMPLERS; k++) begin
      bit expect_fail;
      int expect_code;
      expect_fail = k % 3 != 2;
      expect_code = k % 3 == 0 ? 63 : 0;
      if (fail[k] != expect_fail || expect_fail && code_of(code, k) != expect_code)
        ok = 1'b0;
    end
    report("beyond_range_flagged", ok, $sformatf("fail %b", fail));

    // Just inside the range at both ends must not fail. The search ends on
    // the highest code whose decisions are still zeros, so 58.8 mV ends on 62
    // with ones at 63, and -59.9 mV on 0 with zeros there.
    for (int k = 0; k < SAMPLERS; k++)
      offset_uv[k] = k % 2 == 0 ? 58800 : -59900;
    search();
    ok = fail == '0;
    for (int k = 0; k < SAMPLERS; k++)
      if (code_of(code, k) != (k % 2 == 0 ? 62 : 0))
        ok = 1'b0;
    report("edge_in_range_passes", ok, $sformatf("fail %b codes %h counts %h", fail, code, count));

    // Override
    code_value = {12{6'd5}};
    @(negedge clk);
    code_load = 1'b1;
    @(negedge clk);
    code_load = 1'b0;
    report("override_load", code == {12{6'd5}}, $sformatf("%h", code));

    $display("bench done");
    $finish;
  end

endmodule
