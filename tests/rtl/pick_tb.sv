// ---------------------------------------------------------------------------
// pick_tb.sv    pick, loop and clamp on a behavioural sample stream
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module pick_tb;

  // Time is counted in UI/480, so a sample step is 160 and UI/48 is 10
  localparam int          UI         = 480;
  localparam int          STEP       = 160;
  localparam int          LOCK_BITS  = 176;
  localparam int          MAX_BITS   = 40000;
  localparam logic [15:0] ALIGN_WORD = 16'h0F35;
  localparam int          SIGMA      = 5;
  localparam int          RARE       = 32;

  logic               clk = 1'b0;
  logic               rst_n;
  logic [23:0]        samples = '0;
  logic               lock = 1'b1;
  logic               align_enable = 1'b0;
  logic               check_enable = 1'b0;
  logic               pick_load = 1'b0;
  logic signed [2:0]  pick_value = '0;

  logic [15:0]        bits, word, gen_word;
  logic               bits_valid, word_valid, aligned, align_wrap;
  logic signed [2:0]  pick;
  logic               locked, tracking, pick_wrap, sticky, seeded;
  logic [3:0]         rotation;
  logic [31:0]        prbs_errors, prbs_bits;

  toulane_rx_lane lane (
    .clk          (clk),
    .rst_n        (rst_n),
    .samples      (samples),
    .lock         (lock),
    .sticky_clear (1'b0),
    .pick_load    (pick_load),
    .pick_value   (pick_value),
    .bits         (bits),
    .bits_valid   (bits_valid),
    .pick         (pick),
    .locked       (locked),
    .tracking     (tracking),
    .wrap         (pick_wrap),
    .sticky       (sticky)
  );

  toulane_align align (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (align_enable),
    .bits       (bits),
    .bits_valid (bits_valid),
    .word       (word),
    .word_valid (word_valid),
    .aligned    (aligned),
    .rotation   (rotation),
    .wrap       (align_wrap)
  );

  toulane_prbs prbs (
    .clk          (clk),
    .rst_n        (rst_n),
    .gen_load     (1'b0),
    .gen_seed     (7'h7F),
    .gen_step     (1'b0),
    .gen_word     (gen_word),
    .check_enable (check_enable),
    .check_word   (word),
    .check_valid  (word_valid),
    .check_seeded (seeded),
    .check_errors (prbs_errors),
    .check_bits   (prbs_bits)
  );

  always #2 clk = !clk;

  // ---------------------------------------------------------------------------
  // Sent bits
  // ---------------------------------------------------------------------------

  // PRBS7 from 7f for LOCK, the alignment word three times, then PRBS7 from 55
  logic pattern [MAX_BITS];

  initial begin
    logic [6:0] s;
    int n;
    n = 0;
    s = 7'h7F;
    for (int i = 0; i < LOCK_BITS; i++) begin
      pattern[n++] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
    for (int w = 0; w < 3; w++)
      for (int i = 0; i < 16; i++)
        pattern[n++] = ALIGN_WORD[i];
    s = 7'h55;
    while (n < MAX_BITS) begin
      pattern[n++] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
  end

  function automatic int differ(input logic [15:0] a, input logic [15:0] b);
    int count = 0;
    for (int i = 0; i < 16; i++)
      count += a[i] != b[i];
    return count;
  endfunction

  function automatic logic [15:0] sent_word(input int m);
    logic [15:0] w;
    for (int i = 0; i < 16; i++)
      w[i] = pattern[16 * m + i];
    return w;
  endfunction

  // ---------------------------------------------------------------------------
  // Sample model
  // ---------------------------------------------------------------------------

  // Edge n sits at n*UI + skew + jitter[n]. Jitter is Gaussian (sigma 5, about
  // 5 ps) clipped to half the closed part of the eye, and one edge in RARE
  // lands anywhere in that part.
  int jitter [MAX_BITS + 1];
  int skew;

  // Skew drift in UI/480 per word, from the first aligned word on
  int drift = 0;
  int drift_from = -1;

  function automatic void make_jitter(input int seed, input int eye_ui480, input int count);
    int half = (UI - eye_ui480) / 2;
    int s = seed;
    for (int n = 0; n <= count && n <= MAX_BITS; n++) begin
      int j = $dist_normal(s, 0, SIGMA);
      if (j > half)  j = half;
      if (j < -half) j = -half;
      if ($unsigned($random(s)) % RARE == 0)
        j = $dist_uniform(s, -half, half);
      jitter[n] = j;
    end
  endfunction

  function automatic int floor_div(input int a, input int b);
    return a >= 0 ? a / b : -((-a + b - 1) / b);
  endfunction

  function automatic logic sample(input int i);
    int t = i * STEP - skew - (drift_from >= 0 && i > drift_from ? (i - drift_from) * drift / 48 : 0);
    int n = floor_div(t, UI);
    if (n >= 0 && n < MAX_BITS && t < n * UI + jitter[n])
      n--;
    else if (n + 1 >= 0 && n + 1 < MAX_BITS && t >= (n + 1) * UI + jitter[n + 1])
      n++;
    return n < 0 || n >= MAX_BITS ? 1'b0 : pattern[n];
  endfunction

  function automatic logic [23:0] line(input int index);
    logic [23:0] v;
    for (int i = 0; i < 24; i++)
      v[i] = sample(24 * index + i);
    return v;
  endfunction

  // ---------------------------------------------------------------------------
  // Training run
  // ---------------------------------------------------------------------------

  // Results of the last run
  int r_lock_pick, r_lock_cycle, r_align_cycle, r_words, r_bit_errors, r_wraps;
  int r_sticky, r_against, r_prbs_errors, r_prbs_bits, r_recover_words, r_sticky_word;
  int r_visits [5];

  // Runs LOCK, ALIGN and check_words aligned words. With force_at >= 0 the
  // pick is loaded with force_value after that many aligned words.
  task automatic train(input int skew_ui480, input int seed, input int eye_ui480,
                       input int check_words, input bool lock_only,
                       input int force_at, input int force_value);
    int cycle, settle, first_index, out_index, forced_word;

    skew = skew_ui480;
    make_jitter(seed, eye_ui480, 8 * (200 + 2 * check_words) + 64);
    r_lock_pick     = -9;
    r_lock_cycle    = -1;
    r_align_cycle   = -1;
    r_recover_words = -1;
    r_words         = 0;
    r_bit_errors    = 0;
    r_wraps         = 0;
    r_sticky        = 0;
    r_sticky_word   = -1;
    drift_from      = -1;
    r_against       = 0;
    for (int v = 0; v < 5; v++)
      r_visits[v] = 0;
    settle      = -1;
    first_index = -1;
    out_index   = 0;
    forced_word = -1;

    rst_n        = 1'b0;
    lock         = 1'b1;
    align_enable = 1'b0;
    check_enable = 1'b0;
    @(negedge clk);
    samples = line(0);
    rst_n   = 1'b1;
    cycle   = 0;

    while (cycle < 200 + 2 * check_words) begin
      @(posedge clk);
      #1;
      pick_load = 1'b0;

      // Sequencer
      if (locked && r_lock_cycle < 0) begin
        r_lock_cycle = cycle;
        r_lock_pick  = pick;
        settle       = cycle + 2;
        if (lock_only)
          break;
      end
      if (lock && settle >= 0 && cycle >= settle) begin
        lock         = 1'b0;
        align_enable = 1'b1;
      end
      if (aligned && r_align_cycle < 0) begin
        r_align_cycle = cycle;
        if (drift != 0)
          drift_from = 24 * (cycle + 1);
      end
      if (pick_wrap && !lock)
        r_wraps++;
      if (sticky && !r_sticky)
        r_sticky_word = out_index;
      if (sticky)
        r_sticky = 1;
      if (lane.vote_valid && lane.pick_control.against && tracking)
        r_against++;
      if (bits_valid && tracking)
        r_visits[pick + 2]++;

      // Output words against the sent words. Alignment words lead the
      // output (two or three, as the PRBS bits ahead of the first one
      // allow), and the first other word fixes the index of them all.
      if (word_valid) begin
        if (first_index < 0 && word != ALIGN_WORD) begin
          first_index = LOCK_BITS / 16 + 3 - out_index;
          for (int i = 0; i < out_index; i++)
            r_bit_errors += differ(ALIGN_WORD, sent_word(first_index + i));
        end
        if (first_index >= 0)
          if (forced_word < 0 || r_recover_words >= 0 && out_index > forced_word + r_recover_words + 4)
            r_bit_errors += differ(word, sent_word(first_index + out_index));
        if (word != ALIGN_WORD)
          check_enable = 1'b1;
        out_index++;
        if (out_index == force_at) begin
          pick_load   = 1'b1;
          pick_value  = 3'(force_value);
          forced_word = out_index;
        end
      end
      if (forced_word >= 0 && r_recover_words < 0 && !pick_load && pick != 3'(force_value))
        r_recover_words = out_index - forced_word;
      if (!lock_only && out_index >= check_words)
        break;

      @(negedge clk);
      cycle++;
      samples = line(cycle);
    end

    r_words       = out_index;
    r_prbs_errors = prbs_errors;
    r_prbs_bits   = prbs_bits;
    @(negedge clk);
  endtask

  // ---------------------------------------------------------------------------
  // Reporting
  // ---------------------------------------------------------------------------

  task automatic report(input string name, input bit pass, input string detail);
    $display("case %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  function automatic string summary();
    return $sformatf("lock_pick %0d lock_cycle %0d align_cycle %0d words %0d errors %0d prbs %0d/%0d wraps %0d sticky %0d against %0d visits %0d %0d %0d %0d %0d",
                     r_lock_pick, r_lock_cycle, r_align_cycle, r_words, r_bit_errors, r_prbs_errors,
                     r_prbs_bits, r_wraps, r_sticky, r_against, r_visits[0], r_visits[1], r_visits[2],
                     r_visits[3], r_visits[4]);
  endfunction

  function automatic bit clean(input int words);
    return r_align_cycle >= 0 && r_words >= words && r_bit_errors == 0 && r_prbs_errors == 0
           && r_prbs_bits > 0 && r_wraps == 0 && r_sticky == 0;
  endfunction

  // Distance from the picked sample to the eye centre, in UI/480. The pick
  // of bit b is sample 3b-1+p, and the eye centre sits at skew + UI/2.
  function automatic int centre_distance(input int skew_ui480, input int p);
    int picked = (p - 1) * STEP;
    int centre = skew_ui480 + UI / 2;
    int d = ((picked - centre) % UI + UI) % UI;
    return d > UI / 2 ? UI - d : d;
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int worst, misses;

    // Histogram start over one UI of skew in UI/48 steps. The nearest sample
    // is at most UI/6 (80) from the centre, and a crossing on a sample
    // leaves two picks at that distance, so one step more is allowed.
    worst  = 0;
    misses = 0;
    for (int k = 0; k < 48; k++) begin
      int d;
      train(10 * k, 100 + k, 384, 0, 1, -1, 0);
      d = centre_distance(10 * k, r_lock_pick);
      if (d > worst) worst = d;
      if (d > STEP / 2 + 10) misses++;
    end
    report("histogram_centre", misses == 0,
           $sformatf("worst distance %0d/480 UI, %0d of 48 skews beyond 90/480", worst, misses));

    // Reset pick on the crossing, then LOCK. At skew 320 the crossings fall on
    // sample 3b-1, which is pick 0.
    train(320, 7, 384, 40, 0, -1, 0);
    report("crossing_start_lock", clean(40) && centre_distance(320, r_lock_pick) <= STEP / 2 + 10,
           summary());

    // Pick loaded onto the crossing while tracking
    train(320, 8, 384, 400, 0, 20, 0);
    report("crossing_start_track", r_recover_words >= 0 && r_recover_words <= 100 && r_sticky == 0
           && r_bit_errors == 0 && r_wraps == 0,
           $sformatf("recovered after %0d words, %s", r_recover_words, summary()));

    // Static skews -2..+2 UI in UI/48 steps
    misses = 0;
    for (int k = -96; k <= 96; k++) begin
      train(10 * k, 1000 + k, 384, 40, 0, -1, 0);
      if (!clean(40)) begin
        misses++;
        $display("skew %0d/48 UI miss: %s", k, summary());
      end
    end
    report("skew_sweep", misses == 0, $sformatf("%0d of 193 skews failed", misses));

    // Crossings on sample 1 of the old numbering, so the eye centre lies
    // midway between old pick 2 and the next bit's old pick 0
    train(160, 21, 384, 2000, 0, -1, 0);
    report("c1_crossing_on_sample_1", clean(2000), summary());

    // Crossings on sample 3b-1, where tracking dithers at the clamp
    train(320, 22, 384, 2000, 0, -1, 0);
    report("c1_crossing_at_clamp", clean(2000) && r_against == 0, summary());

    // Skew drifting later by UI/120 per word runs the pick into the clamp at
    // +2, and the votes against it set the flag and return the lane to LOCK
    drift = 4;
    train(80, 23, 384, 600, 0, -1, 0);
    drift = 0;
    report("drift_sets_sticky", r_sticky && r_visits[4] > 0 && r_sticky_word > 0,
           $sformatf("flag set at word %0d, locked at the end %0d, %s", r_sticky_word, locked, summary()));

    $display("bench done");
    $finish;
  end

endmodule
