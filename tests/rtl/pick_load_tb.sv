// ---------------------------------------------------------------------------
// pick_load_tb.sv    loaded pick taken as a settled pick
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module pick_load_tb;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              lock = 1'b0;
  logic              pick_load = 1'b0;
  logic signed [2:0] pick_value = '0;
  logic [51:0]       window = '0;
  logic              window_valid = 1'b0;
  logic              tail_valid = 1'b0;
  logic              vote_valid = 1'b0;
  logic              upf = 1'b0;
  logic              downf = 1'b0;
  logic signed [2:0] vote_pick = '0;
  logic              step_up = 1'b0;
  logic              step_down = 1'b0;

  logic signed [2:0] pick;
  logic              pick_set, locked, tracking, wrap, sticky;

  toulane_pick dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .lock         (lock),
    .sticky_clear (1'b0),
    .pick_load    (pick_load),
    .pick_value   (pick_value),
    .window       (window),
    .window_valid (window_valid),
    .tail_valid   (tail_valid),
    .vote_valid   (vote_valid),
    .upf          (upf),
    .downf        (downf),
    .vote_pick    (vote_pick),
    .step_up      (step_up),
    .step_down    (step_down),
    .pick         (pick),
    .pick_set     (pick_set),
    .locked       (locked),
    .tracking     (tracking),
    .wrap         (wrap),
    .sticky       (sticky)
  );

  always #2 clk = !clk;

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic restart();
    rst_n = 1'b0;
    lock  = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic load(input int value);
    pick_load  = 1'b1;
    pick_value = 3'(value);
    @(negedge clk);
    pick_load  = 1'b0;
  endtask

  // Words whose only edges lie between phases c and c+1, which the
  // histogram would turn into a pick other than the loaded one
  task automatic words(input int c, input int count);
    logic level = 1'b0;
    logic [51:0] w;
    tail_valid = 1'b1;
    for (int word = 0; word < count; word++) begin
      for (int i = -4; i < 48; i++) begin
        w[i + 4] = level;
        if (((i % 3) + 3) % 3 == c)
          level = !level;
      end
      window       = w;
      window_valid = 1'b1;
      @(negedge clk);
      window_valid = 1'b0;
      @(negedge clk);
    end
  endtask

  task automatic step(input bit up);
    step_up   = up;
    step_down = !up;
    @(negedge clk);
    step_up   = 1'b0;
    step_down = 1'b0;
  endtask

  int p0, p1;

  initial begin
    // Loaded from reset with lock low, then sixteen words
    for (int value = -2; value <= 2; value++) begin
      restart();
      load(value);
      p0 = pick;
      words(1, 16);
      if (!(tracking && locked && p0 == value && pick == value))
        report($sformatf("load_settles_%0d", value + 2), 1'b0,
               $sformatf("tracking %0d locked %0d pick %0d then %0d", tracking, locked, p0, pick));
      else
        report($sformatf("load_settles_%0d", value + 2), 1'b1, "");
    end

    // Clamped at once, a step up from +2 is refused and no wrap is made
    restart();
    load(2);
    step(1);
    p0 = pick;
    step(0);
    p1 = pick;
    report("load_clamped", tracking && p0 == 2 && p1 == 1 && !wrap,
           $sformatf("pick after up at 2: %0d, after down: %0d", p0, p1));

    // Lock raised again starts the histogram
    restart();
    load(-2);
    lock = 1'b1;
    @(negedge clk);
    p0 = locked;
    words(1, 8);
    repeat (2) @(negedge clk);
    report("lock_after_load", !p0 && locked && !tracking && pick == 1,
           $sformatf("locked at lock %0d, then pick %0d tracking %0d", p0, pick, tracking));

    $display("bench done");
    $finish;
  end

endmodule
