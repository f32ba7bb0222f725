// ---------------------------------------------------------------------------
// pick_control_tb.sv    histogram, wrap and clamp of the pick control
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module pick_control_tb;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              lock = 1'b1;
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

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic restart();
    rst_n = 1'b0;
    lock  = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  // Eight windows whose only edges lie between phases c and c+1. The window
  // holds samples -4..47, so sample i sits at bit i+4.
  task automatic histogram(input int c);
    logic level = 1'b0;
    logic [51:0] w;
    tail_valid = 1'b1;
    for (int word = 0; word < 8; word++) begin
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
    repeat (2) @(negedge clk);
  endtask

  task automatic step(input bit up);
    step_up   = up;
    step_down = !up;
    @(negedge clk);
    step_up   = 1'b0;
    step_down = 1'b0;
  endtask

  task automatic load(input int value);
    pick_load  = 1'b1;
    pick_value = 3'(value);
    @(negedge clk);
    pick_load  = 1'b0;
  endtask

  // kind: 1 against the clamp at +2, 0 no vote, -1 opposite
  task automatic vote(input int kind);
    vote_pick  = 3'sd2;
    upf        = kind == 1;
    downf      = kind == -1;
    vote_valid = 1'b1;
    @(negedge clk);
    vote_valid = 1'b0;
    upf        = 1'b0;
    downf      = 1'b0;
    @(negedge clk);
  endtask

  task automatic enter_tracking();
    restart();
    histogram(0);
    lock = 1'b0;
    @(negedge clk);
    load(2);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    bit seen_wrap;
    int p0, p1;

    // Busiest pair c puts the pick on phase c+2, framed into -1..1
    restart();
    histogram(0);
    report("histogram_class_0", locked && pick == 0, $sformatf("pick %0d locked %0d", pick, locked));
    restart();
    histogram(1);
    report("histogram_class_1", locked && pick == 1, $sformatf("pick %0d locked %0d", pick, locked));
    restart();
    histogram(2);
    report("histogram_class_2", locked && pick == -1, $sformatf("pick %0d locked %0d", pick, locked));

    // Re-framing while LOCK is held
    restart();
    histogram(1);
    p0 = pick;
    step_up = 1'b1;
    @(posedge clk);
    #1 seen_wrap = wrap;
    @(negedge clk);
    step_up = 1'b0;
    report("wrap_up", p0 == 1 && pick == -1 && seen_wrap, $sformatf("pick %0d to %0d wrap %0d", p0, pick, seen_wrap));

    restart();
    histogram(2);
    p0 = pick;
    step_down = 1'b1;
    @(posedge clk);
    #1 seen_wrap = wrap;
    @(negedge clk);
    step_down = 1'b0;
    report("wrap_down", p0 == -1 && pick == 1 && seen_wrap, $sformatf("pick %0d to %0d wrap %0d", p0, pick, seen_wrap));

    // Clamped after LOCK
    enter_tracking();
    step(1);
    p0 = pick;
    load(-2);
    step(0);
    p1 = pick;
    report("clamp_blocks_steps", tracking && p0 == 2 && p1 == -2 && !wrap,
           $sformatf("tracking %0d pick after up at 2: %0d, after down at -2: %0d", tracking, p0, p1));

    // Fifteen against, words without a vote between them, then the sixteenth
    enter_tracking();
    for (int i = 0; i < 15; i++) begin
      vote(1);
      vote(0);
    end
    p0 = sticky;
    vote(1);
    report("clamp_no_vote_keeps", !p0 && sticky && !locked,
           $sformatf("sticky after 15: %0d, after 16: %0d, locked %0d", p0, sticky, locked));

    // An opposite vote clears the count
    enter_tracking();
    repeat (10) vote(1);
    vote(-1);
    repeat (15) vote(1);
    p0 = sticky;
    vote(1);
    report("clamp_opposite_clears", !p0 && sticky,
           $sformatf("sticky after 10+opposite+15: %0d, after one more: %0d", p0, sticky));

    // After the flag the histogram runs again and the pick stays free to
    // re-frame until LOCK is entered and left again
    histogram(2);
    p0 = locked && !tracking;
    lock = 1'b1;
    @(negedge clk);
    histogram(2);
    lock = 1'b0;
    repeat (2) @(negedge clk);
    report("relock_after_sticky", p0 && tracking && sticky && pick == -1,
           $sformatf("held in LOCK %0d, tracking again %0d, sticky %0d, pick %0d", p0, tracking, sticky, pick));

    $display("bench done");
    $finish;
  end

endmodule
