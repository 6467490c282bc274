// Binary band search on windowed counts of fb_clk, and the band register.
module band_search #(
  parameter int SETTLE_CYCLES = 16,
  parameter int WINDOW_CYCLES = 256,
  parameter int TOLERANCE     = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,        // low stops a search that the sequencer has left
  input  logic       step_up,    // one code up, lower frequency
  input  logic       step_down,  // one code down, higher frequency
  input  logic [9:0] fb_value,
  output logic [3:0] band,
  output logic       done,
  output logic       found,
  output logic [9:0] count
);

  localparam logic [9:0] TARGET = 10'(WINDOW_CYCLES);

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DECIDE} state_t;

  state_t     state;
  logic [8:0] timer;
  logic [9:0] first_read;
  logic [2:0] step;          // 0 to 3 binary steps, 4 the neighbour
  logic [3:0] trial_bit;
  logic [3:0] fourth_band;
  logic [9:0] fourth_distance;

  // COUNT AGAINST THE TARGET
  logic [9:0] window_count;
  logic [9:0] error;
  logic       at_or_above;
  logic [9:0] distance;

  assign window_count = fb_value - first_read;
  assign error        = count - TARGET;
  assign at_or_above  = !error[9];
  assign distance     = error[9] ? -error : error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      timer           <= '0;
      first_read      <= '0;
      step            <= '0;
      trial_bit       <= '0;
      fourth_band     <= '0;
      fourth_distance <= '0;
      band            <= 4'd8;
      count           <= TARGET;
      done            <= 1'b0;
      found           <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        state     <= SETTLE;
        timer     <= '0;
        step      <= '0;
        trial_bit <= 4'b1000;
        band      <= 4'b1000;
        found     <= 1'b0;
      end else if (!run && state != IDLE) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (step_up && band != 4'd15) band <= band + 4'd1;
            if (step_down && band != 4'd0) band <= band - 4'd1;
          end

          SETTLE: begin
            timer <= timer + 9'd1;
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              first_read <= fb_value;
              timer      <= '0;
              state      <= WINDOW;
            end
          end

          WINDOW: begin
            timer <= timer + 9'd1;
            if (timer == 9'(WINDOW_CYCLES - 1)) begin
              count <= window_count;
              timer <= '0;
              state <= DECIDE;
            end
          end

          DECIDE: begin
            if (step < 3'd4) begin
              // BINARY STEP
              if (step == 3'd3) begin
                fourth_band     <= band;
                fourth_distance <= distance;
                if (at_or_above && band == 4'd15) begin
                  found <= distance <= 10'(TOLERANCE);
                  done  <= 1'b1;
                  state <= IDLE;
                end else begin
                  band  <= at_or_above ? band + 4'd1 : band - 4'd1;
                  state <= SETTLE;
                end
              end else begin
                band  <= (at_or_above ? band : band & ~trial_bit) | (trial_bit >> 1);
                state <= SETTLE;
              end
              trial_bit <= trial_bit >> 1;
              step      <= step + 3'd1;
            end else begin
              // NEIGHBOUR, KEEP THE NEARER
              if (fourth_distance <= distance) begin
                band  <= fourth_band;
                found <= fourth_distance <= 10'(TOLERANCE);
              end else begin
                found <= distance <= 10'(TOLERANCE);
              end
              done  <= 1'b1;
              state <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
