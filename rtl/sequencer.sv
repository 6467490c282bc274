// Calibration sequence of donq from start-up to lock and duty trim.
module sequencer #(
  parameter int STARTUP_CYCLES  = 160,
  parameter int DIVIDER_RELEASE = 144,
  parameter int IQ_CYCLES       = 8,
  parameter int QUENCH_CYCLES   = 8,
  parameter int ACQUIRE_CYCLES  = 256,
  parameter int SEARCH_TIMEOUT  = 1536,
  parameter int CHECK_TIMEOUT   = 8,
  parameter int LOCK_TIMEOUT    = 1024,
  parameter int TRIM_TIMEOUT    = 256,
  parameter int RESTARTS        = 2
) (
  input  logic clk,
  input  logic rst_n,

  // CONTROL
  input  logic enable,
  input  logic start,
  input  logic manual_band,
  input  logic manual_trim,
  input  logic restart_on_loss,
  output logic start_taken,

  // STEPS
  input  logic iq_lead,
  output logic search_start,
  output logic searching,
  input  logic search_done,
  input  logic search_found,
  input  logic [3:0] band,
  output logic step_up,
  output logic step_down,
  output logic check_start,
  output logic checking,
  input  logic check_done,
  input  logic too_low,
  input  logic too_high,
  output logic lock_arm,
  input  logic lock,
  input  logic lost,
  input  logic lock_fail,
  output logic trim_start,
  output logic trimming,
  input  logic trim_done,

  // ANALOG CONTROLS
  output logic vco_en,
  output logic div_rstb,
  output logic hold,
  output logic holdb,
  output logic pump_en,

  // STATUS
  output logic cal_done,
  output logic cal_fail,
  output logic busy
);

  typedef enum logic [3:0] {
    IDLE, STARTUP, IQ_CHECK, QUENCH, SEARCH, CLOSE, CHECK, LOCK_WAIT, TRIM, LOCKED, FAILED
  } state_t;

  typedef enum logic [1:0] {AFTER_STARTUP, AFTER_SEARCH, AFTER_LOCK} iq_reason_t;

  state_t     state;
  state_t     next;
  iq_reason_t iq_reason;
  iq_reason_t next_iq_reason;
  logic [10:0] timer;
  logic [1:0] core_restarts;
  logic [1:0] search_restarts;
  logic [1:0] band_steps;
  logic [1:0] loss_restarts;

  // Each step ends by its own count, and the timer also bounds the waits on other modules.
  logic waited;
  always_comb
    case (state)
      STARTUP:   waited = timer == 11'(STARTUP_CYCLES - 1);
      IQ_CHECK:  waited = timer == 11'(IQ_CYCLES - 1);
      QUENCH:    waited = timer == 11'(QUENCH_CYCLES - 1);
      SEARCH:    waited = timer == 11'(SEARCH_TIMEOUT - 1);
      CLOSE:     waited = timer == 11'(ACQUIRE_CYCLES - 1);
      CHECK:     waited = timer == 11'(CHECK_TIMEOUT - 1);
      LOCK_WAIT: waited = timer == 11'(LOCK_TIMEOUT - 1);
      TRIM:      waited = timer == 11'(TRIM_TIMEOUT - 1);
      default:   waited = 1'b0;
    endcase

  // NEXT STATE
  logic lock_kept;
  logic iq_after_lock;
  logic out_of_window;
  logic can_step;

  assign lock_kept     = state == TRIM || state == LOCKED || (state == IQ_CHECK && iq_reason == AFTER_LOCK);
  assign iq_after_lock = state == IQ_CHECK && iq_reason == AFTER_LOCK;
  assign out_of_window = too_low || too_high;
  assign can_step      = too_high ? band != 4'd0 : band != 4'd15;

  always_comb begin
    next           = state;
    next_iq_reason = iq_reason;
    start_taken    = 1'b0;
    search_start   = 1'b0;
    check_start    = 1'b0;
    trim_start     = 1'b0;
    step_up        = 1'b0;
    step_down      = 1'b0;

    if (!enable) begin
      next = IDLE;
    end else if (start) begin
      start_taken = 1'b1;
      next        = STARTUP;
    end else if (lock_kept && lost && restart_on_loss) begin
      if (loss_restarts == 2'(RESTARTS)) begin
        next = FAILED;
      end else begin
        next         = SEARCH;
        search_start = 1'b1;
      end
    end else begin
      case (state)
        IDLE: ;

        STARTUP:
          if (waited) begin
            next           = IQ_CHECK;
            next_iq_reason = AFTER_STARTUP;
          end

        IQ_CHECK:
          if (waited) begin
            if (!iq_lead && core_restarts == 2'(RESTARTS)) begin
              next = FAILED;
            end else if (!iq_lead) begin
              next = QUENCH;
            end else if (iq_after_lock) begin
              if (manual_trim) begin
                next = LOCKED;
              end else begin
                next       = TRIM;
                trim_start = 1'b1;
              end
            end else if (manual_band) begin
              next = CLOSE;
            end else begin
              next         = SEARCH;
              search_start = 1'b1;
            end
          end

        QUENCH:
          if (waited) next = STARTUP;

        SEARCH:
          if (search_done && search_found) begin
            next = CLOSE;
          end else if (search_done || waited) begin
            if (search_restarts == 2'(RESTARTS)) begin
              next = FAILED;
            end else begin
              next           = IQ_CHECK;
              next_iq_reason = AFTER_SEARCH;
            end
          end

        CLOSE:
          if (waited) begin
            if (manual_band) begin
              next = LOCK_WAIT;
            end else begin
              next        = CHECK;
              check_start = 1'b1;
            end
          end

        CHECK:
          if (check_done) begin
            if (!out_of_window) begin
              next = LOCK_WAIT;
            end else if (band_steps == 2'(RESTARTS) || !can_step) begin
              next = FAILED;
            end else begin
              next      = CLOSE;
              step_up   = !too_high;
              step_down = too_high;
            end
          end else if (waited) begin
            next = FAILED;
          end

        LOCK_WAIT:
          if (lock) begin
            next           = IQ_CHECK;
            next_iq_reason = AFTER_LOCK;
          end else if (lock_fail || waited) begin
            next = FAILED;
          end

        TRIM:
          if (trim_done) next = LOCKED;
          else if (waited) next = FAILED;

        LOCKED, FAILED: ;

        default: next = IDLE;
      endcase
    end
  end

  // STATE, COUNTERS AND OUTPUTS
  logic hold_next;
  logic pump_next;

  assign hold_next = !(next == CLOSE || next == CHECK || next == LOCK_WAIT || next == TRIM || next == LOCKED
                       || (next == IQ_CHECK && next_iq_reason == AFTER_LOCK));
  // pump_en rises a cycle after hold falls, and falls on the edge on which hold rises.
  assign pump_next = !hold_next && !hold;
  assign searching = state == SEARCH;
  assign trimming  = state == TRIM;
  assign checking  = state == CHECK;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      iq_reason       <= AFTER_STARTUP;
      timer           <= '0;
      core_restarts   <= '0;
      search_restarts <= '0;
      band_steps      <= '0;
      loss_restarts   <= '0;
      vco_en          <= 1'b0;
      div_rstb        <= 1'b0;
      hold            <= 1'b1;
      holdb           <= 1'b0;
      pump_en         <= 1'b0;
      lock_arm        <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      busy            <= 1'b0;
    end else begin
      state     <= next;
      iq_reason <= next_iq_reason;
      timer     <= next == state && !start_taken ? timer + 11'd1 : '0;

      if (start_taken) begin
        core_restarts   <= '0;
        search_restarts <= '0;
        loss_restarts   <= '0;
      end
      if (state == IQ_CHECK && next == QUENCH) core_restarts <= core_restarts + 2'd1;
      if (state == SEARCH && next == IQ_CHECK) search_restarts <= search_restarts + 2'd1;
      if (search_start) band_steps <= '0;
      if (step_up || step_down) band_steps <= band_steps + 2'd1;
      if (lock_kept && next == SEARCH) loss_restarts <= loss_restarts + 2'd1;

      vco_en   <= !(next == IDLE || next == QUENCH);
      div_rstb <= !(next == IDLE || next == QUENCH
                    || (next == STARTUP && (state != STARTUP || start_taken || timer < 11'(DIVIDER_RELEASE - 1))));
      hold     <= hold_next;
      holdb    <= !hold_next;
      pump_en  <= pump_next;
      lock_arm <= next == LOCK_WAIT || next == TRIM || next == LOCKED
                  || (next == IQ_CHECK && next_iq_reason == AFTER_LOCK);
      cal_done <= next == LOCKED;
      cal_fail <= next == FAILED;
      busy     <= !(next == IDLE || next == LOCKED || next == FAILED);
    end

endmodule
