// Lock and loss of lock from the running difference of feedback and reference counts.
module lock_detect #(
  parameter int WINDOW_CYCLES = 256,
  parameter int LOCK_LIMIT    = 1,
  parameter int LOSS_LIMIT    = 3,
  parameter int RETRIES       = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       arm,
  input  logic [9:0] fb_value,
  output logic       lock,
  output logic       lost,     // one-cycle pulse
  output logic       fail      // one-cycle pulse after RETRIES + 1 failed windows
);

  typedef enum logic [1:0] {OFF, SEEK, LOCKED} state_t;

  state_t     state;
  logic [9:0] expected;     // reference count, started from the feedback count
  logic [8:0] timer;
  logic [1:0] tries;

  // The difference is never cleared at a window boundary once lock is declared, so a slow
  // slip adds up until it reaches LOSS_LIMIT.
  logic [9:0] difference;
  logic [9:0] magnitude;

  assign difference = fb_value - expected;
  assign magnitude  = difference[9] ? -difference : difference;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= OFF;
      expected <= '0;
      timer    <= '0;
      tries    <= '0;
      lock     <= 1'b0;
      lost     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      lost     <= 1'b0;
      fail     <= 1'b0;
      expected <= expected + 10'd1;

      if (!arm) begin
        state <= OFF;
        lock  <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            expected <= fb_value + 10'd1;
            timer    <= '0;
            tries    <= '0;
            state    <= SEEK;
          end

          SEEK:
            if (magnitude > 10'(LOCK_LIMIT)) begin
              expected <= fb_value + 10'd1;
              timer    <= '0;
              if (tries == 2'(RETRIES)) begin
                fail  <= 1'b1;
                tries <= '0;
              end else begin
                tries <= tries + 2'd1;
              end
            end else if (timer == 9'(WINDOW_CYCLES - 1)) begin
              lock     <= 1'b1;
              expected <= fb_value + 10'd1;
              state    <= LOCKED;
            end else begin
              timer <= timer + 9'd1;
            end

          LOCKED:
            if (magnitude >= 10'(LOSS_LIMIT)) begin
              lock     <= 1'b0;
              lost     <= 1'b1;
              expected <= fb_value + 10'd1;
              timer    <= '0;
              tries    <= '0;
              state    <= SEEK;
            end

          default: state <= OFF;
        endcase
      end
    end

endmodule
