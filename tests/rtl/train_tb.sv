// ---------------------------------------------------------------------------
// train_tb.sv    training sequencer against modelled lanes
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module train_tb;

  localparam logic [3:0] CAL = 4'd1, LOCK = 4'd2, ALIGN = 4'd3, CHECK = 4'd4,
                         REPAIR = 4'd5, RECHECK = 4'd6, ACTIVE = 4'd7, FAILED = 4'd8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] timeout_cal = 16'd100, timeout_lock = 16'd100, timeout_align = 16'd100, timeout_check = 16'd100;

  logic        sb_issue, sb_repair, sb_acked = 1'b0, sb_timed_out = 1'b0;
  logic [1:0]  sb_pattern;
  logic [3:0]  sb_index;
  logic        rx_clock_ok = 1'b1;
  logic [16:0] cal_done = '0, cal_fail = '0, lock_done = '0, aligned = '0, check_bad = '0;
  logic        check_done = 1'b0;

  logic        cal_run, lock, align_enable, deskew, check_run, active;
  logic [16:0] mask;
  logic        repair_enable;
  logic [3:0]  repair_index;
  logic [3:0]  state, fail_state;
  logic        failed, ack_timeout, repair_disabled;
  logic [16:0] flags_cal, flags_lock, flags_align, flags_check;

  toulane_train dut (.*);

  always #10 clk = !clk;

  // ---------------------------------------------------------------------------
  // Lanes and partner
  // ---------------------------------------------------------------------------

  // Per-lane faults for the next run, and the partner's answer delay
  logic [16:0] bad_cal, dead_lock, dead_align, bad_check, bad_recheck;
  int          ack_delay = 4;
  logic [3:0]  partner_down_in = 4'd0;
  bit          partner_down_always = 1'b0;

  always @(posedge clk) begin
    cal_done   <= cal_run ? '1 : '0;
    cal_fail   <= cal_run ? bad_cal : '0;
    lock_done  <= lock ? ~dead_lock : '0;
    aligned    <= align_enable ? ~dead_align : '0;
  end

  // CHECK ends ten cycles after check_run rises
  int check_cycles = 0;

  always @(posedge clk) begin
    check_cycles = check_run ? check_cycles + 1 : 0;
    check_done <= check_cycles >= 10;
    check_bad  <= state == RECHECK ? bad_recheck : bad_check;
  end

  // One answer per issue, an acknowledge after ack_delay cycles or a time-out after 30
  logic [1:0] patterns [$];
  logic       repairs  [$];
  logic [3:0] indices  [$];

  bit down;

  always @(posedge clk) begin
    if (sb_issue) begin
      down = partner_down_always || state == partner_down_in;
      patterns.push_back(sb_pattern);
      repairs.push_back(sb_repair);
      indices.push_back(sb_index);
      fork
        begin
          repeat (down ? 30 : ack_delay) @(posedge clk);
          if (down) sb_timed_out <= 1'b1; else sb_acked <= 1'b1;
          @(posedge clk);
          sb_timed_out <= 1'b0;
          sb_acked     <= 1'b0;
        end
      join_none
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  logic [3:0] visited [$];

  always @(posedge clk) begin
    #1;
    if (visited.size() == 0 || visited[visited.size() - 1] != state)
      visited.push_back(state);
  end

  function automatic string path();
    string s;
    s = "";
    foreach (visited[i]) s = {s, $sformatf("%0d", visited[i])};
    return s;
  endfunction

  function automatic string pattern_list();
    string s;
    s = "";
    foreach (patterns[i]) s = {s, $sformatf("%0d", patterns[i])};
    return s;
  endfunction

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic clear_faults();
    bad_cal = '0; dead_lock = '0; dead_align = '0; bad_check = '0; bad_recheck = '0;
    ack_delay = 4; partner_down_in = 4'd0; partner_down_always = 1'b0; rx_clock_ok = 1'b1;
  endtask

  // Train once from a start pulse, bounded by a count of cycles
  task automatic train();
    int cycles;
    @(negedge clk);
    visited.delete();
    patterns.delete();
    repairs.delete();
    indices.delete();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!active && state != FAILED && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Cycles from the rise of a level to its fall
  int lock_high, lock_rise;

  always @(posedge clk) begin
    if (lock && lock_rise < 0) lock_rise = 0;
    else if (lock) lock_rise++;
    else if (lock_rise >= 0) begin
      lock_high = lock_rise;
      lock_rise = -1;
    end
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int  ack_seen, run_seen;

  initial begin
    lock_rise = -1;
    clear_faults();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    train();
    report("clean_sequence", active && path() == "12347" && pattern_list() == "01213" && flags_cal == '0,
           $sformatf("states %s patterns %s", path(), pattern_list()));

    clear_faults();
    dead_lock[5] = 1'b1;
    train();
    report("lock_timeout_count", lock_high >= 100 && lock_high <= 101 && flags_lock == 17'h00020,
           $sformatf("lock high %0d cycles, flags %h", lock_high, flags_lock));
    report("dead_lane_repaired", active && path() == "1234567" && repair_enable && repair_index == 4'd5 &&
           repairs[4] && indices[4] == 4'd5 && mask == 17'h00020,
           $sformatf("states %s repair %0d index %0d mask %h", path(), repair_enable, repair_index, mask));

    // The partner answers after the CAL time-out would have run out
    clear_faults();
    ack_delay = 150;
    train();
    report("timer_starts_at_ack", active && path() == "12347", $sformatf("states %s", path()));

    clear_faults();
    bad_check[7] = 1'b1;
    train();
    report("check_error_repaired", active && path() == "1234567" && repair_index == 4'd7 && flags_check == 17'h00080,
           $sformatf("states %s flags_check %h", path(), flags_check));

    clear_faults();
    bad_check[7]   = 1'b1;
    bad_recheck[9] = 1'b1;
    train();
    report("recheck_fails", failed && fail_state == RECHECK && flags_check == 17'h00280,
           $sformatf("states %s fail_state %0d flags_check %h", path(), fail_state, flags_check));

    clear_faults();
    dead_align[16] = 1'b1;
    train();
    report("spare_flagged_no_repair", active && path() == "12347" && repair_disabled && !repair_enable,
           $sformatf("states %s repair_disabled %0d", path(), repair_disabled));

    clear_faults();
    bad_cal[3]    = 1'b1;
    dead_lock[16] = 1'b1;
    train();
    report("spare_and_data_fails", failed && fail_state == LOCK && repair_disabled && flags_cal == 17'h00008,
           $sformatf("states %s fail_state %0d", path(), fail_state));

    clear_faults();
    bad_cal[1] = 1'b1;
    bad_cal[2] = 1'b1;
    train();
    report("two_cal_fails", failed && fail_state == CAL && flags_cal == 17'h00006,
           $sformatf("states %s fail_state %0d flags %h", path(), fail_state, flags_cal));

    clear_faults();
    rx_clock_ok = 1'b0;
    train();
    report("clock_missing_cal", failed && fail_state == CAL && flags_cal == '1,
           $sformatf("states %s fail_state %0d", path(), fail_state));

    clear_faults();
    partner_down_in = ALIGN;
    train();
    report("ack_timeout_state", failed && fail_state == ALIGN && ack_timeout,
           $sformatf("states %s fail_state %0d ack_timeout %0d", path(), fail_state, ack_timeout));

    clear_faults();
    train();
    report("restart_clears", active && !failed && !ack_timeout && fail_state == 4'd0 &&
           (flags_cal | flags_lock | flags_align | flags_check) == '0 && mask == '0,
           $sformatf("states %s", path()));

    $display("bench done");
    $finish;
  end

endmodule
