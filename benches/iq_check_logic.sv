`timescale 1ns / 1ps

module iq_check_logic;

  localparam int CHECK_BOUND = 400;  // reference cycles from reset to the first I-lead check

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

  // 100 MHz reference, and fb_clk near 32 divisions of 3.2 GHz
  initial ref_clk = 1'b0;
  always #5.0 ref_clk = ~ref_clk;
  initial fb_clk = 1'b0;
  always #5.13 fb_clk = ~fb_clk;

  // FIRST CHECK AFTER START-UP
  logic checking;
  always @* checking = dut.u_sequencer.state == dut.u_sequencer.IQ_CHECK
                       && dut.u_sequencer.iq_reason == dut.u_sequencer.AFTER_STARTUP;

  logic [3:0] seen_band;
  logic [5:0] seen0, seen90, seen180, seen270;
  integer     cycle;
  integer     check_cycles;

  initial begin
    iq_q = 1'b1;
    mon_lo = 1'b0;
    mon_hi = 1'b0;
    duty_q = 4'b0000;
    addr = 4'd0;
    wdata = 8'd0;
    wen = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;

    cycle = 0;
    while (!checking && cycle < CHECK_BOUND) begin
      @(negedge ref_clk);
      cycle = cycle + 1;
    end
    if (!checking) begin
      $display("iq_check_logic: no I-lead check within %0d cycles", CHECK_BOUND);
      $finish(0);
    end

    // The codes must hold through the whole check.
    seen_band = band;
    {seen0, seen90, seen180, seen270} = {trim0, trim90, trim180, trim270};
    check_cycles = 0;
    while (checking) begin
      if (band !== seen_band || {trim0, trim90, trim180, trim270} !== {seen0, seen90, seen180, seen270}) begin
        $display("iq_check_logic: band or trim moved during the check");
        $finish(0);
      end
      check_cycles = check_cycles + 1;
      @(negedge ref_clk);
    end
    $display("check cycle %0d band %0d trim0 %0d trim90 %0d trim180 %0d trim270 %0d cycles %0d",
             cycle, seen_band, seen0, seen90, seen180, seen270, check_cycles);
    $display("end");
    $finish(0);
  end

endmodule
