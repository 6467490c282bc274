`timescale 1ns / 1ps

module tb_reset;

  logic       ref_clk;
  logic       rst_n;
  logic       fb_clk;
  logic       iq_q;
  logic       mon_lo;
  logic       mon_hi;
  logic [3:0] duty_q;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       wen;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [1:0] cpsel;
  logic       vco_en;
  logic       div_rstb;
  logic       hold;
  logic       holdb;
  logic       pump_en;
  logic       mon_clk;
  logic       duty_clk;
  logic [5:0] trim0;
  logic [5:0] trim90;
  logic [5:0] trim180;
  logic [5:0] trim270;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;
  logic       busy;
  logic       iq_lead;

  donq_ctrl dut (.*);

  // Nothing in the design or here has an initial value, so every flop starts unknown.
  always #5.0 ref_clk = (ref_clk === 1'b0) ? 1'b1 : 1'b0;
  always #5.13 fb_clk = (fb_clk === 1'b0) ? 1'b1 : 1'b0;

  logic [49:0] outputs;
  logic [49:0] unknown;

  assign outputs = {rdata, band, cpsel, vco_en, div_rstb, hold, holdb, pump_en, mon_clk, duty_clk,
                    trim0, trim90, trim180, trim270, lock, cal_done, cal_fail, busy, iq_lead};

  task automatic sample(input string when);
    integer i;
    integer count;
    begin
      count = 0;
      for (i = 0; i < 50; i = i + 1)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown[i] = 1'b1;
          count = count + 1;
        end
      $display("reset test %s: %0d unknown output bits", when, count);
    end
  endtask

  initial begin
    unknown = '0;
    iq_q = 1'b1;
    mon_lo = 1'b0;
    mon_hi = 1'b0;
    duty_q = 4'b0000;
    addr = 4'd0;
    wdata = 8'd0;
    wen = 1'b0;

    #12.3 rst_n = 1'b0;
    #0.1 sample("at the reset edge");
    repeat (10) @(posedge ref_clk);
    #1 sample("after 10 cycles in reset");
    check_reset_values();
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);
    #1 sample("20 cycles after release");
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end

  integer wrong = 0;

  task automatic check_reset_values();
    begin
      if (vco_en !== 1'b0 || div_rstb !== 1'b0 || hold !== 1'b1 || holdb !== 1'b0 || pump_en !== 1'b0
          || mon_clk !== 1'b0 || duty_clk !== 1'b0 || lock !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0
          || busy !== 1'b0) begin
        wrong = wrong + 1;
        $display("reset test: analog controls or status not at their reset values");
      end
      $display("reset_values_wrong %0d", wrong);
    end
  endtask

endmodule
