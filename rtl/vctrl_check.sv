// One read of the two vctrl monitor comparators.
module vctrl_check (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic run,
  input  logic mon_lo,     // vctrl above 0.55 V
  input  logic mon_hi,     // vctrl above 1.15 V
  output logic mon_clk,
  output logic done,
  output logic too_low,
  output logic too_high
);

  // mon_clk is high for three cycles and the comparators are read two cycles after its rising edge,
  // because the low comparator needs up to 15.2 ns to decide at ss and -40 C.
  // It stays low otherwise, because each evaluation kicks charge into vctrl.
  typedef enum logic [1:0] {IDLE, EVALUATE, RESOLVE, READ} state_t;

  state_t state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      mon_clk  <= 1'b0;
      done     <= 1'b0;
      too_low  <= 1'b0;
      too_high <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!run && !start) begin
        mon_clk <= 1'b0;
        state   <= IDLE;
      end else case (state)
        IDLE:
          if (start) begin
            mon_clk <= 1'b1;
            state   <= EVALUATE;
          end

        EVALUATE: state <= RESOLVE;

        RESOLVE: begin
          too_low  <= !mon_lo;
          too_high <= mon_hi;
          state    <= READ;
        end

        READ: begin
          mon_clk <= 1'b0;
          done    <= 1'b1;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
