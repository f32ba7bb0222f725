// ---------------------------------------------------------------------------
// toulane_train.sv    training sequencer with time-outs and repair
// ---------------------------------------------------------------------------

module toulane_train #(
  localparam int LANES      = 17,
  localparam int DATA_LANES = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,

  // Time-outs in clk cycles, counted from the acknowledge
  input  logic [15:0]      timeout_cal,
  input  logic [15:0]      timeout_lock,
  input  logic [15:0]      timeout_align,
  input  logic [15:0]      timeout_check,

  // Sideband
  output logic             sb_issue,
  output logic [1:0]       sb_pattern,
  output logic             sb_repair,
  output logic [3:0]       sb_index,
  input  logic             sb_acked,
  input  logic             sb_timed_out,

  // Lane status, synchronised to clk
  input  logic             rx_clock_ok,
  input  logic [LANES-1:0] cal_done,
  input  logic [LANES-1:0] cal_fail,
  input  logic [LANES-1:0] lock_done,
  input  logic [LANES-1:0] aligned,
  input  logic             check_done,
  input  logic [LANES-1:0] check_bad,

  // Lane control levels
  output logic             cal_run,
  output logic             lock,
  output logic             align_enable,
  output logic             deskew,
  output logic             check_run,
  output logic             active,
  output logic [LANES-1:0] mask,
  output logic             repair_enable,
  output logic [3:0]       repair_index,

  // Status
  output logic [3:0]       state,
  output logic [3:0]       fail_state,
  output logic             failed,
  output logic             ack_timeout,
  output logic             repair_disabled,
  output logic [LANES-1:0] flags_cal,
  output logic [LANES-1:0] flags_lock,
  output logic [LANES-1:0] flags_align,
  output logic [LANES-1:0] flags_check
);

  // ---------------------------------------------------------------------------
  // States and patterns
  // ---------------------------------------------------------------------------

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] CAL     = 4'd1;
  localparam logic [3:0] LOCK    = 4'd2;
  localparam logic [3:0] ALIGN   = 4'd3;
  localparam logic [3:0] CHECK   = 4'd4;
  localparam logic [3:0] REPAIR  = 4'd5;
  localparam logic [3:0] RECHECK = 4'd6;
  localparam logic [3:0] ACTIVE  = 4'd7;
  localparam logic [3:0] FAILED  = 4'd8;

  localparam logic [1:0] PATTERN_IDLE  = 2'd0;
  localparam logic [1:0] PATTERN_PRBS  = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN = 2'd2;
  localparam logic [1:0] PATTERN_USER  = 2'd3;

  typedef enum logic [1:0] {ISSUE, WAIT_ACK, RUN} phase_t;

  phase_t      phase;
  logic [15:0] timer;

  function automatic logic [1:0] pattern_of(input logic [3:0] s);
    case (s)
      CAL:     return PATTERN_IDLE;
      ALIGN:   return PATTERN_ALIGN;
      ACTIVE:  return PATTERN_USER;
      default: return PATTERN_PRBS;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Lanes flagged so far
  // ---------------------------------------------------------------------------

  logic [LANES-1:0] flagged;
  logic [LANES-1:0] new_flags;
  logic             step_done, step_timeout;
  logic [15:0]      step_limit;

  assign flagged = flags_cal | flags_lock | flags_align | flags_check;

  always_comb begin
    step_done  = 1'b0;
    new_flags  = '0;
    step_limit = timeout_check;
    case (state)
      CAL: begin
        step_limit = timeout_cal;
        step_done  = rx_clock_ok && &cal_done;
        new_flags  = rx_clock_ok ? ~cal_done | cal_fail : '1;
      end
      LOCK: begin
        step_limit = timeout_lock;
        step_done  = rx_clock_ok && &(lock_done | mask);
        new_flags  = rx_clock_ok ? ~lock_done & ~mask : ~mask;
      end
      ALIGN: begin
        step_limit = timeout_align;
        step_done  = rx_clock_ok && &(aligned | mask);
        new_flags  = rx_clock_ok ? ~aligned & ~mask : ~mask;
      end
      CHECK, RECHECK: begin
        step_done  = rx_clock_ok && check_done;
        new_flags  = step_done ? check_bad & ~mask : ~mask;
      end
      default: ;
    endcase
  end

  assign step_timeout = timer >= step_limit;

  // One data lane at most, and none at all when the spare is flagged
  function automatic logic repairable(input logic [LANES-1:0] f);
    logic [DATA_LANES-1:0] data;
    data = f[DATA_LANES-1:0];
    return (data & (data - 1'b1)) == '0 && !(f[DATA_LANES] && data != '0);
  endfunction

  function automatic logic [3:0] first_lane(input logic [LANES-1:0] f);
    first_lane = '0;
    for (int l = DATA_LANES - 1; l >= 0; l--)
      if (f[l])
        first_lane = 4'(l);
  endfunction

  logic [LANES-1:0] total;

  assign total = flagged | new_flags;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      phase           <= ISSUE;
      timer           <= '0;
      fail_state      <= IDLE;
      failed          <= 1'b0;
      ack_timeout     <= 1'b0;
      repair_disabled <= 1'b0;
      flags_cal       <= '0;
      flags_lock      <= '0;
      flags_align     <= '0;
      flags_check     <= '0;
      mask            <= '0;
      repair_enable   <= 1'b0;
      repair_index    <= '0;
      sb_issue        <= 1'b0;
      sb_pattern      <= PATTERN_IDLE;
      sb_repair       <= 1'b0;
      sb_index        <= '0;
      cal_run         <= 1'b0;
      lock            <= 1'b0;
      align_enable    <= 1'b0;
      deskew          <= 1'b0;
      check_run       <= 1'b0;
      active          <= 1'b0;
    end else begin
      sb_issue <= 1'b0;
      timer    <= timer + 16'd1;

      if (start) begin
        state           <= CAL;
        phase           <= ISSUE;
        fail_state      <= IDLE;
        failed          <= 1'b0;
        ack_timeout     <= 1'b0;
        repair_disabled <= 1'b0;
        flags_cal       <= '0;
        flags_lock      <= '0;
        flags_align     <= '0;
        flags_check     <= '0;
        mask            <= '0;
        repair_enable   <= 1'b0;
        repair_index    <= '0;
        cal_run         <= 1'b0;
        lock            <= 1'b0;
        align_enable    <= 1'b0;
        deskew          <= 1'b0;
        check_run       <= 1'b0;
        active          <= 1'b0;
      end else if (state != IDLE && state != FAILED) begin
        case (phase)

          ISSUE: begin
            sb_issue   <= 1'b1;
            sb_pattern <= pattern_of(state);
            sb_repair  <= repair_enable || state == REPAIR;
            sb_index   <= state == REPAIR ? first_lane(flagged) : repair_index;
            phase      <= WAIT_ACK;
          end

          // The state's time-out and check start with the acknowledge
          WAIT_ACK: begin
            if (sb_timed_out) begin
              ack_timeout <= 1'b1;
              failed      <= 1'b1;
              fail_state  <= state;
              state       <= FAILED;
            end else if (sb_acked) begin
              timer <= '0;
              phase <= RUN;
              case (state)
                CAL:             cal_run      <= 1'b1;
                LOCK:            lock         <= 1'b1;
                ALIGN:           align_enable <= 1'b1;
                CHECK: begin
                  check_run <= 1'b1;
                  deskew    <= 1'b1;
                end
                RECHECK:         check_run    <= 1'b1;
                ACTIVE:          active       <= 1'b1;
                default: ;
              endcase
              if (state == REPAIR) begin
                repair_enable <= 1'b1;
                repair_index  <= first_lane(flagged);
                state         <= RECHECK;
                phase         <= ISSUE;
              end
            end
          end

          RUN: begin
            if (state != ACTIVE && (step_done || step_timeout)) begin
              case (state)
                CAL:     flags_cal   <= new_flags;
                LOCK:    flags_lock  <= new_flags;
                ALIGN:   flags_align <= new_flags;
                default: flags_check <= flags_check | new_flags;
              endcase
              cal_run   <= 1'b0;
              lock      <= 1'b0;
              check_run <= 1'b0;
              mask      <= total;
              phase     <= ISSUE;
              if (total[DATA_LANES])
                repair_disabled <= 1'b1;

              if (!repairable(total) || (state == RECHECK && new_flags != '0)) begin
                failed     <= 1'b1;
                fail_state <= state;
                state      <= FAILED;
              end else begin
                case (state)
                  CAL:     state <= LOCK;
                  LOCK:    state <= ALIGN;
                  ALIGN:   state <= CHECK;
                  CHECK:   state <= total[DATA_LANES-1:0] != '0 ? REPAIR : ACTIVE;
                  default: state <= ACTIVE;
                endcase
              end
            end
          end

          default: phase <= ISSUE;
        endcase
      end
    end
  end

endmodule
