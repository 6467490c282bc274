// Register block on the synchronous bus.
module regs #(
  parameter logic [5:0] TRIM_DEFAULT       // trim override after reset
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wen,
  output logic [7:0]  rdata,

  // CONTROL
  output logic        enable,
  output logic        start,
  input  logic        start_taken,
  output logic        manual_band,
  output logic        manual_trim,
  output logic        restart_on_loss,
  output logic [3:0]  band_override,
  output logic [23:0] trim_override,
  output logic [7:0]  pump,

  // STATUS
  input  logic [3:0]  band,
  input  logic [23:0] trims,
  input  logic        lock,
  input  logic        lost,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        iq_lead,
  input  logic        busy,
  input  logic [9:0]  count
);

  // Reset enables the part and starts a calibration, so it locks with no bus traffic.
  localparam logic [7:0] CTRL_DEFAULT = 8'b0001_0011;
  localparam logic [7:0] PUMP_DEFAULT = 8'b10_10_00_00;  // 150 uA in bands 0 to 7, 250 uA in bands 8 to 15

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] TRIM0  = 4'd2;
  localparam logic [3:0] TRIM1  = 4'd3;
  localparam logic [3:0] TRIM2  = 4'd4;
  localparam logic [3:0] TRIM3  = 4'd5;
  localparam logic [3:0] STATUS = 4'd6;
  localparam logic [3:0] PUMP   = 4'd7;
  localparam logic [3:0] COUNT  = 4'd8;

  logic loss_sticky;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {restart_on_loss, manual_trim, manual_band, start, enable} <= CTRL_DEFAULT[4:0];
      band_override <= '0;
      trim_override <= {4{TRIM_DEFAULT}};
      pump          <= PUMP_DEFAULT;
      loss_sticky   <= 1'b0;
    end else begin
      if (start_taken) start <= 1'b0;
      if (lost) loss_sticky <= 1'b1;

      if (wen)
        case (addr)
          CTRL: begin
            enable          <= wdata[0];
            manual_band     <= wdata[2];
            manual_trim     <= wdata[3];
            restart_on_loss <= wdata[4];
            if (wdata[1]) start <= 1'b1;
          end
          BAND:   band_override         <= wdata[3:0];
          TRIM0:  trim_override[5:0]    <= wdata[5:0];
          TRIM1:  trim_override[11:6]   <= wdata[5:0];
          TRIM2:  trim_override[17:12]  <= wdata[5:0];
          TRIM3:  trim_override[23:18]  <= wdata[5:0];
          STATUS: if (wdata[1] && !lost) loss_sticky <= 1'b0;
          PUMP:   pump                  <= wdata;
          default: ;
        endcase
    end

  // READS
  // COUNT holds the last search window's count less 256, as a saturated signed byte.
  logic [9:0] count_offset;
  logic       count_high;
  logic       count_low;
  logic [7:0] count_byte;

  assign count_offset = count - 10'd256;
  assign count_high   = !count_offset[9] && count_offset > 10'd127;
  assign count_low    = count_offset[9] && count_offset < 10'h380;
  assign count_byte   = count_high ? 8'h7f : count_low ? 8'h80 : count_offset[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        CTRL:    rdata <= {3'b000, restart_on_loss, manual_trim, manual_band, start, enable};
        BAND:    rdata <= {4'b0000, band};
        TRIM0:   rdata <= {2'b00, trims[5:0]};
        TRIM1:   rdata <= {2'b00, trims[11:6]};
        TRIM2:   rdata <= {2'b00, trims[17:12]};
        TRIM3:   rdata <= {2'b00, trims[23:18]};
        STATUS:  rdata <= {2'b00, busy, iq_lead, cal_fail, cal_done, loss_sticky, lock};
        PUMP:    rdata <= pump;
        COUNT:   rdata <= count_byte;
        default: rdata <= '0;
      endcase

endmodule
