// Four 6-bit duty trims by successive approximation, run in step.
module duty_sar #(
  parameter int SETTLE_CYCLES = 16,
  parameter logic [5:0] HOLD_CODE          // every code from reset until the first trim
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        run,
  input  logic [3:0]  duty_q,    // 1 = duty above 50 %
  output logic        duty_clk,
  output logic [23:0] codes,     // clk270, clk180, clk90, clk0 from the top
  output logic        done
);

  // SETTLE_CYCLES must leave the detector's RC average 100 ns or more to settle after a trim
  // step, because its slow pole is near 12 ns.
  typedef enum logic [1:0] {IDLE, SETTLE, EVALUATE, READ} state_t;

  state_t     state;
  logic [4:0] timer;
  logic [5:0] trial_bit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      trial_bit <= '0;
      codes     <= {4{HOLD_CODE}};
      duty_clk  <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        codes     <= {4{6'b100000}};
        trial_bit <= 6'b100000;
        timer     <= '0;
        duty_clk  <= 1'b0;
        state     <= SETTLE;
      end else if (!run && state != IDLE) begin
        duty_clk <= 1'b0;
        state    <= IDLE;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            timer <= timer + 5'd1;
            if (timer == 5'(SETTLE_CYCLES - 1)) begin
              duty_clk <= 1'b1;
              state    <= EVALUATE;
            end
          end

          EVALUATE: begin
            for (int phase = 0; phase < 4; phase++)
              if (duty_q[phase]) codes[6 * phase +: 6] <= codes[6 * phase +: 6] & ~trial_bit;
            state <= READ;
          end

          READ: begin
            duty_clk  <= 1'b0;
            timer     <= '0;
            trial_bit <= trial_bit >> 1;
            if (trial_bit == 6'b000001) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              for (int phase = 0; phase < 4; phase++) codes[6 * phase +: 6] <= codes[6 * phase +: 6] | (trial_bit >> 1);
              state <= SETTLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
